import math


class MeasureError(Exception):
    pass


def staircase_offset(levels_mv, bits):
    """Trip of a falling staircase of equal steps (inp - inn), taken between the last 1 and the first 0.

    A staircase that never flips gets its end, half a step outside, so that it fails any limit inside it.
    """
    if len(levels_mv) != len(bits) or len(levels_mv) < 2:
        raise MeasureError('%d levels for %d decisions' % (len(levels_mv), len(bits)))
    step = levels_mv[0] - levels_mv[1]
    if step <= 0 or any(abs((levels_mv[k] - levels_mv[k + 1]) - step) > 1e-9 for k in range(len(levels_mv) - 1)):
        raise MeasureError('the staircase does not fall in equal steps')
    ones = sum(1 for bit in bits if bit)
    flips = sum(1 for k in range(1, len(bits)) if bits[k] != bits[k - 1])
    offset = levels_mv[0] + step / 2 - step * ones
    return offset, ones, flips


def threshold(draws, bits):
    """Noise value above which the decisions at one input gave 1, and how many decisions disagree with it."""
    if len(draws) != len(bits) or not draws:
        raise MeasureError('%d noise draws for %d decisions' % (len(draws), len(bits)))
    if all(bits) or not any(bits):
        raise MeasureError('all %d decisions at one input were %d, so the noise moved none' % (len(bits), bits[0]))
    pairs = sorted(zip(draws, bits))
    values = [value for value, _ in pairs]

    # errors for a threshold below every draw, then one draw at a time
    errors = sum(1 for _, bit in pairs if not bit)
    best, places = errors, [0]
    for index, (_, bit) in enumerate(pairs):
        errors += 1 if bit else -1
        if errors < best:
            best, places = errors, [index + 1]
        elif errors == best:
            places.append(index + 1)

    centres = []
    for place in places:
        if place == 0 or place == len(values):
            continue
        centres.append((values[place - 1] + values[place]) / 2)
    if not centres:
        raise MeasureError('no threshold lies inside the noise draws')
    centres.sort()
    return centres[len(centres) // 2], best


def decision_spread(high_mv, low_mv, draws_high, bits_high, draws_low, bits_low):
    """Share of the injected noise that the decisions see, from two fixed inputs.

    A decision gives 1 when input + gain * draw lies above the trip, so each input has a threshold on
    the draws, and the two thresholds lie (high - low) / gain apart.
    """
    if high_mv <= low_mv:
        raise MeasureError('the high input %.4f mV is not above the low input %.4f mV' % (high_mv, low_mv))
    theta_high, wrong_high = threshold(draws_high, bits_high)
    theta_low, wrong_low = threshold(draws_low, bits_low)
    if theta_low <= theta_high:
        raise MeasureError('the threshold at the low input (%.4g) is not above the one at the high input (%.4g)'
                           % (theta_low, theta_high))
    gain = (high_mv - low_mv) / (theta_low - theta_high)
    return gain, wrong_high + wrong_low


def shift_response(offset_mv, shifted_mv, trim_code, shifted_trim_code):
    if trim_code != shifted_trim_code:
        raise MeasureError('the shifted run calibrated to code %d, the reference run to %d'
                           % (shifted_trim_code, trim_code))
    if math.isnan(offset_mv) or math.isnan(shifted_mv):
        raise MeasureError('an offset is missing')
    return shifted_mv - offset_mv
