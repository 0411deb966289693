"""Checks of benches/loop_margin.ctl on loop gains with a known phase margin."""
import cmath
import math
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, 'benches', 'loop_margin.ctl')


def loop_gain(f, gain, poles):
    s = 2j * math.pi * f
    t = gain
    for pole in poles:
        t /= 1 + s / (2 * math.pi * pole)
    return t


def expected_margin(gain, poles):
    low, high = 1e3, 2e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(loop_gain(mid, gain, poles)) > 1:
            low = mid
        else:
            high = mid
    phase = 0.0
    for pole in poles:
        phase -= math.degrees(math.atan(low / pole))
    return 180 + phase


def loop_lines(gain, poles):
    """ngspice lines that build lm_tv and lm_ti for a loop gain and source the script."""
    factors = ' * '.join('(1 + s/(2*pi*%g))' % pole for pole in poles) or '1'
    return [
        'let s = j(2*pi*real(frequency))',
        'let t = %g / (%s)' % (gain, factors),
        # any pair with (tv*ti - 1)/(tv + ti + 2) = t will do; ti is made unlike tv on purpose
        'let lm_ti = 3*t + 2',
        'let lm_tv = (1 + t*lm_ti + 2*t)/(lm_ti - t)',
        'source %s' % SCRIPT,
    ]


def run(loops, prelude=None):
    lines = ['loop margin test', 'v1 a 0 dc 0 ac 1', 'r1 a 0 1k', '.control', 'set lm_valid = 1',
             'set lm_worst = 1000', 'ac dec 40 1k 2g']
    if prelude:
        lines += prelude
    for gain, poles in loops:
        lines += loop_lines(gain, poles)
    lines += ['echo "result_valid = $lm_valid"', 'echo "result_worst = $lm_worst"', '.endc', '.end']
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, 'test.sp')
        with open(deck, 'w') as handle:
            handle.write('\n'.join(lines) + '\n')
        done = subprocess.run(['ngspice', '-b', deck], capture_output=True, text=True, cwd=folder, timeout=120)
    return done.stdout + done.stderr


def figure(output, name):
    found = re.findall(r'^%s = (\S+)' % name, output, re.M)
    if not found:
        raise AssertionError('no %s in the output' % name)
    return float(found[-1])


# two loops with clearly different margins, near 76 and 41 degrees
WIDE = (1000.0, [1e4, 3e7])
NARROW = (1000.0, [1e4, 1.2e7, 2e7])


class LoopMarginTest(unittest.TestCase):

    def test_known_margin(self):
        for loop in (WIDE, NARROW):
            output = run([loop])
            self.assertAlmostEqual(figure(output, 'result_worst'), expected_margin(*loop), delta=1.0)
            self.assertEqual(figure(output, 'result_valid'), 1)

    def test_margins_are_apart(self):
        self.assertGreater(expected_margin(*WIDE) - expected_margin(*NARROW), 25)

    def test_worst_in_both_orders(self):
        worst = expected_margin(*NARROW)
        for order in ([WIDE, NARROW], [NARROW, WIDE]):
            self.assertAlmostEqual(figure(run(order), 'result_worst'), worst, delta=1.0)

    def test_positive_feedback_is_invalid(self):
        output = run([(-1000.0, [1e4, 3e7])])
        self.assertEqual(figure(output, 'result_valid'), 0)

    def test_no_crossover_fails(self):
        for order in ([(0.5, [1e4])], [WIDE, (0.5, [1e4])], [(0.5, [1e4]), WIDE]):
            self.assertEqual(figure(run(order), 'result_valid'), 0)

    def test_missing_input_fails(self):
        output = run([], prelude=['source %s' % SCRIPT])
        self.assertEqual(figure(output, 'result_valid'), 0)
        garbled = run([], prelude=['let lm_tv = frequency', 'let lm_ti = vector(3)', 'source %s' % SCRIPT])
        self.assertEqual(figure(garbled, 'result_valid'), 0)


if __name__ == '__main__':
    unittest.main()
