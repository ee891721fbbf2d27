import pytest

from tools import mapping, wiring


def planned_waves(units=mapping.units, step=1e-9, codes=wiring.CODES):
    """Ideal node currents: each code's planned units plus the bias legs, from its load edge on."""
    stop = wiring.load_edge(len(codes))
    time = [n * step for n in range(int(stop / step) + 1)]
    columns = [[] for _ in wiring.PROBES]
    for t in time:
        index = max(0, min(len(codes) - 1, int((t - wiring.START) // (wiring.HOLD * wiring.PERIOD))))
        code = codes[index] if t >= wiring.START else 0
        planned = units(code)
        for column, node in zip(columns, wiring.PROBES):
            column.append((planned[node] + wiring.bias_units(node)) * wiring.UNIT)
    return [time, *columns]


def test_planned_wiring_passes():
    misrouted, checked, worst = wiring.check(planned_waves())
    assert (misrouted, checked) == (0, 8 * len(wiring.CODES))
    assert worst == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_miss_is_the_larger_in_either_order(first, second):
    def off(code):
        found = mapping.units(code)
        if code == 1:
            found["IN0"] += first
        if code == 2:
            found["D1"] -= second
        return found
    misrouted, _, worst = wiring.check(planned_waves(off))
    assert misrouted == 0
    assert worst == pytest.approx(0.3, abs=1e-6)


def test_reversed_lsb_bits_are_caught():
    def reversed_bits(code):
        lsb = code & 63
        flipped = int(f"{lsb:06b}"[::-1], 2)
        return mapping.units(code - lsb + flipped)
    misrouted, _, _ = wiring.check(planned_waves(reversed_bits))
    assert misrouted >= 6


def test_swapped_mirrors_one_and_two_are_caught():
    def swapped(code):
        found = mapping.units(code)
        if (code >> 6) // 4 in (1, 2):
            lsb = code & 63
            found[f"IN{(code >> 6) // 4}"] -= lsb
            found[f"IN{3 - (code >> 6) // 4}"] += lsb
        return found
    misrouted, _, _ = wiring.check(planned_waves(swapped))
    assert misrouted >= 4


def test_sinking_sign_is_accepted():
    time, *columns = planned_waves()
    misrouted, _, _ = wiring.check([time, *[[-value for value in column] for column in columns]])
    assert misrouted == 0


def test_code_waves_put_code_255_on_the_bus():
    waves = wiring.code_waves(1.8)
    assert len(waves) == 10 and all(wave.startswith("PWL(0 0") for wave in waves)
    assert "1.8" in waves[0] and "1.8" in waves[9]


def test_ragged_waves_fail():
    with pytest.raises(wiring.WiringError):
        wiring.read_waves("0 1 0 2\n1 2\n", 2)


def test_garbled_waves_fail():
    with pytest.raises(wiring.WiringError):
        wiring.read_waves("0 1 0 x\n", 2)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_waves_that_are_not_finite_fail(word):
    with pytest.raises(wiring.WiringError):
        wiring.read_waves(f"0 1 0 2\n1 {word} 1 2\n", 2)


def test_empty_waves_fail():
    with pytest.raises(wiring.WiringError):
        wiring.read_waves("", 8)


def test_parts_cover_every_code_once_in_order():
    parts = [wiring.part_codes(part) for part in range(wiring.PARTS)]
    assert [code for part in parts for code in part] == wiring.CODES
    assert all(parts)


def test_part_deck_stops_after_its_own_codes():
    codes = wiring.part_codes(2)
    text = wiring.deck("h.spice", "c.spice", 1.8, 3.6, codes, "wiring_wave_2.txt")
    assert f"tran 0.5n {wiring.load_edge(len(codes)):.4g} 0 10n" in text
    assert "wrdata wiring_wave_2.txt" in text
    assert text.index(".option klu chgtol=1e-15") < text.index(".control")


def test_window_mean_weights_by_time():
    time = [0, 1, 2, 2.5, 2.75, 3, 4]
    value = [2 * t for t in time]
    assert wiring.window_mean(time, value, 1, 3) == pytest.approx(4)
    assert wiring.window_mean(time, value, 0.5, 3.5) == pytest.approx(4)
    assert wiring.window_mean(time, [0, 0, 0, 0, 0, 1, 1], 2, 4) == pytest.approx(0.5625)


def test_window_inside_one_sample_interval():
    assert wiring.window_mean([0, 4, 8], [0, 4, 0], 1, 2) == pytest.approx(1.5)
    assert wiring.window_mean([0, 4, 8], [0, 4, 0], 5, 7) == pytest.approx(2)


def test_window_mean_of_a_step_in_both_orders():
    time = [0, 10, 10.001, 40]
    assert wiring.window_mean(time, [1, 1, 3, 3], 0, 40) == pytest.approx(2.5, abs=1e-3)
    assert wiring.window_mean(time, [3, 3, 1, 1], 0, 40) == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(-1, 2), (1, 5), (2, 2), (3, 1)])
def test_window_outside_the_waves_fails(start, stop):
    with pytest.raises(wiring.WiringError):
        wiring.window_mean([0, 1, 2, 4], [0, 1, 2, 3], start, stop)


def test_waves_going_back_in_time_fail():
    with pytest.raises(wiring.WiringError):
        wiring.read_waves("0 1 0 2\n2 1 2 2\n1 1 1 2\n", 2)


MEMINFO = "MemTotal:       24000000 kB\nMemFree:         1000000 kB\nMemAvailable:    5000000 kB\n"


def test_available_memory_reads_meminfo():
    assert wiring.available_memory(MEMINFO) == 5000000 * 1024


@pytest.mark.parametrize("text", ["", "MemAvailable: lots kB\n", "MemAvailable: 5000 MB\n"])
def test_garbled_meminfo_fails(text):
    with pytest.raises(wiring.WiringError):
        wiring.available_memory(text)


def widest_run(memory, cores):
    """Run the parts with a short dummy each, and return how many ran at once at most."""
    import threading
    running, most, lock = [0], [0], threading.Lock()

    def run_part(part):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        threading.Event().wait(0.05)
        with lock:
            running[0] -= 1
        return part

    assert wiring.run_parts(run_part, memory=memory, cores=cores) == list(range(wiring.PARTS))
    return most[0]


def test_parts_run_one_after_another_without_memory():
    assert widest_run(memory=lambda: 0, cores=lambda: 8) == 1
    assert widest_run(memory=lambda: 1e12, cores=lambda: 8) == wiring.PARTS


@pytest.mark.parametrize("cores", [1, 2])
def test_parts_run_no_wider_than_the_cores(cores):
    assert widest_run(memory=lambda: 1e12, cores=lambda: cores) == cores


def test_a_failed_part_fails_the_bench():
    def run_part(part):
        if part == 1:
            raise wiring.WiringError("no waves")
        return (0, 8, 0.0)
    with pytest.raises(wiring.WiringError):
        wiring.run_parts(run_part, memory=lambda: 1e12)


def test_each_part_is_checked_against_its_own_codes():
    codes = wiring.part_codes(1)
    misrouted, checked, _ = wiring.check(planned_waves(codes=codes), codes)
    assert (misrouted, checked) == (0, 8 * len(codes))
    misrouted, _, _ = wiring.check(planned_waves(codes=codes), wiring.part_codes(2)[:len(codes)])
    assert misrouted > 0
