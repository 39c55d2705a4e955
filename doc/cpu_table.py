"""Prints the README's table of run time per bench from the folders of sign-off runs.

Each run's time is the span between the file times of what signoff wrote first into its folder
(run.sp for a deck, command.log.cmd for a command) and of its log, which ngspice or the command
closes last. Every run is one ngspice thread, so under the sign-off run's load of one run a core
this span stands for the run's CPU time. A planted fault's reruns are counted as rows of their own.

    python3 doc/cpu_table.py build/signoff/hublume [build/signoff/comparator ...]
"""
import os
import sys

STARTS = ['run.sp', 'command.log.cmd']
ENDS = ['run.log', 'command.log']


def span(folder):
    starts = [os.path.join(folder, name) for name in STARTS if os.path.exists(os.path.join(folder, name))]
    ends = [os.path.join(folder, name) for name in ENDS if os.path.exists(os.path.join(folder, name))]
    if not starts or not ends:
        return None
    return os.path.getmtime(ends[0]) - os.path.getmtime(starts[0])


def spec_times(spec, label, unread):
    """{row label: [seconds of each run]} for every bench folder under spec."""
    rows = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            seconds = span(os.path.join(path, run))
            if seconds is None:
                unread.append('%s/%s' % (path, run))
            else:
                rows.setdefault(label(bench), []).append(seconds)
    return rows


def collect(root, unread):
    """The runs of one configuration's folder: its spec runs by bench, and each fault's reruns."""
    spec = os.path.join(root, 'spec')
    if not os.path.isdir(spec):
        raise ValueError('%s has no spec folder' % root)
    name = os.path.basename(os.path.normpath(root))
    rows = spec_times(spec, lambda bench: '%s: %s' % (name, bench), unread)
    faults = os.path.join(root, 'faults')
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            rerun = os.path.join(faults, fault, 'run', 'spec')
            if os.path.isdir(rerun):
                rows.update(spec_times(rerun, lambda bench: '%s: fault %s (%s)' % (name, fault, bench), unread))
    return rows


def main(roots):
    unread = []
    rows = {}
    try:
        for root in roots:
            rows.update(collect(root, unread))
    except ValueError as error:
        print('cpu_table: %s' % error)
        return 1
    if not rows:
        print('cpu_table: no run found')
        return 1
    print('| runs of | runs | core-minutes | longest run, minutes |')
    print('|---|---|---|---|')
    total = 0.0
    for label, times in rows.items():
        total += sum(times)
        print('| %s | %d | %.1f | %.1f |' % (label, len(times), sum(times) / 60, max(times) / 60))
    print('| all | | %.0f | |' % (total / 60))
    if unread:
        print('cpu_table: no start or end file in %s' % ', '.join(unread))
        return 1
    return 0


if __name__ == '__main__':
    if len(sys.argv) < 2:
        print(__doc__)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
