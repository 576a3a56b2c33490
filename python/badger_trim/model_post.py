"""Figures of the model bench: DAC steps, SNDR, DNL and INL, model agreement and the trim residuals."""

import math

import numpy as np

from badger_trim.measure import MeasurementError, finite

BITS = 10
TOP_CODE = 2 ** BITS - 1
MIN_SAMPLES = 64
MIN_HITS = 100
MIN_DIES = 100
# widest bracket of a transition level that a die's DNL and INL may be read from
LEVEL_RESOLUTION_LSB = 0.005

DIRECT_STEPS = ["step_b0", "step_b1", "step_b2", "step_b3", "step_b4", "step_b5", "step_term",
                "step_cal0", "step_cal1", "step_cal2", "step_cal3", "step_cal4", "step_lsb_side"]
DIRECT_STEPS += [f"step_lsb_side_float{k}" for k in range(5)]
BALANCED_BITS = (6, 7, 8, 9)


def codes_array(codes, what):
    """Integer codes of the converter's range as an array, or a MeasurementError."""
    if isinstance(codes, np.ndarray) and codes.dtype.kind in "iu":
        values = codes
    else:
        try:
            values = [finite(code, what) for code in codes]
        except TypeError:
            raise MeasurementError(f"{what}: not a list of codes") from None
    if not len(values):
        raise MeasurementError(f"{what}: no codes")
    values = np.asarray(values)
    bad = np.flatnonzero((values != np.round(values)) | (values < 0) | (values > TOP_CODE))
    if len(bad):
        raise MeasurementError(f"{what}: {values[bad[0]]} is not a code of {BITS} bits")
    return values.astype(int)


def plate_code_weight(code, weights, mid_code):
    """Comparator-input change when the P plates go from mid code to this code."""
    return sum(weights[k] * ((code >> k & 1) - (mid_code >> k & 1)) for k in range(BITS))


def dac_steps(readings, alpha_input_v, alpha_codes, mid_code=1 << (BITS - 1)):
    """Steps in volts at the comparator inputs, and alpha, from the weights deck's readings.

    A single step is its after reading less its before reading. Bit k of 6 to 9 is read as
    balance_bk, the step of bit k up against every bit below it and the termination down, so
    its weight is that step plus the weights below. alpha comes from two sampled inputs of
    +/-alpha_input_v, each read after the DAC moved to the code in alpha_codes."""
    def value(name):
        if name not in readings:
            raise MeasurementError(f"weights deck: no reading {name}")
        return finite(readings[name], name)

    steps = {name: value(f"{name}_after") - value(f"{name}_before") for name in DIRECT_STEPS}
    weights = {k: steps[f"step_b{k}"] for k in range(6)}
    below = sum(weights.values()) + steps["step_term"]
    for k in BALANCED_BITS:
        balance = value(f"balance_b{k}_after") - value(f"balance_b{k}_before")
        steps[f"balance_b{k}"] = balance
        weights[k] = balance + below
        below += weights[k]
    for k in BALANCED_BITS:
        steps[f"step_b{k}"] = weights[k]
    for name, step in steps.items():
        if name.startswith("step_") and not step > 0:
            raise MeasurementError(f"{name} = {step:.4g} V does not rise with the P plate")

    high_code, low_code = alpha_codes
    swing = (value("alpha_high") - plate_code_weight(high_code, weights, mid_code)
             - value("alpha_low") + plate_code_weight(low_code, weights, mid_code))
    alpha = swing / (2 * finite(alpha_input_v, "alpha input"))
    if not 0 < alpha < 1:
        raise MeasurementError(f"alpha {alpha:.4g} is outside 0 to 1")
    steps["alpha"] = alpha
    return steps


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the fundamental's bin over every other bin but DC."""
    values = np.array([finite(code, "sine code") for code in codes], dtype=float)
    count = len(values)
    if count < MIN_SAMPLES:
        raise MeasurementError(f"sine record of {count} samples, fewer than {MIN_SAMPLES}")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise MeasurementError(f"{cycles} cycles do not fit a record of {count} samples")
    cycles = int(cycles)
    if math.gcd(cycles, count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples repeat the same phases")

    power = np.abs(np.fft.rfft(values)) ** 2
    # every bin but DC and Nyquist stands for a pair of frequencies
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    fundamental = power[cycles]
    rest = np.sum(power[1:]) - fundamental
    if not fundamental > 0 or np.argmax(power[1:]) + 1 != cycles:
        raise MeasurementError(f"bin {cycles} is not the largest, so the record holds no such sine")
    if not rest > 0:
        raise MeasurementError("no noise or distortion at all: the record is not a converter's")
    return 10 * math.log10(fundamental / rest)


def dnl(codes, min_hits=MIN_HITS):
    """Worst |DNL| in LSB from a ramp's code histogram, the code where it falls and the mean hits.

    The lowest and highest codes hit hold the ramp's ends and are dropped. Every code between
    them counts, so a missing code reads -1."""
    values = codes_array(codes, "ramp code")
    low, high = int(values.min()), int(values.max())
    if high - low < 4:
        raise MeasurementError(f"ramp covers codes {low} to {high} only")
    counts = np.bincount(values - low)[1:-1]
    hits = float(np.mean(counts))
    if hits < min_hits:
        raise MeasurementError(f"{hits:.1f} hits a code, fewer than {min_hits}")
    errors = counts / hits - 1
    worst = int(np.argmax(np.abs(errors)))
    return {"dnl_lsb": float(abs(errors[worst])), "dnl_signed_lsb": float(errors[worst]),
            "dnl_code": low + 1 + worst, "hits_per_code": hits}


def linearity(levels):
    """DNL of codes 1 to 1022 and INL at transitions 1 to 1023, in LSB, after an endpoint fit.

    The fit is the line through the first and last transitions, so its LSB is their distance over
    1022 codes and the INL is zero at both ends. The worst of each is the largest magnitude, with
    its sign and code (for the INL the code whose lower edge it is)."""
    try:
        values = np.array([finite(level, "transition level") for level in levels], dtype=float)
    except TypeError:
        raise MeasurementError("transition levels: not a list of numbers") from None
    if len(values) != TOP_CODE:
        raise MeasurementError(f"{len(values)} transition levels, not {TOP_CODE}")
    lsb = (values[-1] - values[0]) / (TOP_CODE - 1)
    if not lsb > 0:
        raise MeasurementError("the last transition is not above the first")
    dnl_per_code = np.diff(values) / lsb - 1
    inl_per_code = (values - values[0]) / lsb - np.arange(TOP_CODE)
    worst_dnl = int(np.argmax(np.abs(dnl_per_code)))
    worst_inl = int(np.argmax(np.abs(inl_per_code)))
    return {"dnl": dnl_per_code, "inl": inl_per_code, "lsb": float(lsb),
            "dnl_lsb": float(dnl_per_code[worst_dnl]), "dnl_code": worst_dnl + 1,
            "inl_lsb": float(inl_per_code[worst_inl]), "inl_code": worst_inl + 1}


def level_fits(levels, widths, resolution_lsb=LEVEL_RESOLUTION_LSB):
    """DNL and INL (linearity) of each die from its transition levels, with the resolution in LSB.

    Each level is the midpoint of a bracket no wider than the die's width, whose ends converted
    below and at or above the level's code. The resolution is that width in the die's own LSB and
    must not exceed resolution_lsb. Where two transitions coincide (a missing code) their
    midpoints may fall by less than a width, never more. A failing die is named by its number."""
    if len(levels) != len(widths) or not len(levels):
        raise MeasurementError(f"{len(levels)} dies of levels against {len(widths)} widths")
    fits = []
    for number, (values, width) in enumerate(zip(levels, widths)):
        try:
            width = finite(width, "level width")
            if not width > 0:
                raise MeasurementError(f"level width {width:.4g} V is not positive")
            fit = linearity(values)
            falls = np.flatnonzero(np.diff(np.asarray(values, dtype=float)) < -width)
            if len(falls):
                raise MeasurementError(f"level {falls[0] + 2} is more than a width below level {falls[0] + 1}")
            fit["resolution_lsb"] = width / fit["lsb"]
            if fit["resolution_lsb"] > resolution_lsb:
                raise MeasurementError(f"levels {fit['resolution_lsb']:.4g} LSB wide, coarser than {resolution_lsb} LSB")
        except MeasurementError as error:
            raise MeasurementError(f"die {number}: {error}") from None
        fits.append(fit)
    return fits


def spread(values, what, low_tail=False, min_count=MIN_DIES):
    """Median, tail percentile and worst of one figure over many dies, and the die of the worst.

    The tail is the 99th percentile, or with low_tail the 1st, for a figure whose low values are
    the bad ones. The first die of the worst value is given."""
    try:
        numbers = np.array([finite(value, what) for value in values], dtype=float)
    except TypeError:
        raise MeasurementError(f"{what}: not a list of numbers") from None
    if len(numbers) < min_count:
        raise MeasurementError(f"{what}: {len(numbers)} dies, fewer than {min_count}")
    worst = int(np.argmin(numbers) if low_tail else np.argmax(numbers))
    return {"median": float(np.median(numbers)), "tail": float(np.percentile(numbers, 1 if low_tail else 99)),
            "worst": float(numbers[worst]), "worst_die": worst}


def agreement_lsb(model_codes, transistor_codes):
    """Largest |model code - transistor code| over inputs given in the same order."""
    model = codes_array(model_codes, "model code")
    transistor = codes_array(transistor_codes, "transistor code")
    if len(model) != len(transistor):
        raise MeasurementError(f"{len(model)} model codes against {len(transistor)} transistor codes")
    return int(np.max(np.abs(model - transistor)))


def residual_figures(residuals_lsb):
    """Worst and 99th-percentile |bridge error| after the trim over many dies, its mean, |mean| and sigma."""
    try:
        values = np.array([finite(value, "residual") for value in residuals_lsb], dtype=float)
    except TypeError:
        raise MeasurementError("residuals: not a list of numbers") from None
    if len(values) < MIN_DIES:
        raise MeasurementError(f"{len(values)} dies, fewer than {MIN_DIES}")
    magnitude = np.abs(values)
    return {"trim_residual_worst_lsb": float(np.max(magnitude)),
            "trim_residual_p99_lsb": float(np.percentile(magnitude, 99)),
            "trim_residual_mean_lsb": float(np.mean(values)),
            "trim_residual_mean_abs_lsb": float(abs(np.mean(values))),
            "trim_residual_sigma_lsb": float(np.std(values, ddof=1))}


def sigma(values, what):
    """Sample standard deviation of at least two finite values."""
    numbers = [finite(value, what) for value in values]
    if len(numbers) < 2:
        raise MeasurementError(f"{what}: a sigma needs two values or more")
    return float(np.std(numbers, ddof=1))
