"""Static linearity from the code histogram of an overranged sine."""

import numpy as np

from .wrdata import MeasurementError, read_text


def read_codes(path, bits=8):
    """Output codes, one integer a line."""
    text = read_text(path)
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if not field:
            continue
        if not field.isdigit():
            raise MeasurementError(f"{path}:{number}: {field!r} is not a code")
        codes.append(int(field))
    return check_codes(codes, bits)


def check_codes(codes, bits=8):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("codes are not integers")
    if codes.min() < 0 or codes.max() >= 2 ** bits:
        raise MeasurementError(f"a code lies outside 0 to {2 ** bits - 1}")
    return codes


def counts(codes, bits=8):
    return np.bincount(check_codes(codes, bits), minlength=2 ** bits)


def transition_levels(hits):
    """Transition levels in units of the sine's amplitude about its centre, k = 1 .. 2^bits - 1.

    A sine spends the fraction acos(-x)/pi of its time below x, so the cumulative count up to
    code k-1 places the transition into code k.
    """
    hits = np.asarray(hits)
    total = hits.sum()
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the sine does not reach both end codes, so it is not overranged")
    if hits[0] + hits[-1] >= total:
        raise MeasurementError("the sine hits the end codes only")
    below = np.cumsum(hits)[:-1]
    return -np.cos(np.pi * below / total)


def dnl(hits):
    """DNL of codes 1 .. 2^bits - 2 in LSB, against their mean width under the sine's density."""
    widths = np.diff(transition_levels(hits))
    return widths / widths.mean() - 1


def peak(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = np.asarray(values)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def missing_codes(hits):
    return int(np.count_nonzero(np.asarray(hits) == 0))
