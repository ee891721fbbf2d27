import shutil
from pathlib import Path

import pytest

from flow import flow_report as report

CASE = Path(__file__).parent / "cases" / "flow_report"


def case_copy(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(CASE, folder)
    return folder


def figures(folder):
    return report.figures(folder, folder, folder / "route.txt", folder / "drc.rpt")


def slack_table(**groups):
    rows = "".join(f"{name:<39}{value:8.4f}\n" for name, value in groups.items())
    return "Group                                    Slack\n" + "-" * 46 + "\n" + rows + "\n"


def set_slacks(folder, setup, hold):
    """Write clk slacks for each corner, and the timer's worst over both."""
    for check, values in (("setup", setup), ("hold", hold)):
        for corner, value in values.items():
            (folder / f"{check}_{corner}.rpt").write_text(slack_table(asynchronous=40.0, clk=value))
    (folder / "worst.rpt").write_text(
        f"worst slack max {min(setup.values()):.4f}\nworst slack min {min(hold.values()):.4f}\n")


# KNOWN REPORTS
def test_known_reports_give_known_figures():
    found = figures(CASE)
    assert found["setup_slack_ns"] == 3.2896
    assert found["hold_slack_ns"] == 0.3119
    assert found["route_violations"] == 0
    assert found["derate_pct"] == pytest.approx(5.0, abs=1e-9)
    assert (found["setup_slow_ns"], found["setup_fast_ns"]) == (3.2896, 4.5463)
    assert (found["hold_slow_ns"], found["hold_fast_ns"]) == (0.9871, 0.3119)
    assert found["output_arrival_slow_ns"] == 2.5431
    assert found["cells"] == 162
    assert found["die_area_um2"] == pytest.approx(72.24 * 72.24, abs=0.1)


def test_main_prints_the_four_figures(capsys):
    status = report.main(["--report", str(CASE), "--results", str(CASE),
                          "--route-log", str(CASE / "route.txt"), "--drc", str(CASE / "drc.rpt")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    for line in ("setup_slack_ns = 3.2896", "hold_slack_ns = 0.3119", "route_violations = 0", "derate_pct = 5.0"):
        assert line in lines


def test_negative_slack_keeps_its_sign():
    assert report.group_slacks(slack_table(asynchronous=12.5, clk=-0.25)) == {"asynchronous": 12.5, "clk": -0.25}


# WORST OF TWO CORNERS
@pytest.mark.parametrize("slow, fast", [(-0.4, 1.2), (1.2, -0.4)])
def test_worst_setup_in_either_corner(tmp_path, slow, fast):
    folder = case_copy(tmp_path)
    set_slacks(folder, {"slow": slow, "fast": fast}, {"slow": 0.9, "fast": 0.3})
    found = figures(folder)
    assert found["setup_slack_ns"] == -0.4
    assert found["hold_slack_ns"] == 0.3


@pytest.mark.parametrize("slow, fast", [(0.05, 0.7), (0.7, 0.05)])
def test_worst_hold_in_either_corner(tmp_path, slow, fast):
    folder = case_copy(tmp_path)
    set_slacks(folder, {"slow": 3.0, "fast": 4.0}, {"slow": slow, "fast": fast})
    found = figures(folder)
    assert found["hold_slack_ns"] == 0.05
    assert found["setup_slack_ns"] == 3.0


def test_worst_group_within_a_corner():
    assert min(report.group_slacks(slack_table(asynchronous=-1.5, clk=2.0)).values()) == -1.5
    assert min(report.group_slacks(slack_table(asynchronous=2.0, clk=-1.5)).values()) == -1.5


# DERATE
DERATED = "create_clock -name clk -period 100.0000 [get_ports {clk}]\n"


def test_derate_split_by_kind():
    text = DERATED + "\n".join([
        "set_timing_derate -cell_delay -early 0.9500",
        "set_timing_derate -cell_delay -late 1.0500",
        "set_timing_derate -net_delay -early 0.9700",
        "set_timing_derate -net_delay -late 1.0800",
    ])
    assert report.derate_pct(text) == pytest.approx(3.0)


def test_derate_on_cells_only_is_zero():
    text = DERATED + "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    assert report.derate_pct(text) == pytest.approx(0.0)


def test_derate_in_the_wrong_direction_is_negative():
    text = DERATED + "set_timing_derate -early 1.0500\nset_timing_derate -late 1.0500\n"
    assert report.derate_pct(text) == pytest.approx(-5.0)


def test_derate_on_one_path_side_and_one_cell():
    text = DERATED + "\n".join([
        "set_timing_derate -early 0.9500",
        "set_timing_derate -cell_delay -clock -rise -late 1.0800",
        "set_timing_derate -cell_delay -clock -fall -late 1.0500",
        "set_timing_derate -cell_delay -late -data 1.0500",
        "set_timing_derate -net_delay -late 1.0500",
        "set_timing_derate -cell_delay -late 1.0200 [get_cells {input11}]",
    ])
    assert report.derate_pct(text) == pytest.approx(2.0)


def test_cell_check_derate_does_not_count():
    text = DERATED + "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n" \
        "set_timing_derate -cell_check -early 0.9900\n"
    assert report.derate_pct(text) == pytest.approx(5.0)


# ROUTING
def test_router_count_with_violations():
    log = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 2.\n"
    entries = ("violation type: Short\n\tsrcs: net:net9 net:net10\n"
               "\tbbox = (36.5000, 45.3200) - (36.6400, 45.4600) on Layer met1\n")
    assert report.drc_violations(log, entries * 2) == 2


def test_antennas_count_in_route_violations(tmp_path):
    folder = case_copy(tmp_path)
    session = folder / "session.rpt"
    session.write_text(session.read_text().replace("Found 0 net violations", "Found 2 net violations"))
    assert figures(folder)["route_violations"] == 2


# MISSING OR GARBLED
@pytest.mark.parametrize("name", ["setup_slow.rpt", "hold_fast.rpt", "worst.rpt", "timer.sdc",
                                  "session.rpt", "drc.rpt", "route.txt", "outputs_slow.rpt", "6_final.def"])
def test_missing_file_fails(tmp_path, capsys, name):
    folder = case_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(report.ReportError):
        figures(folder)
    status = report.main(["--report", str(folder), "--results", str(folder),
                          "--route-log", str(folder / "route.txt"), "--drc", str(folder / "drc.rpt")])
    assert status != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, text", [
    ("setup_slow.rpt", "No paths found.\n"),
    ("hold_fast.rpt", ""),
    ("hold_slow.rpt", "Group                                    Slack\n------\nclk                                     INF\n"),
    ("worst.rpt", "worst slack max 3.2896\n"),
    ("worst.rpt", "worst slack max 3.2896\nworst slack min 0.2000\n"),
    ("timer.sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"),
    ("timer.sdc", DERATED + "set_timing_derate -early -sideways 0.9500\n"),
    ("session.rpt", "[INFO ANT-0002] Found 0 net violations.\n"),
    ("session.rpt", "[ERROR STA-0562] report_worst_slack -corner is not a known keyword or flag.\n"),
    ("drc.rpt", "violation type: Short\n"),
    ("route.txt", "[INFO DRT-0198] Complete detail routing.\n"),
    ("outputs_slow.rpt", "max_delay/setup group clk\n\nlsel[24] (output) 5.8 2.5\n"),
    ("6_final.def", "DESIGN bretrim_decoder ;\n"),
])
def test_garbled_report_fails(tmp_path, name, text):
    folder = case_copy(tmp_path)
    (folder / name).write_text(text)
    with pytest.raises(report.ReportError):
        figures(folder)
