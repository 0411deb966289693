import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'benches'))
import channel_post  # noqa: E402

STEP = 0.1e-9
VDDD = 1.8


def synthetic(offset=-3e-3, tone=3.16e-3, tone_406=1.5e-3, done_at=6.0e-6, settle_at=5.5e-6, step_size=20e-3,
              current=0.45e-3, code=37, drift=0.0, leak=31.6e-6, port=60e-6, swing_p=0.45, swing_n=0.40,
              gate_phase=170.0):
    time = np.arange(0, 10.1e-6 + STEP / 2, STEP)
    diff = np.where(time < settle_at, offset + step_size, offset)
    diff = diff + np.where((time >= done_at) & (time < done_at + 1e-6), -drift, 0.0)
    diff = diff + 5e-3 * np.sin(2 * math.pi * 200e6 * time)
    running = time >= channel_post.TONE_START
    diff = diff + np.where(running, tone * np.cos(2 * math.pi * 1e6 * time + 0.3), 0.0)
    diff = diff + np.where(running, tone_406 * np.sin(2 * math.pi * 6e6 * time - 1.1), 0.0)
    diff = diff + np.where(running, leak * np.cos(2 * math.pi * 2e6 * time + 0.7), 0.0)
    lo = 2 * math.pi * 200e6 * time
    table = {
        'time': time,
        'v(bb_p)': 0.4 + diff / 2,
        'v(bb_n)': 0.4 - diff / 2,
        'v(en)': np.where(time > 1e-9, VDDD, 0.0),
        'v(cal_done)': np.where(time > done_at, VDDD, 0.0),
        'i(vdda)': np.full_like(time, -current),
        'v(rf_in)': np.where(running, 100e-6 * np.sin(2 * math.pi * 401e6 * time)
                             + port * np.sin(2 * math.pi * 202e6 * time + 0.2), 0.0),
        'v(xdut.xana.g_p)': 1.05 + swing_p * np.cos(lo + 0.4),
        'v(xdut.xana.g_n)': 1.05 + swing_n * np.cos(lo + 0.4 - math.radians(gate_phase)),
    }
    for bit, name in enumerate(channel_post.TRIM_COLUMNS):
        table[name] = np.full_like(time, VDDD if code >> (5 - bit) & 1 else 0.0)
    return table


def test_known_answers():
    figures, notes = channel_post.measure(synthetic(), VDDD)
    assert notes == []
    assert figures['final_offset_mv'] == pytest.approx(3.0, abs=0.01)
    assert figures['final_signed_mv'] == pytest.approx(-3.0, abs=0.01)
    assert figures['conv_gain_db'] == pytest.approx(20 * math.log10(31.6), abs=0.05)
    assert figures['conv_gain_406_db'] == pytest.approx(20 * math.log10(15.0), abs=0.05)
    assert figures['idd_ma'] == pytest.approx(0.45, rel=1e-3)
    assert figures['cal_done_us'] == pytest.approx(6.0, abs=0.01)
    assert figures['cal_time_us'] == pytest.approx(6.0, abs=0.01)
    assert figures['trim_code'] == 37
    assert figures['post_cal_drift_mv'] == pytest.approx(0.0, abs=0.005)
    assert figures['fundamental_rejection_db'] == pytest.approx(40.0, abs=0.05)
    assert figures['fundamental_port_uv'] == pytest.approx(60.0, rel=1e-3)
    assert figures['lo_gate_phase_deg'] == pytest.approx(170.0, abs=0.05)
    assert figures['lo_swing_p_mv'] == pytest.approx(450.0, rel=1e-3)
    assert figures['lo_swing_n_mv'] == pytest.approx(400.0, rel=1e-3)
    cm = abs(0.45 + 0.40 * np.exp(-1j * math.radians(170.0))) / 2
    assert figures['lo_gate_cm_mv'] == pytest.approx(cm * 1e3, rel=1e-3)


def test_each_tone_has_its_own_gain():
    figures, _ = channel_post.measure(synthetic(tone=1.0e-3, tone_406=2.0e-3), VDDD)
    assert figures['conv_gain_db'] == pytest.approx(20.0, abs=0.05)
    assert figures['conv_gain_406_db'] == pytest.approx(20 * math.log10(20.0), abs=0.05)


def test_drift_after_cal_done_in_both_directions():
    rising, _ = channel_post.measure(synthetic(drift=0.4e-3), VDDD)
    falling, _ = channel_post.measure(synthetic(drift=-0.2e-3), VDDD)
    assert rising['post_cal_drift_signed_mv'] == pytest.approx(0.4, abs=0.01)
    assert rising['post_cal_drift_mv'] == pytest.approx(0.4, abs=0.01)
    assert falling['post_cal_drift_signed_mv'] == pytest.approx(-0.2, abs=0.01)
    assert falling['post_cal_drift_mv'] == pytest.approx(0.2, abs=0.01)
    assert rising['final_signed_mv'] == pytest.approx(-3.0, abs=0.01)


def test_drift_needs_a_late_enough_final_window():
    figures, notes = channel_post.measure(synthetic(done_at=6.5e-6, settle_at=5.5e-6), VDDD)
    assert 'post_cal_drift_mv' not in figures
    assert any('too late' in note for note in notes)


def test_drift_needs_a_held_code():
    table = synthetic(drift=0.4e-3)
    moved = table['time'] > 7.5e-6
    table['v(trim0)'] = np.where(moved, VDDD - table['v(trim0)'], table['v(trim0)'])
    figures, notes = channel_post.measure(table, VDDD)
    assert 'post_cal_drift_mv' not in figures
    assert any('trim code moved' in note for note in notes)


def test_positive_offset_keeps_magnitude():
    figures, _ = channel_post.measure(synthetic(offset=3e-3), VDDD)
    assert figures['final_offset_mv'] == pytest.approx(3.0, abs=0.01)
    assert figures['final_signed_mv'] == pytest.approx(3.0, abs=0.01)


def test_large_negative_offset_is_not_small():
    figures, _ = channel_post.measure(synthetic(offset=-12e-3), VDDD)
    assert figures['final_offset_mv'] == pytest.approx(12.0, abs=0.01)


def test_calibration_time_takes_the_later_event_in_both_orders():
    settle_last, _ = channel_post.measure(synthetic(done_at=5.5e-6, settle_at=6.5e-6), VDDD)
    done_last, _ = channel_post.measure(synthetic(done_at=6.5e-6, settle_at=5.5e-6), VDDD)
    assert settle_last['cal_time_us'] == pytest.approx(6.5, abs=0.01)
    assert done_last['cal_time_us'] == pytest.approx(6.5, abs=0.01)


def test_small_wander_inside_the_band_is_settled():
    figures, _ = channel_post.measure(synthetic(step_size=1e-3, settle_at=7.0e-6, done_at=6.0e-6), VDDD)
    assert figures['cal_time_us'] == pytest.approx(6.0, abs=0.01)


def test_cal_done_that_never_rises_fails_the_row():
    table = synthetic()
    table['v(cal_done)'] = np.zeros_like(table['time'])
    figures, notes = channel_post.measure(table, VDDD)
    assert figures['cal_time_us'] > 10.0
    assert 'post_cal_drift_mv' not in figures
    assert notes


def test_missing_file_fails(tmp_path):
    with pytest.raises(channel_post.MeasurementError):
        channel_post.read_table(str(tmp_path / 'absent.txt'))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / 'channel.txt'
    path.write_text('time v(bb_p) v(bb_n)\n0 0.4 0.4\n1e-9 0.4 garbage\n')
    with pytest.raises(channel_post.MeasurementError):
        channel_post.read_table(str(path))


def test_short_run_fails():
    table = synthetic()
    keep = table['time'] < 9.5e-6
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(channel_post.MeasurementError):
        channel_post.measure(short, VDDD)


def test_command_exits_nonzero_without_data(tmp_path):
    result = subprocess.run([sys.executable, channel_post.__file__, str(tmp_path / 'none.txt')],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert 'conv_gain_db' not in result.stdout


def test_missing_vector_fails():
    table = synthetic()
    del table['v(cal_done)']
    with pytest.raises(channel_post.MeasurementError):
        channel_post.measure(table, VDDD)


def test_gate_phase_reads_g_p_against_g_n_in_both_orders():
    lagging, _ = channel_post.measure(synthetic(gate_phase=176.0), VDDD)
    leading, _ = channel_post.measure(synthetic(gate_phase=-176.0), VDDD)
    assert lagging['lo_gate_phase_deg'] == pytest.approx(176.0, abs=0.05)
    assert leading['lo_gate_phase_deg'] == pytest.approx(184.0, abs=0.05)


def test_gate_phase_of_gates_in_phase_is_far_from_antiphase():
    figures, _ = channel_post.measure(synthetic(gate_phase=0.0), VDDD)
    assert min(figures['lo_gate_phase_deg'], 360 - figures['lo_gate_phase_deg']) == pytest.approx(0.0, abs=0.05)
    assert figures['lo_gate_cm_mv'] == pytest.approx(425.0, rel=1e-3)


def test_unequal_gate_swings_in_both_orders():
    high_p, _ = channel_post.measure(synthetic(swing_p=0.50, swing_n=0.35), VDDD)
    high_n, _ = channel_post.measure(synthetic(swing_p=0.35, swing_n=0.50), VDDD)
    assert (high_p['lo_swing_p_mv'], high_p['lo_swing_n_mv']) == pytest.approx((500.0, 350.0), rel=1e-3)
    assert (high_n['lo_swing_p_mv'], high_n['lo_swing_n_mv']) == pytest.approx((350.0, 500.0), rel=1e-3)


def test_fundamental_rejection_follows_the_2_mhz_output():
    weak, _ = channel_post.measure(synthetic(leak=10e-6), VDDD)
    strong, _ = channel_post.measure(synthetic(leak=6.32e-3), VDDD)
    assert weak['fundamental_rejection_db'] == pytest.approx(50.0, abs=0.05)
    assert weak['fundamental_if_uv'] == pytest.approx(10.0, rel=1e-3)
    assert strong['fundamental_rejection_db'] == pytest.approx(-6.02, abs=0.05)


def test_fundamental_rejection_needs_the_202_mhz_tone_at_the_port():
    with pytest.raises(channel_post.MeasurementError, match='202 MHz'):
        channel_post.measure(synthetic(port=0.0, leak=0.0), VDDD)


@pytest.mark.parametrize('name', ['v(rf_in)', 'v(xdut.xana.g_p)', 'v(xdut.xana.g_n)'])
def test_missing_port_or_gate_vector_fails(name):
    table = synthetic()
    del table[name]
    with pytest.raises(channel_post.MeasurementError, match='missing'):
        channel_post.measure(table, VDDD)


def test_gate_without_lo_fails():
    table = synthetic()
    table['v(xdut.xana.g_n)'] = np.full_like(table['time'], 1.05)
    with pytest.raises(channel_post.MeasurementError, match='no LO'):
        channel_post.measure(table, VDDD)


def test_garbled_gate_column_fails(tmp_path):
    table = synthetic()
    names = ['time', 'v(bb_p)', 'v(bb_n)', 'v(xdut.xana.g_p)']
    rows = ['%.6e %.6e %.6e %.6e' % tuple(table[name][k] for name in names) for k in range(4)]
    rows[2] = rows[2].rsplit(' ', 1)[0] + ' nan'
    path = tmp_path / 'channel.txt'
    path.write_text(' '.join(names) + '\n' + '\n'.join(rows) + '\n')
    with pytest.raises(channel_post.MeasurementError):
        channel_post.read_table(str(path))
