#!/usr/bin/env python3
import argparse
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
from channel_post import TRIM_COLUMNS, MeasurementError, read_table  # noqa: E402

LO_PERIOD = 5e-9
SIZE_INCHES = (6.4, 4.0)
DPI = 100
INPUTS = {
    'channel': os.path.join('spec', 'channel', 'tt', 'channel.txt'),
    'band': os.path.join('spec', 'model', 'tt', 'band.csv'),
    'trim': os.path.join('spec', 'trim', 'tt', 'trimmed_offsets.csv'),
    'two_tone': os.path.join('spec', 'model', 'tt', 'two_tone.csv'),
}
HEADERS = {
    'band': ['f_rf_mhz', 'gain_db'],
    'trim': ['offset_mv'],
    'two_tone': ['tone_dbm', 'fundamental_dbv', 'im3_dbv'],
}
# the intercept lines are fitted over the lowest tone levels, where compression is negligible
FIT_POINTS = 3


class PlotError(Exception):
    pass


def read_csv(path, header):
    if not os.path.isfile(path):
        raise PlotError('no input file %s' % path)
    with open(path, newline='') as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != header:
        raise PlotError('%s does not start with the header %s' % (path, ','.join(header)))
    values = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(header):
            raise PlotError('%s line %d has %d fields for %d columns' % (path, number, len(row), len(header)))
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise PlotError('%s line %d is not numbers: %s' % (path, number, ','.join(row)))
    if not values:
        raise PlotError('%s has no data rows' % path)
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise PlotError('%s holds a value that is not finite' % path)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_channel(path):
    try:
        table = read_table(path)
    except MeasurementError as error:
        raise PlotError(str(error))
    names = ['v(bb_p)', 'v(bb_n)', 'v(en)', 'v(cal_done)'] + TRIM_COLUMNS
    missing = [name for name in names if name not in table]
    if missing:
        raise PlotError('%s has no %s' % (path, ', '.join(missing)))

    # logic levels are judged against half of en's high level, so every supply corner decodes
    threshold = table['v(en)'].max() / 2
    if threshold <= 0:
        raise PlotError('%s: en never rises' % path)
    code = np.zeros(len(table['time']), dtype=int)
    for name in TRIM_COLUMNS:
        code = 2 * code + (table[name] > threshold)
    return {
        'time_us': table['time'] * 1e6,
        'baseband_mv': (table['v(bb_p)'] - table['v(bb_n)']) * 1e3,
        'code': code,
        'cal_done': (table['v(cal_done)'] > threshold).astype(int),
    }


def period_means(time_us, values, period_us):
    bins = np.floor((time_us - time_us[0]) / period_us).astype(int)
    counts = np.bincount(bins)
    sums = np.bincount(bins, weights=values)
    used = counts > 0
    centres = time_us[0] + (np.arange(len(counts)) + 0.5) * period_us
    return centres[used], sums[used] / counts[used]


def histogram(values, width):
    low = int(np.floor(values.min() / width))
    high = max(int(np.ceil(values.max() / width)), low + 1)
    counts, edges = np.histogram(values, bins=np.arange(low, high + 1) * width)
    return counts, edges


def intercept(tone_dbm, fundamental_dbv, im3_dbv, points=FIT_POINTS):
    if len(tone_dbm) < points:
        raise PlotError('two-tone data has %d levels, the fit needs %d' % (len(tone_dbm), points))
    order = np.argsort(tone_dbm)[:points]
    fundamental_offset = np.mean(fundamental_dbv[order] - tone_dbm[order])
    im3_offset = np.mean(im3_dbv[order] - 3 * tone_dbm[order])
    input_dbm = (fundamental_offset - im3_offset) / 2
    return input_dbm, input_dbm + fundamental_offset, fundamental_offset, im3_offset


def figure(plt):
    return plt.subplots(figsize=SIZE_INCHES, dpi=DPI)


def finish(plt, fig, run, path):
    fig.text(0.99, 0.01, run, ha='right', va='bottom', fontsize=7, color='gray')
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def plot_channel(plt, data, run, path):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI,
                                      gridspec_kw={'height_ratios': [3, 2]})
    centres, means = period_means(data['time_us'], data['baseband_mv'], LO_PERIOD * 1e6)
    top.plot(centres, means, color='tab:blue', linewidth=1)
    top.set_ylabel('baseband (mV)')
    top.set_title('Calibration at tt', fontsize=10)
    top.grid(True, alpha=0.3)
    bottom.step(data['time_us'], data['code'], where='post', color='tab:green', linewidth=1)
    bottom.set_ylabel('trim code', color='tab:green')
    bottom.set_ylim(-2, 66)
    bottom.set_yticks([0, 16, 32, 48, 63])
    done = bottom.twinx()
    done.step(data['time_us'], data['cal_done'], where='post', color='tab:red', linewidth=1)
    done.set_ylabel('cal_done', color='tab:red')
    done.set_ylim(-0.1, 1.2)
    done.set_yticks([0, 1])
    bottom.set_xlabel('time (us)')
    bottom.grid(True, alpha=0.3)
    top.text(0.99, 0.04, 'mean over each 5 ns LO period', transform=top.transAxes,
             ha='right', va='bottom', fontsize=7, color='gray')
    finish(plt, fig, run, path)


def plot_band(plt, data, run, path):
    fig, axes = figure(plt)
    order = np.argsort(data['f_rf_mhz'])
    axes.plot(data['f_rf_mhz'][order], data['gain_db'][order], marker='o', markersize=3, linewidth=1)
    axes.set_xlabel('RF frequency (MHz)')
    axes.set_ylabel('conversion gain (dB)')
    axes.set_title('Conversion gain over the band at tt', fontsize=10)
    axes.grid(True, alpha=0.3)
    finish(plt, fig, run, path)


def plot_trim(plt, data, run, path, width=0.1):
    fig, axes = figure(plt)
    offsets = data['offset_mv']
    counts, edges = histogram(offsets, width)
    axes.bar(edges[:-1], counts, width=width, align='edge', color='tab:blue', edgecolor='white', linewidth=0.3)
    axes.set_xlabel('trimmed output offset (mV)')
    axes.set_ylabel('draws per %.1f mV' % width)
    axes.set_title('Trimmed offset over %d model draws at tt' % len(offsets), fontsize=10)
    axes.grid(True, axis='y', alpha=0.3)
    finish(plt, fig, run, path)


def plot_two_tone(plt, data, run, path):
    fig, axes = figure(plt)
    tone, fundamental, im3 = data['tone_dbm'], data['fundamental_dbv'], data['im3_dbv']
    input_dbm, output_dbv, fundamental_offset, im3_offset = intercept(tone, fundamental, im3)
    order = np.argsort(tone)
    axes.plot(tone[order], fundamental[order], 'o', markersize=3, color='tab:blue', label='fundamental')
    axes.plot(tone[order], im3[order], 'o', markersize=3, color='tab:red', label='third-order product')
    span = np.linspace(tone.min(), max(tone.max(), input_dbm) + 3, 50)
    axes.plot(span, span + fundamental_offset, '--', color='tab:blue', linewidth=0.8, label='1:1')
    axes.plot(span, 3 * span + im3_offset, '--', color='tab:red', linewidth=0.8, label='3:1')
    axes.plot([input_dbm], [output_dbv], 'kx', markersize=7)
    axes.annotate('intercept %.1f dBm in, %.1f dBV out' % (input_dbm, output_dbv), (input_dbm, output_dbv),
                  textcoords='offset points', xytext=(-8, -14), ha='right', fontsize=8)
    low = min(fundamental.min(), im3.min()) - 5
    axes.set_ylim(low, output_dbv + 10)
    axes.set_xlabel('input level of each tone (dBm)')
    axes.set_ylabel('output (dBV)')
    axes.set_title('Two-tone response at tt', fontsize=10)
    axes.legend(fontsize=8, loc='upper left')
    axes.grid(True, alpha=0.3)
    finish(plt, fig, run, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description='Datasheet plots from a signoff output folder.')
    parser.add_argument('run_folder')
    parser.add_argument('out_folder')
    parser.add_argument('--run', required=True, help='name of the run, printed on every plot')
    args = parser.parse_args(argv)

    try:
        paths = {key: os.path.join(args.run_folder, relative) for key, relative in INPUTS.items()}
        data = {'channel': read_channel(paths['channel'])}
        for key, header in HEADERS.items():
            data[key] = read_csv(paths[key], header)

        import matplotlib
        matplotlib.use('Agg')
        import matplotlib.pyplot as plt

        os.makedirs(args.out_folder, exist_ok=True)
        outputs = []
        for key, plot, name in [('channel', plot_channel, 'calibration.png'), ('band', plot_band, 'band.png'),
                                ('trim', plot_trim, 'trim_histogram.png'), ('two_tone', plot_two_tone, 'two_tone.png')]:
            path = os.path.join(args.out_folder, name)
            plot(plt, data[key], args.run, path)
            outputs.append(path)
    except PlotError as error:
        print('datasheet_plots: %s' % error, file=sys.stderr)
        return 1
    for path in outputs:
        print('generated %s' % path)
    return 0


if __name__ == '__main__':
    sys.exit(main())
