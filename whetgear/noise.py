"""Random noise sources of the loop: ring phase noise, detector timing noise, fine step and delta-sigma.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate from simulated sensitivities and device noise, never the jitter of a noiseless run.
"""

import argparse
import dataclasses
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from whetgear import codes, convergence
from whetgear.measure import MeasureError, read_raw

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice/whetgear.spice"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REFERENCE_HZ = 100e6
FRACTION_BITS = 8
BAND = (10e3, 50e6)
TARGET_HZ = 3.2e9
BIAS_GROUP = "bias"

# the top's cells that load nothing on the ring's taps, and its code drivers, which hold static levels here
DROPPED = ("xdivp", "xbbpd", "xdtap", "xdrv", "xdiv4")
# the ring is its core (stages and fine DAC) and the tail and segment DAC that feeds it
RING_CELLS = ("xring_core", "xring_dac")
CODE_NETS = ["en"] + [f"{group}{bit}" for group, bit in codes.LINES] + [f"ratio{b}" for b in range(3)]

KICKS_PER_RING = 12
SETTLE_PERIODS = 1.0
START_S = 0.45e-9
PULSE_S = 2e-12
KICK_CHARGE = {"collector": 1e-15, "tap": 1e-15, "tail": 1e-15}
FED_GATE = "gate"
STEPS_PER_PERIOD = 100
PHASES = 16
HARMONICS = 4
NOISE_FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
WHITE_AT = 1e9
FLICKER_AT = 1e5
FINE_BIT = 10
EMITTER = 2
SIGN_TOLERANCE = 0.05

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|analysis aborted|"
                           r"unable to open|could not find|no such|undefined|singular matrix|"
                           r"too many iterations|doAnalyses", re.I | re.M)


class NoiseError(MeasureError):
    """A noise run that cannot give a trustworthy figure."""


# netlists

@dataclasses.dataclass
class Device:
    path: str
    model: str
    nodes: list
    params: str


def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """Subcircuit name -> (ports, element lines), all lower case."""
    subckts, current = {}, None
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
        elif words[0] == ".ends" and current:
            subckts.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current and not words[0].startswith("."):
            current[2].append(line.lower())
    return subckts


def _instance(line):
    words = line.split()
    split = next((i for i, w in enumerate(words) if "=" in w), len(words))
    return words[0], words[1:split - 1], words[split - 1], " ".join(words[split:])


def flatten(subckts, name, top_nodes, prefix, only=None):
    """Kit devices under one instance of a project subcircuit, with node names as ngspice flattens them,
    from those of its instances whose labels are in only (every instance when only is None)."""
    ports, lines = subckts[name]
    if len(ports) != len(top_nodes):
        raise NoiseError(f"{name} has {len(ports)} ports, its instance gives {len(top_nodes)}")
    mapping = dict(zip(ports, top_nodes))

    def node(n):
        if n in ("0", "gnd"):
            return "0"
        return mapping.get(n, f"{prefix}.{n}")

    devices = []
    for line in lines:
        if not line.startswith("x"):
            continue
        label, nodes, model, params = _instance(line)
        if only is not None and label not in only:
            continue
        path = f"{prefix}.{label}"
        if model in subckts:
            devices += flatten(subckts, model, [node(n) for n in nodes], path)
        else:
            devices.append(Device(path, model, [node(n) for n in nodes], params))
    return devices


@dataclasses.dataclass
class Ring:
    """The ring's devices by role, found from the topology: pairs on tails, followers on collectors."""
    tails: dict            # tail -> (collector, collector)
    taps: dict             # collector -> tap node
    gates: dict            # collector -> gate node of its load, where a resistor feeds the gate
    feeds: dict            # such a gate node -> the net that feeds it
    collector: str
    partner: str
    tail: str
    roles: dict            # role -> representative devices
    counts: dict           # representative path -> devices of its role and size in the ring
    aliases: dict = dataclasses.field(default_factory=dict)   # cascoded sink drain -> the tap it feeds


def find_ring(devices, supply):
    hbts = [d for d in devices if d.model.startswith("npn13g2")]
    pairs = [d for d in hbts if d.nodes[0] != supply]
    tails = {}
    for d in pairs:
        tails.setdefault(d.nodes[2], []).append(d)
    tails = {t: ds for t, ds in tails.items() if len(ds) == 2}
    if len(tails) < 2:
        raise NoiseError(f"found {len(tails)} differential pairs in the ring, expected one a stage")
    collectors = {d.nodes[0] for ds in tails.values() for d in ds}
    followers = {d.nodes[1]: d for d in hbts if d.nodes[0] == supply and d.nodes[1] in collectors}
    if set(followers) != collectors:
        raise NoiseError("not every collector of the ring has an emitter follower")
    taps = {c: f.nodes[2] for c, f in followers.items()}

    tail = sorted(tails)[0]
    pair = sorted(tails[tail], key=lambda d: d.nodes[0])[0]
    collector = pair.nodes[0]
    partner = next(d.nodes[0] for d in tails[tail] if d is not pair)
    tap = taps[collector]

    mos_or_res = [d for d in devices if not d.model.startswith(("npn", "cap_"))]
    # a load whose gate is a node inside the ring, fed from a bias net through a resistor (an active inductor)
    def ends(d):
        """A MOS channel's two ends, which an extracted netlist may list either way round."""
        return {d.nodes[0], d.nodes[2]}

    gates = {c: d.nodes[1] for d in mos_or_res if "pmos" in d.model and d.nodes[1].count(".") > 1
             for c in ends(d) & collectors}
    feeds = {}
    for gate in gates.values():
        nets = {n for d in mos_or_res if "mos" not in d.model and gate in d.nodes[:2]
                for n in d.nodes[:2] if n != gate and n.count(".") == 1}
        if len(nets) != 1:
            raise NoiseError(f"the load gate {gate} is not fed from one bias net through resistors")
        feeds[gate] = nets.pop()
    # a sink under a cascode: its noise current reaches the tap through the cascode, whose own share is small
    nmos = [d for d in mos_or_res if "nmos" in d.model]
    grounded = {n for d in nmos if "0" in ends(d) for n in ends(d) - {"0"}}
    aliases = {}
    for d in nmos:
        for tap_end in ends(d) & set(taps.values()):
            middle = (ends(d) - {tap_end}).pop() if len(ends(d)) == 2 else None
            if middle in grounded and middle != "0":
                aliases[middle] = tap_end
    sink_drain = {t: next((m for m, a in aliases.items() if a == t), t) for t in taps.values()}
    roles = {
        "load": [d for d in mos_or_res if collector in d.nodes[:3] and supply in d.nodes[:3]],
        "pair": [pair],
        "follower": [followers[collector]],
        "sink": [d for d in nmos if ends(d) == {sink_drain[tap], "0"}],
        "tail": [d for d in mos_or_res if d.nodes[0] == tail and "nmos" in d.model],
        "gate": [d for d in mos_or_res if "mos" not in d.model and gates.get(collector) in d.nodes[:2]],
    }
    if not roles["load"] or not roles["sink"] or not roles["tail"]:
        raise NoiseError(f"ring roles incomplete: {', '.join(r for r, ds in roles.items() if not ds)}")

    def size(d):
        values = dict(re.findall(r"(\w+)=(\S+)", d.params))
        return d.model, values.get("w"), values.get("l"), values.get("ng", "1"), values.get("m", "1")

    def same(d, e):
        return size(d) == size(e)

    # an extracted device comes finger by finger: one finger on each set of nets stands for the rest (the
    # tail DAC's units stay apart)
    for role, reps in roles.items():
        if role == "tail":
            continue
        kept = {}
        for d in reps:
            kept.setdefault((size(d), tuple(d.nodes)), d)
        roles[role] = list(kept.values())

    counts = {}
    for role, reps in roles.items():
        for rep in reps:
            if role == "load":
                pool = [d for d in mos_or_res if supply in d.nodes[:3] and set(d.nodes[:3]) & collectors]
            elif role == "pair":
                pool = pairs
            elif role == "follower":
                pool = list(followers.values())
            elif role == "sink":
                pool = [d for d in nmos if any(ends(d) == {m, "0"} for m in sink_drain.values())]
            elif role == "gate":
                pool = [d for d in mos_or_res if "mos" not in d.model and set(d.nodes[:2]) & set(gates.values())]
            else:
                pool = [d for d in mos_or_res if d.nodes[0] in tails]
            # units of one size that appear twice on the stage's tail are each a representative
            counts[rep.path] = sum(same(d, rep) for d in pool) / sum(same(d, rep) for d in reps)
    return Ring({t: tuple(sorted(d.nodes[0] for d in ds)) for t, ds in tails.items()}, taps, gates, feeds,
                collector, partner, tail, roles, counts, aliases)


# waveform analysis

def zero_crossings(t, v):
    """Times and directions (+1 rising) where v crosses zero, by linear interpolation."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)):
        raise NoiseError("crossings: garbled waveform")
    above = v > 0
    index = np.flatnonzero(above[:-1] != above[1:])
    share = v[index] / (v[index] - v[index + 1])
    return t[index] + share * (t[index + 1] - t[index]), np.where(above[index + 1], 1, -1)


def drop_glitches(times, directions, shortest):
    """Crossings without the pairs that lie closer than shortest together. A kick that lands just after a
    crossing can pull the node back across zero for a picosecond, and such a pair is no transition."""
    keep = np.ones(times.size, bool)
    k = 0
    while k + 1 < times.size:
        if times[k + 1] - times[k] < shortest:
            keep[k:k + 2] = False
            k += 2
        else:
            k += 1
    return times[keep], directions[keep]


def time_shift(t, quiet, kicked, period=None):
    """Delay of the kicked ring's crossings behind the twin's, at the twin's crossing times, over every stage.

    quiet and kicked are lists of differential waveforms, one a stage, on the shared time axis. With the period
    given, crossing pairs closer than a tenth of it are dropped first."""
    times, shifts = [], []
    for stage, (q, k) in enumerate(zip(quiet, kicked)):
        tq, dq = zero_crossings(t, q)
        tk, dk = zero_crossings(t, k)
        if period:
            tq, dq = drop_glitches(tq, dq, 0.1 * period)
            tk, dk = drop_glitches(tk, dk, 0.1 * period)
        count = min(tq.size, tk.size)
        if count < 4 or abs(tq.size - tk.size) > 1 or np.any(dq[:count] != dk[:count]):
            raise NoiseError(f"stage {stage + 1}: the kicked ring and its twin do not cross in step")
        times.append(tq[:count])
        shifts.append(tk[:count] - tq[:count])
    times = np.concatenate(times)
    order = np.argsort(times)
    return times[order], np.concatenate(shifts)[order]


def kick_jumps(times, shifts, kicks, period, settle=SETTLE_PERIODS, guard=0.1):
    """Step in the delay at each kick, from the settled crossings before and after it.

    Returns the steps and the spread of the crossings in each settled window after a kick."""
    kicks = np.asarray(kicks, float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= settle * period):
        raise NoiseError("kicks closer than the settling time")
    jumps, spreads = [], []
    for k, at in enumerate(kicks):
        start = kicks[k - 1] + settle * period if k else at - period
        stop = kicks[k + 1] if k + 1 < kicks.size else times[-1] + guard * period
        before = shifts[(times > start) & (times < at - guard * period)]
        after = shifts[(times > at + settle * period) & (times < stop - guard * period)]
        if before.size < 2 or after.size < 2:
            raise NoiseError(f"kick {k} at {at * 1e9:.3f} ns: too few settled crossings around it")
        jumps.append(after.mean() - before.mean())
        spreads.append(after.std())
    return np.array(jumps), np.array(spreads)


def cycle_phase(reference, times):
    """Phase (0 to 1) of each time within the cycle that starts at the reference crossings."""
    reference = np.asarray(reference, float)
    times = np.asarray(times, float)
    index = np.searchsorted(reference, times, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= reference.size):
        raise NoiseError("a time lies outside the twin's reference cycles")
    return (times - reference[index]) / (reference[index + 1] - reference[index])


def fit_fourier(phases, values, harmonics):
    """Least-squares Fourier series, coefficients [a0, a1, b1, a2, b2, ...]."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.size < 2 * harmonics + 2:
        raise NoiseError(f"{phases.size} points cannot fit {harmonics} harmonics")
    return np.linalg.lstsq(_fourier_basis(phases, harmonics), values, rcond=None)[0]


def _fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * m * phases), np.sin(2 * np.pi * m * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, float)
    return _fourier_basis(phases, (len(coefficients) - 1) // 2) @ np.asarray(coefficients)


def phase_offset(reference, other):
    """Delay d (fraction of a cycle) for which other(phase) matches reference(phase - d), both sampled on a
    uniform phase grid."""
    reference = np.asarray(reference, float) - np.mean(reference)
    other = np.asarray(other, float) - np.mean(other)
    if reference.size != other.size or reference.size < 8 or not np.any(reference):
        raise NoiseError("phase offset: garbled waveforms")
    spectrum = np.fft.fft(other) * np.conj(np.fft.fft(reference))
    harmonic = np.fft.fftfreq(reference.size) * reference.size
    delays = np.arange(64 * reference.size) / (64 * reference.size)
    correlation = (np.exp(2j * np.pi * np.outer(delays, harmonic)) @ spectrum).real
    return float(delays[np.argmax(correlation)])


# simulation

class Setting:
    """Corner, files and the ring's topology for one measurement."""

    def __init__(self, environment, folder, band, fine, kicks=KICKS_PER_RING):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise NoiseError("missing " + ", ".join(missing) + ": run through signoff")
        if not (0 <= band < 64 and 0 <= fine < 4096):
            raise NoiseError(f"band {band} or fine {fine} out of range")
        self.environment = dict(environment)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.corner = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vcc = float(environment["SIGNOFF_VCC"])
        self.band, self.fine = band, fine
        self.kicks = kicks
        kick_spacing(kicks)
        self.stdcells = Path(environment.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
        self.cpu = {}
        for path in (self.header, self.netlist, TOP, self.stdcells):
            if not path.is_file():
                raise NoiseError(f"{path} is missing")

        text = self.netlist.read_text(errors="replace") + "\n" + TOP.read_text()
        self.subckts = parse_subckts(text)
        if "whetgear" not in self.subckts:
            raise NoiseError("the top whetgear is missing")
        ports, lines = self.subckts["whetgear"]
        self.ports = ports
        labels = {line.split()[0] for line in lines}
        self.dropped = [name for name in DROPPED if name in labels]
        inner = {n for line in lines if line.split()[0] not in self.dropped for n in _instance(line)[1]}
        self.codes = [net for net in CODE_NETS if net in inner]
        absent = [net for net in CODE_NETS if net not in inner and not net.startswith("ratio")]
        if absent:
            raise NoiseError("the top has no code nets " + ", ".join(absent))
        self.core = self.folder / "noise_core.spice"
        self.core.write_text(_drop_instances(TOP.read_text(), self.dropped))
        missing = [cell for cell in RING_CELLS if cell not in labels]
        if missing:
            raise NoiseError("the top has no ring instance " + ", ".join(missing))
        pins = ["vcc", "vdd", "ref"] + [f"pin_{port}" for port in ports[3:]]
        self.ring = find_ring(flatten(self.subckts, "whetgear", pins, "xq", only=RING_CELLS), "vcc")

    def code_level(self, net, fine=None):
        fine = self.fine if fine is None else fine
        name, bit = re.match(r"([a-z]+)(\d*)$", net).groups()
        if name in ("en", "ratio"):
            return self.vdd if name == "en" else 0.0
        return self.vdd * codes.line_levels(self.band, fine)[name, int(bit)]

    def instance(self, label, toggle=None):
        """One copy of the top with its tree load, its code nets held from sources, and its unused pins tied. With
        toggle = (t, fine) the lines move to that fine code at t."""
        pins = []
        for port in self.ports[3:]:
            pins.append(f"{label}_{port}" if port in ("early", "tap32", "bias_ok", "clk_p", "clk_n") else "unused")
        lines = [f"x{label} vcc vdd ref {' '.join(pins)} whetgear"]
        for side in ("p", "n"):
            lines += [f"r{label}tree{side} {label}_clk_{side} {label}_tree{side} 100",
                      f"c{label}tree{side} {label}_tree{side} 0 200f"]
        for net in self.codes:
            level = self.code_level(net)
            after = level if toggle is None else self.code_level(net, toggle[1])
            source = f"{level:g}" if after == level else _pwl([(0, level), (toggle[0], level),
                                                                 (toggle[0] + 50e-12, after)])
            lines.append(f"v{label}_{net} x{label}.{net} 0 {source}")
        return lines

    def deck(self, title, body):
        return "\n".join([
            f"* noise {title}, corner {self.corner}, band {self.band}, fine {self.fine}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.stdcells}",
            f".include {self.core}",
            "vvcc vcc 0 {vcc}",
            "vvdd vdd 0 {vdd}",
            "vref ref 0 0",
            "vunused unused 0 0",
            *body,
            convergence.options_block("gshunt=1e-12 rshunt=1e9 noopiter"),
            ".end", ""])

    def simulate(self, name, text, raw=True, finished=None):
        environment = {k: v for k, v in self.environment.items() if k.startswith(("SPICE", "PDK"))}
        log, self.cpu[name] = run_ngspice(self.folder, name, text, environment, raw, finished)
        return log


def run_ngspice(folder, name, text, environment, raw=True, finished=None):
    """Run one deck, with the operating point options in turn where it fails there. Returns the log and the
    CPU time, the children's user and system time with every attempt counted."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    attempts = [("as written", text)]
    if convergence.OPTIONS_MARK in text:
        attempts += [(options, variant) for options, variant in convergence.variants(text) if variant != text]
    environment = {**os.environ, **environment}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for options, variant in attempts:
        deck.write_text(variant)
        command = ["ngspice", "-b"] + (["-r", f"{name}.raw"] if raw else []) + [deck.name]
        try:
            with open(log, "w") as stream:
                done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                      stdin=subprocess.DEVNULL, env=environment)
        except OSError as error:
            raise NoiseError(f"ngspice could not be started: {error}") from None
        output = log.read_text(errors="replace")
        if not convergence.failed_operating_point(output):
            break
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    bad = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line) and "warning" not in line.lower()]
    if done.returncode != 0 or bad:
        raise NoiseError(f"ngspice failed on {deck.name}: {(bad or ['exit code %d' % done.returncode])[0]}; see {log}")
    if finished and finished not in output:
        raise NoiseError(f"{deck.name} stopped before its end; see {log}")
    return output, cpu


def _drop_instances(text, labels):
    lines, dropping = [], False
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["+"] or line.startswith("+"):
            lines.append("*" + line if dropping else line)
            continue
        dropping = bool(words) and words[0].lower() in labels
        lines.append("*" + line if dropping else line)
    return "\n".join(lines)


def _rename(node, label):
    return node if node in ("0", "vcc", "vdd") else f"x{label}." + node[3:]


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def _start(setting, labels):
    """A short current pulse into one collector of every copy, the same in each, starts the rings in step. An
    .ic would serve as well but costs several times the operating point."""
    pulse = _pwl([(0, 0), (10e-12, 1e-3), (30e-12, 1e-3), (40e-12, 0)])
    return [f"istart{label} 0 {_rename(setting.ring.collector, label)} {pulse}" for label in labels]


def _differentials(setting, label):
    pairs = (setting.ring.tails[tail] for tail in sorted(setting.ring.tails))
    return [(_rename(a, label), _rename(b, label)) for a, b in pairs]


def start_run(setting):
    """A short run of two copies started alike, one whose fine code moves by one bit's weight and its twin held:
    the period before the move, from the crossings that a line through those before it predicts (the HBTs are
    still heating), and the fine step from the two copies' rates once the move has settled."""
    toggle, settled, stop = 1.1e-9, 1.9e-9, 2.8e-9
    level = (setting.fine >> FINE_BIT) & 1
    body = setting.instance("q", toggle=(toggle, setting.fine ^ (1 << FINE_BIT))) + setting.instance("r") + [
        *_start(setting, ["q", "r"]),
        ".save " + " ".join(f"v({n})" for label in ("q", "r") for pair in _differentials(setting, label)
                            for n in pair),
        ".options method=trap klu",
        f".tran 0.5p {stop:.4e} 0 3.2p",
    ]
    setting.simulate("noise_start", setting.deck("start and fine step", body))
    waves = read_raw(setting.folder / "noise_start.raw")
    rates = []
    for label in ("q", "r"):
        a, b = _differentials(setting, label)[0]
        # whole periods from every crossing, because the two halves of a cycle differ slightly
        times, _ = zero_crossings(waves.time, waves[f"v({a})"] - waves[f"v({b})"])
        periods, middles = times[2:] - times[:-2], times[1:-1]
        late = (times[:-2] >= settled) & (times[2:] <= stop)
        if late.sum() < 3:
            raise NoiseError(f"copy {label} ran too few cycles after the fine move in the start run")
        rates.append(1 / float(periods[late].mean()))
        if label == "q":
            before = (times[:-2] > 0.3e-9) & (times[2:] < toggle)
            if before.sum() < 3:
                raise NoiseError("the ring ran too few cycles in the start run")
            period = float(np.polyval(np.polyfit(middles[before], periods[before], 1), toggle))
    # The move can take more than half a nanosecond to settle at slow, and the first cycles still carry the ring's
    # start, so the step is read against the held twin rather than against a trend from before the move.
    change = rates[0] / rates[1] - 1
    sign = 1 if level else -1
    return period, -sign * change / 2 ** FINE_BIT


@dataclasses.dataclass
class Kick:
    ring: str      # copy of the top that takes it
    node: str      # node in the twin's naming
    kind: str      # collector, tap or tail
    time: float    # centre of the pulse
    charge: float


KIND_LABELS = {"collector": "c", "tap": "t", "tail": "e"}


def kind_nodes(ring):
    """The two nodes that take the kicks of each kind, on the two sides of the first pair."""
    return {"collector": (ring.collector, ring.partner),
            "tap": (ring.taps[ring.collector], ring.taps[ring.partner]),
            "tail": (ring.tail, ring.tail)}


def kick_spacing(count):
    """Periods between kicks: a little over one, so that each kick settles, and such that, with the two sides
    of a pair taking turns, an even count of kicks falls on as many evenly spread phases."""
    if count % 2 or count < 6:
        raise NoiseError(f"{count} kicks a copy: the count must be even and at least 6")
    return 1 + (count // 2 - 1) / count


def kick_schedule(setting, period):
    """Kicks at the same times in one copy for each kind of node."""
    ring = setting.ring
    nodes = kind_nodes(ring)
    kicks = []
    for kind, label in KIND_LABELS.items():
        if kind not in nodes:
            continue
        for k in range(setting.kicks):
            sign = 1 if k % 4 < 2 else -1
            kicks.append(Kick(label, nodes[kind][k % 2], kind, START_S + k * kick_spacing(setting.kicks) * period,
                              sign * KICK_CHARGE[kind]))
    return kicks


def frozen_nodes(setting):
    """Nodes of the representative devices, and the thermal nodes of their HBTs."""
    nodes = set()
    for devices in setting.ring.roles.values():
        for device in devices:
            nodes.update(n for n in device.nodes if n not in ("0", "vcc"))
            if device.model.startswith("npn13g2"):
                nodes.add(device.path + ".t")
    return sorted(nodes)


def isf_run(setting, period):
    """The twin and three kicked copies of the top in one transient."""
    kicks = kick_schedule(setting, period)
    stop = kicks[-1].time + kick_spacing(setting.kicks) * period
    labels = ["q"] + list(dict.fromkeys(k.ring for k in kicks))
    body = []
    for label in labels:
        body += setting.instance(label)
    body += _start(setting, labels)
    sources = {}
    for kick in kicks:
        sources.setdefault((kick.ring, kick.node), []).append(kick)
    for index, ((label, node), group) in enumerate(sorted(sources.items())):
        points = [(0.0, 0.0)]
        for kick in group:
            peak = kick.charge / PULSE_S
            points += [(kick.time - PULSE_S, 0.0), (kick.time, peak), (kick.time + PULSE_S, 0.0)]
        body.append(f"ikick{index} 0 {_rename(node, label)} {_pwl(points)}")
    saved = [n for label in labels for pair in _differentials(setting, label)
             for n in (_rename(pair[0], label), _rename(pair[1], label))]
    saved += [_rename(n, "q") for n in frozen_nodes(setting) + [k.node for k in kicks]]
    body += [".save " + " ".join(f"v({n})" for n in dict.fromkeys(saved)),
             ".options method=trap klu",
             f".tran 0.5p {stop:.5e} 0 {period / STEPS_PER_PERIOD:.4e}"]
    setting.simulate("noise_isf", setting.deck("impulse sensitivity", body))
    (setting.folder / "noise_kicks.json").write_text(json.dumps([dataclasses.asdict(k) for k in kicks]))
    return read_raw(setting.folder / "noise_isf.raw"), kicks


@dataclasses.dataclass
class Isf:
    """Delay per unit charge into a node (s/C, positive when a positive charge delays the ring), as a Fourier
    series over the twin's cycle for each kind of node, with each node's delay behind its kind's kicked node."""
    coefficients: dict     # kind -> Fourier coefficients
    offsets: dict          # node -> (kind, delay in cycles)
    points: dict           # kind -> (phases, values, spreads) of the kicks

    def value(self, node, phases):
        kind, delay = self.offsets[node]
        return fourier_value(self.coefficients[kind], (np.asarray(phases) - delay) % 1.0)

    def rms(self, kind):
        c = np.asarray(self.coefficients[kind])
        return float(np.sqrt(c[0] ** 2 + 0.5 * np.sum(c[1:] ** 2)))

    def mean(self, kind):
        return float(self.coefficients[kind][0])


class Cycle:
    """One cycle of the twin, between two rising crossings of its first pair's collector difference."""

    def __init__(self, waves, start, stop):
        self.waves, self.start, self.stop = waves, start, stop

    def sample(self, node, phases):
        times = self.start + np.asarray(phases) * (self.stop - self.start)
        return np.interp(times, self.waves.time, self.waves[f"v({node})"])


def analyse_isf(setting, waves, kicks):
    """ISF of each kind of node from the kicked copies against the twin, and the twin's cycle in the middle of
    the kicks, where the devices' bias points are taken."""
    ring = setting.ring
    quiet = [waves[f"v({a})"] - waves[f"v({b})"] for a, b in _differentials(setting, "q")]
    crossings, direction = zero_crossings(
        waves.time, waves[f"v({_rename(ring.collector, 'q')})"] - waves[f"v({_rename(ring.partner, 'q')})"])
    rising = crossings[direction > 0]
    period = float(np.median(np.diff(rising)))
    middle = int(np.argmin(abs(rising - 0.5 * (kicks[0].time + kicks[-1].time))))
    cycle = Cycle(waves, rising[middle], rising[middle + 1])

    grid = np.arange(256) / 256
    offsets = {}
    primaries = {kind: pair[0] for kind, pair in kind_nodes(ring).items()}
    kinds = {**{c: "collector" for pair in ring.tails.values() for c in pair},
             **{t: "tap" for t in ring.taps.values()}, **{t: "tail" for t in ring.tails}}
    for node in set(frozen_nodes(setting)) | {k.node for k in kicks}:
        if node in kinds:
            kind = kinds[node]
            reference = cycle.sample(_rename(primaries[kind], "q"), grid)
            offsets[node] = (kind, phase_offset(reference, cycle.sample(_rename(node, "q"), grid)))

    coefficients, points = {}, {}
    for kind, label in KIND_LABELS.items():
        own = [k for k in kicks if k.ring == label]
        if not own:
            continue
        kicked = [waves[f"v({a})"] - waves[f"v({b})"] for a, b in _differentials(setting, label)]
        times, shifts = time_shift(waves.time, quiet, kicked, period)
        jumps, spreads = kick_jumps(times, shifts, [k.time for k in own], period)
        phases = cycle_phase(rising, [k.time for k in own])
        phases = np.array([(p - offsets[k.node][1]) % 1.0 for p, k in zip(phases, own)])
        values = jumps / np.array([k.charge for k in own])
        noisy = spreads > np.maximum(0.1 * np.sqrt(np.mean(jumps ** 2)), 0.02e-12)
        if np.any(noisy):
            raise NoiseError(f"{kind} kicks {np.flatnonzero(noisy).tolist()} did not settle")
        coefficients[kind] = fit_fourier(phases, values, min(HARMONICS, (len(own) - 2) // 2))
        points[kind] = (phases, values, spreads)
    return Isf(coefficients, offsets, points), cycle, period


# device noise

def read_noise_raw(path):
    """Frequency and named density columns of the first plot of an ngspice raw file. Names may hold spaces
    and repeat, so each is kept as a (name, column) pair."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if not blob.startswith(b"Title:") or marker < 0:
        raise NoiseError(f"{path}: not an ngspice binary raw file")
    header = blob[:marker].decode("latin-1").split("\n")
    fields = {}
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            variables = header[number + 1:]
            break
        fields[key.strip().lower()] = value.strip()
    else:
        raise NoiseError(f"{path}: no variable list")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: garbled header") from None
    names = [line.split("\t")[2] for line in variables if line.count("\t") >= 3]
    if len(names) != count or "complex" in fields.get("flags", ""):
        raise NoiseError(f"{path}: garbled variable list")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) < 8 * count * points:
        raise NoiseError(f"{path}: truncated data")
    table = np.frombuffer(data[:8 * count * points], dtype="<f8").reshape(points, count)
    if names[0] != "frequency" or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: not a finite noise spectrum")
    return table[:, 0], [(name, table[:, i]) for i, name in enumerate(names) if i]


FLICKER_NAME = re.compile(r"flicker|1overf|1/f", re.I)


def device_spectra(frequency, columns, owner):
    """Density squared of each owner's devices in total, and of their flicker generators by name. owner maps
    a device's path to a label, or to None for a device that is not counted. A device's total is the column
    onoise_PATH, and its generators are onoise_PATH_NAME."""
    names = {name[7:] for name, _ in columns if name.startswith("onoise_")}
    totals, flicker = {}, {}
    for name, values in columns:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        body = name[7:]
        cuts = [i for i, c in enumerate(body) if c == "_"] + [len(body)]
        device = next(body[:i] for i in cuts if body[:i] in names)
        label = owner(device)
        if label is None:
            continue
        if body == device:
            totals[label] = totals.get(label, 0) + values ** 2
        elif FLICKER_NAME.search(body[len(device):]):
            generator = body[len(device) + 1:]
            flicker.setdefault(label, {}).setdefault(generator, np.zeros_like(frequency))
            flicker[label][generator] += values ** 2
    return totals, flicker


@dataclasses.dataclass
class Copy:
    label: str
    role: str
    device: Device
    phase: float
    count: int
    weights: dict          # sense source -> ISF weight (s/C)
    terminals: dict        # sense source -> terminal index


def _source_name(net):
    return net[3:] if net.startswith("xq.") else net


def frozen_deck(setting, isf, cycle):
    """Every representative device once for each phase of the cycle, its terminals held at their voltages
    there (an HBT's thermal node too) through zero-volt senses, and chains of CCVSs that sum the sensed
    currents: w weighted by the ISF (noise), a weighted by ISF, count and 1/PHASES (gate sensitivity), and
    one unweighted chain for each HBT terminal. A bias net's gates hang on one source for the net, and
    the fed gates of the loads each on their own level plus one shared source, so that an ac run gives the
    ring's sensitivity to each. The resistor that feeds a gate is copied once, open at the gate, for its
    noise voltage there."""
    phases = np.arange(PHASES) / PHASES
    ring = setting.ring
    gates, lines, copies = {}, [], []
    for role, devices in ring.roles.items():
        if role == "gate":
            continue
        for index, device in enumerate(devices):
            hbt = device.model.startswith("npn13g2")
            for k, phase in enumerate(phases):
                label = f"xz{role}{index}k{k}"
                nodes, weights, terminals = [], {}, {}
                for j, node in enumerate(device.nodes):
                    seen = ring.aliases.get(node, node)
                    sensed = seen in isf.offsets or (hbt and node in ("0", "vcc"))
                    level = setting.vcc if node == "vcc" else 0.0 if node in ("0",) else \
                        float(cycle.sample(_rename(node, "q"), [phase])[0])
                    if node in ("0", "vcc") and not sensed:
                        nodes.append(node)
                        continue
                    nodes.append(f"{label}_{j}")
                    if sensed:
                        sense = f"vs{label[2:]}t{j}"
                        lines += [f"{sense} {label}_{j} {label}_{j}b 0",
                                  f"vb{label[2:]}t{j} {label}_{j}b 0 {level:.6f}"]
                        weights[sense] = float(isf.value(seen, [phase])[0]) if seen in isf.offsets else 0.0
                        terminals[sense] = j
                    elif node in ring.feeds:
                        gates.setdefault(FED_GATE, 0.0)
                        lines += [f"vh{label[2:]}t{j} {label}_{j}m 0 {level:.6f}",
                                  f"eh{label[2:]}t{j} {label}_{j} {label}_{j}m g_{FED_GATE} 0 1"]
                    elif node.count(".") == 1:
                        gates.setdefault(node, float(np.mean(cycle.sample(_rename(node, "q"), phases))))
                        nodes[-1] = "g_" + _source_name(node)
                    else:
                        lines.append(f"vh{label[2:]}t{j} {label}_{j} 0 {level:.6f}")
                model = device.model
                if hbt:
                    thermal = float(cycle.sample(_rename(device.path + ".t", "q"), [phase])[0])
                    lines.append(f"vh{label[2:]}th {label}_th 0 {thermal:.6f}")
                    nodes.append(f"{label}_th")
                    model = "npn13G2_5t"
                lines.append(f"{label} {' '.join(nodes)} {model} {device.params}")
                copies.append(Copy(label, role, device, phase, ring.counts[device.path], weights, terminals))
    if not any(name != FED_GATE for name in gates):
        raise NoiseError("no representative device has a gate on a bias net")
    for net, level in gates.items():
        lines.append(f"vg_{_source_name(net)} g_{_source_name(net)} 0 dc {level:.6f} ac 0")
    for index, device in enumerate(ring.roles["gate"]):
        label = f"xzgate{index}"
        nodes = []
        for j, node in enumerate(device.nodes):
            if node in ring.feeds:
                nodes.append(f"{label}_open")
            elif node == "0":
                nodes.append("0")
            else:
                level = float(np.mean(cycle.sample(_rename(node, "q"), phases)))
                lines.append(f"vh{label[2:]}t{j} {label}_{j} 0 {level:.6f}")
                nodes.append(f"{label}_{j}")
        lines.append(f"{label} {' '.join(nodes)} {device.model} {device.params}")

    def chain(name, entries):
        out = []
        for i, (sense, gain) in enumerate(entries):
            low = f"{name}{i + 1}" if i + 1 < len(entries) else "0"
            out.append(f"h{name}{i} {name}{i} {low} {sense} {gain:.6e}")
        return out

    lines += chain("w", [(s, w) for c in copies for s, w in c.weights.items()])
    lines += chain("a", [(s, w * c.count / PHASES) for c in copies for s, w in c.weights.items()])
    hbts = [c for c in copies if c.device.model.startswith("npn13g2")]
    for j, name in enumerate("cbes"):
        lines += chain(name, [(s, 1.0) for c in hbts for s, t in c.terminals.items() if t == j])
    return lines, copies, gates


def device_noise(setting, isf, cycle):
    lines, copies, gates = frozen_deck(setting, isf, cycle)
    first = _source_name(next(iter(gates)))
    runs = [("w", "w0"), ("c", "c0"), ("b", "b0"), ("e", "e0"), ("s", "s0")]
    runs += [(f"gate{i}", f"xzgate{i}_open") for i in range(len(setting.ring.roles["gate"]))]
    control = [".control", "set num_threads=1"]
    for name, output in runs:
        control += [f"noise v({output}) vg_{first} dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1",
                    "setplot noise1", f"write noise_frozen_{name}.raw", "destroy all"]
    for net in gates:
        control += [f"alter @vg_{_source_name(other)}[acmag] = {1 if other == net else 0}" for other in gates]
        control += [f"ac lin 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[0]:g}",
                    "let gain = real(v(a0))", f"echo \"gate {net} $&gain\"", "destroy all"]
    control += ["echo \"frozen done\"", ".endc"]
    text = "\n".join([f"* noise frozen devices, corner {setting.corner}, band {setting.band}, fine {setting.fine}",
                      f".include {setting.header}", "vvcc vcc 0 {vcc}", *lines, ".options noopiter itl1=500",
                      *control, ".end", ""])
    log = setting.simulate("noise_frozen", text, raw=False, finished="frozen done")
    sensitivity = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["gate"] and len(words) == 3:
            sensitivity[words[1]] = float(words[2])
    if set(sensitivity) != set(gates):
        raise NoiseError("the frozen deck gave no gate sensitivity for " + ", ".join(set(gates) - set(sensitivity)))
    spectra = {}
    for name, _ in runs:
        frequency, columns = read_noise_raw(setting.folder / f"noise_frozen_{name}.raw")
        if not np.allclose(frequency, NOISE_FREQUENCIES, rtol=1e-6):
            raise NoiseError(f"frozen {name}: frequencies {frequency}")
        spectra[name] = device_spectra(frequency, columns, lambda path: path.split(".")[1])
    return copies, spectra, sensitivity


def fed_gates(setting, spectra, sensitivity):
    """Noise of the resistors that feed the loads' gates, as fractional frequency (white density and flicker
    coefficient), and the sensitivity to each bias net with the fed gates added to the net that feeds them.

    Below the pole of each resistor with its gate, the resistor's noise voltage is the gate's, so each
    adds its load's share of the gate sensitivity times that voltage, independent of the others."""
    ring = setting.ring
    bias = {net: gain for net, gain in sensitivity.items() if net != FED_GATE}
    if FED_GATE not in sensitivity:
        return bias, None
    if len(set(ring.feeds.values())) != 1:
        raise NoiseError("the loads' gates are not fed from one bias net")
    net = next(iter(ring.feeds.values()))
    bias[net] = bias.get(net, 0.0) + sensitivity[FED_GATE]
    loads = [d for d in ring.roles["load"] if d.nodes[1] in ring.feeds]
    share = sensitivity[FED_GATE] / sum(ring.counts[d.path] for d in loads)
    white_at, flicker_at = _at(WHITE_AT), _at(FLICKER_AT)
    white = flicker = 0.0
    for index, device in enumerate(ring.roles["gate"]):
        totals, generators = spectra[f"gate{index}"]
        total = totals.get(f"xzgate{index}")
        if total is None:
            raise NoiseError(f"the frozen run gave no noise for the gate resistor {device.path}")
        noisy = generators.get(f"xzgate{index}", {})
        white += ring.counts[device.path] * share ** 2 * (total[white_at] - sum(v[white_at] for v in noisy.values()))
        flicker += ring.counts[device.path] * share ** 2 * sum(v[flicker_at] for v in noisy.values()) * FLICKER_AT
    return bias, (white, flicker)


def _at(frequency):
    return int(np.argmin(abs(np.log(np.asarray(NOISE_FREQUENCIES) / frequency))))


def terminal_signs(amplitudes, reference):
    """Signs of one generator's currents out of a device's terminals, from their sizes alone: the currents
    sum to zero, and the reference terminal's is taken as positive, so that the signs of one generator
    agree at every phase."""
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise NoiseError("terminal signs: garbled amplitudes")
    if not -amplitudes.size <= reference < amplitudes.size:
        raise NoiseError("terminal signs: no such reference terminal")
    others = [i for i in range(amplitudes.size) if i != reference % amplitudes.size]
    best, residue = None, math.inf
    for pattern in range(2 ** len(others)):
        signs = np.ones(amplitudes.size)
        for bit, i in enumerate(others):
            if (pattern >> bit) & 1:
                signs[i] = -1
        value = abs(float(signs @ amplitudes))
        if value < residue:
            best, residue = signs, value
    return best, residue / max(float(amplitudes.max()), 1e-300)


def group_name(role, model):
    return f"{role} {model}"


def combine_devices(copies, spectra):
    """Fractional-frequency noise of each group of ring devices: white density (1/Hz) from the cycle average
    of the ISF-weighted density squared, and flicker coefficient (density times f at FLICKER_AT) from the
    square of the cycle average of the signed ISF-weighted amplitude, both times the devices of each kind.
    An HBT's signed amplitude must agree with the weighted run's within SIGN_TOLERANCE of its largest."""
    white_at, flicker_at = _at(WHITE_AT), _at(FLICKER_AT)
    totals, flicker = spectra["w"]
    white, coefficients, averages, checks = {}, {}, {}, {}
    for copy in copies:
        group = group_name(copy.role, copy.device.model)
        white.setdefault(group, 0.0)
        coefficients.setdefault(group, 0.0)
        if copy.label not in totals:
            raise NoiseError(f"the frozen run gave no noise for {copy.label}")
        generators = flicker.get(copy.label, {})
        density = totals[copy.label][white_at] - sum(v[white_at] for v in generators.values())
        white[group] += copy.count / PHASES * max(density, 0.0)
        # a MOS channel's flicker flows from drain to source, so its gate's weight does not count
        mos = "mos" in copy.device.model
        weighted = [s for s, w in copy.weights.items() if w and not (mos and copy.terminals[s] not in (0, 2))]
        for generator, values in generators.items():
            key = (group, copy.device.path, generator)
            amplitude = math.sqrt(values[flicker_at])
            if copy.device.model.startswith("npn13g2"):
                senses = sorted(copy.terminals, key=copy.terminals.get)
                sizes = [math.sqrt(spectra["cbes"[copy.terminals[s]]][1].get(copy.label, {}).get(
                    generator, np.zeros(len(NOISE_FREQUENCIES)))[flicker_at]) for s in senses]
                signs, _ = terminal_signs(sizes, [copy.terminals[s] for s in senses].index(EMITTER))
                signed = sum(sign * size * copy.weights[s] for sign, size, s in zip(signs, sizes, senses))
                largest, worst = checks.get(key, (0.0, 0.0))
                checks[key] = (max(largest, amplitude), max(worst, abs(abs(signed) - amplitude)))
            elif len(weighted) == 1:
                signed = math.copysign(amplitude, copy.weights[weighted[0]])
            elif not weighted:
                signed = 0.0
            else:
                raise NoiseError(f"{copy.label}: a device with flicker on two ring nodes")
            averages[key] = averages.get(key, 0.0) + signed / PHASES
    counts = {copy.device.path: copy.count for copy in copies}
    for (group, path, _), average in averages.items():
        coefficients[group] += counts[path] * average ** 2 * FLICKER_AT
    mismatch = max((worst / largest for largest, worst in checks.values() if largest > 0), default=0.0)
    if mismatch > SIGN_TOLERANCE:
        raise NoiseError(f"HBT flicker signs from the terminal runs miss the weighted run by {mismatch:.1%}")
    return white, coefficients, mismatch


BIAS_FREQUENCIES = (1e4, 1e8)


def bias_noise(setting, sensitivity):
    """Fractional-frequency noise that the bias cell's devices put on the ring through its gate nets, from
    .noise of one copy of the top at its operating point. The output sums each gate net's voltage times the
    ring's sensitivity to it, so the nets' correlation is kept."""
    ports, lines = setting.subckts["whetgear"]
    labels = [line.split()[0] for line in lines if _instance(line)[2] == "bias"]
    if len(labels) != 1:
        raise NoiseError("the top holds no single bias cell")
    body = setting.instance("q")
    previous = "0"
    for index, (net, gain) in enumerate(sensitivity.items()):
        node = "ysum" if index == len(sensitivity) - 1 else f"y{index}"
        body += [f"ey{index} {node} {previous} {_rename(net, 'q')} 0 {gain:.6e}",
                 f"eyalone{index} yalone{index} 0 {_rename(net, 'q')} 0 {gain:.6e}"]
        previous = node
    low, high = BIAS_FREQUENCIES
    # .noise needs an input source with an ac value, and only the output is used
    body += ["vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1meg", ".control", "set num_threads=1"]
    outputs = ["ysum"] + [f"yalone{index}" for index in range(len(sensitivity))]
    for output in outputs:
        body += [f"noise v({output}) vnoisein dec 5 {low:g} {high:g} 1", "setplot noise1",
                 f"write noise_bias_{output}.raw", "destroy all"]
    body += ["echo \"bias done\"", ".endc"]
    setting.simulate("noise_bias", setting.deck("bias", body), raw=False, finished="bias done")
    cell = labels[0]
    densities = {}
    for output, net in zip(outputs, ["sum"] + list(sensitivity)):
        frequency, columns = read_noise_raw(setting.folder / f"noise_bias_{output}.raw")
        totals, _ = device_spectra(frequency, columns,
                                   lambda path: "bias" if path.split(".")[1:3] == ["xq", cell] else None)
        if "bias" not in totals:
            raise NoiseError("the bias run gave no noise from the bias cell")
        densities[net] = totals["bias"]
    return frequency, densities


POLES = np.geomspace(1e6, 1e10, 81)


def fit_white_flicker(frequency, density, low=1e4, high=1e8):
    """White density, flicker coefficient (density times f) and a pole, by a least-squares fit of
    (a + b/f) / (1 + (f/pole)**2) with each point weighted by its own density. The pole is the one of POLES
    that leaves the least residue."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    keep = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if keep.sum() < 4 or np.any(density[keep] <= 0) or not np.all(np.isfinite(density[keep])):
        raise NoiseError("white and flicker fit: too few or garbled points")
    f, d = frequency[keep], density[keep]
    best = None
    for pole in POLES:
        roll = 1 / (1 + (f / pole) ** 2)
        basis = np.column_stack([roll, roll / f]) / d[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(f.size), rcond=None)
        white, flicker = max(float(white), 0.0), max(float(flicker), 0.0)
        residue = float(np.sum(((white + flicker / f) * roll / d - 1) ** 2))
        if best is None or residue < best[0]:
            best = (residue, white, flicker, float(pole))
    return best[1:]


# sources

def dbc(linear):
    return 10 * np.log10(linear)


@dataclasses.dataclass
class NoiseSources:
    """Random sources of the loop at one corner. Ring groups give L(f) = white / f**2 + flicker / f**3
    (linear, 1/Hz) at carrier_hz, divided by 1 + (f / pole_hz)**2 where a group has a pole (the bias cell's
    output rolls off), as fractional-frequency noise that scales with the carrier squared. The
    detector is white timing noise at its input, one sample a reference cycle. The fine step and the
    delta-sigma are analytic, from the fine step (fractional frequency per code) at the measured codes."""
    corner: str
    band: int
    fine: int
    carrier_hz: float
    ring: dict
    detector_rms_s: float
    fine_step: float
    reference_hz: float = REFERENCE_HZ
    fraction_bits: int = FRACTION_BITS
    isf: dict = dataclasses.field(default_factory=dict)
    detail: dict = dataclasses.field(default_factory=dict)
    cpu_s: dict = dataclasses.field(default_factory=dict)

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        names = {f.name for f in dataclasses.fields(cls)}
        missing = {f.name for f in dataclasses.fields(cls) if f.default is dataclasses.MISSING
                   and f.default_factory is dataclasses.MISSING} - set(data)
        if missing or set(data) - names:
            raise NoiseError(f"noise sources: missing {sorted(missing)}, unknown {sorted(set(data) - names)}")
        sources = cls(**data)
        for group, terms in sources.ring.items():
            if not {"white", "flicker"} <= set(terms) <= {"white", "flicker", "pole_hz"} \
                    or not all(v >= 0 and math.isfinite(v) for v in terms.values()):
                raise NoiseError(f"noise sources: garbled ring group {group}")
        if not (sources.carrier_hz > 0 and sources.detector_rms_s >= 0 and sources.fine_step > 0):
            raise NoiseError("noise sources: carrier, detector or fine step out of range")
        return sources

    def _scale(self, carrier_hz):
        return ((carrier_hz or self.carrier_hz) / self.carrier_hz) ** 2

    def _roll(self, group, offset):
        pole = self.ring[group].get("pole_hz")
        return 1 / (1 + (offset / pole) ** 2) if pole else 1.0

    def _term(self, term, power, offset_hz, carrier_hz, groups):
        offset = np.asarray(offset_hz, float)
        total = sum((self.ring[g][term] * self._roll(g, offset) for g in groups), np.zeros_like(offset))
        return self._scale(carrier_hz) * total / offset ** power

    def ring_white(self, offset_hz, carrier_hz=None, group=None):
        return self._term("white", 2, offset_hz, carrier_hz, [group] if group else list(self.ring))

    def ring_flicker(self, offset_hz, carrier_hz=None, group=None):
        return self._term("flicker", 3, offset_hz, carrier_hz, [group] if group else list(self.ring))

    def devices_white(self, offset_hz, carrier_hz=None):
        return self._term("white", 2, offset_hz, carrier_hz, [g for g in self.ring if g != BIAS_GROUP])

    def devices_flicker(self, offset_hz, carrier_hz=None):
        return self._term("flicker", 3, offset_hz, carrier_hz, [g for g in self.ring if g != BIAS_GROUP])

    def bias(self, offset_hz, carrier_hz=None):
        groups = [g for g in self.ring if g == BIAS_GROUP]
        return (self._term("white", 2, offset_hz, carrier_hz, groups)
                + self._term("flicker", 3, offset_hz, carrier_hz, groups))

    def ring_total(self, offset_hz, carrier_hz=None):
        return self.ring_white(offset_hz, carrier_hz) + self.ring_flicker(offset_hz, carrier_hz)

    def detector(self, offset_hz, carrier_hz=None):
        """At the detector input, before the loop's transfer."""
        carrier = carrier_hz or self.carrier_hz
        return np.full_like(np.asarray(offset_hz, float), (2 * np.pi * carrier) ** 2 * self.detector_rms_s ** 2
                            / self.reference_hz)

    def fine_step_noise(self, offset_hz, carrier_hz=None):
        """Quantisation of the code to one fine step, shaped by the first-order delta-sigma: white timing
        noise of one step times a reference period over the square root of 12, at the oscillator."""
        carrier = carrier_hz or self.carrier_hz
        period = 1 / self.reference_hz
        return np.full_like(np.asarray(offset_hz, float),
                            (2 * np.pi * carrier) ** 2 * (self.fine_step * period) ** 2 * period / 12)

    def sigma_delta_noise(self, offset_hz, carrier_hz=None):
        """Resolution of the delta-sigma's input word, FRACTION_BITS below a step: white frequency noise at
        the oscillator, not shaped."""
        carrier = carrier_hz or self.carrier_hz
        offset = np.asarray(offset_hz, float)
        step = self.fine_step / 2 ** self.fraction_bits
        return carrier ** 2 * step ** 2 / (12 * self.reference_hz) / offset ** 2

    def sources(self):
        """Name -> (L(offset, carrier) linear, where it enters: 'oscillator' or 'detector')."""
        return {
            "ring thermal": (self.devices_white, "oscillator"),
            "ring flicker": (self.devices_flicker, "oscillator"),
            "bias": (self.bias, "oscillator"),
            "detector": (self.detector, "detector"),
            "fine step": (self.fine_step_noise, "oscillator"),
            "delta-sigma": (self.sigma_delta_noise, "oscillator"),
        }

    def phase_noise_dbc(self, name, offset_hz, carrier_hz=None):
        return dbc(self.sources()[name][0](offset_hz, carrier_hz))

    def largest_group(self, offset_hz):
        """The ring group with the most phase noise at one offset."""
        return max(self.ring, key=lambda g: float(self.ring_white(offset_hz, group=g)
                                                  + self.ring_flicker(offset_hz, group=g)))


def rms_jitter(offsets, linear, carrier_hz, low=BAND[0], high=BAND[1]):
    """rms time jitter (s) of a single-sideband phase noise (linear, 1/Hz) over a band, by the trapezoid rule
    in log frequency on the given offsets."""
    offsets = np.asarray(offsets, float)
    linear = np.asarray(linear, float)
    if offsets.size != linear.size or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise NoiseError("rms jitter: garbled spectrum")
    if not np.all(np.isfinite(linear)) or np.any(linear < 0):
        raise NoiseError("rms jitter: garbled spectrum")
    if offsets[0] > low * 1.0001 or offsets[-1] < high * 0.9999:
        raise NoiseError("rms jitter: the spectrum does not cover the band")
    keep = (offsets >= low * 0.9999) & (offsets <= high * 1.0001)
    x, y = np.log(offsets[keep]), offsets[keep] * linear[keep]
    area = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))
    return math.sqrt(2 * area) / (2 * np.pi * carrier_hz)


# loop

class LinearisedLoop:
    """The bang-bang loop with its detector replaced by the gain sqrt(2/pi)/sigma. The tracking gain adapts to
    hold the loop gain, so the loop is set by its bandwidth: a proportional path, an integral path at
    1/integral_ratio of it and delay_cycles reference cycles from the detector's sample to the oscillator
    (the oscillator's own integration included)."""

    def __init__(self, bandwidth_hz=3e6, delay_cycles=2, integral_ratio=64, reference_hz=REFERENCE_HZ):
        self.delay, self.ratio, self.reference_hz = delay_cycles, integral_ratio, reference_hz
        low, high = 1e-4, 2.0
        for _ in range(60):
            self.gain = math.sqrt(low * high)
            if abs(self.closed(np.array([bandwidth_hz]))[0]) > 1 / math.sqrt(2):
                high = self.gain
            else:
                low = self.gain
        self.bandwidth_hz = bandwidth_hz

    def open(self, offsets):
        z = np.exp(2j * np.pi * np.asarray(offsets, float) / self.reference_hz)
        integrator = 1 / (1 - 1 / z)
        return self.gain * (1 + integrator / self.ratio) * integrator * z ** (1 - self.delay)

    def closed(self, offsets):
        g = self.open(offsets)
        return g / (1 + g)

    def __call__(self, offsets):
        """Transfers to the output time error from the oscillator and from the detector's input."""
        g = self.open(offsets)
        return 1 / (1 + g), g / (1 + g)


def output_noise(sources, offsets, carrier_hz, transfer=None):
    """Output phase noise by source (linear, 1/Hz) through the loop's transfer, and the rms timing error at
    the detector's input (s). The detector's quantisation, (pi/2 - 1) sigma**2 of white timing noise at its
    input for the linearised sign, is a source of its own, solved for with sigma."""
    transfer = transfer or LinearisedLoop(reference_hz=sources.reference_hz)
    offsets = np.asarray(offsets, float)
    nyquist = sources.reference_hz / 2
    grid = np.geomspace(1e2, 20 * sources.reference_hz, 4000)
    oscillator, detector = transfer(grid)
    oscillator_sources = [f for f, where in sources.sources().values() if where == "oscillator"]
    ring = sum(f(grid, carrier_hz) for f in oscillator_sources) * abs(oscillator) ** 2
    inside = grid <= nyquist
    own = sources.detector(grid, carrier_hz) * abs(1 - detector) ** 2 * inside
    scale = 2 / (2 * np.pi * carrier_hz) ** 2

    def area(values):
        return float(np.trapezoid(values, grid))

    base = scale * (area(ring) + area(own)) + 0.0
    share = area(abs(detector) ** 2 * inside) * 2 / sources.reference_hz
    factor = (math.pi / 2 - 1) * share
    if factor >= 1:
        raise NoiseError("the linearised loop does not converge on its own quantisation")
    sigma = math.sqrt(base / (1 - factor))

    oscillator, detector = transfer(offsets)
    result = {}
    for name, (function, where) in sources.sources().items():
        gain = oscillator if where == "oscillator" else detector
        result[name] = function(offsets, carrier_hz) * abs(gain) ** 2
    quantisation = (2 * np.pi * carrier_hz) ** 2 * (math.pi / 2 - 1) * sigma ** 2 / sources.reference_hz
    result["detector quantisation"] = quantisation * abs(detector) ** 2
    return result, sigma


# detector

DETECTOR_CELL = "bbpd"
DETECTOR_SAMPLES = 8


def _stages(devices, supply):
    """Logic stages by output net: the MOS devices whose drains drive it, and the nets on their gates and on
    the gates of the nMOS stacked under them (a nand's lower input)."""
    mos = [d for d in devices if "mos" in d.model]
    stages = {}
    for output in {d.nodes[0] for d in mos} - {supply, "0"}:
        drivers = [d for d in mos if d.nodes[0] == output]
        if not any("pmos" in d.model for d in drivers) or not any("nmos" in d.model for d in drivers):
            continue
        stacked = [d for d in mos if "nmos" in d.model and d.nodes[0] in
                   {e.nodes[2] for e in drivers if "nmos" in e.model} - {"0"}]
        inputs = {d.nodes[1] for d in drivers + stacked} - {supply, "0"}
        stages[output] = (inputs, drivers)
    return stages


def _path(stages, start, targets, depth=8):
    """Outputs of the stages on every chain from start to a target net."""
    on_path = []

    def walk(net, chain):
        if len(chain) > depth:
            return
        if net in targets and chain:
            on_path.extend(o for o in chain if o not in on_path)
        for output, (inputs, _) in stages.items():
            if net in inputs and output not in chain:
                walk(output, chain + [output])

    walk(start, [])
    return on_path


def find_detector(devices):
    """The sense amplifier's input pair and clock, and the logic stages from the fb and ref pins to them."""
    nmos = [d for d in devices if "nmos" in d.model]
    for tail in nmos:
        pair = [d for d in nmos if d.nodes[2] == tail.nodes[0] and d is not tail]
        if tail.nodes[2] == "0" and len(pair) == 2 and pair[0].nodes[1] != pair[1].nodes[1] \
                and pair[0].nodes[0] != pair[1].nodes[0]:
            break
    else:
        raise NoiseError("no sense amplifier input pair in the detector")
    clock = tail.nodes[1]
    stages = _stages(devices, "vdd")
    data = _path(stages, "fb", {pair[0].nodes[1], pair[1].nodes[1]})
    reference = _path(stages, "ref", {clock})
    if not data or not reference:
        raise NoiseError("no chain of logic stages from fb and ref to the sense amplifier")
    return pair, clock, data, reference, stages


def detector_noise(setting):
    """Input-referred rms timing noise of the detector at one decision, at its threshold.

    The sense amplifier's input pair integrates its drain noise against its gm from the clock's mid-rail
    crossing until its drains have fallen to mid-rail, and the input-referred voltage over the slope of the
    pair's differential input where it crosses zero gives time. Each logic stage from fb and ref to the pair
    and its clock adds the noise current of the devices that drive its output, integrated over its 20 to 80 %
    transition, over the current that slews it. Noise densities come from .noise on copies of the devices
    frozen at those instants."""
    devices = flatten(setting.subckts, DETECTOR_CELL, ["vdd", "ref", "fb", "early"], "xd")
    pair, clock, data, reference, stages = find_detector(devices)
    half = setting.vdd / 2

    def decision_run(name, lead):
        """Both pins from kit buf_4 drivers and 15 fF, as in the top, with fb's edge lead ahead of ref's."""
        edge, at, stop = 20e-12, 0.4e-9, 1.0e-9
        body = [
            f"* noise detector decision, corner {setting.corner}",
            f".include {setting.header}", f".include {setting.netlist}", f".include {setting.stdcells}",
            "vdd vdd 0 {vdd}", "vsrc src 0 {vdd}",
            f"vrefin refin 0 pwl(0 0 {at - edge / 2:.4e} 0 {at + edge / 2:.4e} {{vdd}})",
            f"vfbin fbin 0 pwl(0 0 {at - lead - edge / 2:.4e} 0 {at - lead + edge / 2:.4e} {{vdd}})",
            "xrefbuf ref refin src 0 sg13g2_buf_4", "xfbbuf fb fbin src 0 sg13g2_buf_4",
            "cref ref 0 15f", "cfb fb 0 15f",
            "xd vdd ref fb early bbpd", "xearly early_load early src 0 sg13g2_buf_1",
            ".options method=trap", ".save all", f".tran 0.2p {stop:.4e} 0 1p", ".end", ""]
        setting.simulate(name, "\n".join(body))
        waves = read_raw(setting.folder / f"{name}.raw")
        times, _ = zero_crossings(waves.time, waves[f"v({clock})"] - half)
        if times.size == 0:
            raise NoiseError(f"detector: {clock} never crosses mid-rail")
        decision = float(times[np.argmin(abs(times - at))])
        difference = waves[f"v({pair[0].nodes[1]})"] - waves[f"v({pair[1].nodes[1]})"]
        times, _ = zero_crossings(waves.time, difference)
        if times.size == 0:
            raise NoiseError("detector: the pair's inputs never cross")
        return waves, decision, float(times[np.argmin(abs(times - decision))]), difference

    # the threshold: the second run moves fb so that the pair's inputs cross as the clock crosses mid-rail
    _, decision, crossing, _ = decision_run("noise_detector_first", 0.0)
    waves, decision, crossing, difference = decision_run("noise_detector", crossing - decision)
    time = waves.time

    def v(node):
        return waves[f"v({node})"]

    def crossing_near(node, near):
        times, _ = zero_crossings(time, v(node) - half)
        if times.size == 0:
            raise NoiseError(f"detector: {node} never crosses mid-rail")
        return float(times[np.argmin(abs(times - near))])

    drains = (v(pair[0].nodes[0]) + v(pair[1].nodes[0])) / 2
    after = np.flatnonzero((time > decision) & (drains < half))
    if after.size == 0:
        raise NoiseError("detector: the pair's drains never fall to mid-rail")
    window = np.linspace(decision, time[after[0]], DETECTOR_SAMPLES)
    slope = abs(float(np.interp(crossing + 1e-12, time, difference)
                      - np.interp(crossing - 1e-12, time, difference))) / 2e-12

    copies = [(f"xzp{i}k{k}", device, float(t)) for i, device in enumerate(pair) for k, t in enumerate(window)]
    transitions = {}
    for output in dict.fromkeys(data + reference):
        middle = crossing_near(output, decision)
        wave = v(output)
        t20 = crossing_near_level(time, wave, 0.2 * setting.vdd, middle)
        t80 = crossing_near_level(time, wave, 0.8 * setting.vdd, middle)
        transitions[output] = (middle, abs(t80 - t20))
        copies += [(f"xzi{len(transitions)}d{n}", device, middle)
                   for n, device in enumerate(stages[output][1])]

    lines, senses = ["vdel del 0 dc 0 ac 1"], []
    for label, device, t in copies:
        nodes = []
        for j, node in enumerate(device.nodes):
            level = setting.vdd if node == "vdd" else 0.0 if node == "0" else \
                float(np.interp(t, time, v(node)))
            if j == 0:
                lines += [f"vs{label[2:]} {label}_0 {label}_0b 0", f"vb{label[2:]} {label}_0b 0 {level:.6f}"]
                senses.append(f"vs{label[2:]}")
            elif j == 1:
                lines += [f"eg{label[2:]} {label}_1 {label}_1m del 0 1", f"vg{label[2:]} {label}_1m 0 {level:.6f}"]
            else:
                lines.append(f"vh{label[2:]}t{j} {label}_{j} 0 {level:.6f}")
            nodes.append(f"{label}_{j}")
        lines.append(f"{label} {' '.join(nodes)} {device.model} {device.params}")
    for i, sense in enumerate(senses):
        lines.append(f"hw{i} w{i} {'w%d' % (i + 1) if i + 1 < len(senses) else '0'} {sense} 1")
    control = [".control", "set num_threads=1", "op"]
    control += [f"echo \"current {s} 0 $&i({s})\"" for s in senses]
    control += ["alter vdel dc = 1e-3", "op"]
    control += [f"echo \"current {s} 1 $&i({s})\"" for s in senses]
    control += ["alter vdel dc = 0", "destroy all",
                f"noise v(w0) vdel dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1",
                "setplot noise1", "write noise_decision.raw", "echo \"decision done\"", ".endc"]
    text = "\n".join([f"* noise detector devices, corner {setting.corner}", f".include {setting.header}",
                      *lines, ".options noopiter itl1=500", *control, ".end", ""])
    log = setting.simulate("noise_decision", text, raw=False, finished="decision done")
    currents = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["current"] and len(words) == 4:
            currents.setdefault(words[1], [None, None])[int(words[2])] = float(words[3])
    if set(currents) != set(senses) or any(None in pair for pair in currents.values()):
        raise NoiseError("the decision run gave no currents for " + ", ".join(set(senses) - set(currents)))
    frequency, columns = read_noise_raw(setting.folder / "noise_decision.raw")
    totals, flicker = device_spectra(frequency, columns, lambda path: path.split(".")[1])
    white_at = _at(WHITE_AT)

    def white(label):
        if label not in totals:
            raise NoiseError(f"the decision run gave no noise for {label}")
        return totals[label][white_at] - sum(f[white_at] for f in flicker.get(label, {}).values())

    density = np.array([white(label) for label, _, _ in copies[:2 * DETECTOR_SAMPLES]]).reshape(2, -1).sum(0)
    gm = np.array([abs(currents[f"vs{label[2:]}"][1] - currents[f"vs{label[2:]}"][0]) / 1e-3
                   for label, _, _ in copies[:2 * DETECTOR_SAMPLES]]).reshape(2, -1).mean(0)
    charge = math.sqrt(0.5 * float(np.trapezoid(density, window)))
    signal = float(np.trapezoid(gm, window))
    if signal <= 0 or slope <= 0:
        raise NoiseError("detector: the input pair has no gain or its input no slope at the decision")
    parts = {"sense amplifier": charge / signal / slope}
    for index, (output, (middle, width)) in enumerate(transitions.items(), start=1):
        labels = [label for label, _, _ in copies if label.startswith(f"xzi{index}d")]
        slewing = abs(sum(currents[f"vs{label[2:]}"][0] for label in labels))
        noise = sum(white(label) for label in labels)
        if slewing <= 0:
            raise NoiseError(f"detector: no current slews {output}")
        parts[output.split(".")[-1]] = math.sqrt(noise * width / 2) / slewing
    return math.sqrt(sum(p ** 2 for p in parts.values())), parts


def crossing_near_level(time, wave, level, near):
    times, _ = zero_crossings(time, wave - level)
    if times.size == 0:
        raise NoiseError("a transition never reaches its 20 or 80 % level")
    return float(times[np.argmin(abs(times - near))])


# measurement

def measure(environment, folder, band, fine, kicks=KICKS_PER_RING):
    """Noise sources of the free-running ring at band and fine, and of the detector, at the corner that
    signoff's header sets. environment holds SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD
    and SIGNOFF_VCC (os.environ within a signoff bench), folder takes the decks and logs. Fewer kicks (an even
    count from 6) shorten the ISF run in proportion, at some cost in the ISF's fits."""
    return measure_setting(Setting(environment, folder, band, fine, kicks))


def measure_setting(setting):
    band, fine = setting.band, setting.fine
    period, fine_step = start_run(setting)
    if fine_step <= 0:
        raise NoiseError(f"the fine step is {fine_step:.3g}: a higher fine code must raise f")
    waves, kicks = isf_run(setting, period)
    isf, cycle, period = analyse_isf(setting, waves, kicks)
    copies, spectra, sensitivity = device_noise(setting, isf, cycle)
    white, flicker, mismatch = combine_devices(copies, spectra)
    bias_sensitivity, gate_noise = fed_gates(setting, spectra, sensitivity)
    if gate_noise:
        group = group_name("gate", setting.ring.roles["gate"][0].model)
        white[group], flicker[group] = gate_noise
    frequency, densities = bias_noise(setting, bias_sensitivity)
    white[BIAS_GROUP], flicker[BIAS_GROUP], pole = fit_white_flicker(frequency, densities["sum"])
    detector_rms, detector_parts = detector_noise(setting)

    carrier = 1 / period
    ring = {group: {"white": carrier ** 2 * white[group] / 2, "flicker": carrier ** 2 * flicker[group] / 2}
            for group in white}
    ring[BIAS_GROUP]["pole_hz"] = pole
    detail = {
        "kicks": {kind: {"phase": p.tolist(), "isf_s_per_c": v.tolist(), "spread_s": s.tolist()}
                  for kind, (p, v, s) in isf.points.items()},
        "isf_coefficients": {kind: np.asarray(c).tolist() for kind, c in isf.coefficients.items()},
        "node_offsets": {node: list(value) for node, value in isf.offsets.items()},
        "gate_sensitivity_per_v": bias_sensitivity,
        "fed_gate_sensitivity_per_v": sensitivity.get(FED_GATE),
        "bias_density": {"frequency_hz": frequency.tolist(),
                         **{net: values.tolist() for net, values in densities.items()}},
        "hbt_flicker_sign_mismatch": mismatch,
        "detector_parts_s": detector_parts,
        "devices_per_group": {group_name(c.role, c.device.model): c.count for c in copies},
    }
    return NoiseSources(
        corner=setting.corner, band=band, fine=fine, carrier_hz=carrier, ring=ring,
        detector_rms_s=detector_rms, fine_step=fine_step,
        isf={kind: {"rms_s_per_c": isf.rms(kind), "mean_s_per_c": isf.mean(kind)} for kind in isf.coefficients},
        detail=detail, cpu_s=dict(setting.cpu))


def sensitivity_check(setting, sensitivity, step_a=2e-6, at=1.5e-9, stop=9e-9):
    """A twin and one copy for each gate net, which takes a step of current out of that net. The measured
    fractional frequency change of each copy against the sensitivities times the nets' measured moves."""
    labels = {net: f"s{index}" for index, net in enumerate(sensitivity)}
    body = setting.instance("q")
    for net, label in labels.items():
        body += setting.instance(label)
        body.append(f"istep{label} {_rename(net, label)} 0 {_pwl([(0, 0), (at, 0), (at + 0.1e-9, step_a)])}")
    body += _start(setting, ["q", *labels.values()])
    saved = [n for label in ["q", *labels.values()] for pair in _differentials(setting, label) for n in pair]
    saved += [_rename(net, label) for label in ["q", *labels.values()] for net in sensitivity]
    body += [".save " + " ".join(f"v({n})" for n in saved), ".options method=trap klu",
             f".tran 0.5p {stop:.4e} 0 3.2p"]
    setting.simulate("noise_sensitivity", setting.deck("sensitivity check", body))
    waves = read_raw(setting.folder / "noise_sensitivity.raw")
    quiet = [waves[f"v({a})"] - waves[f"v({b})"] for a, b in _differentials(setting, "q")]
    late = waves.time > at + 3.5e-9
    result = {}
    for net, label in labels.items():
        stepped = [waves[f"v({a})"] - waves[f"v({b})"] for a, b in _differentials(setting, label)]
        times, shifts = time_shift(waves.time, quiet, stepped)
        keep = times > at + 3.5e-9
        measured = float(np.polyfit(times[keep], shifts[keep], 1)[0])
        predicted = sum(gain * float(np.mean((waves[f"v({_rename(other, label)})"]
                                              - waves[f"v({_rename(other, 'q')})"])[late]))
                        for other, gain in sensitivity.items())
        result[net] = (measured, predicted)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise sources of the ring and the detector at one corner")
    parser.add_argument("--band", type=int, default=63)
    parser.add_argument("--fine", type=int, default=4095)
    parser.add_argument("--json", help="a further copy of noise_sources.json, which the run folder always takes")
    parser.add_argument("--steps-per-period", type=int, help="the ISF run's time step, for convergence checks")
    parser.add_argument("--charge-scale", type=float, help="scales every kick, for linearity checks")
    parser.add_argument("--phases", type=int, help="bias points along the cycle, for convergence checks")
    parser.add_argument("--kicks", type=int, help="kicks in each kicked copy, for convergence checks")
    parser.add_argument("--kick-start-ns", type=float, help="time of the first kick, which moves every kick's phase")
    parser.add_argument("--check-sensitivity", action="store_true",
                        help="after the measurement, step a current into each gate net and compare")
    arguments = parser.parse_args(argv)
    global STEPS_PER_PERIOD, KICK_CHARGE, PHASES, START_S
    STEPS_PER_PERIOD = arguments.steps_per_period or STEPS_PER_PERIOD
    START_S = arguments.kick_start_ns * 1e-9 if arguments.kick_start_ns else START_S
    KICK_CHARGE = {kind: charge * (arguments.charge_scale or 1) for kind, charge in KICK_CHARGE.items()}
    PHASES = arguments.phases or PHASES

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    setting = Setting(os.environ, folder, arguments.band, arguments.fine, arguments.kicks or KICKS_PER_RING)
    sources = measure_setting(setting)
    command = " ".join(argv if argv is not None else sys.argv[1:])
    sources.detail["generated_by"] = f"python3 -m whetgear.noise {command}, corner {sources.corner}, schematic"
    (folder / "noise_sources.json").write_text(sources.to_json() + "\n")
    if arguments.json:
        Path(arguments.json).write_text(sources.to_json() + "\n")
    offsets = np.geomspace(BAND[0], BAND[1], 400)
    output, sigma = output_noise(sources, offsets, TARGET_HZ)
    figures = {
        "carrier_ghz": sources.carrier_hz / 1e9,
        "ring_pn_1mhz_dbc": float(dbc(sources.ring_total(1e6))),
        "ring_devices_pn_1mhz_dbc": float(dbc(sources.devices_white(1e6) + sources.devices_flicker(1e6))),
        "rj_linearised_ps": rms_jitter(offsets, sum(output.values()), TARGET_HZ) * 1e12,
        "detector_input_rms_ps": sigma * 1e12,
        "detector_rms_ps": sources.detector_rms_s * 1e12,
        "fine_step_ppm": sources.fine_step * 1e6,
        "cpu_s": sum(sources.cpu_s.values()),
    }
    for group in sources.ring:
        figures[f"pn_1mhz_{group.replace(' ', '_')}_dbc"] = float(dbc(sources.ring_white(1e6, group=group)
                                                                      + sources.ring_flicker(1e6, group=group)))
    if arguments.check_sensitivity:
        for net, (measured, predicted) in sensitivity_check(setting, sources.detail["gate_sensitivity_per_v"]).items():
            name = net.split(".")[-1]
            figures[f"check_{name}_measured_ppm"] = -measured * 1e6
            figures[f"check_{name}_predicted_ppm"] = -predicted * 1e6
        figures["check_cpu_s"] = setting.cpu["noise_sensitivity"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
