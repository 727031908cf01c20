"""Checks on the model's inputs: a missing, empty or garbled input raises ModelError.

A figure that cannot be computed is never returned as a number (specification, "The check":
a check that can't run fails)."""
import numpy as np


class ModelError(ValueError):
    """An input that the model cannot use: missing, empty, garbled, out of range."""


def finite_array(values, name, least=1, ndim=1):
    """values as a float array of `ndim` dimensions with at least `least` entries, all finite."""
    try:
        a = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{name}: not numbers ({exc})") from exc
    if a.ndim != ndim:
        raise ModelError(f"{name}: {ndim}-dimensional values needed, not shape {a.shape}")
    if a.size < least:
        raise ModelError(f"{name}: {a.size} values, at least {least} needed")
    if not np.all(np.isfinite(a)):
        raise ModelError(f"{name}: NaN or inf among the values")
    return a


def same_length(name, *arrays):
    """Raise unless every array has the same length."""
    sizes = {len(a) for a in arrays}
    if len(sizes) != 1:
        raise ModelError(f"{name}: the arrays have unequal lengths {sorted(sizes)}")


def whole_numbers(values, name, lo, hi):
    """values as an int array, each a whole number in lo..hi."""
    a = finite_array(values, name)
    if np.any(a != np.round(a)):
        raise ModelError(f"{name}: not whole numbers")
    if np.any(a < lo) or np.any(a > hi):
        raise ModelError(f"{name}: values outside {lo}..{hi} ({a.min():g}..{a.max():g})")
    return a.astype(int)


def positive(value, name):
    """value as a float, finite and > 0."""
    try:
        v = float(value)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{name}: not a number ({value!r})") from exc
    if not (np.isfinite(v) and v > 0):
        raise ModelError(f"{name}: {value!r} must be a positive number")
    return v
