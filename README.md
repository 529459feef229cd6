# Whetgear

Whetgear is a per-tile clock generator IP for IHP SG13G2. It is a bang-bang
digital PLL that multiplies a 100 MHz reference by N = 16, 20, 24, 28 or 32,
giving 1.6 to 3.2 GHz. A four-stage ECL ring of npn13G2 pairs is held to a
constant swing by a replica of its loads, and its tail current is a multiple
of the same bias current, so the frequency at a fixed code goes as 1/(R C)
rather than with the bias. The ring is two cells: ring_dac holds the 6-bit
tail DAC that selects the band, and ring_core holds the stages and the 12-bit
switched-capacitor DAC that tunes within a band, whose upper five bits drive 31
equal segments. The decoders of both DACs sit in the synthesised logic, whose
code lines reach the cells through kit buffers. Two CML divide-by-two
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

Every figure below comes from a transistor-level simulation, on the
extracted layout of the ring core (ring_core, the one drawn cell) and the
schematics of the other cells, or from the loop model where the run says so. The runs are the benches of one clean-clone `.ci/run` (`make test`) of this
change, which took 37.3 minutes of wall time and 220 CPU minutes on 8 cores.
doc/ci.rst gives each bench's CPU time in that run.

| Figure | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| loop locked at N = 32 | 1 | 1 | 1 | 1 | loop bench, lock run on every cell |
| static phase error (ps) | 20 | 0.67 | 1.61 | 0.83 | loop, settling run |
| deterministic jitter, pk-pk (ps) | 40 | 26.9 | 28.7 | 30.5 | loop, settled windows and the lock run |
| model against transistors, settling (%) | 20 | 10.7 | 0.0 | 0.0 | loop bench |
| power at 3.2 GHz (mW) | 60 (typ) | 24.7 | 26.4 | 24.4 | loop, lock run |
| relock (ns) | 1000 | 870 | 870 | 1430 | model bench, model |
| relock after a band move (ns) | 1000 | 870 | 790 | 760 | model bench, model |
| cold start (ns) | 8000 | 7460 | 7320 | 9720 | model bench, model |
| tracking bandwidth (MHz) | 2 to 5 | 21.9 to 22.5 | 21.9 to 22.5 | 20.8 to 21.4 | model bench, model |
| tracking bandwidth at N = 32 (MHz) | at least 2 | 21.7 | 22.1 | 19.2 | track bench, model |
| random jitter, rms (ps) | 8 at slow | 7.95 | 6.98 | 14.8 | model bench, estimate from .noise and the ISF |
| ring drift at the N = 32 code (ppm/K) | | -14.9 | +4.6 | +16.6 | model bench |
| lowest band, fine 0 (GHz) | 1.6 | 1.12 | 0.98 | 1.29 | osc bench |
| highest band, fine 4095 (GHz) | 3.2 | 4.78 | 3.94 | 5.90 | osc bench |
| band 63, fine 4095, the core alone (GHz) | 3.2 | 4.78 | 3.94 | 5.90 | core bench (signoff/ring_core.toml) |
| least band overlap (%) | 25 | 79.2 | 80.9 | 76.0 | osc bench |
| largest band step (%) | | 3.40 | 3.18 | 3.56 | osc bench |
| least fine range (%) | | 11.8 | 11.8 | 11.2 | osc bench |
| ring / bias power near 3.2 GHz (mW) | | 6.0 / 4.7 | 7.8 / 5.6 | 5.5 / 4.5 | osc bench |
| fine DAC reversals | 0 | 2 | 0 | 3 | fine_carry bench, every carry |
| fine DAC reversals, 10 mismatch samples | 0 | 1 to 2 | | | fine_carry bench |
| largest lv voltage at power-up, either supply first (V) | 1.32 | 1.248 | 1.188 | 1.304 | ring_powerup bench |
| detector offset from mismatch, sigma (ps) | 6.6 | 2.24 | 2.54 | | bbpd bench, 30 samples |
| detector threshold, fb edges 25 to 45 ps (ps) | 1 | 9.45 | 17.57 | 3.94 | bbpd_edge bench |
| logic bench failures / cases | 0 / 12 | 0 / 16 | | | logic bench, model |
| monitor: 2 % error flagged within (cycles) | 512 | 257 | | | logic bench, model |

The ring core is drawn (layout/ring_core.py, picture below) and signed off in
signoff/ring_core.toml: DRC clean in the kit's KLayout deck, LVS matched,
and band 63 at fine 4095 above 3.2 GHz at every corner on its extracted
netlist. Every bench of signoff/whetgear.toml simulates that extracted
netlist in place of the core's schematic. The extracted ring runs at 0.69 to
0.83 of the schematic's frequency (doc/ring.rst), and a cascode under each
follower took the sinks' capacitance off the stage outputs so that the top
band holds at slow (doc/failures.rst, Ring layout).

The loop locks on the extracted core at every corner, and random jitter (at
slow, the corner where the specification sets it), the power-up rows and
relock at typ and slow meet their limits. All three planted faults are
caught: the crossed detector pair by the track bench's bandwidth at N = 32,
the monitor slip by the logic bench and a via left off in the core's layout
by LVS. Still open, and listed in signoff/pending: relock (1430 ns) and cold
start (9720 ns) at fast, where the model reads the ring's phase noise at
-72.5 dBc/Hz at 1 MHz, 4.9 dB worse than at typ; the fine DAC's carry into
bit 5 at typ and fast, which the drawn units' switch-node capacitance moved
(2 and 3 reversals); the tracking bandwidth; the detector's edge threshold;
the CPU budget of the whole run; and every part not built yet.

The blocks are described in doc/, the design failures met
so far in doc/failures.rst and the review findings in doc/design_review.rst.

The plots are generated by doc/plots.py from the osc and loop benches of the
`.ci/run` above, doc/phase_noise.py draws the phase noise by source from the
model bench at slow of that run (its noise_sources.json), and layout/picture.py draws the core's layout from its
GDS.

![tuning](doc/tuning.png)

![lock](doc/lock.png)

![phase noise](doc/phase_noise.png)

![ring core layout](doc/ring_core.png)

## Use

Two commands do all the set-up and checking:

```
make loop            # the closed loop at the typical corner, N = 32
make test            # pytest, then the whole sign-off run
```

`make loop CORNER=slow N=16` picks another corner or ratio. It prints the
loop bench's figures and the verdict on each of its rows, and exits non-zero
while any of them is missed or not measured. `make test` builds the xschem
netlists, the Verilator library of the logic and the ring core's GDS, runs
the pytest cases, runs `signoff run signoff/whetgear.toml` and
`signoff run signoff/ring_core.toml`, and prints signoff/pending. CI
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
| `make gds` | the ring core's layout, build/layout/ring_core.gds, from layout/ring_core.py (KLayout's Python module, `PYTHON_EXE`) |
| `make layout` | the GDS, then `signoff run signoff/ring_core.toml` (DRC, LVS, extraction and the core bench), the osc bench and the loop at typ on the extracted core |
| `make sweep` | not built yet; it stops with a message |

## Sign-off

The project needs the `signoff` command on PATH. It judges every figure of
the benches against the limits of the Whetgear specification, which are
copied into signoff/whetgear.limits.toml and included by
signoff/whetgear.toml, and the drawn ring core's row, copied into
signoff/ring_core.limits.toml and included by signoff/ring_core.toml. The
last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which also lists every part of the
specification that is not built yet under keys without a colon.

The tools that the build uses are ngspice 45 (with d_cosim and vlnggen),
xschem, Verilator, Icarus Verilog, Python 3 with numpy, pytest and cocotb,
KLayout's Python module (in the Python of `PYTHON_EXE`, /opt/eda/bin/python3
by default), and the IHP SG13G2 PDK under PDK_ROOT, whose KLayout PCells draw
the core's devices. The plot scripts in doc/ also need
matplotlib, which CI does not run.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | xschem schematics and symbols of the eight cells and their subcells |
| spice/ | the hand-written SPICE top, whetgear |
| layout/ | the ring core's layout script, ring_core.py, and picture.py, which draws doc/ring_core.png from its GDS |
| rtl/ | the control logic in SystemVerilog, one module a file |
| benches/ | block benches, the loop bench, behavioural cells and crossings |
| whetgear/ | measurement code in Python |
| tests/ | pytest cases and the logic testbench |
| signoff/ | sign-off configuration, limits and the pending list |
| doc/ | block documents, the loop bench, design failures and the review table |
