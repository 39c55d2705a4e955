import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r'^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$')
COSIM_ARGUMENT = re.compile(r'sim_args=\["([^"]+)"\]')
COSIM_FAILURES = ['Unable to open input file', 'mismatched XSPICE/co-simulator']


class SimulationError(Exception):
    pass


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            values[match.group(1)] = match.group(2)
    return values


def inline_project(lines):
    """Project files that the template includes by a relative path, written in place, because the
    run folder is not the project's root and they name $ROOT themselves."""
    result = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == '.include' and not words[1].startswith(('/', '$')):
            path = os.path.join(ROOT, words[1])
            if not os.path.isfile(path):
                raise SimulationError('included file %s is missing' % path)
            with open(path) as handle:
                result += handle.read().splitlines()
        else:
            result.append(line)
    return result


def compose(template, params, header, netlist, extra=()):
    """The template's body under the run's models and cells, params ahead of it and extra lines at its end."""
    with open(template) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], lines[1:]

    # the kit's cells come with the run's netlist
    body = [line for line in body if not (line.lower().startswith('.include') and 'sg13g2_stdcell' in line)]

    deck = [title, '.include %s' % header, '.include %s' % netlist]
    deck += ['.param %s=%s' % (name, value) for name, value in params.items()]
    body = [line.replace('$ROOT', ROOT) for line in inline_project(body)]

    # extra lines go ahead of the control section, so that their options come last
    ends = [index for index, line in enumerate(body) if line.strip().lower() in ('.control', '.end')]
    if not ends:
        raise SimulationError('%s has neither a control section nor an .end line' % template)
    body[ends[0]:ends[0]] = list(extra)
    return '\n'.join(deck + body) + '\n'


def link_cosim(deck, folder):
    """ngspice lowercases a d_cosim model's arguments, so a program under a path with capitals is
    linked into the run folder under a lowercase name and named from there."""
    def link(match):
        target = match.group(1)
        name = 'cosim_' + os.path.basename(target).lower()
        path = os.path.join(folder, name)
        if os.path.lexists(path):
            os.remove(path)
        os.symlink(target, path)
        return 'sim_args=["./%s"]' % name
    return COSIM_ARGUMENT.sub(link, deck)


def simulate(deck, name, folder):
    path = os.path.join(folder, name + '.sp')
    log = os.path.join(folder, name + '.log')
    with open(path, 'w') as handle:
        handle.write(link_cosim(deck, folder))
    with open(log, 'w') as output:
        status = subprocess.run(['ngspice', '-b', path], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise SimulationError('%s: ngspice exited with %d, see %s' % (name, status, log))

    # ngspice runs on when the co-simulated controller did not load
    for message in COSIM_FAILURES:
        if message in text:
            raise SimulationError('%s: the controller did not load (%s), see %s' % (name, message, log))
    return figures(text)


def need(values, names, run):
    missing = [name for name in names if not isinstance(values.get(name), float)]
    if missing:
        raise SimulationError('%s printed no number for %s' % (run, ', '.join(missing)))
    return [values[name] for name in names]


def bench_setup(name, description):
    """Command line and signoff's run environment of a command bench: (arguments, folder, header, netlist).
    A missing variable ends the bench with exit status 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument('--option', action='append', default=[],
                        help='an .option line after the deck\'s own, for convergence checks')
    parser.add_argument('--ceiling-divider', type=float, default=1.0,
                        help='divides the step ceiling, for convergence checks')
    arguments = parser.parse_args()
    try:
        paths = [os.environ[key] for key in ('SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_NETLIST')]
    except KeyError as missing:
        print('%s: %s is not set' % (name, missing))
        sys.exit(1)
    return [arguments] + paths
