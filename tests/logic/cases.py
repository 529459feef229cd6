"""Cases of the logic bench, in cocotb."""

import json
import os
import random

import cocotb

from figures import mean_error, rising_edges, worst_latency
from harness import Bench, expected_lines, pack_lines, unpack_lines
import plants
from whetgear import codes

RATIOS = {16: 0, 20: 1, 24: 2, 28: 3, 32: 4}
COLD_START = 0b1001          # en and auto
RUN = 0b0011                 # en and run
COLD_START_LIMIT = 800       # 8 us
RELOCK_LIMIT = 100           # 1 us, from the ratio write
MONITOR_LIMIT = 512
WARMING_CYCLES = 16000

GEAR_FREQ = 3
BAND_REGISTER = 2
FINE_REGISTER = 3


class Record:
    """A case's checks and figures, and the benches that it ran."""

    def __init__(self, name):
        self.name = name
        self.misses = []
        self.figures = {}
        self.benches = []

    def check(self, ok, what):
        if not ok:
            self.misses.append(what)

    def save(self):
        mismatches = [line for bench in self.benches for line in bench.mismatches]
        if mismatches:
            self.misses.append(f"{len(mismatches)} edges where the RTL and the twin differ, first {mismatches[0]}")
        unknown = sum(bench.unknown_outputs for bench in self.benches)
        entry = dict(case=self.name, passed=not self.misses, misses=self.misses, figures=self.figures,
                     unknown_outputs=unknown, cycles=sum(bench.cycle for bench in self.benches))
        path = os.environ.get("WHETGEAR_LOGIC_RESULTS")
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps(entry) + "\n")
        assert not self.misses, "; ".join(self.misses)


def locked(bench):
    return bench.output("lock") == 1


def failed(bench):
    return bench.output("cal_fail") == 1


async def start(dut, plant, record):
    bench = Bench(dut, plant)
    record.benches.append(bench)
    await bench.reset()
    return bench


async def cold_start(bench, n, limit=COLD_START_LIMIT, shift=None):
    """Cold start at ratio N with the gain shift for its fine step; returns the cycles from the start write to
    lock, or None."""
    shift = plants.gain_shift(bench.plant, n) if shift is None else shift
    await bench.run_writes(plants.carry_writes(bench.plant) + [(4, shift), (1, RATIOS[n]), (0, COLD_START)])
    begun = bench.cycle
    await bench.run(limit, until=lambda b: locked(b) or failed(b))
    return bench.cycle - begun if locked(bench) else None


async def change_ratio(bench, n, limit):
    """Writes the gain shift and then the ratio for N, and runs until lock has dropped and been asserted again.
    Returns the cycles from the ratio write to lock and whether the sequencer searched, or None for no lock."""
    await bench.run_writes([(4, plants.gain_shift(bench.plant, n))])
    bench.write(1, RATIOS[n])
    begun, dropped, searched = bench.cycle + 1, False, False
    for _ in range(limit):
        await bench.tick()
        searched |= bench.output("state") == "search"
        dropped |= not locked(bench)
        if dropped and locked(bench):
            return bench.cycle - begun, searched
    return None, searched


async def count_flags(bench, cycles):
    """Flags raised over cycles periods, and whether lock held throughout."""
    levels, held = [], True
    before = bench.output("flag")
    for _ in range(cycles):
        await bench.tick()
        levels.append(bench.output("flag"))
        held &= locked(bench)
    return rising_edges(levels, before), held


@cocotb.test()
async def reset_known(dut):
    """every output known during and after reset, also after a reset in the middle of a run"""
    record = Record("every output known during and after reset")
    bench = await start(dut, plants.make(16), record)
    reset_values = dict(band=32, fine=2048, ratio=0, en=0, lock=0, gear=0, cal_fail=0, flag=0,
                        lines=pack_lines(32, 2048), integ=2048 << 8, state=0)
    record.check(bench.seen == reset_values, f"outputs after reset {bench.seen}")
    await bench.run_writes([(1, RATIOS[16]), (0, COLD_START)])
    await bench.run(300)
    await bench.reset()
    await bench.run(20)
    record.check(bench.output("state") == "idle" and bench.output("gear") == 0, "state after the second reset")
    record.figures["unknown_outputs"] = bench.unknown_outputs
    record.check(bench.unknown_outputs == 0, f"{bench.unknown_outputs} unknown output bits")
    record.save()


@cocotb.test()
async def manual_relock(dut):
    """registers 0 to 4 preset the codes and a rising run relocks from them, as the transistor loop bench does"""
    record = Record("preset codes and manual relock through registers 0 to 4")
    plant = plants.make(32, start_error_s=1e-9, cold=False)
    band, fine = plants.preset(plant, 32)
    shift = plants.gain_shift(plant, 32)
    bench = await start(dut, plant, record)
    await bench.run_writes([(3, fine), (1, RATIOS[32]), (2, band), (4, shift)])
    preset = (bench.output("band"), bench.output("fine"), bench.output("ratio"))
    record.check(preset == (band, fine, RATIOS[32]), f"preset reached band, fine code and ratio {preset}")
    await bench.run_writes([(0, RUN)])
    begun = bench.cycle
    await bench.run(400, until=locked)
    record.check(locked(bench), "no lock within 400 cycles")
    record.figures["lock_cycles"] = bench.cycle - begun
    record.check(bench.output("state") == "idle", f"sequencer left idle: {bench.output('state')}")
    record.save()


@cocotb.test()
async def cold_start_every_ratio(dut):
    """cold start with band search at every N"""
    record = Record("cold start at every N")
    for n in RATIOS:
        bench = await start(dut, plants.make(n, seed=n), record)
        cycles = await cold_start(bench, n)
        record.check(cycles is not None,
                     f"N = {n}: no lock within {COLD_START_LIMIT} cycles, state {bench.output('state')}")
        record.figures[f"cold_start_cycles_n{n}"] = cycles
        if cycles is not None:
            # the ring's mean frequency over the 32 cycles before lock, as the specification measures a relock;
            # the integrator's own code follows the ring's frequency noise, 1e-4 on the measured ring
            error = mean_error(bench.phases, n)
            record.figures[f"mean_error_ppm_n{n}"] = round(error * 1e6, 1)
            record.check(abs(error) < 2e-4, f"N = {n}: locked {error:.2e} off over 32 cycles")
    record.save()


@cocotb.test()
async def relock_visited_ratios(dut):
    """a write of a visited ratio preloads its codes and relocks without a search"""
    record = Record("relock between visited ratios")
    bench = await start(dut, plants.make(16, seed=3), record)
    record.check(await cold_start(bench, 16) is not None, "no lock at N = 16")
    for n in (24, 32):
        cycles, _ = await change_ratio(bench, n, COLD_START_LIMIT)
        record.check(cycles is not None, f"first visit of N = {n} did not lock")
    for visit, n in enumerate((16, 24, 32, 16)):
        await bench.run(50)
        cycles, searched = await change_ratio(bench, n, RELOCK_LIMIT + 100)
        record.figures[f"relock_cycles_{visit}_to_n{n}"] = cycles
        record.check(not searched, f"relock to N = {n} searched")
        record.check(cycles is not None and cycles <= RELOCK_LIMIT, f"relock to N = {n} took {cycles} cycles")

    # The drift part runs without the ring's noise, whose flicker moves the centre code at N = 24 by up to 7 codes
    # within 6 us on the measured ring, which no store can foresee. Its entries are taken once a monitor window
    # has confirmed lock.
    plants.silence(bench.plant)
    for n in (24, 16):
        cycles, _ = await change_ratio(bench, n, RELOCK_LIMIT + 100)
        record.check(cycles is not None, f"no relock to N = {n} before the warming")
        await bench.run(COLD_START_LIMIT, until=lambda b: b.output("state") == "locked")
        record.check(bench.output("state") == "locked", f"lock at N = {n} not confirmed before the warming")

    # 20 K of warming while locked at N = 16: leaving N = 16 in lock carries its drift to the stored N = 24 codes.
    # The ramp takes 16000 cycles, because at -114 ppm/K a faster one leaves the integrator and its mean behind it
    # by a few codes, which a real warming, over seconds, never does.
    preload_error = None
    for _ in range(WARMING_CYCLES):
        bench.plant.temperature_c += 20 / WARMING_CYCLES
        await bench.tick()
    record.check(locked(bench), "lock lost while the temperature rose")
    await bench.run_writes([(4, plants.gain_shift(bench.plant, 24))])
    bench.write(1, RATIOS[24])
    await bench.run(2)
    if bench.output("state") == "settle":
        preload = bench.output("integ") / 256
        preload_error = preload - plants.centre(bench.plant, 24, bench.output("band"))
    record.figures["preload_error_codes_after_20_k"] = None if preload_error is None else round(preload_error, 1)
    record.check(preload_error is not None and abs(preload_error) < 8,
                 f"preload after 20 K of warming is {preload_error} codes off")
    record.save()


@cocotb.test()
async def calibration_out_of_range(dut):
    """a ring that can't reach the target raises cal_fail and never asserts lock"""
    record = Record("calibration that can't succeed: target above the ring's range")
    plant = plants.make(32, seed=5)
    plants.scale(plant, 0.6)
    bench = await start(dut, plant, record)
    await bench.run_writes([(4, 2), (1, RATIOS[32]), (0, COLD_START)])
    begun, locks, failed_at = bench.cycle, 0, None
    for _ in range(2 * 2000 + 200):
        await bench.tick()
        locks += bench.output("lock")
        if failed(bench) and failed_at is None:
            failed_at = bench.cycle - begun
            for _ in range(500):
                await bench.tick()
                locks += bench.output("lock")
            break
    record.check(failed(bench), f"cal_fail not raised or not held, state {bench.output('state')}")
    record.check(locks == 0, f"lock asserted for {locks} cycles")
    record.figures.update(band=bench.output("band"), fail_cycles=failed_at)
    record.save()


@cocotb.test()
async def calibration_dead_ring(dut):
    """a ring that never starts fails the activity check, times out twice and raises cal_fail"""
    record = Record("calibration that can't succeed: the ring never runs")
    plant = plants.make(24, seed=6, ring_start_s=1.0)
    bench = await start(dut, plant, record)
    await bench.run_writes([(1, RATIOS[24]), (0, COLD_START)])
    begun = bench.cycle
    await bench.run(2 * 2000 + 200, until=failed)
    record.check(failed(bench), f"cal_fail not raised after {bench.cycle - begun} cycles")
    record.check(bench.cycle - begun >= 2 * 2000 - 1,
                 f"cal_fail after {bench.cycle - begun} cycles, before two time-outs")
    record.figures["fail_cycles"] = bench.cycle - begun
    record.check(bench.output("lock") == 0, "lock asserted")
    record.save()


@cocotb.test()
async def oscillator_late(dut):
    """the ring starts 3 us after bias_ok, so the activity check waits for it"""
    record = Record("start with the oscillator late")
    plant = plants.make(20, seed=7, ring_start_s=3e-6)
    bench = await start(dut, plant, record)
    cycles = await cold_start(bench, 20, limit=1500)
    record.check(cycles is not None, f"no lock, state {bench.output('state')}")
    record.check(cycles is None or cycles > 300, f"locked after {cycles} cycles, before the ring ran")
    record.figures["lock_cycles"] = cycles
    record.save()


@cocotb.test()
async def monitor_detects_error(dut):
    """the monitor flags a 2 % frequency step at every N within 512 cycles, with onsets at four phases of its
    windows and of both signs; after each flag the loop relocks at the new frequency"""
    record = Record("monitor flags a 2 % frequency error at every N")
    latencies = {}
    for index, n in enumerate(RATIOS):
        bench = await start(dut, plants.make(n, seed=10 + n), record)
        if await cold_start(bench, n) is None:
            record.check(False, f"N = {n}: no lock")
            continue
        for onset in range(4):
            await bench.run(COLD_START_LIMIT, until=lambda b: b.output("state") == "locked")
            record.check(bench.output("state") == "locked", f"N = {n}: not locked before onset {onset}")
            offset = (32 * onset + 8 * index) % 128
            await bench.run(128, until=lambda b: b.twin.monitor.phase == offset)
            step = 1.02 if onset % 2 == 0 else 1 / 1.02
            plants.scale(bench.plant, step)
            begun = bench.cycle
            await bench.run(MONITOR_LIMIT + 200, until=lambda b: b.output("flag") == 1)
            cycles = bench.cycle - begun if bench.output("flag") else None
            latencies[f"n{n}_phase{offset}"] = cycles
            record.check(cycles is not None and cycles <= MONITOR_LIMIT,
                         f"N = {n}, onset at window phase {offset}: flag after {cycles}")
    record.figures["detect_cycles"] = latencies
    record.figures["monitor_detect_cycles"] = worst_latency(latencies, MONITOR_LIMIT + 200)
    record.save()


@cocotb.test()
async def locked_runs_raise_no_flag(dut):
    """seeded noisy locked runs at every N, and ratio changes in lock, raise no flag and keep lock"""
    record = Record("locked runs with seeded noise raise no flag")
    flags = drops = 0
    for n in RATIOS:
        bench = await start(dut, plants.make(n, seed=20 + n), record)
        if await cold_start(bench, n) is None:
            record.check(False, f"N = {n}: no lock")
            continue
        raised, held = await count_flags(bench, 3000)
        flags += raised
        drops += not held
    bench = await start(dut, plants.make(16, seed=40), record)
    await cold_start(bench, 16)
    for n in (24, 32, 16, 32, 24):
        cycles, _ = await change_ratio(bench, n, COLD_START_LIMIT)
        record.check(cycles is not None, f"no lock after the change to N = {n}")
        await bench.run(32)
        raised, held = await count_flags(bench, 600)
        flags += raised
        drops += not held
    record.figures["monitor_false_flags"] = flags
    record.check(flags == 0, f"{flags} flags in locked runs")
    record.check(drops == 0, f"lock dropped in {drops} runs")
    record.save()


@cocotb.test()
async def band_move(dut):
    """at N = 16 a frequency step puts the centre in the fine code's top eighth: the band moves up by one, the
    fine code is re-centred and the loop relocks from the relock gear within the relock limit"""
    record = Record("band move at N = 16")
    bench = await start(dut, plants.make(16, seed=50), record)
    record.check(await cold_start(bench, 16) is not None, "no lock at N = 16")
    await bench.run(200)
    band, integ = bench.output("band"), bench.output("integ") >> 8
    plants.move_centre(bench.plant, band, bench.output("integ"), 3584 + 300 - integ)
    gears, moved_integ, moved_at, lock_cycles = set(), None, None, None
    for _ in range(4000):
        await bench.tick()
        if moved_integ is None and bench.output("band") != band:
            moved_integ, moved_at = bench.output("integ") >> 8, bench.cycle
        if moved_integ is None:
            continue
        gears.add(bench.output("gear"))
        if lock_cycles is None and locked(bench):
            lock_cycles = bench.cycle - moved_at
        if bench.output("state") == "locked":
            break
    record.check(bench.output("band") == band + 1, f"band {bench.output('band')} after the move, from {band}")
    record.check(moved_integ is not None and moved_integ < 3584 - 200, f"fine code {moved_integ} after the move")
    record.check(GEAR_FREQ not in gears, "frequency gear after the move")
    record.check(lock_cycles is not None and lock_cycles <= RELOCK_LIMIT, f"lock {lock_cycles} cycles after the move")
    record.check(locked(bench) and not failed(bench), f"state {bench.output('state')} after the move")
    record.figures.update(band_before=band, band_after=bench.output("band"), fine_after_move=moved_integ,
                          lock_cycles=lock_cycles)
    record.save()


@cocotb.test()
async def band_63_top_eighth(dut):
    """with the target at band 63 and the fine code in its top eighth no move is made and lock is asserted"""
    record = Record("lock at band 63 with the fine code in its top eighth")
    plant = plants.make(32, seed=60)
    plants.place_target(plant, 32, band=63, fine=3850)
    bench = await start(dut, plant, record)
    cycles = await cold_start(bench, 32, limit=1500)
    record.check(cycles is not None, f"no lock, state {bench.output('state')}")
    record.check(bench.output("band") == 63, f"band {bench.output('band')}")
    record.check(bench.output("integ") >> 8 >= 3584, f"fine code {bench.output('integ') >> 8} below the top eighth")
    await bench.run(500)
    record.check(locked(bench) and not failed(bench), f"state {bench.output('state')} 500 cycles later")
    record.figures.update(band=bench.output("band"), fine=bench.output("integ") >> 8, lock_cycles=cycles)
    record.save()


@cocotb.test()
async def band_0_bottom_eighth(dut):
    """with the target at fine 256 of band 0 the search ends in band 0, the fine code starts from its count and the
    cold start locks within the limit"""
    record = Record("cold start at band 0 with the target at fine 256")
    plant = plants.make(16, seed=80)
    plants.place_target(plant, 16, band=0, fine=256)
    bench = await start(dut, plant, record)
    cycles = await cold_start(bench, 16)
    record.check(cycles is not None, f"no lock within {COLD_START_LIMIT} cycles, state {bench.output('state')}")
    record.check(bench.output("band") == 0, f"band {bench.output('band')}")
    if cycles is not None:
        error = mean_error(bench.phases, 16)
        record.figures["mean_error_ppm"] = round(error * 1e6, 1)
        record.check(abs(error) < 2e-4, f"locked {error:.2e} off over 32 cycles")
    record.figures.update(band=bench.output("band"), fine=bench.output("integ") >> 8, lock_cycles=cycles)
    record.save()


@cocotb.test()
async def three_moves_fail(dut):
    """a target in a gap between bands makes the band move back and forth: the fourth move raises cal_fail"""
    record = Record("cal_fail after three band moves")
    plant = plants.make(24, seed=70)
    plants.open_gap(plant, 24, narrowing=8)
    bench = await start(dut, plant, record)
    # the largest gain shift lets the frequency gear slew to the rails quickly
    await bench.run_writes([(4, 3), (1, RATIOS[24]), (0, COLD_START)])
    bands, locks = [bench.output("band")], 0
    for _ in range(4000):
        await bench.tick()
        locks += bench.output("lock")
        if bench.output("band") != bands[-1] and bench.output("state") != "search":
            bands.append(bench.output("band"))
        if failed(bench):
            break
    record.check(failed(bench), f"cal_fail not raised, bands {bands}")
    record.check(locks == 0, f"lock asserted for {locks} cycles")
    record.figures["bands"] = bands
    record.save()


@cocotb.test()
async def random_traffic(dut):
    """random register writes, signs and tap32 edges: the RTL equals the twin at every edge in every state"""
    record = Record("random register traffic against the twin")
    rng = random.Random(11)
    bench = await start(dut, plants.RandomSource(rng), record)
    choices = [(0, [0, 1, 3, 7, 8, 9, 9, 9, 11]), (1, range(5)), (1, range(5)), (2, range(64)),
               (3, [0, 300, 2048, 3700, 4095]), (4, range(4)), (5, [0, 1]), (6, range(4096))]
    states = set()
    for cycle in range(12000):
        # bursts of writes, then long quiet stretches in which the sequences run on
        busy = (cycle // 1500) % 2 == 0
        if rng.random() < (0.03 if busy else 0.002):
            address, values = rng.choice(choices)
            bench.write(address, rng.choice(list(values)))
        await bench.tick()
        states.add(bench.output("state"))
    record.figures["states"] = sorted(states)
    record.check(len(states) >= 6, f"only the states {sorted(states)} were reached")
    record.save()


async def set_code(bench, address, code):
    """Writes a band or fine code in hold and runs until the output shows it. Returns the code lines then, or None
    if the code never arrived."""
    name = "band" if address == BAND_REGISTER else "fine"
    await bench.run_writes([(address, code)])
    await bench.run(3, until=lambda b: b.output(name) == code)
    if bench.output(name) != code:
        return None
    return unpack_lines(bench.output("lines"))


def line_misses(seen, band, fine):
    expected = expected_lines(band, fine)
    return [name for name in expected if seen[name] != expected[name]]


@cocotb.test()
async def code_lines_every_code(dut):
    """every fine code and every band code, written through registers 3 and 2 in hold, reaches the code lines as
    whetgear.codes decodes it"""
    record = Record("code lines of every fine and band code")
    bench = await start(dut, plants.Quiet(), record)
    missed = {}
    for fine in range(4096):
        seen = await set_code(bench, FINE_REGISTER, fine)
        wrong = ["fine never reached"] if seen is None else line_misses(seen, 32, fine)
        if wrong:
            missed[f"fine {fine}"] = wrong
    await set_code(bench, FINE_REGISTER, 2048)
    for band in range(64):
        seen = await set_code(bench, BAND_REGISTER, band)
        wrong = ["band never reached"] if seen is None else line_misses(seen, band, 2048)
        if wrong:
            missed[f"band {band}"] = wrong
    record.figures.update(codes_checked=4096 + 64, codes_missed=len(missed))
    record.check(not missed, f"{len(missed)} codes with wrong lines, first {dict(list(missed.items())[:4])}")
    record.save()


@cocotb.test()
async def segment_boundaries(dut):
    """at every segment boundary, 128 k - 1 to 128 k and back, exactly one segment line changes, the one that
    whetgear.codes names, so that the segments leave in the order that the fine_carry bench walks"""
    record = Record("one segment line changes at each segment boundary")
    bench = await start(dut, plants.Quiet(), record)
    changed_lines = []
    for k in range(1, codes.SEGMENTS + 1):
        below, above = 128 * k - 1, 128 * k
        expected = [j for j, (low, high) in enumerate(zip(codes.segment_lines(below), codes.segment_lines(above)))
                    if low != high]
        steps = [await set_code(bench, FINE_REGISTER, code) for code in (below, above, below)]
        if None in steps:
            record.check(False, f"boundary {k}: a code never reached the fine output")
            continue
        rising = [j for j in range(codes.SEGMENTS) if steps[0]["seg"][j] != steps[1]["seg"][j]]
        falling = [j for j in range(codes.SEGMENTS) if steps[1]["seg"][j] != steps[2]["seg"][j]]
        changed_lines.append(rising[0] if len(rising) == 1 else rising)
        record.check(rising == expected, f"{below} to {above}: segment lines {rising} changed, expected {expected}")
        record.check(falling == expected, f"{above} to {below}: segment lines {falling} changed, expected {expected}")
        record.check(steps[1]["bitn"] == codes.bit_lines(above) and steps[2]["bitn"] == codes.bit_lines(below),
                     f"boundary {k}: lower bit lines {steps[1]['bitn']} and {steps[2]['bitn']}")
    record.figures["changed_segment"] = changed_lines
    record.save()
