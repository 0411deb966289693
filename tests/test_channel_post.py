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
              current=0.45e-3, code=37, drift=0.0):
    time = np.arange(0, 10.1e-6 + STEP / 2, STEP)
    diff = np.where(time < settle_at, offset + step_size, offset)
    diff = diff + np.where((time >= done_at) & (time < done_at + 1e-6), -drift, 0.0)
    diff = diff + 5e-3 * np.sin(2 * math.pi * 200e6 * time)
    running = time >= channel_post.TONE_START
    diff = diff + np.where(running, tone * np.cos(2 * math.pi * 1e6 * time + 0.3), 0.0)
    diff = diff + np.where(running, tone_406 * np.sin(2 * math.pi * 6e6 * time - 1.1), 0.0)
    table = {
        'time': time,
        'v(bb_p)': 0.4 + diff / 2,
        'v(bb_n)': 0.4 - diff / 2,
        'v(en)': np.where(time > 1e-9, VDDD, 0.0),
        'v(cal_done)': np.where(time > done_at, VDDD, 0.0),
        'i(vdda)': np.full_like(time, -current),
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
