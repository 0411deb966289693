import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
CASES = os.path.join(ROOT, 'tests', 'cases')
sys.path.insert(0, os.path.join(ROOT, 'scripts'))
import datasheet_plots  # noqa: E402

CASE_FILES = {
    'channel': 'plots_channel.txt',
    'band': 'plots_band.csv',
    'trim': 'plots_trimmed_offsets.csv',
    'two_tone': 'plots_two_tone.csv',
}


def run_folder(tmp_path, leave_out=None, replace=None):
    folder = tmp_path / 'run'
    for key, relative in datasheet_plots.INPUTS.items():
        if key == leave_out:
            continue
        target = folder / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if replace and key in replace:
            target.write_text(replace[key])
        else:
            shutil.copy(os.path.join(CASES, CASE_FILES[key]), target)
    return folder


def png_size(path):
    with open(path, 'rb') as handle:
        head = handle.read(24)
    assert head[:8] == b'\x89PNG\r\n\x1a\n'
    return struct.unpack('>II', head[16:24])


def test_channel_decoding():
    data = datasheet_plots.read_channel(os.path.join(CASES, 'plots_channel.txt'))
    assert np.allclose(data['baseband_mv'], 2.0, atol=1e-9)
    assert list(data['code']) == [32, 32, 32, 48, 40, 36, 37, 37, 37]
    assert list(data['cal_done']) == [0, 0, 0, 0, 0, 0, 0, 1, 1]
    assert np.allclose(data['time_us'], np.arange(9.0))


def test_histogram_counts():
    data = datasheet_plots.read_csv(os.path.join(CASES, 'plots_trimmed_offsets.csv'), ['offset_mv'])
    counts, edges = datasheet_plots.histogram(data['offset_mv'], 0.1)
    assert list(counts) == [2, 0, 3, 4, 1, 0, 1]
    assert edges[0] == pytest.approx(-0.3) and edges[-1] == pytest.approx(0.4)


def test_intercept():
    data = datasheet_plots.read_csv(os.path.join(CASES, 'plots_two_tone.csv'), datasheet_plots.HEADERS['two_tone'])
    input_dbm, output_dbv, _, _ = datasheet_plots.intercept(data['tone_dbm'], data['fundamental_dbv'],
                                                            data['im3_dbv'])
    assert input_dbm == pytest.approx(-8.0, abs=1e-9)
    assert output_dbv == pytest.approx(4.0, abs=1e-9)


def test_period_means():
    time_us = np.arange(0, 0.02, 0.001)
    values = np.where(time_us < 0.01, 1.0, 3.0)
    centres, means = datasheet_plots.period_means(time_us, values, 0.005)
    assert list(means) == [1.0, 1.0, 3.0, 3.0]
    assert centres == pytest.approx([0.0025, 0.0075, 0.0125, 0.0175])


def test_plots_written(tmp_path):
    out = tmp_path / 'plots'
    command = [sys.executable, os.path.join(ROOT, 'scripts', 'datasheet_plots.py'), str(run_folder(tmp_path)),
               str(out), '--run', 'test run']
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    for name in ['calibration.png', 'band.png', 'trim_histogram.png', 'two_tone.png']:
        assert 'generated %s' % os.path.join(str(out), name) in result.stdout
        assert png_size(out / name) == (640, 400)


@pytest.mark.parametrize('key', sorted(CASE_FILES))
def test_missing_input_fails(tmp_path, key, capsys):
    assert datasheet_plots.main([str(run_folder(tmp_path, leave_out=key)), str(tmp_path / 'out'), '--run', 'x']) == 1
    assert 'no ' in capsys.readouterr().err
    assert not (tmp_path / 'out').exists()


@pytest.mark.parametrize('key, text, message', [
    ('band', 'f_rf_mhz,gain\n401,30\n', 'header'),
    ('band', 'f_rf_mhz,gain_db\n401,thirty\n', 'not numbers'),
    ('trim', 'offset_mv\n', 'no data rows'),
    ('two_tone', 'tone_dbm,fundamental_dbv,im3_dbv\n-60,-48\n', 'fields'),
    ('channel', 'v(bb_p) v(bb_n)\n0.4 0.4\n', 'vector names'),
])
def test_garbled_input_fails(tmp_path, key, text, message, capsys):
    folder = run_folder(tmp_path, replace={key: text})
    assert datasheet_plots.main([str(folder), str(tmp_path / 'out'), '--run', 'x']) == 1
    assert message in capsys.readouterr().err
