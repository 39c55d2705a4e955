import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frames import BITS, LSB, MeasureError, codes, crossings, level_at, logic_at, read_columns

TRIM = ['trim%d' % bit for bit in range(5, -1, -1)]
NAMES = ['vdda', 'vddd', 'clk', 'dvalid'] + BITS + ['cal_done', 'topsw', 'rst_n', 'vx', 'vcm', 'vin'] + TRIM

# top plate against vcm this long before the switch opens, past the edge's feedthrough
BEFORE_OPENING = 5e-9


def startup_figures(time, columns):
    supply = columns['vddd']
    releases = crossings(time, columns['rst_n'] - 0.5 * columns['vdda'], 0.0, rising=True)
    if len(releases) == 0:
        raise MeasureError('the power-on reset never released')

    # below about 0.2 V rst_n and half the supply are both near zero and may cross on noise;
    # the release that counts is the last one before the first valid code
    found = [(edge, code) for edge, code in codes(time, columns, BITS, supply) if edge > releases[0]]
    if not found:
        raise MeasureError('no valid code after the reset released at %.3f us' % (releases[0] * 1e6))
    valid_edge, code = found[0]
    release = releases[releases < valid_edge][-1]

    clock_edges = crossings(time, columns['clk'], 0.5 * np.max(supply), rising=True)
    clocks = int(np.count_nonzero((clock_edges > release) & (clock_edges <= valid_edge)))

    openings = [edge for edge in crossings(time, columns['topsw'], 0.5 * np.max(supply), rising=False)
                if edge > release]
    if not openings:
        raise MeasureError('the top-plate switch never opened after release')
    before = openings[0] - BEFORE_OPENING
    settled = level_at(time, columns['vx'], before) - level_at(time, columns['vcm'], before)

    trim = 0
    for name in TRIM:
        trim = 2 * trim + int(logic_at(time, columns[name], supply, valid_edge))

    return {
        'release_v': level_at(time, columns['vdda'], release),
        'first_code_clocks': clocks,
        'first_code': code,
        'first_code_error_lsb': code - level_at(time, columns['vin'], valid_edge) / LSB,
        'vx_minus_vcm_mv': 1e3 * settled,
        'trim_code': trim,
    }


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    try:
        time, columns = read_columns(os.path.join(folder, 'startup.txt'), NAMES)
        figures = startup_figures(time, columns)
    except MeasureError as error:
        print('startup: %s' % error)
        return 1
    for name, value in figures.items():
        print('%s = %g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main())
