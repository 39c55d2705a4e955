import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, linearity
from model import SimulationError, ceiling_divider, child_cpu, measure_parameters, print_parameters, transition_levels
from spicerun import bench_setup

DNL_LIMIT = 0.6
RESOLUTION_LSB = 0.004


def weights_part():
    """The array's ac analysis, or the whole core's transient under signoff sim --at core_weights=1,
    which compares the two."""
    text = os.environ.get('SIGNOFF_CORE_WEIGHTS') or '0'
    try:
        flag = float(text)
    except ValueError:
        flag = None
    if flag not in (0, 1):
        raise SimulationError('core_weights reads %r, not 0 or 1' % text)
    return 'weights' if flag else 'array'


def main():
    arguments, folder, header, netlist = bench_setup('linearity', 'dnl and inl of the real-number model')

    # with noise off, the comparator's offset and trim move every transition alike, and the top
    # plate's parasitics outside the array scale every weight alike, so the linearity needs the
    # array's weights alone
    try:
        parameters, values = measure_parameters(folder, header, netlist, parts=(weights_part(),),
                                                options=arguments.option,
                                                ceiling_divider=ceiling_divider(arguments))
        parameters_cpu = print_parameters(values)

        levels, trim = transition_levels(folder, parameters, RESOLUTION_LSB)
        result = linearity(levels)
    except (SimulationError, MeasureError) as error:
        print('linearity: %s' % error)
        return 1

    with open(os.path.join(folder, 'transition_levels.txt'), 'w') as handle:
        handle.write(''.join('%d %.9e\n' % (code, level) for code, level in enumerate(levels, start=1)))

    worst = abs(result['dnl_max'])
    print('figures from the real-number model with this run\'s measured weights, noise off, '
          'levels searched to %.3f LSB' % RESOLUTION_LSB)
    print('trim_code = %d' % trim)
    print('lsb_uv = %.6g' % (1e6 * result['lsb']))
    print('dnl_worst_code = %d' % result['dnl_code'])
    print('dnl_worst_lsb = %.4f' % result['dnl_max'])
    print('inl_worst_code = %d' % result['inl_code'])
    print('inl_max_lsb = %.4f' % abs(result['inl_max']))
    print('missing_codes = %d' % len(result['missing']))
    print('dnl_max_lsb = %.4f' % worst)
    print('dnl_ok = %d' % (1 if worst <= DNL_LIMIT and not result['missing'] else 0))
    print('cpu_model_s = %.1f' % (child_cpu() - parameters_cpu))
    return 0


if __name__ == '__main__':
    sys.exit(main())
