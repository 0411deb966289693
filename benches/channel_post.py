#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

integrate = getattr(np, 'trapezoid', None) or np.trapz

LO_PERIOD = 5e-9
TONES = {'conv_gain_db': 1e6, 'conv_gain_406_db': 6e6}
FUNDAMENTAL_IF = 2e6
FUNDAMENTAL_RF = 202e6
GATE_COLUMNS = ['v(xdut.xana.g_p)', 'v(xdut.xana.g_n)']
RF_PORT = 'v(rf_in)'
PORT_FLOOR = 10e-6
TONE_REFERENCE = 100e-6
TONE_START = 7.1e-6
SETTLE_BAND = 2e-3
FINAL_WINDOW = (9.1e-6, 10.1e-6)
GAIN_WINDOW = (8.1e-6, 10.1e-6)
DRIFT_SPAN = 1e-6
DRIFT_LATEST_END = 4e-6
TRIM_COLUMNS = ['v(trim5)', 'v(trim4)', 'v(trim3)', 'v(trim2)', 'v(trim1)', 'v(trim0)']


class MeasurementError(Exception):
    pass


def read_table(path):
    if not os.path.exists(path):
        raise MeasurementError('no waveform file %s' % path)
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != 'time':
            raise MeasurementError('%s has no vector names in its first line' % path)
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError('%s holds a line that is not numbers: %s' % (path, error))
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError('%s has %d columns for %d names' % (path, data.shape[1], len(header)))
    if not np.all(np.isfinite(data)):
        raise MeasurementError('%s holds a value that is not finite' % path)
    return {name: data[:, index] for index, name in enumerate(header)}


def crossing(time, signal, level, after=0.0):
    above = signal > level
    for index in range(1, len(time)):
        if time[index] >= after and above[index] and not above[index - 1]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[0] > start or time[-1] < stop - LO_PERIOD:
        raise MeasurementError('the run does not cover %.3g to %.3g s' % (start, stop))
    return integrate(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def period_means(time, signal, start, stop, period):
    edges = np.arange(start, stop + period / 2, period)
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (time >= low) & (time < high)
        if np.count_nonzero(inside) >= 2:
            centres.append(high)
            means.append(signal[inside].mean())
    return np.array(centres), np.array(means)


def phasor(time, signal, frequency, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16 or time[0] > start or time[-1] < stop - LO_PERIOD:
        raise MeasurementError('the run does not cover %.3g to %.3g s' % (start, stop))
    t, v = time[inside], signal[inside]
    span = t[-1] - t[0]
    v = v - integrate(v, t) / span
    return integrate(v * np.exp(-2j * math.pi * frequency * t), t) * 2 / span


def tone_amplitude(time, signal, frequency, start, stop):
    return abs(phasor(time, signal, frequency, start, stop))


def gate_drive(table, start, stop):
    """LO fundamental at each gate and the phase of g_p against g_n, 0 to 360 degrees."""
    missing = [name for name in GATE_COLUMNS if name not in table]
    if missing:
        raise MeasurementError('vector %s missing' % ', '.join(missing))
    time = table['time']
    frequency = 1 / LO_PERIOD
    stop = start + LO_PERIOD * math.floor((stop - start) / LO_PERIOD + 1e-6)
    positive, negative = (phasor(time, table[name], frequency, start, stop) for name in GATE_COLUMNS)
    if min(abs(positive), abs(negative)) < 1e-3:
        raise MeasurementError('no LO at the gates (%.3g and %.3g V)' % (abs(positive), abs(negative)))
    phase = math.degrees(np.angle(positive / negative)) % 360
    return {'lo_gate_phase_deg': phase, 'lo_swing_p_mv': abs(positive) * 1e3,
            'lo_swing_n_mv': abs(negative) * 1e3, 'lo_gate_cm_mv': abs(positive + negative) / 2 * 1e3}


def trim_code(table, time, at, vddd):
    index = min(np.searchsorted(time, at), len(time) - 1)
    code = 0
    for name in TRIM_COLUMNS:
        code = 2 * code + int(table[name][index] > vddd / 2)
    return code


def measure(table, vddd):
    for name in ['v(bb_p)', 'v(bb_n)', 'v(en)', 'v(cal_done)', 'i(vdda)', RF_PORT]:
        if name not in table:
            raise MeasurementError('vector %s missing' % name)
    time = table['time']
    diff = table['v(bb_p)'] - table['v(bb_n)']
    figures = {}

    enable = crossing(time, table['v(en)'], vddd / 2)
    if enable is None:
        raise MeasurementError('en never rises')
    done = crossing(time, table['v(cal_done)'], vddd / 2, after=enable)
    final = window_mean(time, diff, *FINAL_WINDOW)

    centres, means = period_means(time, diff, enable, TONE_START, LO_PERIOD)
    outside = np.nonzero(np.abs(means - final) > SETTLE_BAND)[0]
    settled = centres[outside[-1]] if len(outside) else enable
    notes = []
    rose = done is not None
    if not rose:
        done = time[-1]
        notes.append('cal_done never rose; cal_time_us is the length of the run')
    figures['cal_done_us'] = (done - enable) * 1e6
    figures['settle_us'] = (settled - enable) * 1e6
    figures['cal_time_us'] = (max(done, settled) - enable) * 1e6
    figures['final_offset_mv'] = abs(final) * 1e3
    figures['final_signed_mv'] = final * 1e3
    figures['idd_ma'] = -window_mean(time, table['i(vdda)'], *FINAL_WINDOW) * 1e3

    has_code = all(name in table for name in TRIM_COLUMNS)
    if has_code:
        figures['trim_code'] = trim_code(table, time, FINAL_WINDOW[0], vddd)

    # drift of the held code, from the first microsecond after cal_done to the final window
    if not rose:
        notes.append('no post_cal_drift_mv without cal_done')
    elif FINAL_WINDOW[1] - done < DRIFT_LATEST_END:
        notes.append('cal_done at %.3f us is too late for post_cal_drift_mv' % figures['cal_done_us'])
    elif has_code and trim_code(table, time, done, vddd) != trim_code(table, time, FINAL_WINDOW[1], vddd):
        notes.append('the trim code moved after cal_done; no post_cal_drift_mv')
    else:
        drift = final - window_mean(time, diff, done, done + DRIFT_SPAN)
        figures['post_cal_drift_mv'] = abs(drift) * 1e3
        figures['post_cal_drift_signed_mv'] = drift * 1e3

    if time[-1] >= GAIN_WINDOW[1] - LO_PERIOD:
        for name, frequency in TONES.items():
            amplitude = tone_amplitude(time, diff, frequency, *GAIN_WINDOW)
            if name == 'conv_gain_db':
                figures['if_amplitude_mv'] = amplitude * 1e3
            figures[name] = 20 * math.log10(max(amplitude, 1e-12) / TONE_REFERENCE)

        # fundamental rejection, with its tone checked at the port
        port = tone_amplitude(time, table[RF_PORT], FUNDAMENTAL_RF, *GAIN_WINDOW)
        if port < PORT_FLOOR:
            raise MeasurementError('no %g MHz tone at the RF port (%.3g uV)' % (FUNDAMENTAL_RF / 1e6, port * 1e6))
        leak = tone_amplitude(time, diff, FUNDAMENTAL_IF, *GAIN_WINDOW)
        figures['fundamental_port_uv'] = port * 1e6
        figures['fundamental_if_uv'] = leak * 1e6
        figures['fundamental_rejection_db'] = 20 * math.log10(figures['if_amplitude_mv'] * 1e-3 / max(leak, 1e-12))

    figures.update(gate_drive(table, *FINAL_WINDOW))
    return figures, notes


def main(argv):
    folder = os.environ.get('SIGNOFF_DIR', '.')
    path = argv[1] if len(argv) > 1 else os.path.join(folder, 'channel.txt')
    vddd = float(os.environ.get('SIGNOFF_VDDD', os.environ.get('SIGNOFF_VDD', '1.8')))
    try:
        figures, notes = measure(read_table(path), vddd)
    except MeasurementError as error:
        print('channel_post: %s' % error, file=sys.stderr)
        return 1
    for note in notes:
        print('note: %s' % note)
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
