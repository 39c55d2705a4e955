import glob
import os
import re
import sys

FIGURE = re.compile(r'^(\w+) = (\S+)$')
DECISION = re.compile(r'^frame (\d+) decision (\d+): top plate (\S+) mV from vcm, out (\S+)$')
SECONDS = re.compile(r'^Total analysis time \(seconds\) = (\S+)$')

# figures that must not move between the two settings
KEPT = ['trim_code', 'wrong_decisions']


class ConvergeError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ConvergeError('%s: %r is not a number' % (where, text))


def read_run(path):
    """Figures, decisions {(frame, decision): (margin_mv, out)} and seconds from one run.log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ConvergeError('cannot read %s: %s' % (path, error))

    figures, decisions, seconds = {}, {}, None
    for line in lines:
        line = line.strip()
        match = DECISION.match(line)
        if match:
            frame, decision, margin, out = match.groups()
            if out not in ('0', '1'):
                raise ConvergeError('%s: decision %s.%s has out %r' % (path, frame, decision, out))
            decisions[(int(frame), int(decision))] = (number(margin, path), int(out))
            continue
        match = SECONDS.match(line)
        if match:
            seconds = number(match.group(1), path)
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in KEPT:
            figures[match.group(1)] = number(match.group(2), path)

    if not decisions:
        raise ConvergeError('%s holds no decisions' % path)
    for name in KEPT:
        if name not in figures:
            raise ConvergeError('%s has no %s' % (path, name))
    return figures, decisions, seconds


def compare(adopted, tightened):
    """Report lines and the number of decisions and figures that differ."""
    figures_a, decisions_a, seconds_a = adopted
    figures_t, decisions_t, seconds_t = tightened
    lines = ['%-9s %12s %4s %12s %4s' % ('decision', 'adopted mV', 'out', 'tight mV', 'out')]
    differences = 0
    for key in sorted(set(decisions_a) | set(decisions_t)):
        name = '%d.%d' % key
        if key not in decisions_a or key not in decisions_t:
            lines.append('%-9s missing in the %s run' % (name, 'adopted' if key not in decisions_a else 'tightened'))
            differences += 1
            continue
        (margin_a, out_a), (margin_t, out_t) = decisions_a[key], decisions_t[key]
        flag = ''
        if out_a != out_t:
            flag = '  differs'
            differences += 1
        lines.append('%-9s %12.4f %4d %12.4f %4d%s' % (name, margin_a, out_a, margin_t, out_t, flag))
    for name in KEPT:
        flag = ''
        if figures_a[name] != figures_t[name]:
            flag = '  differs'
            differences += 1
        lines.append('%-16s %g against %g%s' % (name, figures_a[name], figures_t[name], flag))
    if seconds_a is not None and seconds_t is not None:
        lines.append('cpu seconds      %.1f against %.1f' % (seconds_a, seconds_t))
    return lines, differences


def find_log(folder):
    logs = glob.glob(os.path.join(folder, 'spec', '*', '*', 'run.log'))
    if len(logs) != 1:
        raise ConvergeError('%s holds %d run logs, expected one' % (folder, len(logs)))
    return logs[0]


def main(arguments):
    if len(arguments) != 2:
        print('usage: converge.py ADOPTED_FOLDER TIGHTENED_FOLDER')
        return 2
    try:
        runs = [read_run(find_log(folder)) for folder in arguments]
    except ConvergeError as error:
        print('converge: %s' % error)
        return 1
    lines, differences = compare(*runs)
    print('\n'.join(lines))
    print('%d decisions or figures differ' % differences)
    return 1 if differences else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
