import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = ['rtl/hublume_ctrl.sv']
MODEL = ['model/hublume_core_model.sv']

# top, sources, plusargs, figures it must print
BENCHES = [
    ('logic_tb', ['tests/logic_tb.sv'] + DESIGN + MODEL, ['+seed=1', '+noise=0'], ['failures']),
    ('logic_reset_tb', ['tests/logic_reset_tb.sv'] + DESIGN, [], ['unknown_outputs']),
]


class BenchError(Exception):
    pass


def counts(text, names, run):
    """Each named count, printed exactly once as 'name = N' with N a whole number."""
    values = {}
    for name in names:
        found = re.findall(r'^%s = (\S+)\s*$' % re.escape(name), text, re.M)
        if len(found) != 1:
            raise BenchError('%s printed %s %d times' % (run, name, len(found)))
        if not re.fullmatch(r'[0-9]+', found[0]):
            raise BenchError('%s printed %s = %s, not a count' % (run, name, found[0]))
        values[name] = int(found[0])
    return values


def run_bench(top, sources, plusargs, names, folder):
    image = os.path.join(folder, top + '.vvp')
    log = os.path.join(folder, top + '.log')
    with open(log, 'w') as output:
        compile_line = ['iverilog', '-g2012', '-Wall', '-I', os.path.join(ROOT, 'tests'), '-s', top, '-o', image]
        status = subprocess.run(compile_line + [os.path.join(ROOT, path) for path in sources],
                                stdout=output, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BenchError('%s does not compile, see %s' % (top, log))
        output.flush()
        # each testbench bounds itself by clock counts
        status = subprocess.run(['vvp', '-n', image] + plusargs, cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise BenchError('%s: vvp exited with %d, see %s' % (top, status, log))
    return text, counts(text, names, top)


def main():
    folder = os.environ.get('SIGNOFF_DIR') or os.path.join(ROOT, 'build', 'logic')
    os.makedirs(folder, exist_ok=True)
    values = {}
    try:
        for top, sources, plusargs, names in BENCHES:
            text, found = run_bench(top, sources, plusargs, names, folder)
            for line in text.splitlines():
                if line.startswith('FAIL'):
                    print('%s: %s' % (top, line))
            values.update(found)
    except BenchError as error:
        print('logic: %s' % error)
        return 1
    for name, value in values.items():
        print('%s = %d' % (name, value))
    print('cpu_logic_s = %.1f' % sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2]))
    return 0


if __name__ == '__main__':
    sys.exit(main())
