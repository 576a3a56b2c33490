"""Figures computed from simulation results: code error, ripple shift, bridge error, power."""

import math
import os
import re
import statistics
import sys
from pathlib import Path

LSB_V = 1.6 / 1024
SEGMENT_LSB = 32

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")


class MeasurementError(ValueError):
    pass


def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{what}: not finite: {value!r}")
    return number


def read_figures(lines, names):
    """Values printed as 'name = number' for each wanted name; the last print of a name wins."""
    found = {}
    for line in lines:
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = finite(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("missing figures: " + ", ".join(missing))
    return found


def endpoint_residual(xs, ys):
    """Largest distance of the points from the straight line through the two end points."""
    if len(xs) != len(ys):
        raise MeasurementError("inputs and outputs differ in length")
    if len(ys) < 3:
        raise MeasurementError("an endpoint fit needs at least three points")
    points = sorted((finite(x, "input"), finite(y, "output")) for x, y in zip(xs, ys))
    (x_low, y_low), (x_high, y_high) = points[0], points[-1]
    if x_high == x_low:
        raise MeasurementError("end points have the same input")
    slope = (y_high - y_low) / (x_high - x_low)
    return max(abs(y - (y_low + slope * (x - x_low))) for x, y in points), slope


def plane_fit_residual(xs, ds, ys):
    """Largest distance of the points from the least-squares plane y = a + b x + c d."""
    if not len(xs) == len(ds) == len(ys):
        raise MeasurementError("inputs differ in length")
    if len(ys) < 4:
        raise MeasurementError("a plane fit needs at least four points")
    rows = [(1.0, finite(x, "input"), finite(d, "code")) for x, d in zip(xs, ds)]
    values = [finite(y, "output") for y in ys]
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    right = [sum(r[i] * y for r, y in zip(rows, values)) for i in range(3)]

    # Gaussian elimination with partial pivoting
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(normal[row][column]))
        if abs(normal[pivot][column]) < 1e-12 * max(1.0, max(abs(v) for row in normal for v in row)):
            raise MeasurementError("inputs and codes do not span a plane")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        right[column], right[pivot] = right[pivot], right[column]
        for row in range(column + 1, 3):
            factor = normal[row][column] / normal[column][column]
            normal[row] = [a - factor * b for a, b in zip(normal[row], normal[column])]
            right[row] -= factor * right[column]
    coefficients = [0.0, 0.0, 0.0]
    for row in (2, 1, 0):
        known = sum(normal[row][k] * coefficients[k] for k in range(row + 1, 3))
        coefficients[row] = (right[row] - known) / normal[row][row]
    return max(abs(y - sum(c * v for c, v in zip(coefficients, r))) for r, y in zip(rows, values))


def endpoint_error_lsb(inputs_v, codes):
    """Largest code error after a straight line through the two end points (offset and gain removed)."""
    error, slope = endpoint_residual(inputs_v, codes)
    if slope == 0:
        raise MeasurementError("end points give no gain")
    return error


def code_shift_lsb(reference_codes, shifted_codes):
    """Largest shift of a code against the reference code of the same input."""
    if len(reference_codes) != len(shifted_codes) or not reference_codes:
        raise MeasurementError("reference and shifted codes must pair up")
    return max(abs(finite(s, "shifted code") - finite(r, "reference code"))
               for r, s in zip(reference_codes, shifted_codes))


def ripple_shift_lsb(clean_codes, ripple_codes):
    """Largest shift of a code under supply ripple against the ripple-free code of the same input."""
    return code_shift_lsb(clean_codes, ripple_codes)


def range_margin_lsb(code_at_low_end, code_at_high_end, bits=10):
    """Codes left between the full-scale inputs' codes and the end codes; 0 means a clipped end."""
    low, high = finite(code_at_low_end, "low-end code"), finite(code_at_high_end, "high-end code")
    top = 2 ** bits - 1
    if not (0 <= low <= top and 0 <= high <= top):
        raise MeasurementError("code outside the converter's range")
    if high <= low:
        raise MeasurementError("the high end does not give the higher code")
    return min(low, top - high)


def b0_step_v(codes, steps_v):
    """Comparator-input step of the b0 trial alone, the median over conversions whose output b1 is 0.

    An output b1 of 0 means that bit's trial stayed in place, so the clock that sets the b0 trial
    moves the comparator input by the b0 weight alone. Elsewhere that clock also takes b1 away."""
    if len(codes) != len(steps_v):
        raise MeasurementError("codes and steps differ in length")
    picked = [finite(step, "b0 step") for code, step in zip(codes, steps_v)
              if not int(round(finite(code, "code"))) >> 1 & 1]
    if not picked:
        raise MeasurementError("no conversion with b1 at 0 gives the b0 step")
    step = statistics.median(picked)
    if step <= 0:
        raise MeasurementError("the b0 trial step is not positive")
    return step


def fractional_codes(codes, residues_v, b0_step):
    """Each code with its residue: D - b0 + r / s0, one LSB under the unquantised code.

    r is the comparator input during the b0 trial, which tests the threshold D - b0 + 1, and s0 is
    the b0 step at that node, so r / s0 is the input's distance from that threshold in LSB."""
    if len(codes) != len(residues_v):
        raise MeasurementError("codes and residues differ in length")
    step = finite(b0_step, "b0 step")
    if step <= 0:
        raise MeasurementError("the b0 trial step is not positive")
    result = []
    for code, residue in zip(codes, residues_v):
        whole = int(round(finite(code, "code")))
        result.append(whole - (whole & 1) + finite(residue, "residue") / step)
    return result


def bridge_error_lsb(swap_step_v, b5_step_v):
    """E = W(LSB side) - W(b5) from the top-plate step of the swap, in units where b5 alone is 32 LSB.

    The swap raises b5 and lowers the whole LSB side, so the top plate moves by -E."""
    b5 = finite(b5_step_v, "b5 step")
    if b5 == 0:
        raise MeasurementError("b5 step is zero")
    return -SEGMENT_LSB * finite(swap_step_v, "swap step") / b5


def average_power_uw(sources, period_s):
    """Average power in uW delivered by sources given as (volts, charge drawn in coulombs over the period)."""
    period = finite(period_s, "period")
    if period <= 0:
        raise MeasurementError("period must be positive")
    if not sources:
        raise MeasurementError("no sources")
    return 1e6 * sum(finite(v, "volts") * finite(q, "charge") for v, q in sources) / period


def post_main(name, figures, argv=None):
    """Main of a bench's post script: figures(lines) from the run log, printed as 'name = value'."""
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        result = figures(log.read_text().splitlines())
    except (OSError, KeyError, MeasurementError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.4g}")
    return 0
