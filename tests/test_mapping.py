import pytest

from tools import mapping


def test_every_code_places_all_units():
    for code in range(1024):
        assert sum(mapping.units(code).values()) == 1024


@pytest.mark.parametrize("code, mirror0, mirror1, dump3", [
    (63, 63, 0, 1 + 3 * 64), (64, 64, 0, 64 + 3 * 64), (255, 192 + 63, 0, 1 + 3 * 64),
    (256, 256, 0, 64 + 3 * 64), (257, 256, 1, 63 + 3 * 64)])
def test_handoff_moves_the_lsbs_to_the_next_mirror(code, mirror0, mirror1, dump3):
    found = mapping.units(code)
    assert (found["IN0"], found["IN1"], found["D3"]) == (mirror0, mirror1, dump3)


def test_full_scale_is_on_mirror_three():
    found = mapping.units(1023)
    assert (found["IN0"], found["IN1"], found["IN2"], found["IN3"], found["D3"]) == (256, 256, 256, 192 + 63, 1)


def test_controls_are_one_hot_per_bit():
    for code in (0, 1, 255, 256, 700, 1023):
        levels = mapping.controls(code)
        for i in range(6):
            assert sum(levels[f"LSEL{i}_{k}"] for k in range(5)) == 1


def test_controls_of_a_handoff_code():
    levels = mapping.controls(257)
    assert levels["SEG4"] == 1 and levels["SEG5"] == 0
    assert levels["LSEL0_1"] == 1 and levels["LSEL0_0"] == 0
    assert levels["LSEL1_4"] == 1


@pytest.mark.parametrize("code", [-1, 1024, 3.5])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        mapping.controls(code)


def test_mirror_trim_sources_set_each_mirror_code():
    lines = mapping.mirror_trim_sources(1.8, (0, 64, 127, 5))
    levels = {line.split()[2]: line.split()[1] for line in lines if line.startswith("RMT")}
    assert len(levels) == 28
    assert [levels[f"MTRIM0_{bit}"] for bit in range(7)] == ["NMT0"] * 7
    assert [levels[f"MTRIM1_{bit}"] for bit in range(7)] == ["NMT0"] * 6 + ["NMT1"]
    assert [levels[f"MTRIM2_{bit}"] for bit in range(7)] == ["NMT1"] * 7
    assert [levels[f"MTRIM3_{bit}"] for bit in range(7)] == ["NMT1", "NMT0", "NMT1"] + ["NMT0"] * 4
    assert "VMT1 NMT1 0 1.8" in lines and "VMT0 NMT0 0 0" in lines


@pytest.mark.parametrize("codes", [(64, 64, 64), (64, 64, 64, 128), (64, 64, 64, -1), (64, 64, 64, 1.5)])
def test_mirror_trim_sources_refuse_a_bad_code(codes):
    with pytest.raises(ValueError):
        mapping.mirror_trim_sources(1.8, codes)
