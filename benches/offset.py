import argparse
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frames import MeasureError as WaveError, level_at, logic_at, read_columns
from offset_measure import MeasureError, decision_spread, shift_response, staircase_offset
from spicerun import ROOT, SimulationError, compose, need, simulate

NOISE_DECK = os.path.join(ROOT, 'benches', 'noise.sp')
OFFSET_DECK = os.path.join(ROOT, 'benches', 'offset.sp')
STEP_CEILING = 50e-9

# controller timing: clock edges at 0.5 us + k us, release at 2.2 us, the search's last
# decision evaluated from 41.0 to 41.5 us, the first frame from 42.5 us
CLOCK = 1e-6
FRAME_START = 42.5e-6
FRAME = 16 * CLOCK
DECISION_CYCLES = range(5, 15)
SEARCH_END = 41.6e-6
LEVEL_DELAY = 0.1e-6
NOISE_READ = 0.75e-6
DECISION_READ = 0.95e-6
EDGE = 1e-9

STAIRCASE = [1.45 - 0.1 * k for k in range(30)]
SHIFT_MV = 0.5
SPREAD_FRAMES = 8
SPREAD_SWING = 0.75

WAVES = ['vddd', 'out', 'noise', 'noise_gate', 'trim5', 'trim4', 'trim3', 'trim2', 'trim1', 'trim0',
         'cal', 'topsw', 'clkc', 'vx', 'inp', 'inn', 'vcm', 'dip', 'din', 'latchp', 'latchn']
TRIM = ['trim5', 'trim4', 'trim3', 'trim2', 'trim1', 'trim0']


def frame_plan(levels, noise=False, top_shift_mv=0.0):
    """Frames of ten decisions each; levels are inp - inn in mV, one a decision."""
    if len(levels) % len(DECISION_CYCLES):
        raise MeasureError('%d levels do not fill whole frames' % len(levels))
    count = len(DECISION_CYCLES)
    return [{'levels': levels[k:k + count], 'noise': noise, 'top_shift_mv': top_shift_mv}
            for k in range(0, len(levels), count)]


def decision_times(frames):
    times = []
    for index in range(len(frames)):
        for cycle in DECISION_CYCLES:
            times.append(FRAME_START + index * FRAME + cycle * CLOCK)
    return times


def stop_time(frames):
    return FRAME_START + len(frames) * FRAME - 0.5 * CLOCK


def pwl(name, node, initial, changes):
    """A voltage source about vcm that steps at the given times, with 1 ns edges."""
    points = [(0.0, initial)]
    for when, value in changes:
        points.append((when, points[-1][1]))
        points.append((when + EDGE, value))
    body = ' '.join('%.10g {vcm%+.6e}' % (when, value) for when, value in points)
    return '%s %s 0 pwl(%s)' % (name, node, body)


def stimulus(frames):
    inn, top, gate = [], [], []
    for index, frame in enumerate(frames):
        start = FRAME_START + index * FRAME
        top.append((start + LEVEL_DELAY, frame['top_shift_mv'] * 1e-3))
        gate.append((start + LEVEL_DELAY, 1.0 if frame['noise'] else 0.0))
        for cycle, level in zip(DECISION_CYCLES, frame['levels']):
            inn.append((start + cycle * CLOCK + LEVEL_DELAY, -level * 1e-3))
    gate_lines = ['vnoise_gate noise_gate 0 pwl(0 1 %.10g 1 %.10g 0 %s)'
                  % (SEARCH_END, SEARCH_END + EDGE,
                     ' '.join('%.10g %g %.10g %g' % (when, previous, when + EDGE, value)
                              for (when, value), previous in zip(gate, [0.0] + [v for _, v in gate[:-1]])))]
    return [pwl('vcm', 'vcm_src', 0.0, top), pwl('vinn', 'inn_src', 0.0, inn)] + gate_lines


def read_decisions(folder, frames):
    path = os.path.join(folder, 'offset_waves')
    time, columns = read_columns(path, WAVES)
    supply = columns['vddd']
    if logic_at(time, columns['cal'], supply, FRAME_START):
        raise MeasureError('the trim search had not ended when the first frame began')
    bits, draws = [], []
    for when in decision_times(frames):
        bits.append(1 if logic_at(time, columns['out'], supply, when + DECISION_READ) else 0)
        draws.append(1e3 * level_at(time, columns['noise'], when + NOISE_READ))
    code = 0
    for name in TRIM:
        code = 2 * code + int(logic_at(time, columns[name], supply, time[-1]))
    return bits, draws, code


def run_frames(name, frames, params, options, header, netlist, folder):
    deck_params = dict(params)
    deck_params['stop_time'] = '%.10g' % stop_time(frames)
    text = compose(OFFSET_DECK, deck_params, header, netlist, stimulus(frames) + options)
    simulate(text, name, folder)
    return read_decisions(folder, frames)


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    parser = argparse.ArgumentParser(description='offset after power-up calibration')
    parser.add_argument('--option', action='append', default=[],
                        help='an .option line after the decks\' own, for convergence checks')
    parser.add_argument('--ceiling-divider', type=float, default=1.0,
                        help='divides the step ceiling, for convergence checks')
    arguments = parser.parse_args()

    try:
        folder = os.environ['SIGNOFF_DIR']
        header = os.environ['SIGNOFF_HEADER']
        netlist = os.environ['SIGNOFF_NETLIST']
    except KeyError as missing:
        print('offset: %s is not set' % missing)
        return 1
    nominal = not os.environ.get('SIGNOFF_SEED')
    options = ['.option %s' % text for text in arguments.option]
    ceiling = STEP_CEILING / arguments.ceiling_divider

    try:
        # calibration noise of this corner and sample
        start = child_cpu()
        noise = simulate(compose(NOISE_DECK, {}, header, netlist, options), 'noise', folder)
        noise_uv, = need(noise, ['input_uv_rms'], 'noise')
        if not noise_uv > 0:
            raise SimulationError('the .noise run gave %g uV rms' % noise_uv)
        print('calibration noise: %.1f uV rms a decision, a .noise estimate of the first stage at mid-evaluation'
              % noise_uv)
        print('noise_estimate_uv_rms = %.4g' % noise_uv)
        print('cpu_noise_s = %.1f' % (child_cpu() - start))

        # calibration, then the staircase
        start = child_cpu()
        params = {'noise_uv': '%.6g' % noise_uv, 'step_ceiling': '%.6g' % ceiling}
        frames = frame_plan(STAIRCASE)
        bits, _, code = run_frames('offset', frames, params, options, header, netlist, folder)
        offset, ones, flips = staircase_offset(STAIRCASE, bits)
        passed = abs(offset) <= 1.2 and 0 < ones < len(STAIRCASE)
        print('trim_code = %d' % code)
        print('output_flips = %d' % flips)
        print('calibrated_mv = %.4g' % round(offset, 6))
        print('calibrated_ok = %d' % passed)
        print('cpu_offset_s = %.1f' % (child_cpu() - start))
        if not nominal:
            return 0

        # the checks run once a corner: the same calibration, then two fixed inputs about the trip
        # with noise on, then one frame of the staircase about the trip with the top plate sampled low
        start = child_cpu()
        swing = SPREAD_SWING * noise_uv * 1e-3
        spread_levels = [offset + swing if k % 2 == 0 else offset - swing
                         for k in range(SPREAD_FRAMES * len(DECISION_CYCLES))]
        shifted_levels = [offset + SHIFT_MV + 0.45 - 0.1 * k for k in range(len(DECISION_CYCLES))]
        frames = frame_plan(spread_levels, noise=True) + frame_plan(shifted_levels, top_shift_mv=-SHIFT_MV)
        bits, draws, check_code = run_frames('checks', frames, params, options, header, netlist, folder)

        count = len(spread_levels)
        gain, wrong = decision_spread(offset + swing, offset - swing, draws[0:count:2], bits[0:count:2],
                                      draws[1:count:2], bits[1:count:2])
        shifted, _, _ = staircase_offset(shifted_levels, bits[count:])
        print('decision_spread_uv = %.4g' % (gain * noise_uv))
        print('decision_spread_ratio = %.4g' % gain)
        print('decision_spread_disagreeing = %d' % wrong)
        print('shifted_mv = %.4g' % round(shifted, 6))
        print('shift_response_mv = %.4g' % round(shift_response(offset, shifted, code, check_code), 6))
        print('cpu_checks_s = %.1f' % (child_cpu() - start))
    except (SimulationError, MeasureError, WaveError) as error:
        print('offset: %s' % error)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
