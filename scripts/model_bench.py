#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

import bench_runner
from bench_runner import BenchError, environment, read_table, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LO_MHZ = 200.0
TONE_REFERENCE_V = 100e-6
LO_PERIOD_NS = 1e3 / LO_MHZ

# switch probe: odd part of the current at these voltages across the switches
PROBE_MV = (5.0, 30.0, 60.0)
PROBE_END_NS = 100.0
PROBE_PERIODS = 2

# sampled responses: IF and the bands about each LO harmonic that a sideband reaches
TABLE_BANDS = [(0.1, 10.0, 100), (190.0, 210.0, 40), (390.0, 410.0, 80), (590.0, 610.0, 40), (790.0, 810.0, 40)]
HARMONICS = 5

BAND_MHZ = [401.0, 402.0, 403.0, 404.0, 405.0, 406.0]
GAIN_DBM = -70.0
TWO_TONE_MHZ = (401.0, 401.1)
TWO_TONE_DBM = [-60.0, -55.0, -50.0, -45.0, -40.0]
TWO_TONE_WINDOW_US = 10.0
SLOW_IF_MHZ = 0.1
SLOPE_BAND = (2.7, 3.3)

TRANSISTOR_END_US = 2.0
TRANSISTOR_WINDOW_US = (1.0, 2.0)

# TIA block run: a tone whose third harmonic lands at the 1 MHz IF, at three output
# amplitudes, and one driven well past the output limit
TIA_TONE_MHZ = 1.0 / 3
TIA_AMPLITUDES_V = (0.05, 0.1, 0.2)
TIA_SETTLE_US = 0.5
TIA_STEP_NS = 5.0
TIA_LIMIT_DRIVE_V = 2.0
CUBIC_SLOPE_BAND = (2.0, 4.0)
LIMIT_FRACTION = 0.6
IF_MHZ = 1.0
SETTLING_BAND_MHZ = (0.1, 10.0)


def dbm_to_volts(dbm):
    """Peak voltage of a tone of this power across a matched 50 ohm load."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def includes(header, netlist):
    return ('.include %s\n.include %s\n.include %s/benches/application.inc\n'
            % (header, netlist, ROOT))


# switch conductance

def switch_deck(header, netlist):
    """Copies of the LO input and mixer as in the channel, each with its own probe voltage."""
    lines = ['antsubrx switch conductance over LO periods at three probe voltages',
             includes(header, netlist), 'vdda vdda 0 {vdd}', 'vref vref_supply 0 {vdd}',
             'ven en 0 {vdd}', 'venb enb 0 0']
    saved = []
    for k, probe in enumerate(PROBE_MV):
        lines += [
            'vlo{k} lo_src{k} 0 sin(0 0.632 {f}meg)'.format(k=k, f=LO_MHZ),
            'rlo{k} lo_src{k} lo_in{k} 50'.format(k=k),
            'xlobal{k} lo_in{k} lo_p{k} lo_n{k} lo_balun'.format(k=k),
            'xiref{k} vdda vref_supply iref{k} iref_source'.format(k=k),
            'xbias{k} iref{k} en enb vcm{k} ib_mix{k} ib_tia{k} ib_dac{k} ib_cmp{k} vdda 0 bias'.format(k=k),
            'vtia{k} ib_tia{k} vdda 0'.format(k=k),
            'vdac{k} ib_dac{k} vdda 0'.format(k=k),
            'vcmp{k} ib_cmp{k} vdda 0'.format(k=k),
            'xlo{k} lo_p{k} lo_n{k} g_p{k} g_n{k} vg{k} enb 0 lo_input'.format(k=k),
            'xmix{k} rf_p{k} rf_n{k} if_p{k} if_n{k} g_p{k} g_n{k} vg{k} vcm{k} ib_mix{k} 0 vdda 0 mixer'.format(k=k),
            # RF pins a probe voltage either side of vcm, IF pins on vcm through current sensors
            'erfp{k} rf_p{k} rfs_p{k} vcm{k} 0 1'.format(k=k),
            'vdp{k} rfs_p{k} 0 {d}m'.format(k=k, d=probe),
            'erfn{k} rf_n{k} rfs_n{k} vcm{k} 0 1'.format(k=k),
            'vdn{k} rfs_n{k} 0 -{d}m'.format(k=k, d=probe),
            'eifp{k} ifs_p{k} 0 vcm{k} 0 1'.format(k=k),
            'vsp{k} ifs_p{k} if_p{k} 0'.format(k=k),
            'eifn{k} ifs_n{k} 0 vcm{k} 0 1'.format(k=k),
            'vsn{k} ifs_n{k} if_n{k} 0'.format(k=k),
        ]
        saved += ['i(vsp%d)' % k, 'i(vsn%d)' % k]
    start = PROBE_END_NS - PROBE_PERIODS * LO_PERIOD_NS
    lines += ['.control', 'save ' + ' '.join(saved),
              'tran 5p %gn %gn 10p' % (PROBE_END_NS, start),
              'set wr_singlescale', 'set wr_vecnames', 'wrdata switch.txt ' + ' '.join(saved),
              '.endc', '.end', '']
    return '\n'.join(lines), saved


def fourier(time_ns, values, harmonics):
    """Complex coefficients c_k of values = sum c_k exp(j k w_LO t), over whole LO periods."""
    start = time_ns[-1] - PROBE_PERIODS * LO_PERIOD_NS
    grid = np.linspace(start, time_ns[-1], 128 * PROBE_PERIODS, endpoint=False)
    sampled = np.interp(grid, time_ns, values)
    return [np.mean(sampled * np.exp(-2j * math.pi * k * LO_MHZ * 1e-3 * grid)) for k in range(harmonics)]


def switch_terms(data):
    """g(t) and g3(t) harmonics of one side from the odd part of the probe currents."""
    time_ns = data[:, 0] * 1e9
    if time_ns[-1] - time_ns[0] < PROBE_PERIODS * LO_PERIOD_NS * 0.99:
        raise BenchError('the switch run covers %.2f ns' % (time_ns[-1] - time_ns[0]))
    deltas = np.array(PROBE_MV) * 1e-3
    ratios = []
    for k, delta in enumerate(deltas):
        # current into if_p leaves through its sensor, against the sensor's sign
        into_p = -data[:, 1 + 2 * k]
        into_n = -data[:, 2 + 2 * k]
        ratios.append((into_p - into_n) / (2 * delta))
    ratios = np.array(ratios)
    powers = np.vander(deltas ** 2, len(deltas), increasing=True)
    terms = np.linalg.solve(powers, ratios)
    conductance = fourier(time_ns, terms[0], HARMONICS)
    cubic = fourier(time_ns, terms[1], 3)
    if conductance[0].real <= 0 or abs(conductance[2]) <= 0:
        raise BenchError('the switches show no conductance (g0 = %.4g S)' % conductance[0].real)
    return conductance, cubic[2]


# small-signal responses

def response_deck(header, netlist):
    """RF network Thevenin, TIA input impedance and transimpedance, in every band."""
    lines = ['antsubrx RF network and TIA responses', includes(header, netlist),
             '.include %s/spice/antsubrx_analog.spice' % ROOT,
             'vdda vdda 0 {vdd}', 'vref vref_supply 0 {vdd}', 'ven en 0 {vdd}', 'venb enb 0 0',

             # network: open-circuit voltage per volt of tone, then one side's impedance
             'vrf rf_src 0 dc 0 ac 2', 'rrf rf_src rf_in 50', 'xrfbal rf_in bal_p bal_n rf_balun',
             'xrfnet bal_p bal_n rfo_p rfo_n rf_network', 'rop rfo_p 0 1g', 'ron rfo_n 0 1g',
             'vrz rz_src 0 0', 'rrz rz_src rz_in 50', 'xrzbal rz_in balz_p balz_n rf_balun',
             'xrznet balz_p balz_n rfz_p rfz_n rf_network', 'rzp rfz_p 0 1g', 'rzn rfz_n 0 1g',
             'izp 0 rfz_p dc 0 ac 1', 'izn rfz_n 0 dc 0 ac 1',

             # TIA with its loads, as in the channel; the mixer copy feeds vcm and leaves if_p alone
             'xiref vdda vref_supply iref iref_source',
             'xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias',
             'xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda 0 tia',
             'xmix vcm vcm vcm vcm vg vg vg vcm ib_mix 0 vdda 0 mixer',
             'cbb_p bb_p 0 2p', 'cbb_n bb_n 0 2p',
             'vt5 t5 0 {vdd}', 'vt4 t4 0 0', 'vt3 t3 0 0', 'vt2 t2 0 0', 'vt1 t1 0 0', 'vt0 t0 0 0',
             'vhalf half 0 0', 'vpre pre_en 0 {vdd}', 'vclk cmp_clk 0 0',
             'xdac t0 t1 t2 t3 t4 t5 half if_p if_n ib_dac en enb vdda 0 trim_dac',
             'xcmp bb_p bb_n cmp_clk pre_en cmp_out ib_cmp vdda 0 comparator',
             'iin_p 0 if_p dc 0 ac 1', 'iin_n if_n 0 dc 0 ac 1',
             '.control', 'set wr_singlescale', 'set wr_vecnames']
    for index, (low, high, steps) in enumerate(TABLE_BANDS):
        lines += ['ac lin %d %gmeg %gmeg' % (steps + 1, low, high),
                  'let gain = v(rfo_p) - v(rfo_n)',
                  'let source_z = (v(rfz_p) - v(rfz_n)) / 2',
                  'let input_z = (v(if_p) - v(if_n)) / 2',
                  'let transimpedance = v(bb_p) - v(bb_n)',
                  'let gain_re = real(gain)', 'let gain_im = imag(gain)',
                  'let source_re = real(source_z)', 'let source_im = imag(source_z)',
                  'let input_re = real(input_z)', 'let input_im = imag(input_z)',
                  'let trans_re = real(transimpedance)', 'let trans_im = imag(transimpedance)',
                  'wrdata response_%d.txt %s' % (index, ' '.join(RESPONSE_NAMES))]
    lines += ['.endc', '.end', '']
    return '\n'.join(lines)


RESPONSE_NAMES = ['gain_re', 'gain_im', 'source_re', 'source_im', 'input_re', 'input_im', 'trans_re', 'trans_im']


# transistor conversion gain

def transistor_deck(header, netlist):
    lines = ['antsubrx conversion gain on transistors, 401 MHz at -70 dBm into 1 MHz, from the operating point',
             includes(header, netlist), '.include %s/spice/antsubrx_analog.spice' % ROOT,
             'vdda vdda 0 {vdd}', 'vref vref_supply 0 {vdd}', 'ven en 0 {vdd}', 'venb enb 0 0',
             'vt5 t5 0 {vdd}', 'vt4 t4 0 0', 'vt3 t3 0 0', 'vt2 t2 0 0', 'vt1 t1 0 0', 'vt0 t0 0 0',
             'vhalf half 0 0',
             'vlo lo_src 0 sin(0 0.632 %gmeg)' % LO_MHZ, 'rlo lo_src lo_in 50', 'xlobal lo_in lo_p lo_n lo_balun',
             'vrf rf_src 0 sin(0 %g 401meg)' % (2 * dbm_to_volts(GAIN_DBM)),
             'rrf rf_src rf_in 50', 'xrfbal rf_in bal_p bal_n rf_balun', 'xrfnet bal_p bal_n rf_p rf_n rf_network',
             'xiref vdda vref_supply iref iref_source',
             'xana rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half 0 0 0 cmp_out bb_p bb_n vdda 0 antsubrx_analog',
             'cbp bb_p 0 2p', 'cbn bb_n 0 2p',
             '.option reltol=3e-4 klu',
             '.control', 'save v(bb_p) v(bb_n)',
             'tran 50p %gu 0 100p' % TRANSISTOR_END_US,
             'linearize', 'let diff = v(bb_p) - v(bb_n)',
             'set wr_singlescale', 'set wr_vecnames', 'wrdata transistor.txt diff',
             '.endc', '.end', '']
    return '\n'.join(lines)


def tone_phasor(time_s, signal, frequency, start, stop):
    """Complex peak amplitude of one tone by correlation over the window, which holds whole periods."""
    inside = (time_s >= start - 1e-15) & (time_s <= stop + 1e-15)
    if np.count_nonzero(inside) < 16 or time_s[0] > start + 1e-12 or time_s[-1] < stop - 1e-12:
        raise BenchError('the record does not cover %.3g to %.3g s' % (start, stop))
    t, v = time_s[inside], signal[inside]
    weights = np.ones_like(t)
    weights[0] = weights[-1] = 0.5
    span = t[-1] - t[0]
    step = span / (len(t) - 1)
    if np.max(np.abs(np.diff(t) - step)) > step * 1e-3:
        raise BenchError('the record is not on a uniform grid')
    v = v - np.sum(weights * v) / np.sum(weights)
    return np.sum(weights * v * np.exp(-2j * math.pi * frequency * t)) / np.sum(weights) * 2


def tone_amplitude(time_s, signal, frequency, start, stop):
    return abs(tone_phasor(time_s, signal, frequency, start, stop))


def gain_db(amplitude_v, tone_v=TONE_REFERENCE_V):
    return 20 * math.log10(max(amplitude_v, 1e-30) / tone_v)


def intercept(tone_dbm, fundamental_dbv, im3_dbv):
    """IIP3 from the two lowest levels, with the slopes of both lines over all levels."""
    tone = np.asarray(tone_dbm, dtype=float)
    fundamental = np.asarray(fundamental_dbv, dtype=float)
    im3 = np.asarray(im3_dbv, dtype=float)
    if len(tone) < 2 or len(set(tone)) != len(tone):
        raise BenchError('two-tone levels are missing or repeated')
    fundamental_slope = np.polyfit(tone, fundamental, 1)[0]
    im3_slope = np.polyfit(tone, im3, 1)[0]
    lowest = np.argsort(tone)[:2]
    points = tone[lowest] + (fundamental[lowest] - im3[lowest]) / 2
    return float(np.mean(points)), float(fundamental_slope), float(im3_slope)


# TIA block: third-order term, output limit and settling

def loaded_response(table, source_ohm):
    """Rows of the IF band, with the differential output per ampere into the TIA inputs when
    each input also sees source_ohm to its return."""
    low, high = SETTLING_BAND_MHZ
    band = (table[:, 0] >= low - 1e-9) & (table[:, 0] <= high + 1e-9)
    if np.count_nonzero(band) < 8:
        raise BenchError('the response table has %d points from %g to %g MHz' % (np.count_nonzero(band), low, high))
    input_z = table[band, 5] + 1j * table[band, 6]
    transimpedance = table[band, 7] + 1j * table[band, 8]
    return table[band, 0], transimpedance * source_ohm / (source_ohm + input_z)


def if_source_ohm(conductance, table):
    """Source resistance of one side at the IF: the switches' mean resistance and the RF network."""
    return 1 / conductance[0].real + float(np.interp(IF_MHZ, table[:, 0], table[:, 3]))


def settling_time_ns(mhz, response):
    """Time constant of one pole fitted to the loaded response, 1/|H|^2 linear in frequency squared."""
    omega = 2 * math.pi * np.asarray(mhz) * 1e6
    magnitude = np.abs(response)
    slope, offset = np.polyfit(omega ** 2, 1 / magnitude ** 2, 1)
    if slope <= 0 or offset <= 0:
        raise BenchError('the TIA response does not fall as one pole (fit %.3g, %.3g)' % (offset, slope))
    tau = math.sqrt(slope / offset)
    fitted = 1 / np.sqrt(offset * (1 + (omega * tau) ** 2))
    misfit = np.max(np.abs(fitted / magnitude - 1))
    if misfit > 0.1:
        raise BenchError('one pole misses the TIA response by %.0f%%' % (100 * misfit))
    return tau * 1e9


def tia_deck(header, netlist, source_ohm, tone_amperes):
    """TIA copies as in the channel, each input returned through source_ohm to vcm, and each
    driven by a differential tone current."""
    lines = ['antsubrx TIA third-order term and output limit', includes(header, netlist),
             'vdda vdda 0 {vdd}', 'vref vref_supply 0 {vdd}', 'ven en 0 {vdd}', 'venb enb 0 0',
             'vt5 t5 0 {vdd}', 'vt4 t4 0 0', 'vt3 t3 0 0', 'vt2 t2 0 0', 'vt1 t1 0 0', 'vt0 t0 0 0',
             'vhalf half 0 {vdd}', 'vpre pre_en 0 {vdd}', 'vclk cmp_clk 0 0']
    for k, amperes in enumerate(tone_amperes):
        lines += [
            'xiref{k} vdda vref_supply iref{k} iref_source'.format(k=k),
            'xbias{k} iref{k} en enb vcm{k} ib_mix{k} ib_tia{k} ib_dac{k} ib_cmp{k} vdda 0 bias'.format(k=k),
            'xmix{k} vcm{k} vcm{k} vcm{k} vcm{k} vg{k} vg{k} vg{k} vcm{k} ib_mix{k} 0 vdda 0 mixer'.format(k=k),
            'xtia{k} if_p{k} if_n{k} bb_p{k} bb_n{k} bb_p{k} bb_n{k} vcm{k} ib_tia{k} en enb vdda 0 tia'.format(k=k),
            'xdac{k} t0 t1 t2 t3 t4 t5 half if_p{k} if_n{k} ib_dac{k} en enb vdda 0 trim_dac'.format(k=k),
            'xcmp{k} bb_p{k} bb_n{k} cmp_clk pre_en cmp_out{k} ib_cmp{k} vdda 0 comparator'.format(k=k),
            'cbp{k} bb_p{k} 0 2p'.format(k=k), 'cbn{k} bb_n{k} 0 2p'.format(k=k),
            'eret{k} ret{k} 0 vcm{k} 0 1'.format(k=k),
            'rsp{k} if_p{k} ret{k} {r:.6g}'.format(k=k, r=source_ohm),
            'rsn{k} if_n{k} ret{k} {r:.6g}'.format(k=k, r=source_ohm),
            'iin{k} if_n{k} if_p{k} sin(0 {a:.6g} {f:.9g}meg)'.format(k=k, a=amperes, f=TIA_TONE_MHZ)]
    end_us = TIA_SETTLE_US + 1 / TIA_TONE_MHZ
    tones = ['tone%d' % k for k in range(len(tone_amperes))]
    lines += ['.option reltol=3e-4 klu', '.control',
              'save ' + ' '.join('v(bb_p%d) v(bb_n%d)' % (k, k) for k in range(len(tone_amperes))),
              'tran %gn %gu 0 %gn' % (TIA_STEP_NS, end_us, TIA_STEP_NS), 'linearize']
    lines += ['let tone%d = v(bb_p%d) - v(bb_n%d)' % (k, k, k) for k in range(len(tone_amperes))]
    lines += ['set wr_singlescale', 'set wr_vecnames', 'wrdata tia_tones.txt ' + ' '.join(tones),
              '.endc', '.end', '']
    return '\n'.join(lines), tones


def tia_terms(tones, drive_v):
    """Cubic coefficient of the output from the third harmonic of each tone but the last, and
    the output limit as the peak of the last, which is driven to drive_v if linear."""
    time_s = tones[:, 0]
    start = TIA_SETTLE_US * 1e-6
    stop = start + 1e-6 / TIA_TONE_MHZ
    if tones.shape[1] < 4:
        raise BenchError('the TIA run has %d tones' % (tones.shape[1] - 1))
    amplitudes, thirds = [], []
    for k in range(1, tones.shape[1] - 1):
        first = tone_phasor(time_s, tones[:, k], TIA_TONE_MHZ * 1e6, start, stop)
        third = tone_phasor(time_s, tones[:, k], 3 * TIA_TONE_MHZ * 1e6, start, stop)
        if abs(first) <= 0 or abs(third) <= 0:
            raise BenchError('TIA tone %d has no output' % (k - 1))
        amplitudes.append(abs(first))
        thirds.append(abs(third) * np.sign((third / first ** 3).real))
    amplitudes = np.array(amplitudes)
    thirds = np.array(thirds)
    if np.any(np.diff(np.sort(amplitudes)) <= 0):
        raise BenchError('the TIA tones do not differ in amplitude')
    if len(set(np.sign(thirds))) != 1:
        raise BenchError('the TIA third harmonic changes sign between tones')
    slope = np.polyfit(np.log(amplitudes), np.log(np.abs(thirds)), 1)[0]
    if not CUBIC_SLOPE_BAND[0] <= slope <= CUBIC_SLOPE_BAND[1]:
        raise BenchError('the TIA third harmonic grows with slope %.2f, not near 3' % slope)
    cubic = 4 * np.sum(thirds * amplitudes ** 3) / np.sum(amplitudes ** 6)

    inside = (time_s >= start - 1e-15) & (time_s <= stop + 1e-15)
    clipped = tones[inside, -1]
    limit = min(clipped.max(), -clipped.min())
    if limit <= 0 or limit > LIMIT_FRACTION * drive_v:
        raise BenchError('the TIA output reaches %.3f V of %.3f V, short of its limit' % (limit, drive_v))
    return float(cubic), float(limit), float(slope)


# model runs

def band_table(folder):
    """Every response band, sorted by frequency, as rows of (MHz, four complex values)."""
    rows = []
    for index in range(len(TABLE_BANDS)):
        data = read_table(os.path.join(folder, 'response_%d.txt' % index), RESPONSE_NAMES)
        if data.shape[0] != TABLE_BANDS[index][2] + 1:
            raise BenchError('response band %d has %d points' % (index, data.shape[0]))
        rows.append(data)
    table = np.concatenate(rows)
    table[:, 0] *= 1e-6
    return table[np.argsort(table[:, 0])]


def model_parameters(conductance, cubic, table, tia):
    lines = ['dut.tia.%s = %.9e;' % (name, tia[name]) for name in ['cubic_per_v2', 'limit_v', 'settling_ns']]
    for q, value in enumerate(conductance):
        lines.append('dut.rf.conductance_re[%d] = %.9e;' % (q, value.real))
        lines.append('dut.rf.conductance_im[%d] = %.9e;' % (q, value.imag))
    lines.append('dut.rf.cubic_re = %.9e;' % cubic.real)
    lines.append('dut.rf.cubic_im = %.9e;' % cubic.imag)
    names = ['table_mhz', 'source_gain_re', 'source_gain_im', 'source_z_re', 'source_z_im',
             'input_z_re', 'input_z_im', 'transimpedance_re', 'transimpedance_im']
    for k, row in enumerate(table):
        for name, value in zip(names, row):
            lines.append('dut.rf.%s[%d] = %.9e;' % (name, k, value))
    lines.append('dut.rf.table_points = %d;' % len(table))
    return lines


MODEL_BENCH = '''`timescale 1ns / 1ps

module model_tones;

    logic       en = 1'b0;
    logic       clk_cal = 1'b0;
    logic       cal_done;
    logic [5:0] trim;
    real        bb_p;
    real        bb_n;
    real        tone_a_v = 0.0;
    real        tone_a_mhz = 401.0;
    real        tone_b_v = 0.0;
    real        tone_b_mhz = 401.1;
    int         record;

    antsubrx_model dut (
        .en(en), .clk_cal(clk_cal), .lo_mhz(%(lo_mhz)g),
        .tone_a_v(tone_a_v), .tone_a_mhz(tone_a_mhz), .tone_b_v(tone_b_v), .tone_b_mhz(tone_b_mhz),
        .cal_done(cal_done), .trim(trim), .bb_p(bb_p), .bb_n(bb_n)
    );

    // samples fall 1 ns after the model's 2 ns grid, so each reads a settled value
    task automatic capture(input int segment, input real span_ns);
        #101;
        repeat (int'(span_ns / 2.0) + 1) begin
            $fdisplay(record, "%%0d %%.3f %%.12e", segment, $realtime, bb_p - bb_n);
            #2;
        end
    endtask

    initial begin
        record = $fopen("model_tones.txt", "w");
%(parameters)s

        // enabled with the clock held, so the code stays at mid-scale
        en = 1'b1;
        #1000;
%(runs)s
        $fclose(record);
        $display("segments = %(segments)d");
        $finish;
    end

endmodule
'''


def model_bench_text(parameters):
    runs = []
    segment = 0
    for mhz in BAND_MHZ:
        runs.append('        tone_a_v = %.9e; tone_a_mhz = %g; tone_b_v = 0.0;' % (dbm_to_volts(GAIN_DBM), mhz))
        runs.append('        capture(%d, 1000.0);' % segment)
        segment += 1
    for dbm in TWO_TONE_DBM:
        runs.append('        tone_a_v = %.9e; tone_a_mhz = %g; tone_b_v = %.9e; tone_b_mhz = %g;'
                    % (dbm_to_volts(dbm), TWO_TONE_MHZ[0], dbm_to_volts(dbm), TWO_TONE_MHZ[1]))
        runs.append('        capture(%d, %g);' % (segment, TWO_TONE_WINDOW_US * 1e3))
        segment += 1
    return MODEL_BENCH % {'lo_mhz': LO_MHZ, 'parameters': '\n'.join('        ' + line for line in parameters),
                          'runs': '\n'.join(runs), 'segments': segment}


def run_model(folder, parameters):
    output = bench_runner.run_model(folder, 'model_tones', model_bench_text(parameters))
    expected = len(BAND_MHZ) + len(TWO_TONE_DBM)
    if 'segments = %d' % expected not in output:
        raise BenchError('the model ran fewer than %d segments (see %s)'
                         % (expected, os.path.join(folder, 'model_tones.log')))
    return read_segments(os.path.join(folder, 'model_tones.txt'), expected)


def read_segments(path, expected):
    if not os.path.isfile(path):
        raise BenchError('no model record %s' % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError('%s holds a line that is not numbers: %s' % (path, error))
    if data.shape[1] != 3:
        raise BenchError('%s has %d columns' % (path, data.shape[1]))
    segments = []
    for index in range(expected):
        rows = data[data[:, 0] == index]
        if len(rows) < 16:
            raise BenchError('model segment %d is missing' % index)
        segments.append((rows[:, 1] * 1e-9, rows[:, 2]))
    return segments


def main():
    values = environment()
    folder = values['SIGNOFF_DIR']
    header = values['SIGNOFF_HEADER']
    netlist = values['SIGNOFF_NETLIST']

    text, saved = switch_deck(header, netlist)
    run_deck(folder, 'switch', text)
    conductance, cubic = switch_terms(read_table(os.path.join(folder, 'switch.txt'), saved))
    print('note: switch conductance harmonics of f_LO (mS): ' + ', '.join('%.4g' % (abs(value) * 1e3)
                                                                           for value in conductance))
    print('note: third-order term at 2 f_LO %.4g mA/V3' % (abs(cubic) * 1e3))

    run_deck(folder, 'response', response_deck(header, netlist))
    table = band_table(folder)

    source_ohm = if_source_ohm(conductance, table)
    mhz, response = loaded_response(table, source_ohm)
    tia = {'settling_ns': settling_time_ns(mhz, response)}
    tone_gain = abs(np.interp(TIA_TONE_MHZ, mhz, response.real) + 1j * np.interp(TIA_TONE_MHZ, mhz, response.imag))
    drives = list(TIA_AMPLITUDES_V) + [TIA_LIMIT_DRIVE_V]
    text, tones = tia_deck(header, netlist, source_ohm, [amplitude / tone_gain for amplitude in drives])
    run_deck(folder, 'tia', text)
    tia['cubic_per_v2'], tia['limit_v'], slope = tia_terms(read_table(os.path.join(folder, 'tia_tones.txt'), tones),
                                                           TIA_LIMIT_DRIVE_V)
    print('note: TIA at %.1f ohm a side: settling %.2f ns, cubic %.4g /V2 (third harmonic slope %.2f), limit %.3f V'
          % (source_ohm, tia['settling_ns'], tia['cubic_per_v2'], slope, tia['limit_v']))

    run_deck(folder, 'transistor', transistor_deck(header, netlist))
    data = read_table(os.path.join(folder, 'transistor.txt'), ['diff'])
    start, stop = (value * 1e-6 for value in TRANSISTOR_WINDOW_US)
    transistor = gain_db(tone_amplitude(data[:, 0], data[:, 1], 1e6, start, stop))

    segments = run_model(folder, model_parameters(conductance, cubic, table, tia))
    band = []
    for (time_s, signal), mhz in zip(segments, BAND_MHZ):
        if_hz = abs(mhz - 2 * LO_MHZ) * 1e6
        band.append(gain_db(tone_amplitude(time_s, signal, if_hz, time_s[0], time_s[-1])))
    with open(os.path.join(folder, 'band.csv'), 'w') as handle:
        handle.write('f_rf_mhz,gain_db\n')
        for mhz, value in zip(BAND_MHZ, band):
            handle.write('%g,%.4f\n' % (mhz, value))

    low, high = TWO_TONE_MHZ
    fundamental_hz = (low - 2 * LO_MHZ) * 1e6
    im3_hz = (2 * low - high - 2 * LO_MHZ) * 1e6
    rows = []
    for (time_s, signal), dbm in zip(segments[len(BAND_MHZ):], TWO_TONE_DBM):
        fundamental = tone_amplitude(time_s, signal, fundamental_hz, time_s[0], time_s[-1])
        im3 = tone_amplitude(time_s, signal, im3_hz, time_s[0], time_s[-1])
        rows.append((dbm, 20 * math.log10(fundamental), 20 * math.log10(max(im3, 1e-30))))
    with open(os.path.join(folder, 'two_tone.csv'), 'w') as handle:
        handle.write('tone_dbm,fundamental_dbv,im3_dbv\n')
        for row in rows:
            handle.write('%g,%.4f,%.4f\n' % row)
    iip3, fundamental_slope, im3_slope = intercept(*zip(*rows))
    print('note: two-tone slopes %.3f (fundamental) and %.3f (third order)' % (fundamental_slope, im3_slope))
    if not SLOPE_BAND[0] <= im3_slope <= SLOPE_BAND[1] or not 0.9 <= fundamental_slope <= 1.1:
        raise BenchError('the two-tone slopes are %.3f and %.3f, not 1 and 3' % (fundamental_slope, im3_slope))

    model = band[0]
    print('conv_gain_db = %.6g' % model)
    print('transistor_gain_db = %.6g' % transistor)
    print('gain_error_db = %.6g' % abs(model - transistor))
    print('conv_gain_406_db = %.6g' % band[-1])
    print('iip3_dbm = %.6g' % iip3)
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except BenchError as error:
        print('model_bench: %s' % error, file=sys.stderr)
        sys.exit(1)
