import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from whetgear import codes  # noqa: E402

LEVEL = {"vdd": 1, "{vdd}": 1, "0": 0}
NOISE_BANDS = {"slow": 63, "fast": 25, "typ": 45}


def noise_levels(text):
    """Each line source of the bias noise deck, as levels at slow, fast and typ."""
    levels = {}
    lines = expected(0)
    for net, value in re.findall(r"(?m)^v(\w+) \1 0 (.+)$", text):
        if net not in lines:
            continue
        corner = re.fullmatch(r"\{vcc < 2\.45 \? (\w+) : \(vcc > 2\.55 \? (\w+) : (\w+)\)\}", value)
        levels[net] = tuple(LEVEL[word] for word in corner.groups()) if corner else (LEVEL[value],) * 3
    return levels


def expected(band, fine=2048):
    return {f"{group}{bit}": level for (group, bit), level in codes.line_levels(band, fine).items()}


def test_noise_deck_holds_the_lines_of_each_corner_band():
    levels = noise_levels((ROOT / "benches/bias_noise.sp").read_text())
    for position, corner in enumerate(("slow", "fast", "typ")):
        assert {net: values[position] for net, values in levels.items()} == expected(NOISE_BANDS[corner])


def test_a_wrong_line_in_the_noise_deck_is_seen():
    text = (ROOT / "benches/bias_noise.sp").read_text().replace("vbt0 bt0 0 {vdd}", "vbt0 bt0 0 0")
    assert noise_levels(text)["bt0"] == (0, 0, 0) != (expected(63)["bt0"],) * 3


def step_runs(text):
    """The band lines before and after the write in each run of the band step deck."""
    values = dict(re.findall(r"(\w+)=([01])\b", " ".join(re.findall(r"(?m)^\.param (.*(?:\n\+.*)*)", text))))
    runs = []
    for part in text[text.index(".control"):].split("\ntran ")[:-1]:
        values.update(re.findall(r"(?m)^alterparam (\w+)=([01])$", part))
        runs.append({when: {key[len(when) + 1:]: int(value) for key, value in values.items()
                            if key.startswith(when + "_")} for when in ("before", "after")})
    return runs


@pytest.mark.parametrize("run, before, after", [(0, 8, 56), (1, 31, 32)])
def test_step_deck_writes_the_band_lines_of_its_steps(run, before, after):
    runs = step_runs((ROOT / "benches/bias_step.sp").read_text())
    band = {net: level for net, level in expected(before).items() if not net.startswith(("seg", "bitn"))}
    assert runs[run]["before"] == band
    assert runs[run]["after"] == {net: level for net, level in expected(after).items() if net in band}


def test_step_deck_holds_the_fine_lines_at_mid_range():
    text = (ROOT / "benches/bias_step.sp").read_text()
    fine = {net: LEVEL[value] for net, value in re.findall(r"(?m)^v((?:seg|bitn)\d+) \1 0 (\S+)$", text)}
    assert fine == {net: level for net, level in expected(8).items() if net.startswith(("seg", "bitn"))}
