"""Checks of the measurement in benches/dac_settle.sp on stand-in cells with known settling."""
import math
import os
import re
import unittest

import deck_runner
from deck_runner import ROOT, figure

KIT_CELLS = '''
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
e1 X VGND A VGND 1
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
b1 Y VGND v = v(VPWR) * (1 - u(v(A) - 0.9))
.ends
'''


def ports():
    with open(os.path.join(ROOT, 'spice', 'antsubrx_analog.spice')) as handle:
        for line in handle:
            if line.lower().startswith('.subckt antsubrx_analog'):
                text = line.split()[2:]
                for more in handle:
                    if not more.startswith('+'):
                        break
                    text += more[1:].split()
                return ' '.join(text)
    raise AssertionError('no antsubrx_analog in spice/antsubrx_analog.spice')


def analog(tau_out, tau_preamp, gain=30.0, offset=0.3e-3, comparator=True, tau_up=None):
    """Output steps by 2 mV a code (half a step down while half is high), through one pole
    (tau_up in place of tau_out while it rises); the preamp multiplies it by gain through a
    second pole."""
    code = ' + '.join('%d * u(v(t%d) - 0.9)' % (1 << k, k) for k in range(6))
    preamp = '''
xcmp bb_p bb_n cmp
.subckt cmp inp inn
bya yin 0 v = %g * (v(inp) - v(inn)) / 2
rya yin ya %g
cya ya 0 1p
eyb yb 0 ya 0 -1
.ends
''' % (gain, tau_preamp / 1e-12) if comparator else ''
    up = tau_up if tau_up else tau_out
    return '''
.subckt antsubrx_analog %s
btarget target 0 v = 2e-3 * (%s - 32) - 1e-3 * u(v(half) - 0.9) + %g
bcharge 0 settled i = (v(target) - v(settled)) * (u(v(target) - v(settled)) / %g + u(v(settled) - v(target)) / %g)
cout settled 0 1p
bbp bb_p 0 v = 0.4 + v(settled) / 2
bbn bb_n 0 v = 0.4 - v(settled) / 2
%s
.ends
''' % (ports(), code, offset, up / 1e-12, tau_out / 1e-12, preamp)


def run(cells):
    return deck_runner.run('dac_settle.sp', [deck_runner.APPLICATION, KIT_CELLS] + cells, drop_includes=True)


def residual_mv(step_mv, tau_out, tau_preamp, start, stop, points=501):
    """Mean residual of two cascaded poles over a window after a step, in output mV."""
    total = 0.0
    for k in range(points):
        t = start + (stop - start) * k / (points - 1)
        if abs(tau_out - tau_preamp) < 1e-15:
            share = (1 + t / tau_out) * math.exp(-t / tau_out)
        else:
            share = (tau_out * math.exp(-t / tau_out) - tau_preamp * math.exp(-t / tau_preamp)) / (tau_out - tau_preamp)
        total += share
    return step_mv * total / points


STROBE_WINDOW = (219.8e-9, 224.8e-9)


class DacSettleBenchTest(unittest.TestCase):

    def test_known_residual(self):
        # the third trial's 8-code step, decided 225 ns after its edge, is the worse one
        code, output = run([analog(50e-9, 20e-9)])
        self.assertEqual(code, 0, output)
        expected = residual_mv(16.0, 50e-9, 20e-9, *STROBE_WINDOW)
        self.assertAlmostEqual(expected, 0.313, delta=0.005)
        self.assertAlmostEqual(figure(output, 'third_mv'), expected, delta=0.03)
        self.assertLess(figure(output, 'second_mv'), 0.01)
        self.assertAlmostEqual(figure(output, 'error_mv'), expected, delta=0.03)
        self.assertAlmostEqual(figure(output, 'step_mv'), 32.0, delta=0.05)
        self.assertAlmostEqual(figure(output, 'preamp_gain'), 30.0, delta=0.3)

    def test_slow_preamp_counts(self):
        # the same output pole with a preamp twice as slow leaves a larger error at the strobe
        code, output = run([analog(50e-9, 40e-9)])
        self.assertEqual(code, 0, output)
        expected = residual_mv(16.0, 50e-9, 40e-9, *STROBE_WINDOW)
        self.assertAlmostEqual(figure(output, 'error_mv'), expected, delta=0.04)
        self.assertGreater(figure(output, 'error_mv'), 2 * 0.313)

    def test_worse_trial_in_both_orders(self):
        # an output that rises slowly and falls fast leaves the second trial (a rising step) worse
        code, output = run([analog(5e-9, 2e-9, tau_up=200e-9)])
        self.assertEqual(code, 0, output)
        second = figure(output, 'second_mv')
        third = figure(output, 'third_mv')
        self.assertAlmostEqual(second, 32.0 * math.exp(-722.3e-9 / 200e-9), delta=0.1)
        self.assertLess(third, 0.05)
        self.assertAlmostEqual(figure(output, 'error_mv'), second, delta=1e-6)

    def test_fast_cells_settle(self):
        code, output = run([analog(2e-9, 2e-9)])
        self.assertEqual(code, 0, output)
        self.assertLess(figure(output, 'error_mv'), 0.01)

    def test_dead_dac_fails(self):
        cell = analog(50e-9, 20e-9).replace('2e-3 * (', '0 * (')
        code, output = run([cell])
        self.assertNotEqual(code, 0)
        self.assertNotIn('error_mv =', output)

    def test_missing_comparator_fails(self):
        code, output = run([analog(50e-9, 20e-9, comparator=False)])
        self.assertIsNone(re.search(r'^error_mv = [-+0-9.]', output, re.M))


if __name__ == '__main__':
    unittest.main()
