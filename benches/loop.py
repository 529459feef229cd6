#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import json
import os
import re
import sys
import time
import types
import unittest.mock
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from whetgear import characterise, codes, convergence, measure, model, noise  # noqa: E402
from whetgear.characterise import CharacteriseError, Environment, Simulator, code_pins  # noqa: E402
from whetgear.control import Parameters  # noqa: E402
from whetgear.plant import FINE_MAX, RatioNoise  # noqa: E402
from whetgear.netlist import fold_environment  # noqa: E402

REF_PERIOD = 10e-9
REF_EDGE = 50e-12
TOP = ROOT / "spice/whetgear.spice"
SETTLE_TOP = ROOT / "benches/behavioural/whetgear_settle.spice"
PHASE_MODEL = ROOT / "benches/behavioural/osc_divider.sp"
COSIM = ROOT / "build/verilator/whetgear_cosim.so"
RATIO_N = int(os.environ.get("WHETGEAR_N", "32"))

# The preset writes take reference edges 1 to 4, and the hold runs to the stop just after edge hold_edges. There
# the bench reads fb and the ring, stretches or shortens the next reference cycle so that fb meets the run write
# with the chosen error, and sets the fine correction's data. The reference comes from a digital oscillator whose
# control the stop sets, because ngspice keeps the tables of PWL and PULSE sources when they are altered, and
# behavioural sources in the deck stop the bias cell's operating point from converging.
PRESET_EDGES = {"fine": 1, "ratio": 2, "band": 3, "gain": 4}
STOP_AFTER_EDGE = 0.2e-9
# a moved cycle lasts T + shift with the shift taken in [SHIFT_LOW, SHIFT_LOW + T)
SHIFT_LOW = -4e-9
OSCILLATOR_HZ_PER_VOLT = 1e9
# The ring's rate is read over RATE_READ before a reference edge, less EDGE_GUARD, because the edge's switching
# shortens the ring's periods around it.
RATE_READ = 5e-9
EDGE_GUARD = 0.5e-9
# The logic's fine output holds its reset code until the preset reaches the ring, and the ring's step there scales
# the map for the fine correction. Below SCALE_CODES the step is too small to read against the ring's scatter.
SCALE_CODES = 64
SCALE_RANGE = (0.8, 1.25)
# Nothing in the settling top runs at the ring's rate, so its steps may be long between edges; on the edges the
# truncation error keeps them short, as in the detector's characterisation.
SETTLE_ACCURACY = ".options trtol=1"
# With XSPICE devices in a deck ngspice lowers trtol from 7 to 1 unless xtrtol is set. The transistor top keeps 7,
# as the ring readings and the osc bench have it, because its steps sit at the maximum step nearly everywhere and
# trtol=1 mostly adds rejected steps around the edges.
LOCK_ACCURACY = "set xtrtol=7"
# the detector compares fb with this copy of ref, which has passed a copy of fb's last stage
MATCHED = "xtop.xbbpd.ref_matched"

@dataclass
class Plan:
    """The schedule of one loop run on the ideal reference grid, edges at (k + 0.5) T before ref is moved."""

    stem: str
    hold_edges: int
    run_edge: int
    cycles: int
    error_s: float
    run_word: int
    correct_fine: bool
    band: int
    fine: int
    ratio: int
    gain_shift: int
    n: int
    frequency_hz: float
    gain_hz: float
    vdd: float
    map_codes: list = ()
    map_hz: list = ()

    def edge(self, k):
        return (k + 0.5) * REF_PERIOD

    @property
    def stop_at(self):
        return self.edge(self.hold_edges) + STOP_AFTER_EDGE

    @property
    def end_at(self):
        return self.edge(self.run_edge) + (self.cycles + 0.5) * REF_PERIOD

    @property
    def fine_edge(self):
        return self.run_edge - 1

    def writes(self):
        """(edge, address, data) before the stop, on the ideal grid."""
        return [(PRESET_EDGES["fine"], 3, self.fine), (PRESET_EDGES["ratio"], 1, self.ratio),
                (PRESET_EDGES["band"], 2, self.band), (PRESET_EDGES["gain"], 4, self.gain_shift)]

    def to_json(self):
        return json.dumps(self.__dict__, indent=1)


class LoopError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# decks

def register_file(path, plan):
    """d_source rows: wdata[15:0], addr[3:0], we, rst_n for the preset writes, then the windows of the fine
    correction and the run write, centred on the grid's edges (set A) and half a period later (set B). A write
    holds from half a period before its edge to half a period after."""
    columns = 16 + 4 + 2 + 4
    timeline = sorted({0.0, plan.edge(0) + REF_PERIOD / 2}
                      | {plan.edge(k) + sign * REF_PERIOD / 2 for k, _, _ in plan.writes() for sign in (-1, 1)}
                      | {plan.edge(k) + offset + sign * REF_PERIOD / 2 for k in (plan.fine_edge, plan.run_edge)
                         for offset in (0.0, REF_PERIOD / 2) for sign in (-1, 1)})
    timeline = sorted({round(at, 13) for at in timeline})
    lines = []
    for at in timeline:
        levels = [0] * columns
        levels[21] = int(at >= plan.edge(0) + REF_PERIOD / 2 - 1e-15)
        for edge, address, data in plan.writes():
            if plan.edge(edge) - REF_PERIOD / 2 - 1e-15 <= at < plan.edge(edge) + REF_PERIOD / 2 - 1e-15:
                levels[:16] = bits(data, 16)
                levels[16:20] = bits(address, 4)
                levels[20] = 1
        for column, (edge, offset) in enumerate([(plan.fine_edge, 0.0), (plan.fine_edge, REF_PERIOD / 2),
                                                 (plan.run_edge, 0.0), (plan.run_edge, REF_PERIOD / 2)]):
            centre = plan.edge(edge) + offset
            levels[22 + column] = int(centre - REF_PERIOD / 2 - 1e-15 <= at < centre + REF_PERIOD / 2 - 1e-15)
        lines.append(f"{at * 1e9:.4f}n " + " ".join(f"{level}s" for level in levels))
    path.write_text("\n".join(lines) + "\n")


def gate(kind, name, inputs, output):
    model = {"and": "bench_and", "or": "bench_or", "not": "bench_not"}[kind]
    if kind == "not":
        return f"a{name} {inputs[0]} {output} {model}"
    return f"a{name} [{' '.join(inputs)}] {output} {model}"


def register_logic(plan):
    """The logic's register inputs: the preset rows, or'd with the fine correction and the run write in the
    window set that the stop selects."""
    lines = [gate("not", "selb", ["sel_a"], "sel_b")]
    for write in ("w1", "w2"):
        lines += [gate("and", f"{write}a", [f"{write}_a", "sel_a"], f"{write}_as"),
                  gate("and", f"{write}b", [f"{write}_b", "sel_b"], f"{write}_bs"),
                  gate("or", write, [f"{write}_as", f"{write}_bs"], write)]
    run_bits = {b for b in range(16) if (plan.run_word >> b) & 1}
    for b in range(16):
        terms = [f"pre_wdata{b}", "w2"] if b in run_bits else [f"pre_wdata{b}"]
        if plan.correct_fine and b < 12:
            lines.append(gate("and", f"fix{b}", [f"fix{b}_d", "w1"], f"fix{b}_w"))
            terms.append(f"fix{b}_w")
        lines.append(gate("or", f"wdata{b}", terms + ["low_d"], f"wdata{b}"))
    for b in range(4):
        terms = [f"pre_addr{b}"] + (["w1"] if plan.correct_fine and (3 >> b) & 1 else [])
        lines.append(gate("or", f"addr{b}", terms + ["low_d"], f"addr{b}"))
    lines.append(gate("or", "we", ["pre_we", "w2"] + (["w1"] if plan.correct_fine else []), "we"))
    return "\n".join(lines)


def loop_deck(environment, plan, register_path, settle_parameters=None, saved="", wrapper=None):
    """The whole loop, or the settling top with its phase model, with the logic co-simulated. wrapper is the text
    of the co-simulation wrapper, rtl/whetgear_cosim.sv unless given."""
    vdd = plan.vdd
    pins = code_pins()
    driven = [f"{group}_in{bit}" for group, bit in codes.LINES if group in codes.FINE_GROUPS]
    held = {pin: pin.replace("_in", "_logic") for pin in pins if pin not in driven}
    levels = {"en_in": 1, **{f"ratio_in{b}": (plan.ratio >> b) & 1 for b in range(3)},
              **{f"{group}_in{bit}": level for (group, bit), level in codes.line_levels(plan.band, 0).items()}}
    sources = "\n".join(f"vc_{pin} {pin} 0 {levels[pin] * vdd:g}" for pin in held)

    # the wrapper's outputs: the segment and bit lines drive their pins, the logic's copies of the held codes and
    # its fine and band go to nets of their own
    try:
        bits = codes.cosim_outputs(wrapper or (ROOT / "rtl/whetgear_cosim.sv").read_text())
    except ValueError as error:
        raise LoopError(f"rtl/whetgear_cosim.sv: {error}") from None
    outputs = []
    for name in bits:
        signal, _, bit = name.partition("[")
        bit = bit.rstrip("]")
        pin = f"{signal}_in{bit}"
        if pin in held or pin in driven:
            outputs.append(held.get(pin, pin))
        elif signal in ("fine", "band"):
            outputs.append(f"{signal}_logic{bit}")
        else:
            outputs.append(signal + bit)
    observed = [f"fine_logic{b}" for b in reversed(range(12))] + [f"band_logic{b}" for b in reversed(range(6))]
    missing = [net for net in [*held.values(), *driven, *observed] if net not in outputs]
    if missing:
        raise LoopError(f"rtl/whetgear_cosim.sv gives no output for {', '.join(missing)}")
    registers = [f"wdata{b}" for b in reversed(range(16))] + [f"addr{b}" for b in reversed(range(4))]
    inputs = [*registers, "we", "bias_ok_d", "tap32_d", "early_d", "rst_n", "ref_d"]
    preset = [f"pre_{name}" for name in registers] + ["pre_we", "rst_n", "w1_a", "w1_b", "w2_a", "w2_b"]
    controls = ["sel_a_v", "low_v"] + [f"fix{b}_v" for b in range(12)]
    tree = """rtreep clk_p treep 100
ctreep treep 0 200f
rtreen clk_n treen 100
ctreen treen 0 200f"""
    if settle_parameters is None:
        top = f".include {TOP}"
        instance = f"xtop vcc vdd ref {' '.join(pins)} early tap32 bias_ok clk_p clk_n whetgear"
    else:
        top = f".include {TOP}\n.include {SETTLE_TOP}\n.include {PHASE_MODEL}"
        instance = (f"xtop vcc vdd ref {' '.join(pins)} early tap32 bias_ok clk_p clk_n whetgear_settle "
                    f"{settle_parameters}")
    hold_saved = f"v({MATCHED}) v(xtop.fb)" + (" v(xtop.t1p) v(xtop.t1n)" if settle_parameters is None else "")
    fix_alters = "\n".join(f"alter vfix{b} dc = $&fix{b}" for b in range(12))
    hold_hz = 1 / REF_PERIOD
    return f"""* whetgear loop {plan.stem}, corner {environment.corner}
{environment.includes()}{top}
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vbench bench 0 {{vdd}}

* reference: a digital oscillator whose control the stop moves for one cycle, then a kit buffer
vrefctl refctl 0 {hold_hz / OSCILLATOR_HZ_PER_VOLT:.9g}
aosc refctl refosc reference
.model reference d_osc(cntl_array=[0.05 0.25] freq_array=[{0.05 * OSCILLATOR_HZ_PER_VOLT:g} {0.25 * OSCILLATOR_HZ_PER_VOLT:g}]
+ duty_cycle=0.5 init_phase=0.5 rise_delay=1e-12 fall_delay=1e-12)
arefbridge [refosc] [refsrc] reference_out
.model reference_out dac_bridge(out_low=0 out_high={vdd:g} t_rise={REF_EDGE:g} t_fall={REF_EDGE:g})
xrefbuf ref refsrc bench 0 sg13g2_buf_4

{instance}
{tree}

* en, the band lines and ratio are held at their presets from the operating point on, because the logic's outputs
* are only known after its first event and the bias takes longer than the run to start; the logic's own copies of
* them are checked against these
{sources}

* register writes: presets from a file, then the two writes after the stop in the window set and with the fine
* code that the stop sets
aregs [{' '.join(preset)}] presets
.model presets d_source(input_file="{register_path.name}")
vsel sel_a_v 0 {vdd:g}
vlow low_v 0 0
{chr(10).join(f"vfix{b} fix{b}_v 0 0" for b in range(12))}
acontrols [{' '.join(controls)}] [sel_a low_d {' '.join(f"fix{b}_d" for b in range(12))}] logic_in
{register_logic(plan)}
.model bench_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bench_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bench_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* logic, co-simulated
ain [ref early tap32 bias_ok] [ref_d early_d tap32_d bias_ok_d] logic_in
.model logic_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p)
alogic [{' '.join(inputs)}] [{' '.join(n + '_d' for n in outputs)}] logic
.model logic d_cosim simulation="{COSIM}" delay=20p
aout [{' '.join(n + '_d' for n in outputs)}] [{' '.join(outputs)}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=50p t_fall=50p)

{convergence.options_block()}
{"" if settle_parameters is None else SETTLE_ACCURACY}
.save v(ref) v({MATCHED}) v(xtop.fb) v(lock) v(gear1) v(gear0) v(early) i(vvcc) i(vvdd) {saved}
.save {' '.join(f'v({net})' for net in [*held.values(), *observed])}
.save {' '.join(f'v({pin})' for pin in driven)}
.control
{LOCK_ACCURACY if settle_parameters is None else ""}
stop when time = {plan.stop_at:.6e}
tran 1p {plan.end_at:.6e} 0 {8e-12 if settle_parameters is None else 50e-12:.4e}
wrdata {plan.stem}_hold.txt {hold_saved}
shell python3 {ROOT / 'benches/loop.py'} decide {plan.stem}
load {plan.stem}_decide.raw
alter vrefctl dc = $&moved_control
alter vsel dc = $&select_a
{fix_alters}
set restore = "$&restore_at"
setplot tran1
stop when time = $restore
resume
alter vrefctl dc = {hold_hz / OSCILLATOR_HZ_PER_VOLT:.9g}
resume
setplot tran1
write {plan.stem}.raw
.endc
.end
"""


# the stop: fb's phase and the ring's frequency in the hold decide ref's move and the fine correction

def ring_bins(ring, edge, plan):
    """The ring's rate in 1 ns bins over RATE_READ before a reference edge."""
    end = edge - EDGE_GUARD
    times, values = characterise.binned_frequency(ring[(ring > end - RATE_READ) & (ring <= end)], 1e-9)
    if times.size < 4:
        raise LoopError(f"{plan.stem}: {times.size} ns of ring readings before {edge * 1e9:.1f} ns")
    return times, values


def hold_frequency(ring, plan):
    """The ring's rate at the end of the hold. It is taken as steady from there on, because the HBTs'
    self-heating has settled before the preset reaches the ring."""
    return float(np.mean(ring_bins(ring, plan.edge(plan.hold_edges), plan)[1]))


def reset_frequency(ring, plan):
    """The ring's rate at the logic's reset code, on a line through its last bins, at the edge where the preset
    reaches the ring."""
    edge = plan.edge(PRESET_EDGES["fine"] + 1)
    times, values = ring_bins(ring, edge, plan)
    return float(np.polyval(np.polyfit(times, values, 1), edge))


def map_frequency(plan, fine):
    return float(np.interp(fine, plan.map_codes, plan.map_hz))


def map_scale(plan, hold_hz, reset_hz):
    """The ring's step from the reset code to the preset against the map's. A step too small to read, or a ratio
    outside SCALE_RANGE, leaves the map as it is."""
    reset = Parameters().fine_reset
    if abs(reset - plan.fine) < SCALE_CODES:
        return 1.0
    scale = (reset_hz - hold_hz) / (map_frequency(plan, reset) - plan.frequency_hz)
    return scale if SCALE_RANGE[0] < scale < SCALE_RANGE[1] else 1.0


def aimed_fine(plan, hold_hz, scale):
    """The fine code at which the ring, at hold_hz on the preset, reaches f_ref N along the scaled map."""
    wanted = plan.frequency_hz + (plan.n / REF_PERIOD - hold_hz) / scale
    return int(round(np.interp(wanted, plan.map_hz, plan.map_codes)))


def decide(stem):
    folder = Path.cwd()
    plan = Plan(**json.loads((folder / f"{stem}_plan.json").read_text()))
    names = [f"v({MATCHED})", "v(xtop.fb)"] + (["v(xtop.t1p)", "v(xtop.t1n)"] if plan.correct_fine else [])
    hold = measure.read_wrdata(folder / f"{stem}_hold.txt", names)
    fb = measure.crossings(hold.time, hold["v(xtop.fb)"], plan.vdd / 2, "rise", hysteresis=0.1 * plan.vdd)
    ref = measure.crossings(hold.time, hold[f"v({MATCHED})"], plan.vdd / 2, "rise", hysteresis=0.1 * plan.vdd)
    fb = fb[fb > plan.edge(1)]
    if fb.size < 2 or ref.size < 2:
        raise LoopError(f"{stem}: fb rose {fb.size} and ref {ref.size} times in the hold")

    # the phase model runs at exactly the preset's rate once the preset has reached the fine pins
    frequency, fine, scale, rate_after = plan.frequency_hz, plan.fine, 1.0, plan.frequency_hz
    if plan.correct_fine:
        ring = measure.crossings(hold.time, hold["v(xtop.t1p)"] - hold["v(xtop.t1n)"], 0.0, "rise", hysteresis=0.05)
        frequency = hold_frequency(ring, plan)
        scale = map_scale(plan, frequency, reset_frequency(ring, plan))
        fine = aimed_fine(plan, frequency, scale)
        rate_after = frequency + scale * (map_frequency(plan, fine) - plan.frequency_hz)

    # the matched ref edge against its grid, which the buffer and the copy delay; the moved cycle carries it along
    delay = float(np.median(ref - np.round((ref - plan.edge(0)) / REF_PERIOD) * REF_PERIOD - plan.edge(0)))

    # fb's edges ahead: the hold's rate up to the run edge, and the corrected one from there on, where the
    # logic's fine output takes the code loaded a cycle before; 0.3 ns covers the logic, its bridge and the drivers
    last = fb[-1]
    change = plan.edge(plan.run_edge) + 0.3e-9
    target = plan.edge(plan.run_edge) + delay
    shift = 0.0
    for _ in range(3):
        moved = change + shift
        cycles_to_change = (moved - last) * frequency

        def fb_edge(j):
            needed = j * plan.n
            if needed <= cycles_to_change:
                return last + needed / frequency
            return moved + (needed - cycles_to_change) / rate_after

        j = int(round((target + shift - last) * frequency / plan.n))
        wanted = fb_edge(j) - plan.error_s - target
        shift = SHIFT_LOW + (wanted - SHIFT_LOW) % REF_PERIOD
    select_a = shift < REF_PERIOD / 2 - 1e-9

    values = {"moved_control": 1 / (REF_PERIOD + shift) / OSCILLATOR_HZ_PER_VOLT,
              "select_a": plan.vdd if select_a else 0.0,
              "restore_at": plan.edge(plan.hold_edges + 1) + shift + STOP_AFTER_EDGE}
    values.update({f"fix{b}": plan.vdd * ((fine >> b) & 1) for b in range(12)})
    write_values(folder / f"{stem}_decide.raw", values)
    gain = (rate_after - frequency) / (fine - plan.fine) if fine != plan.fine else scale * plan.gain_hz
    (folder / f"{stem}_decided.json").write_text(json.dumps(
        {"shift_s": shift, "fine": fine, "hold_frequency_hz": frequency, "predicted_hz": frequency,
         "window_set": "A" if select_a else "B", "base_fine": plan.fine, "gain_hz": gain, "map_scale": scale}))


def write_values(path, values):
    lines = ["Title: loop bench stop", "Date: none", "Plotname: decided", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(values)]
    lines += ["Values:", " 0\t" + "\n\t".join(repr(float(value)) for value in values.values())]
    path.write_text("\n".join(lines) + "\n")


# runs

SETTLE = dict(stem="settle", hold_edges=4, run_edge=7, cycles=100, error_s=1e-9, run_word=0b011, correct_fine=False)
LOCKED = dict(stem="locked", hold_edges=4, run_edge=6, cycles=10, error_s=15e-12, run_word=0b111, correct_fine=True)
AVERAGE_CYCLES = 32
FREQUENCY_PPM = 200
SETTLED_ERROR = 20e-12
SIGN_CLEAR = 2e-12


def preset(result, n=RATIO_N):
    """Band, fine code, frequency, gain per code and gain register at the target, from the model's map."""
    parameters = result.parameters
    band, fine = result.targets[n]
    fine = int(round(fine))
    frequency = parameters.frequency(band, fine)
    gain = (parameters.frequency(band, min(fine + 64, 4095)) - parameters.frequency(band, max(fine - 64, 0))) / (
        min(fine + 64, 4095) - max(fine - 64, 0))
    return band, fine, frequency, gain, model.gain_shift(parameters, band, fine)


def run_plan(simulator, plan, deck):
    """Writes the plan and the register rows, and runs the deck that deck(register_path) gives."""
    folder = simulator.environment.folder
    (folder / f"{plan.stem}_plan.json").write_text(plan.to_json())
    register_path = folder / f"{plan.stem}_registers.txt"
    register_file(register_path, plan)
    text = deck(register_path)
    for stale in (f"{plan.stem}_decided.json", f"{plan.stem}_decide.raw"):
        (folder / stale).unlink(missing_ok=True)
    waves = simulator.run(plan.stem, text)
    decided = folder / f"{plan.stem}_decided.json"
    if not decided.is_file():
        raise LoopError(f"{plan.stem}: the stop's decision was not made; see {plan.stem}.log")
    return waves, json.loads(decided.read_text())


def rising(waves, name, vdd):
    return measure.crossings(waves.time, waves[name], vdd / 2, "rise", hysteresis=0.1 * vdd)


def fine_codes(waves, times, vdd):
    """The fine code on the segment and bit lines half a cycle after each time, which must equal the logic's own
    fine output there."""
    def levels(name, width):
        return np.array([np.interp(times + REF_PERIOD / 2, waves.time, waves[f"v({name}{bit})"]) > vdd / 2
                         for bit in range(width)], dtype=int)

    segments, lower, observed = levels("seg_in", 31), levels("bitn_in", 7), levels("fine_logic", 12)
    code = []
    for k, at in enumerate(times):
        try:
            fine = codes.fine_from_lines(list(segments[:, k]), list(lower[:, k]))
        except ValueError as error:
            raise LoopError(f"at {at * 1e9:.2f} ns: {error}") from None
        logic = int(sum(int(level) << bit for bit, level in enumerate(observed[:, k])))
        if fine != logic:
            raise LoopError(f"at {at * 1e9:.2f} ns the lines carry fine {fine} and the logic holds {logic}")
        code.append(fine)
    return np.array(code, dtype=int)


def settling_run(simulator, result):
    environment = simulator.environment
    band, fine, frequency, gain, gain_shift = preset(result)
    plan = Plan(**SETTLE, band=band, fine=fine, ratio=RATIO_N // 4 - 4, gain_shift=gain_shift, n=RATIO_N,
                frequency_hz=frequency, gain_hz=gain, vdd=environment.vdd)
    codes = result.parameters.map_codes
    row = [result.parameters.frequency(band, code) for code in codes]
    settle_parameters = " ".join(f"code{k + 1}={code} freq{k + 1}={hz:.9g}"
                                 for k, (code, hz) in enumerate(zip(codes, row)))
    waves, decided = run_plan(simulator, plan, lambda path: loop_deck(environment, plan, path, settle_parameters))
    figures = settling_figures(waves, plan)
    figures["settle_shift_ns"] = decided["shift_s"] * 1e9
    return figures, plan


def settling_figures(waves, plan):
    vdd = plan.vdd
    ref, fb = rising(waves, f"v({MATCHED})", vdd), rising(waves, "v(xtop.fb)", vdd)
    run_at = plan.edge(plan.run_edge) - REF_PERIOD / 4
    ref = ref[(ref > run_at) & (ref < plan.end_at - REF_PERIOD / 2)]
    error = measure.phase_error(ref, fb)
    lock = np.interp(ref, waves.time, waves["v(lock)"]) > vdd / 2

    # fb's 32-cycle average frequency against f_ref, from the edge counts
    fb = fb[fb > run_at]
    average = (fb[AVERAGE_CYCLES:] - fb[:-AVERAGE_CYCLES]) / AVERAGE_CYCLES
    inside = np.abs(average / REF_PERIOD - 1) <= FREQUENCY_PPM * 1e-6
    first = next((k for k in range(inside.size) if inside[k:].all()), None)
    lock_edge = next((k for k in range(lock.size) if lock[k:].all()), None)
    quiet = np.abs(error) <= SETTLED_ERROR
    phase_edge = next((k for k in range(quiet.size) if quiet[k:].all()), None)

    result = {"settle_start_error_ps": error[0] * 1e12, "settle_run_cycles": int(ref.size),
              "settle_errors": error}
    if phase_edge is not None:
        result["settle_phase_ns"] = (ref[phase_edge] - ref[0]) * 1e9
    result["settle_locked"] = int(lock_edge is not None and first is not None)
    if not result["settle_locked"]:
        return result
    frequency_at = fb[first + AVERAGE_CYCLES]
    result["settle_ns"] = max(ref[lock_edge] - ref[0], frequency_at - ref[0]) * 1e9
    window = ref >= max(frequency_at, ref[lock_edge])
    result.update({
        "settled_cycles": int(window.sum()),
        "static_phase_error_ps": abs(float(np.mean(error[window]))) * 1e12,
        "limit_cycle_pp_ps": measure.limit_cycle(error[window]) * 1e12})
    return result


def lock_run(simulator, result):
    environment = simulator.environment
    band, fine, frequency, gain, gain_shift = preset(result)
    plan = Plan(**LOCKED, band=band, fine=fine, ratio=RATIO_N // 4 - 4, gain_shift=gain_shift, n=RATIO_N,
                frequency_hz=frequency, gain_hz=gain, vdd=environment.vdd, map_codes=result.parameters.map_codes,
                map_hz=result.parameters.rows[band])
    saved = "v(clk_p) v(clk_n) v(xtop.t1p) v(xtop.t1n)"
    waves, decided = run_plan(simulator, plan, lambda path: loop_deck(environment, plan, path, saved=saved))
    vdd = plan.vdd
    check_presets(waves, plan)

    run_at = plan.edge(plan.run_edge) - REF_PERIOD / 4
    ref = rising(waves, f"v({MATCHED})", vdd)
    ref = ref[(ref > run_at) & (ref < plan.end_at)]
    fb = rising(waves, "v(xtop.fb)", vdd)
    error = measure.phase_error(ref, fb)
    ring = measure.crossings(waves.time, waves["v(xtop.t1p)"] - waves["v(xtop.t1n)"], 0.0, "rise", hysteresis=0.05)
    fb_in = fb[(fb > ref[0] - REF_PERIOD / 2) & (fb < ref[-1])]
    counts = [int(np.sum((ring > a) & (ring <= b))) for a, b in zip(fb_in[:-1], fb_in[1:])]
    codes = fine_codes(waves, ref, vdd)
    early = np.interp(ref + REF_PERIOD * 0.75, waves.time, waves["v(early)"]) > vdd / 2

    # a sign is judged where the error is clear of the detector's offset; fb starts late, so the code must first rise
    clear = np.abs(error) > SIGN_CLEAR
    signs_right = int(np.sum((error[clear] < 0) == early[clear]))
    code_rise = float(np.mean(codes[1:]) - codes[0])
    first_move = first_correction(codes)

    # The within-cycle error is read from the second cycle on, because the first holds the bench's own fine
    # correction, a step of a hundred codes or more that spaces the output's edges unevenly.
    output = measure.crossings(waves.time, waves["v(clk_p)"] - waves["v(clk_n)"], 0.0, "rise", hysteresis=0.05)
    within = measure.within_cycle_jitter(output, fb_in, RATIO_N, ref[1], ref[-1])
    figures = {
        "locked_count_min": min(counts), "locked_count_max": max(counts),
        "locked_start_error_ps": error[0] * 1e12, "locked_end_error_ps": error[-1] * 1e12,
        "locked_signs_right": signs_right, "locked_signs_clear": int(clear.sum()), "locked_code_rise": code_rise,
        "locked_first_move": first_move,
        "locked_fine_preset": plan.fine, "locked_fine_corrected": decided["fine"],
        "locked_hold_ghz": decided["hold_frequency_hz"] / 1e9, "locked_map_scale": decided["map_scale"],
        "locked_within_cycle_pp_ps": within * 1e12,
        "power_mw": power(waves, environment.vcc, vdd, ref[0], ref[-1])}
    for k, value in enumerate(error):
        figures[f"locked_error{k}_ps"] = value * 1e12
    ok = (min(counts) == max(counts) == RATIO_N and clear.sum() > 0 and signs_right == clear.sum()
          and first_move == (1 if error[0] > 0 else -1) and abs(error[-1]) < abs(error[0]))
    return figures, ok, plan, error, decided


def first_correction(codes):
    """Sign of the fine code's first move in the run: a late fb must first raise it. The mean code is no test,
    because a loop that overshoots the start error and comes back is right."""
    moves = np.flatnonzero(np.diff(np.asarray(codes)))
    return int(np.sign(codes[moves[0] + 1] - codes[moves[0]])) if moves.size else 0


def check_presets(waves, plan):
    """The logic's own band, ratio, en and band lines, left unconnected, must equal the held presets by the end."""
    def level(net):
        return int(np.interp(plan.end_at, waves.time, waves[f"v({net})"]) > plan.vdd / 2)

    def code(prefix, width):
        return sum(level(f"{prefix}{b}") << b for b in range(width))

    seen = (code("band_logic", 6), code("ratio_logic", 3), level("en_logic"))
    if seen != (plan.band, plan.ratio, 1):
        raise LoopError(f"the logic holds band, ratio, en = {seen}, not the preset {(plan.band, plan.ratio, 1)}")
    wanted = codes.band_lines(plan.band)
    lines = {group: [level(f"{group}_logic{bit}") for bit in range(len(values))] for group, values in wanted.items()}
    if lines != wanted:
        raise LoopError(f"the logic's band lines {lines} are not those of band {plan.band}, {wanted}")


def power(waves, vcc, vdd, start, end):
    total = 0.0
    for source, volts in (("i(vvcc)", vcc), ("i(vvdd)", vdd)):
        total += measure.average_power(waves.time, np.full_like(waves.time, volts), waves[source], start, end)
    return total * 1e3


# the bench

def measure_noise(environment, band, fine):
    """The noise sources at the N = 32 band. Where the noise sources cannot find the detector's input chain (the
    detector's copy of fb's last stage is not an inverter chain), the ring's sources are still measured and the
    detector's own noise is left out, which the bench says on stderr and in noise_detector_read."""
    folder = environment.folder / "noise"
    try:
        return noise.measure(os.environ, folder, band, fine), 1
    except noise.NoiseError as error:
        if "inverter chain" not in str(error):
            raise
        print(f"loop bench: the detector's noise is left out: {error}", file=sys.stderr)
    with unittest.mock.patch.object(noise, "detector_noise", lambda setting: (0.0, {})):
        return noise.measure(os.environ, folder, band, fine), 0


def ring_noise(sources, result):
    """The plant's noise from the noise sources measured at the N = 32 band. The sources give L(f) = W / f**2 +
    F / f**3 for each device group at their carrier, as fractional-frequency noise, so the plant's timing rate is
    c = W / f0**2 and its flicker coefficient h = 2 F / f0**2 at every ratio; the bias group's roll-off is left out,
    which can only add noise."""
    carrier = sources.carrier_hz
    white = sum(group["white"] for group in sources.ring.values()) / carrier ** 2
    flicker = 2 * sum(group["flicker"] for group in sources.ring.values()) / carrier ** 2
    result.parameters = dataclasses.replace(result.parameters, detector_noise_s=sources.detector_rms_s,
                                            noise=[RatioNoise(n, white, flicker) for n in (16, 20, 24, 28, 32)])
    return {"noise_white_fm_s": white, "noise_flicker_fm": flicker,
            "noise_detector_ps": sources.detector_rms_s * 1e12,
            "noise_l1mhz_dbc": float(10 * np.log10(carrier ** 2 * (white / 1e12 + flicker / 2e18)))}


# the tracking bandwidth bench

TRACK_N = 32
# The first map reads the two bands of the model bench's band step at both ends of the fine code. Each is held
# long enough for five cycles at the lowest rate it can have at fine 0 at any corner.
TRACK_FIRST_LOWEST_HZ = {characterise.STEP_FROM_BAND: 1.0e9, characterise.STEP_TO_BAND: 2.4e9}
TRACK_READINGS = 3
# The tracking run holds its band and the corner's temperature, so the band step's shape and the drift never enter
# it. A step that settles at once and no drift stand in for them, and a run that leaves its band fails.
TRACK_RESPONSE = [[0.0, 1.0], [1e-12, 0.0]]
DIVIDER_SAVED = "v(xtop.d2p) v(xtop.d2n) v(xtop.d4)"
DECK_COUNTS = {"steps": "Accepted timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def accounted(text):
    """The deck with ngspice's run statistics switched on, ahead of its last .end."""
    lines = text.rstrip("\n").split("\n")
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise LoopError("the deck has no .end line")
    lines.insert(ends[-1], ".options acct")
    return "\n".join(lines) + "\n"


def deck_counts(log):
    """Accepted and rejected time steps and Newton iterations of a transient run, from the statistics in its log."""
    counts = {}
    for key, label in DECK_COUNTS.items():
        found = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise LoopError(f"the log gives {found or 'no'} {label.lower()}")
        counts[key] = int(found[0])
    return counts


class CountingSimulator(Simulator):
    """A Simulator that keeps each deck's time steps and Newton iterations as well as its CPU time."""

    def __init__(self, environment, cores=2):
        super().__init__(environment, cores)
        self.counts = {}

    def run(self, name, text, read=True):
        result = super().run(name, accounted(text), read)
        counts = deck_counts((self.environment.folder / f"{name}.log").read_text(errors="replace"))
        with self.lock:
            self.counts[name] = counts
        return result


def counted_noise(environment, band, fine, counts):
    """measure_noise with the statistics of its transient decks kept in counts. The .noise decks run from their own
    control sections, which print none."""
    original = noise.run_ngspice

    def run(folder, name, text, environment, raw=True, finished=None):
        transient = ".control" not in text and re.search(r"^\.tran\b", text, re.M)
        output, cpu = original(folder, name, accounted(text) if transient else text, environment, raw, finished)
        if transient:
            counts[name] = deck_counts(output)
        return output, cpu

    with unittest.mock.patch.object(noise, "run_ngspice", run):
        return measure_noise(environment, band, fine)


def read_bands(points):
    """Bands read at both ends of the fine code."""
    ends = {}
    for band, fine, _ in points:
        ends.setdefault(band, set()).add(fine)
    return {band for band, fines in ends.items() if {0, FINE_MAX} <= fines}


def track_map(points):
    """The tuning map, with its fixed tail units fitted once three bands are read and the DAC's before that."""
    if len({point[0] for point in points}) >= 3:
        return characterise.fit_map(points)
    return characterise.fit_map(points, units=characterise.FIRST_UNITS)


def track_plant(simulator):
    """The detector's ladder and ring readings at both fine ends of the two first bands, then of the N = 32 band
    that the map gives, until the plant's target lies on a band that was read. Returns the plant without noise,
    the target, the band the first map gave and the figures."""
    environment = simulator.environment
    jobs, layouts = {"detector": lambda: characterise.detector_offset(simulator)}, {}
    for band, lowest in TRACK_FIRST_LOWEST_HZ.items():
        name = f"ring_b{band}"
        layouts[name] = characterise.fine_ends(band, lowest)
        jobs[name] = characterise.ring_deck(environment, name, *layouts[name], saved=DIVIDER_SAVED)
    waves = simulator.run_all(jobs)
    offset, below, above, polarity = waves.pop("detector")
    points = [(segment.band, segment.fine, frequency) for name in waves
              for frequency, segment in characterise.segment_frequencies(waves[name], *layouts[name])]
    fit = track_map(points)
    first_band = band = characterise.target_codes(fit, TRACK_N)[0]

    for _ in range(TRACK_READINGS):
        name = f"ring_b{band}"
        if name not in waves:
            layouts[name] = characterise.fine_ends(band, 0.9 * characterise.map_frequency(fit, band, 0))
            highest = 1.15 * characterise.map_frequency(fit, band, FINE_MAX)
            waves[name] = simulator.run(name, characterise.ring_deck(environment, name, *layouts[name], highest,
                                                                     saved=DIVIDER_SAVED))
            points += [(segment.band, segment.fine, frequency)
                       for frequency, segment in characterise.segment_frequencies(waves[name], *layouts[name])]
            fit = track_map(points)
        read = read_bands(points)
        parameters = characterise.plant_parameters(environment, fit, points, 0.0, TRACK_RESPONSE, 0.0, offset,
                                                   polarity, None)
        band, fine = characterise.plant_target(parameters, TRACK_N, read)
        if band in read:
            break
    else:
        raise LoopError(f"the N = {TRACK_N} target is still on band {band}, which was not read, after "
                        f"{TRACK_READINGS} readings")

    stages = characterise.divider_delay(waves[f"ring_b{band}"], environment.vdd)
    parameters = dataclasses.replace(parameters, divider_delay_s=float(sum(stages)),
                                     run=f"python3 benches/loop.py track, corner {environment.corner}, schematic")
    low, high = parameters.frequency(band, 0), parameters.frequency(band, FINE_MAX)
    around = (max(fine - 64, 0), min(fine + 64, FINE_MAX))
    figures = {
        "detector_offset_ps": offset * 1e12, "detector_bracket_ps": (above - below) * 1e12,
        "detector_polarity": polarity, "first_band_n32": first_band, "band_n32": band, "fine_n32": fine,
        "fine_step_ppm_n32": (high / low - 1) / FINE_MAX * 1e6,
        "fine_gain_khz_n32": (parameters.frequency(band, around[1]) - parameters.frequency(band, around[0]))
        / (around[1] - around[0]) / 1e3,
        "cml_delay_ps": stages[1] * 1e12, "c2c_delay_ps": stages[0] * 1e12,
        "map_worst_error_pct": fit["worst_error"] * 100, "map_units": fit["units"],
        "ring_readings": len(read)}
    return parameters, (band, fine), figures


def track_bench(environment):
    """The tracking bandwidth at N = 32 from the detector, the ring's gain at the N = 32 band and the ring's noise
    there, all measured at this corner."""
    simulator = CountingSimulator(environment, cores=2)
    started = time.process_time()
    parameters, (band, fine), figures = track_plant(simulator)

    # the noise decks run alone, because their CPU time is read from the children's totals
    noise_counts = {}
    sources, detector_read = counted_noise(environment, band, int(round(fine)), noise_counts)
    (environment.folder / "noise_sources.json").write_text(sources.to_json())
    holder = types.SimpleNamespace(parameters=parameters)
    figures.update(ring_noise(sources, holder))
    figures["noise_detector_read"] = detector_read
    parameters = holder.parameters
    (environment.folder / "plant.json").write_text(parameters.to_json())

    model_started = time.process_time()
    figures.update(model.track_figures(parameters, band, int(round(fine)), TRACK_N))
    figures["cpu_model_s"] = time.process_time() - model_started

    counts = {**simulator.counts, **noise_counts}
    for name, values in counts.items():
        for key, value in values.items():
            figures[f"{key}_{name}"] = value
    for name, seconds in {**simulator.cpu, **sources.cpu_s}.items():
        figures[f"cpu_{name}_s"] = seconds
    for key in DECK_COUNTS:
        figures[f"{key}_total"] = sum(values[key] for values in counts.values())
    python = time.process_time() - started
    noise_cpu = sum(sources.cpu_s.values())
    figures["cpu_characterise_s"] = sum(simulator.cpu.values())
    figures["cpu_noise_s"] = noise_cpu
    figures["cpu_python_s"] = python
    figures["cpu_total_min"] = (sum(simulator.cpu.values()) + noise_cpu + python) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(mode):
    fold_environment()
    environment = Environment.from_signoff()
    if mode == "track":
        track_bench(environment)
        return
    if RATIO_N not in (16, 20, 24, 28, 32):
        raise LoopError(f"N = {RATIO_N} is not a ratio of the IP")
    if mode == "loop" and not COSIM.is_file():
        raise LoopError(f"{COSIM} is missing: make verilator")
    simulator = Simulator(environment, cores=2)
    started = time.process_time()
    result = characterise.characterise(simulator)
    figures = dict(result.figures)
    noise_cpu = 0.0

    if mode == "model":
        # the ring's and the detector's noise at the N = 32 band, then the model
        band, fine = result.targets[32]
        sources, detector_read = measure_noise(environment, band, int(round(fine)))
        (environment.folder / "noise_sources.json").write_text(sources.to_json())
        figures.update(ring_noise(sources, result))
        figures["noise_detector_read"] = detector_read
        noise_cpu = sum(sources.cpu_s.values())
        (environment.folder / "plant.json").write_text(result.parameters.to_json())
        model_started = time.process_time()
        figures.update(model.bench_figures(result.parameters, result.targets,
                                           characterise.far_temperature(environment.temperature_c)))
        figures["cpu_model_s"] = time.process_time() - model_started

    if mode == "loop":
        # the model's figures are the model bench's; here the model only meets the transistor runs
        (environment.folder / "plant.json").write_text(result.parameters.to_json())
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            settling = pool.submit(settling_run, simulator, result)
            locked = pool.submit(lock_run, simulator, result)
            settle_figures, settle_plan = settling.result()
            lock_figures, lock_ok, lock_plan, lock_error, lock_decided = locked.result()
        settle_errors = settle_figures.pop("settle_errors")
        figures.update(settle_figures)
        figures.update(lock_figures)
        figures["locked"] = int(bool(settle_figures.get("settle_locked")) and lock_ok)
        if "limit_cycle_pp_ps" in settle_figures:
            figures["dj_pp_ps"] = settle_figures["limit_cycle_pp_ps"] + lock_figures["locked_within_cycle_pp_ps"]
        model_started = time.process_time()
        figures.update(model.compare(result.parameters, settle_plan, settle_figures, settle_errors, lock_plan,
                                     lock_error, lock_decided))
        figures["cpu_model_s"] = time.process_time() - model_started
        figures["cpu_full_estimate_min"] = simulator.cpu["locked"] / lock_plan.end_at * settle_plan.end_at / 60

    python = time.process_time() - started
    for name, seconds in simulator.cpu.items():
        group = "cpu_characterise_s" if name.startswith(("ring", "detector")) else f"cpu_{name}_s"
        figures[group] = figures.get(group, 0.0) + seconds
    figures["cpu_noise_s"] = noise_cpu
    figures["cpu_python_s"] = python
    figures["cpu_total_min"] = (sum(simulator.cpu.values()) + noise_cpu + python) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in ("model", "loop", "track", "decide"):
        print("usage: loop.py model | loop | track | decide STEM", file=sys.stderr)
        sys.exit(2)
    try:
        if sys.argv[1] == "decide":
            decide(sys.argv[2])
        else:
            main(sys.argv[1])
    except (LoopError, CharacteriseError, measure.MeasureError, model.ModelError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
