import numpy as np

CLOCK_PERIOD = 1e-6
LSB = 0.8 / 1024
SAMPLE_TO_VALID_CLOCKS = 11
READ_DELAY = 200e-9
BITS = ['dout%d' % bit for bit in range(9, -1, -1)]


class MeasureError(Exception):
    pass


# wrdata writes a time column before every vector
def read_columns(path, names):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError('cannot read %s: %s' % (path, error))
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError('%s has %d columns, expected %d for %s'
                           % (path, data.shape[1], 2 * len(names), ' '.join(names)))
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError('%s: time runs backwards' % path)
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError('no sample at %.3f us' % (when * 1e6))
    return float(np.interp(when, time, values))


def logic_at(time, values, supply, when):
    return level_at(time, values, when) > 0.5 * level_at(time, supply, when)


def codes(time, columns, bits, supply):
    """(valid edge, code) for every rising edge of dvalid; bits lists the code MSB first."""
    result = []
    for edge in crossings(time, columns['dvalid'], 0.5 * np.max(supply), rising=True):
        when = edge + READ_DELAY
        if when > time[-1]:
            break
        code = 0
        for name in bits:
            code = 2 * code + int(logic_at(time, columns[name], supply, when))
        result.append((edge, code))
    return result


def sampling_edge(valid_edge, topsw_falls):
    """The top-plate switch opening that the code taken at valid_edge belongs to."""
    expected = valid_edge - SAMPLE_TO_VALID_CLOCKS * CLOCK_PERIOD
    near = [edge for edge in topsw_falls if abs(edge - expected) < 0.25 * CLOCK_PERIOD]
    if len(near) != 1:
        raise MeasureError('code at %.3f us has %d sampling edges near %.3f us'
                           % (valid_edge * 1e6, len(near), expected * 1e6))
    return near[0]
