# Whetgear

Whetgear is a per-tile clock generator IP for IHP SG13G2. It is a bang-bang
digital PLL that multiplies a 100 MHz reference by N = 16, 20, 24, 28 or 32,
giving 1.6 to 3.2 GHz. A four-stage ECL ring of npn13G2 pairs is held to a
constant swing by a replica of its loads, and its tail current is a multiple
of the same bias current, so the frequency at a fixed code goes as 1/(R C)
rather than with the bias. A 6-bit tail DAC selects the band and a 12-bit
switched-capacitor DAC tunes within it. Two CML divide-by-two stages and a
TSPC divide-by-4-to-8 bring the ring down to the reference, a sense-amplifier
detector gives one early or late decision per reference cycle, and a CML
buffer drives the tile clock tree. The control logic is synthesisable
SystemVerilog that runs at the reference rate. It presets the ratio, band,
fine code and integrator from registers and relocks through a gear-shifted PI
filter with a delta-sigma on the fine code.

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
schematics (no cell is laid out yet) or from the behavioural phase model
where the run says so. The runs are `signoff sim signoff/whetgear.toml BENCH
--corner C` of the benches named, and the loop runs are `make loop`; `make
test` runs them all again.

| Figure | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| loop locked at N = 32 | 1 | 1 | no preset | 0 | loop bench, two-run form |
| settling time from 1 ns (ns) | | 708 | | 728 | loop, settling run (phase model for ring and dividers) |
| static phase error (ps) | 20 | 0.25 | | 0.52 | loop, settling run |
| deterministic jitter, pk-pk (ps) | 40 | 5.4 | | 18.4 | loop, lock run on all seven cells |
| power at 3.2 GHz (mW) | 60 | 37.3 | | 32.2 | loop, lock run |
| lowest band, fine 0 (GHz) | 1.6 | OSC_TYP_LOW | 1.03 | 1.37 | osc bench |
| highest band, fine 4095 (GHz) | 3.2 | OSC_TYP_HIGH | 3.08 | 4.39 | osc bench, ring with its real loads |
| least band overlap (%) | 25 | OSC_TYP_OVERLAP | 48.7 | 36.6 | osc bench |
| divider chain at both ends | 1 | OSC_TYP_DIV | 1 | 1 | osc bench |
| detector threshold after early / late (ps) | | 0.25 / 0.28 | 1.10 / 1.13 | 0.22 / 0.22 | bbpd_history bench |
| fine DAC reversals | 0 | 0 | 0 | 4 | fine_carry bench |

At slow the ring reaches only 3.08 GHz with its real loads, so the loop finds
no preset for 3.2 GHz there. At fast the settling run locks, but in the lock
run the detector shows an offset of about 3.5 ps in the whole transistor
loop, so two of nine clear signs are wrong. These, the fine DAC under
mismatch and every part not built yet are listed in signoff/pending. The
loop bench is described in doc/loop.rst, and the design failures met so far
in doc/failures.rst. The 20 ns slice of the whole transistor loop took 66 s
of CPU at typ, so a single transistor run of the relock would take about an
hour a corner, and the loop bench uses the two-run form (45 CPU minutes at
typ, 61 at fast).

![lock](doc/lock.png)

## Use

Two commands do all the set-up and checking:

```
make loop            # the closed loop at the typical corner, N = 32
make test            # pytest, then the whole sign-off run
```

`make loop CORNER=slow N=16` picks another corner or ratio. `make test` builds
the xschem netlists and the Verilator library of the logic, runs the pytest
cases, runs `signoff run signoff/whetgear.toml` and prints signoff/pending.
CI (`.ci/run`) installs what these need and calls `make test`.

Other targets:

| Target | What it does |
|---|---|
| `make netlists` | xschem netlists of the seven cells into build/netlists |
| `make verilator` | the logic's d_cosim library through `ngspice vlnggen` |
| `make benches CORNER=typ` | every block bench at one corner |
| `make crossings` | the crossing corners, run once outside CI |
| `make model`, `make logic`, `make layout`, `make sweep` | not built yet; each stops with a message |

## Sign-off

The project needs the `signoff` command on PATH. It judges every figure of
the benches against the limits of the Whetgear specification, which are
copied into signoff/whetgear.limits.toml and included by
signoff/whetgear.toml. The last line of its run is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which also lists every part of the
specification that is not built yet under keys without a colon.

The tools that the build uses are ngspice 45 (with d_cosim and vlnggen),
xschem, Verilator, Icarus Verilog, Python 3 with numpy and pytest, and the
IHP SG13G2 PDK under PDK_ROOT.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | xschem schematics and symbols of the seven cells |
| spice/ | the hand-written SPICE top, whetgear |
| rtl/ | the control logic in SystemVerilog, one module a file |
| benches/ | block benches, the loop bench, behavioural cells and crossings |
| whetgear/ | measurement code in Python |
| tests/ | pytest cases and the logic testbench |
| signoff/ | sign-off configuration, limits and the pending list |
| doc/ | block documents, the loop bench, design failures and the review table |
