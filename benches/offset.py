import argparse
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frames import READ_DELAY, MeasureError as WaveError, level_at, logic_at, read_columns
from offset_measure import (CODE_STEP_MV, CODE_ZERO_MV, FULL_CODE, MeasureError, check_level, decision_spread,
                            search_offset, shift_response, stratified_draws)
from spicerun import ROOT, SimulationError, compose, need, simulate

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
SPREAD_FRAMES = 4
SPREAD_SWING = 1.0

WAVES = ['vddd', 'out', 'noise', 'trim5', 'trim4', 'trim3', 'trim2', 'trim1', 'trim0',
         'cal', 'topsw', 'clkc', 'vx', 'inp', 'inn', 'vcm', 'dip', 'din', 'latchp', 'latchn',
         'cm_ref', 'inn_src', 'code', 'held', 'dout', 'dvalid']
TRIM = ['trim5', 'trim4', 'trim3', 'trim2', 'trim1', 'trim0']


def search_frame(top_shift_mv=0.0):
    """A conversion whose code sets inn, so that it settles on the trip."""
    return {'kind': 'search', 'levels': None, 'draws': None, 'top_shift_mv': top_shift_mv}


def fixed_frames(levels, draws):
    """Frames of ten decisions at levels in mV about the trip held from the first frame, each with its noise draw."""
    count = len(DECISION_CYCLES)
    if not levels or len(levels) % count or len(draws) != len(levels):
        raise MeasureError('%d levels and %d draws do not fill whole frames' % (len(levels), len(draws)))
    return [{'kind': 'fixed', 'levels': levels[k:k + count], 'draws': draws[k:k + count], 'top_shift_mv': 0.0}
            for k in range(0, len(levels), count)]


def check_plan(frames):
    if not frames or frames[0]['kind'] != 'search':
        raise MeasureError('the first frame must be a search, whose code the fixed frames hold')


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


def noise_steps(decisions, draws):
    """Each draw from the precharge before its decision to the next precharge, zero after the last."""
    steps = []
    for when, draw in zip(decisions, draws):
        steps.append((when + NOISE_CHANGE, draw * 1e-3))
    if decisions:
        steps.append((decisions[-1] + CLOCK + NOISE_CHANGE, 0.0))
    return steps


def stimulus(frames, trim_draws):
    check_plan(frames)
    if len(trim_draws) != len(TRIM_DECISIONS):
        raise MeasureError('%d noise draws for %d trim decisions' % (len(trim_draws), len(TRIM_DECISIONS)))
    top, search, fixed, dither = [], [], [], []
    noise = noise_steps(TRIM_DECISIONS, trim_draws)
    for index, frame in enumerate(frames):
        start = FRAME_START + index * FRAME + LEVEL_DELAY
        top.append((start, frame['top_shift_mv'] * 1e-3))
        search.append((start, 1.0 if frame['kind'] == 'search' else 0.0))
        fixed.append((start, 1.0 if frame['kind'] == 'fixed' else 0.0))
        if frame['kind'] == 'fixed':
            for when, level in zip(frame_decisions(index), frame['levels']):
                dither.append((when + LEVEL_DELAY, level * 1e-3))
            noise += noise_steps(frame_decisions(index), frame['draws'])
    hold = [(valid_time(0), 1.0), (valid_time(0) + 0.5 * CLOCK, 0.0)] if any(f['kind'] == 'fixed' for f in frames) else []
    return [pwl('vcm', 'vcm_src', 0.0, top, about_vcm=True), pwl('vnoise', 'noise', 0.0, noise),
            pwl('vsearch', 'search_gate', 0.0, search), pwl('vfixed', 'fixed_gate', 0.0, fixed),
            pwl('vdither', 'dither', 0.0, dither), pwl('vhold', 'hold', 0.0, hold)]


def read_code(time, values, when):
    value = level_at(time, values, when)
    code = int(round(value))
    if abs(value - code) > 0.05 or not 0 <= code <= FULL_CODE:
        raise MeasureError('the code reads %.3f at %.3f us' % (value, when * 1e6))
    return code


def read_frames(folder, frames):
    """Decisions of every frame (level in mV, bit, noise draw in mV), the search codes and the trim code."""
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
        code = None
        if frame['kind'] == 'search':
            if not logic_at(time, columns['dvalid'], supply, valid_time(index)):
                raise MeasureError('no dvalid at the end of frame %d' % index)
            code = read_code(time, columns['dout'], valid_time(index))
        else:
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
        noise_uv, = need(noise, ['input_uv_rms'], 'noise')
        if not noise_uv > 0:
            raise SimulationError('the .noise run gave %g uV rms' % noise_uv)
        print('calibration noise: %.1f uV rms a decision, a .noise estimate of the first stage at mid-evaluation'
              % noise_uv)
        print('noise_estimate_uv_rms = %.4g' % noise_uv)
        print('cpu_noise_s = %.1f' % (child_cpu() - start))

        # calibration with noise, then one conversion that searches the trip; the nominal run adds a
        # search with the top plate sampled low, and fixed inputs with noise about the first trip
        start = child_cpu()
        params = {'step_ceiling': '%.6g' % ceiling, 'code_step': '%.6g' % (CODE_STEP_MV * 1e-3),
                  'code_zero': '%.6g' % (CODE_ZERO_MV * 1e-3)}
        sigma = noise_uv * 1e-3
        rng = np.random.default_rng(seed)
        trim_draws = list(rng.normal(0.0, sigma, len(TRIM_DECISIONS)))
        frames = [search_frame()]
        if nominal:
            count = SPREAD_FRAMES * len(DECISION_CYCLES) // 2
            spread_levels = [SPREAD_SWING * sigma, -SPREAD_SWING * sigma] * count
            spread_draws = [draw for pair in zip(stratified_draws(count, sigma, rng),
                                                 stratified_draws(count, sigma, rng)) for draw in pair]
            frames += [search_frame(top_shift_mv=-SHIFT_MV)] + fixed_frames(spread_levels, spread_draws)
        results, code = run_frames('offset', frames, trim_draws, params, options, header, netlist, folder)

        levels, bits, _ = zip(*results[0]['decisions'])
        offset, passed = search_offset(levels, bits, results[0]['code'])
        print('trim_code = %d' % code)
        print('search_code = %d' % results[0]['code'])
        print('calibrated_mv = %.4g' % round(offset, 6))
        print('calibrated_ok = %d' % (passed and abs(offset) <= 1.2))
        print('cpu_offset_s = %.1f' % (child_cpu() - start))
        if not nominal:
            return 0

        levels, bits, _ = zip(*results[1]['decisions'])
        shifted, _ = search_offset(levels, bits, results[1]['code'])
        print('shifted_mv = %.4g' % round(shifted, 6))
        print('shift_response_mv = %.4g' % round(shift_response(offset, shifted), 6))

        decisions = [decision for result in results[2:] for decision in result['decisions']]
        high, low = [], []
        for index, ((level, bit, draw), planned, planned_draw) in enumerate(zip(decisions, spread_levels, spread_draws)):
            check_level(level, offset + planned, 'fixed decision %d' % index)
            check_level(draw, planned_draw, 'the noise of fixed decision %d' % index)
            (high if planned > 0 else low).append((draw, bit))
        swing = SPREAD_SWING * sigma
        gain, wrong = decision_spread(offset + swing, offset - swing, *zip(*high), *zip(*low))
        print('decision_spread_uv = %.4g' % (gain * noise_uv))
        print('decision_spread_ratio = %.4g' % gain)
        print('decision_spread_disagreeing = %d' % wrong)
    except (SimulationError, MeasureError, WaveError) as error:
        print('offset: %s' % error)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
