import pytest

from whetgear.control import Controller, binary, gray


def stepped(controller, cycles, early=0, tap32_edges=0, bias_ok=0):
    for _ in range(cycles):
        controller.step(early, tap32_edges, bias_ok)


def write(controller, address, data, early=0):
    controller.write(address, data)
    controller.step(early, 0, 0)


def test_reset_state():
    controller = Controller()
    assert (controller.band, controller.fine, controller.ratio, controller.en) == (32, 2048, 0, 0)
    assert (controller.lock, controller.gear, controller.cal_fail, controller.flag) == (0, 0, 0, 0)
    assert controller.integ == 2048 << 8
    assert controller.state == "idle"


def test_register_preset_reaches_outputs_at_the_next_edge():
    controller = Controller()
    controller.write(2, 39)
    assert controller.band == 32
    controller.step(0, 0, 0)
    assert controller.band == 39
    write(controller, 1, 4)
    write(controller, 3, 1931)
    assert controller.integ == 1931 << 8
    controller.step(0, 0, 0)
    assert (controller.ratio, controller.fine) == (4, 1931)
    write(controller, 0, 1)
    assert controller.en == 1 and controller.gear == 0


def test_relock_halves_the_gain_and_releases_the_integrator_at_the_first_change():
    controller = Controller()
    write(controller, 3, 2000)
    write(controller, 0, 3)
    assert controller.gear == 1
    # late signs raise the code by the full gain, the integrator frozen
    controller.step(0, 0, 0)
    assert controller.fine == 2000 + 512 and controller.integ == 2000 << 8
    controller.step(0, 0, 0)
    assert controller.integ == 2000 << 8
    # first change: gain 256 steps, integral step 256/8 down
    controller.step(1, 0, 0)
    assert controller.integ == (2000 - 32) << 8
    assert controller.fine == 2000 - 32 - 256
    controller.step(1, 0, 0)
    assert controller.integ == (2000 - 64) << 8


def test_delta_sigma_mean_is_the_fraction():
    controller = Controller()
    write(controller, 3, 1000)
    controller.filter.integ = (1000 << 8) + 77
    total = 0
    for _ in range(256):
        controller.step(0, 0, 0)
        total += controller.fine
    assert total == 256 * 1000 + 77


@pytest.mark.parametrize("value", [0, 1, 2, 3, 100, 511, 512, 1023])
def test_gray_code_round_trip(value):
    assert binary(gray(value)) == value
    assert bin(gray(value) ^ gray(value + 1)).count("1") == 1


def test_tap_count_lags_by_one_cycle_after_the_synchroniser_fills():
    controller = Controller()
    counts = []
    for cycle in range(1, 8):
        controller.step(0, 10 * cycle, 0)
        controller.tap_counter.evaluate()
        counts.append(controller.tap_counter.count)
    # the first two tap32 edges fill the reset synchroniser; the count read after edge k is the counter at edge k - 1
    assert counts == [0, 8, 18, 28, 38, 48, 58]


def run_monitor(window_count, n=16):
    controller = Controller()
    monitor = controller.monitor
    for cycle in range(1, 3 * 128 + 2):
        monitor.evaluate(1, 0, n // 4 - 4, (cycle * window_count // 256) & 1023)
        monitor.commit()
    return monitor.flag, monitor.good


@pytest.mark.parametrize("n", [16, 32])
def test_monitor_flags_two_counts_off_and_not_one(n):
    assert run_monitor(8 * n, n) == (0, 1)
    assert run_monitor(8 * n + 1, n) == (0, 1)
    assert run_monitor(8 * n - 1, n) == (0, 1)
    assert run_monitor(8 * n + 2, n) == (1, 0)
    assert run_monitor(8 * n - 2, n) == (1, 0)


def test_store_carries_the_drift_scaled_by_the_divide_ratios_only_at_the_same_band():
    controller = Controller()
    store = controller.store
    for ratio, integ in ((0, 1000 << 8), (2, 3000 << 8), (4, 2000 << 8)):
        store.evaluate(0, 1, ratio, 20, integ)
        store.commit()
    # 10 codes at N = 16 are 15 at N = 24 and 20 at N = 32
    store.evaluate(0, 1, 0, 20, 1010 << 8)
    store.commit()
    assert store.read(0) == (1, 20, 1010 << 8)
    assert store.read(2) == (1, 20, 3015 << 8)
    assert store.read(4) == (1, 20, 2020 << 8)
    # and 20 codes down at N = 32 are 10 at N = 16 and 15 at N = 24
    store.evaluate(0, 1, 4, 20, 2000 << 8)
    store.commit()
    assert store.read(0) == (1, 20, 1000 << 8)
    assert store.read(2) == (1, 20, 3000 << 8)
    # a band that moved in between carries nothing
    store.evaluate(0, 1, 0, 21, 500 << 8)
    store.commit()
    assert store.read(2)[2] == 3000 << 8
    assert store.read(1)[0] == 0


def test_garbled_input_is_refused():
    with pytest.raises(TypeError):
        Controller(track_gian=512)
    controller = Controller()
    with pytest.raises(ValueError):
        controller.write(16, 0)
    with pytest.raises(ValueError):
        controller.write(0, 1 << 16)
