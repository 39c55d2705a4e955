"""Bit weights and DNL of linearity runs from the whole core against runs from the array alone."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import BITS, WEIGHTS
from spicerun import SimulationError, figures


def run_key(header_line):
    """(corner, sample) from a run header's first line, such as '* tt core_weights=1.0 sample 3'."""
    words = header_line.split()
    if len(words) < 4 or words[0] != '*' or words[-2] != 'sample' or not words[-1].isdigit():
        raise SimulationError('not a run header: %r' % header_line)
    return words[1], int(words[-1])


def read_run(folder):
    """The key, weights and dnl_max_lsb of one run folder."""
    try:
        with open(os.path.join(folder, 'header.spice')) as handle:
            key = run_key(handle.readline())
        with open(os.path.join(folder, 'model_parameters.txt')) as handle:
            parameters = figures(handle.read())
        with open(os.path.join(folder, 'command.log')) as handle:
            printed = figures(handle.read())
    except OSError as error:
        raise SimulationError('%s: %s' % (folder, error))
    names = WEIGHTS + ['dnl_max_lsb']
    values = [parameters.get(name, printed.get(name)) for name in names]
    missing = [name for name, value in zip(names, values) if not isinstance(value, float)]
    if missing:
        raise SimulationError('%s has no %s' % (folder, ', '.join(missing)))
    return key, values[:BITS], values[BITS]


def read_runs(folder):
    runs = {}
    base = os.path.join(folder, 'spec', 'linearity')
    for name in sorted(os.listdir(base)) if os.path.isdir(base) else []:
        key, weights, dnl = read_run(os.path.join(base, name))
        runs[key] = (weights, dnl)
    if not runs:
        raise SimulationError('%s holds no linearity run' % folder)
    return runs


def weight_differences(core, array):
    """Each bit's weight over the sum of the ten, in LSB of a 1023-LSB range, array minus core, and
    the array's sum over the core's. A common scale of the weights gives no difference."""
    if len(core) != BITS or len(array) != BITS:
        raise SimulationError('%d and %d weights, not %d' % (len(core), len(array), BITS))
    if min(core + array) <= 0:
        raise SimulationError('a weight is not positive')
    core_sum, array_sum = sum(core), sum(array)
    differences = [1023 * (a / array_sum - c / core_sum) for c, a in zip(core, array)]
    return differences, array_sum / core_sum


def largest(differences):
    """The difference of largest magnitude and its bit."""
    bit = max(range(len(differences)), key=lambda index: abs(differences[index]))
    return differences[bit], bit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('core', help='signoff --out folder of linearity runs with --at core_weights=1')
    parser.add_argument('array', help='signoff --out folder of linearity runs from the array')
    arguments = parser.parse_args()
    try:
        core = read_runs(arguments.core)
        array = read_runs(arguments.array)
        keys = sorted(set(core) & set(array))
        if not keys:
            raise SimulationError('no run stands in both folders')
        unmatched = len(set(core) ^ set(array))
        rows = []
        for key in keys:
            differences, scale = weight_differences(core[key][0], array[key][0])
            rows.append((key, scale, differences, core[key][1], array[key][1]))
    except SimulationError as error:
        print('weights_compare: %s' % error)
        return 1

    print('corner sample  array/core  bits 9..0 array minus core (LSB)  worst  dnl core  dnl array  difference')
    for (corner, sample), scale, differences, core_dnl, array_dnl in rows:
        worst, bit = largest(differences)
        print('%-6s %6d  %10.5f  %s  %+.4f (d%d)  %.4f  %.4f  %+.4f' % (
            corner, sample, scale, ' '.join('%+.4f' % value for value in reversed(differences)),
            worst, bit, core_dnl, array_dnl, array_dnl - core_dnl))
    worst_weight = max((abs(largest(row[2])[0]) for row in rows))
    worst_dnl = max(abs(row[4] - row[3]) for row in rows)
    print('runs = %d' % len(rows))
    print('runs_in_one_folder_only = %d' % unmatched)
    print('largest_weight_difference_lsb = %.4f' % worst_weight)
    print('largest_dnl_difference_lsb = %.4f' % worst_dnl)
    return 0


if __name__ == '__main__':
    sys.exit(main())
