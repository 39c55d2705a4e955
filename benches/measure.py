"""Static and dynamic figures of a converter: DNL, INL and missing codes from transition levels,
SNDR from a coherent code record."""
import math

import numpy as np


class MeasureError(Exception):
    pass


def linearity(levels, missing_below_lsb=0.01):
    """DNL and INL in LSB from the transition levels of codes 1 to N-1 (volts, ascending).

    The LSB is the mean width of the inner codes, (T[N-1] - T[1]) / (N - 2), so INL is taken
    against the line through the end transitions. Codes 1 to N-2 have a width; a code narrower than
    missing_below_lsb is missing. Returns a dict: dnl and inl (lists, code k at index k-1 for DNL,
    transition k for INL), lsb, missing (codes), and the worst DNL and INL with their codes."""
    values = np.asarray(levels, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise MeasureError('need the transition levels of at least three codes, got %d' % values.size)
    if not np.all(np.isfinite(values)):
        raise MeasureError('a transition level is not a number')
    widths = np.diff(values)
    if np.any(widths < 0):
        code = int(np.argmin(widths)) + 1
        raise MeasureError('transition levels fall at code %d: the record is not a sorted transfer' % code)
    lsb = (values[-1] - values[0]) / len(widths)
    if not lsb > 0:
        raise MeasureError('the transition levels span no range')

    dnl = widths / lsb - 1
    inl = (values - values[0]) / lsb - np.arange(len(values))
    missing = [int(index) + 1 for index in np.flatnonzero(widths < missing_below_lsb * lsb)]
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return {'dnl': dnl.tolist(), 'inl': inl.tolist(), 'lsb': lsb, 'missing': missing,
            'dnl_max': float(dnl[worst_dnl]), 'dnl_code': worst_dnl + 1,
            'inl_max': float(inl[worst_inl]), 'inl_code': worst_inl + 1}


def sndr(codes, cycles, full_code=1023):
    """SNDR in dB of a coherent record: the signal is bin cycles, and every other bin up to half the
    record length except DC is noise and distortion. No window, so the record must hold exactly
    cycles periods, with cycles and the length coprime."""
    values = np.asarray(codes)
    if values.ndim != 1 or len(values) < 16:
        raise MeasureError('need a record of at least 16 codes, got %d' % values.size)
    if not np.issubdtype(values.dtype, np.integer):
        raise MeasureError('codes must be integers')
    if values.min() < 0 or values.max() > full_code:
        raise MeasureError('a code lies outside 0 to %d' % full_code)
    length = len(values)
    if not (isinstance(cycles, int) and 0 < cycles < length // 2):
        raise MeasureError('the signal bin %r lies outside 1 to %d' % (cycles, length // 2 - 1))
    if math.gcd(cycles, length) != 1:
        raise MeasureError('%d cycles in %d samples repeat the same codes' % (cycles, length))

    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if not signal > 0:
        raise MeasureError('the record holds no signal at bin %d' % cycles)
    if not rest > 0:
        raise MeasureError('the record holds no noise, which a quantised record cannot')
    return 10 * math.log10(signal / rest)


def read_levels(path, count=1023):
    """Transition levels from a file of 'code level' lines for codes 1 to count."""
    levels = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                code, level = int(fields[0]), float(fields[1])
            except (IndexError, ValueError):
                raise MeasureError('%s, line %d: not a code and a level: %r' % (path, number, line))
            if len(fields) != 2 or code != number:
                raise MeasureError('%s, line %d: expected code %d, read %r' % (path, number, number, line))
            levels.append(level)
    if len(levels) != count:
        raise MeasureError('%s holds %d levels, not %d' % (path, len(levels), count))
    return levels


def read_codes(path):
    """A code record, one integer a line; lines starting with # are notes."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if line.startswith('#'):
                continue
            try:
                codes.append(int(line))
            except ValueError:
                raise MeasureError('%s, line %d: not a code: %r' % (path, number, line))
    if not codes:
        raise MeasureError('%s holds no code' % path)
    return codes
