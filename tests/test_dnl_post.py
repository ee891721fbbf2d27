import pytest

from benches import dnl_post

LSB = 25e-6


def ideal(extra=None):
    currents = {code: 200e-6 + code * LSB for code in range(1024)}
    currents.update(extra or {})
    return currents


def text_of(currents, margins=((0, 0.3, 0.2), (1023, 0.25, 0.15))):
    lines = [f"{code} {value!r}" for code, value in currents.items()]
    lines += [f"margin {code} {unit} {cascode}" for code, unit, cascode in margins]
    return "\n".join(lines)


def test_ideal_dac_has_no_dnl():
    found = dnl_post.figures(*dnl_post.parse(text_of(ideal())))
    assert found["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["handoff_min_lsb"] == pytest.approx(1)
    assert found["lsb_ua"] == pytest.approx(25)
    assert found["iled_code0_ua"] == pytest.approx(200)
    assert found["pmos_margin_min_v"] == pytest.approx(0.15)


def test_half_lsb_short_step_at_a_boundary():
    # code 512 and above lose half an LSB, so the 511-to-512 step is 0.5 LSB
    currents = ideal({code: 200e-6 + code * LSB - LSB / 2 for code in range(512, 1024)})
    found = dnl_post.figures(*dnl_post.parse(text_of(currents)))
    lsb = (currents[1023] - currents[0]) / 1023
    assert found["dnl_max_lsb"] == pytest.approx(1 - (LSB / 2) / lsb, rel=1e-6)
    assert found["handoff_min_lsb"] == pytest.approx((LSB / 2) / lsb, rel=1e-6)


def test_negative_step_is_not_taken_as_positive():
    currents = ideal({768: 200e-6 + 766 * LSB})
    found = dnl_post.figures(*dnl_post.parse(text_of(currents)))
    assert found["handoff_min_lsb"] < 0
    assert found["dnl_max_lsb"] > 1.9


@pytest.mark.parametrize("first, second", [(0.4, 0.1), (0.1, 0.4)])
def test_worst_margin_in_either_order(first, second):
    found = dnl_post.figures(*dnl_post.parse(text_of(ideal(), [(0, first, 0.5), (1023, second, 0.5)])))
    assert found["pmos_margin_min_v"] == pytest.approx(0.1)


@pytest.mark.parametrize("early, late", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_dnl_in_either_order(early, late):
    currents = ideal()
    for code, error in ((64, early), (960, late)):
        for upper in range(code, 1023):
            currents[upper] += error * LSB
    found = dnl_post.figures(*dnl_post.parse(text_of(currents)))
    assert found["dnl_max_lsb"] == pytest.approx(0.3, rel=0.01)


def test_missing_code_fails():
    currents = ideal()
    del currents[511]
    with pytest.raises(dnl_post.BadInput, match="511"):
        dnl_post.figures(*dnl_post.parse(text_of(currents)))


def test_garbled_line_fails():
    with pytest.raises(dnl_post.BadInput):
        dnl_post.parse(text_of(ideal()) + "\n1023 2.5e-2x")


def test_nan_fails():
    with pytest.raises(dnl_post.BadInput):
        dnl_post.parse("0 nan\n")


def test_missing_file_fails(tmp_path, capsys):
    assert dnl_post.main([str(tmp_path)]) == 1
    assert "dnl_max_lsb" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "dnl_currents.txt").write_text(text_of(ideal()))
    assert dnl_post.main([str(tmp_path)]) == 0
    assert "handoff_min_lsb = 1" in capsys.readouterr().out
