import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'scripts'))
import model_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cases')


def test_tone_power_reference():
    assert model_bench.dbm_to_volts(-70) == pytest.approx(100e-6, rel=1e-9)
    assert model_bench.gain_db(100e-6 * 10 ** (32.7 / 20)) == pytest.approx(32.7)


def test_tone_amplitude_picks_its_own_tone():
    time_s = np.arange(0, 10e-6 + 1e-15, 2e-9)
    signal = 0.3 + 4.3e-3 * np.sin(2 * math.pi * 1e6 * time_s + 0.4) + 1e-3 * np.cos(2 * math.pi * 0.9e6 * time_s)
    assert model_bench.tone_amplitude(time_s, signal, 1e6, 0, 10e-6) == pytest.approx(4.3e-3, rel=1e-3)
    assert model_bench.tone_amplitude(time_s, signal, 0.9e6, 0, 10e-6) == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitude_needs_the_whole_window():
    time_s = np.arange(0, 1e-6, 2e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.tone_amplitude(time_s, np.sin(time_s), 1e6, 0, 2e-6)


def test_intercept_known_answer_in_both_orders():
    tones = [-60.0, -50.0, -40.0]
    # output gain 20 dB and IIP3 of -10 dBm: IM3 = 3 P - 2 IIP3 + gain, in the same units
    fundamental = [p + 20 for p in tones]
    im3 = [3 * p + 20 + 20 for p in tones]
    iip3, fundamental_slope, im3_slope = model_bench.intercept(tones, fundamental, im3)
    assert iip3 == pytest.approx(-10.0)
    assert fundamental_slope == pytest.approx(1.0)
    assert im3_slope == pytest.approx(3.0)
    assert model_bench.intercept(tones[::-1], fundamental[::-1], im3[::-1])[0] == pytest.approx(-10.0)


def test_intercept_with_repeated_levels_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.intercept([-50.0, -50.0], [0.0, 0.0], [-60.0, -60.0])


def test_switch_terms_known_answer():
    period = model_bench.LO_PERIOD_NS
    time_ns = np.linspace(model_bench.PROBE_END_NS - model_bench.PROBE_PERIODS * period,
                          model_bench.PROBE_END_NS, 2001)
    phase = 2 * math.pi * 2 * model_bench.LO_MHZ * 1e-3 * time_ns
    conductance = 1.5e-3 + 1.0e-3 * np.cos(phase + 0.3)
    cubic = -2e-2 * (1 + np.cos(phase))
    feedthrough = 1e-6 * np.sin(phase / 2)
    columns = [time_ns * 1e-9]
    for probe in model_bench.PROBE_MV:
        delta = probe * 1e-3
        odd = conductance * delta + cubic * delta ** 3
        # the sensors read the current into each IF pin with the opposite sign
        columns += [-(odd + feedthrough), -(-odd + feedthrough)]
    found, third = model_bench.switch_terms(np.column_stack(columns))
    assert found[0].real == pytest.approx(1.5e-3, rel=1e-3)
    assert abs(found[2]) == pytest.approx(0.5e-3, rel=1e-3)
    assert np.angle(found[2]) == pytest.approx(0.3, abs=1e-3)
    assert abs(found[1]) < 1e-9
    assert third.real == pytest.approx(-1e-2, rel=1e-3)


def test_switch_terms_with_swapped_sensors_fail():
    time_ns = np.linspace(90, 100, 501)
    columns = [time_ns * 1e-9]
    for probe in model_bench.PROBE_MV:
        columns += [1e-3 * probe * 1e-3 * np.ones_like(time_ns), -1e-3 * probe * 1e-3 * np.ones_like(time_ns)]
    with pytest.raises(model_bench.BenchError):
        model_bench.switch_terms(np.column_stack(columns))


def test_missing_or_garbled_tables_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(os.path.join(CASES, 'model_response_garbled.txt'), ['gain_re', 'gain_im'])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(os.path.join(CASES, 'no_such_file.txt'), ['gain_re', 'gain_im'])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_segments(os.path.join(CASES, 'no_such_file.txt'), 3)
