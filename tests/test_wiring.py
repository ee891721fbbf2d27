import pytest

from tools import mapping, wiring


def planned_waves(units=mapping.units, step=5e-9):
    """Ideal node currents: each code's planned units plus the bias legs, from its load edge on."""
    stop = wiring.load_edge(len(wiring.CODES))
    time = [n * step for n in range(int(stop / step) + 1)]
    columns = [[] for _ in wiring.PROBES]
    for t in time:
        index = max(0, min(len(wiring.CODES) - 1, int((t - wiring.START) // (wiring.HOLD * wiring.PERIOD))))
        code = wiring.CODES[index] if t >= wiring.START else 0
        planned = units(code)
        for column, node in zip(columns, wiring.PROBES):
            column.append((planned[node] + wiring.bias_units(node)) * wiring.UNIT)
    return [time, *columns]


def test_planned_wiring_passes():
    misrouted, checked, worst = wiring.check(planned_waves())
    assert (misrouted, checked) == (0, 8 * len(wiring.CODES))
    assert worst == pytest.approx(0, abs=1e-6)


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


def test_empty_waves_fail():
    with pytest.raises(wiring.WiringError):
        wiring.read_waves("", 8)
