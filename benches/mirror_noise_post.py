#!/usr/bin/env python3
"""The pin's current noise from benches/mirror_noise.sp, split into the ratio trim's share and the rest."""

import math
import os
import re
import sys

SPOT = 1e3  # Hz
BAND = (10.0, 1e5)  # Hz, integrated noise
# Devices of the ratio trim: XRT, the DAC's bits and stacks, the sinks and their bias.
# ngspice names a MOSFET's density onoise.m.PATH.MODEL and a resistor's onoise_r.PATH.
TRIM = re.compile(r"^onoise[._][a-z]\.xom\.(xrt|xtb\d|xd\d[a-p]|xsb[ab]|xsn|xsk\d)\.")
M1 = re.compile(r"^onoise[._][a-z]\.xom\.xm1\.")
M2 = re.compile(r"^onoise[._][a-z]\.xom\.xm2_\d+\.")
PART = re.compile(r"(\.msky130_fd_pr__\w+\.\w+|_thermal|_1overf)$")


class BadInput(Exception):
    pass


def read_table(text):
    """Columns by name from wrdata with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput("the noise table has fewer than two rows")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BadInput(f"noise table line {number} has {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"noise table line {number} is not numbers") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise BadInput(f"noise table line {number} holds a value that is not a finite density")
        rows.append(values)

    # wrdata of 'all' writes the frequency scale twice, once as the scale and once as a vector.
    columns = {}
    for index, name in enumerate(names):
        values = [row[index] for row in rows]
        if columns.setdefault(name, values) != values:
            raise BadInput(f"the noise table holds two different columns named {name}")
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise BadInput("the noise table has no frequency or onoise_spectrum")
    frequency = columns["frequency"]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BadInput("frequency does not increase")
    return columns


def device_columns(columns, pattern):
    """Each device's whole density (not its parts such as _thermal or _1overf) whose name fits."""
    return [name for name in columns if pattern.match(name) and not PART.search(name)]


def power_at(columns, names, frequency):
    """Sum of the named densities squared, interpolated in log frequency."""
    scale = columns["frequency"]
    if not scale[0] <= frequency <= scale[-1]:
        raise BadInput(f"{frequency:g} Hz is outside the noise run")
    index = next(i for i in range(1, len(scale)) if scale[i] >= frequency)
    share = math.log(frequency / scale[index - 1]) / math.log(scale[index] / scale[index - 1])
    return sum(((1 - share) * columns[name][index - 1] + share * columns[name][index]) ** 2 for name in names)


def integrated(columns, names, low, high):
    """Root of the summed power of the named densities over low to high Hz, by the trapezoid rule."""
    scale = columns["frequency"]
    if low < scale[0] or high > scale[-1] or low >= high:
        raise BadInput(f"the band {low:g} to {high:g} Hz is not inside the noise run")
    points = [low, *(f for f in scale if low < f < high), high]
    powers = [power_at(columns, names, f) for f in points]
    return math.sqrt(sum((b - a) * (p + q) / 2 for a, b, p, q in zip(points, points[1:], powers, powers[1:])))


def figures(columns):
    trim = device_columns(columns, TRIM)
    if not trim or not device_columns(columns, M1) or not device_columns(columns, M2):
        raise BadInput("the noise table has no trim, M1 or M2 contribution")
    total = ["onoise_spectrum"]
    results = {}
    for label, names in (("pin", total), ("trim", trim), ("m1", device_columns(columns, M1)), ("m2", device_columns(columns, M2))):
        results[f"{label}_spot_pa"] = math.sqrt(power_at(columns, names, SPOT)) * 1e12
        results[f"{label}_band_na"] = integrated(columns, names, *BAND) * 1e9
    results["trim_share_spot_pct"] = (results["trim_spot_pa"] / results["pin_spot_pa"]) ** 2 * 100
    results["trim_share_band_pct"] = (results["trim_band_na"] / results["pin_band_na"]) ** 2 * 100
    return results


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mirror_noise.txt")
    try:
        with open(path) as file:
            results = figures(read_table(file.read()))
    except (OSError, BadInput) as error:
        print(f"mirror_noise: {error}", file=sys.stderr)
        return 1
    print(f"# pin current noise at {SPOT:g} Hz (pA/rtHz) and over {BAND[0]:g} Hz to {BAND[1]:g} Hz (nA rms), shares of noise power")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
