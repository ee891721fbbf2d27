import math
import re

import pytest

from tools import mapping, model, model_bench, ngspice, plots, trim
from tools.ngspice import SimulationError

UA = 1e-6
RATIOS = [24.6, 25.0, 25.3, 25.9]
CONDUCTANCES = [4e-4, -2e-4, 3e-4, 1e-4]
UNIT = 1.004e-6
GROUP_CURRENTS = {group: 64 * UNIT if group.startswith("S") else UNIT * 2 ** int(group[1]) if group.startswith("B") else 1.1e-6
                  for group in model_bench.GROUPS}
STEP = 0.0012  # relative change of a ratio for one MTRIM step


def mirror_output(k, code, current, pin, shift=1.0):
    """A mirror of ratio RATIOS[k] on input plus two units, bent by 1 % at 128 uA, moved by MTRIM and the pin."""
    bend = 1 + 0.01 * math.sin(math.pi * current / 296e-6)
    return (shift * RATIOS[k] * math.exp(STEP * (code - 64)) * bend * (current + 2 * UNIT)
            * (1 + CONDUCTANCES[k] * (pin - model_bench.VREF)))


def table_text(columns, holds, drift=None):
    """A table as wrdata writes it: time, then each column sampled at the middle and end of each hold.

    columns maps a name to one value a hold; drift maps a name to its move between middle and end, as a share."""
    names = ["time", *columns]
    lines = [" ".join(names)]
    for sample in range(2 * holds + 1):
        hold = max(sample - 1, 0) // 2
        row = [sample * model_bench.HOLD / 2]
        for name, values in columns.items():
            share = (drift or {}).get(name, 0.0) if sample % 2 else 0.0
            row.append(values[hold] * (1 - share))
        lines.append(" ".join(f"{value:.12e}" for value in row))
    return "\n".join(lines) + "\n"


def block_columns(code, shift=1.0):
    holds = dict(model_bench.TABLE_RUNS)[code]
    points = model_bench.MIRROR_POINTS[:holds]
    columns = {f"i(vg_{group.lower()})": [current] * holds for group, current in GROUP_CURRENTS.items()}
    for k in model_bench.MIRRORS:
        columns[f"i(vout{k})"] = [-mirror_output(k, code, current, pin, shift) for current, pin in points]
    columns["v(vri)"] = [0.406] * holds
    return columns


def block_texts(shift=1.0, drift=None, spoil=None):
    """{MTRIM: table text} of one block set; spoil(code, columns) may change a table's columns."""
    texts = {}
    for code, holds in model_bench.TABLE_RUNS:
        columns = block_columns(code, shift)
        if spoil:
            spoil(code, columns)
        texts[code] = table_text(columns, holds, drift if code == 127 else None)
    return texts


def core_columns(pins, offsets=(0.0, 0.0, 0.0, 0.0)):
    holds = len(model_bench.CORE_POINTS)
    columns = {"i(vpin)": [-pins[point] for point in model_bench.CORE_POINTS], "v(xdut.vri)": [0.4] * holds}
    for k, offset in enumerate(offsets):
        columns[f"v(xdut.in{k})"] = [0.4 + offset] * holds
    return columns


def read(text):
    return ngspice.read_table(text, "test table")


def blocks(shift=1.0, drift=None, spoil=None, texts=None):
    texts = texts or block_texts(shift, drift, spoil)
    return model_bench.block_parameters({code: read(text) for code, text in texts.items()})


# BLOCK TABLE

def test_block_parameters_from_the_table():
    params, vri = blocks()
    assert params["group"] == pytest.approx(GROUP_CURRENTS, rel=1e-9)
    assert params["prebias"] == pytest.approx(2 * UNIT, rel=1e-9)
    assert params["input"] == list(model_bench.MIRROR_INPUTS)
    assert params["conductance"] == pytest.approx(CONDUCTANCES, rel=1e-6)
    for k in model_bench.MIRRORS:
        for table, code in enumerate(model.TABLE_CODES):
            expected = [mirror_output(k, code, current, model_bench.VREF) for current in model_bench.MIRROR_INPUTS]
            assert params["output"][k][table] == pytest.approx(expected, rel=1e-9)
    assert params["output"][3][2][5] > params["output"][3][1][5] > params["output"][3][0][5]
    assert vri == pytest.approx(0.406)
    assert (params["iref_ref"], params["trim_ref"], params["vref"]) == (16e-6, 16, 1.5)


def test_block_parameters_make_a_model_file(tmp_path):
    params, _ = blocks()
    model.write_parameters(tmp_path / "blocks.params", params)
    assert model.read_parameters(tmp_path / "blocks.params") == params


def test_runs_hold_every_table_entry_once():
    assert sorted(code for code, _ in model_bench.TABLE_RUNS) == sorted(model.TABLE_CODES)
    assert model_bench.MIRROR_INPUTS[0] == 0 and len(model_bench.MIRROR_INPUTS) == model.POINTS
    for code, holds in model_bench.TABLE_RUNS:
        assert [current for current, pin in model_bench.MIRROR_POINTS[:model.POINTS]] == list(model_bench.MIRROR_INPUTS)
        assert holds == (model.POINTS + 2 if code == 64 else model.POINTS)
    # the input only rises within a run
    currents = [current for current, _ in model_bench.MIRROR_POINTS]
    assert currents == sorted(currents)


@pytest.mark.parametrize("share, settled", [(3 * model_bench.SETTLED, False), (0.3 * model_bench.SETTLED, True)])
def test_hold_must_have_settled(share, settled):
    if settled:
        blocks(drift={"i(vout2)": share})
    else:
        with pytest.raises(SimulationError, match="second half of hold"):
            blocks(drift={"i(vout2)": share})


def test_mirror_that_does_not_rise_fails():
    def spoil(code, columns):
        if code == 0:
            columns["i(vout1)"][3] = columns["i(vout1)"][2]
    with pytest.raises(SimulationError, match="mirror 1 .* MTRIM 0"):
        blocks(spoil=spoil)


def test_missing_column_fails():
    def spoil(code, columns):
        if code == 64:
            del columns["i(vg_b3)"]
    with pytest.raises(SimulationError, match="no column"):
        blocks(spoil=spoil)


def test_missing_table_fails():
    texts = block_texts()
    del texts[127]
    with pytest.raises(SimulationError, match="tables at MTRIM"):
        blocks(texts=texts)


def test_group_current_of_the_wrong_sign_fails():
    def spoil(code, columns):
        columns["i(vg_s7)"] = [-value for value in columns["i(vg_s7)"]]
    with pytest.raises(SimulationError, match="S7"):
        blocks(spoil=spoil)


def test_short_table_fails():
    texts = block_texts()
    texts[0] = "\n".join(texts[0].splitlines()[:-2])
    with pytest.raises(SimulationError, match="samples"):
        blocks(texts=texts)


@pytest.mark.parametrize("where", [(0, 0, 0), (3, 2, 7)])
def test_set_shift_is_the_largest_in_either_place(where):
    first, _ = blocks()
    second, _ = blocks()
    k, table, i = where
    second["output"][k][table][i] *= 1.003
    other = (3, 2, 7) if where == (0, 0, 0) else (0, 0, 0)
    second["output"][other[0]][other[1]][other[2]] *= 0.999
    assert model_bench.set_shift_pct(first, second) == pytest.approx(0.3, rel=1e-9)
    assert model_bench.set_shift_pct(first, first) == 0


# CORE TABLE

def core_pins(scale=1.0):
    return {((trim_code, mtrim), code): scale * (0.18e-3 + code * 25e-6) * (128 / (144 - trim_code)) * math.exp(STEP * (mtrim - 64))
            for (trim_code, mtrim), code in model_bench.CORE_POINTS}


def test_core_points_visit_every_setting_at_every_code():
    assert sorted(model_bench.CORE_POINTS) == sorted((setting, code) for setting in model_bench.CORE_SETTINGS for code in model_bench.CODES)
    assert {trim_code for trim_code, mtrim in model_bench.CORE_SETTINGS if mtrim == 64} == {0, 16, 31}
    assert {mtrim for trim_code, mtrim in model_bench.CORE_SETTINGS if trim_code == 16} == {0, 64, 127}


def test_core_currents_by_setting_and_code():
    pins = core_pins()
    holds = len(model_bench.CORE_POINTS)
    found, offset = model_bench.core_currents(read(table_text(core_columns(pins, (0.001, -0.004, 0.002, 0.0)), holds)))
    assert found == pytest.approx(pins, rel=1e-9)
    assert offset == pytest.approx(0.004, rel=1e-6)


@pytest.mark.parametrize("offsets", [(0.003, 0.0, 0.0, -0.001), (0.0, 0.001, 0.0, -0.003)])
def test_offset_is_the_largest_in_either_order(offsets):
    _, offset = model_bench.core_currents(read(table_text(core_columns(core_pins(), offsets), len(model_bench.CORE_POINTS))))
    assert offset == pytest.approx(0.003, rel=1e-6)


def test_sourcing_pin_fails():
    with pytest.raises(SimulationError, match="sinking"):
        model_bench.core_currents(read(table_text(core_columns(core_pins(-1.0)), len(model_bench.CORE_POINTS))))


# TABLE READER

@pytest.mark.parametrize("text", ["", "time i(vpin)\n", "time i(vpin)\n0 1e-3\n1e-3\n",
                                  "time i(vpin)\n0 1e-3\n1e-3 nan\n", "time i(vpin)\n0 1e-3\n1e-3 Error\n",
                                  "time time\n0 1\n1 2\n"])
def test_garbled_table_fails(text):
    with pytest.raises(SimulationError):
        read(text)


def test_table_reads_columns_by_lowercase_name():
    assert read("time I(VPIN)\n0 -1e-3\n1e-3 -2e-3\n") == {"time": [0.0, 1e-3], "i(vpin)": [-1e-3, -2e-3]}


# DECKS

def pwl_levels(line, holds):
    """The level of a held source at the end of each hold."""
    words = re.search(r"PWL\(([^)]*)\)", line)[1].split()
    points = list(zip(map(float, words[::2]), map(float, words[1::2])))
    return [next(level for time, level in points if abs(time - (index + 1) * model_bench.HOLD) < 1e-12) for index in range(holds)]


def source_line(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_holds_pwl_moves_between_holds():
    assert ngspice.holds_pwl([0, 1.8], 2e-3) == "PWL(0 0 0.002 0 0.00200001 1.8 0.004 1.8)"


def test_core_deck_steps_trim_mtrim_and_code():
    text = model_bench.core_deck("h.spice", "c.spice", 1.62, -20)
    holds = len(model_bench.CORE_POINTS)
    for bit in model_bench.TRIM_BITS:
        expected = [1.62 * (trim_code >> bit & 1) for (trim_code, _), _ in model_bench.CORE_POINTS]
        assert pwl_levels(source_line(text, f"VT{bit}"), holds) == pytest.approx(expected)
    for bit in range(7):
        expected = [1.62 * (mtrim >> bit & 1) for (_, mtrim), _ in model_bench.CORE_POINTS]
        assert pwl_levels(source_line(text, f"VM{bit}"), holds) == pytest.approx(expected)
        for k in range(4):
            assert f"RM{k}_{bit} NM{bit} MTRIM{k}_{bit} 1k" in text
    for name in ("SEG1", "SEG4", "SEG15", "LSEL5_0", "LSEL5_3", "LSEL0_4"):
        expected = [1.62 * mapping.controls(code)[name] for _, code in model_bench.CORE_POINTS]
        assert pwl_levels(source_line(text, f"V{name}"), holds) == pytest.approx(expected)
    assert "VPIN ILED 0 1.5" in text and ".temp -20" in text and "set num_threads=1" in text
    assert re.search(r"(?m)^XDUT VDD 0 IREF TRIM0 .* MTRIM3_6 SEG1 .* LSEL5_4 ILED bretrim_core$", text)
    assert f"tran 0.001 {holds * 2e-3:g} 0 0.001" in text


def test_block_deck_runs_the_trim_point_then_the_corner_in_one_simulation():
    text = model_bench.block_deck("h.spice", "c.spice", 1.62, -20)
    control = text[text.index(".control"):]
    steps = [line for line in control.splitlines() if line.split()[:1] in (["option"], ["alter"], ["tran"], ["wrdata"], ["reset"])]
    expected = []
    for set_name, (vdd, temp) in zip(("trimpoint", "corner"), ((1.8, 27), (1.62, -20))):
        expected += [f"option temp={temp:g}", f"alter vdd dc={vdd:g}"]
        for code, holds in ((64, 10), (0, 8), (127, 8)):
            expected += [f"alter vm{bit} dc={vdd * (code >> bit & 1):g}" for bit in range(7)]
            expected += [f"tran 0.001 {holds * 2e-3:g} 0 0.001", f"wrdata {set_name}_mtrim{code}.txt"]
    assert [" ".join(line.split()[:2]) if line.startswith("wrdata") else line for line in steps] == expected
    assert "VDD VDD 0 1.8" in text and ".temp -20" in text and "alterparam" not in text and "reset" not in control
    # logic levels follow the altered supply
    assert "RT4 VDD TRIM4 1k" in text and "RT0 0 TRIM0 1k" in text and "RSEG15 VDD SEG15 1k" in text
    for bit in range(7):
        assert f"VM{bit} NM{bit} 0 0" in text
        for k in range(4):
            assert f"RM{k}_{bit} NM{bit} MTRIM{k}_{bit} 1k" in text


def test_block_deck_holds_every_node_at_vri_and_feeds_each_mirror():
    text = model_bench.block_deck("h.spice", "c.spice", 1.8, 27)
    holds = len(model_bench.MIRROR_POINTS)
    assert "EHOLD HOLD 0 VRI 0 1" in text
    assert source_line(text, "XSW").split()[-9:] == ["HOLD"] * 8 + ["bretrim_switches"]
    for group in model_bench.GROUPS:
        assert f"VG_{group} G_{group} {group} 0" in text
    for k in model_bench.MIRRORS:
        assert f"XOM{k} VDD 0 VBP VRI IN{k} OUT{k} " + " ".join(f"MTRIM{k}_{bit}" for bit in range(7)) + " bretrim_outmirror" in text
        assert pwl_levels(source_line(text, f"IIN{k}"), holds) == pytest.approx([current for current, _ in model_bench.MIRROR_POINTS])
        assert pwl_levels(source_line(text, f"VOUT{k}"), holds) == pytest.approx([pin for _, pin in model_bench.MIRROR_POINTS])


# MODEL FIGURES

def test_mirror_bows_of_known_spans():
    currents = [float(code) for code in range(1024)]
    for code in range(256, 513):
        currents[code] += 0.5 * math.sin(math.pi * (code - 256) / 256)
    for code in range(768, 1024):
        currents[code] -= 0.25 * math.sin(math.pi * (code - 768) / 255)
    bows = model_bench.mirror_bows_lsb(currents)
    assert bows == pytest.approx([0, 0.5, 0, 0.25 * math.sin(math.pi * 128 / 255)], abs=1e-9)


def flat_parameters(errors, shift=1.0):
    """Mirrors of ratio 25 (1 + error) at MTRIM 64, moved by STEP a code, flat along the input."""
    params = model.nominal_parameters()
    params["output"] = [[[shift * 25 * (1 + error) * math.exp(STEP * (code - 64)) * (current + params["prebias"])
                          for current in params["input"]] for code in model.TABLE_CODES] for error in errors]
    return params


def flat_currents(params, trim_code, mtrims):
    """The same mirrors' pin current at every code, worked out apart from the model."""
    scale = 128 / (144 - trim_code) / (128 / 128)
    ratios = [params["output"][k][1][0] / params["prebias"] * math.exp(STEP * (mtrims[k] - 64)) for k in range(4)]
    return [sum(ratios[k] * (model.mirror_input(params, k, code) + params["prebias"]) * scale for k in range(4)) for code in range(1024)]


@pytest.mark.parametrize("errors", [(0.02, -0.015, 0.01, -0.005), (-0.01, 0.004, -0.02, 0.015)])
def test_procedure_on_a_known_set(tmp_path, errors):
    trimpoint = flat_parameters(errors)
    # the corner's mirrors all run 2 % higher, which moves full scale but not the INL
    corner = flat_parameters(errors, shift=1.02)
    corner["group"]["S6"] *= 1.004
    model.write_parameters(tmp_path / "trimpoint.params", trimpoint)
    model.write_parameters(tmp_path / "corner.params", corner)
    figures = model_bench.model_figures(model, tmp_path / "corner.params", tmp_path / "trimpoint.params", tmp_path, 1.62)

    expected_trim, expected_mtrims, steps = trim.procedure(lambda trim_code, mtrims, code: flat_currents(trimpoint, trim_code, mtrims)[code])
    assert figures["trim_code"] == expected_trim
    assert [figures[f"mtrim_{k}"] for k in range(4)] == expected_mtrims
    assert figures["procedure_reads"] == len(steps)
    # each mirror code moves its ratio against the error: a high mirror gets a low code
    for k, error in enumerate(errors):
        assert (expected_mtrims[k] - 64) * error < 0
        assert abs(expected_mtrims[k] - 64 + math.log(1 + error) / STEP) < 3

    trimmed = flat_currents(corner, expected_trim, expected_mtrims)
    untrimmed = flat_currents(corner, 16, (64,) * 4)
    # the datasheet's linearity curves are drawn from these listings
    before, after = (plots.read_model_sweep(tmp_path / "model" / name) for name in plots.MODEL_SWEEPS)
    assert after == pytest.approx(trimmed, rel=1e-9)
    assert before == pytest.approx(untrimmed, rel=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(model.inl_max_lsb(trimmed), rel=1e-6)
    assert figures["inl_untrimmed_lsb"] == pytest.approx(model.inl_max_lsb(untrimmed), rel=1e-6)
    assert figures["inl_max_lsb"] < 0.6 < 3 < figures["inl_untrimmed_lsb"]
    # without a bow a perfect chord trim leaves the array's own INL only, here S6's 0.256 units
    ideal = [sum(25 * (model.mirror_input(corner, k, code) + corner["prebias"]) for k in range(4)) for code in range(1024)]
    assert figures["inl_chord_lsb"] == pytest.approx(model.inl_max_lsb(ideal), rel=1e-6)
    assert figures["inl_chord_lsb"] == pytest.approx(0.256 * (1 - 384 / 1023), rel=0.02)
    for k, error in enumerate(errors):
        assert figures[f"chord_error_{k}_pct"] == pytest.approx(((1 + error) * 1.02 - 1) * 100, rel=1e-6)
        # S6 steps half way along mirror 1's span
        assert figures[f"trimmed_bow_{k}_lsb"] == pytest.approx(0.128 if k == 1 else 0, abs=2e-3)


# WHOLE BENCH
# The simulator is stood in for, and the model is the real one.

def stand_in_run(pins, write_core=True):
    def run(text, folder, name, timeout=900):
        if name == "blocks":
            for set_name, shift in zip(model_bench.SETS, (1.0, 1.01)):
                for code, block_text in block_texts(shift).items():
                    (folder / model_bench.table_file(set_name, code)).write_text(block_text)
        elif write_core:
            (folder / "core.txt").write_text(table_text(core_columns(pins), len(model_bench.CORE_POINTS)))
        return ""
    return run


def model_pins(folder):
    with model.Reader(folder / "corner.params", folder / "check", model_bench.VREF, vdd=1.8) as read:
        return {point: read(point[0][0], (point[0][1],) * 4, point[1]) for point in model_bench.CORE_POINTS}


def measured(tmp_path, monkeypatch, pins=None, seed="", vdd=1.8, temp=27):
    monkeypatch.setattr(ngspice, "run", stand_in_run(pins or {}, write_core=pins is not None))
    return model_bench.measure(model, tmp_path, "h", "c", vdd, temp, seed)


@pytest.mark.parametrize("worst, other", [(((0, 64), 255), ((16, 127), 255)), (((16, 127), 255), ((0, 64), 255))])
def test_agreement_is_the_worst_setting_of_each_code(tmp_path, monkeypatch, worst, other):
    measured(tmp_path, monkeypatch, seed="1")
    pins = model_pins(tmp_path)
    pins[worst] /= 1.004
    pins[other] /= 0.998
    figures, notes = measured(tmp_path, monkeypatch, pins)
    assert notes == []
    assert figures["agree_255_pct"] == pytest.approx(0.4, rel=1e-6)
    assert figures["agree_1023_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["agree_128_pct"] == pytest.approx(0, abs=1e-9)
    (trim_code, mtrim), code = worst
    assert figures[f"agree_{code}_trim{trim_code}_mtrim{mtrim}_pct"] == pytest.approx(0.4, rel=1e-6)
    assert figures[f"core_{code}_trim{trim_code}_mtrim{mtrim}_ma"] == pytest.approx(pins[worst] * 1e3)


def test_bench_reads_both_sets(tmp_path, monkeypatch):
    figures, notes = measured(tmp_path, monkeypatch, seed="3", vdd=1.62, temp=-20)
    assert len(notes) == 1 and notes[0].startswith("#")
    assert not any(name.startswith("agree") for name in figures)
    assert figures["set_shift_pct"] == pytest.approx(1.0, rel=1e-6)
    trimpoint = model.read_parameters(tmp_path / "trimpoint.params")
    corner = model.read_parameters(tmp_path / "corner.params")
    assert corner["output"][2][1][3] == pytest.approx(1.01 * trimpoint["output"][2][1][3], rel=1e-12)
    assert figures["conductance_1_ppm_per_v"] == pytest.approx(CONDUCTANCES[1] * 1e6, rel=1e-6)
    assert 0 < figures["inl_max_lsb"] < figures["inl_untrimmed_lsb"]


def test_missing_core_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", stand_in_run({}, write_core=False))
    with pytest.raises(OSError):
        model_bench.measure(model, tmp_path, "h", "c", 1.8, 27, "")


def test_missing_corner_set_fails(tmp_path, monkeypatch):
    def run(text, folder, name, timeout=900):
        for code, block_text in block_texts().items():
            (folder / model_bench.table_file("trimpoint", code)).write_text(block_text)
        return ""
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(OSError):
        model_bench.measure(model, tmp_path, "h", "c", 1.62, -20, "1")


def test_trim_point_corner_runs_one_set(tmp_path, monkeypatch):
    deck = model_bench.block_deck("h", "c", 1.8, 27)
    assert deck.count("option temp=") == 1
    assert "corner_mtrim" not in deck
    assert model_bench.block_deck("h", "c", 1.8, 85).count("option temp=") == 2

    def run(text, folder, name, timeout=900):
        for code, block_text in block_texts().items():
            (folder / model_bench.table_file("trimpoint", code)).write_text(block_text)
        return ""
    monkeypatch.setattr(ngspice, "run", run)
    figures, _ = model_bench.measure(model, tmp_path, "h", "c", 1.8, 27, "1")
    assert figures["set_shift_pct"] == 0
    assert model.read_parameters(tmp_path / "corner.params") == model.read_parameters(tmp_path / "trimpoint.params")


def test_decks_keep_only_their_vectors():
    decks = {model_bench.block_deck("h", "c", 1.62, -20): model_bench.block_vectors(),
             model_bench.core_deck("h", "c", 1.62, -20): model_bench.core_vectors()}
    for deck, vectors in decks.items():
        saves = [line.split()[1:] for line in deck.splitlines() if line.startswith(".save")]
        assert saves == [vectors]


# SIMULATOR LOG

@pytest.mark.parametrize("log, code", [("", 1), ("Error: unknown subckt: bretrim_core\n", 0),
                                       ("doAnalyses: TRAN:  Timestep too small\n", 0)])
def test_failed_run_fails(log, code):
    with pytest.raises(SimulationError):
        ngspice.check(log, code)


@pytest.mark.parametrize("log", ["", "x = 1\nx = 2\n", "x = nan\n", "x = 1.0.0\n"])
def test_printed_value_must_be_one_number(log):
    with pytest.raises(SimulationError):
        ngspice.printed(log, "x")
