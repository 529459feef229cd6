# Whetgear

Whetgear is a per-tile clock generator IP for IHP SG13G2. It is a bang-bang
digital PLL that multiplies a 100 MHz reference by N = 16, 20, 24, 28 or 32,
giving 1.6 to 3.2 GHz. A four-stage ECL ring of npn13G2 pairs is held to a
constant swing by a replica of its loads, and its tail current is a multiple
of the same bias current, so the frequency at a fixed code goes as 1/(R C)
rather than with the bias. The ring is two cells: ring_dac holds the 6-bit
tail DAC that selects the band and the decoder of the fine code, and ring_core
holds the stages and the 12-bit switched-capacitor DAC that tunes within a
band, whose upper five bits drive 31 equal segments. Two CML divide-by-two
stages and a TSPC divide-by-4-to-8 bring the ring down to the reference, a
sense-amplifier detector gives one early or late decision per reference cycle,
and a CML buffer drives the tile clock tree. The control logic is
synthesisable SystemVerilog that runs at the reference rate. It presets the
ratio, band, fine code and integrator from registers and relocks through a
gear-shifted PI filter with a delta-sigma on the fine code.

```
 ref ─┬─────────────────────────────────────────────────────► bbpd ── early ──┐
      │                                                    fb ▲               │
      │  ┌──────┐ vload, vbn ┌──────┐ f ┌────────┐ f/2 ┌────────────┐ f/4 ┌───┴──────┐
      │  │ bias ├───────────►│ ring ├──►│cml_div2├────►│cml_div2_c2c├────►│ tspc_div ├─ tap32
      │  └──────┘            └──┬───┘   └────────┘     └────────────┘     └──────────┘
      │                         │ f  ┌────────┐
      │                         └───►│ outbuf ├──► clk_p, clk_n (100 ohm, 200 fF each side)
      │                              └────────┘
      └──► logic (clock ref) ◄── early, tap32, bias_ok ── band, fine, ratio, en ──► cells
```

## Results

Every figure below comes from a transistor-level simulation of the
schematics (no cell is laid out yet) or from the loop model where the run
says so. The runs are the benches of one clean-clone `.ci/run` (`make test`)
on this change, which took 53.6 minutes of wall time on 8 cores.
doc/ci.rst gives each bench's CPU time.

| Figure | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| loop locked at N = 32 | 1 | 1 | 1 | 1 | loop bench, lock run on every cell |
| static phase error (ps) | 20 | 0.89 | 1.68 | 0.54 | loop, settling run |
| deterministic jitter, pk-pk (ps) | 40 | 32.3 | 30.4 | 20.2 | loop, settled windows and the lock run |
| model against transistors, settling (%) | 20 | 0.0 | 14.3 | 0.0 | loop bench |
| power at 3.2 GHz (mW) | 60 (typ) | 24.5 | 26.8 | 24.0 | loop, lock run |
| relock (ns) | 1000 | none in 15000 | none in 15000 | none in 15000 | model bench, model |
| relock after a band move (ns) | 1000 | 830 | 660 | 730 | model bench, model |
| cold start (ns) | 8000 | 7440 | 7400 | 11190 | model bench, model |
| tracking bandwidth (MHz) | 2 to 5 | 22.3 to 22.7 | 21.9 to 22.4 | 21.1 to 22.3 | model bench, model |
| random jitter, rms (ps) | 8 at slow | 8.34 | 7.82 | 8.96 | model bench, estimate from .noise and the ISF |
| lowest band, fine 0 (GHz) | 1.6 | 1.23 | 1.05 | 1.45 | osc bench |
| highest band, fine 4095 (GHz) | 3.2 | 4.61 | 3.74 | 5.83 | osc bench, with floorplan wire loads |
| least band overlap (%) | 25 | 84.9 | 85.4 | 83.4 | osc bench |
| largest band step (%) | | 3.12 | 3.00 | 3.30 | osc bench |
| least fine range (%) | | 13.4 | 13.0 | 13.4 | osc bench |
| ring / bias power near 3.2 GHz (mW) | | 5.8 / 4.7 | 8.0 / 5.8 | 5.1 / 4.4 | osc bench |
| fine DAC reversals | 0 | 0 | 0 | 0 | fine_carry bench, every segment boundary |
| fine DAC reversals, 10 mismatch samples | 0 | 0 | | | fine_carry bench |
| detector offset from mismatch, sigma (ps) | 6.6 | 2.24 | 2.54 | | bbpd bench, 30 samples |
| detector threshold, fb edges 25 to 45 ps (ps) | 1 | 9.45 | 17.57 | 3.94 | bbpd_edge bench |
| logic bench failures / cases | 0 / 12 | 0 / 13 | | | logic bench, model |
| monitor: 2 % error flagged within (cycles) | 512 | 257 | | | logic bench, model |

The loop locks on transistors at every corner, and random jitter meets its
row at slow, the corner where the specification sets it. The ring's phase
noise (-77.0 dBc/Hz at 1 MHz from 3.2 GHz at typ, the bias cell still its
largest part) needs a tracking gain that puts the bandwidth above 5 MHz.
Relock misses its row because a relock from codes stored at the other end
of the temperature range does not complete, and cold start misses at fast,
where one case starts at the lowest band's end. The ring drifts +322 ppm/K
at typ and +987 ppm/K at slow. These, the detector's edge threshold, the
power-up overshoot on the fine decoder's kit cells and every part not built
yet are listed in signoff/pending. The settling comparison at slow differs
by 14.3 % because the transistor run's phase settles 4 cycles later (280
against 240 ns), while the two trajectories differ by 0.5 %.

The blocks are described in doc/, the design failures met
so far in doc/failures.rst and the review findings in doc/design_review.rst.

The plots are generated by doc/plots.py from the osc and loop benches of the
`.ci/run` above, and doc/phase_noise.py draws the phase noise by source from
the model bench at slow.

![tuning](doc/tuning.png)

![lock](doc/lock.png)

![phase noise](doc/phase_noise.png)

## Use

Two commands do all the set-up and checking:

```
make loop            # the closed loop at the typical corner, N = 32
make test            # pytest, then the whole sign-off run
```

`make loop CORNER=slow N=16` picks another corner or ratio. It prints the
loop bench's figures and the verdict on each of its rows, and exits non-zero
while any of them is missed or not measured. `make test` builds the xschem
netlists and the Verilator library of the logic, runs the pytest cases, runs
`signoff run signoff/whetgear.toml` and prints signoff/pending. CI
(`.ci/run`) installs what these need and calls `make test`.

Other targets:

| Target | What it does |
|---|---|
| `make netlists` | xschem netlists of the eight cells into build/netlists |
| `make verilator` | the logic's d_cosim library through `ngspice vlnggen` |
| `make benches CORNER=typ` | every block bench at one corner |
| `make model CORNER=typ` | the model bench: block characterisation and the sampled z-domain loop |
| `make logic` | the cocotb bench of the logic around the loop model, on Icarus |
| `make crossings` | the crossing corners, run once outside CI |
| `make layout`, `make sweep` | not built yet; each stops with a message |

## Sign-off

The project needs the `signoff` command on PATH. It judges every figure of
the benches against the limits of the Whetgear specification, which are
copied into signoff/whetgear.limits.toml and included by
signoff/whetgear.toml. The last line of its run is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which also lists every part of the
specification that is not built yet under keys without a colon.

The tools that the build uses are ngspice 45 (with d_cosim and vlnggen),
xschem, Verilator, Icarus Verilog, Python 3 with numpy, pytest and cocotb,
and the IHP SG13G2 PDK under PDK_ROOT.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | xschem schematics and symbols of the eight cells and their subcells |
| spice/ | the hand-written SPICE top, whetgear |
| rtl/ | the control logic in SystemVerilog, one module a file |
| benches/ | block benches, the loop bench, behavioural cells and crossings |
| whetgear/ | measurement code in Python |
| tests/ | pytest cases and the logic testbench |
| signoff/ | sign-off configuration, limits and the pending list |
| doc/ | block documents, the loop bench, design failures and the review table |
