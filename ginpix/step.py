"""Overshoot and settling of I_OUT on the step bench, read from the step.txt that the bench writes.

The bench steps I_IN from its low level to its high level and back, and writes the time, I_IN and I_OUT
in three columns under a header line (wrdata with wr_singlescale and wr_vecnames). The edges are found in
the input, the final value of each level is I_OUT on the last sample before the next edge (or at the end),
and every figure is printed as "name = number" for signoff:

    overshoot_rise_pct   the largest I_OUT above its final high value after the rising edge, in % of the step
    overshoot_fall_pct   the largest I_OUT below its final low value after the falling edge, in % of the step
    overshoot_pct        the larger of the two, 0 where I_OUT never passes its final value
    settle_rise_us       from the rising edge to the last sample outside 1 % of the final high value
    settle_fall_us       the same after the falling edge, against the final low value

A missing or garbled file, an input without one rising and one falling edge, or a level whose output is still
outside its 1 % band in the last tenth of the level fails with a message and exit status 1, never as a zero.
Only the standard library is used, so that signoff's post command runs it with any python3.
"""

import math
import os
import sys
from pathlib import Path

BAND = 0.01
SETTLED_SHARE = 0.9
HEADER = ("iin_a", "iout_a")
MINIMUM_SAMPLES = 20


class StepError(ValueError):
    pass


def read(path):
    """Columns time, I_IN and I_OUT of a step.txt, as three lists."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path} is missing: the bench wrote no data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise StepError(f"{path} is empty")
    names = tuple(name.lower() for name in lines[0])
    if len(names) != 3 or names[1:] != HEADER:
        raise StepError(f"{path}: expected a header of time {' '.join(HEADER)}, found {' '.join(lines[0])}")
    columns = ([], [], [])
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise StepError(f"{path}, line {number}: expected 3 columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StepError(f"{path}, line {number}: unparsed value in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise StepError(f"{path}, line {number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < MINIMUM_SAMPLES:
        raise StepError(f"{path}: {len(columns[0])} samples, fewer than {MINIMUM_SAMPLES}")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise StepError(f"{path}: time does not increase")
    return columns


def _edges(time, iin):
    """Indices of the first sample above the input's midway level, and of the first one below it after that."""
    low, high = iin[0], max(iin)
    if high <= low:
        raise StepError("the input never rises above its first value")
    middle = (low + high) / 2
    rise = next((index for index, value in enumerate(iin) if value > middle), None)
    fall = next((index for index in range(rise, len(iin)) if iin[index] < middle), None)
    if fall is None:
        raise StepError("the input rises but never falls back")
    if any(value > middle for value in iin[fall:]):
        raise StepError("the input rises again after its falling edge")
    return rise, fall


def _level_start(iin, rise, fall):
    """The last sample before the falling edge at which the input still holds its high level."""
    high = max(iin[rise:fall])
    low = iin[0]
    index = fall - 1
    while index > rise and iin[index] < high - 1e-3 * (high - low):
        index -= 1
    return index


def _settling(time, iout, start, stop, final, edge_time):
    """Time from the edge to the last sample of start..stop outside the band around final, in seconds."""
    band = BAND * abs(final)
    last = None
    for index in range(start, stop):
        if abs(iout[index] - final) > band:
            last = index
    if last is None:
        return 0.0
    if time[last] - edge_time > SETTLED_SHARE * (time[stop - 1] - edge_time):
        raise StepError(f"I_OUT is still outside {100 * BAND:g} % of {final:.4g} A at {time[last]:.4g} s, "
                        f"in the last tenth of its level: the level is too short to settle")
    return time[last] - edge_time


def figures(time, iin, iout):
    rise, fall = _edges(time, iin)
    held = _level_start(iin, rise, fall)
    start_low, final_high, final_low = iout[0], iout[held], iout[-1]
    step_up = final_high - start_low
    step_down = final_high - final_low
    if step_up <= 0 or step_down <= 0:
        raise StepError(f"I_OUT does not follow the input's step: {start_low:.4g}, {final_high:.4g}, "
                        f"{final_low:.4g} A")

    rising = 100 * (max(iout[rise:fall]) - final_high) / step_up
    falling = 100 * (final_low - min(iout[fall:])) / step_down
    rising, falling = max(rising, 0.0), max(falling, 0.0)
    return {
        "overshoot_rise_pct": rising,
        "overshoot_fall_pct": falling,
        "overshoot_pct": max(rising, falling),
        "settle_rise_us": 1e6 * _settling(time, iout, rise, held + 1, final_high, time[rise]),
        "settle_fall_us": 1e6 * _settling(time, iout, fall, len(iout), final_low, time[fall]),
    }


def data_file(argv, name, bench):
    """The file named on the command line, or the bench's own file in signoff's run folder; None without either."""
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    print(f"FAIL {bench}: give {name}, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
    return None


def main(argv=None):
    path = data_file(sys.argv[1:] if argv is None else argv, "step.txt", "step")
    if path is None:
        return 1
    try:
        found = figures(*read(path))
    except StepError as error:
        print(f"FAIL step: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
