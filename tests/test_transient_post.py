import math

import pytest

from benches import transient_post as post

TAU = 20e-9


def two_rises(shape, first, second, junction_shape=None):
    """Waves with rises at 300 ns and 1200 ns, each shape(time since its edge, parameter), then full scale.
    The junction carries the pin's current unless it has a shape of its own."""
    time = [n * 1e-9 for n in range(2201)]

    def wave(shape):
        value = []
        for t in time:
            if t < 300e-9 or 1000e-9 <= t < 1200e-9:
                value.append(0.2e-3)
            elif t < 1000e-9:
                value.append(shape(t - 300e-9, first))
            elif t < 1900e-9:
                value.append(shape(t - 1200e-9, second))
            else:
                value.append(25.6e-3)
        return value

    led = wave(shape)
    junction = led if junction_shape is None else wave(junction_shape)
    return [time, led, [1e-3] * len(time), [0.7] * len(time), junction]


def response(edge, start, stop, tau=TAU, until=1e-6, step=1e-9, delay=0.0):
    time = [n * step for n in range(int(until / step) + 1)]
    value = [start if t < edge + delay else stop + (start - stop) * math.exp(-(t - edge - delay) / tau) for t in time]
    return time, value


def test_exponential_rise_settles_in_ln100_tau():
    time, value = response(200e-9, 0.2e-3, 6.6e-3)
    assert post.settle_time(time, value, 200e-9, 900e-9) == pytest.approx(TAU * math.log(100), rel=0.02)


def test_exponential_fall_settles_in_ln100_tau():
    time, value = response(200e-9, 6.6e-3, 0.2e-3, tau=2 * TAU)
    assert post.settle_time(time, value, 200e-9, 900e-9) == pytest.approx(2 * TAU * math.log(100), rel=0.02)


def test_delay_counts_from_the_edge():
    time, value = response(200e-9, 0, 1e-3, delay=30e-9)
    assert post.settle_time(time, value, 200e-9, 900e-9) == pytest.approx(30e-9 + TAU * math.log(100), rel=0.02)


def test_unsettled_step_reads_its_whole_window():
    time, value = response(200e-9, 0, 1e-3, tau=1e-6, until=2e-6)
    time, value = time, [v + 1e-3 * (t > 800e-9) * (t - 800e-9) / 1e-7 for t, v in zip(time, value)]
    assert post.settle_time(time, value, 200e-9, 900e-9) == pytest.approx(700e-9, rel=0.01)


def test_flat_step_fails():
    time, value = response(200e-9, 1e-3, 1e-3)
    with pytest.raises(post.BadInput):
        post.settle_time(time, value, 200e-9, 900e-9)


@pytest.mark.parametrize("taus", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_slowest_rise_in_either_order(taus):
    waves = two_rises(lambda t, tau: 6.6e-3 - 6.4e-3 * math.exp(-t / tau), *taus)
    steps = [("rise", 300e-9, 990e-9), ("rise", 1200e-9, 1790e-9), ("full", 1900e-9, 2200e-9)]
    found = post.figures(waves, steps, 1.8)
    assert found["settle_rise_ns"] == pytest.approx(30 * math.log(100), rel=0.02)
    assert found["settle_rise1_ns"] == pytest.approx(taus[0] * 1e9 * math.log(100), rel=0.02)


def test_full_scale_error_and_power():
    time = [n * 1e-9 for n in range(1001)]
    led = [25.6e-3 * 1.02 * (t > 100e-9) for t in time]
    waves = [time, led, [1.5e-3] * 1001, [0.7] * 1001, led]
    found = post.figures(waves, [("rise", 100e-9, 500e-9), ("full", 600e-9, 1000e-9)], 1.8)
    assert found["fs_error_pct"] == pytest.approx(2.0)
    assert found["core_power_mw"] == pytest.approx(2.7)
    assert found["pin_fs_v"] == pytest.approx(0.7)


def test_mean_weights_by_time():
    assert post.mean([0, 1, 3], [0, 1, 1], 0, 3) == pytest.approx(2.5 / 3)


def test_window_outside_the_run_fails():
    with pytest.raises(post.BadInput):
        post.mean([0, 1], [0, 0], 0, 2)


def test_wrdata_columns_are_read():
    waves = post.read_waves("0 1 0 2 0 3\n1e-9 4 1e-9 5 1e-9 6\n")
    assert waves == [[0, 1e-9], [1, 4], [2, 5], [3, 6]]


@pytest.mark.parametrize("text", ["", "0 1\n", "0 1 0\n1 2 1\n", "0 1\n0 2\n", "0 x\n1 2\n"])
def test_garbled_waves_fail(text):
    with pytest.raises(post.BadInput):
        post.read_waves(text)


@pytest.mark.parametrize("text", ["supply 1.8\nrise 1 2\n", "rise 1 2\nfull 3 4\n", "supply 1.8\nrise 2 1\nfull 3 4\n", "supply 1.8\nwobble 1 2\nfull 3 4\n"])
def test_garbled_steps_fail(text):
    with pytest.raises(post.BadInput):
        post.read_steps(text)


def test_missing_files_fail(tmp_path, capsys):
    assert post.main([str(tmp_path)]) == 1
    assert "settle" not in capsys.readouterr().out


# SETTLED LEVEL

def two_exponentials(edge, fast, slow, share, until=1e-6, step=1e-9):
    time = [n * step for n in range(int(until / step) + 1)]
    value = [0.2e-3 if t < edge else 6.6e-3 - 6.4e-3 * ((1 - share) * math.exp(-(t - edge) / fast) + share * math.exp(-(t - edge) / slow))
             for t in time]
    return time, value


def test_slow_tail_is_judged_against_its_settled_level():
    # 5 % of the step in a 150 ns tail: the last 50 ns of a 400 ns window still
    # sit 0.4 % short, which alone would read about 190 ns
    time, value = two_exponentials(200e-9, 15e-9, 150e-9, 0.05)
    assert post.settle_time(time, value, 200e-9, 600e-9) == pytest.approx(150e-9 * math.log(5), rel=0.02)
    final, tail = post.settled_level(time, value, 200e-9, 600e-9)
    assert final == pytest.approx(6.6e-3, rel=1e-4)
    assert tail == pytest.approx(150e-9, rel=0.02)


def test_flat_end_needs_no_tail():
    time, value = response(200e-9, 0.2e-3, 6.6e-3)
    final, tail = post.settled_level(time, value, 200e-9, 900e-9)
    assert final == pytest.approx(6.6e-3, rel=1e-6)
    assert tail is None or tail < 25e-9


def test_overshoot_of_a_rise():
    time = [n * 1e-9 for n in range(1001)]
    value = [0 if t < 200e-9 else 1e-3 * (1 + 0.1 * math.exp(-(t - 200e-9) / 20e-9) * (t > 210e-9)) for t in time]
    assert post.overshoot(time, value, 200e-9, 900e-9) == pytest.approx(10 * math.exp(-0.5), rel=0.05)


def test_monotonic_rise_has_no_overshoot():
    time, value = response(200e-9, 0.2e-3, 6.6e-3)
    assert post.overshoot(time, value, 200e-9, 900e-9) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slows", [(40e-9, 120e-9), (120e-9, 40e-9)])
def test_slowest_tail_in_either_order(slows):
    waves = two_rises(lambda t, tau: 6.6e-3 - 6.4e-3 * 0.1 * math.exp(-t / tau), *slows)
    steps = [("rise", 300e-9, 700e-9), ("rise", 1200e-9, 1600e-9), ("full", 1900e-9, 2200e-9)]
    found = post.figures(waves, steps, 1.8)
    assert found["settle_tail_max_ns"] == pytest.approx(120, rel=0.02)
    assert found["settle_rise_ns"] == pytest.approx(120 * math.log(10), rel=0.02)


@pytest.mark.parametrize("peaks", [(0.02, 0.08), (0.08, 0.02)])
def test_largest_overshoot_in_either_order(peaks):
    waves = two_rises(lambda t, peak: 0.2e-3 + 0.8e-3 * (1 + peak * math.exp(-t / 10e-9) * (t > 5e-9)), *peaks)
    steps = [("rise", 300e-9, 700e-9), ("rise", 1200e-9, 1600e-9), ("full", 1900e-9, 2200e-9)]
    found = post.figures(waves, steps, 1.8)
    assert found["rise_overshoot_pct"] == pytest.approx(8 * math.exp(-0.5), rel=0.05)
    assert found["pin_overshoot_pct"] == pytest.approx(8 * math.exp(-0.5), rel=0.05)


def peaked(t, peak):
    return 0.2e-3 + 6.4e-3 * (1 + peak * math.exp(-t / 10e-9) * (t > 5e-9))


@pytest.mark.parametrize("peaks", [(0.05, 0.2), (0.2, 0.05)])
def test_overshoot_row_reads_the_junction(peaks):
    # the junction's peaks are the pin's in reverse order, and its second rise is flat
    waves = two_rises(lambda t, rise: peaked(t, peaks[rise - 1]), 1, 2,
                      junction_shape=lambda t, rise: peaked(t, peaks[2 - rise]) if rise == 1 else peaked(t, 0.0))
    steps = [("rise", 300e-9, 700e-9), ("rise", 1200e-9, 1600e-9), ("full", 1900e-9, 2200e-9)]
    found = post.figures(waves, steps, 1.8)
    assert found["rise_overshoot_pct"] == pytest.approx(peaks[1] * 100 * math.exp(-0.5), rel=0.05)
    assert found["pin_overshoot_pct"] == pytest.approx(max(peaks) * 100 * math.exp(-0.5), rel=0.05)


def test_rise_without_overshoot_reads_zero():
    waves = two_rises(lambda t, tau: 6.6e-3 - 6.4e-3 * math.exp(-t / tau), 10e-9, 20e-9)
    steps = [("rise", 300e-9, 990e-9), ("rise", 1200e-9, 1790e-9), ("full", 1900e-9, 2200e-9)]
    found = post.figures(waves, steps, 1.8)
    assert found["rise_overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_unsettled_junction_leaves_the_overshoot_out():
    # the junction still climbs at the window's end, so it has no settled level to judge a peak against
    waves = two_rises(lambda t, tau: 6.6e-3 - 6.4e-3 * math.exp(-t / tau), 10e-9, 20e-9,
                      junction_shape=lambda t, tau: 0.2e-3 + 6.4e-3 * t / 700e-9)
    steps = [("rise", 300e-9, 990e-9), ("rise", 1200e-9, 1790e-9), ("full", 1900e-9, 2200e-9)]
    found = post.figures(waves, steps, 1.8)
    assert "rise_overshoot_pct" not in found
    assert "pin_overshoot_pct" in found


def write_run(folder, waves, steps_text):
    lines = [" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) for row in zip(*waves)]
    (folder / "transient_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "transient_steps.txt").write_text(steps_text)


STEPS_TEXT = "supply 1.8\nrise 3e-7 7e-7\nrise 1.2e-6 1.6e-6\nfull 1.9e-6 2.2e-6\n"


def test_main_prints_the_junction_overshoot(tmp_path, capsys):
    write_run(tmp_path, two_rises(peaked, 0.1, 0.03), STEPS_TEXT)
    assert post.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rise_overshoot_pct"]) == pytest.approx(10 * math.exp(-0.5), rel=0.05)


def test_waves_without_the_junction_fail(tmp_path, capsys):
    write_run(tmp_path, two_rises(peaked, 0.1, 0.03)[:4], STEPS_TEXT)
    assert post.main([str(tmp_path)]) == 1
    assert "overshoot" not in capsys.readouterr().out


def test_garbled_junction_column_fails(tmp_path, capsys):
    write_run(tmp_path, two_rises(peaked, 0.1, 0.03), STEPS_TEXT)
    wave = tmp_path / "transient_wave.txt"
    lines = wave.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0] + " nan"
    wave.write_text("\n".join(lines) + "\n")
    assert post.main([str(tmp_path)]) == 1
    assert "overshoot" not in capsys.readouterr().out


# DRIFT AT THE WINDOW'S END

def creeping(rate, tau=10e-9):
    """A 6.4 mA rise with tau plus a creep of rate times the step every 50 ns after it."""
    time = [n * 1e-9 for n in range(1001)]
    value = [0.2e-3 if t < 200e-9 else 0.2e-3 + 6.4e-3 * (1 - math.exp(-(t - 200e-9) / tau) + rate * (t - 200e-9) / 50e-9)
             for t in time]
    return time, value


def test_small_creep_counts_as_settled():
    # 0.02 % of the step every 50 ns: 0.04 % between the first and last block, under a tenth of the band
    time, value = creeping(2e-4)
    assert post.settle_time(time, value, 200e-9, 600e-9) == pytest.approx(10e-9 * math.log(100), rel=0.15)
    assert post.drift(time, value, 200e-9, 600e-9) == pytest.approx(0.04 / 1.0015, rel=0.01)


def test_large_creep_reads_the_whole_window():
    time, value = creeping(1e-3)
    assert post.settle_time(time, value, 200e-9, 600e-9) == pytest.approx(400e-9)


@pytest.mark.parametrize("rates", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_largest_drift_in_either_order(rates):
    first, second = creeping(rates[0]), creeping(rates[1])
    time = first[0] + [1001e-9 + t for t in second[0]]
    led = first[1] + second[1]
    waves = [time, led, [1e-3] * len(time), [0.7] * len(time), led]
    steps = [("rise", 200e-9, 600e-9), ("rise", 1201e-9, 1601e-9), ("full", 1700e-9, 2000e-9)]
    found = post.figures(waves, steps, 1.8)
    assert found["end_drift_max_pct"] == pytest.approx(0.06 / 1.00225, rel=0.01)
