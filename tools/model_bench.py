#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import mapping, model, ngspice, trim  # noqa: E402
from tools.ngspice import SimulationError  # noqa: E402

IREF = 16e-6  # A
TRIM_REF = 16
VREF = 1.5  # V, pin of the block measurement, the trim procedure and the comparison
TRIM_POINT = (1.8, 27.0)  # V and C of the production trim
HOLD = 2e-3  # s
SETTLED = 1e-4  # share of a reading that it may still move over the second half of its hold
GROUPS = [f"S{j}" for j in mapping.SEGMENTS] + [f"B{i}" for i in mapping.BITS] + ["SPARE"]
MIRRORS = range(4)
TRIM_BITS = range(5)
MIDDLE = model.MTRIM_MIDDLE

# BLOCK POINTS
# Mirror inputs reach 296 uA, past the 291 uA that code 1023 asks of a mirror at TRIM 31.
# The first steps of the table are close because the ratio bends most at low current.
MIRROR_INPUTS = (0.0, 16e-6, 32e-6, 64e-6, 128e-6, 192e-6, 256e-6, 296e-6)  # A
PIN_ENDS = (0.7, 3.6)  # V
# (input, pin) of each hold. The pin ends come last and at MTRIM 64 alone.
MIRROR_POINTS = [(current, VREF) for current in MIRROR_INPUTS] + [(MIRROR_INPUTS[-1], pin) for pin in PIN_ENDS]
SETS = ("trimpoint", "corner")
# Each MTRIM code is a transient of its own from a fresh operating point, with the input
# only rising. A fall towards the pre-bias, or an MTRIM step there, took the simulator
# minutes of tiny time steps.
TABLE_RUNS = [(code, len(MIRROR_POINTS) if code == MIDDLE else len(MIRROR_INPUTS)) for code in (MIDDLE, *(code for code in model.TABLE_CODES if code != MIDDLE))]


def table_file(set_name, code):
    return f"{set_name}_mtrim{code}.txt"


# CORE POINTS
CODES = (128, 255, 1023)
JUDGED_CODES = (255, 1023)
# (TRIM, MTRIM of every mirror), each visited at every code, codes walked up and down in turn.
CORE_SETTINGS = [(16, MIDDLE), (0, MIDDLE), (31, MIDDLE), (16, 0), (16, 127)]
CORE_POINTS = [(setting, code) for index, setting in enumerate(CORE_SETTINGS)
               for code in (CODES if index % 2 == 0 else tuple(reversed(CODES)))]


# SOURCES
# Logic levels reach the blocks through 1 kohm, as from the decoder's registers.

def held_source(name, levels, node):
    """A level source that holds each level in turn for one hold."""
    return [f"V{name} N{name} 0 {ngspice.holds_pwl(levels, HOLD)}", f"R{name} N{name} {node} 1k"]


def static_level(name, level, node):
    """A logic level tied to VDD or VSS, so that it follows an altered supply."""
    return [f"R{name} {'VDD' if level else '0'} {node} 1k"]


def supply_lines(vdd):
    return [f"VDD VDD 0 {vdd}", f"IREF IREF 0 {IREF:g}", "RREF IREF 0 20meg"]


def trim_lines(trims, vdd):
    lines = []
    for bit in TRIM_BITS:
        lines += held_source(f"T{bit}", [vdd if trim_code >> bit & 1 else 0.0 for trim_code in trims], f"TRIM{bit}")
    return lines


def control_lines(codes, vdd):
    """Switch-row levels of each code from the reference mapping."""
    levels = [mapping.controls(code) for code in codes]
    lines = []
    for name in levels[0]:
        lines += held_source(name, [vdd * level[name] for level in levels], name)
    return lines


def mirror_trim_lines(codes, vdd):
    """Held MTRIM levels, every mirror at the same code in each hold."""
    lines = []
    for bit in mapping.MIRROR_TRIM_BITS:
        lines.append(f"VM{bit} NM{bit} 0 {ngspice.holds_pwl([vdd * (code >> bit & 1) for code in codes], HOLD)}")
        lines += [f"RM{k}_{bit} NM{bit} MTRIM{k}_{bit} 1k" for k in MIRRORS]
    return lines


def mirror_trim_levels(code, vdd):
    """Control lines that set every mirror's MTRIM sources of the block deck to one code."""
    return [f"alter vm{bit} dc={vdd * (code >> bit & 1):g}" for bit in mapping.MIRROR_TRIM_BITS]


# SWEEP
# The points are held in turn in one transient, each starting from the one before,
# because every op or .dc point starts cold under sign-off's HSPICE-compatible mode
# and the whole core falls back to source stepping at ss_cold.

# Only the settled end and middle of each hold are read, and the held check fails a
# hold that still moves, so trtol=100 lets the step grow as fast as the solver allows.
SOLVER = ".option method=gear klu trtol=100"


def tran_line(holds):
    return f"tran {HOLD / 2:g} {holds * HOLD:g} 0 {HOLD / 2:g}"


def write_lines(file, vectors):
    return ["linearize", "set wr_singlescale", "set wr_vecnames", f"wrdata {file} {' '.join(vectors)}"]


def save_line(vectors):
    """Only the table's vectors are kept: each run of the whole core holds about 2 GB before it stores any."""
    return ".save " + " ".join(vectors)


def run_lines(holds, file, vectors):
    """Transient over the holds, sampled at the middle and end of each, into a table."""
    return [save_line(vectors), ".control", "set num_threads=1", "set numdgt=10", tran_line(holds), *write_lines(file, vectors), ".endc", ".end"]


# BLOCK DECK

def block_vectors():
    return [f"i(vg_{group.lower()})" for group in GROUPS] + [f"i(vout{k})" for k in MIRRORS] + ["v(vri)"]


def block_sets(vdd, temp):
    """(vdd, temp) of each set that the block deck simulates, the trim point first."""
    if at_trim_point(vdd, temp):
        return [TRIM_POINT]
    return [TRIM_POINT, (vdd, temp)]


def at_trim_point(vdd, temp):
    return abs(vdd - TRIM_POINT[0]) < 1e-9 and abs(temp - TRIM_POINT[1]) < 1e-9


def block_deck(header, netlist, vdd, temp):
    """Input mirror, array and switch row with every IN and D node held at VRI, and the four
    output mirrors on the same input mirror, fed and loaded by bench sources. Every table runs
    at the trim point and then at the corner in one simulation, so that a mismatch sample is
    the same circuit in both sets: supply, temperature and MTRIM are altered between the
    transients and nothing is parsed again."""
    trim_vdd, trim_temp = TRIM_POINT
    lines = ["* bretrim model bench, block tables", f'.include "{header}"', f".temp {temp:g}", f'.include "{netlist}"',
             SOLVER, *supply_lines(trim_vdd)]
    lines += [line for bit in TRIM_BITS for line in static_level(f"T{bit}", TRIM_REF >> bit & 1, f"TRIM{bit}")]
    for bit in mapping.MIRROR_TRIM_BITS:
        lines.append(f"VM{bit} NM{bit} 0 0")
        lines += [f"RM{k}_{bit} NM{bit} MTRIM{k}_{bit} 1k" for k in MIRRORS]
    lines.append("XIM VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VCP VRI bretrim_inmirror")

    # ARRAY AND SWITCH ROW
    lines.append("XAR VDD 0 VBP VCP " + " ".join(f"G_{group}" for group in GROUPS) + " bretrim_array")
    lines += [f"VG_{group} G_{group} {group} 0" for group in GROUPS]
    controls = mapping.controls(1023)
    lines += [line for name, level in controls.items() for line in static_level(name, level, name)]
    lines.append("EHOLD HOLD 0 VRI 0 1")
    lines.append("XSW VDD 0 " + " ".join(GROUPS) + " " + " ".join(controls) + " HOLD" * 8 + " bretrim_switches")

    # OUTPUT MIRRORS
    for k in MIRRORS:
        lines.append(f"IIN{k} VDD IN{k} {ngspice.holds_pwl([current for current, _ in MIRROR_POINTS], HOLD)}")
        lines.append(f"XOM{k} VDD 0 VBP VRI IN{k} OUT{k} " + " ".join(f"MTRIM{k}_{bit}" for bit in mapping.MIRROR_TRIM_BITS) + " bretrim_outmirror")
        lines.append(f"VOUT{k} OUT{k} 0 {ngspice.holds_pwl([pin for _, pin in MIRROR_POINTS], HOLD)}")

    # RUNS
    # At a corner that is the trim point itself (tt) the corner set is the trim point's, and runs once.
    lines += [save_line(block_vectors()), ".control", "set num_threads=1", "set numdgt=10"]
    for set_name, (set_vdd, set_temp) in zip(SETS, block_sets(vdd, temp)):
        lines += [f"option temp={set_temp:g}", f"alter vdd dc={set_vdd:g}"]
        for code, holds in TABLE_RUNS:
            lines += [*mirror_trim_levels(code, set_vdd), tran_line(holds), *write_lines(table_file(set_name, code), block_vectors())]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# CORE DECK

def core_vectors():
    return ["i(vpin)", "v(xdut.vri)", *(f"v(xdut.in{k})" for k in MIRRORS)]


def core_deck(header, netlist, vdd, temp):
    """The whole core at each trim setting and code, pin held at VREF."""
    settings, codes = zip(*CORE_POINTS)
    controls = mapping.controls(0)
    pins = " ".join(["VDD 0 IREF", *(f"TRIM{bit}" for bit in TRIM_BITS), *mapping.mirror_trim_pins(), *controls, "ILED"])
    lines = ["* bretrim model bench, whole core", f'.include "{header}"', f".temp {temp:g}", f'.include "{ROOT}/spice/bretrim.sp"',
             f'.include "{netlist}"', SOLVER, *supply_lines(vdd),
             *trim_lines([trim_code for trim_code, _ in settings], vdd), *control_lines(codes, vdd),
             *mirror_trim_lines([mtrim for _, mtrim in settings], vdd), f"VPIN ILED 0 {VREF}", f"XDUT {pins} bretrim_core"]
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


def conductance(low, high, at_vref, pins=PIN_ENDS):
    """Relative output change per volt of pin, from the outputs at the two pin voltages."""
    return (high - low) / ((pins[1] - pins[0]) * at_vref)


def block_parameters(tables, where="blocks"):
    """The model's parameter set and VRI from one set of block tables, {MTRIM: table}."""
    holds = dict(TABLE_RUNS)
    if set(tables) != set(holds):
        raise SimulationError(f"{where} has tables at MTRIM {sorted(tables)}, not {sorted(holds)}")
    middle = tables[MIDDLE]
    groups = {group: held(middle, f"i(vg_{group.lower()})", holds[MIDDLE], where)[0] for group in GROUPS}
    for group, current in groups.items():
        if not 0 < current < 1e-3:
            raise SimulationError(f"group {group} carries {current:.4g} A, not a source current")
    vri = held(middle, "v(vri)", holds[MIDDLE], where)[0]
    unit = sum(groups[f"S{j}"] for j in mapping.SEGMENTS) / (64 * len(mapping.SEGMENTS))

    outputs, conductances = [], []
    for k in MIRRORS:
        read = {code: [-value for value in held(tables[code], f"i(vout{k})", holds[code], f"{where} at MTRIM {code}")]
                for code in model.TABLE_CODES}
        outputs.append([read[code][:len(MIRROR_INPUTS)] for code in model.TABLE_CODES])
        at_vref, *ends = read[MIDDLE][len(MIRROR_INPUTS) - 1:]
        conductances.append(conductance(*ends, at_vref))
        for code, table_outputs in zip(model.TABLE_CODES, outputs[-1]):
            if any(not upper > lower > 0 for lower, upper in zip(table_outputs, table_outputs[1:])):
                raise SimulationError(f"mirror {k} does not sink a current that rises with its input in {where} at MTRIM {code}")

    # The mirror's own pre-bias is two units, and the model scales it with TRIM.
    params = {"iref_ref": IREF, "trim_ref": TRIM_REF, "vref": VREF, "prebias": 2 * unit, "group": groups,
              "conductance": conductances, "input": list(MIRROR_INPUTS), "output": outputs}
    return params, vri


def set_shift_pct(first, second):
    """Largest relative difference between two parameter sets' mirror outputs, in percent."""
    return max(abs(b - a) / a * 100
               for k in MIRRORS for table_a, table_b in zip(first["output"][k], second["output"][k])
               for a, b in zip(table_a, table_b))


def core_currents(table, where="core"):
    """{((trim, mtrim), code): pin current} and the largest distance of an IN node from VRI."""
    holds = len(CORE_POINTS)
    pin = [-value for value in held(table, "i(vpin)", holds, where)]
    for ((trim_code, mtrim), code), current in zip(CORE_POINTS, pin):
        if not 0 < current < 0.1:
            raise SimulationError(f"the pin carries {current:.4g} A at TRIM {trim_code}, MTRIM {mtrim}, code {code}, not a sinking current")
    vri = held(table, "v(xdut.vri)", holds, where)
    offset = max(abs(value - reference) for k in MIRRORS
                 for value, reference in zip(held(table, f"v(xdut.in{k})", holds, where), vri))
    return dict(zip(CORE_POINTS, pin)), offset


# MODEL FIGURES

def mirror_bows_lsb(currents):
    """Largest distance of each mirror's codes from the line through its span's two ends, in LSB."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    bows = []
    for k in MIRRORS:
        low, high, _ = trim.mirror_span(k)
        bows.append(max(abs(currents[code] - currents[low] - (currents[high] - currents[low]) * (code - low) / (high - low))
                        for code in range(low, high + 1)) / lsb)
    return bows


def model_figures(model_module, corner_path, trim_path, folder, vdd):
    """Trim found on the trim point's parameters, then INL at the corner, trimmed, untrimmed and chord-trimmed."""
    figures = {}
    forced = trim.FORCED_PIN
    with model_module.Reader(trim_path, folder / "procedure", forced, vdd=TRIM_POINT[0], iref=IREF) as read:
        trim_code, mtrims, steps = trim.procedure(read)
        search_fs = read(trim_code, tuple(mtrims), trim.FULL_CODE)
    figures["trim_code"] = trim_code
    for k in MIRRORS:
        figures[f"mtrim_{k}"] = mtrims[k]
    figures["procedure_reads"] = len(steps)
    figures["search_fs_ma"] = search_fs * 1e3

    def sweep(path, trim_code, mtrims, name):
        return model_module.run_model(path, folder / "model", trim_code, forced, mtrims=tuple(mtrims), vdd=vdd, iref=IREF, name=name)

    corner = model_module.read_parameters(corner_path)
    trimmed = sweep(corner_path, trim_code, mtrims, "trimmed.txt")
    untrimmed = sweep(corner_path, TRIM_REF, [MIDDLE] * 4, "untrimmed.txt")
    gains = model_module.chord_gains(corner, untrimmed)
    chord_path = folder / "chord.params"
    model_module.write_parameters(chord_path, model_module.scaled_mirrors(corner, gains))
    chorded = sweep(chord_path, TRIM_REF, [MIDDLE] * 4, "chord.txt")

    figures["inl_max_lsb"] = model_module.inl_max_lsb(trimmed)
    figures["dnl_max_lsb"] = model_module.dnl_max_lsb(trimmed)
    figures["inl_untrimmed_lsb"] = model_module.inl_max_lsb(untrimmed)
    figures["dnl_untrimmed_lsb"] = model_module.dnl_max_lsb(untrimmed)
    figures["inl_chord_lsb"] = model_module.inl_max_lsb(chorded)
    figures["model_fs_ma"] = trimmed[-1] * 1e3
    figures["model_zero_ua"] = trimmed[0] * 1e6
    figures["untrimmed_fs_ma"] = untrimmed[-1] * 1e3
    spans = model_module.span_errors(trimmed)
    for k, bow in enumerate(mirror_bows_lsb(trimmed)):
        figures[f"chord_error_{k}_pct"] = (1 / gains[k] - 1) * 100
        figures[f"trimmed_span_error_{k}_pct"] = spans[k] * 100
        figures[f"trimmed_bow_{k}_lsb"] = bow
    return figures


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


def measure(model_module, folder, header, netlist, vdd, temp, seed):
    """The bench's figures by name, and comment lines to print ahead of them."""
    figures = {}

    # BLOCK TABLES
    ngspice.run(block_deck(header, netlist, vdd, temp), folder, "blocks", timeout=1800)
    sets = {}
    for name in SETS:
        source = SETS[0] if at_trim_point(vdd, temp) else name
        tables = {code: ngspice.read_table((folder / table_file(source, code)).read_text(), table_file(source, code)) for code, _ in TABLE_RUNS}
        params, vri = block_parameters(tables, f"the {name} set")
        model_module.write_parameters(folder / f"{name}.params", params)
        sets[name] = params
    corner = sets["corner"]
    for k in MIRRORS:
        figures[f"conductance_{k}_ppm_per_v"] = corner["conductance"][k] * 1e6
    figures["segment_mean_ua"] = sum(corner["group"][f"S{j}"] for j in mapping.SEGMENTS) / len(mapping.SEGMENTS) * 1e6
    figures["vri_v"] = vri
    figures["set_shift_pct"] = set_shift_pct(sets["trimpoint"], corner)

    # PROCEDURE AND INL
    figures |= model_figures(model_module, folder / "corner.params", folder / "trimpoint.params", folder, vdd)
    if seed:
        # The core deck would draw its mismatch apart from the block deck's, so it would be another circuit.
        return figures, ["# no comparison with the whole core at a mismatch sample"]

    # WHOLE CORE
    ngspice.run(core_deck(header, netlist, vdd, temp), folder, "core", timeout=3000)
    transistor, offset = core_currents(ngspice.read_table((folder / "core.txt").read_text(), "core.txt"))
    with model_module.Reader(folder / "corner.params", folder / "compare", VREF, vdd=vdd, iref=IREF) as read:
        modelled = {point: read(point[0][0], (point[0][1],) * 4, point[1]) for point in CORE_POINTS}
    for (trim_code, mtrim), code in CORE_POINTS:
        point = ((trim_code, mtrim), code)
        figures[f"core_{code}_trim{trim_code}_mtrim{mtrim}_ma"] = transistor[point] * 1e3
        figures[f"agree_{code}_trim{trim_code}_mtrim{mtrim}_pct"] = model_module.agreement_pct(modelled[point], transistor[point])
    for code in CODES:
        pairs = [(modelled[setting, code], transistor[setting, code]) for setting in CORE_SETTINGS]
        figures[f"agree_{code}_pct"] = model_module.worst_agreement_pct(pairs)
    figures["in_offset_mv"] = offset * 1e3
    return figures, []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block tables of bretrim's real-number model, the trim procedure and INL on the model, and its comparison with the whole core.")
    parser.add_argument("--process", default="tt", help="process corner when run outside sign-off")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply when run outside sign-off")
    parser.add_argument("--temp", type=float, default=27, help="temperature when run outside sign-off")
    parser.add_argument("--folder", default="build/model", help="run folder when run outside sign-off")
    args = parser.parse_args(argv)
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
