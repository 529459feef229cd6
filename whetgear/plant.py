import bisect
import dataclasses
import json
import math
from pathlib import Path

import numpy as np

RATIOS = (16, 20, 24, 28, 32)
BANDS = 64
FINE_MAX = 4095
TAP_DIVIDE = 32
# poles of the flicker generator, two a decade from 1 kHz to 10 MHz; a pole near the reference rate would read
# its instantaneous value as the period's mean and overstate the noise there
FLICKER_POLES_HZ = tuple(10.0 ** (3 + k / 2) for k in range(9))


class PlantError(ValueError):
    """A parameter set or a call that the plant cannot model."""


@dataclasses.dataclass
class RatioNoise:
    """Ring noise while running near N f_ref: timing variance per second (white FM) and h_flicker (flicker FM)."""

    n: int
    white_fm_s: float
    flicker_fm: float

    def phase_noise_dbc(self, offset_hz, frequency_hz):
        """Single-sideband phase noise L(offset) of the free-running ring at frequency_hz."""
        offset_hz = np.asarray(offset_hz, dtype=float)
        density = frequency_hz ** 2 * (self.white_fm_s / offset_hz ** 2 + self.flicker_fm / (2 * offset_hz ** 3))
        return 10 * np.log10(density)


@dataclasses.dataclass
class PlantParameters:
    corner: str
    run: str
    temperature_c: float
    map_codes: list
    map_hz: list
    drift_per_k: float
    band_response: list
    divider_delay_s: float
    duty: dict
    detector_offset_s: float
    detector_noise_s: float
    noise: list
    bias_ok_delay_s: float
    ring_start_delay_s: float
    ref_period_s: float = 10e-9
    detector_polarity: int = 1
    notes: str = ""

    def __post_init__(self):
        self.map_codes = [int(code) for code in self.map_codes]
        self.map_hz = np.asarray(self.map_hz, dtype=float)
        self.duty = {int(n): float(value) for n, value in self.duty.items()}
        self.noise = [entry if isinstance(entry, RatioNoise) else RatioNoise(**entry) for entry in self.noise]
        self.check()
        self.rows = self.map_hz.tolist()
        self.noise_by_ratio = {entry.n: entry for entry in self.noise}
        self.response_arrays = tuple(np.array(column, float) for column in zip(*self.band_response))

    def check(self):
        codes = np.asarray(self.map_codes)
        if codes.ndim != 1 or codes.size < 2 or codes[0] != 0 or codes[-1] != FINE_MAX or np.any(np.diff(codes) <= 0):
            raise PlantError(f"map_codes must rise from 0 to {FINE_MAX}, got {self.map_codes}")
        if self.map_hz.shape != (BANDS, codes.size):
            raise PlantError(f"map_hz must be {BANDS} bands of {codes.size} points, got {self.map_hz.shape}")
        if not np.all(np.isfinite(self.map_hz)) or np.any(self.map_hz <= 0):
            raise PlantError("map_hz holds a frequency that is not positive and finite")
        if np.any(np.diff(self.map_hz, axis=1) <= 0):
            raise PlantError("a band's frequency does not rise with the fine code")
        if not self.ref_period_s > 0:
            raise PlantError("ref_period_s must be positive")
        if self.detector_polarity not in (1, -1):
            raise PlantError(f"detector_polarity must be 1 or -1, got {self.detector_polarity}")
        times = [point[0] for point in self.band_response]
        if (len(self.band_response) < 2 or times[0] != 0 or any(b <= a for a, b in zip(times, times[1:]))
                or self.band_response[0][1] != 1 or self.band_response[-1][1] != 0):
            raise PlantError("band_response must run from (0, 1) to (t, 0) in rising time")
        for name in ("divider_delay_s", "detector_noise_s", "bias_ok_delay_s", "ring_start_delay_s"):
            if not getattr(self, name) >= 0:
                raise PlantError(f"{name} must not be negative")
        if sorted(self.duty) != list(RATIOS) or not all(0.2 <= d <= 0.8 for d in self.duty.values()):
            raise PlantError(f"duty needs a share from 0.2 to 0.8 at each of {RATIOS}")
        if sorted(entry.n for entry in self.noise) != list(RATIOS):
            raise PlantError(f"noise needs one entry at each of {RATIOS}")
        for entry in self.noise:
            if not (entry.white_fm_s >= 0 and entry.flicker_fm >= 0):
                raise PlantError(f"noise at N = {entry.n} must not be negative")

    def frequency(self, band, fine, temperature_c=None):
        """Settled frequency at these codes; fine may be fractional."""
        if not 0 <= band < BANDS:
            raise PlantError(f"band {band} is outside 0 to {BANDS - 1}")
        codes, row = self.map_codes, self.rows[band]
        k = min(max(bisect.bisect_right(codes, fine) - 1, 0), len(codes) - 2)
        hz = row[k] + (row[k + 1] - row[k]) * (fine - codes[k]) / (codes[k + 1] - codes[k])
        if temperature_c is not None:
            hz *= 1 + self.drift_per_k * (temperature_c - self.temperature_c)
        return hz

    def ratio_noise(self, n):
        return self.noise_by_ratio[n]

    def to_json(self):
        fields = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        fields["noise"] = [dataclasses.asdict(entry) for entry in self.noise]
        fields["map_hz"] = [[float(f"{hz:.9g}") for hz in row] for row in self.map_hz]
        fields["duty"] = {str(n): value for n, value in self.duty.items()}
        # one line a field, and one a band of the map
        lines = []
        for name, value in fields.items():
            if name in ("map_hz", "noise"):
                rows = ",\n  ".join(json.dumps(row) for row in value)
                lines.append(f' "{name}": [\n  {rows}\n ]')
            else:
                lines.append(f" {json.dumps(name)}: {json.dumps(value)}")
        return "{\n" + ",\n".join(lines) + "\n}\n"

    @classmethod
    def from_json(cls, text):
        try:
            fields = json.loads(text)
        except json.JSONDecodeError as error:
            raise PlantError(f"plant parameters are not JSON: {error}") from None
        if not isinstance(fields, dict):
            raise PlantError("plant parameters must be a JSON object")
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING}
        if set(fields) - names or required - set(fields):
            raise PlantError(f"plant parameters: unknown {sorted(set(fields) - names)}, "
                             f"missing {sorted(required - set(fields))}")
        return cls(**fields)

    @classmethod
    def load(cls, path):
        return cls.from_json(Path(path).read_text())


# a settling band is integrated in steps of this length
SETTLING_STEP = 0.25e-9


class Plant:
    """Over one reference period with its codes held the ring runs at

        f(t) = f_map(band, fine) (1 + drift (T - T_map)) exp(x g(t - t_band))

    where g is the measured response of a band step (1 at the step, 0 once settled) and x = ln(f_before / f_after)
    at the last band change, so a band step starts where f was and settles along the measured shape, scaled in
    log f. fb rises a divider delay after the ring's count passes a multiple of N and stays high for its duty. The detector reads fb's level at each ref edge moved by its offset and
    noise, and the sign reaches the logic at the following edge.

    A plant starts warm, running and settled at its first codes with fb start_error_s after the first ref edge. A
    cold plant (cold, or a ring that starts late) waits for en, then bias_ok_delay_s for bias_ok and
    ring_start_delay_s, but never less than ring_start_s, for the ring.
    """

    def __init__(self, parameters, n, seed=1, start_error_s=0.0, ring_start_s=0.0, cold=False):
        if n not in RATIOS:
            raise PlantError(f"N = {n} is not one of {RATIOS}")
        self.parameters = parameters
        self.period = parameters.ref_period_s
        self.random = np.random.default_rng(seed)
        self.temperature_c = parameters.temperature_c
        # moves the whole ring, as codes stored a few steps off would
        self.frequency_scale = 1.0
        self.time_s = 0.0
        self.edges = 0
        self.n = n

        # ring and divider state
        self.phase = 0.0
        self.divider_origin = 0.0
        self.tap_origin = float(self.random.uniform(0, TAP_DIVIDE))
        self.band = None
        self.band_offset = 0.0
        self.band_since = 0.0
        self.frequency_hz = 0.0
        self.running = False
        self.cold = bool(cold or ring_start_s > 0)
        self.ring_start_s = ring_start_s
        self.en_since = None if self.cold else -math.inf
        self.start_error_s = start_error_s

        # noise state
        self.flicker = [0.0] * len(FLICKER_POLES_HZ)
        self.flicker_duration = None
        self.normals, self.drawn = [], 0
        self.noise_time_s = 0.0

        # what the logic sees
        self.sample = 0
        self.early = 0
        self.tap32_edges = 0
        self.tap32_times_s = []
        self.bias_ok = 0 if self.cold else 1
        self.phase_error_s = start_error_s

    # settled ring

    def settled_frequency(self, band, fine):
        return self.parameters.frequency(band, fine, self.temperature_c) * self.frequency_scale

    def _start(self, band, fine):
        """A warm plant starts running and settled at its first codes, with fb start_error_s after the first edge."""
        self.band = band
        self.running = True
        self.frequency_hz = self.settled_frequency(band, fine)
        self.align(self.start_error_s)
        self.sample = self._detect(0.0)

    def align(self, error_s, n=None):
        """Moves the divider, at ratio n if given, so that fb rises error_s after the present ref edge, as a
        realigned ratio write does."""
        if not self.running:
            raise PlantError("the divider can only be aligned while the ring runs")
        if n is not None:
            if n not in RATIOS:
                raise PlantError(f"N = {n} is not one of {RATIOS}")
            self.n = n
        self.divider_origin = self.phase + (error_s - self.parameters.divider_delay_s) * self.frequency_hz
        self.phase_error_s = error_s

    # one reference period

    def cycle(self, band, fine, ratio, en=1, ref_offset_s=0.0):
        """ref_offset_s moves the ref edge that ends this period from its place on the ideal grid."""
        if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX and 0 <= ratio <= 4):
            raise PlantError(f"codes out of range: band {band}, fine {fine}, ratio {ratio}")
        n = 4 * (ratio + 4)
        if self.band is None:
            if not self.cold:
                self._start(band, fine)
            else:
                self.band = band
        if n != self.n:
            self._change_ratio(n)
        start = self.time_s
        if band != self.band:
            self._change_band(band, fine, start)

        # enable and bias
        end = self.edges * self.period + self.period + ref_offset_s
        self.edges += 1
        if en and self.en_since is None:
            self.en_since = start
        if not en:
            self.en_since = None
            self.running = False
        ready_at = None if self.en_since is None else self.en_since + self.parameters.bias_ok_delay_s
        self.bias_ok = int(ready_at is not None and ready_at <= end)
        run_at = None
        if self.en_since is not None:
            run_at = max(self.en_since + self.parameters.ring_start_delay_s, self.ring_start_s)

        # the ring runs for the part of the period after its start
        phase_before = self.phase
        running_from = start
        if not self.running and run_at is not None and run_at < end:
            running_from = max(run_at, start)
            self.running = True
            self.band_offset = 0.0
            self.divider_origin = self.phase + float(self.random.uniform(0, self.n))
        if self.running:
            self._run(band, fine, running_from, end)

        # tap32 edges in this period, placed along the period's mean rate
        taps_before = math.floor((phase_before - self.tap_origin) / TAP_DIVIDE)
        taps_after = math.floor((self.phase - self.tap_origin) / TAP_DIVIDE)
        self.tap32_times_s = []
        if taps_after > taps_before and self.phase > phase_before:
            rate = (self.phase - phase_before) / (end - running_from)
            for count in range(taps_before + 1, taps_after + 1):
                at = running_from + (count * TAP_DIVIDE + self.tap_origin - phase_before) / rate
                self.tap32_times_s.append(min(max(at - start, 0.0), end - start))
        self.tap32_edges += taps_after - taps_before
        self.time_s = end

        # the sign taken at the starting edge is retimed and reaches the logic now
        self.early = self.sample
        self.sample = self._detect(0.0) if self.running else 0
        self.phase_error_s = self._error() if self.running else math.nan
        return self

    def _settling(self, at):
        """exp(x g(t)) at time `at`, the share of the last band step still to settle."""
        if self.band_offset == 0.0:
            return 1.0
        times, shares = self.parameters.response_arrays
        since = at - self.band_since
        if since >= times[-1]:
            return 1.0
        return math.exp(self.band_offset * float(np.interp(since, times, shares)))

    def _run(self, band, fine, start, end):
        settled = self.settled_frequency(band, fine)
        duration = end - start
        if self.band_offset and start - self.band_since < self.parameters.band_response[-1][0]:
            steps = max(1, math.ceil(duration / SETTLING_STEP))
            times = np.linspace(start, end, 2 * steps + 1)
            response_times, shares = self.parameters.response_arrays
            values = np.exp(self.band_offset * np.interp(times - self.band_since, response_times, shares))
            # Simpson's rule over the settling steps
            cycles = settled * duration / (6 * steps) * (values[0] + values[-1] + 4 * values[1:-1:2].sum()
                                                         + 2 * values[2:-1:2].sum())
        else:
            self.band_offset = 0.0
            cycles = settled * duration
        self.frequency_hz = settled * self._settling(end)
        self.phase += cycles + self._noise_cycles(duration)

    def _normal(self):
        """The next seeded standard normal, drawn in blocks because one draw at a time is slow."""
        if self.drawn >= len(self.normals):
            self.normals = self.random.standard_normal(4096).tolist()
            self.drawn = 0
        self.drawn += 1
        return self.normals[self.drawn - 1]

    def _noise_cycles(self, duration):
        """Ring cycles gained from noise over duration: a white-FM random walk and the flicker generator."""
        noise = self.parameters.ratio_noise(self.n)
        walk = math.sqrt(noise.white_fm_s * duration) * self._normal() if noise.white_fm_s else 0.0
        fractional = 0.0
        if noise.flicker_fm:
            # each pole carries h / D of variance, D poles per unit of ln f
            spread = math.sqrt(noise.flicker_fm * math.log(10) / 2)
            if duration != self.flicker_duration:
                decays = [math.exp(-2 * math.pi * pole * duration) for pole in FLICKER_POLES_HZ]
                self.flicker_steps = [(decay, spread * math.sqrt(1 - decay * decay)) for decay in decays]
                self.flicker_duration = duration
            self.flicker = [decay * state + size * self._normal()
                            for state, (decay, size) in zip(self.flicker, self.flicker_steps)]
            fractional = sum(self.flicker)
        gained = -walk + fractional * duration
        self.noise_time_s += gained
        return gained * self.frequency_hz

    def _fb_position(self, delay):
        """fb's place in its own cycle at `delay` seconds after the present edge, 0 at its rising edge."""
        ring = self.phase + (delay - self.parameters.divider_delay_s) * self.frequency_hz
        return (ring - self.divider_origin) / self.n

    def _detect(self, at):
        parameters = self.parameters
        noise = parameters.detector_noise_s
        moved = parameters.detector_offset_s + (noise * self._normal() if noise else 0.0)
        position = self._fb_position(at + moved) % 1.0
        high = position < parameters.duty[self.n]
        return int(high if parameters.detector_polarity > 0 else not high)

    def _error(self):
        position = self._fb_position(0.0)
        wrapped = position - math.floor(position + 0.5)
        return -wrapped * self.n / self.frequency_hz

    # mode changes

    def _change_band(self, band, fine, at):
        before = self.settled_frequency(self.band, fine) * self._settling(at)
        self.band_offset = math.log(before / self.settled_frequency(band, fine))
        self.band_since = at
        self.band = band

    def _change_ratio(self, n):
        """The Johnson counter keeps its count into the new ratio, and wraps if that is past the new length."""
        count = (self.phase - self.divider_origin) % self.n
        self.n = n
        self.divider_origin = self.phase - (count % n)
