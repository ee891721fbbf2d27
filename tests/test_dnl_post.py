import re
from pathlib import Path

import pytest

from benches import dnl_post
from tools import gen_dnl_codes, mapping

LSB = 25e-6
ROOT = Path(__file__).resolve().parent.parent


def ideal(extra=None):
    currents = {code: 200e-6 + code * LSB for code in range(1024)}
    currents.update(extra or {})
    return currents


def nodes(source=1.5, drain=1.1):
    return {name: value for pair in dnl_post.GROUPS for name, value in zip(pair, (source, drain))}


def text_of(currents, codes=gen_dnl_codes.CODES, low=None, drift=0.0):
    """A table as the deck writes it: two points in each hold and one on each edge.

    low maps a code to {node: voltage} overrides at the end of its hold; drift is the
    pin's move (A) between the two points of a hold."""
    header = ["time", "index", *dnl_post.COLUMNS]
    lines = [" ".join(header)]
    for index, code in enumerate(codes):
        for offset, moved in ((0.5e-3, drift), (2e-3, 0.0)):
            row = {"time": index * 2e-3 + offset, "index": index, "code": code, "pin": currents[code] - moved,
                   "vdd": 1.8, "unit_vdsat": 0.1, "cascode_vdsat": 0.15, "nd": 1.5, **nodes()}
            if offset == 2e-3:
                row.update((low or {}).get(code, {}))
            lines.append(" ".join(repr(float(row[name])) for name in header))
        if index + 1 < len(codes):
            edge = {"time": index * 2e-3 + 2e-3 + 5e-9, "index": index + 0.5, "code": code + 0.5, "pin": -1.0,
                    "vdd": 1.8, "unit_vdsat": 0.1, "cascode_vdsat": 0.15, "nd": 1.5, **nodes(0.0, 1.8)}
            lines.append(" ".join(repr(float(edge[name])) for name in header))
    return "\n".join(lines)


def found_for(text):
    return dnl_post.figures(dnl_post.parse(text))


# KNOWN ANSWERS

def test_ideal_dac_has_no_dnl():
    found = found_for(text_of(ideal()))
    assert found["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["handoff_min_lsb"] == pytest.approx(1)
    assert found["lsb_ua"] == pytest.approx(25)
    assert found["iled_code0_ua"] == pytest.approx(200)
    assert found["iled_code1023_ma"] == pytest.approx(25.775)


def test_margin_from_node_voltages():
    # unit: 1.8 - 1.5 - 0.1 = 0.2 V, cascode: 1.5 - 1.1 - 0.15 = 0.25 V
    assert found_for(text_of(ideal()))["pmos_margin_min_v"] == pytest.approx(0.2)


def test_cascode_margin_when_it_is_the_smaller():
    # cascode: 1.5 - 1.4 - 0.15 = -0.05 V, a cascode out of saturation
    low = {512: {"s7": 1.4}}
    assert found_for(text_of(ideal(), low=low))["pmos_margin_min_v"] == pytest.approx(-0.05)


def test_half_lsb_short_step_at_a_boundary():
    # code 512 and above lose half an LSB, so the 511-to-512 step is 0.5 LSB
    currents = ideal({code: 200e-6 + code * LSB - LSB / 2 for code in range(512, 1024)})
    found = found_for(text_of(currents))
    lsb = (currents[1023] - currents[0]) / 1023
    assert found["dnl_max_lsb"] == pytest.approx(1 - (LSB / 2) / lsb, rel=1e-6)
    assert found["handoff_min_lsb"] == pytest.approx((LSB / 2) / lsb, rel=1e-6)


def test_negative_step_is_not_taken_as_positive():
    currents = ideal({768: 200e-6 + 766 * LSB})
    found = found_for(text_of(currents))
    assert found["handoff_min_lsb"] < 0
    assert found["dnl_max_lsb"] > 1.9


@pytest.mark.parametrize("reference, margin", [(1.45, 0.1), (1.55, 0.15)])
def test_cascode_vdsat_follows_a_source_above_the_reference(reference, margin):
    # s9 at 1.2 V: 1.5 - 1.2 - (0.15 + 0.05) = 0.1 V when nd is 50 mV below ns9, else 0.15 V
    low = {320: {"nd": reference, "s9": 1.2}}
    assert found_for(text_of(ideal(), low=low))["pmos_margin_min_v"] == pytest.approx(margin)


# WORST PICKS

@pytest.mark.parametrize("early, late", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_dnl_in_either_order(early, late):
    currents = ideal()
    for code, error in ((64, early), (960, late)):
        for upper in range(code, 1023):
            currents[upper] += error * LSB
    assert found_for(text_of(currents))["dnl_max_lsb"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("first, second", [(1.62, 1.58), (1.58, 1.62)])
def test_worst_unit_margin_in_either_order(first, second):
    # ns1 at code 0 and nspare at code 1023: unit margins 0.08 V and 0.12 V
    low = {0: {"ns1": first, "s1": 1.0}, 1023: {"nspare": second, "spare": 1.0}}
    assert found_for(text_of(ideal(), low=low))["pmos_margin_min_v"] == pytest.approx(0.08)


@pytest.mark.parametrize("first, second", [(1.3, 1.27), (1.27, 1.3)])
def test_worst_cascode_margin_in_either_order(first, second):
    # s15 at code 31 and b5 at code 960: cascode margins 0.05 V and 0.08 V
    low = {31: {"s15": first}, 960: {"b5": second}}
    assert found_for(text_of(ideal(), low=low))["pmos_margin_min_v"] == pytest.approx(0.05)


# BAD INPUT

def test_missing_code_fails():
    codes = [code for code in gen_dnl_codes.CODES if code != 511]
    with pytest.raises(dnl_post.BadInput, match="511"):
        found_for(text_of(ideal(), codes=codes))


def test_missing_column_fails():
    text = text_of(ideal()).replace(" nspare ", " nspear ", 1)
    with pytest.raises(dnl_post.BadInput, match="nspare"):
        dnl_post.parse(text)


def test_garbled_line_fails():
    with pytest.raises(dnl_post.BadInput):
        dnl_post.parse(text_of(ideal()) + "\n1.0 2.5e-2x")


def test_short_line_fails():
    with pytest.raises(dnl_post.BadInput):
        dnl_post.parse(text_of(ideal()) + "\n0.08 36 1023 0.0256")


def test_nan_fails():
    text = text_of(ideal())
    with pytest.raises(dnl_post.BadInput):
        dnl_post.parse(text + "\n" + " ".join(["nan"] * len(text.splitlines()[0].split())))


def test_empty_table_fails():
    with pytest.raises(dnl_post.BadInput):
        dnl_post.parse("")


def test_unsettled_hold_fails():
    with pytest.raises(dnl_post.BadInput, match="moved"):
        found_for(text_of(ideal(), drift=0.01 * LSB))


def test_settled_hold_passes():
    assert found_for(text_of(ideal(), drift=1e-4 * LSB))["dnl_max_lsb"] < 1e-3


def test_missing_file_fails(tmp_path, capsys):
    assert dnl_post.main([str(tmp_path)]) == 1
    assert "dnl_max_lsb" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "dnl_sweep.txt").write_text(text_of(ideal()))
    assert dnl_post.main([str(tmp_path)]) == 0
    assert "handoff_min_lsb = 1" in capsys.readouterr().out


# GENERATED CODE TABLE

def test_include_is_up_to_date():
    assert (ROOT / "benches" / "dnl_codes.inc").read_text() == gen_dnl_codes.include()


def test_codes_are_those_the_figures_need():
    assert set(gen_dnl_codes.CODES) == dnl_post.NEEDED
    assert gen_dnl_codes.CODES == sorted(gen_dnl_codes.CODES)


def tables(text):
    """{source name: [level at index 0, 1, ...]} from the include's behavioural sources."""
    found, name = {}, None
    for line in text.splitlines():
        if match := re.match(r"B(\w+) N?\w+ 0 V = .*pwl\(v\(INDEX\),$", line):
            name, found[match[1]] = match[1], []
        elif name and line.startswith("+"):
            for index, level in re.findall(r"(\d+),(\d+)", line):
                assert int(index) == len(found[name])
                found[name].append(int(level))
            if line.endswith(")"):
                name = None
    return found


def test_include_levels_follow_the_mapping():
    found = tables((ROOT / "benches" / "dnl_codes.inc").read_text())
    assert found.pop("CODE") == gen_dnl_codes.CODES
    for index, code in enumerate(gen_dnl_codes.CODES):
        assert {name: levels[index] for name, levels in found.items()} == mapping.controls(code)


def test_include_resistors_feed_every_control():
    text = (ROOT / "benches" / "dnl_codes.inc").read_text()
    for signal in mapping.controls(0):
        assert f"R{signal} N{signal} {signal} 1k" in text
