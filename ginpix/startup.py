"""Time for I_OUT to come up after I_IN steps on the start-up bench, read from the startup.txt it writes.

The bench writes the time, I_IN and I_OUT in three columns under a header line (wrdata with wr_singlescale
and wr_vecnames). When I_IN steps up during the run (iin_late = 1), the figure printed for signoff is

    t90_us   from the step of I_IN (its first sample above midway between its first and last value)
             to the first time I_OUT reaches 90 % of its final value, the value on the last sample;
             interpolated between samples, and 0 where I_OUT is already there at the step

When I_IN holds one level from t = 0, no step exists and a line without a figure says so. A missing or
garbled file, an I_IN that is not positive at the end or falls back after its step, or a final I_OUT that
is not positive fails with a message and exit status 1, never as a zero. Only the standard library is used, so that
signoff's post command runs it with any python3.
"""

import sys

from .step import StepError, data_file, read

SHARE = 0.9
HEADER = ("iin_a", "iout_a")
# I_IN steps when its last value is this share of it above its first
STEP_SHARE = 0.5


class StartupError(ValueError):
    pass


def input_step(time, iin):
    """Index of the first sample above midway of I_IN's step, or None when I_IN holds one level."""
    first, last = iin[0], iin[-1]
    if last <= 0:
        raise StartupError(f"I_IN ends at {last:.4g} A: the bench feeds no input current")
    if last - first < STEP_SHARE * last:
        return None
    middle = (first + last) / 2
    index = next(index for index, value in enumerate(iin) if value > middle)
    if any(value < middle for value in iin[index:]):
        raise StartupError("I_IN falls back after its step")
    return index


def t90(time, iin, iout):
    """Seconds from I_IN's step until I_OUT first reaches 90 % of its final value, or None without a step."""
    edge = input_step(time, iin)
    if edge is None:
        return None
    final = iout[-1]
    if final <= 0:
        raise StartupError(f"I_OUT ends at {final:.4g} A: the block does not amplify")
    level = SHARE * final
    if iout[edge] >= level:
        return 0.0
    # the last sample is the final value, so a sample at or above the level always exists
    index = next(index for index in range(edge + 1, len(iout)) if iout[index] >= level)
    before, after = iout[index - 1], iout[index]
    crossing = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    return crossing - time[edge]


def main(argv=None):
    path = data_file(sys.argv[1:] if argv is None else argv, "startup.txt", "startup")
    if path is None:
        return 1
    try:
        found = t90(*read(path))
    except (StepError, StartupError) as error:
        print(f"FAIL startup: {error}", file=sys.stderr)
        return 1
    if found is None:
        print("I_IN holds one level from t = 0, so this run has no t90_us")
    else:
        print(f"t90_us = {1e6 * found:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
