"""Draws doc/offset_slow.png from a sign-off run's spec/values.csv.

Usage: python3 doc/plot_offset.py build/signoff/hublume/spec/values.csv
The PNG in doc/ was made by this script from the sign-off run that the README names.
"""
import csv
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

LIMIT_MV = 1.2
ROWS = [('offset_uncalibrated', 'before calibration'), ('offset_calibrated_each', 'after calibration')]


def samples(path, row):
    """Offsets in mV of every mismatch sample of a row, by temperature."""
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record['row'] != row or 'sample' not in record['where']:
                continue
            if record['unit'] != 'mV':
                raise ValueError('%s is in %s, not mV' % (row, record['unit']))
            temp = record['where'].split('temp=')[1].split()[0]
            values.setdefault(temp, []).append(float(record['value']))
    if not values:
        raise ValueError('%s has no sample values in %s' % (row, path))
    return values


def main(path, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3))
    for axis, (row, title) in zip(axes, ROWS):
        for temp, values in sorted(samples(path, row).items(), key=lambda item: float(item[0])):
            axis.hist(values, bins=15, alpha=0.6, label='%s C, %d samples' % (temp, len(values)))
        if row == 'offset_calibrated_each':
            for edge in (-LIMIT_MV, LIMIT_MV):
                axis.axvline(edge, color='tab:red', linestyle='--', linewidth=1)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel('offset, mV')
        axis.legend(fontsize=8)
    axes[0].set_ylabel('samples')
    fig.suptitle('comparator offset at slow, 1.0 V, extracted comparator', fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print('wrote %s' % out)
    return 0


if __name__ == '__main__':
    if len(sys.argv) < 2:
        print(__doc__)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else
                  os.path.join(os.path.dirname(os.path.abspath(__file__)), 'offset_slow.png')))
