"""Checks of the measurements in benches/dac.sp and benches/comparator.sp on ideal stand-in cells."""
import unittest

import deck_runner
from deck_runner import figure


def run(bench, cells):
    return deck_runner.run(bench, [SUPPORT] + cells, drop_includes=True)

# R_F of 15 kohm with a gain large enough to hold the inputs together
TIA = '''
.subckt tia if_p if_n bb_p bb_n drv_p drv_n vcm ib en enb vdda vssa
rfp if_p bb_n 15k
rfn if_n bb_p 15k
ep bb_p vcm if_p if_n 1e6
en bb_n vcm if_n if_p 1e6
rib ib vdda 100k
.ends
'''

# bias cell, mixer and iref source: vcm at 0.4 V and every reference current drawn from vdda
SUPPORT = '''
.subckt iref_source vdda vref_supply out
r1 vdda out 100k
.ends
.subckt bias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda vssa
vvcm vcm vssa 0.4
riref iref vssa 100k
.ends
.subckt mixer rf_p rf_n if_p if_n g_p g_n vg vcm ib pch vdda vssa
rvg vg vssa 1meg
rib ib vdda 100k
.ends
'''

BUFFER = '''
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
e1 X VGND A VGND 1
.ends
'''


def dac(weights, swapped=False, bump=(64, 0)):
    """Current DAC with bit weights in units of 1 mV / 15 kohm, a half unit steered by half.

    bump = (code, size) adds size units from that code upwards.
    """
    bits = ' + '.join('%g * u(v(t%d) - 0.9)' % (weight, k) for k, weight in enumerate(weights))
    code = ' + '.join('%d * u(v(t%d) - 0.9)' % (1 << k, k) for k in range(6))
    bits += ' + %g * u(%s - %g)' % (bump[1], code, bump[0] - 0.5)
    total = sum(weights)
    plus, minus = ('iout_n', 'iout_p') if swapped else ('iout_p', 'iout_n')
    return '''
.subckt trim_dac t0 t1 t2 t3 t4 t5 half iout_p iout_n ib en enb vdda vssa
bsum sum 0 v = %s
bp 0 %s i = (v(sum) + 0.5 * (1 - u(v(half) - 0.9))) * 1e-3 / 15e3
bn 0 %s i = (%g - v(sum) + 0.5 * u(v(half) - 0.9)) * 1e-3 / 15e3
rib ib vdda 100k
.ends
''' % (bits, plus, minus, total)


def comparator(offset, gain=25.0, high=None):
    """Clocked comparator that tracks while clk is high, through 1 kohm into 1 pF."""
    decision = '1.8' if high else '0' if high is not None else 'v(vdda) * u(v(ya) - v(yb))'
    return '''
.subckt comparator inp inn clk pre_en out ib vdda vssa
bya ya 0 v = 0.4 + %g * (v(inp) - v(inn) - %g)
byb yb 0 v = 0.4 - %g * (v(inp) - v(inn) - %g)
bdec dec 0 v = %s
s1 dec q clk 0 track
.model track sw vt=0.9 vh=0 ron=1k roff=1e12
cq q 0 1p
rqb qb 0 1k
eout out 0 q 0 1
rib ib vdda 100k
.ends
''' % (gain / 2, offset, gain / 2, offset, decision)


def expected_steps(weights, bump=(64, 0)):
    levels = []
    for code in range(64):
        level = sum(weight for k, weight in enumerate(weights) if code >> k & 1)
        level += bump[1] if code >= bump[0] else 0
        levels.append(2 * level)
    return [round(b - a, 9) for a, b in zip(levels, levels[1:])]


BINARY = [1, 2, 4, 8, 16, 32]
MSB_HIGH = [1, 2, 4, 8, 16, 33.5]


class DacBenchTest(unittest.TestCase):

    def test_ideal_dac(self):
        code, output = run('dac.sp', [TIA, dac(BINARY)])
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figure(output, 'step_mv'), 2.0, delta=0.01)
        self.assertAlmostEqual(figure(output, 'range_lo_mv'), -62.5, delta=0.05)
        self.assertAlmostEqual(figure(output, 'range_hi_mv'), 63.5, delta=0.05)
        self.assertAlmostEqual(figure(output, 'half_mv'), 1.0, delta=0.01)

    def test_largest_step_wherever_it_is(self):
        cases = [(BINARY, (3, 0.8)), (MSB_HIGH, (64, 0)), (BINARY, (50, 1.2))]
        for weights, bump in cases:
            code, output = run('dac.sp', [TIA, dac(weights, bump=bump)])
            self.assertEqual(code, 0, output)
            steps = expected_steps(weights, bump)
            self.assertAlmostEqual(figure(output, 'step_mv'), max(steps), delta=0.01)
            self.assertAlmostEqual(figure(output, 'step_min_mv'), min(steps), delta=0.01)
        # the largest step is first, in the middle and late, and differs each time
        firsts = []
        for weights, bump in cases:
            steps = expected_steps(weights, bump)
            firsts.append(steps.index(max(steps)))
        self.assertEqual(firsts, [2, 31, 49])
        self.assertEqual(len({max(expected_steps(w, b)) for w, b in cases}), 3)

    def test_reversed_or_dead_dac_fails(self):
        for cell in (dac(BINARY, swapped=True), dac([0, 0, 0, 0, 0, 0])):
            code, output = run('dac.sp', [TIA, cell])
            self.assertNotEqual(code, 0)
            self.assertNotIn('step_mv =', output)

    def test_missing_or_broken_tia_fails(self):
        code, output = run('dac.sp', [dac(BINARY)])
        self.assertNotIn('step_mv =', output)
        # two sources fighting over one node leave the sweep without a solution
        broken = TIA.replace('rib ib vdda 100k', 'rib ib vdda 100k\nva bb_p vssa 0.4\nvb bb_p vssa 0.5')
        code, output = run('dac.sp', [broken, dac(BINARY)])
        self.assertNotEqual(code, 0)
        self.assertNotIn('step_mv =', output)


class ComparatorBenchTest(unittest.TestCase):

    def test_offset_both_signs(self):
        for offset in (1.3e-3, -7.7e-3):
            code, output = run('comparator.sp', [BUFFER, TIA, dac(BINARY), comparator(offset)])
            self.assertEqual(code, 0, output)
            self.assertAlmostEqual(figure(output, 'offset_mv'), offset * 1e3, delta=0.05)

    def test_gain_and_decision_time(self):
        code, output = run('comparator.sp', [BUFFER, TIA, dac(BINARY), comparator(0.4e-3, gain=25.0)])
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figure(output, 'gain'), 25.0, delta=0.1)
        # 1 kohm into 1 pF reaches half swing after ln(2) ns
        self.assertAlmostEqual(figure(output, 'decision_ns'), 0.693, delta=0.05)

    def test_stuck_output_fails(self):
        for high in (True, False):
            code, output = run('comparator.sp', [BUFFER, TIA, dac(BINARY), comparator(0.0, high=high)])
            self.assertNotEqual(code, 0)
            self.assertNotIn('offset_mv =', output)

    def test_missing_comparator_or_tia_fails(self):
        code, output = run('comparator.sp', [BUFFER, TIA, dac(BINARY)])
        self.assertNotIn('offset_mv =', output)
        code, output = run('comparator.sp', [BUFFER, dac(BINARY), comparator(1.3e-3)])
        self.assertNotIn('offset_mv =', output)

    def test_offset_beyond_the_search_fails(self):
        # the preamp's zero sits 4 mV from the latch's trip, outside the 3 mV search
        cell = comparator(1.0e-3).replace('v = %s' % 'v(vdda) * u(v(ya) - v(yb))', 'v = v(vdda) * u(v(ya) - v(yb) - 0.1)')
        code, output = run('comparator.sp', [BUFFER, TIA, dac(BINARY), cell])
        self.assertNotEqual(code, 0)
        self.assertNotIn('offset_mv =', output)


if __name__ == '__main__':
    unittest.main()
