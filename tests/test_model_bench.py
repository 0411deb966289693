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


def single_pole_table(tau_s, gain_ohm=33e3, source_z=(2.0, -50.0)):
    mhz = np.linspace(0.1, 10.0, 100)
    response = gain_ohm / (1 + 2j * math.pi * mhz * 1e6 * tau_s)
    rows = np.zeros((len(mhz), 9))
    rows[:, 0] = mhz
    rows[:, 3], rows[:, 4] = source_z
    rows[:, 7], rows[:, 8] = response.real, response.imag
    return rows


def test_settling_time_known_answer():
    for tau_ns in (35.0, 70.0):
        table = single_pole_table(tau_ns * 1e-9)
        mhz, response = model_bench.loaded_response(table, 700.0)
        assert model_bench.settling_time_ns(mhz, response) == pytest.approx(tau_ns, rel=1e-3)


def test_loaded_response_divides_by_the_input_impedance():
    table = single_pole_table(35e-9)
    table[:, 5] = 700.0
    mhz, response = model_bench.loaded_response(table, 700.0)
    assert abs(response[0]) == pytest.approx(0.5 * math.hypot(table[0, 7], table[0, 8]))
    assert model_bench.if_source_ohm([1.5e-3 + 0j], table) == pytest.approx(1 / 1.5e-3 + 2.0)


def test_settling_time_of_a_rising_response_fails():
    mhz = np.linspace(0.1, 10.0, 50)
    with pytest.raises(model_bench.BenchError):
        model_bench.settling_time_ns(mhz, 1e3 * (1 + 1j * mhz))
    with pytest.raises(model_bench.BenchError):
        model_bench.loaded_response(single_pole_table(35e-9)[:5], 700.0)


def tia_record(cubic, limit, drive=2.0, power=3):
    frequency = model_bench.TIA_TONE_MHZ * 1e6
    end = model_bench.TIA_SETTLE_US * 1e-6 + 1 / frequency
    time_s = np.linspace(0, end, int(round(end / 5e-9)) + 1)
    columns = [time_s]
    for amplitude in list(model_bench.TIA_AMPLITUDES_V) + [drive]:
        x = amplitude * np.cos(2 * math.pi * frequency * time_s + 0.7)
        columns.append(np.clip(x + cubic * x * np.abs(x) ** (power - 1), -limit, limit))
    return np.column_stack(columns)


def test_tia_terms_known_answer_and_sign():
    for cubic in (-0.02, 0.04):
        found, limit, slope = model_bench.tia_terms(tia_record(cubic, 0.8), 2.0)
        assert found == pytest.approx(cubic, rel=0.03)
        assert limit == pytest.approx(0.8, rel=1e-6)
        assert slope == pytest.approx(3.0, abs=0.05)


def test_tia_terms_without_a_limit_or_a_cube_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.tia_terms(tia_record(-0.02, 10.0), 2.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.tia_terms(tia_record(-0.02, 0.8, power=1.001), 2.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.tia_terms(tia_record(-0.02, 0.8)[:, :3], 2.0)
