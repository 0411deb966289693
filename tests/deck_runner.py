"""Runs a bench deck in plain ngspice with stand-in cells in place of the kit's."""
import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PARAMS = '.param vdd=1.8 vddd=1.8'

# baluns, DC blocks and iref source of benches/application.inc as plain resistors
APPLICATION = '''
.subckt rf_balun in out_p out_n
r1 in out_p 1k
r2 out_n 0 1k
.ends
.subckt lo_balun in out_p out_n
r1 in out_p 1k
r2 out_n 0 1k
.ends
.subckt rf_network bal_p bal_n rf_p rf_n
r1 bal_p rf_p 1k
r2 bal_n rf_n 1k
.ends
.subckt iref_source vdda vref_supply out
r1 vdda out 100k
.ends
'''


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
