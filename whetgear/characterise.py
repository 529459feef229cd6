import concurrent.futures
import math
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from whetgear import codes, convergence, measure
from whetgear.plant import BANDS, FINE_MAX, RATIOS, PlantParameters, RatioNoise

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice/whetgear.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

REF_PERIOD = 10e-9
REF_EDGE = 50e-12
# the temperature range of the specification, for codes stored at its other end
TEMPERATURES = (-40.0, 125.0)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"unable to open|could not find|no such|undefined|singular matrix", re.I | re.M)

# Ring readings take 35 steps a cycle. Trapezoidal steps of that size read f about 0.3 % low, alike at every code,
# which moves the map and not its gains; the loop bench's own runs measure the frequency it presets.
STEPS_PER_CYCLE = 35
# the band step's shape is normalised to its own final frequency, which coarser steps do not move
STEP_STEPS_PER_CYCLE = 25
HIGHEST_HZ = 4.6e9
START_SETTLE = 3e-9
FINE_SETTLE = 0.6e-9
MEASURED_CYCLES = 5

# the band step run: a low band, then a step to a high one, watched until it has settled; band 8 is read over
# 3.5 ns before the step, where the ring at slow gives five cycles (1.5 ns held only three)
STEP_FROM_BAND = 8
STEP_TO_BAND = 56
STEP_AT = 6e-9
STEP_WATCH = 40e-9
STEP_READ = 3.5e-9
STEP_TAIL = 15e-9
FIRST_UNITS = 44.0
SETTLED_WITHIN = 1e-3

# ref's source edge against fb's; a first run finds where the matched edges meet
DETECTOR_ALIGN = 0.0


class CharacteriseError(RuntimeError):
    pass


def code_pins():
    return (["en_in"] + [f"{group}_in{bit}" for group, bit in codes.LINES]
            + [f"ratio_in{b}" for b in reversed(range(3))])


@dataclass
class Environment:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    vcc: float
    temperature_c: float

    @classmethod
    def from_signoff(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]),
                       float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise CharacteriseError(f"{missing} is not set: run this bench through signoff") from None

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n.include {STDCELLS}\n"


class Simulator:
    """Runs ngspice decks, several at once, and keeps the CPU time of each."""

    def __init__(self, environment, cores=2):
        self.environment = environment
        self.cores = cores
        self.cpu = {}
        self.lock = threading.Lock()

    def run(self, name, text, read=True):
        folder = self.environment.folder
        deck, raw, log = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
        spent = 0.0
        variants = list(convergence.variants(text))
        for attempt, (options, variant) in enumerate(variants):
            deck.write_text(variant)
            with open(log, "w") as stream:
                # a deck with its own control section writes its raw file itself, and -r would remove it
                command = ["ngspice", "-b", deck.name] if ".control" in text else ["ngspice", "-b", "-r", raw.name,
                                                                                   deck.name]
                process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                           stdin=subprocess.DEVNULL)
                usage, stopped = finish(process, log, watch=attempt < len(variants) - 1)
            spent += usage.ru_utime + usage.ru_stime
            output = log.read_text(errors="replace")
            if not stopped and not convergence.failed_to_converge(output):
                break
            log.rename(folder / f"{name}.attempt{attempt + 1}.log")
        bad = [line.strip() for line in output.splitlines()
               if NGSPICE_ERROR.search(line) and "warning" not in line.lower()]
        if process.returncode != 0 or bad:
            raise CharacteriseError(f"ngspice failed on {deck.name}: {bad[:2] or process.returncode}; see {log}")
        with self.lock:
            self.cpu[name] = spent
        return measure.read_raw(raw) if read else raw

    def run_all(self, jobs):
        """jobs: name to deck text, or to a function of no arguments that runs its own decks."""
        with concurrent.futures.ThreadPoolExecutor(self.cores) as pool:
            futures = {name: pool.submit(job) if callable(job) else pool.submit(self.run, name, job)
                       for name, job in jobs.items()}
            return {name: future.result() for name, future in futures.items()}


def finish(process, log, watch, poll=0.5):
    """Waits for ngspice and returns its resource usage and whether it was stopped. A watched run is stopped
    as soon as its operating point falls back to a transient run, so that the next option set starts minutes
    earlier. The last set is left to run it."""
    seen = 0
    while watch:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage, False
        with open(log, "rb") as stream:
            stream.seek(max(seen - len(convergence.TRANSIENT_OP), 0))
            text = stream.read()
            seen = stream.tell()
        if convergence.TRANSIENT_OP in text:
            process.kill()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            with open(log, "a") as stream:
                stream.write("\nstopped at the transient operating point; the next option set follows\n")
            return usage, True
        time.sleep(poll)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage, False


# ring readings

@dataclass
class Segment:
    """Codes held from `start` on; the frequency is read over the last cycles before the next segment."""

    start: float
    band: int
    fine: int
    settle: float
    cycles: int = MEASURED_CYCLES


def ring_top(top_text, sources):
    """The top with the kit code drivers, the TSPC divider and the detector taken out: they are static or
    unloaded in a ring reading and cost most of its time. The codes are held on the ring's pins by sources, and the
    TSPC divider's first gate stays on d4 as cml_div2_c2c's load."""
    dropped = ("xdrv", "xdivp", "xdtap", "xbbpd")
    lines = []
    inside = dropping = False
    for line in top_text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "whetgear"]:
            inside = True
        if inside and words[:1] and words[0] in dropped:
            dropping = True
        elif not line.startswith("+"):
            dropping = False
        if dropping:
            line = "*" + line
        if inside and words[:2] == [".ends", "whetgear"]:
            lines += ["xcharload ckn_load d4 vdd 0 sg13g2_inv_2"] + sources
            inside = False
        lines.append(line)
    return "\n".join(lines)


def ring_deck(environment, stem, segments, stop, highest_hz=HIGHEST_HZ, temperature_c=None, saved="",
              steps=STEPS_PER_CYCLE):
    """The ring with its bias, both CML dividers, the output buffer and the tree."""
    vdd = environment.vdd
    sources = []
    for pin, net in [("en", None)] + [(f"{group}{bit}", (group, bit)) for group, bit in codes.LINES]:
        levels = [vdd if net is None else codes.line_levels(segment.band, segment.fine)[net] * vdd
                  for segment in segments]
        points = [(0.0, levels[0])]
        for segment, after in zip(segments[1:], levels[1:]):
            before = points[-1][1]
            if after != before:
                points += [(segment.start, before), (segment.start + REF_EDGE, after)]
        if len(points) == 1:
            sources.append(f"vcode_{pin} {pin} 0 {points[0][1]:g}")
        else:
            sources.append(f"vcode_{pin} {pin} 0 pwl(" + " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")")
    top = environment.folder / f"{stem}_top.spice"
    top.write_text(ring_top(TOP.read_text(), sources))
    temperature = "" if temperature_c is None else f".temp {temperature_c:g}"
    held = ", ".join(f"band {segment.band} fine {segment.fine} from {segment.start * 1e9:g} ns" for segment in segments)
    return f"""* whetgear ring reading: {held}; corner {environment.corner}
{environment.includes()}.include {top.name}
{temperature}
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
xtop vcc vdd 0 {' '.join('0' for _ in code_pins())} early tap32 bias_ok clk_p clk_n whetgear
rtreep clk_p treep 100
ctreep treep 0 200f
rtreen clk_n treen 100
ctreen treen 0 200f

{convergence.options_block()}
.save v(xtop.t1p) v(xtop.t1n) {saved}
.tran 1p {stop:.4e} 0 {min(1 / (highest_hz * steps), convergence.LONGEST_STEP):.4e}
.end
"""


def ring_edges(waves):
    return measure.crossings(waves.time, waves["v(xtop.t1p)"] - waves["v(xtop.t1n)"], 0.0, "rise", hysteresis=0.05)


def window_frequency(edges, start, stop, cycles=MEASURED_CYCLES):
    """Mean frequency over the last `cycles` whole cycles before stop, none before start, and its middle time."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < cycles + 1:
        raise CharacteriseError(f"{inside.size} ring edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                                f"{cycles + 1} needed")
    inside = inside[-(cycles + 1):]
    return cycles / (inside[-1] - inside[0]), 0.5 * (inside[0] + inside[-1])


def segment_frequencies(waves, segments, stop):
    edges = ring_edges(waves)
    ends = [segment.start for segment in segments[1:]] + [stop]
    return [(window_frequency(edges, segment.start + segment.settle, end, segment.cycles)[0], segment)
            for segment, end in zip(segments, ends)]


def fine_ends(band, lowest_hz, start=0.0, settle=START_SETTLE):
    """Fine 0 after `start`, then fine 4095, each held long enough for its reading at the lowest frequency."""
    hold = settle + (MEASURED_CYCLES + 1.5) / lowest_hz
    segments = [Segment(start, band, 0, settle), Segment(start + hold, band, FINE_MAX, FINE_SETTLE)]
    return segments, start + hold + FINE_SETTLE + (MEASURED_CYCLES + 1.5) / lowest_hz


def binned_frequency(edges, width):
    middles, frequencies = 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)
    times, values = [], []
    start = edges[0]
    while start < edges[-1]:
        inside = (middles >= start) & (middles < start + width)
        if inside.sum():
            times.append(float(np.mean(middles[inside])))
            values.append(float(np.mean(frequencies[inside])))
        start += width
    return np.array(times), np.array(values)


# tuning map

def band_units(band):
    """Tail units that the band code switches on above band 0. The tail DAC is segmented: band[5:4] picks a
    segment whose unit step doubles from one to the next, and band[3:0] counts steps within it."""
    segment, step = divmod(int(band), 16)
    return 2 ** segment * (16 + step) - 16


def fit_map(points, units=None):
    """period(band, fine) = t0 + (k - m fine) / (units + band_units(band)): the ring's fixed delay and a
    collector time constant that goes as its capacitance over the tail current, with units the fixed tail units.
    points: (band, fine, hz). With units given, three points in two bands are enough."""
    bands = np.array([band_units(p[0]) for p in points], float)
    fines = np.array([p[1] for p in points], float)
    periods = 1 / np.array([p[2] for p in points], float)
    if units is None and (len({int(b) for b in bands}) < 3 or len(points) < 5):
        raise CharacteriseError("the tuning map needs two fine codes in at least three bands")
    if units is not None and (len({int(b) for b in bands}) < 2 or len(points) < 3):
        raise CharacteriseError("the first tuning map needs three points in two bands")
    best = None
    for units in np.arange(4.0, 400.0, 0.25) if units is None else [units]:
        basis = np.column_stack([np.ones_like(bands), 1 / (units + bands), -fines / (units + bands)])
        coefficients, *_ = np.linalg.lstsq(basis, periods, rcond=None)
        residual = float(np.sum((basis @ coefficients - periods) ** 2))
        if best is None or residual < best[0]:
            best = (residual, units, coefficients)
    residual, units, (t0, k, m) = best
    worst = float(np.max(np.abs((t0 + (k - m * fines) / (units + bands)) / periods - 1)))
    return {"t0": t0, "k": k, "m": m, "units": units, "worst_error": worst}


def map_frequency(fit, band, fine):
    return 1 / (fit["t0"] + (fit["k"] - fit["m"] * fine) / (fit["units"] + band_units(band)))


def target_codes(fit, n):
    """The band whose fine range centres N f_ref best in log f, and the fine code that reaches it."""
    target = n / REF_PERIOD
    best = None
    for band in range(BANDS):
        low, high = map_frequency(fit, band, 0), map_frequency(fit, band, FINE_MAX)
        centre = math.log(target / math.sqrt(low * high)) / math.log(high / low)
        if best is None or abs(centre) < abs(best[1]):
            best = (band, centre)
    band = best[0]
    fine = (fit["k"] - (1 / target - fit["t0"]) * (fit["units"] + band_units(band))) / fit["m"]
    return band, fine


def plant_target(parameters, n, measured=()):
    """target_codes on the plant's own map, so that the preset lands on N f_ref in the model. A band that was
    read at both ends of its fine code is taken before a fitted one wherever it holds the target inside the
    middle three quarters of its range, because its gain per code is its own."""
    target = n / REF_PERIOD
    best = None
    for band in range(BANDS):
        low, high = parameters.frequency(band, 0), parameters.frequency(band, FINE_MAX)
        centre = math.log(target / math.sqrt(low * high)) / math.log(high / low)
        rank = (not (band in measured and abs(centre) < 0.375), abs(centre))
        if best is None or rank < best[1]:
            best = (band, rank)
    band = best[0]
    low, high = 0.0, float(FINE_MAX)
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if parameters.frequency(band, middle) < target else (low, middle)
    return band, 0.5 * (low + high)


def band_response(times, frequencies, before, after):
    """The normalised step, ln(f / f_after) / ln(f_before / f_after), from 1 at the step to 0 when settled."""
    scale = math.log(before / after)
    table = [[0.0, 1.0]] + [[float(t), float(math.log(f / after) / scale)] for t, f in zip(times, frequencies)]
    table[-1][1] = 0.0
    return table


def fit_exponential(times, values, taus):
    """values = final (1 + share exp(-t / tau)), tau from a grid, by least squares; returns final, share, tau and
    the rms misfit as a share of final."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size < 4:
        raise CharacteriseError(f"{times.size} points cannot fit a settling exponential")
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(times), np.exp(-(times - times[0]) / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    residual, tau, (final, scaled) = best
    share = scaled / final * math.exp(times[0] / tau)
    return final, share, tau, math.sqrt(residual / times.size) / final


def extend_tail(times, values, final, share, tau, within=1e-4, spacing=2e-9):
    """The readings, followed by the fitted tail until it is within `within` of its final value."""
    times, values = list(times), list(values)
    at = times[-1]
    while abs(share) * math.exp(-at / tau) > within:
        at += spacing
        times.append(at)
        values.append(final * (1 + share * math.exp(-at / tau)))
    return np.array(times), np.array(values)


def settling_time(times, frequencies, final, within=SETTLED_WITHIN):
    outside = np.flatnonzero(np.abs(np.asarray(frequencies) / final - 1) > within)
    return 0.0 if outside.size == 0 else float(times[outside[-1]])


# detector

def detector_offsets(centre, span, count):
    """A ladder of fb-against-ref offsets, one a reference cycle, taken from its ends inwards with alternating sign,
    so that no decision follows one of nearly the same offset."""
    ladder = centre + np.linspace(-span, span, count)
    order = np.argsort(-np.abs(ladder - centre) - 1e-18 * (ladder > centre))
    return ladder[order]


def detector_deck(environment, offsets):
    """fb passes the divider's output stage (the flip-flop's inverter, nand2_1 and buf_4 with their 15 fF and the
    15 fF fb wire) and ref a kit buf_4 with the 15 fF ref wire, both from 50 ps source edges. After two settling
    cycles, ref's edge k is moved by offsets[k] against fb's; the detector's sign is read before the next edge."""
    vdd = environment.vdd
    fb_points, ref_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for k in range(len(offsets) + 2):
        rise = (k + 1) * REF_PERIOD
        shift = offsets[k - 2] if k >= 2 else 0.0
        # the source rises, the inverter's output falls and fb rises, as f1 and fb do in the divider
        fb_points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + REF_PERIOD / 2, vdd),
                      (rise + REF_PERIOD / 2 + REF_EDGE, 0.0)]
        at = rise + DETECTOR_ALIGN - shift
        ref_points += [(at, 0.0), (at + REF_EDGE, vdd), (at + REF_PERIOD / 2, vdd), (at + REF_PERIOD / 2 + REF_EDGE, 0.0)]
    stop = (len(offsets) + 3) * REF_PERIOD

    def pwl(points):
        return " ".join(f"{t:.6e} {v:g}" for t, v in points)

    return f"""* whetgear detector offset, {len(offsets)} offsets, corner {environment.corner}
{environment.includes()}
vvdd vdd 0 {{vdd}}
vbench bench 0 {{vdd}}
vfbsrc fbsrc 0 pwl({pwl(fb_points)})
xfbsrcbuf fbdrive fbsrc bench 0 sg13g2_buf_1
xflop f1 fbdrive vdd 0 sg13g2_inv_1
xstage fb_int f1 vdd vdd 0 sg13g2_nand2_1
xfbbuf fb fb_int vdd 0 sg13g2_buf_4
xcfb fb 0 cparasitic c=15f
xwfb fb 0 cparasitic c=15f
vrefsrc refsrc 0 pwl({pwl(ref_points)})
xrefbuf ref refsrc bench 0 sg13g2_buf_4
xwref ref 0 cparasitic c=15f
xbbpd vdd ref fb early bbpd
xearly earlylog early bench 0 sg13g2_buf_1

{convergence.options_block()}
* long steps between edges and short ones on them: within 0.1 ps of a 1 ps step run at the pins
.options trtol=1 reltol=1e-4
.save v(ref) v(xbbpd.ref_matched) v(fb) v(early)
.tran 1p {stop:.4e} 0 50p
.end
"""


def detector_offset(simulator):
    """fb minus the detector's matched ref at half vdd where the sign flips: one cycle to find where the two edges
    meet, a coarse ladder over ±12 ps about it, then a fine one about the coarse flip."""
    errors, _ = detector_run(simulator, "detector_find", np.array([0.0]))
    centre = -float(errors[0])
    offset = 0.0
    for name, span, count in (("detector_coarse", 12e-12, 9), ("detector_fine", 1.5e-12, 9)):
        offset, below, above, polarity = ladder_threshold(*detector_run(simulator, name,
                                                                        detector_offsets(centre + offset, span,
                                                                                         count)))
    return offset, below, above, polarity


def detector_run(simulator, name, offsets):
    """fb against the matched ref and the sign read, at each offset of the ladder."""
    environment = simulator.environment
    vdd = environment.vdd
    waves = simulator.run(name, detector_deck(environment, offsets))
    ref = measure.crossings(waves.time, waves["v(xbbpd.ref_matched)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    fb = measure.crossings(waves.time, waves["v(fb)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    if ref.size != len(offsets) + 2:
        raise CharacteriseError(f"{ref.size} ref edges in {name}, {len(offsets) + 2} expected")
    ref = ref[2:]
    errors = measure.phase_error(ref, fb, REF_PERIOD / 2)
    early = np.interp(ref + 6.5e-9, waves.time, waves["v(early)"]) > vdd / 2
    return errors, early


def ladder_threshold(errors, early):
    """The flip point between the latest fb read as early and the earliest read as late, and the detector's
    polarity: 1 when it reads fb early below the flip, as it must, and -1 when it reads it the other way."""
    errors, early = np.asarray(errors, float), np.asarray(early, bool)
    earlies, lates = errors[early], errors[~early]
    if earlies.size == 0 or lates.size == 0:
        raise CharacteriseError(f"the detector gave one sign over fb - ref of {errors.min() * 1e12:.1f} to "
                                f"{errors.max() * 1e12:.1f} ps")
    if earlies.max() < lates.min():
        return 0.5 * (earlies.max() + lates.min()), float(earlies.max()), float(lates.min()), 1
    if lates.max() < earlies.min():
        return 0.5 * (lates.max() + earlies.min()), float(lates.max()), float(earlies.min()), -1
    raise CharacteriseError(f"the detector's signs overlap: early from {earlies.min() * 1e12:.2f} to "
                            f"{earlies.max() * 1e12:.2f} ps, late from {lates.min() * 1e12:.2f} to "
                            f"{lates.max() * 1e12:.2f} ps")


# divider

def divider_delay(waves, vdd):
    """Ring edge to d4 edge through the two CML dividers, each stage timed from the input crossing just before its
    output edge."""
    ring = ring_edges(waves)
    difference = waves["v(xtop.d2p)"] - waves["v(xtop.d2n)"]
    half = np.sort(np.concatenate([measure.crossings(waves.time, difference, 0.0, edge, hysteresis=0.05)
                                   for edge in ("rise", "fall")]))
    quarter = measure.crossings(waves.time, waves["v(xtop.d4)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    quarter = quarter[quarter > waves.time[-1] / 2]
    if quarter.size < 1:
        raise CharacteriseError("d4 did not rise in the second half of the divider delay run")

    def before(edges, at, what):
        earlier = edges[edges < at]
        if earlier.size == 0:
            raise CharacteriseError(f"no {what} edge before {at * 1e9:.3f} ns")
        return earlier[-1]

    stages = []
    for edge in quarter:
        divided = before(half, edge, "d2")
        stages.append((edge - divided, divided - before(ring, divided, "ring")))
    return np.mean(stages, axis=0)


# the whole characterisation

@dataclass
class Result:
    parameters: PlantParameters
    figures: dict = field(default_factory=dict)
    points: list = field(default_factory=list)
    fit: dict = field(default_factory=dict)
    targets: dict = field(default_factory=dict)


def far_temperature(temperature_c):
    """The end of the temperature range farther from this corner's."""
    low, high = TEMPERATURES
    return low if temperature_c - low > high - temperature_c else high


def characterise(simulator, noise=None):
    environment = simulator.environment
    far = far_temperature(environment.temperature_c)

    # first wave: a band step from a low band to a high one, and the detector
    step_segments = [Segment(0.0, STEP_FROM_BAND, 2048, STEP_AT - STEP_READ, 3),
                     Segment(STEP_AT, STEP_TO_BAND, 2048, STEP_WATCH - STEP_READ)]
    ends, step_stop = fine_ends(STEP_TO_BAND, 2.4e9, STEP_AT + STEP_WATCH, FINE_SETTLE)
    step_segments += ends
    first = simulator.run_all({
        "ring_step": ring_deck(environment, "ring_step", step_segments, step_stop, steps=STEP_STEPS_PER_CYCLE),
        "detector": lambda: detector_offset(simulator)})
    offset, below, above, polarity = first.pop("detector")
    layouts = {"ring_step": (step_segments, step_stop)}
    readings = {name: segment_frequencies(first[name], *layouts[name]) for name in first}

    # the first map takes the design's 12 fixed tail units, and the second wave's bands refine it
    points = [(segment.band, segment.fine, frequency) for frequency, segment in readings["ring_step"]
              if segment.band == STEP_FROM_BAND or segment.fine in (0, FINE_MAX)]
    fit = fit_map(points, units=FIRST_UNITS)

    # the step, binned by the nanosecond from its start
    edges = ring_edges(first["ring_step"])
    watch = edges[(edges > STEP_AT) & (edges < STEP_AT + STEP_WATCH)]
    times, values = binned_frequency(watch - STEP_AT, 1e-9)
    before = readings["ring_step"][0][0]
    tail = times > STEP_WATCH - STEP_TAIL
    after, tail_share, tail_tau, tail_misfit = fit_exponential(times[tail], values[tail], np.arange(2e-9, 80e-9, 1e-9))
    times, values = extend_tail(times, values, after, tail_share, tail_tau)
    response = band_response(times, values, before, after)

    # second wave: the band of every target and the far temperature
    targets = {n: target_codes(fit, n) for n in RATIOS}
    measured = {band for band in {p[0] for p in points}
                if {0, FINE_MAX} <= {fine for b, fine, frequency in points if b == band}}
    top_band = targets[32][0]
    decks, layouts = {}, {}
    for n, (band, fine) in targets.items():
        if band in measured and n != 32:
            continue
        segments, stop = fine_ends(band, 0.9 * map_frequency(fit, band, 0))
        highest = 1.15 * map_frequency(fit, band, FINE_MAX)
        saved = "v(xtop.d2p) v(xtop.d2n) v(xtop.d4)" if n == 32 else ""
        decks[f"ring_b{band}"] = ring_deck(environment, f"ring_b{band}", segments, stop, highest, saved=saved)
        layouts[f"ring_b{band}"] = (segments, stop)
        measured.add(band)
        if n == 32:
            decks["ring_far"] = ring_deck(environment, "ring_far", segments, stop, highest * 1.15, temperature_c=far)
            layouts["ring_far"] = (segments, stop)
    second = simulator.run_all(decks)

    readings = {name: segment_frequencies(waves, *layouts[name]) for name, waves in second.items()}
    points += [(segment.band, segment.fine, frequency) for name in readings if name != "ring_far"
               for frequency, segment in readings[name]]
    fit = fit_map(points)
    here = [frequency for frequency, segment in readings[f"ring_b{top_band}"]]
    there = [frequency for frequency, segment in readings["ring_far"]]
    drift = float(np.mean([b / a - 1 for a, b in zip(here, there)]) / (far - environment.temperature_c))
    stages = divider_delay(second[f"ring_b{top_band}"], environment.vdd)

    parameters = plant_parameters(environment, fit, points, drift, response, sum(stages), offset, polarity, noise)
    read = {band for band in {p[0] for p in points}
            if {0, FINE_MAX} <= {fine for b, fine, frequency in points if b == band}}
    targets = {n: plant_target(parameters, n, read) for n in RATIOS}
    figures = {
        "step_before_ghz": before / 1e9, "step_after_ghz": after / 1e9, "step_tail_tau_ns": tail_tau * 1e9,
        "step_tail_misfit_ppm": tail_misfit * 1e6,
        "step_settled_ns": settling_time(times, values, after) * 1e9,
        "step_least_ghz": float(values.min()) / 1e9, "step_most_ghz": float(values.max()) / 1e9,
        "map_worst_error_pct": fit["worst_error"] * 100, "map_units": fit["units"],
        "drift_ppm_per_k": drift * 1e6, "far_temperature_c": far,
        "cml_delay_ps": stages[1] * 1e12, "c2c_delay_ps": stages[0] * 1e12,
        "detector_offset_ps": offset * 1e12, "detector_bracket_ps": (above - below) * 1e12,
        "detector_polarity": polarity}
    for n, (band, fine) in targets.items():
        low, high = parameters.frequency(band, 0), parameters.frequency(band, FINE_MAX)
        figures[f"band_n{n}"] = band
        figures[f"fine_n{n}"] = fine
        figures[f"fine_step_ppm_n{n}"] = (high / low - 1) / FINE_MAX * 1e6
    return Result(parameters, figures, points, fit, targets)


def plant_parameters(environment, fit, points, drift, response, delay, offset, polarity, noise):
    codes = [0, 1024, 2048, 3072, FINE_MAX]
    rows = [[map_frequency(fit, band, code) for code in codes] for band in range(BANDS)]

    # a band read at both ends of the fine code keeps its own line of period against code
    by_band = {}
    for band, fine, frequency in points:
        by_band.setdefault(band, {})[fine] = frequency
    for band, readings in by_band.items():
        if 0 in readings and FINE_MAX in readings:
            low, high = 1 / readings[0], 1 / readings[FINE_MAX]
            rows[band] = [1 / (low + (high - low) * code / FINE_MAX) for code in codes]

    return PlantParameters(
        corner=environment.corner, run=f"python3 benches/loop.py model, corner {environment.corner}, schematic",
        temperature_c=environment.temperature_c, map_codes=codes, map_hz=rows, drift_per_k=drift,
        band_response=response, divider_delay_s=delay, duty={n: 0.5 for n in RATIOS}, detector_offset_s=offset,
        detector_polarity=polarity,
        detector_noise_s=0.0 if noise is None else noise.detector_noise_s,
        noise=[RatioNoise(n, 0.0, 0.0) for n in RATIOS] if noise is None else noise.ratio_noise(),
        bias_ok_delay_s=300e-9, ring_start_delay_s=250e-9)
