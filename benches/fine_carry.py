#!/usr/bin/env python3
"""Weight of every fine DAC segment and lower bit, and the summed capacitance step at every carry they make."""
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from whetgear.codes import FINE_GROUPS, LINES, line_levels  # noqa: E402
from whetgear.netlist import fold_environment  # noqa: E402

BANDS = (0, 63)
NODES = [f"c{stage}{side}" for stage in range(1, 5) for side in "pn"]
TOP_CODE = 4095
LOWER_BITS = 7
SEGMENT = 1 << LOWER_BITS
SHORT_F = 1e-6
# noopiter keeps the first Newton pass off the bias npn's self-heating node, which it can drive to NaN. Each
# later code starts from the last solution, which halves the time of a band
OPTIONS = ".options rshunt=1e9 noopiter"

# vbic's self-heating limiter prints this while a Newton search is still under way.
# it is let through because every number read afterwards must be finite.
THERMAL_NOTE = "The temperature limiting function received NaN."


class CarryError(RuntimeError):
    pass


def die(message):
    print(f"fine_carry: {message}", file=sys.stderr)
    sys.exit(1)


def codes():
    """The first code of every segment count, each lower bit alone, the last code of every segment count, and the
    code below each lower bit's carry."""
    upper = [SEGMENT * segment for segment in range(TOP_CODE // SEGMENT + 1)]
    lower = [1 << bit for bit in range(LOWER_BITS)]
    below = [(1 << bit) - 1 for bit in range(1, LOWER_BITS)]
    return upper + lower + [code + SEGMENT - 1 for code in upper] + below


def fine_lines():
    return [(group, bit) for group, bit in LINES if group in FINE_GROUPS]


def levels(code, vdd):
    """The fine lines at a code, in the order of fine_lines()."""
    lines = line_levels(0, code)
    return [lines[line] * vdd for line in fine_lines()]


def analysis_ghz(band, speed):
    """Mid-range f of the band; a unit's weight moves by about 1 % over the whole band, so an estimate serves."""
    return speed * math.sqrt(osc.typical_ghz(band, False) * osc.typical_ghz(band, True))


def deck(header, netlist, band, run_codes, vdd, frequency):
    lines = [f"* fine dac capacitance at band {band}", f'.include "{header}"', f'.include "{netlist}"',
             '.include "bench_cells.spice"']
    lines += osc.ring_lines(vdd, band, 0)
    lines += [f"c{net} {net} 0 {load:g}" for net, load in osc.TAP_LOADS.items()]
    # a collector port is a 50 ohm source behind 1 uF, so the operating point is untouched
    for number, node in enumerate(NODES, 1):
        lines += [f"vport{node} port{node} 0 dc 0 portnum {number} z0 50",
                  f"cport{node} port{node} xring_core.{node} {SHORT_F}"]
    lines += [OPTIONS, ".control", "set num_threads=1", "set numdgt=15"]
    table = [levels(code, vdd) for code in run_codes]
    for position, (group, bit) in enumerate(fine_lines()):
        lines.append(f"compose level_{group}{bit} values " + " ".join(f"{row[position]:g}" for row in table))
    lines += ["let index = 0", f"while index < {len(run_codes)}"]
    lines += [f"  alter v{group}_in{bit} dc = level_{group}{bit}[index]" for group, bit in fine_lines()]
    lines += [f"  sp lin 1 {frequency:.6e} {frequency:.6e}",
              '  echo "code $&index"',
              "  print frequency " + " ".join(f"y_{number}_{number}" for number in range(1, 9)),
              "  destroy all",
              "  let index = index + 1",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    deck_path = Path(folder).resolve() / f"{name}.sp"
    log = deck_path.with_suffix(".log")
    deck_path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=deck_path.parent)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(r"(?i)^\s*error\b|fatal|solution failed|op failed|timestep too small|aborted|singular|"
                        r"no such vector|not found|\bnan\b|\binf\b", line)
           and not line.startswith(THERMAL_NOTE)]
    if done.returncode != 0 or bad:
        raise CarryError(f"{name}: ngspice failed: {(bad or ['exit code %d' % done.returncode])[0].strip()}; see {log}")
    return done.stdout, log


def parse(stdout, count, log):
    """The eight node capacitances and the analysis frequency at each code, in the order run."""
    found = {}
    current = None
    for line in stdout.split("\n"):
        line = line.strip()
        if not re.match(r"(code |y_|frequency )", line):
            continue
        code = re.fullmatch(r"code (\d+)", line)
        admittance = re.fullmatch(r"(y_(\d)_\2|frequency) = (\S+),(\S+)", line)
        try:
            if code:
                current = int(code[1])
                if current in found:
                    raise CarryError(f"code index {current} printed twice; see {log}")
                found[current] = {}
            elif admittance and current is not None:
                value = complex(float(admittance[3]), float(admittance[4]))
                if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                    raise ValueError
                found[current][admittance[1]] = value
            else:
                raise ValueError
        except ValueError:
            raise CarryError(f"unread line '{line}'; see {log}") from None
    names = [f"y_{number}_{number}" for number in range(1, 9)]
    rows = []
    for index in range(count):
        values = found.get(index, {})
        if "frequency" not in values or not all(name in values for name in names):
            raise CarryError(f"code index {index} has no admittance; see {log}")
        frequency = values["frequency"].real
        rows.append((frequency, [values[name].imag / (2 * math.pi * frequency) for name in names]))
    if len(found) != count:
        raise CarryError(f"{len(found)} codes printed, {count} expected; see {log}")
    return rows


def weights(capacitance):
    """Segment and lower-bit weights, the fall at every segment boundary and at every lower-bit carry, and the
    largest departure from additivity, from the summed capacitance at each code of codes().

    Every carry is read directly, from the code below it to the code that makes it. A drawn cell's switch node
    couples to its neighbours', so the weights of cells alone do not add up exactly to a code's capacitance,
    and the departure is reported only."""
    count = TOP_CODE // SEGMENT + 1
    if len(capacitance) != len(codes()):
        raise CarryError(f"{len(capacitance)} codes read, {len(codes())} expected")
    first = capacitance[:count]
    lower = capacitance[count:count + LOWER_BITS]
    last = capacitance[count + LOWER_BITS:2 * count + LOWER_BITS]
    below = capacitance[2 * count + LOWER_BITS:]
    segments = [first[index] - first[index + 1] for index in range(count - 1)]
    bits = [capacitance[0] - value for value in lower]
    boundaries = [last[index] - first[index + 1] for index in range(count - 1)]
    bit_falls = [bits[0]] + [before - after for before, after in zip(below, lower[1:])]
    error = max(abs(value - (start - sum(bits))) for start, value in zip(first, last))
    return segments, bits, boundaries, error, bit_falls


def carry_falls(boundaries, bit_falls):
    """The fall of summed capacitance at each carry: (name, fall), the segment boundaries first."""
    return [(f"segment {index}", fall) for index, fall in enumerate(boundaries)] + \
        [(f"bit {bit}", fall) for bit, fall in enumerate(bit_falls)]


def main():
    fold_environment()
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        die("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    try:
        vdd = osc.param(header, "vdd")
        speed = osc.corner_speed(header)
        osc.kit_cells(folder, ["sg13g2_buf_1"], netlist)
        run_codes = codes()
        table, falls, spans, errors, margins = [], [], [], [], []
        for band in BANDS:
            frequency = analysis_ghz(band, speed) * 1e9
            stdout, log = run_deck(folder, f"carries_b{band}", deck(header, netlist, band, run_codes, vdd, frequency))
            capacitance = [sum(nodes) for _, nodes in parse(stdout, len(run_codes), log)]
            segments, bits, boundaries, error, bit_falls = weights(capacitance)
            errors.append(error)
            spans.append(capacitance[run_codes.index(0)] - capacitance[run_codes.index(TOP_CODE)])
            lsb = spans[-1] / TOP_CODE
            for name, fall in carry_falls(boundaries, bit_falls):
                falls.append(fall)
                if name.startswith("segment"):
                    margins.append(fall / lsb)
                table.append([band, name, f"{frequency:.6e}", f"{fall * 1e18:.3f}", f"{fall / lsb:.3f}"])
            for name, weight in [(f"segment {index}", value) for index, value in enumerate(segments)] + \
                    [(f"bit {index}", value) for index, value in enumerate(bits)]:
                table.append([band, f"weight of {name}", f"{frequency:.6e}", f"{weight * 1e18:.3f}", f"{weight / lsb:.3f}"])
    except (CarryError, osc.BenchError) as error:
        die(str(error))

    with open(Path(folder, "fine_carry.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "carry", "f_ac_hz", "fall_af", "fall_lsb"])
        writer.writerows(table)
    print(f"fine_reversals = {sum(fall <= 0 for fall in falls)}")
    print(f"fine_c_step_min_af = {min(falls) * 1e18:.4g}")
    print(f"fine_c_step_max_af = {max(falls) * 1e18:.4g}")
    print(f"fine_c_span_ff = {min(spans) * 1e15:.4g}")
    print(f"fine_segment_margin_min_lsb = {min(margins):.4g}")
    print(f"fine_segment_margin_max_lsb = {max(margins):.4g}")
    print(f"fine_additivity_error_af = {max(errors) * 1e18:.4g}")


if __name__ == "__main__":
    main()
