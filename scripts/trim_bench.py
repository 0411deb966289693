#!/usr/bin/env python3
import math
import os
import re
import sys

import numpy as np

import bench_runner
from bench_runner import BenchError, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

OFFSET_COPIES = 24
OFFSET_DECK_COPIES = 4
DAC_COPIES = 12
DAC_DECK_COPIES = 4
COMPARATOR_COPIES = 12
CHANNELS = 10000
CHANNEL_SEED = 20261219
OFFSET_SEED = 101
DAC_SEED = 202
COMPARATOR_SEED = 303

# bisection window and width of the comparator trip point
SEARCH_MV = 6.0
SEARCH_STEPS = 8

# the DAC sweep: nine segments of one unit, each pin ramped up and down within its own
DAC_SEGMENTS = 9
DAC_RAMP_STEP = 0.25

# one decision each, at the first clock edge after the operating point
CLOCK_EDGE_NS = 5
DECISION_END_NS = 10
DECISION_STEP_NS = 0.2

# the LO's systematic part: mean over whole LO periods after its start-up
LO_WINDOW_US = (0.5, 1.0)
SHARE_LIMIT_MV = 4.0

# a 16-code DAC step after that window, with the LO still running, for the settling time
LO_PERIOD_NS = 5.0
STEP_BIT = 4
STEP_END_US = 1.25
STEP_FINAL_NS = 25.0
STEP_LEAST_MV = 8.0
STEP_DRIFT = 0.01

# preamp noise, integrated over a band that holds all of its bandwidth
NOISE_BAND_HZ = (1e3, 10e9)
NOISE_POINTS_PER_DECADE = 10


def environment():
    values = bench_runner.environment(['SIGNOFF_VDD'])
    values['SIGNOFF_VDDD'] = os.environ.get('SIGNOFF_VDDD', values['SIGNOFF_VDD'])
    return values


def mismatch_header(header_text, seed):
    """Copy of the corner's header with mismatch on and a seed of this bench's own."""
    lines = header_text.splitlines()
    switched = 0
    out = []
    for line in lines:
        if re.match(r'\s*\.param\s+MC_MM_SWITCH\s*=', line, re.I):
            out.append('.param MC_MM_SWITCH=1')
            switched += 1
        elif re.match(r'\s*\.option\s', line, re.I) and re.search(r'\bseed\s*=', line, re.I):
            out.append(re.sub(r'\bseed\s*=\s*\S+', 'seed=%d' % seed, line, flags=re.I))
        else:
            out.append(line)
    if switched != 1:
        raise BenchError('the header has %d MC_MM_SWITCH lines, not one' % switched)
    if not any(re.search(r'\bseed=%d\b' % seed, line) for line in out):
        out.append('.option seed=%d' % seed)
    return '\n'.join(out) + '\n'


def figures(output, name):
    """Values printed as 'name INDEX = VALUE', in index order."""
    found = {}
    for index, value in re.findall(r'^%s (\d+) = (\S+)\s*$' % re.escape(name), output, re.M):
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise BenchError('%s %s is not a number: %s' % (name, index, value))
    if not found:
        raise BenchError('no %s in the output' % name)
    count = max(found) + 1
    if sorted(found) != list(range(count)):
        raise BenchError('%s is missing copies' % name)
    values = np.array([found[k] for k in range(count)])
    if not np.all(np.isfinite(values)):
        raise BenchError('%s holds a value that is not finite' % name)
    return values


def single(output, name):
    found = re.findall(r'^%s = (\S+)\s*$' % re.escape(name), output, re.M)
    if len(found) != 1:
        raise BenchError('%d lines of %s, not one' % (len(found), name))
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError('%s is not a number: %s' % (name, found[0]))
    if not math.isfinite(value):
        raise BenchError('%s is not finite' % name)
    return value


def check_draws_differ(name, values, least):
    """Mismatch that is off gives equal copies. A bisection ends on a grid, so two draws
    may share a value, but most must differ."""
    values = np.asarray(values, dtype=float)
    spread = values.max() - values.min() if len(values) else 0.0
    distinct = len(np.unique(np.round(values, 9)))
    print('note: %s draws: %d distinct of %d, spread %.4g' % (name, distinct, len(values), spread))
    if len(values) < 2 or 2 * distinct < len(values) or spread <= least:
        raise BenchError('%s draws do not differ from copy to copy' % name)


# decks

CHANNEL_COPY = '''
.subckt channel_copy bb_p bb_n lo_p lo_n t5 t4 t3 t2 t1 t0 half vdda vref_supply
vrf rf_src 0 0
rrf rf_src rf_in 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network
xiref vdda vref_supply iref iref_source
xana rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half 0 0 0 cmp_out bb_p bb_n vdda 0 antsubrx_analog
ven en 0 {vdd}
venb enb 0 0
cbp bb_p 0 2p
cbn bb_n 0 2p
.ends
'''

SUPPLIES = '''
vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 {vdd}
'''


def includes(header, netlist):
    return ('.include %s\n.include %s\n.include %s/benches/application.inc\n'
            '.include %s/spice/antsubrx_analog.spice\n' % (header, netlist, ROOT, ROOT))


def offset_deck(header, netlist, copies):
    lines = ['antsubrx pre-trim offset draws, one operating point of %d channel copies' % copies,
             includes(header, netlist), CHANNEL_COPY, SUPPLIES,
             'vlo_p lo_p 0 0', 'vlo_n lo_n 0 0']
    for k in range(copies):
        lines.append('xc%d bbp%d bbn%d lo_p lo_n t5 t4 t3 t2 t1 t0 half vdda vref_supply channel_copy' % (k, k, k))
    lines += ['.control', 'op']
    for k in range(copies):
        lines.append('let d%d = (v(bbp%d) - v(bbn%d)) * 1e3' % (k, k, k))
        lines.append('echo "offset %d = $&d%d"' % (k, k))
    lines += ['.endc', '.end', '']
    return '\n'.join(lines)


def lo_deck(header, netlist):
    """One nominal channel: the operating point, then the LO running from it, and a DAC step
    at the end of the averaging window."""
    start, stop = LO_WINDOW_US
    step_pin = 'vt%d t%d 0 0' % (STEP_BIT, STEP_BIT)
    supplies = SUPPLIES.replace(step_pin, 'vt%d t%d 0 pulse(0 {vdd} %gu 1n 1n 1 2)' % (STEP_BIT, STEP_BIT, stop))
    if supplies == SUPPLIES:
        raise BenchError('no pin t%d to step' % STEP_BIT)
    lines = ['antsubrx systematic offset of the running LO and DAC settling, nominal channel',
             includes(header, netlist), CHANNEL_COPY, supplies,
             'vlo lo_src 0 sin(0 0.632 200meg)', 'rlo lo_src lo_in 50', 'xlobal lo_in lo_p lo_n lo_balun',
             'xc0 bbp0 bbn0 lo_p lo_n t5 t4 t3 t2 t1 t0 half vdda vref_supply channel_copy',
             '.option reltol=3e-4',
             '.control',
             'op',
             'let still = (v(bbp0) - v(bbn0)) * 1e3',
             'echo "still_mv = $&still"',
             'save v(bbp0) v(bbn0)',
             'tran 50p %gu 0 200p' % STEP_END_US,
             'let diff = v(bbp0) - v(bbn0)',
             'meas tran running avg diff from=%gu to=%gu' % (start, stop),
             'let running_mv = running * 1e3',
             'echo "running_mv = $&running_mv"',
             'linearize',
             'let step_mv = (v(bbp0) - v(bbn0)) * 1e3',
             'set wr_singlescale', 'set wr_vecnames', 'wrdata lo_step.txt step_mv',
             '.endc', '.end', '']
    return '\n'.join(lines)


def settling_ns(time_s, output_mv, step_s):
    """Time constant of a DAC step, from the output averaged over whole LO periods: half the
    time from 1/e to 1/e^3 of the step left."""
    time_ns = (np.asarray(time_s) - step_s) * 1e9
    output = np.asarray(output_mv, dtype=float)
    spacing = np.diff(time_ns)
    if len(time_ns) < 3 or np.max(np.abs(spacing - spacing[0])) > spacing[0] * 1e-3:
        raise BenchError('the step record is not on a uniform grid')
    width = int(round(LO_PERIOD_NS / spacing[0]))
    if width < 4 or time_ns[0] > -2 * LO_PERIOD_NS:
        raise BenchError('the step record does not start before the step')
    smooth = np.convolve(output, np.ones(width) / width, mode='valid')
    centre = time_ns[width // 2: width // 2 + len(smooth)]
    before = smooth[centre < -LO_PERIOD_NS / 2][-1]
    tail = smooth[centre > centre[-1] - STEP_FINAL_NS]
    final = np.mean(tail)
    size = final - before
    if abs(size) < STEP_LEAST_MV:
        raise BenchError('the DAC step moved the output by %.3f mV only' % size)
    if abs(tail[-1] - tail[0]) > STEP_DRIFT * abs(size):
        raise BenchError('the DAC step still moves by %.3f mV at the end of the record' % (tail[-1] - tail[0]))
    left = (smooth - final) / (before - final)
    after = centre > 0

    def crossing(level):
        above = np.nonzero(after & (np.abs(left) > level))[0]
        if len(above) == 0 or above[-1] + 1 >= len(centre) or centre[above[-1]] > centre[-1] - STEP_FINAL_NS:
            raise BenchError('the DAC step has not settled to %.3f of its size' % level)
        k = above[-1]
        fraction = (abs(left[k]) - level) / (abs(left[k]) - abs(left[k + 1]))
        return centre[k] + fraction * (centre[k + 1] - centre[k])

    return (crossing(math.exp(-3)) - crossing(math.exp(-1))) / 2, size


def noise_deck(header, netlist, vddd):
    """The preamp at its trip point with the latch in reset. ngspice has no periodic noise
    analysis, so the comparator's noise is an estimate from the preamp's .noise alone, and
    the latch's own noise, divided by the preamp gain, is left out."""
    low, high = NOISE_BAND_HZ
    return '\n'.join([
        'antsubrx comparator preamp noise', '.include %s\n.include %s' % (header, netlist),
        'vdda vdda 0 {vdd}', 'vpre pre_en 0 %g' % vddd, 'vclk clk 0 0', 'iref ib 0 10u',
        'vcm cm 0 0.4', 'vin inp cm dc 0 ac 1',
        'xcmp inp cm clk pre_en out ib vdda 0 comparator',
        '.control',
        'noise v(xcmp.ya, xcmp.yb) vin dec %d %g %g' % (NOISE_POINTS_PER_DECADE, low, high),
        'setplot noise1',
        'let gain = onoise_spectrum[0] / inoise_spectrum[0]',
        'echo "preamp_gain = $&gain"',
        'setplot noise2',
        'let output_uv = onoise_total * 1e6',
        'echo "output_noise_uv = $&output_uv"',
        '.endc', '.end', ''])


def dac_deck(header, netlist, copies, vddd):
    """One smooth sweep: each bit alone, the half step, code 32 with the half step, code 63."""
    lines = ['antsubrx trim DAC draws through the TIA, one DC sweep of %d copies' % copies,
             '.include %s\n.include %s' % (header, netlist),
             'vdda vdda 0 {vdd}', 'vvcm vcm 0 0.4', 'ven en 0 {vddd}', 'venb enb 0 0',
             'vramp ramp 0 0']

    # a pin is high at the middle of its segments and low at their ends, so that
    # every point starts from a close solution
    segments = {'t%d' % bit: [bit] for bit in range(6)}
    segments['half'] = [6, 7]
    segments['t5'].append(7)
    for bit in range(6):
        segments['t%d' % bit].append(8)
    for pin, starts in segments.items():
        terms = ' + '.join('max(0, 1 - 2 * abs(v(ramp) - %g))' % (start + 0.5) for start in starts)
        lines.append('b%s %s 0 v = {vddd} * (%s)' % (pin, pin, terms))

    for k in range(copies):
        lines += ['itia%d ib_tia%d 0 10u' % (k, k), 'idac%d ib_dac%d 0 10u' % (k, k),
                  'xtia%d ifp%d ifn%d bbp%d bbn%d bbp%d bbn%d vcm ib_tia%d en enb vdda 0 tia'
                  % (k, k, k, k, k, k, k, k),
                  'xdac%d t0 t1 t2 t3 t4 t5 half ifp%d ifn%d ib_dac%d en enb vdda 0 trim_dac' % (k, k, k, k),
                  'cbp%d bbp%d 0 2p' % (k, k), 'cbn%d bbn%d 0 2p' % (k, k)]
    lines += ['.control', 'dc vramp 0 %g %g' % (DAC_SEGMENTS, DAC_RAMP_STEP)]
    names = ['v(t%d)' % bit for bit in range(6)] + ['v(half)'] + ['out%d' % k for k in range(copies)]
    for k in range(copies):
        lines.append('let out%d = (v(bbp%d) - v(bbn%d)) * 1e3' % (k, k, k))
    lines += ['set wr_singlescale', 'set wr_vecnames', 'wrdata dac_sweep.txt ' + ' '.join(names),
              '.endc', '.end', '']
    return '\n'.join(lines)


def comparator_deck(header, netlist, copies, vddd):
    """Each copy bisects its own trip point; every step is one transient of all copies."""
    lines = ['antsubrx comparator offset draws by bisection, %d copies' % copies,
             '.include %s\n.include %s' % (header, netlist),
             'vdda vdda 0 {vdd}', 'vpre pre_en 0 {vddd}', 'vcm cm 0 0.4',
             'vclk clk_src 0 pulse(0 {vddd} %gn 0.1n 0.1n 250n 500n)' % CLOCK_EDGE_NS]
    for k in range(copies):
        lines += ['iref%d ib%d 0 10u' % (k, k),
                  'vdp%d inp%d cm 0' % (k, k), 'vdn%d cm inn%d 0' % (k, k),
                  'rclk%d clk_src clk%d 100' % (k, k),
                  'xcmp%d inp%d inn%d clk%d pre_en out%d ib%d vdda 0 comparator' % (k, k, k, k, k, k),
                  'cout%d out%d 0 5f' % (k, k)]
    # the latch starts low so that a decision for inp > inn shows as a rising edge
    lines.append('.ic ' + ' '.join('v(xcmp%d.q)=0 v(xcmp%d.qb)={vddd}' % (k, k) for k in range(copies)))
    lines += ['.control']
    for k in range(copies):
        lines += ['let low%d = %g' % (k, -SEARCH_MV * 1e-3), 'let high%d = %g' % (k, SEARCH_MV * 1e-3)]
    lines.append('let level = %g' % (vddd / 2))
    lines.append('repeat %d' % SEARCH_STEPS)
    for k in range(copies):
        lines += ['let half%d = (low%d + high%d) / 4' % (k, k, k),
                  'alter vdp%d dc = $&half%d' % (k, k), 'alter vdn%d dc = $&half%d' % (k, k)]
    lines.append('tran %gn %gn' % (DECISION_STEP_NS, DECISION_END_NS))
    for k in range(copies):
        lines += ['let last%d = v(out%d)[length(v(out%d)) - 1]' % (k, k, k),
                  'if last%d gt level' % k, 'let high%d = 2 * half%d' % (k, k),
                  'else', 'let low%d = 2 * half%d' % (k, k), 'end']
    lines += ['destroy all', 'end']
    for k in range(copies):
        lines += ['let trip%d = (low%d + high%d) / 2 * 1e3' % (k, k, k), 'echo "trip %d = $&trip%d"' % (k, k)]
    lines += ['.endc', '.end', '']
    return '\n'.join(lines)


# ngspice's hsa mode, which the sign-off's start-up file sets, sends every point of the
# DAC sweep and every comparator operating point to gmin stepping (about 600 iterations a
# point); those two decks run in ngspice's own mode, whose nominal operating point agrees
# within a microvolt
PLAIN_INIT = 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n'


def plain_init(folder):
    path = os.path.join(folder, 'plain_init')
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, '.spiceinit'), 'w') as handle:
        handle.write(PLAIN_INIT)
    return path


def read_sweep(path, copies):
    if not os.path.isfile(path):
        raise BenchError('no sweep file %s' % path)
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError('%s holds a line that is not numbers: %s' % (path, error))
    wanted = ['v(t%d)' % bit for bit in range(6)] + ['v(half)'] + ['out%d' % k for k in range(copies)]
    if header[1:] != wanted or data.shape[1] != len(header):
        raise BenchError('%s has columns %s' % (path, ' '.join(header)))
    if data.shape[0] != round(DAC_SEGMENTS / DAC_RAMP_STEP) + 1:
        raise BenchError('%s has %d points' % (path, data.shape[0]))
    return data


def read_step(path):
    if not os.path.isfile(path):
        raise BenchError('no step file %s' % path)
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError('%s holds a line that is not numbers: %s' % (path, error))
    if header[1:] != ['step_mv'] or data.shape[1] != 2 or data.shape[0] < 100:
        raise BenchError('%s has columns %s' % (path, ' '.join(header)))
    if not np.all(np.isfinite(data)):
        raise BenchError('%s holds a value that is not finite' % path)
    return data


def dac_draws(data, vddd):
    """Per copy: the six bit steps, the half step and the full range, in mV."""
    ramp = data[:, 0]
    pins = data[:, 1:8] > vddd / 2
    outputs = data[:, 8:]

    def at(point):
        index = int(np.argmin(np.abs(ramp - point)))
        if abs(ramp[index] - point) > DAC_RAMP_STEP / 4:
            raise BenchError('the sweep has no point at %g' % point)
        return index

    def expect(point, high):
        index = at(point)
        if list(pins[index]) != high:
            raise BenchError('the pins at %g read %s' % (point, pins[index].astype(int)))
        return outputs[index]

    off = [False] * 7
    weights = []
    for bit in range(6):
        high = list(off)
        high[bit] = True
        base = (expect(bit, off) + expect(bit + 1, off)) / 2
        weights.append(expect(bit + 0.5, high) - base)
    half_on = list(off)
    half_on[6] = True
    half = (expect(6, off) + expect(7, off)) / 2 - expect(6.5, half_on)
    mid = [False] * 5 + [True, True]
    mid_half = expect(7.5, mid)
    full = expect(8.5, [True] * 6 + [False])
    zero = expect(8, off)
    return np.array(weights).T, half, full - mid_half, mid_half - zero


def trim_figures(trimmed_mv, pretrim_mv, up_mv, down_mv):
    """Sign-off figures from the trimmed offsets and the pre-trim draws and DAC range."""
    trimmed = np.asarray(trimmed_mv, dtype=float)
    pretrim = np.asarray(pretrim_mv, dtype=float)
    if len(trimmed) < 2 or len(pretrim) < 2:
        raise BenchError('too few channels')
    mean = trimmed.mean()
    sigma = pretrim.std(ddof=1)
    if sigma <= 0:
        raise BenchError('the pre-trim offsets do not differ')

    # a positive offset needs the DAC to pull the output down, a negative one up
    above = min(down_mv) - pretrim.mean()
    below = min(up_mv) + pretrim.mean()
    return {
        'offset_mv': abs(mean) + 3 * trimmed.std(ddof=1),
        'range_ratio': min(above, below) / (4 * sigma),
        'share_above_4mv': float(np.mean(np.abs(trimmed) > SHARE_LIMIT_MV)),
        'pretrim_sigma_mv': sigma,
        'pretrim_mean_mv': pretrim.mean(),
        'trimmed_mean_mv': mean,
        'trimmed_sigma_mv': trimmed.std(ddof=1),
    }


TESTBENCH = '''`timescale 1ns / 1ps

module trim_channels;

    logic       en = 1'b0;
    logic       clk_cal = 1'b0;
    logic       cal_done;
    logic [5:0] trim;
    real        bb_p;
    real        bb_n;

    antsubrx_model dut (
        .en(en), .clk_cal(clk_cal), .lo_mhz(200.0),
        .tone_a_v(0.0), .tone_a_mhz(401.0), .tone_b_v(0.0), .tone_b_mhz(401.1),
        .cal_done(cal_done), .trim(trim), .bb_p(bb_p), .bb_n(bb_n)
    );

    always #250 clk_cal = ~clk_cal;

    int  draws;
    int  results;
    int  count;
    real offset, w0, w1, w2, w3, w4, w5, half, comparator;

    initial begin
        draws = $fopen("channels.txt", "r");
        results = $fopen("trimmed.txt", "w");
        if (draws == 0 || results == 0)
            $fatal(1, "trim_channels: cannot open the channel files");
        dut.tia.settling_ns = {settling_ns};
        dut.comparator_noise_mv = {noise_mv};

        // each decision refreshes the TIA at its own clock edge, so a coarser grid between
        // them changes nothing the SAR sees and halves the run
        dut.tia.refresh_ns = 100.0;
        count = 0;
        while ($fscanf(draws, "%f %f %f %f %f %f %f %f %f\\n",
                       offset, w0, w1, w2, w3, w4, w5, half, comparator) == 9) begin
            dut.offset_mv = offset;
            dut.dac_weight_mv[0] = w0;
            dut.dac_weight_mv[1] = w1;
            dut.dac_weight_mv[2] = w2;
            dut.dac_weight_mv[3] = w3;
            dut.dac_weight_mv[4] = w4;
            dut.dac_weight_mv[5] = w5;
            dut.dac_half_mv = half;
            dut.comparator_offset_mv = comparator;
            dut.comparator_seed = count + 1;

            // en rises 100 ns after a falling clock edge
            @(negedge clk_cal);
            #100 en = 1'b1;
            wait (cal_done);
            #200;
            $fdisplay(results, "%0d %.6f", trim, 1.0e3 * (bb_p - bb_n));
            en = 1'b0;
            count++;
        end
        $fclose(results);
        $display("channels = %0d", count);
        $finish;
    end

endmodule
'''


def testbench_text(settling, noise_mv):
    if not (settling > 0 and noise_mv >= 0):
        raise BenchError('settling %s ns and noise %s mV are not usable' % (settling, noise_mv))
    return TESTBENCH.replace('{settling_ns}', '%.6g' % settling).replace('{noise_mv}', '%.6g' % noise_mv)


def run_model(folder, channels, settling, noise_mv):
    """Every channel through the SAR in the model, one wake each."""
    with open(os.path.join(folder, 'channels.txt'), 'w') as handle:
        for row in channels:
            handle.write(' '.join('%.6f' % value for value in row) + '\n')
    output = bench_runner.run_model(folder, 'trim_channels', testbench_text(settling, noise_mv))
    if single(output, 'channels') != len(channels):
        raise BenchError('the model ran %s of %d channels' % (single(output, 'channels'), len(channels)))
    codes, trimmed = [], []
    with open(os.path.join(folder, 'trimmed.txt')) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                raise BenchError('garbled result line: %s' % line.strip())
            codes.append(int(fields[0]))
            trimmed.append(float(fields[1]))
    if len(trimmed) != len(channels):
        raise BenchError('%d results for %d channels' % (len(trimmed), len(channels)))
    return np.array(codes), np.array(trimmed)


def main():
    values = environment()
    folder = values['SIGNOFF_DIR']
    vddd = float(values['SIGNOFF_VDDD'])
    with open(values['SIGNOFF_HEADER']) as handle:
        header_text = handle.read()
    netlist = values['SIGNOFF_NETLIST']
    plain = plain_init(folder)

    def header_for(seed):
        path = os.path.join(folder, 'mismatch_%d.spice' % seed)
        with open(path, 'w') as handle:
            handle.write(mismatch_header(header_text, seed))
        return path

    # pre-trim offset: operating points of channel copies, a few to a deck (the parse
    # grows faster than the copy count), each deck with a seed of its own
    offsets = []
    for deck in range(OFFSET_COPIES // OFFSET_DECK_COPIES):
        seed = OFFSET_SEED + deck
        output = run_deck(folder, 'offset_%d' % deck, offset_deck(header_for(seed), netlist, OFFSET_DECK_COPIES))
        offsets.extend(figures(output, 'offset'))
    offsets = np.array(offsets)
    check_draws_differ('pre-trim offset (mV)', offsets, 1e-3)

    output = run_deck(folder, 'lo_running', lo_deck(values['SIGNOFF_HEADER'], netlist))
    systematic = single(output, 'running_mv') - single(output, 'still_mv')
    print('note: the running LO moves the nominal offset by %.4f mV' % systematic)
    pretrim = offsets + systematic
    step = read_step(os.path.join(folder, 'lo_step.txt'))
    settling, size = settling_ns(step[:, 0], step[:, 1], LO_WINDOW_US[1] * 1e-6)
    print('note: a %.2f mV DAC step settles with %.2f ns, LO running' % (size, settling))

    os.environ['SPICE_USERINIT_DIR'] = plain
    output = run_deck(folder, 'preamp_noise', noise_deck(values['SIGNOFF_HEADER'], netlist, vddd))
    noise_mv = single(output, 'output_noise_uv') * 1e-3 / single(output, 'preamp_gain')
    if not noise_mv > 0:
        raise BenchError('the preamp shows no noise')
    print('note: comparator noise %.4f mV rms at the input, estimated from the preamp\'s .noise (gain %.2f)'
          % (noise_mv, single(output, 'preamp_gain')))

    sweeps = []
    for deck in range(DAC_COPIES // DAC_DECK_COPIES):
        name = 'dac_%d' % deck
        text = dac_deck(header_for(DAC_SEED + deck), netlist, DAC_DECK_COPIES, vddd)
        run_deck(folder, name, text.replace('dac_sweep.txt', name + '.txt'))
        sweeps.append(dac_draws(read_sweep(os.path.join(folder, name + '.txt'), DAC_DECK_COPIES), vddd))
    weights, half, up, down = (np.concatenate(part) for part in zip(*sweeps))
    for bit in range(6):
        check_draws_differ('DAC bit %d step (mV)' % bit, weights[:, bit], 1e-5)
    check_draws_differ('DAC half step (mV)', half, 1e-6)
    if np.any(weights <= 0) or np.any(half <= 0):
        raise BenchError('a DAC step is not positive')

    # the weights are taken about code 0; the virtual ground holds every source at the same
    # voltage at any code, which the sum of the steps against the full range confirms
    superposition = max(np.max(np.abs(up - weights[:, :5].sum(axis=1) - half)),
                        np.max(np.abs(down - weights[:, 5] + half)))
    print('note: DAC steps about code 0 add up to the range about mid-scale within %.3g mV' % superposition)

    output = run_deck(folder, 'comparator', comparator_deck(header_for(COMPARATOR_SEED), netlist,
                                                             COMPARATOR_COPIES, vddd))
    trips = figures(output, 'trip')
    if np.any(np.abs(trips) > SEARCH_MV * (1 - 2.0 ** -SEARCH_STEPS)):
        raise BenchError('a comparator trip point is at the edge of the search')
    check_draws_differ('comparator offset (mV)', trips, 1e-3)

    # channels combine one draw of each kind
    generator = np.random.default_rng(CHANNEL_SEED)
    pick_offset = generator.integers(0, len(pretrim), CHANNELS)
    pick_dac = generator.integers(0, len(half), CHANNELS)
    pick_comparator = generator.integers(0, len(trips), CHANNELS)
    channels = np.column_stack([pretrim[pick_offset], weights[pick_dac], half[pick_dac], trips[pick_comparator]])
    codes, trimmed = run_model(folder, channels, settling, noise_mv)

    with open(os.path.join(folder, 'trimmed_offsets.csv'), 'w') as handle:
        handle.write('offset_mv\n')
        for value in trimmed:
            handle.write('%.6f\n' % value)

    results = trim_figures(trimmed, pretrim, up, down)
    print('note: codes %d to %d; DAC range %.2f mV up and %.2f mV down at worst'
          % (codes.min(), codes.max(), up.min(), down.min()))
    for name, value in results.items():
        print('%s = %.6g' % (name, value))
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except BenchError as error:
        print('trim_bench: %s' % error, file=sys.stderr)
        sys.exit(1)
