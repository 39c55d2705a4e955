import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import ROOT, SimulationError, bench_setup, compose, simulate

TRIM_DECK = os.path.join(ROOT, 'benches', 'trim.sp')
STEP_CEILING = 1e-9
CORNER_FIGURES = ['trip_0_mv', 'range_negative_mv', 'trip_63_mv', 'range_positive_mv', 'step_mv',
                  'uncalibrated_mv', 'cal_shift_mv', 'cal_shift_steps']
SAMPLE_FIGURES = ['uncalibrated_mv']


def main():
    arguments, folder, header, netlist = bench_setup('trim', 'trim bank trip points by bisection')

    # a mismatch run reads only the untrimmed trip, which offset_uncalibrated judges
    nominal = not os.environ.get('SIGNOFF_SEED')
    params = {'all_searches': 1 if nominal else 0,
              'step_ceiling': '%.6g' % (STEP_CEILING / arguments.ceiling_divider)}
    options = ['.option %s' % text for text in arguments.option]
    try:
        values = simulate(compose(TRIM_DECK, params, header, netlist, options), 'trim', folder)
    except SimulationError as error:
        print('trim: %s' % error)
        return 1

    status = 0
    for name in CORNER_FIGURES if nominal else SAMPLE_FIGURES:
        value = values.get(name)
        if isinstance(value, float):
            print('%s = %.6g' % (name, value))
        else:
            print('%s = failed' % name)
            status = 1
    print('cpu_trim_s = %.1f' % resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    return status


if __name__ == '__main__':
    sys.exit(main())
