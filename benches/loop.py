#!/usr/bin/env python3
"""Closed loop at one corner, in the two-run form.

The oscillator core is characterised on transistors near the target and fitted into a phase model. The settling
run closes the loop on that model, with the bias, detector, output buffer and code drivers on transistors, from a
1 ns phase error through the preloaded relock. The lock run puts all seven cells on transistors, starts them in
lock and runs ten reference cycles. A 20 ns slice of the whole transistor loop gives the CPU time that a single
transistor run of the relock would take.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from whetgear import convergence, measure  # noqa: E402

REF_PERIOD = 10e-9
REF_EDGE = 50e-12
MAX_STEP = 6e-12

START_ERROR = 1e-9
SETTLE_CYCLES = 100
AVERAGE_CYCLES = 32
FREQUENCY_PPM = 200

LOCKED_ERROR = 15e-12
LOCKED_CYCLES = 10
SIGN_CLEAR = 2e-12

CHARACTERISE_STOP = 16e-9
CHARACTERISE_FROM = 6e-9
STEADY_STOP = 100e-9
STEADY_FROM = 80e-9
SETTLED_RUNS = 2
SEARCH_RUNS = 12
SLICE = 20e-9

# the ring's own heating pulls f down by most of a percent over its first 60 ns, so the transistor run
# holds its codes for 100 ns before ref is stepped; the phase model has no such drift
LOCKED_STEP_EDGE = 10
SETTLE_STEP_EDGE = 5
RUN_AFTER_STEP = 2
DESIGN_STEP_PPM = 50

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
TOP = ROOT / "spice/whetgear.spice"
SETTLE_TOP = ROOT / "benches/behavioural/whetgear_settle.spice"
PHASE_MODEL = ROOT / "benches/behavioural/osc_divider.sp"
COSIM = ROOT / "build/verilator/whetgear_cosim.so"
# the core keeps the ring's loads and drops the CMOS divider and detector, which load nothing in it
CORE_DROPS = ("xdivp", "xbbpd", "xdtap")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"unable to open|could not find|no such|undefined|singular matrix", re.I | re.M)


class LoopError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_pins():
    return (["en_in"] + [f"band_in{b}" for b in reversed(range(6))] + [f"fine_in{b}" for b in reversed(range(12))]
            + [f"ratio_in{b}" for b in reversed(range(3))])


def reference_edges(count, shift_after=None, shift=0.0):
    """Rising-edge times of ref. A shift delays every edge from shift_after on, which stretches one cycle."""
    edges = REF_PERIOD * (np.arange(count) + 0.5)
    if shift_after is not None:
        edges[shift_after:] += shift
    return edges


def reference_pwl(edges, vdd):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vcc = float(os.environ["SIGNOFF_VCC"])
        except KeyError as missing:
            raise LoopError(f"{missing} is not set: run this bench through signoff") from None
        self.n = int(os.environ.get("WHETGEAR_N", "32"))
        if self.n not in (16, 20, 24, 28, 32):
            raise LoopError(f"N = {self.n} is not a ratio of the IP")
        if not COSIM.is_file():
            raise LoopError(f"{COSIM} is missing: make verilator")
        self.ratio = self.n // 4 - 4
        self.target = self.n / REF_PERIOD
        self.cpu = {}
        self.figures = {}
        self.core = self.folder / "core.spice"
        lines = TOP.read_text().split("\n")
        self.core.write_text("\n".join("*" + line if line.split()[:1] and line.split()[0] in CORE_DROPS else line
                                       for line in lines))

    # decks

    def common(self, name, edges, extra="", top=TOP):
        pins = " ".join(code_pins())
        return f"""* whetgear {name}, corner {self.corner}
.include {self.header}
.include {self.netlist}
.include {STDCELLS}
.include {top}
{extra}
* supplies
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vbench bench 0 {{vdd}}

* reference through a kit buffer, on the bench's own supply
vrefsrc refsrc 0 pwl({reference_pwl(edges, self.vdd)})
xrefbuf ref refsrc bench 0 sg13g2_buf_4

* tile clock tree
rtreep clk_p treep 100
ctreep treep 0 200f
rtreen clk_n treen 100
ctreen treen 0 200f

* a shunt on every node lets the free-running dividers settle on an operating point
{convergence.options_block()}
"""

    def characterise_deck(self, band, fine, stop=CHARACTERISE_STOP):
        levels = [1] + bits(band, 6) + bits(fine, 12) + bits(self.ratio, 3)
        sources = "\n".join(f"vc_{pin} {pin} 0 {level * self.vdd:g}" for pin, level in zip(code_pins(), levels))
        edges = reference_edges(int(stop / REF_PERIOD) + 1)
        pins = " ".join(code_pins())
        return self.common("oscillator core", edges, top=self.core) + f"""
xtop vcc vdd ref {pins} early tap32 bias_ok clk_p clk_n whetgear

* codes held as the logic holds them
{sources}

.save v(clk_p) v(clk_n) v(xtop.t2p) v(xtop.t2n)
.tran 1p {stop:.4e} 0 {MAX_STEP:.4e}
.end
"""

    def register_file(self, path, band, fine, edges, run_edge, run_word=0b011):
        """d_source vectors: wdata[15:0], addr[3:0], we, bias_ok, rst_n. A write is held from half a cycle before
        its ref edge to half a cycle after it."""

        def row(at, data=0, addr=0, we=0, rst_n=1):
            states = bits(data, 16) + bits(addr, 4) + [we, 0, rst_n]
            return f"{at * 1e9:.4f}n " + " ".join(f"{s}s" for s in states)

        def picoseconds(at):
            return round(at * 1e12)

        half = REF_PERIOD / 2
        writes = [(1, 3, fine), (2, 1, self.ratio), (3, 2, band), (4, 4, self.gain_shift)]
        if run_edge is not None:
            writes.append((run_edge, 0, run_word))
        timeline = {0: row(0.0, rst_n=0), picoseconds(edges[0] + half): row(edges[0] + half)}
        for edge, addr, data in writes:
            timeline.setdefault(picoseconds(edges[edge] + half), row(edges[edge] + half))
            timeline[picoseconds(edges[edge] - half)] = row(edges[edge] - half, data, addr, 1)
        path.write_text("\n".join(timeline[at] for at in sorted(timeline)) + "\n")

    def loop_deck(self, top, name, register_path, edges, stop, instance_params="", saved=""):
        pins = code_pins()
        # dout from its top bit: gear, lock, en, ratio, fine, band
        held = [pin if pin.startswith("fine") else pin.replace("_in", "_logic") for pin in pins]
        outputs = ["gear1", "gear0", "lock", held[0], *held[19:], *pins[7:19], *held[1:7]]
        levels = [1] + bits(self.band, 6) + [0] * 12 + bits(self.ratio, 3)
        sources = "\n".join(f"vc_{pin} {pin} 0 {level * self.vdd:g}" for pin, level, hold in zip(pins, levels, held)
                             if hold != pin)
        registers = [f"wdata{b}" for b in reversed(range(16))] + [f"addr{b}" for b in reversed(range(4))]
        inputs = [*registers, "we", "bias_ok_d", "tap32_d", "early_d", "rst_n", "ref_d"]
        extra = f".include {SETTLE_TOP}\n.include {PHASE_MODEL}\n" if top == SETTLE_TOP else ""
        subckt = "whetgear_settle" if top == SETTLE_TOP else "whetgear"
        return self.common(name, edges, extra) + f"""
xtop vcc vdd ref {' '.join(pins)} early tap32 bias_ok clk_p clk_n {subckt} {instance_params}

* en, band and ratio are held at their presets from the operating point on, because the logic's outputs
* are only known after its first event and the bias takes longer than the run to start; the logic's own
* copies of them are checked against these
{sources}

* register writes
aregs [{' '.join(registers)} we bias_ok_unused rst_n] presets
.model presets d_source(input_file="{register_path}")

* logic, co-simulated
ain [ref early tap32 bias_ok] [ref_d early_d tap32_d bias_ok_d] logic_in
.model logic_in adc_bridge(in_low={self.vdd / 2:g} in_high={self.vdd / 2:g} rise_delay=10p fall_delay=10p)
alogic [{' '.join(inputs)}] [{' '.join(n + '_d' for n in outputs)}] logic
.model logic d_cosim simulation="{COSIM}" delay=20p
aout [{' '.join(n + '_d' for n in outputs)}] [{' '.join(outputs)}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={self.vdd:g} out_undef={self.vdd / 2:g} t_rise=50p t_fall=50p)

.save v(ref) v(xtop.fb) v(clk_p) v(clk_n) v(lock) v(gear1) v(gear0) v(early) i(vvcc) i(vvdd) {saved}
.save {' '.join(f'v({p})' for p, h in zip(pins, held) if p != h)} {' '.join(f'v({h})' for p, h in zip(pins, held) if p != h)}
.save {' '.join(f'v({p})' for p in pins[7:19])}
.tran 1p {stop:.4e} 0 {MAX_STEP:.4e}
.end
"""

    def simulate(self, name, text):
        deck, raw, log = self.folder / f"{name}.sp", self.folder / f"{name}.raw", self.folder / f"{name}.log"
        for options, variant in convergence.variants(text):
            deck.write_text(variant)
            with open(log, "w") as stream:
                done = subprocess.run(["ngspice", "-b", "-r", raw.name, deck.name], cwd=self.folder, stdout=stream,
                                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            text = log.read_text(errors="replace")
            if not convergence.failed_operating_point(text):
                break
            print(f"loop: {name}: no operating point with {options}", file=sys.stderr)
        bad = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line) and "warning" not in line.lower()]
        if done.returncode != 0 or bad:
            raise LoopError(f"ngspice failed on {deck.name}: {bad[:2] or done.returncode}; see {log}")
        spent = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
        if not spent:
            raise LoopError(f"ngspice gave no analysis time in {log}")
        self.cpu[name] = float(spent[-1])
        return measure.read_raw(raw)

    # characterisation

    def characterise(self):
        """Two bands fix a line of f against band, the bands about its answer pick the one that centres the
        target, the fine code is found by secant steps, and a long run measures the settled frequency."""
        found, taps = {}, {}

        def frequency(band, fine):
            band, fine = min(max(band, 0), 63), min(max(fine, 0), 4095)
            if (band, fine) not in found:
                if len(found) >= SEARCH_RUNS:
                    raise LoopError(f"no preset found in {SEARCH_RUNS} characterisation runs")
                waves = self.simulate(f"characterise_b{band}_f{fine}", self.characterise_deck(band, fine))
                found[band, fine] = oscillation(waves, CHARACTERISE_FROM, f"band {band} fine {fine}")
                late = waves.time >= CHARACTERISE_FROM
                taps[band, fine] = (waves["v(xtop.t2p)"][late].max(), waves["v(xtop.t2p)"][late].min())
            return found[band, fine]

        first = frequency(32, 2048)
        second_band = 16 if first > self.target else 48
        second = frequency(second_band, 2048)
        slope = (first - second) / (32 - second_band)
        band = int(round(32 + (self.target - first) / slope))
        for _ in range(4):
            band = min(max(band, 0), 63)
            here = frequency(band, 2048)
            other = band + (1 if here < self.target else -1)
            if not 0 <= other <= 63:
                break
            there = frequency(other, 2048)
            if (here < self.target) == (there < self.target):
                band = other
                continue
            if abs(np.log(there / self.target)) < abs(np.log(here / self.target)):
                band = other
            break
        low, high = frequency(band, 0), frequency(band, 4095)
        if not low <= self.target <= high:
            raise LoopError(f"band {band} reaches {low / 1e9:.4f} to {high / 1e9:.4f} GHz, not {self.target / 1e9:g}")

        codes = [0, 4095]
        fine = 2048
        for _ in range(3):
            points = sorted((code, found[band, code]) for code in codes)
            below = max((p for p in points if p[1] <= self.target), key=lambda p: p[0])
            above = min((p for p in points if p[1] >= self.target), key=lambda p: p[0])
            if below[0] == above[0]:
                fine = below[0]
                break
            fine = int(round(below[0] + (self.target - below[1]) * (above[0] - below[0]) / (above[1] - below[1])))
            fine = min(max(fine, below[0]), above[0])
            frequency(band, fine)
            codes.append(fine)
            if abs(found[band, fine] / self.target - 1) < 30e-6:
                break

        # a quadratic through every point of the band gives the slope; single 16 ns points are too noisy for a
        # local one, because the ring is still heating while they are taken
        points = sorted((code, f) for (b, code), f in found.items() if b == band)
        fit = np.polyfit([c for c, _ in points], [f for _, f in points], min(2, len(points) - 1))
        slope = np.polyder(fit)

        # two settled runs: the first corrects the code for the drift, the second checks the correction
        settled_runs = []
        for _ in range(SETTLED_RUNS):
            waves = self.simulate(f"characterise_settled{len(settled_runs) + 1}",
                                  self.characterise_deck(band, fine, STEADY_STOP))
            settled = oscillation(waves, STEADY_FROM, "the settled run")
            settled_runs.append((fine, settled))
            fine = min(max(int(round(fine + (self.target - settled) / np.polyval(slope, fine))), 0), 4095)
        self.fine = fine
        last_code, last_settled = settled_runs[-1]
        scale = last_settled / np.polyval(fit, last_code)

        # the gains of the logic are set for a step of 50 ppm and scale by a power of two
        step_ppm = (np.polyval(fit, 4095) - np.polyval(fit, 0)) / 4095 / self.target * 1e6
        self.gain_shift = int(min(max(round(np.log2(DESIGN_STEP_PPM / step_ppm)), 0), 3))
        self.band = band

        # the phase model gets the fitted curve, scaled to the last settled run
        codes = sorted({0, max(fine - 256, 1), fine, min(fine + 256, 4094), 4095})
        if len(codes) < 5:
            codes = [0, 1024, 2048, 3072, 4095]
        self.map = [(code, np.polyval(fit, code) * scale) for code in codes]
        high_level, low_level = taps[band, 2048]
        self.tap_mid, self.tap_swing = (high_level + low_level) / 2, high_level - low_level
        self.figures.update({
            "band": band, "fine": self.fine, "preset_ghz": np.polyval(fit, self.fine) * scale / 1e9,
            "settled_error_ppm": (last_settled / self.target - 1) * 1e6,
            "fine_step_ppm": step_ppm, "gain_shift": self.gain_shift,
            "settling_drift_ppm": (settled_runs[0][1] / (np.polyval(fit, settled_runs[0][0])) - 1) * 1e6,
            "band_fine_range_pct": (high / low - 1) * 100, "characterise_runs": len(found) + len(settled_runs)})

    # runs

    def hold_then_step(self, top, name, error, step_edge, run_word, stop_cycles, instance_params="", saved=""):
        """A hold run finds fb against ref; the run proper steps ref so that fb starts error after it."""
        run_edge = step_edge + RUN_AFTER_STEP
        hold_edges = reference_edges(step_edge + 3)
        self.register_file(self.folder / f"{name}_hold.txt", self.band, self.fine, hold_edges, None)
        hold = self.simulate(f"{name}_hold", self.loop_deck(top, f"{name} hold", self.folder / f"{name}_hold.txt",
                                                            hold_edges, REF_PERIOD * (step_edge + 2), instance_params))
        ref = rising(hold, "v(ref)", self.vdd)
        fb = rising(hold, "v(xtop.fb)", self.vdd)
        ref, fb = ref[ref > hold_edges[step_edge]], fb[fb > REF_PERIOD * (step_edge - 1)]
        if len(fb) < 1 or len(ref) < 1:
            raise LoopError(f"{name}: fb or ref never toggled near the end of the hold run")
        shift = ((fb[0] - ref[0]) % REF_PERIOD - error) % REF_PERIOD

        edges = reference_edges(run_edge + stop_cycles + 2, step_edge, shift)
        stop = edges[run_edge] + stop_cycles * REF_PERIOD + REF_PERIOD / 2
        self.register_file(self.folder / f"{name}.txt", self.band, self.fine, edges, run_edge, run_word)
        waves = self.simulate(name, self.loop_deck(top, name, self.folder / f"{name}.txt", edges, stop,
                                                   instance_params, saved))
        self.check_presets(waves, stop)
        return waves, edges, stop, run_edge

    def check_presets(self, waves, at):
        """The logic's own band, ratio and en, left unconnected, must equal the held presets by the end."""
        def code(prefix, width):
            return sum(int(np.interp(at, waves.time, waves[f"v({prefix}{b})"]) > self.vdd / 2) << b
                       for b in range(width))

        seen = (code("band_logic", 6), code("ratio_logic", 3), int(np.interp(at, waves.time, waves["v(en_logic)"]) > self.vdd / 2))
        if seen != (self.band, self.ratio, 1):
            raise LoopError(f"the logic holds band, ratio, en = {seen}, not the preset {(self.band, self.ratio, 1)}")

    def time_slice(self):
        """20 ns of the whole transistor loop with the logic, from its operating point, times the full run."""
        edges = reference_edges(6)
        path = self.folder / "slice.txt"
        self.register_file(path, self.band, self.fine, edges, None)
        self.simulate("slice", self.loop_deck(TOP, "slice", path, edges, SLICE))

    def settling_run(self):
        table = " ".join(f"code{k + 1}={code} freq{k + 1}={f:.9g}" for k, (code, f) in enumerate(self.map))
        params = f"{table} tapmid={self.tap_mid:.4f} tapswing={self.tap_swing:.4f}"
        waves, edges, stop, run_edge = self.hold_then_step(SETTLE_TOP, "settle", START_ERROR, SETTLE_STEP_EDGE,
                                                           0b011, SETTLE_CYCLES, params)
        result = settling_figures(waves, edges[SETTLE_STEP_EDGE] - REF_PERIOD / 4, edges[run_edge] + REF_PERIOD / 4,
                                  self.target, stop, self.vdd)
        self.figures.update(result)

    def lock_run(self):
        waves, edges, stop, run_edge = self.hold_then_step(TOP, "locked", LOCKED_ERROR, LOCKED_STEP_EDGE, 0b111,
                                                           LOCKED_CYCLES, saved="v(xtop.t1p) v(xtop.t1n)")
        ref = rising(waves, "v(ref)", self.vdd)
        ref = ref[(ref > edges[run_edge] - REF_PERIOD / 4) & (ref < stop)]
        fb = rising(waves, "v(xtop.fb)", self.vdd)
        error = measure.phase_error(ref, fb)
        ring = measure.crossings(waves.time, waves["v(xtop.t1p)"] - waves["v(xtop.t1n)"], 0.0, "rise", hysteresis=0.05)
        fb_in = fb[(fb > ref[0] - REF_PERIOD / 2) & (fb < ref[-1])]
        counts = [int(np.sum((ring > a) & (ring <= b))) for a, b in zip(fb_in[:-1], fb_in[1:])]
        codes = fine_codes(waves, ref, self.vdd)
        early = np.interp(ref + REF_PERIOD * 0.75, waves.time, waves["v(early)"]) > self.vdd / 2

        # a sign is judged where the error is clear of the detector's offset; fb starts late, so the code must rise
        clear = np.abs(error) > SIGN_CLEAR
        signs_right = int(np.sum((error[clear] < 0) == early[clear]))
        code_rise = float(np.mean(codes[1:]) - codes[0])
        out = output_edges(waves)
        out = out[(out >= ref[0]) & (out <= ref[-1])]
        self.figures.update({
            "locked_count_min": min(counts), "locked_count_max": max(counts),
            "locked_start_error_ps": error[0] * 1e12, "locked_end_error_ps": error[-1] * 1e12,
            "locked_signs_right": signs_right, "locked_signs_clear": int(clear.sum()),
            "locked_code_rise": code_rise,
            "locked_dj_pp_ps": measure.tie_peak_to_peak(out, 1 / self.target) * 1e12,
            "power_mw": power(waves, self.vcc, self.vdd, ref[0], ref[-1])})
        self.lock_ok = (min(counts) == max(counts) == self.n and clear.sum() > 0 and signs_right == clear.sum()
                        and code_rise > 0 and abs(error[-1]) < abs(error[0]))


def oscillation(waves, start, what):
    edges = output_edges(waves, start)
    if len(edges) < 8:
        raise LoopError(f"{what}: {len(edges)} output edges after {start * 1e9:g} ns")
    return measure.frequency(edges)


def rising(waves, name, vdd):
    return measure.crossings(waves.time, waves[name], vdd / 2, "rise", hysteresis=0.1)


def output_edges(waves, start=None):
    edges = measure.crossings(waves.time, waves["v(clk_p)"] - waves["v(clk_n)"], 0.0, "rise", hysteresis=0.05)
    return edges if start is None else edges[edges >= start]


def fine_codes(waves, times, vdd):
    code = np.zeros(len(times), dtype=int)
    for bit in range(12):
        level = np.interp(times + REF_PERIOD / 2, waves.time, waves[f"v(fine_in{bit})"]) > vdd / 2
        code += level.astype(int) << bit
    return code


def settling_figures(waves, step_at, run_at, target, stop, vdd):
    ref = rising(waves, "v(ref)", vdd)
    fb = rising(waves, "v(xtop.fb)", vdd)
    held = ref[(ref > step_at) & (ref < run_at)]
    if len(held) < 1:
        raise LoopError("no reference edge between the phase step and the run write")
    start_error = measure.phase_error(held, fb)[0]
    ref = ref[(ref > run_at) & (ref < stop - REF_PERIOD / 2)]
    error = measure.phase_error(ref, fb)

    lock = np.interp(ref, waves.time, waves["v(lock)"]) > vdd / 2
    lock_edge = next((k for k in range(len(ref)) if lock[k:].all()), None)

    # the 32-cycle average frequency of fb, over the window that ends at each fb edge
    fb = fb[fb > run_at]
    average = (fb[AVERAGE_CYCLES:] - fb[:-AVERAGE_CYCLES]) / AVERAGE_CYCLES
    in_band = np.abs(average / REF_PERIOD - 1) <= FREQUENCY_PPM * 1e-6
    first = next((k for k in range(len(in_band)) if in_band[k:].all()), None)
    frequency_at = None if first is None else fb[first + AVERAGE_CYCLES]

    result = {"settle_start_error_ps": start_error * 1e12, "settle_run_cycles": len(ref)}
    if lock_edge is not None:
        result["settle_lock_ns"] = (ref[lock_edge] - run_at) * 1e9
    if frequency_at is not None:
        result["settle_frequency_ns"] = (frequency_at - run_at) * 1e9
    result["settle_locked"] = int(lock_edge is not None and frequency_at is not None)
    if not result["settle_locked"]:
        return result

    result["settle_ns"] = max(result["settle_lock_ns"], result["settle_frequency_ns"])
    window = ref >= frequency_at
    out = output_edges(waves)
    out = out[(out >= ref[window][0]) & (out <= ref[-1])]
    result.update({
        "settled_cycles": int(window.sum()),
        "static_phase_error_ps": abs(float(np.mean(error[window]))) * 1e12,
        "settle_phase_pp_ps": float(np.ptp(error[window])) * 1e12,
        "settle_dj_pp_ps": measure.tie_peak_to_peak(out, 1 / target) * 1e12})
    return result


def power(waves, vcc, vdd, start, end):
    total = 0.0
    for source, volts in (("i(vvcc)", vcc), ("i(vvdd)", vdd)):
        total += measure.average_power(waves.time, np.full_like(waves.time, volts), waves[source], start, end)
    return total * 1e3


def main():
    bench = Bench()
    bench.characterise()
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        for branch in [pool.submit(bench.lock_run), pool.submit(bench.settling_run), pool.submit(bench.time_slice)]:
            branch.result()
    figures = bench.figures

    # a single transistor run from the 1 ns step through the relock would take its hold and 100 cycles
    full_ns = (SETTLE_STEP_EDGE + RUN_AFTER_STEP + SETTLE_CYCLES) * REF_PERIOD * 1e9
    figures["cpu_full_estimate_min"] = bench.cpu["slice"] * full_ns / (SLICE * 1e9) / 60
    figures["locked"] = int(bool(figures.get("settle_locked")) and bench.lock_ok)
    if "settle_dj_pp_ps" in figures:
        figures["dj_pp_ps"] = max(figures["settle_dj_pp_ps"], figures["locked_dj_pp_ps"])
    figures["ratio_n"] = bench.n
    for name, seconds in bench.cpu.items():
        group = f"cpu_{'characterise' if name.startswith('characterise') else name}_s"
        figures[group] = figures.get(group, 0.0) + seconds
    figures["cpu_two_run_min"] = sum(seconds for name, seconds in bench.cpu.items() if name != "slice") / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, measure.MeasureError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
