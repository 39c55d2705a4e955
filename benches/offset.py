import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frames import READ_DELAY, MeasureError as WaveError, level_at, logic_at, read_columns
from offset_measure import (CODE_STEP_MV, CODE_ZERO_MV, FULL_CODE, MeasureError, check_level, noise_gain,
                            noise_transconductance, search_trip, shift_response)
from spicerun import ROOT, SimulationError, bench_setup, compose, need, simulate

NOISE_DECK = os.path.join(ROOT, 'benches', 'noise.sp')
OFFSET_DECK = os.path.join(ROOT, 'benches', 'offset.sp')
STEP_CEILING = 50e-9

# controller timing: clock edges at 0.5 us + k us, release at 2.2 us, the trim search's six
# decisions evaluated after the edges from 35.5 to 40.5 us, the first frame from 42.5 us
CLOCK = 1e-6
TRIM_DECISIONS = [35.5e-6 + k * CLOCK for k in range(6)]
FRAME_START = 42.5e-6
FRAME = 16 * CLOCK
DECISION_CYCLES = range(5, 15)
LEVEL_DELAY = 0.1e-6
NOISE_CHANGE = 0.25e-6
LEVEL_READ = 0.75e-6
NOISE_READ = 0.75e-6
DECISION_READ = 0.95e-6
EDGE = 1e-9

NOMINAL_SEED = 1
SHIFT_MV = 0.5
SPREAD_SWING = 1.0
OFFSET_LIMIT_MV = 1.2
NOISE_RANGE = 8.0

WAVES = ['vddd', 'out', 'noise', 'trim5', 'trim4', 'trim3', 'trim2', 'trim1', 'trim0',
         'cal', 'topsw', 'clkc', 'vx', 'inn', 'vcm', 'dip', 'din', 'latchp', 'latchn',
         'cm_ref', 'inn_src', 'code', 'held', 'dout', 'dvalid']
TRIM = ['trim5', 'trim4', 'trim3', 'trim2', 'trim1', 'trim0']


def search_frame(top_shift_mv=0.0):
    """A conversion whose code sets inn, so that it settles on the trip."""
    return {'kind': 'search', 'level': None, 'top_shift_mv': top_shift_mv}


def noise_frame(level_mv):
    """A conversion at a fixed input level_mv above the first frame's trip whose code sets the noise,
    so that it settles on the draw that flips the decision."""
    return {'kind': 'noise', 'level': level_mv, 'top_shift_mv': 0.0}


def check_plan(frames):
    if not frames or frames[0]['kind'] != 'search':
        raise MeasureError('the first frame must be a search, whose code the noise frames hold')


def frame_decisions(index):
    """Clock edges that start the precharge of each decision of a frame."""
    return [FRAME_START + index * FRAME + cycle * CLOCK for cycle in DECISION_CYCLES]


def decision_times(frames):
    return [when for index in range(len(frames)) for when in frame_decisions(index)]


def valid_time(index):
    return FRAME_START + index * FRAME + (DECISION_CYCLES[-1] + 1) * CLOCK + READ_DELAY


def stop_time(frames):
    return FRAME_START + len(frames) * FRAME - 0.5 * CLOCK


def pwl(name, node, initial, changes, about_vcm=False):
    """A voltage source that steps at the given times, with 1 ns edges."""
    if all(value == initial for _, value in changes):
        return '%s %s 0 dc %s' % (name, node, '{vcm%+.6e}' % initial if about_vcm else '%.6e' % initial)
    points = [(0.0, initial)]
    for when, value in changes:
        if value == points[-1][1]:
            continue
        points.append((when, points[-1][1]))
        points.append((when + EDGE, value))
    if about_vcm:
        body = ' '.join('%.10g {vcm%+.6e}' % (when, value) for when, value in points)
    else:
        body = ' '.join('%.10g %.6e' % (when, value) for when, value in points)
    return '%s %s 0 pwl(%s)' % (name, node, body)


def stimulus(frames, trim_draws):
    """Sources for the calibration's noise draws (mV, one a trim decision) and the frames."""
    check_plan(frames)
    if len(trim_draws) != len(TRIM_DECISIONS):
        raise MeasureError('%d noise draws for %d trim decisions' % (len(trim_draws), len(TRIM_DECISIONS)))

    # each draw from the precharge before its decision to the next precharge
    draws = [(when + NOISE_CHANGE, draw * 1e-3) for when, draw in zip(TRIM_DECISIONS, trim_draws)]
    draws.append((TRIM_DECISIONS[-1] + CLOCK + NOISE_CHANGE, 0.0))

    # each code takes over at the first decision, where it sets the level or noise to zero, so that
    # inn rests on vcm while the top plate is sampled, as in the converter
    top, search, fixed, noise, dither = [], [], [], [], []
    for index, frame in enumerate(frames):
        decisions = frame_decisions(index)
        window = [decisions[0] + LEVEL_DELAY, decisions[-1] + CLOCK + LEVEL_DELAY]
        top.append((FRAME_START + index * FRAME + LEVEL_DELAY, frame['top_shift_mv'] * 1e-3))
        if frame['kind'] == 'search':
            search += [(window[0], 1.0), (window[1], 0.0)]
        else:
            fixed += [(window[0], 1.0), (window[1], 0.0)]
            noise += [(window[0], 1.0), (window[1], 0.0)]
            dither.append((window[0], frame['level'] * 1e-3))
    hold = [(valid_time(0), 1.0), (valid_time(0) + 0.5 * CLOCK, 0.0)] if len(frames) > 1 else []
    return [pwl('vcm', 'vcm_src', 0.0, top, about_vcm=True), pwl('vdraws', 'draws', 0.0, draws),
            pwl('vsearch', 'search_gate', 0.0, search), pwl('vfixed', 'fixed_gate', 0.0, fixed),
            pwl('vnoise_gate', 'noise_gate', 0.0, noise), pwl('vdither', 'dither', 0.0, dither),
            pwl('vhold', 'hold', 0.0, hold)]


def read_code(time, values, when):
    value = level_at(time, values, when)
    code = int(round(value))
    if abs(value - code) > 0.05 or not 0 <= code <= FULL_CODE:
        raise MeasureError('the code reads %.3f at %.3f us' % (value, when * 1e6))
    return code


def read_frames(folder, frames):
    """Decisions of every frame (level in mV, bit, noise in mV), each frame's code and the trim code."""
    time, columns = read_columns(os.path.join(folder, 'offset_waves'), WAVES)
    supply = columns['vddd']
    if logic_at(time, columns['cal'], supply, FRAME_START):
        raise MeasureError('the trim search had not ended when the first frame began')
    level = columns['cm_ref'] - columns['inn_src']

    results = []
    for index, frame in enumerate(frames):
        decisions = []
        for when in frame_decisions(index):
            decisions.append((1e3 * level_at(time, level, when + LEVEL_READ),
                              1 if logic_at(time, columns['out'], supply, when + DECISION_READ) else 0,
                              1e3 * level_at(time, columns['noise'], when + NOISE_READ)))
        if not logic_at(time, columns['dvalid'], supply, valid_time(index)):
            raise MeasureError('no dvalid at the end of frame %d' % index)
        code = read_code(time, columns['dout'], valid_time(index))
        if frame['kind'] == 'noise':
            held = read_code(time, columns['held'], frame_decisions(index)[0])
            if held != results[0]['code']:
                raise MeasureError('frame %d holds code %d, the first frame gave %d' % (index, held, results[0]['code']))
        results.append({'decisions': decisions, 'code': code})

    trim = 0
    for name in TRIM:
        trim = 2 * trim + int(logic_at(time, columns[name], supply, time[-1]))
    return results, trim


def run_frames(name, frames, trim_draws, params, options, header, netlist, folder):
    deck_params = dict(params)
    deck_params['stop_time'] = '%.10g' % stop_time(frames)
    text = compose(OFFSET_DECK, deck_params, header, netlist, stimulus(frames, trim_draws) + options)
    simulate(text, name, folder)
    return read_frames(folder, frames)


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    arguments, folder, header, netlist = bench_setup('offset', 'offset after power-up calibration')
    nominal = not os.environ.get('SIGNOFF_SEED')
    try:
        seed = int(os.environ['SIGNOFF_SEED']) if not nominal else NOMINAL_SEED
    except ValueError:
        print('offset: SIGNOFF_SEED is %s, not a number' % os.environ['SIGNOFF_SEED'])
        return 1
    options = ['.option %s' % text for text in arguments.option]
    ceiling = STEP_CEILING / arguments.ceiling_divider

    try:
        # calibration noise of this corner and sample
        start = child_cpu()
        noise = simulate(compose(NOISE_DECK, {}, header, netlist, options), 'noise', folder)
        noise_uv, current_na = need(noise, ['input_uv_rms', 'output_na_rms'], 'noise')
        siemens = noise_transconductance(noise_uv, current_na)
        print('calibration noise: %.1f uV rms a decision, a .noise estimate of the first stage at mid-evaluation'
              % noise_uv)
        print('noise_estimate_uv_rms = %.4g' % noise_uv)
        print('noise_current_na_rms = %.4g' % current_na)
        print('cpu_noise_s = %.1f' % (child_cpu() - start))

        # calibration with noise, then one conversion that searches the trip; the nominal run adds a
        # search with the top plate sampled low, and two that search the flipping noise at inputs
        # one sigma either side of the first trip
        start = child_cpu()
        sigma = noise_uv * 1e-3
        noise_step = NOISE_RANGE * sigma / (FULL_CODE + 1)
        noise_zero = NOISE_RANGE * sigma / 2
        params = {'step_ceiling': '%.6g' % ceiling, 'code_step': '%.6g' % (CODE_STEP_MV * 1e-3),
                  'code_zero': '%.6g' % (CODE_ZERO_MV * 1e-3), 'noise_step': '%.6g' % (noise_step * 1e-3),
                  'noise_zero': '%.6g' % (noise_zero * 1e-3),
                  'noise_siemens': '%.6g' % siemens}
        trim_draws = list(np.random.default_rng(seed).normal(0.0, sigma, len(TRIM_DECISIONS)))
        swing = SPREAD_SWING * sigma
        frames = [search_frame()]
        if nominal:
            frames += [search_frame(top_shift_mv=-SHIFT_MV), noise_frame(swing), noise_frame(-swing)]
        results, code = run_frames('offset', frames, trim_draws, params, options, header, netlist, folder)

        levels, bits, _ = zip(*results[0]['decisions'])
        offset, inside = search_trip(levels, bits, results[0]['code'])
        print('trim_code = %d' % code)
        print('search_code = %d' % results[0]['code'])
        print('calibrated_mv = %.4g' % round(offset, 6))
        print('calibrated_ok = %d' % (inside and abs(offset) <= OFFSET_LIMIT_MV))
        print('cpu_offset_s = %.1f' % (child_cpu() - start))
        if not nominal:
            return 0

        levels, bits, _ = zip(*results[1]['decisions'])
        shifted, inside = search_trip(levels, bits, results[1]['code'])
        if not inside:
            raise MeasureError('the shifted search ended at code %d' % results[1]['code'])
        print('shifted_mv = %.4g' % round(shifted, 6))
        print('shift_response_mv = %.4g' % round(shift_response(offset, shifted), 6))

        # an end code gives a bound, which lies outside the row's limits
        flips = []
        for frame, result in zip(frames[2:], results[2:]):
            levels, bits, noise = zip(*result['decisions'])
            for index, level in enumerate(levels):
                check_level(level, offset + frame['level'], 'decision %d at %+.4f mV' % (index, frame['level']))
            flip, inside = search_trip(noise, bits, result['code'], noise_step, noise_zero)
            print('flip_noise_%s_uv = %.4g' % ('high' if frame['level'] > 0 else 'low', 1e3 * flip))
            print('flip_noise_%s_inside = %d' % ('high' if frame['level'] > 0 else 'low', inside))
            flips.append(flip)
        gain = noise_gain(offset + swing, offset - swing, *flips)
        print('decision_spread_uv = %.4g' % (gain * noise_uv))
        print('decision_spread_ratio = %.4f' % gain)
    except (SimulationError, MeasureError, WaveError) as error:
        print('offset: %s' % error)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
