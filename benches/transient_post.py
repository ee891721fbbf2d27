#!/usr/bin/env python3
"""Settling, full scale and core power from the waveforms that benches/transient.sp writes."""

import math
import os
import sys

FULL_SCALE = 25.6e-3  # A, the specification's full scale
BAND = 0.01  # settle within 1% of the step
HOLD = 50e-9  # the level before an edge and the tail's blocks are means over this
DRIFT_FLOOR = 0.1  # share of the band that the last three blocks may move by and count as settled
TAIL_LIMIT = 0.9  # block-to-block ratio of the slowest tail that is carried on (tau 475 ns)


class BadInput(Exception):
    pass


def read_waves(text):
    """Time and the columns after it. wrdata repeats the time before every vector."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise BadInput(f"wave line {number} is not numbers: {line!r}") from None
        if len(words) < 2 or len(words) % 2 or not all(map(math.isfinite, words)):
            raise BadInput(f"wave line {number} has no time and value pairs: {line!r}")
        rows.append([words[0], *words[1::2]])
    if len(rows) < 2 or len({len(row) for row in rows}) != 1:
        raise BadInput("the waves are empty or ragged")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BadInput("time does not increase")
    return [list(column) for column in zip(*rows)]


def read_steps(text):
    """Lines 'kind edge end' (kind rise, fall or full), and 'supply volts'."""
    steps, supply = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "supply" and len(words) == 2:
                supply = float(words[1])
            elif words[0] in ("rise", "fall", "full") and len(words) == 3:
                edge, end = float(words[1]), float(words[2])
                if not edge < end:
                    raise ValueError
                steps.append((words[0], edge, end))
            else:
                raise ValueError
        except ValueError:
            raise BadInput(f"step line {number} is not understood: {line!r}") from None
    if supply is None or not any(kind == "full" for kind, _, _ in steps) or not any(kind != "full" for kind, _, _ in steps):
        raise BadInput("the steps need a supply, a full-scale window and at least one rise or fall")
    return steps, supply


def mean(time, value, start, stop):
    """Time-weighted mean over [start, stop], by the trapezoid rule on linear pieces."""
    if start < time[0] or stop > time[-1] or not start < stop:
        raise BadInput(f"window {start:g} to {stop:g} s is not inside the run")
    total = 0.0
    for t0, t1, v0, v1 in zip(time, time[1:], value, value[1:]):
        lo, hi = max(t0, start), min(t1, stop)
        if hi > lo:
            a = v0 + (v1 - v0) * (lo - t0) / (t1 - t0)
            b = v0 + (v1 - v0) * (hi - t0) / (t1 - t0)
            total += (a + b) / 2 * (hi - lo)
    return total / (stop - start)


def settled_level(time, value, edge, end):
    """The level that the step settles to, and the time constant of its tail (None where flat).

    A tail slower than a fifth of the window leaves its last block short of the
    settled value, so the last three block means are carried to their limit as a
    geometric series (Aitken). A tail that grows, or is too slow to carry on,
    gives no level, unless it moves by less than DRIFT_FLOOR of the band over the
    three blocks, where ratios of such small differences say nothing."""
    blocks = [mean(time, value, end - (3 - n) * HOLD, end - (2 - n) * HOLD) for n in range(3)]
    first, second = blocks[1] - blocks[0], blocks[2] - blocks[1]
    height = abs(blocks[2] - mean(time, value, edge - HOLD, edge))
    if abs(blocks[2] - blocks[0]) <= DRIFT_FLOOR * BAND * height or first * second <= 0:
        return blocks[2], None
    ratio = second / first
    if ratio >= TAIL_LIMIT:
        return None, None
    return blocks[2] + second * ratio / (1 - ratio), -HOLD / math.log(ratio)


def settle_time(time, value, edge, end):
    """Time from the edge until the value stays within 1% of the step of its settled level.
    A step whose tail is not settling by the window's end reads the whole window."""
    before = mean(time, value, edge - HOLD, edge)
    final, _ = settled_level(time, value, edge, end)
    if final is None:
        return end - edge
    band = BAND * abs(final - before)
    if band <= 1e-9 * max(abs(final), abs(before)):
        raise BadInput(f"the step at {edge:g} s has no height")
    last = edge
    points = [(t, v) for t, v in zip(time, value) if edge <= t <= end]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if abs(v1 - final) > band:
            last = t1
        elif abs(v0 - final) > band:
            # leaves the band between the samples: interpolate the crossing
            limit = final + math.copysign(band, v0 - final)
            last = t0 + (t1 - t0) * (limit - v0) / (v1 - v0)
    return last - edge


def drift(time, value, edge, end):
    """How far the first of the last three blocks is from the last, in % of the step."""
    blocks = [mean(time, value, end - (3 - n) * HOLD, end - (2 - n) * HOLD) for n in (0, 2)]
    height = abs(blocks[1] - mean(time, value, edge - HOLD, edge))
    if height == 0:
        raise BadInput(f"the step at {edge:g} s has no height")
    return abs(blocks[1] - blocks[0]) / height * 100


def overshoot(time, value, edge, end):
    """Peak beyond the settled level, in % of the step; 0 for a step that does not overshoot."""
    before = mean(time, value, edge - HOLD, edge)
    final, _ = settled_level(time, value, edge, end)
    if final is None:
        return None
    rising = final > before
    points = [v for t, v in zip(time, value) if edge <= t <= end]
    peak = max(points) if rising else min(points)
    return max(0.0, (peak - final) / (final - before) * 100)


def figures(waves, steps, supply):
    time, led, supply_current, pin, junction = waves
    found, rises, falls, tails, drifts = {}, [], [], [], []
    overshoots = {"rise_overshoot_pct": [], "pin_overshoot_pct": []}
    for kind, edge, end in steps:
        if kind == "full":
            current = mean(time, led, end - 4 * HOLD, end)
            found["fs_error_pct"] = (current - FULL_SCALE) / FULL_SCALE * 100
            found["core_power_mw"] = mean(time, supply_current, end - 4 * HOLD, end) * supply * 1e3
            found["pin_fs_v"] = mean(time, pin, end - 4 * HOLD, end)
        else:
            (rises if kind == "rise" else falls).append(settle_time(time, led, edge, end) * 1e9)
            drifts.append(drift(time, led, edge, end))
            tail = settled_level(time, led, edge, end)[1]
            if tail is not None:
                tails.append(tail * 1e9)
            if kind == "rise":
                overshoots["rise_overshoot_pct"].append(overshoot(time, junction, edge, end))
                overshoots["pin_overshoot_pct"].append(overshoot(time, led, edge, end))
    for name, times in (("rise", rises), ("fall", falls)):
        if times:
            found[f"settle_{name}_ns"] = max(times)
            for index, value in enumerate(times, 1):
                found[f"settle_{name}{index}_ns"] = value
    # a rise without a settled level leaves its figure out, so the row fails
    for name, values in overshoots.items():
        if values and None not in values:
            found[name] = max(values)
    if tails:
        found["settle_tail_max_ns"] = max(tails)
    if drifts:
        found["end_drift_max_pct"] = max(drifts)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "transient_wave.txt")) as handle:
            waves = read_waves(handle.read())
        with open(os.path.join(folder, "transient_steps.txt")) as handle:
            steps, supply = read_steps(handle.read())
        if len(waves) != 5:
            raise BadInput(f"expected time and four waves, found {len(waves)} columns")
        found = figures(waves, steps, supply)
    except (OSError, BadInput) as error:
        print(f"transient_post: {folder}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
