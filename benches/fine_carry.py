#!/usr/bin/env python3
"""Summed collector capacitance of the ring on both sides of every fine DAC carry."""
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BANDS = (0, 32, 63)
NODES = [f"c{stage}{side}" for stage in range(1, 5) for side in "pn"]
TOP_CODE = 4095
TRAN_STEP_PS = 4
TRAN_NS = 10.0
FIRST_RISE = 3
RISES = 5
TAP_LOAD_FF = 10
OPEN_F = 1e-21
SHORT_F = 1e-6

# vbic's self-heating limiter prints this while a Newton search is still under way.
# it is let through because every number read afterwards must be finite.
THERMAL_NOTE = "The temperature limiting function received NaN."


def die(message):
    print(f"fine_carry: {message}", file=sys.stderr)
    sys.exit(1)


def carries():
    pairs = []
    for bit in range(1, 12):
        for pair in ((2 ** bit - 1, 2 ** bit), (TOP_CODE - 2 ** bit, TOP_CODE + 1 - 2 ** bit)):
            if pair not in pairs:
                pairs.append(pair)
    return pairs


def kit_cells(folder, names):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = library.read_text()
    found = [re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", text) for name in names]
    if not all(found):
        die(f"no kit netlist for {names}")
    path = Path(folder) / "bench_cells.spice"
    path.write_text("\n".join(match[0] for match in found) + "\n")
    return path


def param(header, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        die(f"the header sets no {name}")
    return float(match[1])


def levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0 for bit in range(12)]


def deck(header, netlist, band, pairs, vdd):
    band_pins = " ".join(f"band{k}" for k in range(5, -1, -1))
    fine_pins = " ".join(f"fine{k}" for k in range(11, -1, -1))
    lines = [f"* fine dac capacitance at band {band}", f'.include "{header}"', f'.include "{netlist}"',
             '.include "bench_cells.spice"',
             "vccr vccr 0 {vcc}", "vccb vccb 0 {vcc}", "vdd vdd 0 {vdd}",
             "ven en_in 0 dc {vdd}", "xenbuf en en_in vdd 0 sg13g2_buf_1",
             f"xbias vccb vdd en {band_pins} vload vbn vbcml ibp_c2c bias_ok bias",
             f"xring vccr vdd {band_pins} {fine_pins} vload vbn t1p t1n t2p t2n ring",
             "xc2c ibp_c2c ibp_c2c vdd vdd sg13_lv_pmos w=4u l=0.5u"]
    lines += [f"c{net} {net} 0 {TAP_LOAD_FF}f" for net in ("t1p", "t1n", "t2p", "t2n")]
    for bit in range(6):
        level = vdd if (band >> bit) & 1 else 0
        lines += [f"vband{bit} band_in{bit} 0 dc {level}", f"xbandbuf{bit} band{bit} band_in{bit} vdd 0 sg13g2_buf_1"]
    for bit in range(12):
        lines += [f"vfine{bit} fine_in{bit} 0 dc 0", f"xfinebuf{bit} fine{bit} fine_in{bit} vdd 0 sg13g2_buf_1"]

    # collector ports. the series caps are set to 1e-21 F for the transients, so the
    # 50 ohm ports load nothing, and to 1 uF for the sp analysis.
    for number, node in enumerate(NODES, 1):
        lines += [f"vport{node} port{node} 0 dc 0 portnum {number} z0 50",
                  f"cport{node} port{node} xring.{node} {OPEN_F}"]

    lines += [".ic v(t1p)=1.4 v(t1n)=1.7", ".options method=trap gmin=1e-11", ".control", "set num_threads=1",
              "set numdgt=15"]

    # period at both ends of the fine range
    for end, code in (("low", 0), ("high", TOP_CODE)):
        lines += [f"alter vfine{bit} dc = {level}" for bit, level in enumerate(levels(code, vdd))]
        lines += [f"tran {TRAN_STEP_PS}p {TRAN_NS}n 0 {TRAN_STEP_PS}p",
                  f"meas tran first when v(t1p)=v(t1n) rise={FIRST_RISE}",
                  f"meas tran last when v(t1p)=v(t1n) rise={FIRST_RISE + RISES}",
                  f"let period_{end} = (last - first) / {RISES}",
                  f"print period_{end}",
                  f'set period_{end} = "$&period_{end}"',
                  "destroy all"]

    # a unit's switched capacitance depends on f, so each pair runs at its own frequency,
    # interpolated in period between the two transients at the pair's middle code
    lines += [f"alter cport{node} = {SHORT_F}" for node in NODES]
    codes = [code for pair in pairs for code in pair]
    for bit in range(12):
        lines.append(f"compose level{bit} values " + " ".join(str(levels(code, vdd)[bit]) for code in codes))
    lines.append("compose middle values " + " ".join(f"{sum(pair) / 2:g}" for pair in pairs for code in pair))
    lines += ["let index = 0",
              f"while index < {len(codes)}"]
    lines += [f"  alter vfine{bit} dc = level{bit}[index]" for bit in range(12)]
    lines += [f"  let fnow = 1 / ($period_low + ($period_high - $period_low) * middle[index] / {TOP_CODE})",
              "  sp lin 1 $&fnow $&fnow",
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
                        r"\bmeas\w*\b.*failed|no such vector|not found|\bnan\b|\binf\b", line)
           and not line.startswith(THERMAL_NOTE)]
    if done.returncode != 0 or bad:
        die(f"{name}: ngspice failed: {(bad or ['exit code %d' % done.returncode])[0].strip()}; see {log}")
    return done.stdout, log


def parse(stdout, count, log):
    """Periods at codes 0 and 4095, then the eight node capacitances at each code."""
    periods = {}
    found = {}
    current = None
    for line in stdout.split("\n"):
        line = line.strip()
        if not re.match(r"(period_|code |y_|frequency )", line):
            continue
        period = re.fullmatch(r"(period_low|period_high) = (\S+)", line)
        code = re.fullmatch(r"code (\d+)", line)
        admittance = re.fullmatch(r"(y_(\d)_\2|frequency) = (\S+),(\S+)", line)
        try:
            if period:
                periods[period[1]] = float(period[2])
            elif code:
                current = int(code[1])
                if current in found:
                    die(f"code index {current} printed twice; see {log}")
                found[current] = {}
            elif admittance and current is not None:
                value = complex(float(admittance[3]), float(admittance[4]))
                if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                    raise ValueError
                found[current][admittance[1]] = value
            else:
                raise ValueError
        except ValueError:
            die(f"unread line '{line}'; see {log}")
    if len(periods) != 2 or not all(0.1e-9 < period < 3e-9 for period in periods.values()):
        die(f"no oscillation period at one end of the fine range; see {log}")
    if periods["period_high"] >= periods["period_low"]:
        die(f"the ring is not faster at code {TOP_CODE} than at code 0; see {log}")
    names = [f"y_{number}_{number}" for number in range(1, 9)]
    rows = []
    for index in range(count):
        values = found.get(index, {})
        if "frequency" not in values or not all(name in values for name in names):
            die(f"code index {index} has no admittance; see {log}")
        frequency = values["frequency"].real
        rows.append((frequency, [values[name].imag / (2 * math.pi * frequency) for name in names]))
    if len(found) != count:
        die(f"{len(found)} codes printed, {count} expected; see {log}")
    return periods, rows


def main():
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        die("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = param(header, "vdd")
    kit_cells(folder, ["sg13g2_buf_1"])
    span_pair = (0, TOP_CODE)
    pairs = [span_pair] + carries()
    table, falls, spans = [], [], []
    for band in BANDS:
        stdout, log = run_deck(folder, f"carries_b{band}", deck(header, netlist, band, pairs, vdd))
        periods, rows = parse(stdout, 2 * len(pairs), log)
        for index, pair in enumerate(pairs):
            (frequency, before), (frequency_next, after) = rows[2 * index], rows[2 * index + 1]
            if frequency != frequency_next:
                die(f"band {band}: codes {pair} were run at {frequency:.6g} and {frequency_next:.6g} Hz; see {log}")
            fall = sum(before) - sum(after)
            if pair == span_pair:
                spans.append(fall)
            else:
                falls.append(fall)
            table.append([band, pair[0], pair[1], f"{1 / periods['period_low']:.6e}", f"{1 / periods['period_high']:.6e}",
                          f"{frequency:.6e}", f"{sum(before) * 1e15:.6f}", f"{sum(after) * 1e15:.6f}",
                          f"{fall * 1e18:.3f}"])
    with open(Path(folder, "fine_carry.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "next", "f_code0_hz", "f_code4095_hz", "f_ac_hz", "c_code_ff", "c_next_ff",
                         "fall_af"])
        writer.writerows(table)
    print(f"fine_reversals = {sum(fall <= 0 for fall in falls)}")
    print(f"fine_c_step_min_af = {min(falls) * 1e18:.4g}")
    print(f"fine_c_step_max_af = {max(falls) * 1e18:.4g}")
    print(f"fine_c_span_ff = {min(spans) * 1e15:.4g}")


if __name__ == "__main__":
    main()
