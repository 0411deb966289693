import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'scripts'))
import trim_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cases')
HEADER = '* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n'


def sweep(weights, half, vddd=1.8):
    """A DAC sweep as the deck writes it, for one linear copy with the given steps."""
    ramp = np.round(np.arange(0, trim_bench.DAC_SEGMENTS + 1e-9, trim_bench.DAC_RAMP_STEP), 6)
    rows = []
    for r in ramp:
        pins = []
        for pin in ['t%d' % bit for bit in range(6)] + ['half']:
            starts = {'half': [6, 7], 't5': [5, 7, 8]}.get(pin, [int(pin[1:]), 8] if pin != 'half' else [])
            level = sum(max(0.0, 1 - 2 * abs(r - (s + 0.5))) for s in starts)
            pins.append(vddd * level)
        bits = [p > vddd / 2 for p in pins]
        out = -20.0 + sum(w for w, on in zip(weights, bits[:6]) if on) - (half if bits[6] else 0.0)
        rows.append([r] + pins + [out])
    return np.array(rows)


def test_mismatch_header_switches_on_and_reseeds():
    text = trim_bench.mismatch_header(HEADER, 77)
    assert '.param MC_MM_SWITCH=1' in text
    assert 'MC_MM_SWITCH=0' not in text
    assert 'seed=77' in text and 'seed=1 ' not in text
    assert text.count('seed=') == 1


def test_mismatch_header_without_switch_fails():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.mismatch_header('* tt\n.option seed=1\n', 5)


def test_dac_steps_known_answer():
    weights = [1.1, 2.3, 4.4, 9.0, 18.2, 35.9]
    data = sweep(weights, 0.57)
    found, half, up, down = trim_bench.dac_draws(data, 1.8)
    assert np.allclose(found[0], weights)
    assert half[0] == pytest.approx(0.57)
    # code 63 against code 32 with the half step, and code 32 with it against code 0
    assert up[0] == pytest.approx(sum(weights) - (35.9 - 0.57))
    assert down[0] == pytest.approx(35.9 - 0.57)


def test_dac_sweep_with_wrong_pins_fails():
    data = sweep([1, 2, 4, 8, 16, 32], 0.5)
    data[:, 4] = 0.0
    with pytest.raises(trim_bench.BenchError):
        trim_bench.dac_draws(data, 1.8)


def test_garbled_sweep_file_fails():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_sweep(os.path.join(CASES, 'trim_sweep_garbled.txt'), 4)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_sweep(os.path.join(CASES, 'no_such_file.txt'), 4)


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
    assert 'xcmp inp cm clk pre_en out ib vdda 0 comparator' in deck
