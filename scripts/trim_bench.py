#!/usr/bin/env python3
import math
import os
import re
import sys

import numpy as np

import bench_runner
from bench_runner import BenchError, read_table, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DRAWS = 48
CHANNELS = 10000
CHANNEL_SEED = 20261219
DRAW_SEED = 101

# the comparator's trip point: two operating points give the preamp's zero, two decisions
# either side of it read the latch's early imbalance, which is linear in the input over some
# mV, and two more either side of that estimate are read once the latch has regenerated
SEARCH_MV = 6.0
PROBE_STEP_MV = 0.5
LATE_STEP_MV = 0.75
SHIFT_NA = 20.0
CLOCK_EDGE_NS = 0.2
LEAST_SLOPE = 5.0

# An early decision is read where the latch's common mode first rises through READ_CM_V, so
# that a slow latch is read at the same stage as a fast one. The early imbalance leaves out
# the mismatch that acts only during regeneration, up to 0.3 mV on the drawn latch, so the late
# pair is read where the larger of its two imbalances first reaches LATE_LEVEL_V.
READ_CM_V = 0.25
READ_END_NS = 4.2
LATE_LEVEL_V = 0.5
LATE_END_NS = 10.0
LATE_MOVES = 3

# the preamp's zero is refined where its output at the estimate is beyond this
REFINE_ABOVE_V = 0.3
REFINE_STEPS = 3

# the LO's systematic part: three equal windows of whole LO periods after its start-up,
# moved to where the trap capacitor has settled
LO_WINDOWS_US = [(0.25, 0.5), (0.5, 0.75), (0.75, 1.0)]
SETTLING_RATIO = 0.95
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

def probe_subckt(text):
    '''The channel's analog part with its TIA inputs brought out, for the stimulus of the
    comparator draws.'''
    found = re.search(r'^\.subckt\s+antsubrx_analog\b.*?^\.ends\b', text, re.M | re.S | re.I)
    if not found:
        raise BenchError('no subcircuit antsubrx_analog')
    body = found.group(0)
    for node in ('if_p', 'if_n'):
        if not re.search(r'\s%s\s' % node, body):
            raise BenchError('antsubrx_analog has no node %s' % node)
    lines = body.splitlines()
    last = 0
    while last + 1 < len(lines) and lines[last + 1].startswith('+'):
        last += 1
    lines[last] += ' if_p if_n'
    lines[0] = re.sub(r'antsubrx_analog', 'analog_probe', lines[0], count=1, flags=re.I)
    return '\n'.join(lines) + '\n'


CHANNEL_COPY = '''
.subckt channel_copy bb_p bb_n if_p if_n lo_p lo_n t5 t4 t3 t2 t1 t0 half clk pre_en vdda vref_supply
vrf rf_src 0 0
rrf rf_src rf_in 50
xrfbal rf_in bal_p bal_n rf_balun
xrfnet bal_p bal_n rf_p rf_n rf_network
xiref vdda vref_supply iref iref_source
xana rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half 0 clk pre_en cmp_out bb_p bb_n vdda 0 if_p if_n analog_probe
ven en 0 {vdd}
venb enb 0 0
cbp bb_p 0 2p
cbn bb_n 0 2p
.ends
'''

# trim code and half step of every operating point: mid-scale, as the SAR holds it before the MSB
MID_CODE = 32
MID_HALF = 1

PINS = ['t%d' % bit for bit in range(6)] + ['half']


def includes(header, netlist):
    return ('.include %s\n.include %s\n.include %s/benches/application.inc\n'
            % (header, netlist, ROOT))


def pin_levels(code, half):
    return [(code >> bit) & 1 for bit in range(6)] + [half]


def copies_text(header, netlist, copies, analog):
    lines = [includes(header, netlist), analog, CHANNEL_COPY,
             'vdda vdda 0 {vdd}', 'vref vref_supply 0 {vdd}', 'vpre pre_en 0 {vddd}',
             'vlo_p lo_p 0 0', 'vlo_n lo_n 0 0',
             'vclk clk_src 0 pulse(0 {vddd} %gn 0.1n 0.1n 250n 500n)' % CLOCK_EDGE_NS]
    for pin, level in zip(PINS, pin_levels(MID_CODE, MID_HALF)):
        lines.append('v%s %s 0 %s' % (pin, pin, '{vddd}' if level else '0'))
    for k in range(copies):
        lines += ['rclk%d clk_src clk%d 100' % (k, k),
                  'iinp%d 0 ifp%d dc 0' % (k, k), 'iinn%d ifn%d 0 dc 0' % (k, k),
                  'xc%d bbp%d bbn%d ifp%d ifn%d lo_p lo_n t5 t4 t3 t2 t1 t0 half clk%d pre_en vdda vref_supply '
                  'channel_copy' % (k, k, k, k, k, k)]
    # the latch holds a low decision, as after a trial that went low
    lines.append('.ic ' + ' '.join('v(xc%d.xana.xcmp.q)=0 v(xc%d.xana.xcmp.qb)={vddd}' % (k, k)
                                   for k in range(copies)))
    return lines


def nominal_deck(header, netlist, analog):
    '''One copy without mismatch, whose operating point starts every draw deck.'''
    lines = ['antsubrx nominal operating point of the draw decks'] + copies_text(header, netlist, 1, analog)
    lines += ['.control', 'op', 'set width=400', 'print all', '.endc', '.end', '']
    return '\n'.join(lines)


def node_values(output):
    '''Node voltages of copy 0 from print all, by name within the copy.'''
    values = {}
    for name, value in re.findall(r'^(\S+) = (\S+)$', output, re.M):
        if name.startswith('xc0.') and '#' not in name:
            inner = name[len('xc0.'):]
        elif name in ('bbp0', 'bbn0', 'ifp0', 'ifn0', 'clk0'):
            inner = ':' + name[:-1]
        else:
            continue
        try:
            values[inner] = float(value)
        except ValueError:
            raise BenchError('node %s is not a number: %s' % (name, value))
    if len(values) < 20 or ':bbp' not in values:
        raise BenchError('the nominal operating point lists %d nodes' % len(values))
    return values


def nodeset_lines(values, copies):
    '''Without a starting point every operating point of the copies went through gmin
    stepping (about 770 iterations for four); from the nominal one it takes about 15.'''
    lines = []
    for k in range(copies):
        for inner, value in sorted(values.items()):
            node = '%s%d' % (inner[1:], k) if inner.startswith(':') else 'xc%d.%s' % (k, inner)
            lines.append('.nodeset v(%s)=%.9g' % (node, value))
    return lines


def source_name(copy, device):
    return '@m.xc%d.xana.xdac.%s.msky130_fd_pr__pfet_01v8[id]' % (copy, device)


# each bit's unit source, and the second device of the half-step element
SOURCES = ['xmu%d_0' % bit for bit in range(6)] + ['xmh1']


def dac_sources(netlist_text):
    """Instance names of the DAC's sources in trim_dac, found by their nets, because an
    extraction renames the devices and may list a source's terminals in either order."""
    found = re.search(r'^\.subckt\s+trim_dac\b.*?^\.ends\b', netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError('no subcircuit trim_dac in the netlist')
    text = re.sub(r'\n\+', ' ', found.group(0))
    wanted = {'xmu%d_0' % bit: {'src%d' % bit, 'vdda'} for bit in range(6)}
    names = {}
    for line in text.splitlines():
        fields = line.lower().split()
        if len(fields) < 6 or not fields[0].startswith('x') or fields[5] != 'sky130_fd_pr__pfet_01v8':
            continue
        name, drain, gate, source = fields[:4]
        if gate != 'ib':
            continue
        for label, nets in wanted.items():
            if {drain, source} == nets:
                names.setdefault(label, []).append(name)
        if 'srch' in (drain, source) and 'vdda' not in (drain, source):
            names.setdefault('xmh1', []).append(name)
    for label in SOURCES:
        if len(names.get(label, [])) != 1:
            raise BenchError('trim_dac has %d devices for %s' % (len(names.get(label, [])), label))
    return {label: names[label][0] for label in SOURCES}


def latch_read(label, copy, ln, lp):
    """Lines that print LABEL_latch COPY, the imbalance v(ln) - v(lp) in mV where the common mode
    of the two first rises through READ_CM_V, and keep it in volts as LABEL_latch_COPY. A latch
    that never gets there prints no number, because every name is new to the deck."""
    name = '%s_latch_%d' % (label, copy)
    return ['let %s_cm = (v(%s) + v(%s)) / 2' % (name, ln, lp),
            'meas tran %s_at when %s_cm=%g rise=1' % (name, name, READ_CM_V),
            'meas tran %s_ln find v(%s) at=$&%s_at' % (name, ln, name),
            'meas tran %s_lp find v(%s) at=$&%s_at' % (name, lp, name),
            'let %s = %s_ln - %s_lp' % (name, name, name),
            'let %s_mv = %s * 1e3' % (name, name),
            'echo "%s_latch %d = $&%s_mv"' % (label, copy, name)]


def late_file(name, label, copy):
    return '%s_late_%s_%d.txt' % (name, label, copy)


def input_of(k):
    return '(v(bbp%d) - v(bbn%d))' % (k, k)


def current_lines(k, expression):
    return ['let current_%d = %s' % (k, expression),
            'alter iinp%d dc = $&current_%d' % (k, k), 'alter iinn%d dc = $&current_%d' % (k, k)]


def trip_lines(ks, name):
    """Control lines of the comparator decisions of each copy k, from its transimpedance (gain_k),
    its offset (bb0_k) and the first early input (xa_k), all in the constant plot."""
    lines = []

    # early decisions, each read at the same stage of the latch
    probes = ' '.join('v(bbp%d) v(bbn%d) v(xc%d.xana.xcmp.ln) v(xc%d.xana.xcmp.lp)' % (k, k, k, k) for k in ks)

    def decision(label, targets):
        out = []
        for k in ks:
            out += current_lines(k, '(%s - bb0_%d) / gain_%d' % (targets(k), k, k))
        out += ['save ' + probes, 'tran 0.02n %gn 0 0.05n' % READ_END_NS]
        for k in ks:
            out += ['let out = %s[0] * 1e3' % input_of(k), 'echo "%s_input %d = $&out"' % (label, k)]
            out += latch_read(label, k, 'xc%d.xana.xcmp.ln' % k, 'xc%d.xana.xcmp.lp' % k)
        return out

    lines += decision('a', lambda k: 'xa_%d' % k)
    lines += ['let xa_%d = %s[0]' % (k, input_of(k)) for k in ks] + ['let da_%d = a_latch_%d' % (k, k) for k in ks]
    lines += ['destroy all']
    lines += decision('b', lambda k: 'xa_%d + %g' % (k, 2 * PROBE_STEP_MV * 1e-3))
    lines += ['let xb_%d = %s[0]' % (k, input_of(k)) for k in ks] + ['let db_%d = b_latch_%d' % (k, k) for k in ks]
    lines += ['destroy all']

    # late pair about the early zero, with the latch nodes kept; a pair whose final decisions
    # agree moves its own width towards the trip point, a few times at most
    step = LATE_STEP_MV * 1e-3
    for k in ks:
        lines += ['let low_%d = xa_%d - da_%d * (xb_%d - xa_%d) / (db_%d - da_%d) - %g' % ((k,) * 7 + (step,)),
                  'let below_%d = (db_%d - da_%d) * (xb_%d - xa_%d) lt 0' % ((k,) * 5),
                  'let below_%d = 2 * below_%d - 1' % (k, k)]
    lines.append('while apart lt 1')
    for label, offset in (('c', 0.0), ('d', 2 * step)):
        for k in ks:
            lines += current_lines(k, '(low_%d + %g - bb0_%d) / gain_%d' % (k, offset, k, k))
        lines += ['save ' + probes, 'tran 0.02n %gn 0 0.05n' % LATE_END_NS]
        for k in ks:
            ln, lp = 'v(xc%d.xana.xcmp.ln)' % k, 'v(xc%d.xana.xcmp.lp)' % k
            lines += ['let out = %s[0] * 1e3' % input_of(k), 'echo "%s_input %d = $&out"' % (label, k),
                      'wrdata %s %s %s' % (late_file(name, label, k), ln, lp),
                      'let s%s_%d = %s[length(%s) - 1] - %s[length(%s) - 1]' % (label, k, ln, ln, lp, lp),
                      'let s%s_%d = (s%s_%d gt 0) - (s%s_%d lt 0)' % ((label, k) * 3)]
        lines.append('destroy all')
    lines.append('let apart = 1')
    for k in ks:
        lines += ['let apart = apart * (sc_%d * sd_%d lt 0)' % (k, k),
                  'let low_%d = low_%d + %g * sc_%d * below_%d * (sc_%d * sd_%d gt 0)' % (k, k, 2 * step, k, k, k, k)]
    lines += ['let moves = moves + 1', 'if moves gt %d' % LATE_MOVES, 'break', 'end', 'end']
    return lines


def clamp_line(name, limit):
    """A let that holds NAME within plus and minus LIMIT; ngspice's control language has no sign
    function, so the sign is two comparisons."""
    return ('let %s = %s * (abs(%s) le %g) + %g * ((%s gt 0) - (%s lt 0)) * (abs(%s) gt %g)'
            % (name, name, name, limit, limit, name, name, name, limit))


def zero_lines(ks, preamp):
    """Secant steps on the preamp's zero, clamped to the search span, while a copy's last
    preamp output is beyond REFINE_ABOVE_V. A large pre-trim offset compresses the preamp, and
    the one step from mid-scale then lands some mV from the zero."""
    limit = SEARCH_MV * 1e-3
    lines = []
    for k in ks:
        lines.append(clamp_line('zero_%d' % k, limit))
    lines.append('while refine lt %d' % REFINE_STEPS)
    lines.append('let far = 0')
    lines += ['let far = far + (abs(py_%d) gt %g)' % (k, REFINE_ABOVE_V) for k in ks]
    lines += ['if far eq 0', 'break', 'end']
    for k in ks:
        lines += current_lines(k, '(zero_%d - bb0_%d) / gain_%d' % (k, k, k))
    lines.append('op')
    for k in ks:
        lines += ['let nx_%d = %s' % (k, input_of(k)), 'let ny_%d = %s' % (k, preamp(k)),
                  'let zero_%d = nx_%d - ny_%d * (nx_%d - px_%d) / (ny_%d - py_%d)' % ((k,) * 7),
                  clamp_line('zero_%d' % k, limit),
                  'let px_%d = nx_%d' % (k, k), 'let py_%d = ny_%d' % (k, k)]
    lines += ['let refine = refine + 1', 'end']
    return lines


def working_lines(ks):
    """Working values, which live in the constant plot that outlasts every analysis."""
    lines = []
    for k in ks:
        lines += ['let %s_%d = 0' % (name, k) for name in ('bb0', 'y0', 'gain', 'current', 'xa', 'xb', 'da', 'db',
                                                           'low', 'below', 'sc', 'sd', 'zero', 'px', 'py',
                                                           'nx', 'ny')]
    return lines + ['let moves = 0', 'let apart = 0', 'let refine = 0', 'let far = 0']


def draw_deck(header, netlist, copies, analog, values, devices, name='draw'):
    """Pre-trim offset, DAC source currents, TIA transimpedance and comparator trip of each copy.
    The late decisions' latch nodes go to files named by late_file."""
    lines = ['antsubrx mismatch draws, %d channel copies' % copies]
    lines += copies_text(header, netlist, copies, analog)
    lines += nodeset_lines(values, copies)
    shift = SHIFT_NA * 1e-9
    ks = range(copies)
    lines.append('.control')

    lines += working_lines(ks)

    def preamp(k):
        return '(v(xc%d.xana.xcmp.ya) - v(xc%d.xana.xcmp.yb))' % (k, k)

    # pre-trim offset and the DAC's source currents at mid-scale
    saved = ['v(bbp%d) v(bbn%d) v(xc%d.xana.xcmp.ya) v(xc%d.xana.xcmp.yb)' % (k, k, k, k) for k in ks]
    saved += [source_name(k, devices[label]) for k in ks for label in SOURCES]
    lines += ['save ' + ' '.join(saved), 'op']
    for k in ks:
        lines += ['let bb0_%d = %s' % (k, input_of(k)), 'let y0_%d = %s' % (k, preamp(k)),
                  'let out = bb0_%d * 1e3' % k, 'echo "mid %d = $&out"' % k, 'echo "preamp %d = $&y0_%d"' % (k, k)]
        for label in SOURCES:
            lines += ['let out = %s' % source_name(k, devices[label]), 'echo "%s %d = $&out"' % (label, k)]

    # a current into one TIA input and out of the other gives the transimpedance that turns
    # each source current into its step, and the preamp's zero
    for k in ks:
        lines += current_lines(k, '%g' % shift)
    lines.append('op')
    for k in ks:
        lines += ['let gain_%d = (%s - bb0_%d) / %g' % (k, input_of(k), k, shift),
                  'let out = %s' % preamp(k), 'echo "shifted %d = $&out"' % k,
                  'let out = %s' % input_of(k), 'echo "shifted_bb %d = $&out"' % k,
                  'let zero_%d = bb0_%d - y0_%d * (%s - bb0_%d) / (%s - y0_%d)'
                  % (k, k, k, input_of(k), k, preamp(k), k),
                  'let px_%d = %s' % (k, input_of(k)), 'let py_%d = %s' % (k, preamp(k))]
    lines += zero_lines(ks, preamp)
    lines += ['let xa_%d = zero_%d - %g' % (k, k, PROBE_STEP_MV * 1e-3) for k in ks]

    lines += trip_lines(ks, name)
    lines += ['.endc', '.end', '']
    return '\n'.join(lines)


def draw_results(output, copies):
    names = ['mid', 'preamp', 'shifted', 'shifted_bb'] + SOURCES + \
        ['%s_%s' % (label, kind) for label in 'ab' for kind in ('input', 'latch')] + ['c_input', 'd_input']
    results = {}
    for name in names:
        results[name] = figures(output, name)
        if len(results[name]) != copies:
            raise BenchError('%d values of %s for %d copies' % (len(results[name]), name, copies))
    return results


def dac_steps(results):
    """Per copy, the six bit steps, the half step and the range each way from mid-scale, in mV.
    Each step is its source's current times the TIA's transimpedance, because the loop holds
    both outputs at the virtual ground whichever side a source is steered to."""
    transimpedance = (results['shifted_bb'] - results['mid'] * 1e-3) / (SHIFT_NA * 1e-9)
    if np.any(transimpedance <= 0):
        raise BenchError('the TIA does not turn an input current into an output step')
    currents = np.column_stack([results[device] for device in SOURCES])
    steps = np.abs(currents) * transimpedance[:, None] * 1e3
    weights, half = steps[:, :6], steps[:, 6]
    return weights, half, weights[:, :5].sum(axis=1) + half, weights[:, 5] - half


def latch_wave(path):
    """Time and the imbalance ln - lp of a late decision, from its wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError('latch nodes of %s: %s' % (os.path.basename(path), error))
    if data.shape[1] != 4 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError('%s is not two node waveforms' % os.path.basename(path))
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or np.any(data[:, 2] != time):
        raise BenchError('%s has no common rising time' % os.path.basename(path))
    return time, data[:, 1] - data[:, 3]


def late_readings(waves, reversals=None):
    """Both imbalances, in mV, where the larger first reaches LATE_LEVEL_V. A latch that still
    reverses after that point, so that the readings agree in sign and the final decisions do
    not, is read at each one's own crossing instead, which puts the trip at the middle of the
    pair; such a pair is counted in reversals."""
    crossings = []
    for time, imbalance in waves:
        size = np.abs(imbalance)
        above = np.nonzero(size >= LATE_LEVEL_V)[0]
        if len(above) == 0:
            crossings.append(None)
            continue
        j = above[0]
        if j == 0:
            raise BenchError('a late decision starts beyond the read level')
        crossings.append(np.interp(LATE_LEVEL_V, size[j - 1:j + 1], time[j - 1:j + 1]))
    if all(when is None for when in crossings):
        raise BenchError('no late decision reaches %g V' % LATE_LEVEL_V)
    when = min(when for when in crossings if when is not None)
    readings = [float(np.interp(when, time, imbalance)) * 1e3 for time, imbalance in waves]
    finals = [imbalance[-1] for _, imbalance in waves]
    if np.sign(readings[0]) == np.sign(readings[1]) and np.sign(finals[0]) * np.sign(finals[1]) < 0 \
            and None not in crossings:
        readings = [float(np.interp(own, time, imbalance)) * 1e3
                    for own, (time, imbalance) in zip(crossings, waves)]
        if reversals is not None:
            reversals.append(1)
    return readings


def comparator_trips(results):
    """The input at which the latch's late imbalance is zero, between the two late decisions,
    whose inputs straddle the trip found from the two early ones."""
    early = np.column_stack([results['%s_latch' % label] for label in 'ab'])
    early_in = np.column_stack([results['%s_input' % label] for label in 'ab'])
    late = np.column_stack([results['%s_latch' % label] for label in 'cd'])
    late_in = np.column_stack([results['%s_input' % label] for label in 'cd'])
    trips = []
    for x, d, xl, dl in zip(early_in, early, late_in, late):
        slope = (d[1] - d[0]) / (x[1] - x[0])
        if not (np.isfinite(slope) and abs(slope) > LEAST_SLOPE):
            raise BenchError('the latch does not follow its input (%.3g mV per mV)' % slope)
        if not np.sign(dl[0]) * np.sign(dl[1]) < 0:
            raise BenchError('the late decisions do not straddle the trip point')
        if np.sign(dl[1] - dl[0]) != np.sign(slope) * np.sign(xl[1] - xl[0]):
            raise BenchError('the latch imbalance is not monotonic near the trip point')
        trips.append(xl[0] - dl[0] * (xl[1] - xl[0]) / (dl[1] - dl[0]))
    trips = np.array(trips)
    if np.any(np.abs(trips) > SEARCH_MV):
        raise BenchError('a comparator trip point is beyond %g mV' % SEARCH_MV)
    return trips


# ngspice's hsa mode, which the sign-off's start-up file sets, parses the copies about four
# times faster than its own mode, but sends every operating point of a DC sweep to gmin
# stepping; the draws take single operating points from a nodeset instead of a sweep.
# The noise deck runs in ngspice's own mode.
PLAIN_INIT = 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n'


def plain_init(folder):
    path = os.path.join(folder, 'plain_init')
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, '.spiceinit'), 'w') as handle:
        handle.write(PLAIN_INIT)
    return path


def read_step(path):
    return read_table(path, ['step_mv'], rows=100)


def lo_deck(header, netlist, analog):
    """One nominal channel: the operating point, then the LO running from it, and a DAC step
    at the end of the averaging window."""
    stop = LO_WINDOWS_US[-1][1]
    lines = ['antsubrx systematic offset of the running LO and DAC settling, nominal channel',
             includes(header, netlist), analog, CHANNEL_COPY,
             'vdda vdda 0 {vdd}', 'vref vref_supply 0 {vdd}', 'vpre pre_en 0 {vddd}', 'vclk clk 0 0']
    for pin, level in zip(PINS, pin_levels(MID_CODE, MID_HALF)):
        if pin == 't%d' % STEP_BIT:
            lines.append('v%s %s 0 pulse(0 {vddd} %gu 1n 1n 1 2)' % (pin, pin, stop))
        else:
            lines.append('v%s %s 0 %s' % (pin, pin, '{vddd}' if level else '0'))
    lines += ['vlo lo_src 0 sin(0 0.632 200meg)', 'rlo lo_src lo_in 50', 'xlobal lo_in lo_p lo_n lo_balun',
              'xc0 bbp0 bbn0 ifp0 ifn0 lo_p lo_n t5 t4 t3 t2 t1 t0 half clk pre_en vdda vref_supply channel_copy',
              '.option reltol=3e-4',
              '.control',
              'op',
              'let still = (v(bbp0) - v(bbn0)) * 1e3',
              'echo "still_mv = $&still"',
              'save v(bbp0) v(bbn0) v(xc0.rf_n) v(xc0.xrfnet.lt_c)',
              'tran 50p %gu 0 200p' % STEP_END_US,
              'let diff = (v(bbp0) - v(bbn0)) * 1e3',
              'let trap = (v(xc0.xrfnet.lt_c) - v(xc0.rf_n)) * 1e6']
    for index, (start, end) in enumerate(LO_WINDOWS_US):
        lines += ['meas tran out_%d avg diff from=%gu to=%gu' % (index, start, end),
                  'meas tran trap_%d avg trap from=%gu to=%gu' % (index, start, end),
                  'echo "window_mv %d = $&out_%d"' % (index, index),
                  'echo "trap_uv %d = $&trap_%d"' % (index, index)]
    lines += ['linearize',
              'let step_mv = (v(bbp0) - v(bbn0)) * 1e3',
              'set wr_singlescale', 'set wr_vecnames', 'wrdata lo_step.txt step_mv',
              '.endc', '.end', '']
    return '\n'.join(lines)


def settled_output(traps, outputs):
    """The output once the trap capacitor has charged. The RF pins settle a few hundred uV
    above their IF nodes once the LO runs, unequally because the DC blocks differ, and the
    trap charges to the difference through the switches with about 2.3 us at tt; the output
    follows it. From three equal windows the trap's remaining charge is that of one pole,
    and the output moves in proportion."""
    traps = np.asarray(traps, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if traps.shape != (3,) or outputs.shape != (3,) or not np.all(np.isfinite(traps) & np.isfinite(outputs)):
        raise BenchError('three window means of the trap and the output are needed')
    first, second = traps[1] - traps[0], traps[2] - traps[1]
    if abs(first) < 1e-3:
        return outputs[2], 0.0
    ratio = second / first
    if not 0 <= ratio < SETTLING_RATIO:
        raise BenchError('the trap voltage does not settle (ratio %.3g between windows)' % ratio)
    remaining = second * ratio / (1 - ratio)
    follow = (outputs[2] - outputs[0]) / (traps[2] - traps[0])
    return outputs[2] + follow * remaining, remaining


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
    """The preamp at its trip point with the latch in reset, fed from the bias cell. ngspice
    has no periodic noise analysis, so the comparator's noise is an estimate from the
    preamp's .noise alone, and the latch's own noise, divided by the preamp gain, is left out."""
    low, high = NOISE_BAND_HZ
    return '\n'.join([
        'antsubrx comparator preamp noise', includes(header, netlist),
        'vdda vdda 0 {vdd}', 'vref vref_supply 0 {vdd}', 'ven en 0 {vdd}', 'venb enb 0 0',
        'vpre pre_en 0 %g' % vddd, 'vclk clk 0 0',
        'xiref vdda vref_supply iref iref_source',
        'xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias',
        'xmix vcm vcm vcm vcm vg vg vg vcm ib_mix 0 vdda 0 mixer',
        'rtia vdda ib_tia 100k', 'rdac vdda ib_dac 100k',
        'vin inp vcm dc 0 ac 1',
        'xcmp inp vcm clk pre_en out ib_cmp vdda 0 comparator',
        '.control',
        'noise v(xcmp.ya, xcmp.yb) vin dec %d %g %g' % (NOISE_POINTS_PER_DECADE, low, high),
        'setplot noise1',
        'let gain = onoise_spectrum[0] / inoise_spectrum[0]',
        'echo "preamp_gain = $&gain"',
        'setplot noise2',
        'let output_uv = onoise_total * 1e6',
        'echo "output_noise_uv = $&output_uv"',
        '.endc', '.end', ''])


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
    with open(netlist) as handle:
        devices = dac_sources(handle.read())
    plain = plain_init(folder)

    def header_for(seed):
        path = os.path.join(folder, 'mismatch_%d.spice' % seed)
        with open(path, 'w') as handle:
            handle.write(mismatch_header(header_text, seed))
        return path

    with open(os.path.join(ROOT, 'spice', 'antsubrx_analog.spice')) as handle:
        analog = probe_subckt(handle.read())

    # every draw deck starts from the nominal operating point
    output = run_deck(folder, 'nominal', nominal_deck(values['SIGNOFF_HEADER'], netlist, analog))
    start = node_values(output)

    # one channel copy to a deck, each with a seed of its own: the cost of a deck grows
    # faster than its copy count (one copy about 2 s, four about 19 s at tt)
    parts = []
    reversals = []
    for draw in range(DRAWS):
        name = 'draw_%d' % draw
        text = draw_deck(header_for(DRAW_SEED + draw), netlist, 1, analog, start, devices, name)
        part = draw_results(run_deck(folder, name, text), 1)
        waves = [latch_wave(os.path.join(folder, late_file(name, label, 0))) for label in 'cd']
        part['c_latch'], part['d_latch'] = (np.array([value]) for value in late_readings(waves, reversals))
        parts.append(part)
    results = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
    print('note: %d of %d late pairs reversed after the read level and were read at their own crossings'
          % (len(reversals), DRAWS))

    offsets = results['mid']
    check_draws_differ('pre-trim offset (mV)', offsets, 1e-3)

    weights, half, up, down = dac_steps(results)
    for bit in range(6):
        check_draws_differ('DAC bit %d step (mV)' % bit, weights[:, bit], 1e-5)
    check_draws_differ('DAC half step (mV)', half, 1e-6)
    if np.any(weights <= 0) or np.any(half <= 0):
        raise BenchError('a DAC step is not positive')

    trips = comparator_trips(results)
    check_draws_differ('comparator offset (mV)', trips, 1e-3)

    output = run_deck(folder, 'lo_running', lo_deck(values['SIGNOFF_HEADER'], netlist, analog))
    window = figures(output, 'window_mv')
    running, remaining = settled_output(figures(output, 'trap_uv'), window)
    systematic = running - single(output, 'still_mv')
    print('note: the running LO moves the nominal offset by %.4f mV once the trap has settled '
          '(%.4f mV in the last window, %.2f uV of trap charge to come)'
          % (systematic, window[-1] - single(output, 'still_mv'), remaining))
    pretrim = offsets + systematic
    step = read_step(os.path.join(folder, 'lo_step.txt'))
    stop_us = LO_WINDOWS_US[-1][1]
    settling, size = settling_ns(step[:, 0], step[:, 1], stop_us * 1e-6)
    print('note: a %.2f mV DAC step settles with %.2f ns, LO running' % (size, settling))

    os.environ['SPICE_USERINIT_DIR'] = plain
    output = run_deck(folder, 'preamp_noise', noise_deck(values['SIGNOFF_HEADER'], netlist, vddd))
    noise_mv = single(output, 'output_noise_uv') * 1e-3 / single(output, 'preamp_gain')
    if not noise_mv > 0:
        raise BenchError('the preamp shows no noise')
    print('note: comparator noise %.4f mV rms at the input, estimated from the preamp\'s .noise (gain %.2f)'
          % (noise_mv, single(output, 'preamp_gain')))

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

    figures_out = trim_figures(trimmed, pretrim, up, down)
    print('note: codes %d to %d; DAC range %.2f mV up and %.2f mV down at worst'
          % (codes.min(), codes.max(), up.min(), down.min()))
    for name, value in figures_out.items():
        print('%s = %.6g' % (name, value))

    # the spread of each draw set, beside the figures it feeds
    print('comparator_sigma_mv = %.6g' % np.std(trips, ddof=1))
    print('comparator_mean_mv = %.6g' % np.mean(trips))
    for bit in range(6):
        print('dac_bit%d_sigma_mv = %.6g' % (bit, np.std(weights[:, bit], ddof=1)))
    print('dac_half_sigma_mv = %.6g' % np.std(half, ddof=1))
    print('draws = %d' % len(trips))
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except BenchError as error:
        print('trim_bench: %s' % error, file=sys.stderr)
        sys.exit(1)
