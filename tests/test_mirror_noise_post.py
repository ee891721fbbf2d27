import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mirror_noise_post as post  # noqa: E402

FREQUENCY = [10 ** (1 + k / 20) for k in range(121)]  # 10 Hz to 10 MHz
M1 = "onoise.m.xom.xm1.msky130_fd_pr__nfet_g5v0d10v5"
M1_PART = M1 + ".1overf"
M2 = "onoise.m.xom.xm2_07.msky130_fd_pr__nfet_g5v0d10v5"
TRIM_MOS = "onoise.m.xom.xsn.msky130_fd_pr__nfet_01v8"
TRIM_RES = "onoise_r.xom.xrt.x0.rbody"
TRIM_PART = TRIM_RES + "_thermal"
OTHER = "onoise.m.xom.xain.xpa.msky130_fd_pr__pfet_01v8_lvt"


def table(densities, duplicate=True):
    """wrdata text with white densities; the total is their root sum of squares."""
    total = math.sqrt(sum(value ** 2 for name, value in densities.items() if not name.endswith(("_thermal", ".1overf"))))
    names = ["frequency", "onoise_spectrum", *densities] + (["frequency"] if duplicate else [])
    rows = [" ".join(f"{value:.9e}" for value in [f, total, *densities.values()] + ([f] if duplicate else [])) for f in FREQUENCY]
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


DENSITIES = {M1: 3e-12, M1_PART: 2e-12, M2: 1e-12, TRIM_MOS: 1e-12, TRIM_RES: 1e-12, TRIM_PART: 0.9e-12, OTHER: 0.5e-12}


def test_white_noise_gives_the_known_figures():
    results = post.figures(post.read_table(table(DENSITIES)))
    total = math.sqrt(3 ** 2 + 1 + 1 + 1 + 0.25) * 1e-12
    assert results["pin_spot_pa"] == pytest.approx(total * 1e12, rel=1e-6)
    assert results["trim_spot_pa"] == pytest.approx(math.sqrt(2), rel=1e-6)
    assert results["m1_spot_pa"] == pytest.approx(3, rel=1e-6)
    assert results["pin_band_na"] == pytest.approx(total * math.sqrt(1e5 - 10) * 1e9, rel=1e-4)
    assert results["trim_share_spot_pct"] == pytest.approx(2 / (total * 1e12) ** 2 * 100, rel=1e-6)
    assert results["trim_share_band_pct"] == pytest.approx(results["trim_share_spot_pct"], rel=1e-4)


def test_parts_of_a_device_are_not_counted_twice():
    columns = post.read_table(table(DENSITIES))
    assert post.device_columns(columns, post.TRIM) == [TRIM_MOS, TRIM_RES]
    assert post.device_columns(columns, post.M1) == [M1]


def test_a_falling_density_integrates_to_its_own_area():
    lines = table({M1: 1.0, M2: 1.0, TRIM_MOS: 1.0}, duplicate=False).splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        f, *_ = map(float, line.split())
        flicker = 1e-9 / math.sqrt(f)  # power 1e-18 / f
        rows.append(" ".join(f"{value:.12e}" for value in (f, flicker, flicker, 1e-15, 1e-15)))
    columns = post.read_table("\n".join(rows))
    band = post.integrated(columns, ["onoise_spectrum"], 10, 1e5)
    assert band == pytest.approx(math.sqrt(1e-18 * math.log(1e4)), rel=0.01)


@pytest.mark.parametrize("text", [
    "",
    "frequency onoise_spectrum\n10 1e-12\n",
    table(DENSITIES).replace("frequency onoise_spectrum", "frequency output"),
    table(DENSITIES).replace(" 3.000000000e-12", " x", 1),
    table(DENSITIES).replace(" 3.000000000e-12", " nan", 1),
    table(DENSITIES).replace(" 3.000000000e-12", " -3e-12", 1),
    "\n".join(table(DENSITIES).splitlines()[:-1] + ["1e7 1e-12"]),
    "\n".join([table(DENSITIES).splitlines()[0]] + table(DENSITIES).splitlines()[1:][::-1]),
])
def test_garbled_table_fails(text):
    with pytest.raises(post.BadInput):
        post.figures(post.read_table(text))


def test_a_table_without_the_trim_fails():
    with pytest.raises(post.BadInput):
        post.figures(post.read_table(table({M1: 1e-12, M2: 1e-12})))


def test_two_different_frequency_columns_fail():
    text = table(DENSITIES)
    lines = text.splitlines()
    lines[1] = lines[1].rsplit(" ", 1)[0] + " 11"
    with pytest.raises(post.BadInput):
        post.read_table("\n".join(lines))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "mirror_noise" in capsys.readouterr().err
