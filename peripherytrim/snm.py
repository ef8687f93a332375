import math
import os
import sys

import numpy as np

DEFAULT_FILE = "butterfly.dat"
MIN_POINTS = 20

# numerical slack, in volts
RISE_TOLERANCE = 1e-3
SWEEP_TOLERANCE = 1e-3
TOUCH_TOLERANCE = 1e-9


class ButterflyError(ValueError):
    pass


def read_butterfly(path):
    """Return sweep, forward and backward curves from a three-column wrdata file.

    The forward curve is QB with Q forced to the sweep value, the backward curve
    is Q with QB forced to the sweep value.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ButterflyError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and number == 1:
                continue
            raise ButterflyError(f"{path}:{number}: not a number in {line.strip()!r}")
        if len(values) != 3:
            raise ButterflyError(f"{path}:{number}: expected 3 columns, got {len(values)}")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise ButterflyError(f"{path}: {len(rows)} data rows, need at least {MIN_POINTS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"{path}: non-finite value")
    return data[:, 0], data[:, 1], data[:, 2]


def check_inverter(sweep, curve, vdd, name):
    if curve[0] < vdd / 2 or curve[-1] > vdd / 2:
        raise ButterflyError(f"{name} curve does not invert ({curve[0]:.3f} V to {curve[-1]:.3f} V)")
    if np.any(curve < -SWEEP_TOLERANCE) or np.any(curve > vdd + SWEEP_TOLERANCE):
        raise ButterflyError(f"{name} curve leaves the supply range")
    if np.any(np.diff(curve) > RISE_TOLERANCE):
        raise ButterflyError(f"{name} curve rises with its input")

    # the rotated coordinate must be single-valued along the curve
    if np.any(np.diff(sweep - curve) <= 0):
        raise ButterflyError(f"{name} curve rises as fast as its input")


def lobe_squares(sweep, forward, backward):
    """Return the largest square sides (volts) of the Q-low and Q-high lobes.

    Both curves are rotated by 45 degrees, so that the diagonal of a square in a
    lobe becomes the vertical distance between the curves. Forward is y = f(x),
    backward is x = g(y), with the sweep as the independent variable of each.
    """
    root = math.sqrt(2.0)
    forward_u = (sweep - forward) / root
    forward_v = (sweep + forward) / root
    backward_u = (backward - sweep) / root
    backward_v = (backward + sweep) / root

    # backward_u falls as its sweep rises, so reverse it for interpolation
    backward_u = backward_u[::-1]
    backward_v = backward_v[::-1]

    low = max(forward_u[0], backward_u[0])
    high = min(forward_u[-1], backward_u[-1])
    if high <= low:
        raise ButterflyError("the curves share no range")

    grid = np.concatenate((forward_u, backward_u, [low, high]))
    grid = np.unique(grid[(grid >= low) & (grid <= high)])
    gap = np.interp(grid, forward_u, forward_v) - np.interp(grid, backward_u, backward_v)

    sign = np.where(gap > TOUCH_TOLERANCE, 1, np.where(gap < -TOUCH_TOLERANCE, -1, 0))

    # a lobe is a run of one sign closed by a crossing at both ends
    lobes = {1: 0.0, -1: 0.0}
    found = {1: False, -1: False}
    start = 0
    while start < len(sign):
        end = start
        while end + 1 < len(sign) and sign[end + 1] == sign[start]:
            end += 1
        closed = start > 0 and end < len(sign) - 1
        if sign[start] != 0 and closed:
            side = float(np.max(np.abs(gap[start:end + 1]))) / root
            lobes[sign[start]] = max(lobes[sign[start]], side)
            found[sign[start]] = True
        start = end + 1

    if not (found[1] and found[-1]):
        raise ButterflyError("only one lobe, the cell is monostable")
    return lobes[1], lobes[-1]


def read_snm(path, vdd=None):
    """Return the Q-low lobe, the Q-high lobe and the read SNM, in volts."""
    sweep, forward, backward = read_butterfly(path)
    if np.any(np.diff(sweep) <= 0):
        raise ButterflyError("sweep is not strictly rising")
    if abs(sweep[0]) > SWEEP_TOLERANCE:
        raise ButterflyError(f"sweep starts at {sweep[0]} V, not at 0 V")
    if vdd is None:
        vdd = sweep[-1]
    elif abs(sweep[-1] - vdd) > SWEEP_TOLERANCE:
        raise ButterflyError(f"sweep ends at {sweep[-1]} V, supply is {vdd} V")

    check_inverter(sweep, forward, vdd, "forward")
    check_inverter(sweep, backward, vdd, "backward")
    q_low, q_high = lobe_squares(sweep, forward, backward)
    return q_low, q_high, min(q_low, q_high)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1:
        print("usage: python3 -m peripherytrim.snm [FILE]", file=sys.stderr)
        return 2
    path = args[0] if args else DEFAULT_FILE

    # relative names belong to the run folder when signoff calls the script
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)

    supply = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(supply) if supply else None
        q_low, q_high, snm = read_snm(path, vdd)
    except ButterflyError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"snm: bad supply {supply!r}: {error}", file=sys.stderr)
        return 1

    print(f"lobes: q low {q_low * 1e3:.1f} mV, q high {q_high * 1e3:.1f} mV")
    print(f"read_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
