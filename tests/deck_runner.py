"""Runs a bench deck in plain ngspice with stand-in cells in place of the kit's."""
import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PARAMS = '.param vdd=1.8 vddd=1.8'


def run(bench, cells, drop_includes=False):
    with open(os.path.join(ROOT, 'benches', bench)) as handle:
        lines = handle.read().splitlines()
    if drop_includes:
        lines = [line for line in lines if not line.lower().startswith('.include')]
    deck = [lines[0], PARAMS] + cells + lines[1:]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, 'test.sp')
        with open(path, 'w') as handle:
            handle.write('\n'.join(deck) + '\n')
        done = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True, cwd=folder, timeout=300)
    return done.returncode, done.stdout + done.stderr


def figure(output, name):
    found = re.findall(r'^%s = (\S+)' % name, output, re.M)
    if not found:
        raise AssertionError('no %s in the output' % name)
    return float(found[-1])
