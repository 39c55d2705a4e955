import math

BITS = 10
FULL_CODE = 2 ** BITS - 1
CODE_STEP_MV = 0.01
CODE_ZERO_MV = 5.12
LEVEL_TOLERANCE_MV = 1e-3


class MeasureError(Exception):
    pass


def search_trip(levels_mv, bits, code, step_mv=CODE_STEP_MV, zero_mv=CODE_ZERO_MV):
    """Trip of one conversion whose code sets a level of step_mv * code - zero_mv, and whether it lies
    inside the code range.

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
        check_level(level, step_mv * trial - zero_mv, 'decision %d of the search' % index)
        if not bit:
            result = trial
    if result != code:
        raise MeasureError('the decisions give code %d, the controller put out %d' % (result, code))
    return step_mv * (code + 0.5) - zero_mv, 0 < code < FULL_CODE


def check_level(level_mv, expected_mv, what):
    if math.isnan(level_mv) or abs(level_mv - expected_mv) > LEVEL_TOLERANCE_MV:
        raise MeasureError('%s was taken at %.4f mV, not at %.4f mV' % (what, level_mv, expected_mv))


def noise_gain(high_mv, low_mv, flip_high_mv, flip_low_mv):
    """Share of the injected noise that a decision sees, from the noise that flips it at two inputs.

    A decision gives 1 when input + gain * noise lies above the trip, so the flipping noise at
    the two inputs lies (high - low) / gain apart, whatever the trip.
    """
    if high_mv <= low_mv:
        raise MeasureError('the high input %.4f mV is not above the low input %.4f mV' % (high_mv, low_mv))
    if any(math.isnan(value) for value in (flip_high_mv, flip_low_mv)):
        raise MeasureError('a flipping noise is missing')
    if flip_low_mv <= flip_high_mv:
        raise MeasureError('the noise that flips the low input (%.4f mV) is not above the one at the high input'
                           ' (%.4f mV)' % (flip_low_mv, flip_high_mv))
    return (high_mv - low_mv) / (flip_low_mv - flip_high_mv)


def noise_transconductance(input_uv, output_na):
    """Siemens that turn an input-referred noise draw into the first stage's differential drain
    current, from the .noise run's weighted input and output noise."""
    for value, unit in ((input_uv, 'uV'), (output_na, 'nA')):
        if not isinstance(value, float) or math.isnan(value) or not value > 0:
            raise MeasureError('the .noise run gave %r %s rms' % (value, unit))
    return output_na * 1e-9 / (input_uv * 1e-6)


def shift_response(offset_mv, shifted_mv):
    if math.isnan(offset_mv) or math.isnan(shifted_mv):
        raise MeasureError('an offset is missing')
    return shifted_mv - offset_mv
