"""Parameter run of the analog core and conversions on the real-number model with the controller."""
import os
import re
import resource
import subprocess
import sys

from spicerun import ROOT, SimulationError, bench_setup, compose, need, simulate

ARRAY_DECK = os.path.join(ROOT, 'benches', 'model_array.sp')
CORE_NETLIST = os.path.join(ROOT, 'spice', 'hublume_core.spice')
WEIGHTS_DECK = os.path.join(ROOT, 'benches', 'model_weights.sp')
NOISE_DECK = os.path.join(ROOT, 'benches', 'noise.sp')
TRIM_DECK = os.path.join(ROOT, 'benches', 'model_trim.sp')
SOURCES = [os.path.join(ROOT, 'model', 'convert_tb.sv'), os.path.join(ROOT, 'model', 'hublume_core_model.sv'),
           os.path.join(ROOT, 'rtl', 'hublume_ctrl.sv')]

WEIGHTS_CEILING = 50e-9
TRIM_CEILING = 1e-9
BITS = 10
FULL_CODE = 2 ** BITS - 1
WEIGHTS = ['weight_d%d' % bit for bit in range(BITS)]
PLATES = ['plate_b%d_ff' % plate for plate in range(BITS + 1)]
PARTS = ('array', 'weights', 'noise', 'trim')
CORE_PARTS = ('weights', 'noise', 'trim')


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def ceiling_divider(arguments):
    """The step ceilings' divider, from the command line or from signoff sim --at ceiling_divider=N."""
    return float(os.environ.get('SIGNOFF_CEILING_DIVIDER') or arguments.ceiling_divider)


def measure_parameters(folder, header, netlist, parts=CORE_PARTS, options=(), ceiling_divider=1.0):
    """Simulates the core's netlists and writes the model's parameters to folder/model_parameters.txt,
    one 'name = number' line each. Returns the file's path and the values.

    parts: 'array' (the weights and total weight from an ac analysis of the cdac alone), 'weights'
    (weights, tau and the top plate's capacitance, from a transient of the whole core), 'noise' (the
    comparator's .noise estimate, which needs sg13g2_buf_2 in the bench's cells) and 'trim' (the
    untrimmed offset, trim step and cal shift of a comparator). Parameters left out keep the model's
    ideal values. Raises SimulationError when a run fails or prints no number."""
    unknown = set(parts) - set(PARTS)
    if unknown or not parts:
        raise SimulationError('unknown parts of a parameter run: %s' % ', '.join(sorted(unknown)) if unknown
                              else 'a parameter run needs at least one part')
    if 'array' in parts and 'weights' in parts:
        raise SimulationError('a parameter run takes its weights from the array or from the core, not both')
    extra = ['.option %s' % text for text in options]
    values = {}

    if 'array' in parts:
        with open(CORE_NETLIST) as handle:
            draws = core_draws(handle.read())
        deck = ahead_of_array(compose(ARRAY_DECK, {}, header, netlist, extra), draws)
        values.update(array_weights(simulate(deck, 'model_array', folder)))

    if 'weights' in parts:
        params = {'step_ceiling': '%.6g' % (WEIGHTS_CEILING / ceiling_divider)}
        result = simulate(compose(WEIGHTS_DECK, params, header, netlist, extra), 'model_weights', folder)
        names = WEIGHTS + ['weight_total', 'tau_ns', 'top_capacitance_pf']
        values.update(zip(names, need(result, names, 'model_weights')))
        check_weights(values)
        try:
            values['temperature_c'] = float(os.environ['SIGNOFF_TEMP'])
        except (KeyError, ValueError):
            raise SimulationError('SIGNOFF_TEMP does not give the temperature for kT/C')

    if 'noise' in parts:
        result = simulate(compose(NOISE_DECK, {}, header, netlist, extra), 'model_noise', folder)
        noise, = need(result, ['input_uv_rms'], 'model_noise')
        if not noise > 0:
            raise SimulationError('the .noise run gave %g uV rms' % noise)
        values['noise_uv_rms'] = noise

    if 'trim' in parts:
        params = {'step_ceiling': '%.6g' % (TRIM_CEILING / ceiling_divider)}
        result = simulate(compose(TRIM_DECK, params, header, netlist, extra), 'model_trim', folder)
        offset, step, shift = need(result, ['offset_mv', 'trim_step_mv', 'cal_shift_mv'], 'model_trim')
        if not step > 0:
            raise SimulationError('the trim step reads %g mV' % step)
        values.update(offset_v=offset * 1e-3, trim_step_mv=step, cal_shift_mv=shift)

    path = os.path.join(folder, 'model_parameters.txt')
    with open(path, 'w') as handle:
        for name, value in values.items():
            handle.write('%s = %.9g\n' % (name, value))
    return path, values


def print_parameters(values):
    """Prints what the parameter run measured and its CPU time, which it returns."""
    for name, value in values.items():
        print('%s = %.6g' % (name, value))
    cpu = child_cpu()
    print('cpu_parameters_s = %.1f' % cpu)
    return cpu


def core_draws(text, cell='hublume_core', array='cdac'):
    """The instances that stand ahead of the array in the core's netlist, renamed and with every node
    on ground. ngspice draws each instance's mismatch in netlist order, so a deck that places these
    ahead of its own array gives that array the units that the core's array gets from the same seed."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r'\s*=\s*', '=', line.strip())
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)

    inside = False
    draws = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        keyword = words[0].lower()
        if keyword == '.subckt':
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if not inside:
            continue
        if keyword == '.ends':
            break
        positional = [word for word in words if '=' not in word]
        if not keyword.startswith('x') or len(positional) < 3:
            raise SimulationError('%s: %r stands ahead of the array and is not a subcircuit instance' % (cell, line))
        if positional[-1].lower() == array:
            return draws
        nodes = ['0'] * (len(positional) - 2)
        draws.append(' '.join(['xdraw_' + words[0][1:]] + nodes + [positional[-1]] +
                              [word for word in words if '=' in word]))
    raise SimulationError('%s holds no instance of %s' % (cell, array))


def ahead_of_array(deck, lines, instance='xarray'):
    """The deck with lines inserted ahead of its array's instance line."""
    body = deck.splitlines()
    found = [index for index, line in enumerate(body) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise SimulationError('the array deck has %d lines of %s, not one' % (len(found), instance))
    body[found[0]:found[0]] = lines
    return '\n'.join(body) + '\n'


def array_weights(capacitances):
    """The model's weights from each plate's capacitance to the top plate and the top plate's whole
    capacitance, in one unit. D_k drives plate b(k+1), and b0 is the dummy."""
    plates = need(capacitances, PLATES, 'model_array')
    top, = need(capacitances, ['top_ff'], 'model_array')
    for name, value in zip(PLATES, plates):
        if not value > 0:
            raise SimulationError('%s reads %g' % (name, value))
    if not top > sum(plates):
        raise SimulationError('the top plate\'s %g is not above its plates\' sum of %g' % (top, sum(plates)))
    weights = {'weight_d%d' % bit: plates[bit + 1] / top for bit in range(BITS)}
    weights['weight_total'] = sum(plates) / top
    return weights


def check_weights(values):
    for bit in range(BITS):
        if not values['weight_d%d' % bit] > 0:
            raise SimulationError('weight_d%d reads %g' % (bit, values['weight_d%d' % bit]))


def compile_model(folder):
    """Compiles the testbench, the model and the controller into folder/convert_tb.vvp."""
    target = os.path.join(folder, 'convert_tb.vvp')
    result = subprocess.run(['iverilog', '-g2012', '-Wall', '-s', 'convert_tb', '-o', target] + SOURCES,
                            capture_output=True, text=True)
    with open(os.path.join(folder, 'iverilog.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(target):
        raise SimulationError('iverilog failed on the model, see %s' % os.path.join(folder, 'iverilog.log'))
    return target


def run_model(folder, parameters, mode, arguments, name, noise=False, seed=1, supplies=None):
    """Runs the compiled testbench in one mode and returns the lines that it wrote."""
    program = os.path.join(folder, 'convert_tb.vvp')
    if not os.path.exists(program):
        compile_model(folder)
    output = os.path.join(folder, name + '.txt')
    supplies = supplies or corner_supplies()
    command = ['vvp', '-n', program, '+mode=%s' % mode, '+out=%s' % output, '+params=%s' % parameters,
               '+noise=%d' % (1 if noise else 0), '+seed=%d' % seed,
               '+vref=%.6g' % supplies['vref'], '+vcm=%.6g' % supplies['vcm'], '+vdda=%.6g' % supplies['vdda']]
    command += ['+%s=%s' % item for item in arguments.items()]
    log = os.path.join(folder, name + '.log')
    with open(log, 'w') as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0 or 'FATAL' in text.upper() or not os.path.exists(output):
        raise SimulationError('the model run %s failed, see %s' % (name, log))
    with open(output) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[-1].startswith('trim '):
        raise SimulationError('the model run %s stopped before its end, see %s' % (name, output))
    return lines[:-1], int(lines[-1].split()[1])


def corner_supplies():
    try:
        return {'vref': float(os.environ['SIGNOFF_VREF']), 'vcm': float(os.environ['SIGNOFF_VCM']),
                'vdda': float(os.environ['SIGNOFF_VDD'])}
    except (KeyError, ValueError) as error:
        raise SimulationError('the corner does not give vref, vcm and vdd (%s)' % error)


def convert(folder, parameters, voltages, noise=False, seed=1, name='model_codes'):
    """Codes of a list of dc inputs (volts), one conversion each, by the controller and the model.
    Returns the codes and the trim code that calibration found."""
    if not voltages:
        raise SimulationError('no input to convert')
    inputs = os.path.join(folder, name + '_inputs.txt')
    with open(inputs, 'w') as handle:
        handle.write(''.join('%.9e\n' % value for value in voltages))
    lines, trim = run_model(folder, parameters, 'list', {'inputs': inputs}, name, noise, seed)
    codes = [int(line.split()[1]) for line in lines]
    if len(codes) != len(voltages):
        raise SimulationError('%d codes for %d inputs' % (len(codes), len(voltages)))
    return codes, trim


def transition_levels(folder, parameters, resolution_lsb=0.004, name='model_levels'):
    """Transition levels (volts) of codes 1 to 1023, noise off, each searched by bisection to
    resolution_lsb of an ideal LSB. Returns the levels and the trim code."""
    vref = corner_supplies()['vref']
    lines, trim = run_model(folder, parameters, 'levels',
                            {'resolution': '%.6g' % (resolution_lsb * vref / (FULL_CODE + 1))}, name)
    levels = []
    for expected, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or int(fields[0]) != expected:
            raise SimulationError('%s: line %d reads %r' % (name, expected, line))
        levels.append(float(fields[1]))
    if len(levels) != FULL_CODE:
        raise SimulationError('%s holds %d levels, not %d' % (name, len(levels), FULL_CODE))
    return levels, trim


def sine_codes(folder, parameters, samples, cycles, amplitude, middle, noise=True, seed=1, name='model_sine'):
    """Codes of a coherent sine, cycles periods in samples conversions at 62.5 kS/s."""
    rate = 1e6 / 16
    lines, trim = run_model(folder, parameters, 'sine',
                            {'samples': samples, 'amplitude': '%.9g' % amplitude, 'middle': '%.9g' % middle,
                             'frequency': '%.12g' % (rate * cycles / samples)}, name, noise, seed)
    codes = [int(line) for line in lines]
    if len(codes) != samples:
        raise SimulationError('%s holds %d codes, not %d' % (name, len(codes), samples))
    return codes, trim


def main():
    """The parameter run alone: prints the model's parameters and nothing else, so that its log can
    be the model's +params file."""
    arguments, folder, header, netlist = bench_setup('model', 'parameters of the real-number model')
    try:
        path, values = measure_parameters(folder, header, netlist, options=arguments.option,
                                          ceiling_divider=ceiling_divider(arguments))
    except SimulationError as error:
        sys.stderr.write('model: %s\n' % error)
        return 1
    with open(path) as handle:
        sys.stdout.write(handle.read())
    return 0


if __name__ == '__main__':
    sys.exit(main())
