import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / 'rtl' / 'sar_ctrl.sv'

# 300 draws, the 801-point sweep, 34 restarts after en falls and 28 missing clocks
DRAWS = 300
CASES = DRAWS + 801 + 34 + 28


def bench(tmp_path, source=SOURCE, draws=DRAWS, path=None, cwd=ROOT):
    work = tmp_path / 'work'
    work.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    if path:
        environment['PATH'] = f"{path}:{environment['PATH']}"
    arguments = ['bash', 'scripts/sar_bench.sh', str(source)] + ([str(draws)] if draws is not None else [])
    return subprocess.run(arguments, cwd=cwd, env=environment, capture_output=True, text=True)


def mutant(tmp_path, name, old, new):
    text = SOURCE.read_text()
    assert old in text
    path = tmp_path / f'{name}.sv'
    path.write_text(text.replace(old, new))
    return path


def counts(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(' = ')[0] for line in lines] == ['draws', 'cases', 'failures']
    return [int(line.split(' = ')[1]) for line in lines]


def fake_vvp(tmp_path, script):
    folder = tmp_path / 'fake'
    folder.mkdir()
    (folder / 'vvp').write_text('#!/bin/sh\n' + script)
    (folder / 'vvp').chmod(0o755)
    return folder


def test_design_passes(tmp_path):
    assert counts(bench(tmp_path)) == [DRAWS, CASES, 0]


def test_early_search_fails(tmp_path):
    # one settle cycle fewer moves every trial and cal_done a cycle earlier
    source = mutant(tmp_path, 'short_settle', "SETTLE_CYCLES = 2'd3", "SETTLE_CYCLES = 2'd2")
    draws, cases, failures = counts(bench(tmp_path, source))
    assert (draws, cases) == (DRAWS, CASES)
    assert failures > 0


def test_uncleared_trial_bit_fails_some_cases(tmp_path):
    source = mutant(tmp_path, 'wrong_clear', 'comp ? trim & ~trial : trim', 'comp ? trim & ~(trial >> 1) : trim')
    draws, cases, failures = counts(bench(tmp_path, source))
    assert (draws, cases) == (DRAWS, CASES)
    assert 0 < failures < cases


def test_garbled_source_fails(tmp_path):
    source = mutant(tmp_path, 'garbled', 'end else if (!cal_done)', 'end elsif (!cal_done)')
    result = bench(tmp_path, source)
    assert result.returncode != 0
    assert result.stdout == ''


@pytest.mark.parametrize('name', ['missing.sv', 'empty.sv'])
def test_missing_source_fails(tmp_path, name):
    (tmp_path / 'empty.sv').write_text('')
    result = bench(tmp_path, tmp_path / name)
    assert result.returncode != 0
    assert result.stdout == ''


@pytest.mark.parametrize('draws', ['0', 'ten', '-5'])
def test_bad_draw_count_fails(tmp_path, draws):
    result = bench(tmp_path, draws=draws)
    assert result.returncode != 0
    assert result.stdout == ''


def test_missing_model_fails(tmp_path):
    copy = tmp_path / 'copy'
    for name in ['scripts/sar_bench.sh', 'benches/sar_tb.sv', 'rtl/sar_ctrl.sv']:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    result = bench(tmp_path, copy / 'rtl' / 'sar_ctrl.sv', cwd=copy)
    assert result.returncode != 0
    assert result.stdout == ''
    assert re.search(r'missing model', result.stderr)


@pytest.mark.parametrize('script', [
    'echo "draws = 1"; echo "cases = 2"; echo "failures = 0"; exit 139\n',
    'exit 0\n',
    'echo "draws = 1"; echo "cases = 2"; echo "failures = 0"; echo "failures = 3"\n',
    'echo "draws = 1"; echo "cases = 2"; echo "failures = 1.5"\n',
    'echo "draws = 1"; echo "cases = 2"; echo "failures = -1"\n',
    'echo "draws = 1"; echo "failures = 0"\n',
])
def test_simulator_without_one_clean_count_fails(tmp_path, script):
    result = bench(tmp_path, path=fake_vvp(tmp_path, script))
    assert result.returncode != 0
    assert result.stdout == ''
