"""Plants for the logic bench: the loop model's analog side at its typical parameters, and the changes of its
frequency map that the cases need."""

import dataclasses
import math
from pathlib import Path

from whetgear.plant import Plant, PlantParameters, RatioNoise

ROOT = Path(__file__).resolve().parents[2]
TYPICAL = ROOT / "tests" / "cases" / "plant_typ.json"
REFERENCE_HZ = 100e6
DESIGN_STEP = 5e-5


def typical():
    return PlantParameters.load(TYPICAL)


def make(n, seed=1, start_error_s=0.0, ring_start_s=0.0, cold=True):
    return Plant(typical(), n, seed=seed, start_error_s=start_error_s, ring_start_s=ring_start_s, cold=cold)


def frequency(plant, band, fine):
    return plant.settled_frequency(band, min(max(fine, 0), 4095))


def preset(plant, n):
    """Band and fine code nearest the target, the band chosen for the fine code nearest mid-scale."""
    target = n * REFERENCE_HZ
    band = min(range(64), key=lambda b: abs(frequency(plant, b, 2048) - target))
    fine = min(range(4096), key=lambda code: abs(frequency(plant, band, code) - target))
    return band, fine


def centre(plant, n, band):
    """Fine code, fractional, at which band runs at N times the reference at the plant's temperature."""
    low, high = 0.0, 4095.0
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if frequency(plant, band, middle) < n * REFERENCE_HZ else (low, middle)
    return (low + high) / 2


def gain_shift(plant, n):
    """Register 4 for ratio N: the fine step near the target against the 5e-5 of f that the gains assume."""
    band, fine = preset(plant, n)
    step = (frequency(plant, band, 4095) - frequency(plant, band, 0)) / 4095 / frequency(plant, band, fine)
    return int(min(max(round(math.log2(DESIGN_STEP / step)), 0), 3))


def relative_step(plant, n):
    """Fine step as a share of f over 128 codes about the preset of ratio N."""
    band, fine = preset(plant, n)
    low, high = max(fine - 64, 0), min(fine + 64, 4095)
    return (frequency(plant, band, high) / frequency(plant, band, low) - 1) / (high - low)


def carry_writes(plant, ratios=(16, 20, 24, 28, 32)):
    """Register 7 writes that set the store's carry weights from the fine step at each ratio, taken against the
    step at N = 32: out 256 s / s32 and in 512 s32 / s."""
    steps = {n: relative_step(plant, n) for n in ratios}
    writes = []
    for n, step in steps.items():
        code = n // 4 - 4
        out_weight = round(256 * step / steps[32])
        in_weight = round(512 * steps[32] / step)
        writes += [(7, code << 13 | min(out_weight, 4095)), (7, code << 13 | 1 << 12 | min(in_weight, 4095))]
    return writes


def remap(plant, map_hz):
    """Gives the plant a new frequency map from the next period on. The parameters are rebuilt, because they keep
    their own copy of the map, taken when they are made, and never read map_hz again."""
    plant.parameters = dataclasses.replace(plant.parameters, map_hz=map_hz)


def silence(plant):
    """Turns the ring's phase noise off from the next period on."""
    quiet = [RatioNoise(entry.n, 0.0, 0.0) for entry in plant.parameters.noise]
    plant.parameters = dataclasses.replace(plant.parameters, noise=quiet)


def scale(plant, factor):
    """Every frequency of the map times factor, from the next period on."""
    remap(plant, plant.parameters.map_hz * factor)


def move_centre(plant, band, integ, steps):
    """Scales the map so that the centre code at band, now the integrator's code, moves by steps fine codes."""
    fine = integ / 256
    scale(plant, frequency(plant, band, fine) / frequency(plant, band, fine + steps))


def place_target(plant, n, band, fine):
    scale(plant, n * REFERENCE_HZ / frequency(plant, band, fine))


def open_gap(plant, n, narrowing):
    """Narrows every band's fine range about its mid-scale by narrowing, and places the target half-way between
    the mid-scale frequencies of the two bands about it."""
    parameters = plant.parameters
    middle = parameters.map_hz[:, [parameters.map_codes.index(2048)]]
    remap(plant, middle + (parameters.map_hz - middle) / narrowing)
    target = n * REFERENCE_HZ
    lower = max(b for b in range(64) if frequency(plant, b, 2048) <= target)
    between = math.sqrt(frequency(plant, lower, 2048) * frequency(plant, lower + 1, 2048))
    scale(plant, target / between)
    return lower


class RandomSource:
    """Random signs, bias_ok and tap32 edges at 0.5 to 1.5 a period, with a plant's attributes."""

    def __init__(self, rng):
        self.rng = rng
        self.early = 0
        self.bias_ok = 0
        self.tap32_edges = 0
        self.tap32_times_s = []
        self.next_edge_s = 3e-9

    def cycle(self, band, fine, ratio, en=1):
        rng = self.rng
        period = rng.choice([6.5e-9, 10e-9, 20e-9])
        times = []
        while self.next_edge_s < 10e-9:
            times.append(self.next_edge_s)
            self.next_edge_s += period * rng.uniform(0.9, 1.1)
        self.next_edge_s -= 10e-9
        self.tap32_times_s = times
        self.tap32_edges += len(times)
        if rng.random() < 0.6:
            self.early = rng.randint(0, 1)
        if rng.random() < 0.01:
            self.bias_ok = int(rng.random() < 0.8)



class Quiet:
    """No sign, no bias_ok and no tap32 edge, for cases that only write registers."""

    def __init__(self):
        self.early = 0
        self.bias_ok = 0
        self.tap32_edges = 0
        self.tap32_times_s = []

    def cycle(self, band, fine, ratio, en=1):
        pass
