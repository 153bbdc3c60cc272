# =============================================================================
# trim_search.py : trim code from follower readings or comparator trips
# =============================================================================
"""Pick the trim code from follower readings or from comparator trips.

The follower drives the divider tap onto PAD, so the reading falls as the code
adds resistance to Rt.  Readings are monotonic in the code, which lets the
search bisect instead of reading all sixteen codes.  In the on-chip reference
mode the comparator's own trips at a fixed VCORE take the place of readings.
"""

import math
import re

CODES = 16
READING_MIN_V = 0.5
READING_MAX_V = 1.5


class TrimError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------
def check_reading(code, value):
    if value is None:
        raise TrimError(f"code {code}: no follower reading")
    if isinstance(value, str):
        value = parse_reading(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"code {code}: reading {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimError(f"code {code}: reading {value!r} is not finite")
    if not READING_MIN_V <= value <= READING_MAX_V:
        raise TrimError(
            f"code {code}: reading {value:.4f} V lies outside "
            f"{READING_MIN_V} to {READING_MAX_V} V")
    return float(value)


_NUMBER = re.compile(r"^\s*(?:[A-Za-z_][\w.]*\s*=\s*)?"
                     r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:V)?\s*$")


def parse_reading(text):
    """Parse one reading such as '0.99812' or 'pad_v = 9.9812e-01'."""
    match = _NUMBER.match(text)
    if not match:
        raise TrimError(f"garbled reading {text!r}")
    return float(match.group(1))


def read_table(path):
    """Read a 'code reading' table, one code a line, '#' for comments."""
    readings = {}
    with open(path) as table:
        for number, line in enumerate(table, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split(None, 1)
            if len(fields) != 2 or not fields[0].isdigit():
                raise TrimError(f"{path}:{number}: garbled line {line!r}")
            code = int(fields[0])
            if not 0 <= code < CODES:
                raise TrimError(f"{path}:{number}: code {code} out of range")
            if code in readings:
                raise TrimError(f"{path}:{number}: code {code} given twice")
            readings[code] = parse_reading(fields[1])
    return readings


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------
def search(read, vref, codes=CODES):
    """Bisect over codes 0..codes-1 with read(code) -> volts.

    Returns (code, readings) where readings holds every code that was read.
    """
    vref = check_reading("VREF", vref)
    readings = {}

    def sample(code):
        if code not in readings:
            readings[code] = check_reading(code, read(code))
        return readings[code]

    low, high = 0, codes - 1
    first, last = sample(low), sample(high)
    if first == last:
        raise TrimError("readings at the end codes are equal, so the trim has no effect")
    falling = last < first

    def above(value):
        return value > vref if falling else value < vref

    if not above(first):
        return low, readings
    if above(last):
        return high, readings

    while high - low > 1:
        middle = (low + high) // 2
        value = sample(middle)
        inside = (readings[high] < value < readings[low]) if falling \
            else (readings[low] < value < readings[high])
        if not inside:
            raise TrimError(
                f"code {middle}: reading {value:.5f} V breaks the monotonic "
                f"order of codes {low} and {high}")
        if above(value):
            low = middle
        else:
            high = middle

    if abs(readings[low] - vref) <= abs(readings[high] - vref):
        return low, readings
    return high, readings


def search_table(readings, vref, codes=CODES):
    """Search a complete table, checking that it is monotonic throughout."""
    for code in range(codes):
        if code not in readings:
            raise TrimError(f"code {code}: no follower reading")
        readings[code] = check_reading(code, readings[code])
    steps = [readings[code + 1] - readings[code] for code in range(codes - 1)]
    if not (all(step < 0 for step in steps) or all(step > 0 for step in steps)):
        raise TrimError("follower readings are not monotonic in the code")
    return search(lambda code: readings[code], vref, codes)[0]


# -----------------------------------------------------------------------------
# Comparator search
# -----------------------------------------------------------------------------
# In the on-chip reference mode the comparator itself is the meter. A set trim
# bit adds resistance to Rt and raises the falling threshold by about 6.9 mV a
# code, so at a fixed VCORE the low codes hold RST_N released and the high
# codes trip. The highest code that does not trip has its threshold within one
# step below the test level, so the level sits half a step above 1.620 V to
# centre that step on the target.
THRESHOLD_V = 1.620
STEP_V = 0.0069
TEST_LEVEL_V = THRESHOLD_V + STEP_V / 2
BITS = 4

_TRIPPED = {"trip", "tripped", "yes", "true", "1", "asserted"}
_RELEASED = {"no trip", "released", "no", "false", "0"}


def check_answer(code, value):
    """Return True for a trip, False for no trip, or fail."""
    if value is None:
        raise TrimError(f"code {code}: no comparator answer")
    if isinstance(value, bool):
        return value
    if isinstance(value, int) and value in (0, 1):
        return bool(value)
    if isinstance(value, str):
        text = " ".join(value.lower().split())
        if text in _TRIPPED:
            return True
        if text in _RELEASED:
            return False
    raise TrimError(f"code {code}: answer {value!r} is not a clear trip or no trip")


def read_answers(path):
    """Read a 'code answer' table such as '8 trip' or '4 released'."""
    answers = {}
    with open(path) as table:
        for number, line in enumerate(table, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split(None, 1)
            if len(fields) != 2 or not fields[0].isdigit():
                raise TrimError(f"{path}:{number}: garbled line {line!r}")
            code = int(fields[0])
            if not 0 <= code < CODES:
                raise TrimError(f"{path}:{number}: code {code} out of range")
            if code in answers:
                raise TrimError(f"{path}:{number}: code {code} given twice")
            answers[code] = check_answer(code, fields[1])
    return answers


def check_trip_order(answers):
    """Fail unless no code trips below a code that does not."""
    tripped = [code for code, trip in answers.items() if trip]
    released = [code for code, trip in answers.items() if not trip]
    if tripped and released and min(tripped) < max(released):
        raise TrimError(
            f"code {min(tripped)} trips but code {max(released)} does not, "
            f"so the answers are not monotonic in the code")


def comparator_search(answers, bits=BITS):
    """Choose the code from trip answers at VCORE = TEST_LEVEL_V.

    answers is a callable code -> tripped, or a table of the same. The search
    decides one bit a trial from the most significant, so it asks exactly
    `bits` codes and takes at most that many trips, and it returns the highest
    code that does not trip, or 0 if every trial trips. A table is checked
    whole for order. Any four answers of a callable fit some monotonic order,
    so a broken trim segment shows only in a table of every code.
    """
    if callable(answers):
        ask = answers
    else:
        try:
            given = {code: check_answer(code, value) for code, value in answers.items()}
        except AttributeError:
            raise TrimError(f"answers {answers!r} are neither a table nor a callable")
        for code in given:
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
                raise TrimError(f"code {code!r} out of range")
        check_trip_order(given)

        def ask(code):
            if code not in given:
                raise TrimError(f"code {code}: no comparator answer")
            return given[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not check_answer(trial, ask(trial)):
            code = trial
    return code


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(description="trim code from follower readings")
    parser.add_argument("table", help="file of 'code reading' or 'code answer' lines")
    parser.add_argument("--vref", type=float, default=1.0)
    parser.add_argument("--comparator", action="store_true",
                        help="the table holds trip answers at VCORE = TEST_LEVEL_V")
    options = parser.parse_args(argv)
    try:
        if options.comparator:
            code = comparator_search(read_answers(options.table))
        else:
            code = search_table(read_table(options.table), options.vref)
    except (TrimError, OSError) as error:
        print(f"trim_search: {error}")
        return 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
