#!/usr/bin/env python3
"""Oscillator bench: band coverage, overlap, code signs and the divider chain at the ring's extremes."""
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whetgear import codes, convergence, measure  # noqa: E402
from whetgear.netlist import fold_environment  # noqa: E402

TOP = ROOT / "spice/whetgear.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# neighbours at both ends and the first step of each tail DAC segment, where the step in units doubles and the
# step in current is largest (8 of 156 units from band 48); bands 0 and 63 come from the anchors
SWEEP_BANDS = (1, 16, 17, 32, 33, 48, 49, 62)
ANCHOR_BANDS = (0, 63)
TOP_CODE = 4095
STEPS_PER_CYCLE = 50
# the sweep reads ratios of f, which it scales to the anchors, so it takes fewer steps
SWEEP_STEPS_PER_CYCLE = 40
# a 20 ps current pulse into t1p starts the ring from its balanced operating point within half a nanosecond
KICK = "ikick 0 t1p pulse(0 100u 10p 5p 5p 20p 1)"
START = 0.5e-9
SWEEP_CYCLES = 2
FINE_SETTLE = 0.6e-9
HOLD = 12e-9
HOLD_WINDOW = 4e-9
AFTER_CYCLES = 2
FB_FIRST = 1e-9
# decks run side by side, one ngspice thread each; WHETGEAR_JOBS lowers the count on a shared machine
WORKERS = min(3, int(os.environ.get("WHETGEAR_JOBS", "3")))
HYSTERESIS = 0.05



# where a bench leaves out the taps' next stages, it loads each tap with their input capacitance, measured at typ
# (cml_div2 21.6 fF and outbuf 14.4 fF, each with its 10 fF of line) and the 5 fF of the top's line
TAP_LOADS = {"t1p": 27e-15, "t1n": 27e-15, "t2p": 19e-15, "t2n": 19e-15}


class BenchError(RuntimeError):
    pass


def die(message):
    print(f"osc: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        die("missing " + ", ".join(missing))
    return [os.environ[name] for name in names]


def param(header, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise BenchError(f"the header sets no {name}")
    return float(match[1])


# netlist pieces shared with the other ring benches

def top_instances(names=("xbias", "xring_dac", "xring_core"), top=TOP):
    """The named instance lines of the top, continuations joined, so that a bench wires the cells as the top does."""
    text = re.sub(r"\n\+", " ", Path(top).read_text())
    body = re.search(r"(?ims)^\.subckt\s+whetgear\s.*?^\.ends", text)
    if not body:
        raise BenchError(f"{top}: no subckt whetgear")
    found = {}
    for line in body[0].split("\n"):
        words = line.split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = " ".join(words)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{top}: no instance {', '.join(missing)}")
    return [found[name] for name in names]


def top_body(supplies=None, top=TOP):
    """The lines inside the top, continuations joined, with the vcc of named instances renamed so that their
    currents read apart. The deck must include the top for the code drivers."""
    supplies = supplies or {}
    text = re.sub(r"\n\+", " ", Path(top).read_text())
    body = re.search(r"(?ims)^\.subckt\s+whetgear\s[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{top}: no subckt whetgear")
    lines = []
    for line in body[1].split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() in supplies:
            words = [supplies[words[0].lower()] if word == "vcc" else word for word in words]
        lines.append(" ".join(words))
    missing = [name for name in supplies if not any(line.lower().startswith(name + " ") for line in lines)]
    if missing:
        raise BenchError(f"{top}: no instance {', '.join(missing)}")
    return lines


def kit_cells(folder, names, netlist=None):
    """The kit's netlists of standard cells that a bench adds, leaving out any the netlist already defines."""
    text = STDCELLS.read_text()
    have = Path(netlist).read_text(errors="replace") if netlist else ""
    lines = []
    for name in names:
        if re.search(rf"(?im)^\.subckt\s+{name}\s", have):
            continue
        found = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", text)
        if not found:
            raise BenchError(f"no kit netlist for {name}")
        lines.append(found[0])
    path = Path(folder) / "bench_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def line_drivers(band, fine, vdd, ramp=None):
    """DC sources on every code line behind kit buffers, as the top drives them. With ramp = (t, new) the fine code
    changes at t."""
    levels = codes.line_levels(band, fine)
    after = codes.line_levels(band, ramp[1]) if ramp else levels
    lines = []
    for group, bit in codes.LINES:
        net, pin = f"{group}{bit}", f"{group}_in{bit}"
        source = f"{levels[group, bit] * vdd:g}"
        if after[group, bit] != levels[group, bit]:
            source = (f"pwl(0 {source} {ramp[0]:.4e} {source} {ramp[0] + 20e-12:.4e} "
                      f"{after[group, bit] * vdd:g})")
        lines += [f"v{pin} {pin} 0 {source}", f"xbuf{net} {net} {pin} vdd 0 sg13g2_buf_1"]
    return lines


def line_loads(top=TOP):
    """The top's wire loads on the segment and bit lines, which run from the drivers to the core."""
    fine = {f"{group}{bit}" for group, bit in codes.LINES if group in codes.FINE_GROUPS}
    return [line for line in top_body(top=top) if line.split()[0].lower().startswith("xw") and line.split()[1] in fine]


def ring_lines(vdd, band, fine, fine_ramp=None, supplies=True):
    """Bias, tail dac and core as in the top, biased from separate supply sources so that each one's current reads."""
    lines = []
    if supplies:
        lines += ["vccr vccr 0 {vcc}", "vccb vccb 0 {vcc}", "vdd vdd 0 {vdd}"]
    lines += ["ven en_in 0 {vdd}", "xenbuf en en_in vdd 0 sg13g2_buf_1"]
    lines += line_drivers(band, fine, vdd, fine_ramp) + line_loads()
    bias, dac, core = top_instances()
    lines += [re.sub(r"^(xbias) vcc ", r"\1 vccb ", bias), re.sub(r"^(xring_dac) vcc ", r"\1 vccr ", dac),
              re.sub(r"^(xring_core) vcc ", r"\1 vccr ", core)]
    return lines


# frequency estimates that size windows and time steps

SPEED = {"mos_ss": 0.88, "mos_tt": 1.0, "mos_ff": 1.12, "res_wcs": 0.92, "res_typ": 1.0, "res_bcs": 1.12}


def corner_speed(header):
    """A rough speed factor of the corner against typ, from the model sections that the header loads."""
    text = Path(header).read_text()
    factor = 1.0
    for kind in ("mos", "res"):
        found = set(re.findall(rf"\b({kind}_(?:ss|tt|ff|wcs|typ|bcs))(?:_mismatch)?\b", text))
        if len(found) != 1:
            raise BenchError(f"{header}: {len(found)} {kind} sections, one expected")
        factor *= SPEED[found.pop()]
    return factor


def typical_ghz(band, fine_high):
    """f at typ, fine 0 or fine 4095."""
    share = (band / 63) ** 1.25
    return 1.54 + 3.07 * share if fine_high else 1.23 + 2.83 * share


def floor_ghz(band, speed):
    return 0.88 * speed * typical_ghz(band, False)


def ceiling_ghz(band, speed):
    return 1.07 * speed * typical_ghz(band, True)


def step_for(band, speed):
    return min(1e-9 / (SWEEP_STEPS_PER_CYCLE * ceiling_ghz(band, speed)), convergence.LONGEST_STEP)


# decks

SUPPLIES = {"xbias": "vccb", "xring_dac": "vccr", "xring_core": "vccr"}


# past cml_div2_c2c and outbuf nothing loads the ring, so the sweep leaves out the cmos divider and the detector
SWEEP_DROPS = ("xdivp", "xdtap", "xbbpd")


def top_deck(title, header, netlist, band, fine, ramp, vdd, drops=()):
    """The top's cells at deck level, the ring and bias on supplies of their own, codes from DC sources into the
    top's own drivers, ratio code 0 (P = 4), ref held low through 50 ohm and the tree on the output."""
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', '.include "bench_cells.spice"',
             f'.include "{TOP}"',
             "vcc vcc 0 {vcc}", "vccr vccr 0 {vcc}", "vccb vccb 0 {vcc}", "vdd vdd 0 {vdd}", "ven en_in 0 {vdd}"]
    before, after = codes.line_levels(band, fine), codes.line_levels(band, ramp[1])
    for group, bit in codes.LINES:
        pin, level = f"{group}_in{bit}", before[group, bit] * vdd
        if group in codes.FINE_GROUPS:
            lines.append(f"v{pin} {pin} 0 pwl(0 {level:g} {ramp[0]:.4e} {level:g} {ramp[0] + 20e-12:.4e} "
                         f"{after[group, bit] * vdd:g})")
        else:
            lines.append(f"v{pin} {pin} 0 {level:g}")
    lines += [f"vratio{k} ratio_in{k} 0 0" for k in range(3)]
    lines += ["vref refs 0 0", "rref refs ref 50"]
    lines += [line for line in top_body(SUPPLIES) if line.split()[0].lower() not in drops]
    lines += ["rtreep clk_p treep 100", "rtreen clk_n treen 100", "ctreep treep 0 200f", "ctreen treen 0 200f"]
    # klu cuts a fifth of the time of these transients
    lines += [KICK, ".options method=trap klu", convergence.options_block(),
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    return lines


SAVED = "v(t1p) v(t1n) v(xring_core.c1n) v(vload) i(vccr) i(vccb)"


def sweep_start(band, speed):
    return START + 1 / (floor_ghz(band, speed) * 1e9)


def sweep_times(band, speed):
    """The fine code switches at the end of the first window; the run stops at the end of the second. A window
    of n + 1.2 cycles at the floor holds n whole cycles at any phase."""
    low = floor_ghz(band, speed) * 1e9
    switch = sweep_start(band, speed) + (SWEEP_CYCLES + 1.2) / low
    stop = switch + FINE_SETTLE + (SWEEP_CYCLES + 1.2) / low
    return switch, stop


def sweep_deck(header, netlist, bands, vdd, speed):
    """Each band from its own operating point: fine 0 for a few cycles, then fine 4095."""
    lines = top_deck("osc sweep, bands " + " ".join(map(str, bands)), header, netlist, 0, 0, (1e-9, TOP_CODE), vdd,
                     SWEEP_DROPS)
    replica = replica_load(netlist)
    saved = f"{SAVED} @{replica}[vds] @{replica}[vdss]"
    lines.append(f"save {saved}")
    for band in bands:
        switch, stop = sweep_times(band, speed)
        low, high = codes.line_levels(band, 0), codes.line_levels(band, TOP_CODE)
        for group, bit in codes.LINES:
            pin = f"{group}_in{bit}"
            if group in codes.FINE_GROUPS:
                lines.append(f"alter @v{pin}[pwl] = [ 0 {low[group, bit] * vdd:g} {switch:.4e} "
                             f"{low[group, bit] * vdd:g} {switch + 20e-12:.4e} {high[group, bit] * vdd:g} ]")
            else:
                lines.append(f"alter v{pin} dc = {low[group, bit] * vdd:g}")
        step = step_for(band, speed)
        tail = 0.3 / (floor_ghz(band, speed) * 1e9)
        lines += [f"tran {step:.3e} {stop + tail:.4e} 0 {step:.3e}", f"wrdata sweep_b{band}.txt {saved}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def anchor_hold(band, speed):
    # the first fb edge comes within 16 ring cycles at ratio code 0, and one whole fb period after it must fit
    return max(HOLD, START + 2.05 * 16 / (speed * typical_ghz(band, False) * 1e9))


def after_window(band, speed):
    return (AFTER_CYCLES + 1.2) / (floor_ghz(band, speed) * 1e9)


def replica_load(netlist):
    """The PSP instance of the bias cell's replica load, the hv pMOS whose gate is vload."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    body = re.search(r"(?ims)^\.subckt\s+bias\s.*?^\.ends", text)
    if not body:
        raise BenchError(f"{netlist}: no subckt bias")
    found = [words[0].lower() for words in (line.split() for line in body[0].split("\n"))
             if len(words) > 5 and words[5].lower() == "sg13_hv_pmos" and words[2].lower() == "vload"]
    if len(found) != 1:
        raise BenchError(f"{netlist}: {len(found)} hv pMOS with the gate on vload in bias, one expected")
    return f"n.xbias.{found[0]}.nsg13_hv_pmos"


def anchor_deck(header, netlist, band, fine, vdd, speed, probes=SAVED):
    """The codes held until vbn has recovered from the ring's start, then the other end of the fine range."""
    other = 0 if fine == TOP_CODE else TOP_CODE
    hold = anchor_hold(band, speed)
    stop = hold + FINE_SETTLE + after_window(band, speed) + 0.3 / (floor_ghz(band, speed) * 1e9)
    lines = top_deck(f"osc anchor, band {band}, fine {fine} then {other}", header, netlist, band, fine,
                     (hold, other), vdd)
    # the step follows the faster end of the fine range in both anchors
    step = min(1e-9 / (STEPS_PER_CYCLE * 1.07 * speed * typical_ghz(band, True)), convergence.LONGEST_STEP)
    # the replica's drain voltage and the PSP saturation voltage tell whether its load is in triode
    replica = replica_load(netlist)
    saved = f"{probes} v(fb) @{replica}[vds] @{replica}[vdss]"
    lines += [f"save {saved}", f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", f"wrdata anchor_b{band}.txt {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", hold


# 1 Gohm on every node gets the operating point of the whole top at the first try at every corner, where the
# shared order's first options failed on the anchors at fast
FIRST_OPTIONS = "gshunt=1e-12 rshunt=1e9 noopiter"
OPTION_ORDER = (FIRST_OPTIONS,) + tuple(options for options in convergence.OPTIONS if options != FIRST_OPTIONS)


def option_variants(text):
    """The deck with each set of operating-point options in turn."""
    pattern = re.compile(rf"^{re.escape(convergence.OPTIONS_MARK)}\n\.options .*$", re.M)
    if not pattern.search(text):
        raise BenchError("the deck has no operating point options line")
    for options in OPTION_ORDER:
        yield options, pattern.sub(lambda _: convergence.options_block(options), text, count=1)


def simulate(folder, name, text, bench="osc"):
    """Runs a deck, and again with the next operating-point options if the first ones fail."""
    deck = Path(folder) / f"{name}.sp"
    log = deck.with_suffix(".log")
    attempts = 0
    seconds = 0.0
    for options, variant in option_variants(text):
        attempts += 1
        deck.write_text(variant)
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds += usage.ru_utime + usage.ru_stime
        output = log.read_text(errors="replace")
        if not convergence.failed_to_converge(output):
            break
        print(f"{bench}: {name}: no operating point or a stuck transient with {options}", file=sys.stderr)
    bad = [line for line in output.split("\n")
           if re.search(r"(?i)^\s*error\b|solution failed|op failed|timestep too small|aborted", line)]
    if process.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed: {(bad or ['exit code %d' % process.returncode])[0].strip()}; see {log}")
    print(f"{bench}: {name}: {seconds:.0f} s of cpu" + (f", converged on attempt {attempts}" if attempts > 1 else ""),
          file=sys.stderr)
    return attempts


# measurement

def ring_edges(waves, plus, minus):
    return measure.crossings(waves.time, waves[plus] - waves[minus], 0.0, "rise", hysteresis=HYSTERESIS)


def window_frequency(edges, start, stop, cycles):
    """f of the whole cycles in [start, stop]; fewer than `cycles` of them is an error."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < cycles + 1:
        raise BenchError(f"{inside.size - 1 if inside.size else 0} cycles between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns, {cycles} needed")
    return measure.frequency(inside)


def replica_levels(waves, window, where):
    """Mean drain and saturation voltages of the replica load over a window."""
    found = {suffix: [name for name in waves.names if name.lower().endswith(f"[{suffix}]")] for suffix in ("vds", "vdss")}
    if any(len(names) != 1 for names in found.values()):
        raise BenchError(f"{where}: no replica drain and saturation voltages")
    return tuple(float(waves[names[0]][window].mean()) for names in found.values())


def triode_from(rows):
    """The lowest band from which the replica load is in triode at every higher band read."""
    lowest = None
    for row in sorted(rows, key=lambda row: row["band"], reverse=True):
        if row["replica_vds"] >= row["replica_vdss"]:
            break
        lowest = row["band"]
    if lowest is None:
        raise BenchError("the replica load is not in triode at the top band")
    return lowest


def read_sweep(folder, band, vcc, speed):
    waves = measure.read_wrdata(Path(folder) / f"sweep_b{band}.txt")
    switch, stop = sweep_times(band, speed)
    edges = ring_edges(waves, "v(t1p)", "v(t1n)")
    start = sweep_start(band, speed)
    low = window_frequency(edges, start, switch, SWEEP_CYCLES)
    high = window_frequency(edges, switch + FINE_SETTLE, stop, SWEEP_CYCLES)
    span = (waves.time >= start) & (waves.time <= switch)
    collector = waves["v(xring_core.c1n)"][span]
    vds, vdss = replica_levels(waves, span, f"sweep_b{band}.txt")
    return dict(band=band, low=low, high=high, swing=float(collector.max() - collector.min()),
                replica_vds=vds, replica_vdss=vdss,
                tap_high=float(waves["v(t1p)"][span].max()), tap_low=float(waves["v(t1p)"][span].min()),
                vload=float(waves["v(vload)"][span].mean()),
                ring_mw=measure.average_power(waves.time, vcc + 0 * waves.time, waves["i(vccr)"], start, switch) * 1e3,
                bias_mw=measure.average_power(waves.time, vcc + 0 * waves.time, waves["i(vccb)"], start, switch) * 1e3)


def read_anchor(folder, band, hold, vdd, speed):
    """f in the early window that the sweep reads, f settled at the end of the hold, f after the fine code has
    moved to the other end, and the ring cycles in the last whole fb period of the hold."""
    waves = measure.read_wrdata(Path(folder) / f"anchor_b{band}.txt")
    edges = ring_edges(waves, "v(t1p)", "v(t1n)")
    early = window_frequency(edges, sweep_start(band, speed), sweep_times(band, speed)[0], SWEEP_CYCLES)
    held = window_frequency(edges, hold - HOLD_WINDOW, hold, 3)
    after = window_frequency(edges, hold + FINE_SETTLE, hold + FINE_SETTLE + after_window(band, speed), AFTER_CYCLES)
    fb = measure.crossings(waves.time, waves["v(fb)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    window = (waves.time >= hold - HOLD_WINDOW) & (waves.time <= hold)
    vds, vdss = replica_levels(waves, window, f"anchor_b{band}.txt")
    return dict(early=early, held=held, after=after, count=divider_count(edges, fb[(fb >= FB_FIRST) & (fb <= hold)]),
                vload=float(waves["v(vload)"][window].mean()), replica_vds=vds, replica_vdss=vdss)


def settled(sweep, anchors):
    """Sweep readings scaled to settled ones. vbn recovers from the ring's start for some 15 ns, so the early
    windows read high by an amount that grows with the tail current; the scale is the settled over the early f of
    the anchors, taken linearly in band between them. The anchors' own ends are their settled readings."""
    (low_band, low), (high_band, high) = sorted(anchors.items())
    ratio = {band: anchor["held"] / anchor["early"] for band, anchor in anchors.items()}
    rows = {}
    for band, row in sweep.items():
        share = (band - low_band) / (high_band - low_band)
        scale = ratio[low_band] * (1 - share) + ratio[high_band] * share
        rows[band] = dict(row, low=row["low"] * scale, high=row["high"] * scale)
    rows[low_band] = dict(band=low_band, low=low["held"], high=low["after"])
    rows[high_band] = dict(band=high_band, low=high["after"], high=high["held"])
    return rows


def divider_count(ring, fb):
    """Ring cycles in the last fb period; the chain counts right at ratio code 0 when that is 16."""
    if fb.size < 2:
        raise BenchError(f"{fb.size} fb edges in the hold, 2 needed")
    return int(((ring > fb[-2]) & (ring <= fb[-1])).sum())


# figures

def neighbour_figures(sweep):
    """Overlap, band steps and fine ranges over the swept bands; a pair counts only when both bands were run."""
    pairs = [(a, a + 1) for a in sorted(sweep) if a + 1 in sweep]
    if not pairs:
        raise BenchError("no neighbouring bands in the sweep")
    overlap = min((sweep[a]["high"] - sweep[b]["low"]) / (sweep[a]["high"] - sweep[a]["low"]) * 100 for a, b in pairs)
    steps = [sweep[b][end] / sweep[a][end] - 1 for a, b in pairs for end in ("low", "high")]
    ranges = [row["high"] / row["low"] - 1 for row in sweep.values()]
    return overlap, steps, ranges


def sign(values):
    if all(value > 0 for value in values):
        return 1
    if all(value < 0 for value in values):
        return -1
    return 0


def at_frequency(sweep, key, target_ghz):
    """A sweep quantity interpolated at the band whose mid-range f is target_ghz, with that band."""
    rows = sorted(sweep.values(), key=lambda row: row["band"])
    middle = [(row["low"] * row["high"]) ** 0.5 / 1e9 for row in rows]
    for (left, f_left), (right, f_right) in zip(zip(rows, middle), zip(rows[1:], middle[1:])):
        if f_left <= target_ghz <= f_right:
            share = (target_ghz - f_left) / (f_right - f_left)
            return left[key] + share * (right[key] - left[key]), left["band"] + share * (right["band"] - left["band"])
    raise BenchError(f"{target_ghz} GHz lies outside the swept range {middle[0]:.2f} to {middle[-1]:.2f} GHz")


def main():
    fold_environment()
    folder, header, netlist, corner = environment()
    try:
        vdd, vcc = param(header, "vdd"), param(header, "vcc")
        speed = corner_speed(header)
        kit_cells(folder, ["sg13g2_buf_1"], netlist)
        decks, holds = {}, {}
        for band, fine in zip(ANCHOR_BANDS, (0, TOP_CODE)):
            decks[f"anchor_b{band}"], holds[band] = anchor_deck(header, netlist, band, fine, vdd, speed)
        for index, bands in enumerate((SWEEP_BANDS[0::2], SWEEP_BANDS[1::2])):
            decks[f"sweep{index + 1}"] = sweep_deck(header, netlist, bands, vdd, speed)

        # longest first, three at once
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = {name: pool.submit(simulate, folder, name, text) for name, text in decks.items()}
            for job in jobs.values():
                job.result()
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

        anchors = {band: read_anchor(folder, band, holds[band], vdd, speed) for band in ANCHOR_BANDS}
        raw = {band: read_sweep(folder, band, vcc, speed) for band in SWEEP_BANDS}
        sweep = settled(raw, anchors)
        overlap, steps, ranges = neighbour_figures(sweep)
        power, band_3g2 = at_frequency(raw, "ring_mw", 3.2)
        bias_power = at_frequency(raw, "bias_mw", 3.2)[0]
        swing = at_frequency(raw, "swing", 3.2)[0]
        tap_high = at_frequency(raw, "tap_high", 3.2)[0]
        tap_low = at_frequency(raw, "tap_low", 3.2)[0]
        levels = {**raw, **{band: dict(anchors[band], band=band) for band in ANCHOR_BANDS}}
        triode = triode_from(levels.values())
    except (BenchError, measure.MeasureError) as error:
        die(str(error))

    bottom, top = anchors[ANCHOR_BANDS[0]], anchors[ANCHOR_BANDS[1]]
    print(f"osc: ring cycles in the last fb period: {top['count']} at the top, {bottom['count']} at the bottom",
          file=sys.stderr)
    figures = dict(
        f_low_ghz=bottom["held"] / 1e9,
        f_high_ghz=top["held"] / 1e9,
        overlap_min_pct=overlap,
        divider_ok=int(top["count"] == 16 and bottom["count"] == 16),
        dfdband_sign=sign(steps),
        dfdfine_sign=sign([row["high"] - row["low"] for row in sweep.values()]),
        band_step_max_pct=max(abs(step) for step in steps) * 100,
        fine_range_min_pct=min(ranges) * 100,
        fine_range_max_pct=max(ranges) * 100,
        start_drift_top_pct=(top["early"] / top["held"] - 1) * 100,
        start_drift_bottom_pct=(bottom["early"] / bottom["held"] - 1) * 100,
        band_3g2=band_3g2,
        ring_power_3g2_mw=power,
        bias_power_3g2_mw=bias_power,
        swing_3g2_v=swing,
        tap_high_3g2_v=tap_high,
        tap_low_3g2_v=tap_low,
        vload_band1_v=raw[1]["vload"],
        vload_band62_v=raw[62]["vload"],
        vload_band0_v=bottom["vload"],
        vload_band63_v=top["vload"],
        replica_vds_band0_v=bottom["replica_vds"],
        replica_vdss_band0_v=bottom["replica_vdss"],
        replica_vds_band63_v=top["replica_vds"],
        replica_vdss_band63_v=top["replica_vdss"],
        replica_triode_from_band=triode,
        fine_step_min_ppm=min((1 + value) ** (1 / TOP_CODE) - 1 for value in ranges) * 1e6,
        fine_step_max_ppm=max((1 + value) ** (1 / TOP_CODE) - 1 for value in ranges) * 1e6,
        cpu_min=(cpu.ru_utime + cpu.ru_stime) / 60,
    )
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    table = Path(folder) / f"osc_{corner}.csv"
    table.write_text("band,f_fine0_ghz,f_fine4095_ghz,vload_v,replica_vds_v,replica_vdss_v\n" + "".join(
        f"{band},{sweep[band]['low'] / 1e9:.6f},{sweep[band]['high'] / 1e9:.6f},{levels[band]['vload']:.4f},"
        f"{levels[band]['replica_vds']:.4f},{levels[band]['replica_vdss']:.4f}\n" for band in sorted(sweep)))


if __name__ == "__main__":
    main()
