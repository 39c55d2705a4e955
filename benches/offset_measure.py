import math
from statistics import NormalDist


BITS = 10
FULL_CODE = 2 ** BITS - 1
CODE_STEP_MV = 0.01
CODE_ZERO_MV = 5.12
LEVEL_TOLERANCE_MV = 1e-3


class MeasureError(Exception):
    pass


def search_offset(levels_mv, bits, code):
    """Trip of one conversion whose code sets inp - inn, and whether it lies inside the code range.

    The controller keeps a bit while OUT = 0, so the code is the highest whose level lies below the
    trip, and the trip is taken half a code above it. Every decision's level must be the level of its
    trial code, and the decisions must give the code that the controller put out.
    """
    if len(levels_mv) != len(bits) or len(bits) != BITS:
        raise MeasureError('%d levels and %d decisions for a %d-bit search' % (len(levels_mv), len(bits), BITS))
    if not 0 <= code <= FULL_CODE:
        raise MeasureError('code %d is out of range' % code)
    result = 0
    for index, (level, bit) in enumerate(zip(levels_mv, bits)):
        trial = result | (1 << (BITS - 1 - index))
        check_level(level, code_level(trial), 'decision %d of the search' % index)
        if not bit:
            result = trial
    if result != code:
        raise MeasureError('the decisions give code %d, the controller put out %d' % (result, code))
    return code_level(code + 0.5), 0 < code < FULL_CODE


def code_level(code):
    return CODE_STEP_MV * code - CODE_ZERO_MV


def check_level(level_mv, expected_mv, what):
    if math.isnan(level_mv) or abs(level_mv - expected_mv) > LEVEL_TOLERANCE_MV:
        raise MeasureError('%s was taken at %.4f mV, not at %.4f mV' % (what, level_mv, expected_mv))


def stratified_draws(count, sigma, rng):
    """Gaussian draws, one from each of count bands of equal probability, in random order.

    The thresholds of the spread check then fall between draws that lie a known distance apart,
    where independent draws leave gaps up to three times wider.
    """
    if count < 2 or not sigma > 0:
        raise MeasureError('%d draws of %g sigma' % (count, sigma))
    normal = NormalDist(0.0, sigma)
    bands = [(index + min(max(rng.uniform(), 1e-9), 1 - 1e-9)) / count for index in range(count)]
    draws = [normal.inv_cdf(band) for band in bands]
    rng.shuffle(draws)
    return draws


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


def shift_response(offset_mv, shifted_mv):
    if math.isnan(offset_mv) or math.isnan(shifted_mv):
        raise MeasureError('an offset is missing')
    return shifted_mv - offset_mv
