import copy
import math
import random
import re
import subprocess

import pytest

from tools import mapping, model

ROOT = model.ROOT
UA = 1e-6
NOMINAL_FULL_SCALE = 25 * (1023 + 4 * 2) * UA


def written(folder, params, name="params.txt"):
    path = folder / name
    model.write_parameters(path, params)
    return path


def flat_tables(ratios, prebias=2e-6):
    """Tables of mirrors whose ratio is ratios[k][table] at every input current."""
    params = model.nominal_parameters()
    params["prebias"] = prebias
    params["output"] = [[[ratio * (current + params["prebias"]) for current in params["input"]] for ratio in mirror]
                        for mirror in ratios]
    return params


def log_quadratic(values, code):
    """The ratio at an MTRIM code from the three tables' ratios, exp of a quadratic through their logs."""
    total = 0.0
    for index, (anchor, value) in enumerate(zip(model.TABLE_CODES, values)):
        weight = 1.0
        for other in model.TABLE_CODES:
            if other != anchor:
                weight *= (code - other) / (anchor - other)
        total += weight * math.log(value)
    return math.exp(total)


def expected_currents(params, trim=16, vpin=1.5, iref=16e-6, mtrims=(64,) * 4):
    """The model's equations on the reference mapping for tables that are flat in the input."""
    scale = (144 - params["trim_ref"]) / (144 - trim) * iref / params["iref_ref"]
    ratios = [[table[0] / (params["input"][0] + params["prebias"]) for table in mirror] for mirror in params["output"]]
    currents = []
    for code in range(1024):
        currents.append(sum(log_quadratic(ratios[k], mtrims[k]) * (model.mirror_input(params, k, code) + params["prebias"]) * scale
                            * (1 + params["conductance"][k] * (vpin - params["vref"])) for k in range(4)))
    return currents


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """One compiled model for the whole module."""
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def nominal(folder):
    return model.run_model(written(folder, model.nominal_parameters(), "nominal.txt"), folder)


# KNOWN ANSWERS

def test_nominal_is_25_times_units_and_prebias(nominal):
    assert nominal[0] == pytest.approx(25 * 8 * UA, rel=1e-12)
    assert nominal[1023] == pytest.approx(NOMINAL_FULL_SCALE, rel=1e-12)
    assert nominal == pytest.approx([25 * (code + 8) * UA for code in range(1024)], rel=1e-12)


@pytest.mark.parametrize("trim, factor", [(0, 128 / 144), (16, 1.0), (31, 128 / 113)])
def test_full_scale_follows_the_diode_law(folder, trim, factor):
    # a linear law gives 0.875 and 1.117, a swapped sign 1.143 and 0.898
    path = written(folder, model.nominal_parameters())
    assert model.run_model(path, folder, trim=trim)[1023] == pytest.approx(NOMINAL_FULL_SCALE * factor, rel=1e-9)


def test_trim_is_taken_relative_to_trim_ref(folder):
    params = model.nominal_parameters()
    params["trim_ref"] = 24
    path = written(folder, params)
    assert model.run_model(path, folder, trim=24)[1023] == pytest.approx(NOMINAL_FULL_SCALE, rel=1e-12)
    assert model.run_model(path, folder, trim=16)[1023] == pytest.approx(NOMINAL_FULL_SCALE * 120 / 128, rel=1e-9)


def test_half_reference_halves_every_code(folder, nominal):
    currents = model.run_model(written(folder, model.nominal_parameters()), folder, iref=8e-6)
    assert currents == pytest.approx([current / 2 for current in nominal], rel=1e-12)


def test_every_code_matches_the_reference_mapping(folder):
    rng = random.Random(7)
    params = flat_tables([[rng.uniform(23, 27) for _ in model.TABLE_CODES] for _ in range(4)], prebias=1.9e-6)
    params["iref_ref"] = 15.8e-6
    params["trim_ref"] = 13
    params["vref"] = 1.4
    params["group"] = {name: value * rng.uniform(0.97, 1.03) for name, value in params["group"].items()}
    params["conductance"] = [rng.uniform(-2e-3, 2e-3) for _ in range(4)]
    mtrims = (5, 64, 100, 127)
    currents = model.run_model(written(folder, params), folder, trim=21, vpin=2.3, iref=16.4e-6, mtrims=mtrims)
    assert currents == pytest.approx(expected_currents(params, trim=21, vpin=2.3, iref=16.4e-6, mtrims=mtrims), rel=1e-12)


def test_spare_never_reaches_the_pin(folder, nominal):
    params = model.nominal_parameters()
    params["group"]["SPARE"] = 1.0
    assert model.run_model(written(folder, params), folder) == pytest.approx(nominal, rel=1e-12)


@pytest.mark.parametrize("vpin, factor", [(2.5, 1.01), (0.5, 0.99)])
def test_conductance_moves_its_own_mirror_with_the_pin(folder, vpin, factor):
    params = model.nominal_parameters()
    params["conductance"][0] = 0.01
    currents = model.run_model(written(folder, params), folder, vpin=vpin)
    # code 255 puts all its 255 units on mirror 0
    assert currents[255] == pytest.approx(25 * ((255 + 2) * factor + 3 * 2) * UA, rel=1e-12)


@pytest.mark.parametrize("mirror", range(4))
def test_doubled_ratio_shows_at_the_codes_using_its_mirror(folder, nominal, mirror):
    ratios = [[25.0] * 3 for _ in range(4)]
    ratios[mirror] = [50.0] * 3
    currents = model.run_model(written(folder, flat_tables(ratios)), folder)
    for code in range(1024):
        units = mapping.units(code)[f"IN{mirror}"]
        assert currents[code] - nominal[code] == pytest.approx(25 * (units + 2) * UA, rel=1e-9)


@pytest.mark.parametrize("mirror, codes", [(1, (0, 64, 127)), (2, (127, 64, 0))])
def test_each_mirror_takes_its_own_mtrim(folder, mirror, codes):
    # the tables' ratios rise with their MTRIM in the first case and fall in the second
    ratios = [[25.0] * 3 for _ in range(4)]
    ratios[mirror] = [24.0, 25.0, 26.5] if codes[0] == 0 else [26.5, 25.0, 24.0]
    path = written(folder, flat_tables(ratios))
    for code in codes:
        mtrims = [64] * 4
        mtrims[mirror] = code
        current = model.run_model(path, folder, mtrims=tuple(mtrims))[1023]
        expected = 25 * (1023 + 8) * UA + (ratios[mirror][model.TABLE_CODES.index(code)] - 25) * (mapping.units(1023)[f"IN{mirror}"] + 2) * UA
        assert current == pytest.approx(expected, rel=1e-12)


# A MIRROR WITH A THRESHOLD OFFSET
# EKV law for M1 and M2, with gm/Id falling 2.5 times from 2 to 258 uA as in the block's runs.

THERMAL = 0.0259 * 1.3  # V, n UT
SPECIFIC = 38.5e-6  # A


def gate_voltage(current):
    return 2 * THERMAL * math.log(math.expm1(math.sqrt(current / SPECIFIC)))


def drain_current(voltage):
    return SPECIFIC * math.log1p(math.exp(voltage / (2 * THERMAL))) ** 2


def trim_offset(code):
    """M2's gate above M1's at an MTRIM code: (code / 16 - 4) uA through 2.45 kohm."""
    return (code / 16 - 4) * 1e-6 * 2450


def offset_mirror(current, offset, code):
    return 25 * drain_current(gate_voltage(current) + offset + trim_offset(code))


def offset_tables(offsets):
    params = model.nominal_parameters()
    params["output"] = [[[offset_mirror(current + params["prebias"], offset, code) for current in params["input"]]
                         for code in model.TABLE_CODES] for offset in offsets]
    return params


@pytest.mark.parametrize("mtrims", [(64, 64, 64, 64), (20, 64, 100, 127)])
def test_interpolation_follows_a_bowed_mirror(folder, mtrims):
    offsets = (4.4e-3, -3e-3, 1.5e-3, -5e-3)
    params = offset_tables(offsets)
    currents = model.run_model(written(folder, params), folder, mtrims=mtrims)
    exact = [sum(offset_mirror(model.mirror_input(params, k, code) + params["prebias"], offsets[k], mtrims[k]) for k in range(4))
             for code in range(1024)]
    lsb = 25 * UA
    assert max(abs(a - b) for a, b in zip(currents, exact)) / lsb < 0.03
    # the bow is there to be followed, and the model's INL keeps it
    assert model.inl_max_lsb(exact) > 2
    assert max(abs(a - b) for a, b in zip(model.inl_lsb(currents), model.inl_lsb(exact))) < 0.03


# READER

def test_reader_answers_as_the_sweep(folder):
    params = offset_tables((2e-3, -1e-3, 0.0, 3e-3))
    path = written(folder, params, "reader.txt")
    rng = random.Random(11)
    points = [(rng.randrange(32), tuple(rng.randrange(128) for _ in range(4)), rng.randrange(1024)) for _ in range(6)]
    with model.Reader(path, folder, vpin=1.2) as read:
        answers = [read(*point) for point in points]
    for (trim, mtrims, code), answer in zip(points, answers):
        assert answer == model.run_model(path, folder, trim, 1.2, mtrims=mtrims)[code]


@pytest.mark.parametrize("request_", [(32, (64,) * 4, 0), (16, (64, 64, 64, 128), 0), (16, (64,) * 4, 1024),
                                      (16, (64,) * 3, 0), (16, (64,) * 4, -1), (True, (64,) * 4, 0)])
def test_reader_refuses_a_bad_request(folder, request_):
    with model.Reader(written(folder, model.nominal_parameters()), folder) as read:
        with pytest.raises(model.ModelError):
            read(*request_)
        assert read(16, (64,) * 4, 1023) == pytest.approx(NOMINAL_FULL_SCALE, rel=1e-12)


def test_reader_fails_on_a_bad_file(folder, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(nominal_text().replace("prebias 2e-6", "prebias 2e-6x"))
    with pytest.raises(model.ModelError, match="not a number"):
        model.Reader(path, folder)


# CHORD TRIM

ERRORS = (0.02, -0.015, 0.01, -0.005)


def test_chord_gains_of_known_ratios():
    params = flat_tables([[25 * (1 + error)] * 3 for error in ERRORS])
    params["group"]["S6"] *= 1.01
    gains = model.chord_gains(params, expected_currents(params))
    assert gains == pytest.approx([1 / (1 + error) for error in ERRORS], rel=1e-12)


def test_chord_trim_leaves_no_inl_without_a_bow(folder):
    params = flat_tables([[25 * (1 + error)] * 3 for error in ERRORS])
    untrimmed = model.run_model(written(folder, params), folder)
    assert model.inl_max_lsb(untrimmed) > 3
    trimmed = model.scaled_mirrors(params, model.chord_gains(params, untrimmed))
    assert model.inl_max_lsb(model.run_model(written(folder, trimmed), folder)) < 1e-9


def test_chord_trim_leaves_the_bow(folder):
    params = offset_tables((4.4e-3, 0.0, 0.0, 0.0))
    untrimmed = model.run_model(written(folder, params), folder)
    trimmed = model.run_model(written(folder, model.scaled_mirrors(params, model.chord_gains(params, untrimmed))), folder)
    # a 4.4 mV offset on mirror 0 bows its own span by about 1.9 LSB, which no gain takes out
    assert 1.0 < model.inl_max_lsb(trimmed) < 3.0 < model.inl_max_lsb(untrimmed)
    worst = max(range(1024), key=lambda code: abs(model.inl_lsb(trimmed)[code]))
    assert 0 < worst < 256


def test_scaled_mirrors_scales_its_own_tables_only():
    params = model.nominal_parameters()
    scaled = model.scaled_mirrors(params, (1.0, 1.5, 1.0, 0.5))
    assert scaled["output"][1][2][7] == pytest.approx(1.5 * params["output"][1][2][7])
    assert scaled["output"][3][0][0] == pytest.approx(0.5 * params["output"][3][0][0])
    assert scaled["output"][0] == params["output"][0] and scaled["group"] == params["group"]
    assert params == model.nominal_parameters()
    for gains in ((1.0, 1.0, 1.0), (1.0, 0.0, 1.0, 1.0), (1.0, math.nan, 1.0, 1.0)):
        with pytest.raises(model.ModelError):
            model.scaled_mirrors(params, gains)


def test_chord_of_a_falling_mirror_fails():
    params = model.nominal_parameters()
    currents = expected_currents(params)
    currents[512] = currents[256] - 1e-6
    with pytest.raises(model.ModelError, match="mirror 1"):
        model.chord_gains(params, currents)


@pytest.mark.parametrize("mirror, share", [(0, 0.01), (3, -0.02)])
def test_span_errors_of_known_spans(mirror, share):
    # mirror k's span carries share more than its units, every other span keeps 1 a unit
    steps = [1.0] * 1023
    low, high, units = model.trim.mirror_span(mirror)
    for code in range(low, high):
        steps[code] = 1 + share * units / (high - low)
    currents = [1.0]
    for step in steps:
        currents.append(currents[-1] + step)
    lsb = (currents[-1] - currents[0]) / 1023
    errors = model.span_errors(currents)
    assert errors[mirror] == pytest.approx((units + share * units) / (units * lsb) - 1, rel=1e-12)
    assert math.copysign(1, errors[mirror]) == math.copysign(1, share)
    for k in set(range(4)) - {mirror}:
        span = model.trim.mirror_span(k)
        assert errors[k] == pytest.approx(1 / lsb - 1, rel=1e-12) and span[2] == span[1] - span[0]


def test_code_loads_on_the_rising_edge_only(tmp_path):
    image = tmp_path / "latency.vvp"
    sources = [ROOT / "model" / "bretrim.sv", ROOT / "tests" / "cases" / "bretrim_latency_tb.sv",
               ROOT / "rtl" / "bretrim_decoder.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "bretrim_latency_tb", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=60)
    read = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert len(read) == 8
    current = {name: float(value) for name, value in read.items()}
    level = {code: 25 * (code + 8) * UA for code in (0, 255, 256, 1023)}

    assert current["in_reset_before"] == pytest.approx(level[0], rel=1e-12)
    assert current["in_reset_after"] == pytest.approx(level[0], rel=1e-12)
    assert current["rise_before"] == pytest.approx(level[0], rel=1e-12)
    assert current["rise_after"] == pytest.approx(level[1023], rel=1e-12)
    assert current["fall_before"] == pytest.approx(level[1023], rel=1e-12)
    assert current["fall_after"] == pytest.approx(level[255], rel=1e-12)
    assert current["handoff_before"] == pytest.approx(level[255], rel=1e-12)
    assert current["handoff_after"] == pytest.approx(level[256], rel=1e-12)


def test_supply_outside_range_warns_once_and_computes(folder, nominal):
    path = written(folder, model.nominal_parameters())
    assert model.run_model(path, folder, vdd=1.5) == pytest.approx(nominal, rel=1e-12)
    log = (folder / "run.log").read_text()
    assert log.count("WARNING") == 1 and "1.500 V" in log
    model.run_model(path, folder, vdd=1.8)
    assert "WARNING" not in (folder / "run.log").read_text()


# PARAMETER FILES

def nominal_text():
    lines = ["# nominal", "iref_ref 1.6e-05", "trim_ref 16", "vref 1.5   # V", "prebias 2e-6"]
    lines += [f"group S{j}\t6.4e-05" for j in range(1, 16)]
    lines += [f"group B{i} {2 ** i}e-6" for i in range(6)] + ["group SPARE 1.0E-6", ""]
    lines += [f"conductance {k} 0.0" for k in range(4)]
    inputs = ["0", "1.6e-5", "3.2e-5", "6.4e-5", "1.28e-4", "1.92e-4", "2.56e-4", "2.96e-4"]
    lines += [f"input {i} {value}" for i, value in enumerate(inputs)]
    lines += [f"output {k} {code} {i} {25 * (float(value) + 2e-6)!r}" + ("#table" if i == 7 else "")
              for k in range(4) for code in (0, 64, 127) for i, value in enumerate(inputs)]
    return "\n".join(lines) + "\n"


BAD_FILES = {
    "missing": (lambda text: text.replace("conductance 3 0.0\n", ""), "'conductance 3' is missing"),
    "missing table point": (lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("output 2 127 5 ")),
                            "'output 2 127 5' is missing"),
    "duplicate": (lambda text: text + "group B4 1.6e-05\n", "'group B4' given twice"),
    "duplicate table point": (lambda text: text + "output 0 64 0 5e-5\n", "'output 0 64 0' given twice"),
    "unknown name": (lambda text: text + "gain 0 25\n", "unknown entry 'gain 0'"),
    "old ratio entry": (lambda text: text + "ratio 0 25\n", "unknown entry 'ratio 0'"),
    "unknown index": (lambda text: text + "conductance 4 0\n", "unknown entry 'conductance 4'"),
    "unknown group": (lambda text: text + "group S16 6.4e-05\n", "unknown entry 'group S16'"),
    "table code": (lambda text: text + "output 0 32 1 5e-4\n", "unknown entry 'output 0 32 1'"),
    "table mirror": (lambda text: text + "output 4 0 1 5e-4\n", "unknown entry 'output 4 0 1'"),
    "table point": (lambda text: text + "output 0 0 8 5e-4\n", "unknown entry 'output 0 0 8'"),
    "no value": (lambda text: text.replace("vref 1.5", "vref"), "expected 'name value'"),
    "extra word": (lambda text: text.replace("group S7\t6.4e-05", "group S7 6.4e-05 A"), "expected 'name value'"),
    "short table line": (lambda text: text + "output 0 64 5e-4\n", "expected 'name value'"),
    "long table line": (lambda text: text + "output 0 64 1 2 5e-4\n", "expected 'name value'"),
    "garbled value": (lambda text: text.replace("conductance 2 0.0", "conductance 2 0.0x"), "'0.0x' is not a number"),
    "word value": (lambda text: text.replace("conductance 2 0.0", "conductance 2 nan"), "'nan' is not a number"),
    "comma": (lambda text: text.replace("vref 1.5", "vref 1,5"), "'1,5' is not a number"),
    "overflow": (lambda text: text.replace("input 5 1.92e-4", "input 5 1e999"), "'1e999' is not finite"),
    "fractional trim_ref": (lambda text: text.replace("trim_ref 16", "trim_ref 16.5"), "trim_ref must be a TRIM code"),
    "trim_ref out of range": (lambda text: text.replace("trim_ref 16", "trim_ref 32"), "trim_ref must be a TRIM code"),
    "zero iref_ref": (lambda text: text.replace("iref_ref 1.6e-05", "iref_ref 0"), "iref_ref must be positive"),
    "zero prebias": (lambda text: text.replace("prebias 2e-6", "prebias 0"), "prebias must be positive"),
    "negative input": (lambda text: text.replace("input 0 0", "input 0 -1e-6"), "input 0 must not be negative"),
    "inputs out of order": (lambda text: text.replace("input 4 1.28e-4", "input 4 1.92e-4"), "input 5 must be above input 4"),
    "zero output": (lambda text: text.replace(f"output 1 0 3 {25 * (6.4e-5 + 2e-6)!r}", "output 1 0 3 0"),
                    "'output 1 0 3' must be positive"),
    "empty": (lambda text: "", "'iref_ref' is missing"),
}


def test_hand_written_file_reads_as_nominal(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(nominal_text())
    read = model.read_parameters(path)
    assert read["trim_ref"] == 16 and isinstance(read["trim_ref"], int)
    for key, value in model.nominal_parameters().items():
        if key == "output":
            assert [v for mirror in read[key] for table in mirror for v in table] == pytest.approx(
                [v for mirror in value for table in mirror for v in table], rel=1e-15)
        else:
            assert read[key] == pytest.approx(value, rel=1e-15)


def test_hand_written_file_runs_as_nominal(folder, tmp_path, nominal):
    path = tmp_path / "params.txt"
    path.write_text(nominal_text())
    assert model.run_model(path, folder) == pytest.approx(nominal, rel=1e-15)


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_fails_in_python(tmp_path, case):
    edit, message = BAD_FILES[case]
    path = tmp_path / "params.txt"
    path.write_text(edit(nominal_text()))
    with pytest.raises(model.ModelError, match=re.escape(message)):
        model.read_parameters(path)


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_fails_in_the_model(folder, tmp_path, case):
    edit, message = BAD_FILES[case]
    path = tmp_path / "params.txt"
    path.write_text(edit(nominal_text()))
    with pytest.raises(model.ModelError, match=re.escape(message)):
        model.run_model(path, folder)


def test_testbench_without_settings_fails(folder, nominal, tmp_path):
    image = folder / "bretrim_tb.vvp"
    for settings in ([f"+out={tmp_path / 'out.txt'}"], [f"+params={folder / 'nominal.txt'}"]):
        done = subprocess.run(["vvp", "-n", str(image), *settings], capture_output=True, text=True, timeout=60)
        assert done.returncode != 0 and "FATAL" in done.stdout + done.stderr


def test_missing_file_fails(folder, tmp_path):
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "absent.txt")
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path / "absent.txt", folder)


def test_write_then_read_gives_back_every_value(tmp_path):
    rng = random.Random(3)
    params = model.nominal_parameters()
    params["group"] = {name: value * rng.uniform(0.9, 1.1) for name, value in params["group"].items()}
    params["output"] = [[[value * rng.uniform(0.9, 1.1) for value in table] for table in mirror] for mirror in params["output"]]
    params["conductance"] = [rng.uniform(-1e-3, 1e-3) for _ in range(4)]
    assert model.read_parameters(written(tmp_path, params)) == params


@pytest.mark.parametrize("spoil", [
    lambda params: params.pop("vref"),
    lambda params: params.update(gain=1.0),
    lambda params: params["group"].pop("SPARE"),
    lambda params: params["input"].pop(),
    lambda params: params["output"][3].pop(),
    lambda params: params["output"][1][2].append(1e-3),
    lambda params: params.update(prebias=math.nan),
    lambda params: params["output"][2][0].__setitem__(4, math.nan),
    lambda params: params["output"][0][1].__setitem__(3, -1e-3),
    lambda params: params["input"].__setitem__(6, 1e-4),
    lambda params: params["conductance"].__setitem__(0, math.inf),
    lambda params: params["group"].__setitem__("S3", "64e-6"),
    lambda params: params.update(trim_ref=True),
])
def test_write_refuses_a_bad_set(tmp_path, spoil):
    params = copy.deepcopy(model.nominal_parameters())
    spoil(params)
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "params.txt", params)
    assert not (tmp_path / "params.txt").exists()


# MODEL RUN

def test_trim_outside_its_range_fails(folder):
    path = written(folder, model.nominal_parameters())
    for trim in (-1, 32, 16.0, True):
        with pytest.raises(model.ModelError):
            model.run_model(path, folder, trim=trim)


def test_missing_simulator_fails(folder, tmp_path, monkeypatch):
    path = written(folder, model.nominal_parameters())
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError):
        model.run_model(path, tmp_path / "fresh")


def test_time_out_fails(folder, monkeypatch):
    path = written(folder, model.nominal_parameters())
    monkeypatch.setattr(model, "RUN_SECONDS", 1e-4)
    with pytest.raises(model.ModelError, match="vvp failed"):
        model.run_model(path, folder)


def listing(currents):
    return "".join(f"{code} {current!r}\n" for code, current in enumerate(currents))


def test_listing_parses_back(nominal):
    assert model.parse_currents(listing(nominal)) == nominal


@pytest.mark.parametrize("spoil", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["1024 1e-3"],
    lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:],
    lambda lines: lines[:5] + ["5 nan"] + lines[6:],
    lambda lines: lines[:5] + ["5 inf"] + lines[6:],
    lambda lines: lines[:5] + ["5 1e999"] + lines[6:],
    lambda lines: lines[:5] + ["5 2e-4 A"] + lines[6:],
    lambda lines: lines[:5] + ["5"] + lines[6:],
])
def test_bad_listing_fails(nominal, spoil):
    with pytest.raises(model.ModelError):
        model.parse_currents("\n".join(spoil(listing(nominal).splitlines())) + "\n")


# FIGURES

def test_inl_of_a_known_bow():
    currents = [code + 0.3 * math.sin(math.pi * code / 1023) for code in range(1024)]
    inl = model.inl_lsb(currents)
    assert len(inl) == 1024
    assert inl[511] == pytest.approx(0.3 * math.sin(math.pi * 511 / 1023), rel=1e-9)
    assert model.inl_max_lsb(currents) == pytest.approx(0.3 * math.sin(math.pi * 511 / 1023), rel=1e-9)
    flipped = [code - 0.3 * math.sin(math.pi * code / 1023) for code in range(1024)]
    assert model.inl_lsb(flipped)[511] == pytest.approx(-inl[511], rel=1e-9)


def test_inl_uses_the_endpoint_line():
    # an offset and a gain error leave no INL
    currents = [2e-4 + 3e-5 * code for code in range(1024)]
    assert model.inl_max_lsb(currents) == pytest.approx(0, abs=1e-9)
    assert model.dnl_max_lsb(currents) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("jump", [0.4, -0.4])
def test_dnl_of_a_known_step(jump):
    currents = [code + (jump if code >= 600 else 0) for code in range(1024)]
    lsb = (1023 + jump) / 1023
    dnl = model.dnl_lsb(currents)
    assert len(dnl) == 1023
    assert dnl[599] == pytest.approx((1 + jump) / lsb - 1, rel=1e-12)
    assert dnl[0] == pytest.approx(1 / lsb - 1, rel=1e-12)
    assert model.dnl_max_lsb(currents) == pytest.approx(abs((1 + jump) / lsb - 1), rel=1e-12)


@pytest.mark.parametrize("currents", [
    list(range(1023)),
    [float(1023 - code) for code in range(1024)],
    [float(code) for code in range(1023)] + [math.nan],
    [0.0] * 1024,
])
def test_figures_refuse_bad_currents(currents):
    for figure in (model.inl_lsb, model.dnl_lsb, model.inl_max_lsb, model.dnl_max_lsb):
        with pytest.raises(model.ModelError):
            figure(currents)


def test_agreement_is_relative_to_the_transistors():
    assert model.agreement_pct(25.5e-3, 25.0e-3) == pytest.approx(2.0, rel=1e-12)
    assert model.agreement_pct(25.0e-3, 25.5e-3) == pytest.approx(0.5 / 25.5 * 100, rel=1e-12)
    assert model.agreement_pct(24.5e-3, 25.0e-3) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("pairs", [
    [(6.40e-3, 6.45e-3), (25.9e-3, 25.6e-3)],
    [(25.9e-3, 25.6e-3), (6.40e-3, 6.45e-3)],
])
def test_worst_agreement_in_either_order(pairs):
    assert model.worst_agreement_pct(pairs) == pytest.approx(0.3 / 25.6 * 100, rel=1e-12)


@pytest.mark.parametrize("model_current, transistor_current", [
    (1e-3, 0.0), (1e-3, -1e-3), (math.nan, 1e-3), (1e-3, math.inf), ("1e-3", 1e-3),
])
def test_agreement_refuses_bad_currents(model_current, transistor_current):
    with pytest.raises(model.ModelError):
        model.agreement_pct(model_current, transistor_current)


def test_worst_agreement_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst_agreement_pct([])


# COMMAND LINE

def test_command_prints_the_figures(tmp_path, capsys):
    params = flat_tables([[25.0] * 3, [25 * 1.02] * 3, [25.0] * 3, [25.0] * 3])
    path = written(tmp_path, params)
    out = tmp_path / "currents.txt"
    assert model.main([str(path), "--trim", "16", "--vpin", "1.5", "--folder", str(tmp_path / "run"), "--out", str(out)]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert set(printed) == {"inl_max_lsb", "dnl_max_lsb"}
    assert float(printed["inl_max_lsb"]) == pytest.approx(517.12 * 1023 / 1028.12 - 512, rel=1e-5)
    assert model.parse_currents(out.read_text()) == pytest.approx(expected_currents(params), rel=1e-12)


def test_command_fails_on_a_bad_file(tmp_path, capsys):
    path = tmp_path / "params.txt"
    path.write_text(nominal_text().replace("conductance 2 0.0", "conductance 2 25x"))
    assert model.main([str(path), "--folder", str(tmp_path / "run")]) == 1
    assert "not a number" in capsys.readouterr().err
