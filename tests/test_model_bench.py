import re
from types import SimpleNamespace

import pytest

from tools import mapping, model_bench, ngspice
from tools.ngspice import SimulationError

RATIOS = [24.6, 25.0, 25.3, 25.9]
PREBIASES = [1.8e-6, 2.0e-6, 2.2e-6, 1.6e-6]
CONDUCTANCES = [4e-4, -2e-4, 3e-4, 1e-4]
GROUP_CURRENTS = {group: 64.2e-6 if group.startswith("S") else 1.004e-6 * 2 ** int(group[1]) if group.startswith("B") else 1.1e-6
                  for group in model_bench.GROUPS}


def mirror_output(k, current, pin):
    return RATIOS[k] * (current + PREBIASES[k]) * (1 + CONDUCTANCES[k] * (pin - model_bench.VREF))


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


def block_columns():
    holds = len(model_bench.MIRROR_POINTS)
    columns = {f"i(vg_{group.lower()})": [current] * holds for group, current in GROUP_CURRENTS.items()}
    for k in model_bench.MIRRORS:
        columns[f"i(vout{k})"] = [-mirror_output(k, current, pin) for current, pin in model_bench.MIRROR_POINTS]
    columns["v(vri)"] = [0.406] * holds
    return columns


def core_columns(pins, offsets=(0.0, 0.0, 0.0, 0.0)):
    holds = len(model_bench.CORE_POINTS)
    columns = {"i(vpin)": [-pins[point] for point in model_bench.CORE_POINTS], "v(xdut.vri)": [0.4] * holds}
    for k, offset in enumerate(offsets):
        columns[f"v(xdut.in{k})"] = [0.4 + offset] * holds
    return columns


def read(text):
    return ngspice.read_table(text, "test table")


# MIRROR FIT

def test_fit_returns_the_ratio_and_prebias():
    inputs = model_bench.MIRROR_INPUTS
    ratio, prebias = model_bench.fit_mirror(inputs, [24.6 * (current + 1.8e-6) for current in inputs])
    assert ratio == pytest.approx(24.6, rel=1e-9)
    assert prebias == pytest.approx(1.8e-6, rel=1e-6)


def test_fit_keeps_a_negative_offset_negative():
    inputs = model_bench.MIRROR_INPUTS
    _, prebias = model_bench.fit_mirror(inputs, [25 * (current - 0.5e-6) for current in inputs])
    assert prebias == pytest.approx(-0.5e-6, rel=1e-6)


def test_fit_residual_of_a_bent_mirror():
    inputs = (0.0, 128e-6, 256e-6)
    outputs = [25 * (current + 2e-6) for current in inputs]
    outputs[1] *= 1.003
    ratio, prebias = model_bench.fit_mirror(inputs, outputs)
    # the middle point sits 0.3 % of 3.25 mA high; the line takes a third of it from each end
    miss = 0.003 * 25 * 130e-6 * 2 / 3
    assert model_bench.fit_residual_pct(inputs, outputs, ratio, prebias) == pytest.approx(miss / outputs[2] * 100, rel=1e-6)


@pytest.mark.parametrize("inputs, outputs", [((0.0, 0.0, 0.0), (1e-3, 2e-3, 3e-3)),
                                             ((0.0, 1e-4), (1e-3,)),
                                             ((0.0, 1e-4, 2e-4), (-5e-5, -2.5e-3, -5e-3))])
def test_fit_refuses_what_is_no_mirror(inputs, outputs):
    with pytest.raises(SimulationError):
        model_bench.fit_mirror(inputs, outputs)


@pytest.mark.parametrize("per_volt", [4e-4, -3e-4])
def test_conductance_known_answer_and_sign(per_volt):
    at_vref = 6.4e-3
    low, high = (at_vref * (1 + per_volt * (pin - model_bench.VREF)) for pin in model_bench.PIN_ENDS)
    assert model_bench.conductance(low, high, at_vref) == pytest.approx(per_volt, rel=1e-9)


# BLOCK TABLE

def test_block_parameters_from_the_table():
    params, residuals, vri = model_bench.block_parameters(read(table_text(block_columns(), len(model_bench.MIRROR_POINTS))))
    assert params["group"] == pytest.approx(GROUP_CURRENTS, rel=1e-9)
    assert params["ratio"] == pytest.approx(RATIOS, rel=1e-9)
    assert params["prebias"] == pytest.approx(PREBIASES, rel=1e-6)
    assert params["conductance"] == pytest.approx(CONDUCTANCES, rel=1e-6)
    assert max(residuals) < 1e-6
    assert vri == pytest.approx(0.406)
    assert (params["iref_ref"], params["trim_ref"], params["vref"]) == (16e-6, 16, 1.5)


@pytest.mark.parametrize("share, settled", [(3 * model_bench.SETTLED, False), (0.3 * model_bench.SETTLED, True)])
def test_hold_must_have_settled(share, settled):
    text = table_text(block_columns(), len(model_bench.MIRROR_POINTS), drift={"i(vout2)": share})
    if settled:
        model_bench.block_parameters(read(text))
    else:
        with pytest.raises(SimulationError, match="second half of hold"):
            model_bench.block_parameters(read(text))


def test_missing_column_fails():
    columns = block_columns()
    del columns["i(vg_b3)"]
    with pytest.raises(SimulationError, match="no column"):
        model_bench.block_parameters(read(table_text(columns, len(model_bench.MIRROR_POINTS))))


def test_group_current_of_the_wrong_sign_fails():
    columns = block_columns()
    columns["i(vg_s7)"] = [-value for value in columns["i(vg_s7)"]]
    with pytest.raises(SimulationError, match="S7"):
        model_bench.block_parameters(read(table_text(columns, len(model_bench.MIRROR_POINTS))))


def test_short_table_fails():
    text = table_text(block_columns(), len(model_bench.MIRROR_POINTS))
    with pytest.raises(SimulationError, match="samples"):
        model_bench.block_parameters(read("\n".join(text.splitlines()[:-2])))


# CORE TABLE

def core_pins(scale=1.0):
    return {(trim, code): scale * (0.18e-3 + code * 25e-6) * (128 / (144 - trim)) / (128 / 128)
            for trim, code in model_bench.CORE_POINTS}


def test_core_currents_by_trim_and_code():
    pins = core_pins()
    found, offset = model_bench.core_currents(read(table_text(core_columns(pins, (0.001, -0.004, 0.002, 0.0)), 6)))
    assert found == pytest.approx(pins, rel=1e-9)
    assert offset == pytest.approx(0.004, rel=1e-6)


@pytest.mark.parametrize("offsets", [(0.003, 0.0, 0.0, -0.001), (0.0, 0.001, 0.0, -0.003)])
def test_offset_is_the_largest_in_either_order(offsets):
    _, offset = model_bench.core_currents(read(table_text(core_columns(core_pins(), offsets), 6)))
    assert offset == pytest.approx(0.003, rel=1e-6)


def test_sourcing_pin_fails():
    with pytest.raises(SimulationError, match="sinking"):
        model_bench.core_currents(read(table_text(core_columns(core_pins(-1.0)), 6)))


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


def test_core_deck_steps_trim_and_code():
    text = model_bench.core_deck("h.spice", "c.spice", 1.62, -20)
    holds = len(model_bench.CORE_POINTS)
    for bit in model_bench.TRIM_BITS:
        expected = [1.62 * (trim >> bit & 1) for trim, _ in model_bench.CORE_POINTS]
        assert pwl_levels(source_line(text, f"VT{bit}"), holds) == pytest.approx(expected)
    for name in ("SEG1", "SEG4", "SEG15", "LSEL5_0", "LSEL5_3", "LSEL0_4"):
        expected = [1.62 * mapping.controls(code)[name] for _, code in model_bench.CORE_POINTS]
        assert pwl_levels(source_line(text, f"V{name}"), holds) == pytest.approx(expected)
    assert "VPIN ILED 0 1.5" in text and ".temp -20" in text and "set num_threads=1" in text
    assert re.search(r"(?m)^XDUT VDD 0 IREF TRIM0 .* LSEL5_4 ILED bretrim_core$", text)
    assert f"tran 0.001 {holds * 2e-3:g} 0 0.001" in text


def test_block_deck_holds_every_node_at_vri_and_feeds_each_mirror():
    text = model_bench.block_deck("h.spice", "c.spice", 1.8, 27)
    holds = len(model_bench.MIRROR_POINTS)
    assert "EHOLD HOLD 0 VRI 0 1" in text
    assert source_line(text, "XSW").split()[-9:] == ["HOLD"] * 8 + ["bretrim_switches"]
    for group in model_bench.GROUPS:
        assert f"VG_{group} G_{group} {group} 0" in text
    for k in model_bench.MIRRORS:
        assert f"XOM{k} VDD 0 VBP VRI IN{k} OUT{k} bretrim_outmirror" in text
        assert pwl_levels(source_line(text, f"IIN{k}"), holds) == pytest.approx([current for current, _ in model_bench.MIRROR_POINTS])
        assert pwl_levels(source_line(text, f"VOUT{k}"), holds) == pytest.approx([pin for _, pin in model_bench.MIRROR_POINTS])
    assert pwl_levels(source_line(text, "VT4"), holds) == pytest.approx([1.8] * holds)
    assert pwl_levels(source_line(text, "VT0"), holds) == pytest.approx([0.0] * holds)


# WHOLE BENCH
# The simulator and the model are stood in for, so only the bench's own arithmetic runs.

def stand_in_model(trim_error):
    """A model whose current is the transistors' nominal law; trim_error[trim] scales its output."""
    def run_model(path, folder, trim=16, vpin=1.5, **_):
        return [(0.18e-3 + code * 25e-6) * (128 / (144 - trim)) / (128 / 128) * trim_error.get(trim, 1.0) for code in range(1024)]

    def agreement_pct(model_current, transistor_current):
        return abs(model_current - transistor_current) / transistor_current * 100

    return SimpleNamespace(
        write_parameters=lambda path, params: path.write_text("stand-in\n"),
        run_model=run_model, agreement_pct=agreement_pct,
        worst_agreement_pct=lambda pairs: max(agreement_pct(*pair) for pair in pairs),
        inl_max_lsb=lambda currents: 0.25, dnl_max_lsb=lambda currents: 0.125)


def stand_in_run(tmp_path, pins, write_core=True):
    def run(text, folder, name, timeout=900):
        if name == "blocks":
            (folder / "blocks.txt").write_text(table_text(block_columns(), len(model_bench.MIRROR_POINTS)))
        elif write_core:
            (folder / "core.txt").write_text(table_text(core_columns(pins), len(model_bench.CORE_POINTS)))
        return ""
    return run


@pytest.mark.parametrize("trim_error, worst_trim", [({0: 1.004, 31: 1.002}, 0), ({0: 1.002, 31: 0.996}, 31)])
def test_agreement_is_the_worst_trim_of_each_code(tmp_path, monkeypatch, trim_error, worst_trim):
    monkeypatch.setattr(ngspice, "run", stand_in_run(tmp_path, core_pins()))
    figures, notes = model_bench.measure(stand_in_model(trim_error), tmp_path, "h", "c", 1.8, 27, "")
    assert notes == []
    assert figures["agree_255_pct"] == pytest.approx(abs(trim_error[worst_trim] - 1) * 100, rel=1e-6)
    assert figures["agree_1023_pct"] == pytest.approx(abs(trim_error[worst_trim] - 1) * 100, rel=1e-6)
    assert figures["agree_1023_trim16_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["core_1023_trim16_ma"] == pytest.approx((0.18e-3 + 1023 * 25e-6) * 1e3)
    assert figures["ratio_3"] == pytest.approx(RATIOS[3]) and figures["prebias_0_ua"] == pytest.approx(1.8)
    assert figures["inl_max_lsb"] == 0.25


def test_agreement_keeps_the_codes_apart(tmp_path, monkeypatch):
    pins = core_pins()
    pins[16, 255] *= 1.005
    monkeypatch.setattr(ngspice, "run", stand_in_run(tmp_path, pins))
    figures, _ = model_bench.measure(stand_in_model({}), tmp_path, "h", "c", 1.8, 27, "")
    assert figures["agree_255_pct"] == pytest.approx(100 * (1 - 1 / 1.005), rel=1e-6)
    assert figures["agree_1023_pct"] == pytest.approx(0, abs=1e-9)


def test_mismatch_sample_leaves_out_the_core(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", stand_in_run(tmp_path, core_pins(), write_core=False))
    figures, notes = model_bench.measure(stand_in_model({}), tmp_path, "h", "c", 1.8, 27, "3")
    assert "inl_max_lsb" in figures and not any(name.startswith("agree") for name in figures)
    assert len(notes) == 1 and notes[0].startswith("#")


def test_missing_core_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", stand_in_run(tmp_path, core_pins(), write_core=False))
    with pytest.raises(OSError):
        model_bench.measure(stand_in_model({}), tmp_path, "h", "c", 1.8, 27, "")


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
