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


def test_relock_from_preset_codes_halves_the_gain_and_keeps_the_integrator():
    controller = Controller()
    write(controller, 3, 2000)
    write(controller, 0, 3)
    assert controller.gear == 1
    # late signs raise the code by the full gain, the integrator frozen
    controller.step(0, 0, 0)
    assert controller.fine == 2000 + 512 and controller.integ == 2000 << 8
    controller.step(0, 0, 0)
    assert controller.integ == 2000 << 8
    # first change: gain 256 steps, and still no integral step
    controller.step(1, 0, 0)
    assert controller.integ == 2000 << 8
    assert controller.fine == 2000 - 256
    controller.step(1, 0, 0)
    assert controller.integ == 2000 << 8


def test_preloaded_relock_releases_the_integrator_on_a_stall_at_a_small_gain():
    controller = Controller()
    filt = controller.filter
    write(controller, 3, 2000)
    write(controller, 0, 3)
    # three changes take the gain to 64 steps, the integrator frozen
    for early in (1, 0, 1):
        controller.step(early, 0, 0)
    controller.step(0, 0, 0)
    assert filt.gain == 64 << 8 and controller.integ == 2000 << 8 and filt.released == 0
    # five equal signs in a row: released, integral step 64/16 from the fifth
    stepped(controller, 3)
    assert controller.integ == 2000 << 8
    controller.step(0, 0, 0)
    assert filt.released == 1 and controller.integ == 2004 << 8
    # at a change the gain halves and the integral stays released
    controller.step(1, 0, 0)
    assert filt.gain == 32 << 8 and filt.released == 1 and controller.integ == 2002 << 8


def test_preloaded_relock_keeps_its_integrator_on_a_run_at_a_large_gain():
    controller = Controller()
    write(controller, 3, 2000)
    write(controller, 0, 3)
    stepped(controller, 20)
    assert controller.filter.released == 0 and controller.integ == 2000 << 8


def test_relock_after_the_frequency_gear_releases_the_integrator_at_the_first_change():
    controller = Controller()
    filt = controller.filter
    filt.evaluate(0, 2, 0, 0, 0)
    filt.commit()
    filt.freq_armed, filt.freq_count, filt.freq_changes = 1, 63, 8
    filt.freq_sum = 2000 << 8 << 6
    filt.history, filt.last_early = 3, 0
    filt.evaluate(0, 0, 0, 0, 0)
    filt.commit()
    assert filt.gear == 1 and filt.preloaded == 0
    start = filt.integ
    filt.history = 3
    filt.evaluate(1, 0, 0, 0, 0)
    filt.commit()
    # first change: gain 256 steps, integral step 256/8 down
    assert filt.integ == start - (32 << 8)


def test_band_move_relocks_with_the_integral_running_from_the_first_cycle():
    controller = Controller()
    sequencer, filt = controller.sequencer, controller.filter
    controller.registers.auto_mode = 1
    sequencer.state, filt.gear, filt.integ = 4, 2, 3600 << 8
    controller.step(0, 0, 0)
    assert (controller.state, controller.band, controller.gear) == ("settle", 33, 0)
    assert controller.integ == (3600 - 800) << 8
    stepped(controller, 5)
    assert controller.gear == 1 and (filt.released, filt.preloaded) == (1, 0)
    # no sign change yet: gain 512 steps, integral step 64 up
    controller.step(0, 0, 0)
    assert controller.integ == (2800 + 64) << 8
    assert controller.fine == 2800 + 64 + 512


def test_tracking_integral_is_larger_in_its_first_window():
    controller = Controller()
    write(controller, 3, 1500)
    write(controller, 0, 7)
    assert controller.gear == 2 and controller.filter.fresh == 1
    gain = controller.parameters.track_gain
    controller.step(0, 0, 0)
    assert controller.integ == (1500 << 8) + (gain >> controller.parameters.entry_ishift)
    stepped(controller, 63)
    assert controller.filter.fresh == 0
    before = controller.integ
    controller.step(0, 0, 0)
    assert controller.integ - before == controller.filter.gain >> controller.parameters.track_ishift


def test_average_follows_outside_tracking_and_is_the_running_mean_in_it():
    controller = Controller()
    average = controller.average
    average.evaluate(0, 1000 << 8)
    average.commit()
    assert average.average == 1000 << 8
    # 1000 then 1064: the first tracking value replaces, the second is weighed a half
    for value in (1000, 1064):
        average.evaluate(1, value << 8)
        average.commit()
    assert average.average == 1032 << 8
    # a long run of one value settles on it, and one far value then moves it by 1/256 of the distance only
    for _ in range(2000):
        average.evaluate(1, 1100 << 8)
        average.commit()
    assert abs(average.average - (1100 << 8)) <= 256
    before = average.average
    average.evaluate(1, 1356 << 8)
    average.commit()
    assert average.average - before == ((1356 << 8) - before) >> 8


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
        store.evaluate(0, 1, 0, ratio, 20, integ)
        store.commit()
    # 10 codes at N = 16 are 13.3 at N = 24 and 16.2 at N = 32
    store.evaluate(0, 1, 1, 0, 20, 1010 << 8)
    store.commit()
    assert store.read(0) == (1, 20, 1010 << 8)
    assert store.read(2) == (1, 20, (3000 << 8) + 3395)
    assert store.read(4) == (1, 20, (2000 << 8) + 4152)
    # and 16.2 codes down at N = 32 are 10 at N = 16 and 13.3 at N = 24, but for the rounding
    store.evaluate(0, 1, 1, 4, 20, 2000 << 8)
    store.commit()
    assert store.read(0) == (1, 20, (1000 << 8) + 1)
    assert store.read(2) == (1, 20, (3000 << 8) + 3)
    # a band that moved in between carries nothing
    store.evaluate(0, 1, 1, 0, 21, 500 << 8)
    store.commit()
    assert store.read(2)[2] == (3000 << 8) + 3
    assert store.read(1)[0] == 0


def test_store_update_without_carry_writes_only_its_own_entry():
    controller = Controller()
    store = controller.store
    for ratio, integ in ((0, 1000 << 8), (2, 3000 << 8)):
        store.evaluate(0, 1, 0, ratio, 20, integ)
        store.commit()
    store.evaluate(0, 1, 0, 0, 20, 1010 << 8)
    store.commit()
    assert store.read(0)[2] == 1010 << 8
    assert store.read(2)[2] == 3000 << 8


def test_carry_weights_written_by_ratio_replace_the_divide_ratios():
    controller = Controller()
    store = controller.store
    for ratio, integ in ((0, 1000 << 8), (2, 3000 << 8)):
        store.evaluate(0, 1, 0, ratio, 20, integ)
        store.commit()
    # out weight 300 at N = 16 and in weight 700 at N = 24: 10 codes are 10 * 300 * 700 / 2^17 = 16.02 at N = 24
    for data in (0 << 13 | 300, 2 << 13 | 1 << 12 | 700):
        write(controller, 7, data)
    assert store.out_weight[0] == 300 and store.in_weight[2] == 700
    assert store.out_weight[2] == 584 and store.in_weight[0] == 169
    store.evaluate(0, 1, 1, 0, 20, 1010 << 8)
    store.commit()
    carried = (10 << 8) * 300 * 700 >> 17
    assert store.read(2)[2] == (3000 << 8) + carried
    # and back at the reset weights of N = 24 and N = 16, which do not undo it
    store.evaluate(0, 1, 1, 2, 20, 3000 << 8)
    store.commit()
    assert store.read(0)[2] == (1010 << 8) + (-carried * 584 * 169 >> 17)


def test_reset_carry_weights_scale_the_drift_by_the_ratio_to_the_power_0_7():
    store = Controller().store
    for index in range(8):
        for other in range(8):
            scale = store.out_weight[index] * store.in_weight[other] / 2 ** 17
            assert scale == pytest.approx(((other + 4) / (index + 4)) ** 0.7, rel=4e-3)


def test_garbled_input_is_refused():
    with pytest.raises(TypeError):
        Controller(track_gian=512)
    controller = Controller()
    with pytest.raises(ValueError):
        controller.write(16, 0)
    with pytest.raises(ValueError):
        controller.write(0, 1 << 16)


def searched_start(n, band_0_error, rate=1.02):
    """Cold start on a ring whose band b runs at N f_ref (1 + band_0_error) rate^b (1 + 5e-5 (fine - 2048)), up to
    the end of the band search. Returns the band found and the fine code of the integrator after it."""
    controller = Controller()
    write(controller, 1, n // 4 - 4)
    write(controller, 0, 9)
    edges = 0.0
    for _ in range(1000):
        frequency = n * (1 + band_0_error) * rate ** controller.band * (1 + 5e-5 * (controller.fine - 2048))
        edges += frequency / 32
        controller.step(0, int(edges), 1)
        if controller.state == "settle":
            break
    return controller.band, controller.integ >> 8


def target_code(band_0_error, band, rate=1.02):
    return 2048 - ((1 + band_0_error) * rate ** band - 1) / 5e-5


@pytest.mark.parametrize("n, error", [(16, 0.07), (16, 0.09), (32, 0.05)])
def test_search_ending_in_band_0_presets_the_fine_code_from_its_count(n, error):
    band, fine = searched_start(n, error)
    assert band == 0
    assert fine < 2048 and abs(fine - target_code(error, 0)) < 700


@pytest.mark.parametrize("n, error", [(16, -0.07), (32, -0.05)])
def test_search_ending_in_band_63_presets_the_fine_code_from_its_count(n, error):
    rate = 1.0001
    band, fine = searched_start(n, error, rate)
    assert band == 63
    assert fine > 2048 and abs(fine - target_code(error, 63, rate)) < 700


def test_search_inside_the_range_leaves_mid_scale():
    band, fine = searched_start(24, -0.4)
    assert 0 < band < 63 and fine == 2048
