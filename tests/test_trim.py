import pytest

from tools import ngspice, trim

STEP = 0.0078


def linear(centre):
    """A unit current that rises 0.78% a code, at target when the code is `centre`."""
    return lambda code: trim.TARGET * (1 + STEP * (code - centre))


@pytest.mark.parametrize("centre", [0, 7, 16, 23, 31])
def test_finds_the_code_at_target(centre):
    code, steps = trim.search(linear(centre))
    assert code == centre
    assert len(steps) <= 7


def test_picks_the_closer_neighbour():
    code, _ = trim.search(linear(12.7))
    assert code == 13
    code, _ = trim.search(linear(12.3))
    assert code == 12


def test_first_step_is_the_msb():
    _, steps = trim.search(linear(5))
    assert steps[0][0] == 16


def test_out_of_range_ends_at_the_rails():
    assert trim.search(linear(-10))[0] == 0
    assert trim.search(linear(45))[0] == 31


def test_falling_current_is_not_taken_for_rising():
    # a trim that moved the wrong way would walk to a rail, never to the centre
    code, _ = trim.search(lambda c: trim.TARGET * (1 - STEP * (c - 16)))
    assert code != 16


def test_parse_current_reads_the_print():
    assert trim.parse_current("pin_current = 2.561000e-02\n", 0) == pytest.approx(25.61e-3)


@pytest.mark.parametrize("log, code", [
    ("pin_current = 2.5e-02\n", 1),
    ("Error: could not find a valid modelname\npin_current = 2.5e-02\n", 0),
    ("no result\n", 0),
    ("pin_current = nan\n", 0),
    ("pin_current = -2.5e-02\n", 0),
    ("pin_current = 2.5e-02\npin_current = 2.6e-02\n", 0)])
def test_bad_runs_fail(log, code):
    with pytest.raises(trim.TrimError):
        trim.parse_current(log, code)


def test_deck_forces_code_1023_and_the_trim():
    text = trim.deck(0b10001, 1.8, "h.spice", "c.spice", temp=27)
    assert "VT0 NT0 0 1.8" in text and "VT1 NT1 0 0" in text and "VT4 NT4 0 1.8" in text
    assert "VSEG15 NSEG15 0 1.8" in text and "VLSEL5_3 NLSEL5_3 0 1.8" in text and "VLSEL5_4 NLSEL5_4 0 0" in text
    assert "VPIN ILED 0 1.5" in text and ".temp 27" in text


def test_standalone_files_are_found_from_the_run_folder(tmp_path, monkeypatch):
    # ngspice runs inside the folder, so a relative folder must still give paths it can open.
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    (tmp_path / "run").mkdir()
    header, netlist = ngspice.standalone_files("run", "tt")
    assert header.is_absolute() and netlist.is_absolute()
    assert header.read_text().startswith(".lib /nokit/sky130A/")
