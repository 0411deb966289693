import os
import subprocess
import sys
import tempfile

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'scripts'))
import trim_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cases')
HEADER = '* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n'


def test_mismatch_header_switches_on_and_reseeds():
    text = trim_bench.mismatch_header(HEADER, 77)
    assert '.param MC_MM_SWITCH=1' in text
    assert 'MC_MM_SWITCH=0' not in text
    assert 'seed=77' in text and 'seed=1 ' not in text
    assert text.count('seed=') == 1


def test_mismatch_header_without_switch_fails():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.mismatch_header('* tt\n.option seed=1\n', 5)


def draw_output(mid_mv=-0.3, transimpedance=34000.0, currents=None, half_current=16.7e-9,
                trip_mv=0.4, slope=-60.0, step_mv=0.5, copy=0):
    """What a draw deck prints for one copy whose early latch imbalance is linear in its input
    with a zero 0.1 mV short of the trip point."""
    currents = currents if currents is not None else [33.3e-9 * (1 << bit) for bit in range(6)]
    shift = trim_bench.SHIFT_NA * 1e-9
    lines = ['mid %d = %.9g' % (copy, mid_mv), 'preamp %d = 0.01' % copy, 'shifted %d = 0.03' % copy,
             'shifted_bb %d = %.12g' % (copy, mid_mv * 1e-3 + transimpedance * shift)]
    for name, value in zip(trim_bench.SOURCES, list(currents) + [half_current]):
        lines.append('%s %d = %.9g' % (name, copy, value))
    early = trip_mv - 0.1
    inputs = [trip_mv - 1.3 * step_mv, trip_mv + 0.7 * step_mv]
    for label, x in zip('ab', inputs):
        lines += ['%s_input %d = %.9g' % (label, copy, x), '%s_latch %d = %.9g' % (label, copy, slope * (x - early))]
    for label, sign in zip('cd', (-1, 1)):
        lines.append('%s_input %d = %.9g' % (label, copy, early + sign * trim_bench.LATE_STEP_MV))
    return '\n'.join(lines) + '\n'


def with_late(results, trip_mv=0.4, slope=-900.0):
    """Late readings linear in the input about the trip point."""
    results['c_latch'] = slope * (results['c_input'] - trip_mv)
    results['d_latch'] = slope * (results['d_input'] - trip_mv)
    return results


def test_dac_steps_known_answer():
    currents = [33.0e-9, 66.5e-9, 134e-9, 270e-9, 540e-9, 1085e-9]
    results = trim_bench.draw_results(draw_output(transimpedance=34000.0, currents=currents,
                                                  half_current=16.5e-9), 1)
    weights, half, up, down = trim_bench.dac_steps(results)
    expected = np.array(currents) * 34000.0 * 1e3
    assert np.allclose(weights[0], expected, rtol=1e-6)
    assert half[0] == pytest.approx(16.5e-9 * 34000.0 * 1e3, rel=1e-6)
    # code 63 against code 32 with the half step, and code 32 with it against code 0
    assert up[0] == pytest.approx(expected[:5].sum() + half[0], rel=1e-6)
    assert down[0] == pytest.approx(expected[5] - half[0], rel=1e-6)


def test_dac_steps_take_the_source_current_by_magnitude():
    negative = [-33.0e-9 * (1 << bit) for bit in range(6)]
    results = trim_bench.draw_results(draw_output(currents=negative, half_current=-16.5e-9), 1)
    weights, half, _, _ = trim_bench.dac_steps(results)
    assert np.all(weights > 0) and half[0] > 0


def test_dac_steps_with_a_reversed_tia_fail():
    results = trim_bench.draw_results(draw_output(transimpedance=-34000.0), 1)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.dac_steps(results)


def test_comparator_trip_known_answer_both_signs():
    for trip in (0.4, -1.7):
        for slope in (-60.0, 45.0):
            results = with_late(trim_bench.draw_results(draw_output(trip_mv=trip, slope=slope), 1), trip, slope * 15)
            assert trim_bench.comparator_trips(results)[0] == pytest.approx(trip, abs=1e-9)


def test_comparator_trip_takes_the_late_zero_not_the_early_one():
    results = with_late(trim_bench.draw_results(draw_output(trip_mv=0.4), 1), 0.65)
    assert trim_bench.comparator_trips(results)[0] == pytest.approx(0.65, abs=1e-9)


def test_comparator_trip_outside_the_late_pair_fails():
    results = with_late(trim_bench.draw_results(draw_output(trip_mv=0.4), 1), 0.4 + 2 * trim_bench.LATE_STEP_MV)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.comparator_trips(results)


def test_comparator_trip_with_late_readings_against_the_early_slope_fails():
    results = with_late(trim_bench.draw_results(draw_output(trip_mv=0.4, slope=-60.0), 1), 0.4, 900.0)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.comparator_trips(results)


def test_comparator_trip_without_a_latch_response_or_far_out_fails():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.comparator_trips(with_late(trim_bench.draw_results(draw_output(slope=0.0), 1)))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.comparator_trips(with_late(trim_bench.draw_results(draw_output(trip_mv=9.0), 1), 9.0))


def regenerating(x_mv, trip_mv=0.3, gain=2.0, tau_ns=0.4, end_ns=6.0):
    """Time and ln - lp of a latch whose imbalance grows from gain mV per mV of input."""
    time = np.linspace(0.0, end_ns * 1e-9, 601)
    return time, gain * 1e-3 * (x_mv - trip_mv) * np.exp(time / (tau_ns * 1e-9))


def test_late_readings_known_answer_in_both_orders():
    for pair in ((-0.45, 1.05), (1.05, -0.45)):
        readings = trim_bench.late_readings([regenerating(x) for x in pair])
        assert max(abs(value) for value in readings) == pytest.approx(trim_bench.LATE_LEVEL_V * 1e3, rel=1e-3)
        zero = pair[0] - readings[0] * (pair[1] - pair[0]) / (readings[1] - readings[0])
        assert zero == pytest.approx(0.3, abs=1e-3)
        assert np.sign(readings[0]) == np.sign(pair[0] - 0.3)


def test_late_readings_that_never_reach_the_level_or_start_there_fail():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.late_readings([regenerating(x, end_ns=0.5) for x in (-0.45, 1.05)])
    time, imbalance = regenerating(0.5)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.late_readings([(time, imbalance + 0.6), regenerating(-0.5)])


def piecewise(points):
    """Time and ln - lp through the given (ns, V) corners."""
    time = np.linspace(0.0, 6e-9, 601)
    return time, np.interp(time, [t * 1e-9 for t, _ in points], [v for _, v in points])


def test_late_readings_of_a_reversing_latch_take_each_crossing_in_both_orders():
    # the lower input leads the wrong way at first and reverses after the other has decided
    reversing = piecewise([(0, 0), (1.7, -0.04), (2.0, 0.11), (2.3, 0.5), (3.0, 1.8), (6, 1.8)])
    deciding = piecewise([(0, 0), (1.0, -0.08), (1.7, -0.5), (2.5, -1.8), (6, -1.8)])
    for waves, inputs in (([reversing, deciding], (2.0, 3.5)), ([deciding, reversing], (3.5, 2.0))):
        reversals = []
        readings = trim_bench.late_readings(waves, reversals)
        assert reversals == [1]
        assert readings[inputs.index(2.0)] == pytest.approx(500.0, rel=1e-3)
        assert readings[inputs.index(3.5)] == pytest.approx(-500.0, rel=1e-3)
        zero = inputs[0] - readings[0] * (inputs[1] - inputs[0]) / (readings[1] - readings[0])
        assert zero == pytest.approx(2.75, abs=1e-3)
    reversals = []
    trim_bench.late_readings([regenerating(x) for x in (-0.45, 1.05)], reversals)
    assert reversals == []


def test_latch_wave_reads_wrdata_and_fails_when_garbled_or_missing(tmp_path):
    time, imbalance = regenerating(1.0)
    path = tmp_path / 'late.txt'
    np.savetxt(path, np.column_stack([time, imbalance + 0.2, time, np.full_like(time, 0.2)]))
    read_time, read_imbalance = trim_bench.latch_wave(str(path))
    assert np.allclose(read_time, time) and np.allclose(read_imbalance, imbalance)
    path.write_text(path.read_text().replace('e', 'x', 3))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.latch_wave(str(path))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.latch_wave(str(tmp_path / 'missing.txt'))


def test_garbled_or_short_draw_output_fails():
    text = draw_output()
    with pytest.raises(trim_bench.BenchError):
        trim_bench.draw_results(text.replace('xmu3_0 0 = ', 'xmu3_0 0 = x'), 1)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.draw_results('\n'.join(line for line in text.splitlines() if not line.startswith('b_latch')), 1)
    with open(os.path.join(CASES, 'trim_draw_garbled.txt')) as handle:
        with pytest.raises(trim_bench.BenchError):
            trim_bench.draw_results(handle.read(), 1)


def latch_output(ln, lp):
    """ngspice's output for latch_read on two piecewise-linear latch nodes."""
    deck = ['latch read', 'vln ln 0 pwl(%s)' % ln, 'vlp lp 0 pwl(%s)' % lp, '.control', 'tran 0.01n 3n']
    deck += trim_bench.latch_read('a', 0, 'ln', 'lp') + ['.endc', '.end', '']
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, 'latch.sp')
        with open(path, 'w') as handle:
            handle.write('\n'.join(deck))
        done = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True, cwd=folder, timeout=60)
    return done.stdout + done.stderr


def test_latch_read_at_the_common_mode_known_answer_both_signs():
    # the common mode dips after the edge, then crosses 0.25 V at 1.2 ns, where the nodes are 0.1 V apart
    high = '0 0 0.2n -0.05 0.4n 0 1.2n 0.3 2.4n 0.66'
    low = '0 0 0.2n -0.05 0.4n 0 1.2n 0.2 2.4n 0.44'
    assert trim_bench.figures(latch_output(high, low), 'a_latch')[0] == pytest.approx(100.0, abs=0.5)
    assert trim_bench.figures(latch_output(low, high), 'a_latch')[0] == pytest.approx(-100.0, abs=0.5)


def test_latch_that_never_reaches_the_read_level_prints_no_reading():
    output = latch_output('0 0 3n 0.22', '0 0 3n 0.18')
    with pytest.raises(trim_bench.BenchError):
        trim_bench.figures(output, 'a_latch')


# a stand-in latch for the decisions: the input is 2 kohm times the input current, the common
# mode rises over 2 ns from an edge at 0.2 ns, and the imbalance grows from the input's distance
# to a trip point that starts short of its final value and reaches it with the common mode
STAND_IN = """comparator decisions on a stand-in latch
iinp0 0 bbp0 dc 0
rp bbp0 0 1k
iinn0 bbn0 0 dc 0
rn bbn0 0 1k
xc0 bbp0 bbn0 copy
.subckt copy p n
xana p n ana
.ends
.subckt ana p n
xcmp p n cmp
.ends
.subckt cmp p n
.param edge=0.2n final={final} short={short} gain={gain}
brise r 0 v = 0.9 * min(1, max(0, (time - edge) / 2n))
btrip t 0 v = final - short * pow(1 - v(r) / 0.9, 4)
bgrow g 0 v = gain * (v(p) - v(n) - v(t)) * exp(min(40, max(0, time - edge) / 0.5n))
bln ln 0 v = v(r) + 0.9 * tanh(v(g))
blp lp 0 v = v(r) - 0.9 * tanh(v(g))
.ends
"""


def stand_in_trip(final_mv, short_mv, gain, start_mv):
    """The comparator trip that trip_lines and comparator_trips find on the stand-in latch."""
    deck = [STAND_IN.format(final=final_mv * 1e-3, short=short_mv * 1e-3, gain=gain), '.control']
    deck += trim_bench.working_lines([0]) + ['let gain_0 = 2000', 'let bb0_0 = 0', 'let xa_0 = %g' % (start_mv * 1e-3)]
    deck += trim_bench.trip_lines([0], 'stand') + ['.endc', '.end', '']
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, 'trip.sp')
        with open(path, 'w') as handle:
            handle.write('\n'.join(deck))
        done = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True, cwd=folder, timeout=120)
        output = done.stdout + done.stderr
        results = {name: trim_bench.figures(output, name) for name in
                   ('a_input', 'a_latch', 'b_input', 'c_input', 'd_input', 'b_latch')}
        waves = [trim_bench.latch_wave(os.path.join(folder, trim_bench.late_file('stand', label, 0))) for label in 'cd']
    results['c_latch'], results['d_latch'] = (np.array([value]) for value in trim_bench.late_readings(waves))
    return trim_bench.comparator_trips(results)[0], output.count('c_input 0 =')


def test_trip_on_a_stand_in_latch_is_the_final_one_in_both_signs():
    for final, gain in ((0.4, 4.0), (-1.2, -4.0)):
        trip, pairs = stand_in_trip(final, 0.3, gain, final - 0.5)
        assert trip == pytest.approx(final, abs=0.01)
        assert pairs == 1


def test_late_pair_moves_when_the_early_zero_is_far_from_the_trip():
    for short in (3.0, -3.0):
        trip, pairs = stand_in_trip(0.4, short, 4.0, 0.4 - short * 0.27 - 0.5)
        assert trip == pytest.approx(0.4, abs=0.01)
        assert pairs == 2


def test_probe_subckt_brings_out_the_tia_inputs():
    text = ('* cell\n.subckt antsubrx_analog rf_p rf_n if_x\n+ bb_p bb_n vdda vssa\n'
            'xtia if_p if_n bb_p bb_n tia\n.ends\n')
    probe = trim_bench.probe_subckt(text)
    assert probe.splitlines()[0] == '.subckt analog_probe rf_p rf_n if_x'
    assert probe.splitlines()[1] == '+ bb_p bb_n vdda vssa if_p if_n'
    with pytest.raises(trim_bench.BenchError):
        trim_bench.probe_subckt(text.replace('xtia if_p if_n', 'xtia a b'))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.probe_subckt('* no cell\n')


def test_node_values_read_copy_zero_and_fail_when_short():
    lines = ['bbp0 = 0.4', 'bbn0 = 0.41', 'xc0.xana.vcm = 0.405', 'v.xc0.vrf#branch = 0']
    lines += ['xc0.n%d = %g' % (k, 0.01 * k) for k in range(30)]
    values = trim_bench.node_values('\n'.join(lines))
    assert values[':bbp'] == 0.4 and values['xana.vcm'] == 0.405
    assert not any('#' in name for name in values)
    nodesets = trim_bench.nodeset_lines(values, 2)
    assert '.nodeset v(bbp1)=0.4' in nodesets and '.nodeset v(xc1.xana.vcm)=0.405' in nodesets
    with pytest.raises(trim_bench.BenchError):
        trim_bench.node_values('bbp0 = 0.4\n')


def test_trim_figures_known_answer():
    generator = np.random.default_rng(3)
    trimmed = 0.5 + 1.0 * generator.standard_normal(20000)
    pretrim = np.array([-2.0, -1.0, 0.0, 1.0, 2.0]) + 0.4
    results = trim_bench.trim_figures(trimmed, pretrim, np.array([40.0, 36.0]), np.array([30.0, 33.0]))
    assert results['offset_mv'] == pytest.approx(3.5, abs=0.05)
    sigma = np.std(pretrim, ddof=1)
    assert results['pretrim_sigma_mv'] == pytest.approx(sigma)
    # the smaller side is below the mean: 30 - 0.4 against 36 + 0.4
    assert results['range_ratio'] == pytest.approx((30.0 - 0.4) / (4 * sigma))
    assert results['share_above_4mv'] == pytest.approx(np.mean(np.abs(trimmed) > 4), abs=1e-12)


def test_trim_range_takes_the_smaller_side_in_both_orders():
    pretrim = np.array([-1.0, 0.0, 1.0])
    high_up = trim_bench.trim_figures([0.0, 1.0], pretrim, np.array([10.0]), np.array([20.0]))
    high_down = trim_bench.trim_figures([0.0, 1.0], pretrim, np.array([20.0]), np.array([10.0]))
    assert high_up['range_ratio'] == pytest.approx(10.0 / 4)
    assert high_down['range_ratio'] == pytest.approx(10.0 / 4)


def test_negative_mean_counts_by_magnitude():
    results = trim_bench.trim_figures([-2.0, -2.0, -2.0, -1.0], [0.0, 1.0], np.array([10.0]), np.array([10.0]))
    assert results['offset_mv'] == pytest.approx(1.75 + 3 * np.std([-2.0, -2.0, -2.0, -1.0], ddof=1))


def test_draws_that_do_not_differ_fail():
    trim_bench.check_draws_differ('test', [0.1, 0.2, 0.3], 1e-3)
    trim_bench.check_draws_differ('test', [0.1, 0.2, 0.3, 0.1], 1e-3)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.check_draws_differ('test', [0.2, 0.2, 0.2, 0.2, 0.2, 0.3], 1e-3)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.check_draws_differ('test', [0.2, 0.2, 0.2], 1e-3)


def test_printed_copies_are_read_in_order_and_gaps_fail():
    output = 'offset 1 = 2.5\noffset 0 = -1.25\n'
    assert list(trim_bench.figures(output, 'offset')) == [-1.25, 2.5]
    with pytest.raises(trim_bench.BenchError):
        trim_bench.figures('offset 0 = 1\noffset 2 = 3\n', 'offset')
    with pytest.raises(trim_bench.BenchError):
        trim_bench.figures('offset 0 = nan\n', 'offset')
    with pytest.raises(trim_bench.BenchError):
        trim_bench.figures('nothing here\n', 'offset')


def step_record(tau_ns, size_mv, ripple_mv=3.0, end_ns=250.0):
    time_ns = np.arange(-50.0, end_ns + 1e-9, 0.05)
    output = 0.4 + size_mv * np.where(time_ns > 0, 1 - np.exp(-np.clip(time_ns, 0, None) / tau_ns), 0.0)
    output += ripple_mv * np.sin(2 * np.pi * time_ns / trim_bench.LO_PERIOD_NS + 0.3)
    return (time_ns + 1200.0) * 1e-9, output


def test_settling_known_answer_in_both_directions():
    for tau_ns in (30.0, 60.0):
        for size in (18.0, -18.0):
            time_s, output = step_record(tau_ns, size, end_ns=12 * tau_ns)
            found, moved = trim_bench.settling_ns(time_s, output, 1.2e-6)
            assert found == pytest.approx(tau_ns, rel=0.02)
            assert moved == pytest.approx(size, rel=0.01)


def test_settling_without_a_step_or_unsettled_fails():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.settling_ns(*step_record(30.0, 2.0), 1.2e-6)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.settling_ns(*step_record(300.0, 18.0), 1.2e-6)
    time_s, output = step_record(30.0, 18.0)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.settling_ns(time_s[1200:], output[1200:], 1.2e-6)


def test_garbled_step_file_fails():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_step(os.path.join(CASES, 'trim_step_garbled.txt'))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_step(os.path.join(CASES, 'no_such_file.txt'))


def test_testbench_takes_settling_and_noise():
    text = trim_bench.testbench_text(30.16, 0.0615)
    assert 'dut.tia.settling_ns = 30.16;' in text
    assert 'dut.comparator_noise_mv = 0.0615;' in text
    assert '{' + 'noise_mv}' not in text
    with pytest.raises(trim_bench.BenchError):
        trim_bench.testbench_text(30.0, -0.1)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.testbench_text(0.0, 0.1)


def test_noise_deck_integrates_the_preamp_output():
    deck = trim_bench.noise_deck('header.spice', 'cells.spice', 1.8)
    assert 'noise v(xcmp.ya, xcmp.yb) vin dec 10 1000 1e+10' in deck
    assert 'xcmp inp vcm clk pre_en out ib_cmp vdda 0 comparator' in deck
    assert 'xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias' in deck


SOURCE_DEVICES = {label: 'x%d' % index for index, label in enumerate(trim_bench.SOURCES)}


def test_draw_deck_feeds_every_copy_from_its_own_bias_cell():
    deck = trim_bench.draw_deck('header.spice', 'cells.spice', 2, '* probe\n', {':bbp': 0.4, 'xana.vcm': 0.4},
                                SOURCE_DEVICES)
    assert '@m.xc1.xana.xdac.x6.msky130_fd_pr__pfet_01v8[id]' in deck
    assert 'echo "xmh1 1 = $&out"' in deck
    assert deck.count('xiref vdda vref_supply iref iref_source') == 1
    assert 'xc1 bbp1 bbn1 ifp1 ifn1' in deck
    assert '.nodeset v(xc1.xana.vcm)=0.4' in deck
    assert deck.count('tran 0.02n %gn' % trim_bench.READ_END_NS) == 2
    assert deck.count('tran 0.02n %gn' % trim_bench.LATE_END_NS) == 2
    assert 'wrdata draw_late_d_1.txt v(xc1.xana.xcmp.ln) v(xc1.xana.xcmp.lp)' in deck
    assert '10u' not in deck


def window_means(final_uv, follow, settled_mv, tau_us=2.3):
    """Trap and output means over the bench's windows for a trap charging with one pole."""
    traps, outputs = [], []
    for start, end in trim_bench.LO_WINDOWS_US:
        time_us = np.linspace(start, end, 2001)
        trap = final_uv * (1 - np.exp(-time_us / tau_us))
        traps.append(trap.mean())
        outputs.append((settled_mv + follow * (trap - final_uv)).mean())
    return traps, outputs


def test_settled_output_known_answer_in_both_signs():
    for final, follow, settled in ((26.0, 0.0136, 0.29), (-18.0, 0.02, -0.4), (26.0, -0.01, 0.1)):
        traps, outputs = window_means(final, follow, settled)
        found, remaining = trim_bench.settled_output(traps, outputs)
        assert found == pytest.approx(settled, abs=2e-4)
        assert traps[-1] + remaining == pytest.approx(final, rel=0.01)
        # the last window alone is off by the trap's remaining charge
        assert abs(outputs[-1] - settled) > 10 * abs(found - settled)


def test_settled_trap_gives_the_last_window():
    found, remaining = trim_bench.settled_output([5.0, 5.0, 5.0], [0.1, 0.12, 0.13])
    assert found == 0.13 and remaining == 0.0


def test_trap_that_does_not_settle_or_short_input_fails():
    traps, outputs = window_means(26.0, 0.0136, 0.29, tau_us=200.0)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.settled_output(traps, outputs)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.settled_output([1.0, 3.0, 2.0], [0.0, 0.1, 0.2])
    with pytest.raises(trim_bench.BenchError):
        trim_bench.settled_output([1.0, 2.0], [0.0, 0.1])


SCHEMATIC_DAC = '''.subckt trim_dac t0 t1 t2 t3 t4 t5 half iout_p iout_n ib en enb vdda vssa
XMref ib ib vdda vdda sky130_fd_pr__pfet_01v8 L=15 W=1 nf=1 mult=300 m=300
%s
XMh0 hmid ib vdda vdda sky130_fd_pr__pfet_01v8 L=15 W=1 nf=1
XMh1 srch ib hmid vdda sky130_fd_pr__pfet_01v8 L=15 W=1 nf=1
+ mult=1 m=1
XMsp0 src0 t0 iout_p vssa sky130_fd_pr__nfet_01v8 L=0.5 W=0.5
.ends
''' % '\n'.join('XMu%d_0 src%d ib vdda vdda sky130_fd_pr__pfet_01v8 L=15 W=1 nf=1\n+ mult=%d m=%d'
                    % (bit, bit, 1 << bit, 1 << bit) for bit in range(6))

# as Magic writes it: devices renumbered, terminals of some sources reversed
EXTRACTED_DAC = '''.subckt trim_dac t0 t1 t2 t3 t4 t5 half iout_p iout_n ib en enb vdda vssa
X1 vdda ib ib vdda sky130_fd_pr__pfet_01v8 w=1 l=15 M=300 mult=300
X2 vdda ib src4 vdda sky130_fd_pr__pfet_01v8 w=1 l=15 M=16 mult=16
X4 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=15 M=99 mult=99
X5 src5 ib vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=15 M=32 mult=32
X6 src1 ib vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=15 M=2 mult=2
X14 src1 t1 iout_p vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
X15 src3 ib vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=15 M=8 mult=8
X20 vdda ib src2 vdda sky130_fd_pr__pfet_01v8 w=1 l=15 M=4 mult=4
X24 src0 ib vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=15
X25 vdda ib a_3087_13546# vdda sky130_fd_pr__pfet_01v8 w=1 l=15
X28 a_3087_13546# ib srch vdda sky130_fd_pr__pfet_01v8 w=1 l=15
C0 src0 vssa 0.1f
.ends
'''


def test_dac_sources_by_name_in_a_schematic():
    devices = trim_bench.dac_sources('* cells\n' + SCHEMATIC_DAC)
    assert devices == {'xmu%d_0' % bit: 'xmu%d_0' % bit for bit in range(6)} | {'xmh1': 'xmh1'}


def test_dac_sources_by_nets_in_an_extraction():
    devices = trim_bench.dac_sources(EXTRACTED_DAC)
    assert devices == {'xmu0_0': 'x24', 'xmu1_0': 'x6', 'xmu2_0': 'x20', 'xmu3_0': 'x15',
                       'xmu4_0': 'x2', 'xmu5_0': 'x5', 'xmh1': 'x28'}


def test_dac_sources_missing_or_doubled_fail():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.dac_sources(EXTRACTED_DAC.replace('X24 src0 ib vdda', 'X24 src0 ib vssa'))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.dac_sources(EXTRACTED_DAC.replace('C0 src0', 'X30 src0 ib vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=15\nC0 src0'))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.dac_sources(EXTRACTED_DAC.replace('trim_dac', 'other_dac'))


def test_draw_deck_refines_the_preamp_zero_only_when_far():
    deck = trim_bench.draw_deck('header.spice', 'cells.spice', 1, '* probe\n', {':bbp': 0.4}, SOURCE_DEVICES)
    assert 'while refine lt %d' % trim_bench.REFINE_STEPS in deck
    assert 'let far = far + (abs(py_0) gt %g)' % trim_bench.REFINE_ABOVE_V in deck
    assert 'let zero_0 = nx_0 - ny_0 * (nx_0 - px_0) / (ny_0 - py_0)' in deck
    # the zero stays within the search span, and the early pair starts one probe step below it
    assert trim_bench.clamp_line('zero_0', trim_bench.SEARCH_MV * 1e-3) in deck
    assert 'let xa_0 = zero_0 - %g' % (trim_bench.PROBE_STEP_MV * 1e-3) in deck
    assert deck.index('while refine') < deck.index('let xa_0 = zero_0')


def test_clamp_line_in_ngspice():
    """The clamp's let, run by ngspice on values inside, above and below the limit."""
    import shutil
    import subprocess
    import tempfile
    if shutil.which('ngspice') is None:
        raise AssertionError('ngspice is not installed')
    lines = ['clamp', '.control']
    for name, value in (('a', 0.004), ('b', 0.009), ('c', -0.011), ('d', -0.002)):
        lines += ['let %s = %g' % (name, value), trim_bench.clamp_line(name, 0.006),
                  'echo "%s = $&%s"' % (name, name)]
    lines += ['quit', '.endc', '.end', '']
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, 'clamp.sp')
        with open(deck, 'w') as handle:
            handle.write('\n'.join(lines))
        output = subprocess.run(['ngspice', '-b', deck], capture_output=True, text=True, timeout=60).stdout
    values = dict(line.split(' = ') for line in output.splitlines() if ' = ' in line)
    assert float(values['a']) == pytest.approx(0.004)
    assert float(values['b']) == pytest.approx(0.006)
    assert float(values['c']) == pytest.approx(-0.006)
    assert float(values['d']) == pytest.approx(-0.002)
