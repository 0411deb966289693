import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / 'tests' / 'cases' / 'flow_run'

sys.path.insert(0, str(ROOT / 'flow'))
import figures  # noqa: E402


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / 'run')
    return tmp_path / 'run'


def edit_json(path, **changes):
    values = json.loads(path.read_text())
    values.update(changes)
    path.write_text(json.dumps(values))


def measure(run):
    return figures.figures(run / 'logs', run / 'reports')


def test_known_report():
    values = measure(CASE)
    assert values['setup_slack_ns'] == pytest.approx(1.27051)
    assert values['hold_slack_ns'] == pytest.approx(0.184243)
    assert values['violations'] == 5
    assert values['leakage_nw'] == pytest.approx(1540.0)


def test_negative_slack_keeps_its_sign(run):
    edit_json(run / 'logs' / '6_report.json', **{'finish__timing__setup__ws': -0.42,
                                                 'finish__timing__hold__ws': -0.031})
    values = measure(run)
    assert values['setup_slack_ns'] == pytest.approx(-0.42)
    assert values['hold_slack_ns'] == pytest.approx(-0.031)


def test_router_and_antenna_counts_add(run):
    edit_json(run / 'logs' / '5_2_route.json', **{'detailedroute__route__drc_errors': 0,
                                                  'detailedroute__antenna__violating__nets': 0})
    assert measure(run)['violations'] == 0
    edit_json(run / 'logs' / '5_2_route.json', **{'detailedroute__antenna__violating__nets': 7})
    assert measure(run)['violations'] == 7


def test_fast_corner_in_either_order(run):
    report = run / 'reports' / '6_finish.rpt'
    text = report.read_text()
    start = text.index('Corner: slow')
    middle = text.index('Corner: fast')
    end = text.index('\n=====', middle)
    report.write_text(text[:start] + text[middle:end] + '\n' + text[start:middle] + text[end:])
    assert report.read_text().index('Corner: fast') < report.read_text().index('Corner: slow')
    assert measure(run)['leakage_nw'] == pytest.approx(1540.0)


@pytest.mark.parametrize('name', ['6_report.json', '5_2_route.json'])
def test_missing_metrics_fail(run, name):
    (run / 'logs' / name).unlink()
    with pytest.raises(figures.ReportError):
        measure(run)


def test_missing_report_fails(run):
    (run / 'reports' / '6_finish.rpt').unlink()
    with pytest.raises(figures.ReportError):
        measure(run)


@pytest.mark.parametrize('name, key, value', [
    ('6_report.json', 'finish__timing__setup__ws', None),
    ('6_report.json', 'finish__timing__hold__ws', 'N/A'),
    ('6_report.json', 'finish__timing__hold__ws', True),
    ('5_2_route.json', 'detailedroute__route__drc_errors', -1),
    ('5_2_route.json', 'detailedroute__antenna__violating__nets', 1.5),
])
def test_garbled_metrics_fail(run, name, key, value):
    path = run / 'logs' / name
    values = json.loads(path.read_text())
    if value is None:
        del values[key]
    else:
        values[key] = value
    path.write_text(json.dumps(values))
    with pytest.raises(figures.ReportError):
        measure(run)


def test_truncated_metrics_fail(run):
    path = run / 'logs' / '6_report.json'
    path.write_text(path.read_text()[:80])
    with pytest.raises(figures.ReportError):
        measure(run)


@pytest.mark.parametrize('old, new', [
    ('Corner: fast', 'Corner: typical'),
    ('1.54e-06   1.15e-05', '1.5x-06   1.15e-05'),
    ('Total                  6.91e-06', 'Totals                 6.91e-06'),
])
def test_garbled_report_fails(run, old, new):
    report = run / 'reports' / '6_finish.rpt'
    text = report.read_text()
    assert old in text
    report.write_text(text.replace(old, new))
    with pytest.raises(figures.ReportError):
        measure(run)


def test_two_fast_tables_fail(run):
    report = run / 'reports' / '6_finish.rpt'
    text = report.read_text()
    fast = text[text.index('Corner: fast'):text.index('\n=====', text.index('Corner: fast'))]
    report.write_text(text + fast + '\n')
    with pytest.raises(figures.ReportError):
        measure(run)


def test_command_line():
    result = subprocess.run([sys.executable, str(ROOT / 'flow' / 'figures.py'),
                             str(CASE / 'logs'), str(CASE / 'reports')],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ['setup_slack_ns = 1.2705', 'hold_slack_ns = 0.1842',
                                          'violations = 5', 'leakage_nw = 1540.00']


def test_command_line_fails_quietly(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / 'flow' / 'figures.py'),
                             str(tmp_path), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ''


@pytest.mark.parametrize('variable, value', [('FLOW_HOME', '/nonexistent'), ('PDK_ROOT', '/nonexistent')])
def test_flow_script_needs_its_tools(tmp_path, variable, value):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **{variable: value})
    result = subprocess.run(['bash', 'scripts/flow.sh'], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ''


def test_flow_script_needs_its_configuration(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(['bash', 'scripts/flow.sh', str(tmp_path / 'missing.mk')], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ''
