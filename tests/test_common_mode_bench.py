"""Checks of the measurement in benches/common_mode.sp on stand-in cells."""
import unittest

from deck_runner import APPLICATION, figure, run


def channel(plus, minus, ripple=0.02, slope=0.0):
    """Outputs at fixed levels with an LO ripple common to both and an optional ramp in V/s."""
    return '''
.subckt antsubrx_analog rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half pch
+ comp_clk pre_en comp bb_p bb_n vdda vssa
bp src_p vssa v = %g + %g * sin(2 * pi * 200e6 * time) + %g * time
bn src_n vssa v = %g + %g * sin(2 * pi * 200e6 * time) + %g * time
rp src_p bb_p 100
rn src_n bb_n 100
.ends
''' % (plus, ripple, slope, minus, ripple, slope)


class CommonModeBenchTest(unittest.TestCase):

    def test_known_common_mode(self):
        code, output = run('common_mode.sp', [APPLICATION, channel(0.40, 0.30)], drop_includes=True)
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figure(output, 'cm_v'), 0.35, delta=2e-4)

    def test_sides_in_both_orders(self):
        for plus, minus in ((0.47, 0.29), (0.29, 0.47)):
            code, output = run('common_mode.sp', [APPLICATION, channel(plus, minus)], drop_includes=True)
            self.assertEqual(code, 0, output)
            self.assertAlmostEqual(figure(output, 'cm_v'), 0.38, delta=2e-4)

    def test_moving_common_mode_fails(self):
        # 0.1 V/us moves the mean by 2.5 mV between the two halves of the window
        code, output = run('common_mode.sp', [APPLICATION, channel(0.4, 0.4, slope=1e5)], drop_includes=True)
        self.assertNotEqual(code, 0)
        self.assertNotIn('cm_v =', output)

    def test_missing_channel_fails(self):
        code, output = run('common_mode.sp', [APPLICATION], drop_includes=True)
        self.assertNotIn('cm_v =', output)


if __name__ == '__main__':
    unittest.main()
