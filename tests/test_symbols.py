import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / 'xschem'
SHEET = ROOT / 'tests' / 'cases' / 'symbols_test.sch'
CELLS = ['bias', 'mixer', 'lo_input', 'tia', 'trim_dac', 'comparator']


class NetlistError(Exception):
    pass


def joined(text):
    return re.sub(r'\n\+', ' ', text)


def subckt_pins(text, cell, source):
    match = re.search(rf'^\.subckt {cell} (.*)$', joined(text), re.M | re.I)
    if not match:
        raise NetlistError(f'no .subckt {cell} in {source}')
    return match[1].split()


def netlist(sheet, library, work):
    xschem = shutil.which('xschem')
    if xschem is None:
        raise NetlistError('xschem is not on PATH')
    rcfile = Path(os.environ.get('PDK_ROOT', '/nonexistent')) / 'sky130A' / 'libs.tech' / 'xschem' / 'xschemrc'
    if not rcfile.is_file():
        raise NetlistError(f'no kit xschemrc at {rcfile}')
    if not Path(sheet).is_file():
        raise NetlistError(f'no sheet {sheet}')

    # xschem exits 1 without a netlist when $HOME/.xschem is missing
    home = work / 'home'
    (home / '.xschem').mkdir(parents=True)
    shutil.copy(sheet, work)
    search = f'set undo_type memory; set XSCHEM_LIBRARY_PATH "{library}:$XSCHEM_LIBRARY_PATH"'
    command = [xschem, '-n', '-s', '-q', '-x', '--tcl', search, '--rcfile', str(rcfile),
               '-o', str(work), '-r', str(work / Path(sheet).name)]
    run = subprocess.run(command, cwd=work, env=dict(os.environ, HOME=str(home)),
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r'^Error', log, re.M):
        raise NetlistError(f'xschem failed (exit {run.returncode}):\n{log}')
    output = work / (Path(sheet).stem + '.spice')
    if not output.is_file():
        raise NetlistError(f'xschem wrote no {output.name}:\n{log}')
    return output.read_text()


def mismatches(text, reference=ROOT / 'build' / 'xschem'):
    problems = []
    for cell in CELLS:
        source = reference / f'{cell}.spice'
        if not source.is_file():
            raise NetlistError(f'{source} is missing (make netlists)')
        pins = subckt_pins(source.read_text(), cell, source)

        match = re.search(rf'^x{cell} (.*)$', joined(text), re.M)
        if not match:
            problems.append(f'{cell}: not placed')
            continue
        fields = match[1].split()
        if fields[-1] != cell:
            problems.append(f'{cell}: instance calls {fields[-1]}')
        nets = fields[:-1]
        expected = [f'{cell}_{pin}' for pin in pins]
        if len(nets) != len(pins):
            problems.append(f'{cell}: {len(nets)} pins on the symbol, {len(pins)} in the subcircuit')
        elif nets != expected:
            problems.append(f'{cell}: instance order {nets}, subcircuit order {expected}')

        # xschem orders the emitted subcircuit by the symbol's pin names
        emitted = subckt_pins(text, cell, 'the sheet netlist')
        if emitted != pins:
            problems.append(f'{cell}: symbol pins {emitted}, subcircuit pins {pins}')
    return problems


def library_copy(work):
    library = work / 'library'
    library.mkdir()
    for path in LIBRARY.glob('*.s[cy][hm]'):
        shutil.copy(path, library)
    return library


def swap(path, first, second, field):
    text = path.read_text()
    boxes = {}
    for pin in (first, second):
        match = re.search(rf'^B 5 (\S+ \S+ \S+ \S+) \{{name={pin} .*$', text, re.M)
        assert match, f'no pin {pin} in {path}'
        boxes[pin] = match
    one, two = boxes[first], boxes[second]
    if field == 'position':
        new_one = one[0].replace(one[1], two[1], 1)
        new_two = two[0].replace(two[1], one[1], 1)
    else:
        new_one = one[0].replace(f'name={first} ', f'name={second} ')
        new_two = two[0].replace(f'name={second} ', f'name={first} ')
    text = text.replace(one[0], '\0one').replace(two[0], '\0two')
    path.write_text(text.replace('\0one', new_one).replace('\0two', new_two))


def test_symbols_follow_subcircuits(tmp_path):
    text = netlist(SHEET, LIBRARY, tmp_path)
    assert mismatches(text) == []


def test_swapped_positions_are_caught(tmp_path):
    library = library_copy(tmp_path)
    swap(library / 'mixer.sym', 'if_p', 'if_n', 'position')
    problems = mismatches(netlist(SHEET, library, tmp_path))
    assert len(problems) == 1 and problems[0].startswith('mixer: instance order')


def test_swapped_names_are_caught(tmp_path):
    library = library_copy(tmp_path)
    swap(library / 'comparator.sym', 'inp', 'inn', 'name')
    problems = mismatches(netlist(SHEET, library, tmp_path))
    assert len(problems) == 1 and problems[0].startswith('comparator: symbol pins')


def test_missing_sheet_fails(tmp_path):
    with pytest.raises(NetlistError, match='no sheet'):
        netlist(tmp_path / 'absent.sch', LIBRARY, tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(NetlistError, match='not on PATH'):
        netlist(SHEET, LIBRARY, tmp_path)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(NetlistError, match='missing'):
        mismatches('', reference=tmp_path)
