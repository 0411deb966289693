import os
import re
import subprocess

import numpy as np


class BenchError(Exception):
    pass


def environment(names=()):
    values = {}
    for name in ['SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'] + list(names):
        if not os.environ.get(name):
            raise BenchError('%s is not set' % name)
        values[name] = os.environ[name]
    for name in ['SIGNOFF_HEADER', 'SIGNOFF_NETLIST']:
        if not os.path.isfile(values[name]):
            raise BenchError('no file %s' % values[name])
    return values


def read_table(path, names, rows=2):
    if not os.path.isfile(path):
        raise BenchError('no data file %s' % path)
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError('%s holds a line that is not numbers: %s' % (path, error))
    if header[1:] != names or data.shape[1] != len(header) or data.shape[0] < rows:
        raise BenchError('%s has columns %s' % (path, ' '.join(header)))
    if not np.all(np.isfinite(data)):
        raise BenchError('%s holds a value that is not finite' % path)
    return data


def run_deck(folder, name, text):
    path = os.path.join(folder, name + '.sp')
    with open(path, 'w') as handle:
        handle.write(text)
    log = os.path.join(folder, name + '.log')
    with open(log, 'w') as handle:
        done = subprocess.run(['ngspice', '-b', path], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    with open(log) as handle:
        output = handle.read()
    if done.returncode != 0:
        raise BenchError('ngspice failed on %s (exit %d, see %s)' % (name, done.returncode, log))
    for pattern in [r'^Error', r'error:', r'singular matrix', r'Timestep too small', r'simulation\(s\) aborted']:
        found = re.search(pattern, output, re.M | re.I)
        if found:
            raise BenchError('%s: "%s" in %s' % (name, found.group(0), log))
    return output


def run_model(folder, top, text):
    """Compile a testbench of the channel model with the model and the SAR, and run it in Icarus."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    bench = os.path.join(folder, top + '.sv')
    with open(bench, 'w') as handle:
        handle.write(text)
    sources = [os.path.join(root, 'model', name) for name in sorted(os.listdir(os.path.join(root, 'model')))
               if name.endswith('.sv')]
    sources.append(os.path.join(root, 'rtl', 'sar_ctrl.sv'))
    program = os.path.join(folder, top + '.vvp')
    log = os.path.join(folder, top + '.log')
    with open(log, 'w') as handle:
        done = subprocess.run(['iverilog', '-g2012', '-s', top, '-o', program, bench] + sources,
                              stdout=handle, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise BenchError('the model did not compile (see %s)' % log)
        done = subprocess.run(['vvp', '-n', program], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    with open(log) as handle:
        output = handle.read()
    if done.returncode != 0 or re.search(r'FATAL|ERROR', output):
        raise BenchError('the model run failed (see %s)' % log)
    return output
