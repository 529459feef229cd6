#!/usr/bin/env python3
"""Band-step settling: f in windows after a one-band step, against its final value."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import fine_carry  # noqa: E402

BEFORE, AFTER = 35, 36
STEP_NS = 10.0
WINDOWS_NS = (5, 10, 20, 30, 40, 50, 100, 150)
CYCLES = 16


def main():
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        fine_carry.die("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = fine_carry.param(header, "vdd")
    fine_carry.kit_cells(folder, ["sg13g2_buf_1"])
    text = fine_carry.deck(header, netlist, BEFORE, [2048], 1.0, vdd)
    changed = [bit for bit in range(6) if (BEFORE ^ AFTER) >> bit & 1]
    for bit in changed:
        level = vdd if AFTER >> bit & 1 else 0
        old = vdd if BEFORE >> bit & 1 else 0
        text = text.replace(f"vband{bit} band_in{bit} 0 dc {old}",
                            f"vband{bit} band_in{bit} 0 pwl(0 {old} {STEP_NS}n {old} {STEP_NS + 0.02}n {level})")
    stop = STEP_NS + WINDOWS_NS[-1] + 10
    control = [".control", "set num_threads=1", f"tran 5p {stop}n 0 5p"]
    for index, start in enumerate(WINDOWS_NS):
        control += [f"meas tran a{index} when v(t1p)=v(t1n) rise=1 from={STEP_NS + start}n",
                    f"meas tran b{index} when v(t1p)=v(t1n) rise={CYCLES + 1} from={STEP_NS + start}n",
                    f"echo \"seg {index} $&a{index} $&b{index}\""]
    text = text[:text.index(".control")] + "\n".join(control) + "\n.endc\n.end\n"
    found = fine_carry.run_deck(folder, "band_step", text)
    if len(found) != len(WINDOWS_NS):
        fine_carry.die("a window gave no result")
    f = [CYCLES / (b - a) for a, b in (found[index] for index in range(len(WINDOWS_NS)))]
    for start, value in zip(WINDOWS_NS, f):
        print(f"band_step_error_{start}ns_pct = {(value / f[-1] - 1) * 100:.4f}")
    print(f"band_step_size_pct = {(f[-1] / f[0] - 1) * 100:.3f}")


if __name__ == "__main__":
    main()
