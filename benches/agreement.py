import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frames import BITS, MeasureError, codes, crossings, logic_at, read_columns, sampling_edge
from model import ceiling_divider, convert, corner_supplies, measure_parameters, print_parameters
from spicerun import ROOT, SimulationError, bench_setup, compose, simulate

AGREEMENT_DECK = os.path.join(ROOT, 'benches', 'agreement.sp')
LEVELS = 8
SELECTS = ['select2', 'select1', 'select0']
NAMES = ['vddd', 'dvalid'] + BITS + ['topsw', 'select3'] + SELECTS + ['vin']


def input_levels(vref):
    return [vref * (level + 0.5) / LEVELS for level in range(LEVELS)]


def transistor_codes(time, columns):
    """Code of each input level, from the first frame that sampled it."""
    supply = columns['vddd']
    topsw_falls = crossings(time, columns['topsw'], 0.5 * max(supply), rising=False)
    result = {}
    for valid_edge, code in codes(time, columns, BITS, supply):
        sample = sampling_edge(valid_edge, topsw_falls)
        level = 0
        for name in SELECTS:
            level = 2 * level + int(logic_at(time, columns[name], supply, sample))
        if logic_at(time, columns['select3'], supply, sample):
            continue
        result.setdefault(level, code)
    missing = [level for level in range(LEVELS) if level not in result]
    if missing:
        raise MeasureError('no code for input level %s' % ', '.join(str(level) for level in missing))
    return [result[level] for level in range(LEVELS)]


def worst_difference(transistor, model):
    """The difference of largest magnitude, model minus transistor, and its level."""
    if len(transistor) != len(model) or not transistor:
        raise MeasureError('%d transistor codes against %d model codes' % (len(transistor), len(model)))
    differences = [m - t for t, m in zip(transistor, model)]
    level = max(range(len(differences)), key=lambda index: abs(differences[index]))
    return differences[level], level


def main():
    arguments, folder, header, netlist = bench_setup('agreement', 'model against transistor codes on eight dc inputs')
    options = ['.option %s' % text for text in arguments.option]
    divider = ceiling_divider(arguments)
    params = {'tmax': '%.6g' % (100e-9 / divider)}
    try:
        levels = input_levels(corner_supplies()['vref'])

        # whole converter on transistors
        simulate(compose(AGREEMENT_DECK, params, header, netlist, options), 'agreement', folder)
        time, columns = read_columns(os.path.join(folder, 'agreement.txt'), NAMES)
        transistor = transistor_codes(time, columns)

        # the model with this corner's parameters, noise off as in the transient, so without the
        # .noise part
        parameters, values = measure_parameters(folder, header, netlist, parts=('weights', 'trim'),
                                                options=arguments.option, ceiling_divider=divider)
        print_parameters(values)
        model, trim = convert(folder, parameters, levels)
        difference, level = worst_difference(transistor, model)
    except (SimulationError, MeasureError) as error:
        print('agreement: %s' % error)
        return 1

    for index, (volts, t_code, m_code) in enumerate(zip(levels, transistor, model)):
        print('input_%d_v = %.6g' % (index, volts))
        print('transistor_code_%d = %d' % (index, t_code))
        print('model_code_%d = %d' % (index, m_code))
    print('model_trim_code = %d' % trim)
    print('worst_level = %d' % level)
    print('max_difference_lsb = %d' % abs(difference))
    print('signed_difference_lsb = %d' % difference)
    print('agreement: model codes from the real-number model with this corner\'s measured parameters, '
          'transistor codes from the whole converter')
    print('cpu_agreement_s = %.1f' % resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    return 0


if __name__ == '__main__':
    sys.exit(main())
