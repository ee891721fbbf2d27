#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import mapping, ngspice  # noqa: E402
from tools.ngspice import SimulationError  # noqa: E402

IREF = 16e-6  # A
TRIM_REF = 16
VREF = 1.5  # V, pin of the block measurement and of the comparison
HOLD = 2e-3  # s
SETTLED = 1e-4  # share of a reading that it may still move over the second half of its hold
GROUPS = [f"S{j}" for j in mapping.SEGMENTS] + [f"B{i}" for i in mapping.BITS] + ["SPARE"]
MIRRORS = range(4)
TRIM_BITS = range(5)

# POINTS
# Mirror inputs span what codes 255 and 1023 ask of a mirror (0, 255 and 256 uA).
MIRROR_INPUTS = (0.0, 128e-6, 256e-6)  # A
PIN_ENDS = (0.7, 3.6)  # V
MIRROR_POINTS = [(current, VREF) for current in MIRROR_INPUTS] + [(MIRROR_INPUTS[-1], pin) for pin in PIN_ENDS]
CODES = (255, 1023)
TRIMS = (16, 0, 31)
# Each code is visited once at every trim, and the trim moves with the code held.
CORE_POINTS = [(16, 255), (16, 1023), (0, 1023), (0, 255), (31, 255), (31, 1023)]


# SOURCES
# Logic levels reach the blocks through 1 kohm, as from the decoder's registers.

def held_source(name, levels, node):
    """A level source that holds each level in turn for one hold."""
    return [f"V{name} N{name} 0 {ngspice.holds_pwl(levels, HOLD)}", f"R{name} N{name} {node} 1k"]


def trim_lines(trims, vdd):
    lines = []
    for bit in TRIM_BITS:
        lines += held_source(f"T{bit}", [vdd if trim >> bit & 1 else 0.0 for trim in trims], f"TRIM{bit}")
    return lines


def control_lines(codes, vdd):
    """Switch-row levels of each code from the reference mapping."""
    levels = [mapping.controls(code) for code in codes]
    lines = []
    for name in levels[0]:
        lines += held_source(name, [vdd * level[name] for level in levels], name)
    return lines


def supply_lines(vdd):
    return [f"VDD VDD 0 {vdd}", f"IREF IREF 0 {IREF:g}", "RREF IREF 0 20meg"]


# SWEEP
# The points are held in turn in one transient, each starting from the one before,
# because every op or .dc point starts cold under sign-off's HSPICE-compatible mode
# and the whole core falls back to source stepping at ss_cold.

def run_lines(holds, file, vectors):
    """Transient over the holds, sampled at the middle and end of each, into a table."""
    return [".control", "set num_threads=1", "set numdgt=10",
            f"tran {HOLD / 2:g} {holds * HOLD:g} 0 {HOLD / 2:g}", "linearize",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {file} {' '.join(vectors)}", ".endc", ".end"]


# BLOCK DECK

def block_vectors():
    return [f"i(vg_{group.lower()})" for group in GROUPS] + [f"i(vout{k})" for k in MIRRORS] + ["v(vri)"]


def block_deck(header, netlist, vdd, temp):
    """Input mirror, array and switch row with every IN and D node held at VRI, and the four
    output mirrors on the same input mirror, fed and loaded by bench sources."""
    holds = len(MIRROR_POINTS)
    lines = ["* bretrim model bench, block parameters", f'.include "{header}"', f".temp {temp:g}", f'.include "{netlist}"',
             ".option method=gear klu", *supply_lines(vdd), *trim_lines([TRIM_REF] * holds, vdd),
             "XIM VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VCP VRI bretrim_inmirror"]

    # ARRAY AND SWITCH ROW
    lines.append("XAR VDD 0 VBP VCP " + " ".join(f"G_{group}" for group in GROUPS) + " bretrim_array")
    lines += [f"VG_{group} G_{group} {group} 0" for group in GROUPS]
    controls = mapping.controls(1023)
    lines += control_lines([1023] * holds, vdd)
    lines.append("EHOLD HOLD 0 VRI 0 1")
    lines.append("XSW VDD 0 " + " ".join(GROUPS) + " " + " ".join(controls) + " HOLD" * 8 + " bretrim_switches")

    # OUTPUT MIRRORS
    for k in MIRRORS:
        lines.append(f"IIN{k} VDD IN{k} {ngspice.holds_pwl([current for current, _ in MIRROR_POINTS], HOLD)}")
        lines.append(f"XOM{k} VDD 0 VBP VRI IN{k} OUT{k} bretrim_outmirror")
        lines.append(f"VOUT{k} OUT{k} 0 {ngspice.holds_pwl([pin for _, pin in MIRROR_POINTS], HOLD)}")
    lines += run_lines(holds, "blocks.txt", block_vectors())
    return "\n".join(lines) + "\n"


# CORE DECK

def core_vectors():
    return ["i(vpin)", "v(xdut.vri)", *(f"v(xdut.in{k})" for k in MIRRORS)]


def core_deck(header, netlist, vdd, temp):
    """The whole core at each trim and code, pin held at VREF."""
    trims, codes = zip(*CORE_POINTS)
    controls = mapping.controls(0)
    pins = " ".join(["VDD 0 IREF", *(f"TRIM{bit}" for bit in TRIM_BITS), *controls, "ILED"])
    lines = ["* bretrim model bench, whole core", f'.include "{header}"', f".temp {temp:g}", f'.include "{ROOT}/spice/bretrim.sp"',
             f'.include "{netlist}"', ".option method=gear klu", *supply_lines(vdd), *trim_lines(trims, vdd),
             *control_lines(codes, vdd), f"VPIN ILED 0 {VREF}", f"XDUT {pins} bretrim_core"]
    lines += run_lines(len(CORE_POINTS), "core.txt", core_vectors())
    return "\n".join(lines) + "\n"


# READINGS

def held(table, column, holds, where):
    """The column's value at the end of each hold; fails where the second half of a hold still moves it."""
    if "time" not in table or column not in table:
        raise SimulationError(f"{where} has no column {column}")
    time, values = table["time"], table[column]
    if len(time) != 2 * holds + 1:
        raise SimulationError(f"{where} has {len(time)} samples, not {2 * holds + 1}")
    ends = []
    for index in range(holds):
        middle, end = values[2 * index + 1], values[2 * index + 2]
        if abs(end - middle) > SETTLED * max(abs(end), 1e-9):
            raise SimulationError(f"{column} in {where} moves from {middle:.6g} to {end:.6g} over the second half of hold {index + 1}")
        ends.append(end)
    return ends


def fit_mirror(inputs, outputs):
    """(ratio, prebias): least-squares line of output against input current, output = ratio x (input + prebias)."""
    if len(inputs) != len(outputs) or len(set(inputs)) < 2:
        raise SimulationError("a mirror fit needs two input currents or more")
    count = len(inputs)
    mean_in, mean_out = sum(inputs) / count, sum(outputs) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    ratio = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    if ratio <= 0:
        raise SimulationError(f"mirror ratio {ratio:.4g} is not positive")
    return ratio, (mean_out - ratio * mean_in) / ratio


def fit_residual_pct(inputs, outputs, ratio, prebias):
    """Largest miss of the fitted line at the points, in % of the largest output."""
    return max(abs(ratio * (x + prebias) - y) for x, y in zip(inputs, outputs)) / max(map(abs, outputs)) * 100


def conductance(low, high, at_vref, pins=PIN_ENDS):
    """Relative output change per volt of pin, from the outputs at the two pin voltages."""
    return (high - low) / ((pins[1] - pins[0]) * at_vref)


def block_parameters(table, where="blocks"):
    """The parameter set, and the fit residual of each mirror, from the block table."""
    holds = len(MIRROR_POINTS)
    groups = {group: held(table, f"i(vg_{group.lower()})", holds, where)[0] for group in GROUPS}
    for group, current in groups.items():
        if not 0 < current < 1e-3:
            raise SimulationError(f"group {group} carries {current:.4g} A, not a source current")
    vri = held(table, "v(vri)", holds, where)[0]
    ratios, prebiases, conductances, residuals = [], [], [], []
    count = len(MIRROR_INPUTS)
    for k in MIRRORS:
        outputs = [-value for value in held(table, f"i(vout{k})", holds, where)]
        ratio, prebias = fit_mirror(MIRROR_INPUTS, outputs[:count])
        ratios.append(ratio)
        prebiases.append(prebias)
        residuals.append(fit_residual_pct(MIRROR_INPUTS, outputs[:count], ratio, prebias))
        conductances.append(conductance(outputs[count], outputs[count + 1], outputs[count - 1]))
    params = {"iref_ref": IREF, "trim_ref": TRIM_REF, "group": groups, "ratio": ratios,
              "prebias": prebiases, "conductance": conductances, "vref": VREF}
    return params, residuals, vri


def core_currents(table, where="core"):
    """{(trim, code): pin current} and the largest distance of an IN node from VRI."""
    holds = len(CORE_POINTS)
    pin = [-value for value in held(table, "i(vpin)", holds, where)]
    for (trim, code), current in zip(CORE_POINTS, pin):
        if not 0 < current < 0.1:
            raise SimulationError(f"the pin carries {current:.4g} A at TRIM {trim}, code {code}, not a sinking current")
    vri = held(table, "v(xdut.vri)", holds, where)
    offset = max(abs(value - reference) for k in MIRRORS
                 for value, reference in zip(held(table, f"v(xdut.in{k})", holds, where), vri))
    return dict(zip(CORE_POINTS, pin)), offset


# BENCH

def environment(args):
    """(folder, header, netlist, vdd, temp, seed) from sign-off, or for a run of its own."""
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_SEED", ""))
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = ngspice.standalone_files(folder, args.process)
    return folder, header, netlist, args.vdd, args.temp, ""


def measure(model, folder, header, netlist, vdd, temp, seed):
    """The bench's figures by name, and comment lines to print ahead of them."""
    figures = {}

    # BLOCK PARAMETERS
    ngspice.run(block_deck(header, netlist, vdd, temp), folder, "blocks")
    params, residuals, vri = block_parameters(ngspice.read_table((folder / "blocks.txt").read_text(), "blocks.txt"))
    parameter_path = folder / "bretrim.params"
    model.write_parameters(parameter_path, params)
    for k in MIRRORS:
        figures[f"ratio_{k}"] = params["ratio"][k]
        figures[f"prebias_{k}_ua"] = params["prebias"][k] * 1e6
        figures[f"conductance_{k}_ppm_per_v"] = params["conductance"][k] * 1e6
        figures[f"fit_residual_{k}_pct"] = residuals[k]
    figures["segment_mean_ua"] = sum(params["group"][f"S{j}"] for j in mapping.SEGMENTS) / len(mapping.SEGMENTS) * 1e6
    figures["vri_v"] = vri

    # MODEL OVER ALL CODES
    def currents(trim):
        return model.run_model(parameter_path, folder / "model", trim=trim, vpin=VREF, vdd=vdd, iref=IREF)

    swept = {TRIM_REF: currents(TRIM_REF)}
    figures["inl_max_lsb"] = model.inl_max_lsb(swept[TRIM_REF])
    figures["dnl_max_lsb"] = model.dnl_max_lsb(swept[TRIM_REF])
    figures["model_fs_ma"] = swept[TRIM_REF][1023] * 1e3
    figures["model_zero_ua"] = swept[TRIM_REF][0] * 1e6
    if seed:
        # The decks draw their mismatch apart, so the core would not be the circuit whose blocks were measured.
        return figures, ["# no comparison with the whole core at a mismatch sample"]

    # WHOLE CORE
    ngspice.run(core_deck(header, netlist, vdd, temp), folder, "core", timeout=3000)
    transistor, offset = core_currents(ngspice.read_table((folder / "core.txt").read_text(), "core.txt"))
    for trim in TRIMS:
        swept.setdefault(trim, currents(trim))
    for trim, code in CORE_POINTS:
        figures[f"core_{code}_trim{trim}_ma"] = transistor[trim, code] * 1e3
        figures[f"agree_{code}_trim{trim}_pct"] = model.agreement_pct(swept[trim][code], transistor[trim, code])
    for code in CODES:
        pairs = [(swept[trim][code], transistor[trim, code]) for trim in TRIMS]
        figures[f"agree_{code}_pct"] = model.worst_agreement_pct(pairs)
    figures["in_offset_mv"] = offset * 1e3
    return figures, []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block parameters of bretrim's real-number model, the model over all codes, and its comparison with the whole core.")
    parser.add_argument("--process", default="tt", help="process corner when run outside sign-off")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply when run outside sign-off")
    parser.add_argument("--temp", type=float, default=27, help="temperature when run outside sign-off")
    parser.add_argument("--folder", default="build/model", help="run folder when run outside sign-off")
    args = parser.parse_args(argv)
    try:
        from tools import model
    except ImportError as error:
        print(f"model: no model module: {error}", file=sys.stderr)
        return 1
    try:
        folder, header, netlist, vdd, temp, seed = environment(args)
        figures, notes = measure(model, folder, header, netlist, vdd, temp, seed)
    except (SimulationError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} CPU seconds in this run")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
