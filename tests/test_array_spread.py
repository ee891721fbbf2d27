import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "array_spread.sp"
GROUPS = [f"S{j}" for j in range(1, 16)] + [f"B{i}" for i in range(6)] + ["SPARE"]

def bench_part(drop=None):
    """The deck from its switch sources on, without the lines that name drop."""
    text = DECK.read_text()
    part = text[text.index("* SWITCH SOURCES"):]
    return "\n".join(line for line in part.splitlines() if not (drop and re.search(rf"\b{drop}\b", line)))


def run(tmp_path, currents, drop=None):
    # Current sources stand in for the array, so the known answer comes from the deck's own arithmetic.
    lines = ["array stand-in", ".param vsrc=0.6"]
    lines += [f"I{name} 0 {name} {currents.get(name, 64e-6)!r}" for name in GROUPS]
    lines += [f"R{name} {name} 0 1g" for name in GROUPS]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + bench_part(drop) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, text
    return float(found[0])


def test_equal_segments_have_no_error(tmp_path):
    text = run(tmp_path, {})
    assert figure(text, "segment_mean_ua") == pytest.approx(64, rel=1e-4)
    assert figure(text, "segment_error_lsb") == pytest.approx(0, abs=1e-6)


def test_one_high_segment(tmp_path):
    text = run(tmp_path, {"S3": 64.5e-6})
    mean = 64e-6 + 0.5e-6 / 15
    assert figure(text, "segment_mean_ua") == pytest.approx(mean * 1e6, rel=1e-4)
    assert figure(text, "segment_error_lsb") == pytest.approx((64.5e-6 - mean) / (mean / 64), rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.3e-6, -0.6e-6), (-0.6e-6, 0.3e-6)])
def test_worst_of_two_deviations_in_either_order(tmp_path, first, second):
    text = run(tmp_path, {"S2": 64e-6 + first, "S9": 64e-6 + second})
    mean = 64e-6 + (first + second) / 15
    worst = max(abs(64e-6 + first - mean), abs(64e-6 + second - mean)) / (mean / 64)
    assert figure(text, "segment_error_lsb") == pytest.approx(worst, rel=1e-4)


def test_bits_do_not_enter_the_figure(tmp_path):
    text = run(tmp_path, {"B5": 40e-6, "SPARE": 2e-6})
    assert figure(text, "segment_error_lsb") == pytest.approx(0, abs=1e-6)


def test_missing_sense_source_is_an_error(tmp_path):
    # Sign-off voids a run on any ngspice error, so the error must show.
    text = run(tmp_path, {}, drop="VMS5")
    assert re.search(r"error|no such vector|not found", text, re.I), text
