import json
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, 'flow', 'config.mk')
SDC = os.path.join(ROOT, 'flow', 'constraint.sdc')
SLACK_SCRIPT = os.path.join(ROOT, 'flow', 'slack.tcl')
STAGE = os.path.join('ihp-sg13g2', 'hublume_ctrl', 'base')
CORNERS = ['slow', 'fast']
# whole-die density rules: global density and 800 um windows, larger than the block itself
DENSITY = re.compile(r'^(AFil|GFil|M[1-5]Fil|TM[12]Fil)\.|^(M[1-5]|TM[12])\.(j/k|c/d)$')
UNCONSTRAINED_NS = 1.0e6
SLACK = re.compile(r'^(setup|hold)_slack_(slow|fast)_ns = (-?[0-9.]+)$')


class FlowError(Exception):
    pass


def routing_violations(metrics_text):
    """Violations left after the last detailed-routing iteration, from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError:
        raise FlowError('route metrics are not JSON')
    value = metrics.get('detailedroute__route__drc_errors')
    if not isinstance(value, int):
        raise FlowError('route metrics have no final violation count')
    return value


def drc_violations(report_text):
    """Markers in a KLayout report database, by rule."""
    if '<report-database>' not in report_text or '</report-database>' not in report_text:
        raise FlowError('DRC report is not a complete KLayout report database')
    items = report_text.split('<items>', 1)
    if len(items) != 2:
        if '<items/>' in report_text:
            return {}
        raise FlowError('DRC report has no item list')
    counts = {}
    for rule in re.findall(r'<item>.*?<category>\'?([^<\']+)\'?</category>', items[1], re.S):
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def split_density(counts):
    """Rule counts split into (block rules, whole-die density rules)."""
    block = {rule: count for rule, count in counts.items() if not DENSITY.match(rule)}
    density = {rule: count for rule, count in counts.items() if DENSITY.match(rule)}
    return block, density


def slacks(text, corner):
    """Setup and hold slack at one corner from the slack script's output."""
    values = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if match and match.group(2) == corner:
            name = '%s_slack_%s_ns' % (match.group(1), corner)
            if name in values:
                raise FlowError('%s printed twice' % name)
            values[name] = float(match.group(3))
            if abs(values[name]) > UNCONSTRAINED_NS:
                raise FlowError('%s = %s: no constrained path' % (name, match.group(3)))
    missing = [name for name in ('setup_slack_%s_ns' % corner, 'hold_slack_%s_ns' % corner) if name not in values]
    if missing:
        raise FlowError('no slack parsed for %s' % ', '.join(missing))
    return values


def read(path):
    if not os.path.isfile(path):
        raise FlowError('%s is missing' % path)
    with open(path, errors='replace') as handle:
        return handle.read()


def run(command, log, environment=None):
    with open(log, 'w') as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise FlowError('%s exited with %d, see %s' % (command[0], status, log))
    return read(log)


def main():
    work = os.path.join(os.environ['SIGNOFF_DIR'], 'flow') if os.environ.get('SIGNOFF_DIR') \
        else os.path.join(ROOT, 'build', 'flow')
    flow_home = os.environ.get('FLOW_HOME')
    if not flow_home:
        print('flow: FLOW_HOME is not set')
        return 1
    os.makedirs(work, exist_ok=True)
    results = os.path.join(work, 'results', STAGE)

    try:
        # a rerun starts from synthesis
        run(['make', '-C', flow_home, 'DESIGN_CONFIG=' + CONFIG, 'WORK_HOME=' + work, 'clean_all'],
            os.path.join(work, 'clean.log'))
        run(['make', '-C', flow_home, 'DESIGN_CONFIG=' + CONFIG, 'WORK_HOME=' + work, 'finish', 'drc'],
            os.path.join(work, 'flow.log'))

        routing = routing_violations(read(os.path.join(work, 'logs', STAGE, '5_2_route.json')))
        drc, density = split_density(drc_violations(read(os.path.join(work, 'reports', STAGE, '6_drc.lyrdb'))))

        values = {}
        for corner in CORNERS:
            environment = dict(os.environ, HUBLUME_CORNER=corner, HUBLUME_RESULTS=results, HUBLUME_SDC=SDC)
            text = run(['openroad', '-exit', '-no_init', SLACK_SCRIPT],
                       os.path.join(work, 'slack_%s.log' % corner), environment)
            values.update(slacks(text, corner))
    except FlowError as error:
        print('flow: %s' % error)
        return 1

    for rule in sorted(drc):
        print('drc %s: %d' % (rule, drc[rule]))
    for rule in sorted(density):
        print('drc %s (whole-die density): %d' % (rule, density[rule]))
    print('routing violations: %d' % routing)
    print('violations = %d' % (routing + sum(drc.values())))
    print('density_violations = %d' % sum(density.values()))
    for corner in CORNERS:
        for check in ('setup', 'hold'):
            name = '%s_slack_%s_ns' % (check, corner)
            print('%s = %.4f' % (name, values[name]))
    print('cpu_flow_s = %.1f' % sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2]))
    return 0


if __name__ == '__main__':
    sys.exit(main())
