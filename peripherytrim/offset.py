import os
import sys

DEFAULT_FILE = "run.log"
STEP_PREFIX = "offset step"

# the ends must straddle at least this differential, in volts
MIN_SPAN = 0.06

# the final bracket must be narrower than this, in volts
MAX_BRACKET = 0.5e-3


class OffsetError(ValueError):
    pass


def parse_steps(text):
    """Return (differential in volts, decision) for every step the deck echoed, in order."""
    steps = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith(STEP_PREFIX):
            continue
        fields = line[len(STEP_PREFIX):].split()
        if len(fields) != 2:
            raise OffsetError(f"line {number}: expected a differential and a decision: {line!r}")
        try:
            differential = float(fields[0])
            decision = float(fields[1])
        except ValueError as error:
            raise OffsetError(f"line {number}: {error}") from error
        if decision not in (-1.0, 0.0, 1.0):
            raise OffsetError(f"line {number}: decision {fields[1]} is not -1, 0 or 1")
        if abs(differential) > 1.0:
            raise OffsetError(f"line {number}: differential {fields[0]} V is out of range")
        steps.append((differential, int(decision)))
    return steps


def find_offset(steps):
    """Return the differential, in volts, at which the decision flips.

    The first two steps are the ends of the range and must give opposite,
    resolved decisions. Every later step must fall inside the bracket left by
    the steps before it; a step that repeats the low end's decision moves the
    low side up, any other moves the high side down, which is the rule the
    deck applies.
    """
    if len(steps) < 2:
        raise OffsetError(f"{len(steps)} steps, the two ends of the range are missing")

    (low, low_decision), (high, high_decision) = steps[0], steps[1]
    if low > -MIN_SPAN or high < MIN_SPAN:
        raise OffsetError(f"range {low * 1e3:g} to {high * 1e3:g} mV is narrower than +-{MIN_SPAN * 1e3:g} mV")
    if low_decision == 0 or high_decision == 0:
        raise OffsetError("an end of the range left the latch undecided")
    if low_decision == high_decision:
        raise OffsetError(f"both ends of the range give decision {low_decision}, so the search is not bracketed")

    for differential, decision in steps[2:]:
        if not low < differential < high:
            raise OffsetError(f"step at {differential * 1e3:g} mV lies outside the bracket "
                              f"{low * 1e3:g} to {high * 1e3:g} mV")
        if decision == low_decision:
            low = differential
        else:
            high = differential

    if high - low > MAX_BRACKET:
        raise OffsetError(f"search stopped with a bracket of {(high - low) * 1e3:g} mV")
    return (low + high) / 2


def main(argv):
    name = argv[1] if len(argv) > 1 else DEFAULT_FILE
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        with open(path) as handle:
            text = handle.read()
        offset = find_offset(parse_steps(text))
    except (OSError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
