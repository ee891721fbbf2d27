import cmath
import math
import subprocess
import threading

import pytest

from tools import stability

FREQUENCY = [10 ** (2 + k / 40) for k in range(320)]


def two_pole(gain=1000.0, first=1e3, second=1e6, sign=1):
    return [sign * gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in FREQUENCY]


def analytic_margin(gain=1000.0, first=1e3, second=1e6):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / ((1 + 1j * middle / first) * (1 + 1j * middle / second))
        low, high = (middle, high) if abs(value) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(value))


def test_two_pole_margin_matches_the_formula():
    assert stability.phase_margin(FREQUENCY, two_pole()) == pytest.approx(analytic_margin(), abs=0.3)


def test_second_pole_lower_gives_less_margin():
    assert stability.phase_margin(FREQUENCY, two_pole(second=2e5)) == pytest.approx(analytic_margin(second=2e5), abs=0.3)
    assert stability.phase_margin(FREQUENCY, two_pole(second=2e5)) < 30


def test_three_poles_past_180_degrees_read_negative():
    gain = [value / (1 + 1j * f / 3e5) for f, value in zip(FREQUENCY, two_pole(second=3e5))]
    assert stability.phase_margin(FREQUENCY, gain) < 0


def leading(end_degrees, sign=1):
    """A loop whose phase moves steadily by end_degrees over the sweep, and whose gain crosses 1 near 1 MHz."""
    span = math.log10(FREQUENCY[-1] / FREQUENCY[0])
    phases = [sign * end_degrees * math.log10(f / FREQUENCY[0]) / span for f in FREQUENCY]
    gain = [1e4 / (1 + f / 1e2) * cmath.exp(1j * math.radians(phase)) for f, phase in zip(FREQUENCY, phases)]
    crossing = 1e2 * (1e4 - 1)
    return gain, sign * end_degrees * math.log10(crossing / FREQUENCY[0]) / span


def test_rising_phase_past_180_counts_from_180():
    gain, phase = leading(440)
    assert phase == pytest.approx(220, abs=1)
    assert stability.phase_margin(FREQUENCY, gain) == pytest.approx(phase - 180, abs=0.3)


def test_rising_phase_short_of_180_reads_negative():
    gain, phase = leading(300)
    assert stability.phase_margin(FREQUENCY, gain) == pytest.approx(phase - 180, abs=0.3)
    assert stability.phase_margin(FREQUENCY, gain) < 0


def test_falling_phase_mirrors_the_rising_one():
    gain, phase = leading(440, sign=-1)
    assert stability.phase_margin(FREQUENCY, gain) == pytest.approx(180 + phase, abs=0.3)
    assert stability.phase_margin(FREQUENCY, gain) < 0


def test_positive_feedback_fails():
    assert stability.phase_margin(FREQUENCY, two_pole(sign=-1)) == -180


def test_no_gain_is_an_error():
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(FREQUENCY, [0.5 * value / 1000 for value in two_pole()])


def test_gain_that_never_falls_is_an_error():
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(FREQUENCY[:40], two_pole()[:40])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 1 2\n2e3 x 1\n")
    with pytest.raises(stability.StabilityError):
        stability.read_loop(path)


def test_codes_default_to_least_and_most_current():
    assert stability.parse_codes("0,1023") == stability.CODES == (0, 1023)


def test_codes_keep_their_order():
    assert stability.parse_codes("256,63,255,64") == (256, 63, 255, 64)


@pytest.mark.parametrize("text", ["", "63,,64", "63;64", "6x", "1024", "-1", "63,63"])
def test_bad_codes_fail(text):
    with pytest.raises(stability.StabilityError):
        stability.parse_codes(text)


def test_bad_codes_stop_the_bench(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert stability.main(["--codes", "63,1024"]) == 1
    assert "1024" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "0", "-1", "two", "1.5"])
def test_bad_jobs_fail(text):
    with pytest.raises(stability.StabilityError):
        stability.parse_jobs(text)


def fake_bench(monkeypatch, margins, failing=None):
    """Each code's loops read margins[code]; the first code's operating point finishes last."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "/nonexistent")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VLED", "3.6")
    later = threading.Event()
    first = next(iter(margins))

    def operating_point(code, *_):
        if code == first:
            later.wait(timeout=10)
        else:
            later.set()
        return {"vdd": 1.8, "node": code}

    def run_group(code, group, nodeset, *_):
        assert nodeset == {"vdd": 1.8, "node": code}
        if code == failing and group == 1:
            raise stability.StabilityError(f"ngspice failed at code {code}")
        return {f"xom{group}_input_{code}": margins[code] + group, f"xdr{group}_regulator_{code}": margins[code] + 10}

    monkeypatch.setattr(stability, "operating_point", operating_point)
    monkeypatch.setattr(stability, "run_group", run_group)
    monkeypatch.setattr(stability, "GROUPS", 2)


def printed(capsys):
    return [line.split(" = ") for line in capsys.readouterr().out.splitlines()]


@pytest.mark.parametrize("margins", [{12: 50.0, 16: 60.0}, {12: 60.0, 16: 50.0}])
def test_two_jobs_keep_the_order_and_the_least(monkeypatch, capsys, margins):
    fake_bench(monkeypatch, margins)
    assert stability.main(["--codes", "12,16", "--jobs", "2"]) == 0
    lines = printed(capsys)
    assert lines[0] == ["pm_min_deg", "50"]
    assert [name for name, _ in lines[1:]] == ["pm_xom0_input_12", "pm_xdr0_regulator_12", "pm_xom1_input_12", "pm_xdr1_regulator_12",
                                               "pm_xom0_input_16", "pm_xdr0_regulator_16", "pm_xom1_input_16", "pm_xdr1_regulator_16"]
    assert float(lines[1][1]) == margins[12]


@pytest.mark.parametrize("failing", [12, 16])
def test_one_failed_code_fails_the_bench(monkeypatch, capsys, failing):
    fake_bench(monkeypatch, {12: 50.0, 16: 60.0}, failing)
    assert stability.main(["--codes", "12,16", "--jobs", "2"]) == 1
    captured = capsys.readouterr()
    assert f"code {failing}" in captured.err
    assert "pm_min_deg" not in captured.out


BLOCK = """.subckt blk VDD VSS IN D
XA VDD VSS IN D gate amp
XMS D gate VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 $ sink, l=0.5 for its gate load
.ends blk
"""


def test_probe_cuts_the_named_node(monkeypatch):
    monkeypatch.setattr(stability, "LOOPS", [("blk", "loop", "XMS", 1, "load")])
    text = stability.probed_block(BLOCK, "blk")
    assert ".subckt blk_probe VDD VSS IN D probe_loop_cut gate" in text
    assert "XMS D probe_loop_cut VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5" in text
    assert "XA VDD VSS IN D gate amp" in text


def test_driver_side_puts_the_cut_second(monkeypatch):
    monkeypatch.setattr(stability, "LOOPS", [("blk", "loop", "XA", -1, "driver")])
    text = stability.probed_block(BLOCK, "blk")
    assert ".subckt blk_probe VDD VSS IN D gate probe_loop_cut" in text


def test_missing_instance_fails(monkeypatch):
    monkeypatch.setattr(stability, "LOOPS", [("blk", "loop", "XNONE", 1, "load")])
    with pytest.raises(stability.StabilityError):
        stability.probed_block(BLOCK, "blk")


@pytest.mark.parametrize("sign, expected", [(1, analytic_margin()), (-1, -180)])
def test_tian_probe_in_ngspice(tmp_path, sign, expected):
    body = (stability.ROOT / "tests/cases/two_pole_loop.sp").read_text().replace("SIGN", str(sign))
    control = stability.tian_commands("vi", "ii", "pl", "ac1", "loop.txt")
    (tmp_path / "loop.sp").write_text("* loop\n" + body + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    assert stability.phase_margin(*stability.read_loop(tmp_path / "loop.txt")) == pytest.approx(expected, abs=0.5)


def test_a_transient_operating_point_fails_the_code(monkeypatch, tmp_path):
    log = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    monkeypatch.setattr(stability, "deck", lambda *args: "")
    monkeypatch.setattr(stability.ngspice, "run", lambda *args, **kwargs: log)
    with pytest.raises(stability.StabilityError, match="code 255"):
        stability.operating_point(255, tmp_path, "header", "netlist", 1.62, 3.0)
    with pytest.raises(stability.StabilityError, match="code 255"):
        stability.run_group(255, 0, {}, tmp_path, "header", "netlist", 1.62, 3.0)


RAW = """Title: * op
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\ti(vdd)\tcurrent
\t2\tv(xdut.xom0.gate)\tvoltage
\t3\tv(xdut.xim.xu0.m1#dbody)\tvoltage
Values:
 0\t1.800000000000000e+00
\t-2.5e-03
\t9.1e-01
\t1.7e+00
"""


def test_operating_point_keeps_node_voltages_only(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    assert stability.read_operating_point(tmp_path / "op.raw") == {"vdd": 1.8, "xdut.xom0.gate": 0.91}


@pytest.mark.parametrize("text", ["", RAW.replace("\t9.1e-01\n", ""), RAW.replace("9.1e-01", "nan"),
                                  RAW.replace("9.1e-01", "x"), RAW.replace("Values:", "Value")])
def test_garbled_operating_point_fails(tmp_path, text):
    (tmp_path / "op.raw").write_text(text)
    with pytest.raises(stability.StabilityError):
        stability.read_operating_point(tmp_path / "op.raw")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(stability.StabilityError):
        stability.read_operating_point(tmp_path / "none.raw")


@pytest.mark.parametrize("groups", [1, 2, 3, 5])
def test_groups_take_every_loop_once_in_order(monkeypatch, groups):
    monkeypatch.setattr(stability, "GROUPS", groups)
    taken = [label for group in range(groups) for label in stability.group_labels(group, groups)]
    assert taken == [label for label, _, _ in stability.probes()]


def test_group_deck_starts_from_the_nodeset_and_runs_its_loops(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((stability.ROOT / "spice" / f"bretrim_{block}.sp").read_text()
                               for block in ("inmirror", "array", "switches", "dumpreg", "outmirror")))
    labels = stability.group_labels(1, 2)
    text = stability.deck(0, "header", netlist, 1.8, 3.6, labels, {"xdut.xom0.gate": 0.9})
    assert ".nodeset v(xdut.xom0.gate)=0.9" in text
    assert ".option klu" in text
    assert "\nop\n" not in text
    for label, _, _ in stability.probes():
        assert (f"alter vi_{label} acmag=1" in text) == (label in labels)
    saves = [line.split()[1:] for line in text.splitlines() if line.startswith(".save")]
    assert saves == [[word for label, load, _ in stability.probes() if label in labels for word in (f"v({load})", f"i(vi_{label})")]]
    first = stability.deck(0, "header", netlist, 1.8, 3.6)
    assert "\nop\nwrite op_0.raw" in first and "acmag=1" not in first and ".nodeset" not in first
    assert ".save" not in first


def test_ten_points_a_decade_read_the_margin_closely():
    coarse = [10 ** (3 + k / 10) for k in range(64)]
    gain = [1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 3e5)) for f in coarse]
    assert stability.SWEEP.startswith("ac dec 10 ")
    assert stability.phase_margin(coarse, gain) == pytest.approx(analytic_margin(second=3e5), abs=0.1)
