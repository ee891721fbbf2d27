import sys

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
    assert "RMT0_6 NMT1 MTRIM0_6 1k" in text and "RMT3_0 NMT0 MTRIM3_0 1k" in text


def test_corner_deck_sets_the_codes_found():
    text = trim.deck(15, 1.62, "h.spice", "c.spice", temp=-20, vled=3.6, mtrims=(64, 64, 1, 127))
    assert "RMT2_0 NMT1 MTRIM2_0 1k" in text and "RMT2_1 NMT0 MTRIM2_1 1k" in text and "RMT3_6 NMT1 MTRIM3_6 1k" in text
    assert "VLED LEDSUP 0 3.6" in text and "VPIN PIN ILED 0" in text and ".temp -20" in text and "VDD VDD 0 1.62" in text


def test_standalone_files_are_found_from_the_run_folder(tmp_path, monkeypatch):
    # ngspice runs inside the folder, so a relative folder must still give paths it can open.
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    (tmp_path / "run").mkdir()
    header, netlist = ngspice.standalone_files("run", "tt")
    assert header.is_absolute() and netlist.is_absolute()
    assert header.read_text().startswith(".lib /nokit/sky130A/")


# MIRROR TRIM PROCEDURE

def pin_model(offsets, unit=25e-6):
    """Pin current of a macro whose TRIM scales every unit by 0.78 % a code about 16, and whose
    mirror k gains offsets[k] (a share) at MTRIM 64 and 0.16 % a code of MTRIM."""
    def read(trim_code, mtrims, code):
        scale = 1 + STEP * (trim_code - 16)
        current = 0.0
        for k in range(4):
            low = 256 * k
            units = min(max(code - low, 0), 255 if k == 3 else 256)
            gain = 1 + offsets[k] + 0.0016 * (mtrims[k] - 64)
            current += (units + 7) * unit * scale * gain  # 7 units of pre-bias a mirror
        return current
    return read


def test_procedure_takes_out_each_mirror_error():
    offsets = [0.03, -0.02, 0.011, -0.0075]
    read = pin_model(offsets)
    trim_code, mtrims, steps = trim.procedure(read)
    zero = read(trim_code, (64,) * 4, 0)
    for k in range(4):
        low, high, units = trim.mirror_span(k)
        goal = units * (trim.TARGET - zero) / 1023

        def miss(code):
            codes = tuple(mtrims[:k] + [code] + mtrims[k + 1:])
            return abs(read(trim_code, codes, high) - read(trim_code, codes, low) - goal)

        assert miss(mtrims[k]) <= min(miss(mtrims[k] - 1), miss(mtrims[k] + 1))
    assert mtrims[0] < mtrims[2] < mtrims[3] < mtrims[1]
    assert mtrims[1] - mtrims[0] in range(30, 33)  # 5 % apart at 0.16 % a code
    assert steps[0][:3] == (16, (64,) * 4, 1023)


def test_procedure_reads_both_codes_of_a_mirror_at_every_trial():
    _, _, steps = trim.procedure(pin_model([0.01, 0.0, 0.0, 0.0]))
    mirror_one = [(mtrims[1], code) for _, mtrims, code, _ in steps if code in (256, 512) and mtrims[2:] == (64, 64)
                  and mtrims[0] != 64]
    trials = {mtrim for mtrim, _ in mirror_one}
    for mtrim in trials:
        assert {code for value, code in mirror_one if value == mtrim} == {256, 512}


def test_procedure_mirror_three_spans_768_to_1023():
    assert trim.mirror_span(3) == (768, 1023, 255)
    assert trim.mirror_span(0) == (0, 256, 256)


def test_procedure_ends_with_full_scale_near_target():
    read = pin_model([0.02, -0.015, 0.005, 0.01])
    trim_code, mtrims, _ = trim.procedure(read)
    assert abs(read(trim_code, tuple(mtrims), 1023) / trim.TARGET - 1) < 0.004


def test_procedure_mirror_search_reads_high_minus_low():
    # mirror 2 sits 3 % high, so its code must fall below the middle and every
    # difference that the search compares is high code minus low code
    read = pin_model([0.0, 0.0, 0.03, 0.0])
    _, mtrims, steps = trim.procedure(read)
    assert mtrims[2] < min(mtrims[k] for k in (0, 1, 3)) - 15
    _, mtrims, _ = trim.procedure(pin_model([0.0, 0.0, -0.03, 0.0]))
    assert mtrims[2] > max(mtrims[k] for k in (0, 1, 3)) + 15
    zero = next(index for index, step in enumerate(steps) if step[2] == 0)
    centring = len(steps) - len(trim.BOW_CODES) - 1
    pairs = [(steps[index], steps[index + 1]) for index in range(zero + 1, centring, 2)]
    assert len(pairs) >= 4 * 7
    assert all(high[2] > low[2] and high[3] > low[3] for high, low in pairs)


# HELD SIMULATION

def test_held_deck_has_two_copies_on_shared_trim_nets():
    codes = {"HIGH": 1023, "LOW": 768}
    text = trim.held_deck("h.spice", "c.spice", 1.8, 27, 0b10001, (64, 0, 127, 1), codes)
    lines = text.splitlines()
    assert lines[0].startswith("*") and lines[-1] == ".end"
    assert ".temp 27" in lines and any(line.startswith(".option method=gear") for line in lines)
    assert "VTRIM0 NTRIM0 0 1.8" in lines and "VTRIM1 NTRIM1 0 0" in lines and "RTRIM4 NTRIM4 TRIM4 1k" in lines
    assert "VMTRIM0_6 NMTRIM0_6 0 1.8" in lines and "VMTRIM0_5 NMTRIM0_5 0 0" in lines
    assert "VMTRIM1_0 NMTRIM1_0 0 0" in lines and "VMTRIM2_0 NMTRIM2_0 0 1.8" in lines and "VMTRIM3_0 NMTRIM3_0 0 1.8"
    assert "VSEG15_HIGH NSEG15_HIGH 0 1.8" in lines and "VSEG13_LOW NSEG13_LOW 0 0" in lines and "VSEG12_LOW NSEG12_LOW 0 1.8" in lines
    assert "VLSEL5_3_HIGH NLSEL5_3_HIGH 0 1.8" in lines and "VLSEL5_4_LOW NLSEL5_4_LOW 0 1.8" in lines
    assert "VPIN_HIGH ILED_HIGH 0 1.5" in lines and "VPIN_LOW ILED_LOW 0 1.5" in lines
    assert ".save i(vpin_high) i(vpin_low)" in lines
    cores = [line.split() for line in lines if line.startswith("XCORE_")]
    assert [core[0] for core in cores] == ["XCORE_HIGH", "XCORE_LOW"]
    for core, copy in zip(cores, trim.COPIES):
        assert core[-1] == "bretrim_core" and core[1:4] == ["VDD", "0", f"IREF_{copy}"] and core[-2] == f"ILED_{copy}"
        assert core[4:9] == [f"TRIM{bit}" for bit in range(5)] and core[9] == "MTRIM0_0" and core[36] == "MTRIM3_6"
        assert core[37] == f"SEG1_{copy}" and core[-3] == f"LSEL5_4_{copy}" and len(core) == 1 + 3 + 5 + 28 + 45 + 1 + 1


def test_alterations_change_only_what_moved():
    before = trim.levels(16, (64,) * 4, {"HIGH": 256, "LOW": 0}, 1.8)
    after = trim.levels(16, (65, 64, 64, 64), {"HIGH": 256, "LOW": 0}, 1.8)
    assert trim.alterations(before, after) == ["alter vmtrim0_0 dc = 1.8"]
    after = trim.levels(17, (64,) * 4, {"HIGH": 512, "LOW": 0}, 1.8)
    changed = trim.alterations(before, after)
    assert "alter vtrim0 dc = 1.8" in changed and "alter vseg5_high dc = 1.8" in changed
    assert not any(line.endswith("_low dc = 0") or "_low " in line for line in changed)


@pytest.mark.parametrize("middle, end", [(6.4e-3, 6.4e-3), (6.4e-3, 6.4e-3 * (1 + 0.5e-4)), (6.4e-3 * (1 + 0.5e-4), 6.4e-3)])
def test_settled_hold_gives_its_end(middle, end):
    assert trim.hold_reading(middle, end) == end


@pytest.mark.parametrize("middle, end", [(6.4e-3, 6.4e-3 * (1 + 2e-4)), (6.4e-3 * (1 + 2e-4), 6.4e-3), (3.2e-3, 6.4e-3)])
def test_unsettled_hold_fails(middle, end):
    with pytest.raises(trim.TrimError, match="moves"):
        trim.hold_reading(middle, end)


STOP = "current_high = 2.5612345678e-02\ncurrent_low = 1.7592420000e-04\nhold_time = 1.5250000000e-03\n"


def test_parse_reading_reads_both_copies_and_the_time():
    currents, reached = trim.parse_reading(STOP, 1.5e-3)
    assert currents == {"HIGH": pytest.approx(25.612345678e-3), "LOW": pytest.approx(175.9242e-6)}
    assert reached == pytest.approx(1.525e-3)


@pytest.mark.parametrize("text", [
    "",
    STOP.replace("current_low", "current_lo"),
    STOP.replace("2.5612345678e-02", "2.56l2e-02"),
    STOP.replace("1.7592420000e-04", "nan"),
    STOP.replace("2.5612345678e-02", "-2.5612345678e-02"),
    STOP + STOP,
    STOP.replace("1.5250000000e-03", "1.4000000000e-03"),
    "Error: no such vector i(vpin_low)\n" + STOP])
def test_garbled_readings_fail(text):
    with pytest.raises(trim.TrimError):
        trim.parse_reading(text, 1.5e-3)


def test_reading_commands_print_what_parse_reading_reads():
    printed = " ".join(trim.reading_commands())
    assert "current_high" in printed and "current_low" in printed and "hold_time" in printed
    assert "-i(vpin_high)[length(time) - 1]" in printed


# A stand-in for ngspice in pipe mode: it answers echo, stop, tran and resume, and
# prints each copy's current as MODE gives it, here 25.6 mA and 0.2 mA for every
# hold. In MODE, {high} and {low} rise a little with every alter, so that each hold
# reads its own values, and EDGE, where given, answers the print past an edge.
FAKE_NGSPICE = r'''
import sys
time, stop, alters = 0.0, 0.0, 0
heard = open("heard.txt", "w")
for line in sys.stdin:
    heard.write(line)
    heard.flush()
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "alter":
        alters += 1
    elif words[:3] == ["stop", "when", "time"]:
        stop = float(words[4])
    elif words[0] in ("tran", "resume"):
        time = stop + 1e-6
    elif words == ["print", "hold_time"] and EDGE is not None:
        print(EDGE.format(time=time), flush=True)
    elif words[0] == "print":
        print(MODE.format(time=time, high=0.0256 + 1e-6 * alters, low=2e-4 + 1e-8 * alters), flush=True)
'''


def fake_held(tmp_path, mode, edge=None):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(f"MODE = {mode!r}\nEDGE = {edge!r}\n" + FAKE_NGSPICE)
    return trim.Held("h.spice", "c.spice", tmp_path, program=(sys.executable, str(script)))


GOOD = "current_high = 2.56e-02\ncurrent_low = 2.0e-04\nhold_time = {time}"
RISING = "current_high = {high:.10e}\ncurrent_low = {low:.10e}\nhold_time = {time}"


def test_held_reads_both_codes_of_a_trial_from_one_hold(tmp_path):
    held = fake_held(tmp_path, GOOD)
    try:
        assert held.read(16, (64,) * 4, 1023) == pytest.approx(25.6e-3)
        assert held.read(16, (64,) * 4, 0) == pytest.approx(0.2e-3)
        assert held.codes == {"HIGH": 1023, "LOW": 0} and len(held.holds) == 1
        held.read(16, (60, 64, 64, 64), 256)
        held.read(16, (60, 64, 64, 64), 0)
        assert held.codes == {"HIGH": 256, "LOW": 0} and len(held.holds) == 2
        held.read(16, (60, 64, 64, 64), 512)
        assert held.codes == {"HIGH": 512, "LOW": 256} and len(held.holds) == 3
    finally:
        held.close()
    heard = (tmp_path / "heard.txt").read_text().splitlines()
    runs = [line.split()[0] for line in heard if line.startswith(("tran", "resume"))]
    assert runs == ["tran"] + ["resume"] * 7  # two stops a hold, three holds, and a stop past the edge of each change
    assert "alter vmtrim0_6 dc = 0" in heard and "alter vmtrim0_2 dc = 1.8" in heard and "alter vseg8_high dc = 1.8" in heard
    # only the third hold moves the LOW copy, from code 0 to 256
    assert [line for line in heard if line.startswith("alter") and "_low " in line] == [f"alter vseg{segment}_low dc = 1.8" for segment in range(1, 5)]
    deck = (tmp_path / "held.sp").read_text()
    assert "VSEG15_HIGH NSEG15_HIGH 0 1.8" in deck and "VSEG1_LOW NSEG1_LOW 0 0" in deck


def test_held_keeps_every_reading_for_later_reads(tmp_path):
    held = fake_held(tmp_path, RISING)
    try:
        held.read(16, (64,) * 4, 1023)
        held.read(16, (60, 64, 64, 64), 256)
        assert len(held.holds) == 2
        first, second = (hold[4] for hold in held.holds)
        assert first["LOW"] != second["LOW"] and first["HIGH"] != second["HIGH"]
        assert held.read(16, (64,) * 4, 0) == first["LOW"]
        assert held.read(16, (64,) * 4, 1023) == first["HIGH"]
        assert held.read(16, (60, 64, 64, 64), 0) == second["LOW"]
        assert held.read(16, (60, 64, 64, 64), 256) == second["HIGH"]
        assert len(held.holds) == 2
        assert held.read(17, (64,) * 4, 1023) not in (first["HIGH"], second["HIGH"])
        assert len(held.holds) == 3
    finally:
        held.close()


def pairing(codes=None, known=()):
    held = trim.Held("h.spice", "c.spice", ".")
    held.codes = codes
    held.known = {key: 1e-3 for key in known}
    return held


CHORD = (16, (60, 70, 61, 66))


@pytest.mark.parametrize("code, codes, known, pair", [
    # TRIM search: I(0) in the other copy
    (1023, None, (), {"HIGH": 1023, "LOW": 0}),
    (1023, {"HIGH": 1023, "LOW": 0}, (), {"HIGH": 1023, "LOW": 0}),
    # mirror search: the span's other end
    (256, {"HIGH": 1023, "LOW": 0}, (), {"HIGH": 256, "LOW": 0}),
    (512, {"HIGH": 256, "LOW": 0}, (), {"HIGH": 512, "LOW": 256}),
    (768, {"HIGH": 512, "LOW": 256}, (), {"HIGH": 768, "LOW": 512}),
    (1023, {"HIGH": 768, "LOW": 512}, (), {"HIGH": 1023, "LOW": 768}),
    # bow reads: the next one not yet read
    (896, {"HIGH": 1023, "LOW": 768}, ((CHORD, 1023), (CHORD, 768)), {"HIGH": 896, "LOW": 512}),
    (640, {"HIGH": 256, "LOW": 0}, ((CHORD, 384),), {"HIGH": 640, "LOW": 0}),
    (640, {"HIGH": 256, "LOW": 0}, (), {"HIGH": 640, "LOW": 384}),
    # nothing follows: only the LOW copy moves, or neither
    (128, {"HIGH": 640, "LOW": 384}, (), {"HIGH": 640, "LOW": 128}),
    (128, {"HIGH": 640, "LOW": 128}, (), {"HIGH": 640, "LOW": 128}),
    # a span read from its low end: the copies keep the last trial's codes
    (0, {"HIGH": 256, "LOW": 0}, (), {"HIGH": 256, "LOW": 0}),
    (768, {"HIGH": 1023, "LOW": 768}, ((CHORD, 1023),), {"HIGH": 1023, "LOW": 768}),
    (300, {"HIGH": 1023, "LOW": 768}, (), {"HIGH": 1023, "LOW": 300}),
    (300, None, (), {"HIGH": 300, "LOW": 0})])
def test_pair_gives_the_other_copy_the_next_read(code, codes, known, pair):
    settings = (16, (64,) * 4) if code == 1023 and codes in (None, {"HIGH": 1023, "LOW": 0}) else CHORD
    assert pairing(codes, known).pair(settings, code) == pair


def test_held_takes_one_hold_a_trial_when_a_span_is_read_from_its_low_end():
    held = ModelHeld(pin_model([0.0] * 4))
    held.read(16, (64,) * 4, 1023)
    for trial in (64, 96, 112, 120):
        codes = (127, trial, 64, 64)
        assert held.read(16, codes, 256) < held.read(16, codes, 512)
    assert len(held.holds) == 1 + 2 + 3
    assert [hold[2] for hold in held.holds[-4:]] == [{"HIGH": 512, "LOW": 256}] * 4


def test_pair_takes_code_768_after_1023_away_from_the_middle():
    assert pairing().pair(CHORD, 1023) == {"HIGH": 1023, "LOW": 768}
    assert pairing().pair((16, (64, 64, 64, 63)), 1023) == {"HIGH": 1023, "LOW": 768}


def test_held_caps_the_first_step_after_each_change(tmp_path):
    held = fake_held(tmp_path, GOOD)
    try:
        held.read(16, (64,) * 4, 1023)
        held.read(16, (64,) * 4, 768)
        held.read(16, (60, 64, 64, 64), 256)
    finally:
        held.close()
    heard = (tmp_path / "heard.txt").read_text().splitlines()
    stops = [float(line.split()[-1]) for line in heard if line.startswith("stop when time >")]
    changes = [index for index, line in enumerate(heard) if line.startswith("alter")]
    assert len(stops) == 2 + 3 + 3
    # the fake lands 1 us past every stop
    assert stops[:2] == pytest.approx([trim.HOLD / 2, trim.HOLD])
    for hold, begin in ((1, stops[1] + 1e-6), (2, stops[4] + 1e-6)):
        edge, middle, end = stops[3 * hold - 1:3 * hold + 2]
        assert edge == pytest.approx(begin + trim.EDGE, abs=1e-12)
        assert middle == pytest.approx(begin + trim.HOLD / 2) and end == pytest.approx(begin + trim.HOLD)
    first_stop_after = [next(line for line in heard[index:] if line.startswith("stop")) for index in changes]
    assert all(float(line.split()[-1]) in stops[2::3] for line in first_stop_after)
    assert 5e-5 * trim.STEP * 2 < trim.EDGE < trim.HOLD / 1000


def test_held_fails_when_the_edge_is_not_passed(tmp_path):
    held = fake_held(tmp_path, "current_high = 2.56e-02\ncurrent_low = 2.0e-04\nhold_time = 2.01e-4")
    try:
        held.read(16, (64,) * 4, 1023)
        with pytest.raises(trim.TrimError, match="not past"):
            held.read(16, (64,) * 4, 768)
    finally:
        held.close()


@pytest.mark.parametrize("edge", ["", "hold_time = garbled", "hold_time = {time}\nhold_time = {time}", "hold_time = nan"])
def test_held_fails_on_a_garbled_edge(tmp_path, edge):
    held = fake_held(tmp_path, GOOD, edge)
    try:
        held.read(16, (64,) * 4, 1023)
        with pytest.raises(trim.TrimError):
            held.read(16, (64,) * 4, 768)
    finally:
        held.close()


@pytest.mark.parametrize("mode", [
    "current_high = 2.56e-02\nhold_time = {time}",
    "current_high = 2.56e-02\ncurrent_low = garbled\nhold_time = {time}",
    "Error: timestep too small\ncurrent_high = 2.56e-02\ncurrent_low = 2.0e-04\nhold_time = {time}",
    "current_high = 2.56e-02\ncurrent_low = 2.0e-04\nhold_time = 0"])
def test_held_fails_on_a_garbled_log(tmp_path, mode):
    held = fake_held(tmp_path, mode)
    try:
        with pytest.raises(trim.TrimError):
            held.read(16, (64,) * 4, 1023)
    finally:
        held.close()


def test_held_fails_when_ngspice_is_gone(tmp_path):
    script = tmp_path / "gone.py"
    script.write_text("import sys\nsys.exit(3)\n")
    held = trim.Held("h.spice", "c.spice", tmp_path, program=(sys.executable, str(script)))
    with pytest.raises(trim.TrimError):
        held.read(16, (64,) * 4, 1023)
    held.close()


class ModelHeld(trim.Held):
    """Held with its holds taken from a pin model in place of ngspice."""

    def __init__(self, read):
        super().__init__("h.spice", "c.spice", ".")
        self.model = read

    def hold(self, trim_code, mtrims, codes):
        self.settings, self.codes = (trim_code, tuple(mtrims)), dict(codes)
        self.readings = {copy: self.model(trim_code, tuple(mtrims), codes[copy]) for copy in trim.COPIES}
        self.holds.append((trim_code, tuple(mtrims), dict(codes)))


def test_held_keeps_the_testers_steps_and_codes():
    read = pin_model([0.02, -0.015, 0.005, 0.01])
    direct = trim.procedure(read)
    held = ModelHeld(read)
    assert trim.procedure(held.read) == direct
    assert len(held.holds) <= 6 + 4 * 8 + 5


def bowed(read, bow):
    """read with every mirror bowing up by `bow` LSB at the middle of its range."""
    def reading(trim_code, mtrims, code):
        share = min(code, 1022) % 256 / 256
        return read(trim_code, mtrims, code) + 4 * bow * 25e-6 * share * (1 - share)
    return reading


@pytest.mark.parametrize("offsets, bow", [([0.02, -0.015, 0.005, 0.01], 0), ([-0.01, 0.0, 0.03, -0.02], 1.5)])
def test_held_takes_i0_in_the_trim_search_and_pairs_the_bow_reads(offsets, bow):
    held = ModelHeld(bowed(pin_model(offsets), bow))
    trim_code, _, steps = trim.procedure(held.read)
    searched = sorted({step[0] for step in steps if step[1] == (64,) * 4 and step[2] == 1023})
    assert trim_code in searched
    assert sorted(hold[0] for hold in held.holds[:len(searched)]) == searched
    assert all(hold[2] == {"HIGH": 1023, "LOW": 0} for hold in held.holds[:len(searched)])
    assert held.holds[len(searched)] == (trim_code, (64,) * 4, {"HIGH": 256, "LOW": 0})
    chord = steps[-len(trim.BOW_CODES) - 1][1]
    at_chord = [hold[2] for hold in held.holds if hold[1] == chord]
    assert at_chord[-5:] == [{"HIGH": 1023, "LOW": 768}, {"HIGH": 896, "LOW": 512}, {"HIGH": 256, "LOW": 0},
                             {"HIGH": 640, "LOW": 384}, {"HIGH": 640, "LOW": 128}]
    assert held.holds[-1][1] == steps[-1][1]
    if steps[-1][1] != chord:
        assert held.holds[-1][2] == {"HIGH": 1023, "LOW": 768} and held.holds[-2][1] == chord


def test_hold_lines_give_each_hold_and_its_larger_move():
    holds = [(16, (64,) * 4, {"HIGH": 1023, "LOW": 768}, {"HIGH": 25e-3, "LOW": 19e-3}, {"HIGH": 25e-3, "LOW": 19e-3}, 37.25),
             (15, (66, 64, 1, 127), {"HIGH": 256, "LOW": 0}, {"HIGH": 6.0006e-3, "LOW": 2e-4}, {"HIGH": 6e-3, "LOW": 2.00002e-4}, 1.5)]
    lines = trim.hold_lines(holds)
    assert lines[0] == "hold   1: TRIM 16, MTRIM  64  64  64  64, HIGH 1023, LOW  768,   37.2 s, moved 0.0e+00"
    assert lines[1] == "hold   2: TRIM 15, MTRIM  66  64   1 127, HIGH  256, LOW    0,    1.5 s, moved 1.0e-04"
    holds[1] = holds[1][:3] + ({"HIGH": 6.0006e-3, "LOW": 2.002e-4}, {"HIGH": 6e-3, "LOW": 2e-4}, 1.5)
    assert trim.hold_lines(holds)[1].endswith("moved 1.0e-03")


# PRINTED STEPS

def test_step_lines_give_each_step_and_difference():
    steps = [(16, (64,) * 4, 1023, 25.0e-3), (24, (64,) * 4, 1023, 26.0e-3), (24, (64,) * 4, 0, 0.2e-3),
             (24, (0, 64, 64, 64), 256, 6.0e-3), (24, (0, 64, 64, 64), 0, 0.15e-3),
             (24, (0, 64, 64, 64), 512, 6.3e-3), (24, (0, 64, 64, 64), 256, 6.0e-3)]
    steps += [(24, (0, 64, 64, 64), code, (code + 8) * 25e-6) for code in trim.BOW_CODES]
    steps.append((24, (1, 63, 64, 64), 1023, 25.8e-3))
    lines = trim.step_lines(steps)
    assert "# step  1: TRIM 16, MTRIM  64  64  64  64, CODE 1023, read  25.0000 mA" in lines
    assert lines[lines.index("# I(0)") + 1] == "# step  3: TRIM 24, MTRIM  64  64  64  64, CODE    0, read   0.2000 mA"
    assert "# MTRIM0 search on I(256) - I(0) for 6.3562 mA" in lines  # 256 x (25.6 - 0.2) / 1023
    bow = lines.index("# bow reads at the codes found, boundaries and middles of the mirrors")
    assert lines[bow - 4].endswith("CODE    0, read   0.1500 mA, I(256) - I(0) = 5.8500 mA")
    assert "# MTRIM1 search on I(512) - I(256) for 6.3562 mA" in lines
    assert lines[bow - 1].endswith("I(512) - I(256) = 0.3000 mA")
    assert lines[bow + 1] == "# step  8: TRIM 24, MTRIM   0  64  64  64, CODE 1023, read  25.7750 mA"
    assert lines[-1] == "# step 17: TRIM 24, MTRIM   1  63  64  64, CODE 1023, read  25.8000 mA"


def test_step_lines_fail_without_the_centring_reads():
    steps = [(16, (64,) * 4, 1023, 25e-3), (16, (64,) * 4, 0, 0.2e-3), (16, (64,) * 4, 256, 6e-3), (16, (64,) * 4, 0, 0.2e-3)]
    steps += [(16, (64,) * 4, code, 1e-3) for code in trim.BOW_CODES[:-1]]
    steps += [(16, (64,) * 4, 1023, 25e-3), (16, (64,) * 4, 1023, 25e-3)]
    with pytest.raises(trim.TrimError):
        trim.step_lines(steps)


# BOW CENTRING

def bowed_readings(bows, unit=25e-6):
    """Boundary and middle reads of a DAC of 25 uA steps whose mirror k bows by bows[k] LSB at its middle."""
    readings = {code: code * unit for code in trim.BOW_CODES}
    for k, code in enumerate(trim.MIDDLES):
        readings[code] += bows[k] * unit
    return readings


def test_straight_dac_reads_no_inl_and_stays_at_its_chord_codes():
    readings = bowed_readings([0, 0, 0, 0])
    assert trim.predicted_inl(readings, (0,) * 4, [0.4 * 25e-6] * 4) == pytest.approx(0, abs=1e-9)
    assert trim.centred([60, 61, 62, 63], [0.4 * 25e-6] * 4, readings) == [60, 61, 62, 63]


def test_predicted_inl_takes_the_worst_code_in_either_order():
    assert trim.predicted_inl(bowed_readings([0.3, -0.8, 0, 0]), (0,) * 4, [1e-6] * 4) == pytest.approx(0.8)
    assert trim.predicted_inl(bowed_readings([0.8, -0.3, 0, 0]), (0,) * 4, [1e-6] * 4) == pytest.approx(0.8)


def test_predicted_inl_moves_the_codes_after_a_mirror():
    # mirror 0 gains 1 LSB of span: code 256 sits 1 LSB high before the endpoint line takes 1/1023 of it a code
    moved = trim.predicted_inl(bowed_readings([0, 0, 0, 0]), (1, 0, 0, 0), [25e-6, 1e-6, 1e-6, 1e-6])
    assert moved == pytest.approx(1 - 256 / 1023, rel=1e-3)


def test_centring_lowers_the_boundaries_under_a_common_bow():
    # every mirror bows up by 1 LSB, so the three inner boundaries must fall, by shorter
    # spans below them, and the predicted INL halves
    slopes = [0.4 * 25e-6] * 4
    readings = bowed_readings([1.0] * 4)
    codes = trim.centred([64] * 4, slopes, readings)
    assert codes[0] < 64 and codes[3] > 64
    moves = [code - 64 for code in codes]
    assert trim.predicted_inl(readings, moves, slopes) < 0.75
    assert all(abs(move) <= 3 for move in moves)


def test_centring_follows_the_bow_sign():
    slopes = [0.4 * 25e-6] * 4
    up = trim.centred([64] * 4, slopes, bowed_readings([1.0] * 4))
    down = trim.centred([64] * 4, slopes, bowed_readings([-1.0] * 4))
    assert up[0] < 64 < down[0]
    assert up[3] > 64 > down[3]


def test_centring_keeps_codes_within_range():
    codes = trim.centred([0, 127, 64, 64], [0.4 * 25e-6] * 4, bowed_readings([1.0, -1.0, 1.0, 1.0]))
    assert all(0 <= code <= 127 for code in codes)


def test_span_slope_from_the_nearest_trials():
    trials = [(64, 6.0e-3), (32, 5.9e-3), (48, 5.95e-3), (40, 5.93e-3), (44, 5.94e-3), (42, 5.935e-3), (43, 5.9375e-3)]
    assert trim.span_slope(43, trials) == pytest.approx(2.5e-6)


def test_span_slope_fails_on_one_code():
    with pytest.raises(trim.TrimError):
        trim.span_slope(64, [(64, 6e-3)])


@pytest.mark.parametrize("trials", [[(64, 6e-3), (32, 6.1e-3)], [(64, 6e-3), (32, 6e-3)]])
def test_falling_span_keeps_the_chord_codes(trials):
    assert trim.span_slope(64, trials) is None
    assert trim.centred([127, 64, 64, 64], [None, 1e-5, 1e-5, 1e-5], bowed_readings([1.0] * 4)) == [127, 64, 64, 64]


@pytest.mark.parametrize("steps", [[], [(16, (64,) * 4, 1023, 25e-3)], [(16, (64,) * 4, 0, 0.2e-3), (16, (64,) * 4, 256, 6e-3)]])
def test_step_lines_fail_without_zero_or_pairs(steps):
    with pytest.raises(trim.TrimError):
        trim.step_lines(steps)


def test_step_lines_fail_on_a_pair_of_two_mirrors():
    steps = [(16, (64,) * 4, 1023, 25e-3), (16, (64,) * 4, 0, 0.2e-3), (16, (64,) * 4, 256, 6e-3), (16, (64,) * 4, 768, 19e-3)]
    with pytest.raises(trim.TrimError):
        trim.step_lines(steps)


def test_bench_refuses_a_mismatch_sample(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VLED": "3.6", "SIGNOFF_SEED": "7"}.items():
        monkeypatch.setenv(name, value)
    assert trim.main([]) == 1
    assert not (tmp_path / "held.sp").exists()


def test_held_fails_when_ngspice_goes_quiet(tmp_path, monkeypatch):
    script = tmp_path / "quiet.py"
    script.write_text("import sys, time\nsys.stdin.readline()\ntime.sleep(60)\n")
    monkeypatch.setattr(trim, "COMMAND_SECONDS", 1)
    held = trim.Held("h.spice", "c.spice", tmp_path, program=(sys.executable, str(script)))
    with pytest.raises(trim.TrimError, match="stopped answering"):
        held.read(16, (64,) * 4, 1023)
    held.close()
    assert held.process.returncode is not None
