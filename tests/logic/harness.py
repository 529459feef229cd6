"""Drives whetgear_bench around the loop model's analog side and checks the RTL against its Python twin at every
rising edge of ref_clk."""

from collections import deque
from functools import lru_cache

from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from whetgear import codes
from whetgear.control import STATE_NAMES, Controller

PERIOD_PS = 10_000
TAP_PULSE_PS = 2_000
TAP_SLOTS = 4
FIELDS = ("band", "fine", "ratio", "en", "lock", "gear", "cal_fail", "flag", "lines", "integ", "state")
# the code-line ports of whetgear_cosim and their groups, from bit 0 up
LINE_PORTS = (("lines", (("bitn", 7), ("ba", 4), ("bb", 4), ("bc", 4), ("bd", 4), ("bt", 3))),
              ("seg_lines", (("seg", 31),)))
# ring phase kept for the mean frequency over the last 32 periods
PHASE_SAMPLES = 33


class BenchError(Exception):
    """The bench itself can't go on: the plant gave something that the harness can't drive."""


def unpack(dout):
    return dict(band=dout & 63, fine=(dout >> 6) & 4095, ratio=(dout >> 18) & 7, en=(dout >> 21) & 1,
                lock=(dout >> 22) & 1, gear=(dout >> 23) & 3, cal_fail=(dout >> 25) & 1, flag=(dout >> 26) & 1)


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit not in "01")


def unpack_lines(ports):
    """The line groups of the values of lines and seg_lines, each a list of bits from bit 0 up."""
    groups = {}
    for value, (_, layout) in zip(ports, LINE_PORTS):
        shift = 0
        for name, width in layout:
            groups[name] = [(value >> (shift + k)) & 1 for k in range(width)]
            shift += width
    return groups


def expected_lines(band, fine):
    return dict(bitn=codes.bit_lines(fine), seg=codes.segment_lines(fine), **codes.band_lines(band))


@lru_cache(maxsize=None)
def pack_lines(band, fine):
    """The values of lines and seg_lines for a band and fine code."""
    groups, ports = expected_lines(band, fine), []
    for _, layout in LINE_PORTS:
        value, shift = 0, 0
        for name, width in layout:
            value |= sum(bit << k for k, bit in enumerate(groups[name])) << shift
            shift += width
        ports.append(value)
    return tuple(ports)


def output_values(dut):
    return [dut.dout.value, *(getattr(dut, port).value for port, _ in LINE_PORTS)]


class Bench:
    def __init__(self, dut, plant, **parameters):
        self.dut = dut
        self.plant = plant
        self.twin = Controller(**parameters)
        self.cycle = 0
        self.mismatches = []
        self.unknown_outputs = 0
        self.pending = None
        self.last_tap_ps = -PERIOD_PS
        self.paused = False
        self.seen = None
        self.phases = deque(maxlen=PHASE_SAMPLES)

    # stimulus

    def write(self, address, data):
        if self.pending is not None:
            raise BenchError(f"two register writes queued for one edge: {self.pending} and {(address, data)}")
        self.pending = (address, data)

    def drive(self, early, bias_ok, write):
        dut = self.dut
        dut.early_next.value = int(early)
        dut.bias_ok_next.value = int(bias_ok)
        dut.reg_we_next.value = int(write is not None)
        if write is not None:
            dut.reg_addr_next.value = write[0]
            dut.reg_wdata_next.value = write[1]

    def schedule_taps(self, times_s):
        """Schedules this period's tap32 rising edges, given in s from the rising edge of ref that starts it. The
        schedule is written 1 ps after that edge."""
        times = [min(max(round(t * 1e12), 2), PERIOD_PS - 1) for t in times_s]
        if len(times) > TAP_SLOTS:
            raise BenchError(f"{len(times)} tap32 edges in one reference period")
        for at in times:
            if at - self.last_tap_ps < 2 * TAP_PULSE_PS:
                raise BenchError(f"tap32 edges {at - self.last_tap_ps} ps apart")
            self.last_tap_ps = at
        self.last_tap_ps -= PERIOD_PS
        self.dut.tap_edges.value = len(times)
        self.dut.tap_times.value = sum((at - 1) << (16 * slot) for slot, at in enumerate(times))
        # every write must change tap_go to wake the slots, also the first after a reset
        self.dut.tap_go.value = 1 - int(self.dut.tap_go.value)

    # observation

    def twin_outputs(self):
        twin = self.twin
        return dict(band=twin.band, fine=twin.fine, ratio=twin.ratio, en=twin.en, lock=twin.lock, gear=twin.gear,
                    cal_fail=twin.cal_fail, flag=twin.flag, lines=pack_lines(twin.band, twin.fine),
                    integ=twin.integ, state=twin.sequencer.state)

    def rtl_outputs(self):
        dout, *lines = output_values(self.dut)
        unknown = sum(unknown_bits(value) for value in (dout, *lines))
        self.unknown_outputs += unknown
        if unknown:
            return None
        ctrl = self.dut.dut.ctrl
        outputs = unpack(int(dout))
        outputs.update(lines=tuple(map(int, lines)), integ=int(ctrl.filter.integ.value),
                       state=int(ctrl.sequencer.state.value))
        return outputs

    def output(self, name):
        """The RTL's output after the last edge, None while any output bit is unknown."""
        if self.seen is None:
            return None
        if name == "state":
            return STATE_NAMES[self.seen["state"]]
        return self.seen[name]

    def compare(self, expected):
        seen = self.seen = self.rtl_outputs()
        if seen == expected:
            return
        if seen is None:
            differ = ["unknown output bits"]
        else:
            differ = [f"{name} {seen[name]} against {expected[name]}" for name in FIELDS
                      if seen[name] != expected[name]]
        self.mismatches.append(f"cycle {self.cycle}: " + ", ".join(differ))

    # time

    async def reset(self, cycles=3):
        """Asserts rst_n at a falling edge of ref and releases it at a falling edge, half a cycle before edge 1."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 0
        self.drive(self.plant.early, self.plant.bias_ok, None)
        for _ in range(cycles):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.unknown_outputs += sum(unknown_bits(value) for value in output_values(dut))
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.pending = None
        self.twin.reset(self.plant.tap32_edges)
        self.twin.step(self.plant.early, self.plant.tap32_edges, self.plant.bias_ok)
        await self.edge()

    async def edge(self):
        """Takes the next rising edge of ref, compares the RTL's outputs with the twin's and returns 1 ps later,
        where the next period's stimulus can be written."""
        await RisingEdge(self.dut.ref_clk)
        self.cycle += 1
        await ReadOnly()
        self.compare(self.twin_outputs())
        await Timer(1, "ps")

    async def tick(self):
        """One reference period: the plant runs with the codes set at the last edge, and the next edge is taken."""
        plant, twin = self.plant, self.twin
        if not self.paused:
            plant.cycle(twin.band, twin.fine, twin.ratio, twin.en)
            self.schedule_taps(plant.tap32_times_s)
            self.phases.append(getattr(plant, "phase", None))
        write, self.pending = self.pending, None
        self.drive(plant.early, plant.bias_ok, write)
        if write is not None:
            twin.write(*write)
        twin.step(plant.early, plant.tap32_edges, plant.bias_ok)
        await self.edge()

    async def run(self, cycles, until=None):
        """Runs up to cycles periods, or until until(bench) holds after an edge. Returns the periods run."""
        for count in range(1, cycles + 1):
            await self.tick()
            if until is not None and until(self):
                return count
        return cycles

    async def run_writes(self, writes):
        for address, data in writes:
            self.write(address, data)
            await self.tick()
