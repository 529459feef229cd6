import math
from dataclasses import dataclass, field

import numpy as np

from whetgear.plant import Plant

AVERAGE_CYCLES = 32
FREQUENCY_PPM = 200
RJ_BAND_HZ = (10e3, 50e6)


@dataclass
class Trace:
    """One entry a reference cycle, taken at the ref edge that ends it."""

    ring_phase: list = field(default_factory=list)
    error_s: list = field(default_factory=list)
    early: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    gear: list = field(default_factory=list)
    band: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    ratio: list = field(default_factory=list)
    state: list = field(default_factory=list)

    def arrays(self):
        return {name: np.asarray(values) for name, values in self.__dict__.items()}


class Loop:
    """The controller and the plant closed one reference cycle at a time. At each ref edge the controller takes the
    sign, the tap32 count and bias_ok that the plant gives it, and the plant then runs one period on the new codes."""

    def __init__(self, controller, plant):
        self.controller = controller
        self.plant = plant
        self.trace = Trace()
        self.cycles = 0

    def step(self, ref_offset_s=0.0):
        controller, plant = self.controller, self.plant
        controller.step(plant.early, plant.tap32_edges, plant.bias_ok)
        plant.cycle(controller.band, controller.fine, controller.ratio, controller.en, ref_offset_s=ref_offset_s)
        trace = self.trace
        trace.ring_phase.append(plant.phase)
        trace.error_s.append(plant.phase_error_s)
        trace.early.append(plant.early)
        trace.lock.append(controller.lock)
        trace.gear.append(controller.gear)
        trace.band.append(controller.band)
        trace.fine.append(controller.fine)
        trace.ratio.append(controller.ratio)
        trace.state.append(getattr(controller, "state", ""))
        self.cycles += 1

    def run(self, cycles, until=None):
        for _ in range(cycles):
            self.step()
            if until is not None and until(self):
                return True
        return until is None


def average_frequency_ppm(ring_phase, n, cycles=AVERAGE_CYCLES):
    """fb's frequency over the `cycles` reference periods that end at each edge, against f_ref, in ppm."""
    ring_phase = np.asarray(ring_phase, float)
    if ring_phase.size <= cycles:
        raise ValueError(f"{ring_phase.size} cycles cannot hold a {cycles}-cycle average")
    return ((ring_phase[cycles:] - ring_phase[:-cycles]) / (n * cycles) - 1) * 1e6


def settled_after(lock, ring_phase, n, start=0):
    """Cycles from `start` until lock is asserted and the 32-cycle average is within 200 ppm, both held to the end
    of the record; None when that never happens. ring_phase is the ring's count at each ref edge."""
    lock = np.asarray(lock, bool)
    ppm = average_frequency_ppm(ring_phase, n)
    inside = np.concatenate([np.zeros(AVERAGE_CYCLES, bool), np.abs(ppm) <= FREQUENCY_PPM])
    good = lock & inside
    if not good[-1]:
        return None
    last_bad = np.flatnonzero(~good[start:])
    first = start if last_bad.size == 0 else start + int(last_bad[-1]) + 1
    return first - start


def output_time_error(ring_phase, n, period):
    """The output's time error at each ref edge: ring cycles short of N a period, in seconds of ring time,
    with the mean frequency offset removed."""
    ring_phase = np.asarray(ring_phase, float)
    cycles = np.arange(ring_phase.size)
    error = (n * cycles - (ring_phase - ring_phase[0])) * period / n
    slope = np.polyfit(cycles, error, 1)
    return error - np.polyval(slope, cycles)


def phase_noise_integral(time_error, period, band=RJ_BAND_HZ, segment=16384):
    """rms of the time error within `band`, from a Hann-windowed Welch estimate of its one-sided spectrum."""
    time_error = np.asarray(time_error, float)
    if time_error.size < 2 * segment:
        raise ValueError(f"{time_error.size} samples are too few for segments of {segment}")
    window = np.hanning(segment)
    step = segment // 2
    spectra = []
    for start in range(0, time_error.size - segment + 1, step):
        part = time_error[start:start + segment]
        part = (part - part.mean()) * window
        spectra.append(np.abs(np.fft.rfft(part)) ** 2)
    density = 2 * period * np.mean(spectra, axis=0) / np.sum(window ** 2)
    frequencies = np.fft.rfftfreq(segment, period)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    resolution = frequencies[1]
    return math.sqrt(float(np.sum(density[inside])) * resolution), frequencies, density


def tone_transfer(input_s, output_s, frequencies, period):
    """Complex gain from input to output at each tone, by correlating both with the tone over whole records."""
    input_s, output_s = np.asarray(input_s, float), np.asarray(output_s, float)
    times = np.arange(input_s.size) * period
    gains = []
    for frequency in frequencies:
        tone = np.exp(-2j * math.pi * frequency * times)
        gains.append(np.sum(output_s * tone) / np.sum(input_s * tone))
    return np.array(gains)


def bandwidth(frequencies, gains):
    """The lowest frequency where |H| falls through 1/sqrt(2), interpolated in log f; None if it never does."""
    magnitude = np.abs(np.asarray(gains))
    frequencies = np.asarray(frequencies, float)
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        return None
    k = int(below[0])
    a, b = magnitude[k - 1], magnitude[k]
    fraction = (a - 1 / math.sqrt(2)) / (a - b)
    return float(np.exp(np.log(frequencies[k - 1]) + fraction * (np.log(frequencies[k]) - np.log(frequencies[k - 1]))))


def tones(low=0.3e6, high=20e6, count=10, period=10e-9, cycles=2 ** 16):
    """Log-spaced tone frequencies, each a whole number of cycles in the record so the tones stay apart."""
    record = cycles * period
    wanted = np.geomspace(low, high, count)
    return np.unique(np.round(wanted * record)) / record
