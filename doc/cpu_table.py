"""Prints the README's table of run time per bench from a sign-off run's folders.

Each run's time is the span between the file times of what signoff wrote first into its folder
(run.sp for a deck, command.log.cmd for a command) and of its log, which ngspice or the command
closes last. Every run is one ngspice thread, so under the sign-off run's load of one run a core
this span stands for the run's CPU time.

    python3 doc/cpu_table.py build/signoff/hublume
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


def main(root):
    spec = os.path.join(root, 'spec')
    if not os.path.isdir(spec):
        print('cpu_table: %s has no spec folder' % root)
        return 1
    print('| bench | runs | core-minutes | longest run, minutes |')
    print('|---|---|---|---|')
    total = 0.0
    unread = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        times = []
        for run in sorted(os.listdir(path)):
            seconds = span(os.path.join(path, run))
            if seconds is None:
                unread.append('%s/%s' % (bench, run))
            else:
                times.append(seconds)
        if not times:
            continue
        total += sum(times)
        print('| %s | %d | %.1f | %.1f |' % (bench, len(times), sum(times) / 60, max(times) / 60))
    print('| all | | %.0f | |' % (total / 60))
    if unread:
        print('cpu_table: no start or end file in %s' % ', '.join(unread))
        return 1
    return 0


if __name__ == '__main__':
    if len(sys.argv) != 2:
        print(__doc__)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
