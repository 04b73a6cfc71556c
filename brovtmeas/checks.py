import math
import re

import numpy as np

from brovtmeas import MeasureError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def number(text, name):
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{name}: {text!r} is not a number")
    return float(text)


def scalar(value, name):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return result


def series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a numeric series") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or inf")
    return array


def pair(first, second, first_name, second_name, least):
    if len(first) != len(second):
        raise MeasureError(
            f"{first_name} has {len(first)} points but {second_name} has {len(second)}"
        )
    if len(first) < least:
        raise MeasureError(f"{len(first)} points given, at least {least} needed")


def increasing(array, name):
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({array[index]:g} then {array[index + 1]:g})"
        )


def trim_code(value, name="code"):
    if isinstance(value, bool):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    try:
        result = int(value)
    except (TypeError, ValueError, OverflowError):
        raise MeasureError(f"{name} must be an integer, got {value!r}") from None
    if result != value:
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    return result


def code_list(codes):
    result = sorted({trim_code(value, "codes entry") for value in codes})
    if not result:
        raise MeasureError("no trim codes to choose from")
    return result
