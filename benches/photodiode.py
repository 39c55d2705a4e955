import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frames import BITS, MeasureError, codes, crossings, level_at, logic_at, read_columns, sampling_edge

SELECTS = ['select2', 'select1', 'select0']
NAMES = ['vddd', 'dvalid'] + BITS + ['topsw'] + SELECTS + ['pixel_1na', 'pixel_2na', 'integrate']

# column pixels by select counter, with the code that each must give; the column holds on bright
# until the integration has ended, and the first bright frame is the one read after the step
PIXELS = {0: ('dark', 0), 1: ('bright', 1023), 2: ('1na', 256), 3: ('2na', 512)}


def selected(time, columns, when):
    value = 0
    for name in SELECTS:
        value = 2 * value + int(logic_at(time, columns[name], columns['vddd'], when))
    return value


def photodiode_figures(time, columns):
    supply = columns['vddd']
    integration_end = crossings(time, columns['integrate'], 0.5, rising=False)
    if len(integration_end) != 1:
        raise MeasureError('the photocurrent pulse has %d ends' % len(integration_end))
    topsw_falls = crossings(time, columns['topsw'], 0.5 * max(supply), rising=False)

    frames = {}
    for valid_edge, code in codes(time, columns, BITS, supply):
        sample = sampling_edge(valid_edge, topsw_falls)
        frames.setdefault(selected(time, columns, sample), (sample, code))

    figures = {}
    for select, (name, ideal) in PIXELS.items():
        if select not in frames:
            raise MeasureError('no code for the %s pixel' % name)
        sample, code = frames[select]
        if name in ('1na', '2na'):
            if sample < integration_end[0]:
                raise MeasureError('the %s pixel was sampled at %.3f us, before its integration ended at %.3f us'
                                   % (name, sample * 1e6, integration_end[0] * 1e6))
            figures['pixel_%s_v' % name] = level_at(time, columns['pixel_' + name], sample)
        figures['code_%s' % name] = code
        figures['error_%s_lsb' % name] = code - ideal
    return figures


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    try:
        time, columns = read_columns(os.path.join(folder, 'photodiode.txt'), NAMES)
        figures = photodiode_figures(time, columns)
    except MeasureError as error:
        print('photodiode: %s' % error)
        return 1
    for name, value in figures.items():
        print('%s = %g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main())
