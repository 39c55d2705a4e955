import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, sndr
from model import SimulationError, ceiling_divider, child_cpu, corner_supplies, measure_parameters, print_parameters, sine_codes
from spicerun import bench_setup

SAMPLES = 1024
CYCLES = 47
LEVEL_DBFS = -0.5


def main():
    arguments, folder, header, netlist = bench_setup('spectrum', 'sndr of the real-number model')
    seed = int(os.environ.get('SIGNOFF_SEED') or 1)

    try:
        parameters, values = measure_parameters(folder, header, netlist, options=arguments.option,
                                                ceiling_divider=ceiling_divider(arguments))
        parameters_cpu = print_parameters(values)

        vref = corner_supplies()['vref']
        amplitude = vref / 2 * 10 ** (LEVEL_DBFS / 20)
        codes, trim = sine_codes(folder, parameters, SAMPLES, CYCLES, amplitude, vref / 2, noise=True, seed=seed)
        result = sndr(codes, CYCLES)
    except (SimulationError, MeasureError) as error:
        print('spectrum: %s' % error)
        return 1

    with open(os.path.join(folder, 'spectrum_codes.txt'), 'w') as handle:
        handle.write('# %d cycles in %d samples at 62.5 kS/s, %.1f dBFS\n' % (CYCLES, SAMPLES, LEVEL_DBFS))
        handle.write(''.join('%d\n' % code for code in codes))

    print('SNDR from the real-number model with this run\'s measured parameters; comparator noise from '
          'a .noise estimate and kT/C on the top plate, seed %d' % seed)
    print('trim_code = %d' % trim)
    print('signal_hz = %.6g' % (62.5e3 * CYCLES / SAMPLES))
    print('enob_bits = %.3f' % ((result - 1.76) / 6.02))
    print('sndr_db = %.3f' % result)
    print('cpu_model_s = %.1f' % (child_cpu() - parameters_cpu))
    return 0


if __name__ == '__main__':
    sys.exit(main())
