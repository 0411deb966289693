"""Checks of the measurements in the headroom, tia_zin, rfport, gain, pretrim and powerdown
decks on stand-in cells with known answers."""
import math
import os
import re
import unittest

import deck_runner
from deck_runner import ROOT, figure

BALUNS = '''
.subckt rf_balun in out_p out_n
r1 in out_p 1g
r2 out_n 0 1g
.ends
.subckt lo_balun in out_p out_n
r1 in out_p 1g
r2 out_n 0 1g
.ends
.subckt iref_source vdda vref_supply out
r1 vdda out 1meg
.ends
'''

# bias cell with vcm at 0.4 V, mixer with its gate level, and the other cells as plain loads
BIAS = '''
.subckt bias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda vssa
vvcm vcm vssa 0.4
.ends
'''
MIXER = '''
.subckt mixer rf_p rf_n if_p if_n g_p g_n vg vcm ib pch vdda vssa
vvg vg vssa 1.1
.ends
'''
LOADS = '''
.subckt trim_dac t0 t1 t2 t3 t4 t5 half iout_p iout_n ib en enb vdda vssa
rp iout_p vssa 1g
.ends
.subckt comparator inp inn clk pre_en out ib vdda vssa
rin inp inn 1g
.ends
.subckt lo_input lo_p lo_n g_p g_n vg enb vssa
rg vg vssa 1g
.ends
'''


def run(bench, cells):
    return deck_runner.run(bench, cells, drop_includes=True)


def measured(output, name):
    """A figure as a meas line prints it, padded and followed by its frequency."""
    found = re.findall(r'^%s\s+=\s+(\S+)' % name, output, re.M)
    if not found:
        raise AssertionError('no %s in the output' % name)
    return float(found[-1])


def has_error(output):
    return re.search(r'^Error|error:', output, re.M | re.I) is not None


class HeadroomTest(unittest.TestCase):
    """Every listed device gets its own node voltages, so each margin is known."""

    def devices(self):
        with open(os.path.join(ROOT, 'benches', 'headroom.sp')) as handle:
            for line in handle:
                if line.strip().startswith('foreach device'):
                    return line.split()[2:]
        raise AssertionError('no device list in benches/headroom.sp')

    def cells(self, margins, drop=None):
        models = ''.join('.subckt sky130_fd_pr__%s d g s b\nmsky130_fd_pr__%s d g s b %s w=1u l=1u\n.ends\n'
                         % (name, name, name[0] + 'm')
                         for name in ['nfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8', 'pfet_01v8_lvt']) + '''
.model nm nmos level=1 vto=0.5 kp=1e-4
.model pm pmos level=1 vto=-0.5 kp=1e-4
'''
        ports = {
            'xbias': 'bias_op iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda vssa',
            'xmix': 'mixer_op rf_p rf_n if_p if_n g_p g_n vg vcm ib pch vdda vssa',
            'xtia': 'tia_op if_p if_n bb_p bb_n drv_p drv_n vcm ib en enb vdda vssa',
            'xdac': 'trim_dac_op t0 t1 t2 t3 t4 t5 half iout_p iout_n ib en enb vdda vssa',
            'xcmp': 'comparator_op inp inn clk pre_en out ib vdda vssa',
        }
        bodies = {cell: [] for cell in ports}
        for index, device in enumerate(self.devices()):
            cell, name, model = device.split('.')
            if name == drop:
                continue
            model = model[1:]
            sign = -1 if 'pfet' in model else 1
            # vgs of 1 V gives a vdsat of 0.5 V; vds is the margin above it
            vds = sign * (0.5 + margins[index])
            bodies[cell] += ['%s d%d g%d 0 0 %s' % (name, index, index, model),
                             'vd%d d%d 0 %g' % (index, index, vds), 'vg%d g%d 0 %g' % (index, index, sign)]
        bodies['xbias'].append('vvcm vcm vssa 0.41')
        bodies['xmix'].append('vvg vg vssa 1.12')
        text = [models]
        for cell, header in ports.items():
            text += ['.subckt ' + header] + bodies[cell] + ['.ends']
        network = '.subckt rf_network bal_p bal_n rf_p rf_n\nr1 rf_p rf_n 1k\n.ends'
        return [BALUNS, network, '\n'.join(text), '.subckt lo_input lo_p lo_n g_p g_n vg enb vssa\n.ends']

    def margins(self, worst_index, worst=0.07):
        count = len(self.devices())
        values = [0.2 + 0.01 * k for k in range(count)]
        values[worst_index] = worst
        return values

    def test_worst_device_first_and_last(self):
        count = len(self.devices())
        self.assertGreater(count, 35)
        for index, worst in ((0, 0.07), (count - 1, 0.061)):
            code, output = run('headroom.sp', self.cells(self.margins(index, worst)))
            self.assertEqual(code, 0, output)
            self.assertFalse(has_error(output), output)
            self.assertAlmostEqual(figure(output, 'margin_mv'), worst * 1e3, delta=0.01)
            self.assertIn('worst device: %s' % self.devices()[index], output)
        self.assertAlmostEqual(figure(output, 'vcm_v'), 0.41, delta=1e-6)
        self.assertAlmostEqual(figure(output, 'vg_v'), 1.12, delta=1e-6)

    def test_new_devices_are_listed(self):
        names = set(self.devices())
        for device in ('xtia.xmbldp', 'xtia.xmbldn', 'xcmp.xmsa', 'xcmp.xmsb') + \
                tuple('xdac.xmu%d_0' % bit for bit in range(6)):
            self.assertTrue(any(name.startswith(device + '.') for name in names), device)

    def test_missing_device_or_cell_fails(self):
        code, output = run('headroom.sp', self.cells(self.margins(3), drop='xmbldp'))
        self.assertTrue(code != 0 or has_error(output))
        cells = self.cells(self.margins(3))
        code, output = run('headroom.sp', cells[:2] + cells[3:])
        self.assertTrue(code != 0 or has_error(output))
        self.assertNotIn('margin_mv =', output)


class TiaZinTest(unittest.TestCase):
    """Each TIA input sees R in series with L to vcm."""

    def tia(self, resistance, inductance):
        return '''
.subckt tia if_p if_n bb_p bb_n drv_p drv_n vcm ib en enb vdda vssa
rp if_p xp %g
lp xp vcm %g
rn if_n xn %g
ln xn vcm %g
.ends
''' % (resistance, inductance, resistance, inductance)

    def test_known_impedance_and_phase(self):
        for resistance, reactance in ((120.0, 50.0), (60.0, -40.0)):
            if reactance > 0:
                cell = self.tia(resistance, reactance / (2 * math.pi * 1e6))
            else:
                capacitance = 1 / (2 * math.pi * 1e6 * -reactance)
                cell = self.tia(resistance, 1e-15).replace('lp xp vcm', 'cp xp vcm %g\n* ' % capacitance, 1)
                cell = cell.replace('ln xn vcm', 'cn xn vcm %g\n* ' % capacitance, 1)
            code, output = run('tia_zin.sp', [BALUNS, BIAS, MIXER, LOADS, cell])
            self.assertEqual(code, 0, output)
            self.assertAlmostEqual(figure(output, 'zin_ohm'), math.hypot(resistance, reactance), delta=0.01)
            self.assertAlmostEqual(figure(output, 'zin_phase_deg'),
                                   math.degrees(math.atan2(reactance, resistance)), delta=0.01)
            self.assertAlmostEqual(figure(output, 'vcm_v'), 0.4, delta=1e-6)

    def test_missing_tia_fails(self):
        code, output = run('tia_zin.sp', [BALUNS, BIAS, MIXER, LOADS])
        self.assertNotIn('zin_ohm =', output)


class RfPortTest(unittest.TestCase):
    """The network across the pins is R with L in series, or R with C across it."""

    def network(self, resistance, inductance=0.0, capacitance=0.0):
        if inductance:
            across = 'rd rf_p x %g\nld x rf_n %g' % (resistance, inductance)
        else:
            across = 'rd rf_p rf_n %g\ncd rf_p rf_n %g' % (resistance, capacitance)
        return '''
.subckt rf_network bal_p bal_n rf_p rf_n
%s
rb bal_p bal_n 1g
rgp rf_p 0 1t
rgn rf_n 0 1t
.ends
''' % across

    MIXER_ON = '''
.subckt mixer rf_p rf_n if_p if_n g_p g_n vg vcm ib pch vdda vssa
vvg vg vssa 1.1
r1 rf_p if_p 300
r3 rf_n if_n 300
.ends
'''

    def test_per_pin_impedance_worst_at_either_end(self):
        resistance, inductance, capacitance = 200.0, 5e-6, 0.4e-9
        rising = math.hypot(resistance, 2 * math.pi * 6e6 * inductance)
        code, output = run('rfport.sp', [BALUNS, BIAS, self.MIXER_ON, self.network(resistance, inductance=inductance)])
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(measured(output, 'rf_side_ohm'), rising / 2, delta=0.05)
        falling = resistance / math.hypot(1, 2 * math.pi * 1e6 * resistance * capacitance)
        code, output = run('rfport.sp', [BALUNS, BIAS, self.MIXER_ON,
                                         self.network(resistance, capacitance=capacitance)])
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(measured(output, 'rf_side_ohm'), falling / 2, delta=0.05)
        # from if_p: both switches and the whole network in series, largest over the sweep
        through = max(abs(600 + resistance / complex(1, 2 * math.pi * (1e6 + 1e5 * k) * resistance * capacitance))
                      for k in range(51))
        self.assertAlmostEqual(measured(output, 'if_node_ohm'), through, delta=0.1)

    def test_missing_network_fails(self):
        code, output = run('rfport.sp', [BALUNS, BIAS, self.MIXER_ON])
        self.assertNotIn('rf_side_ohm =', output)


class GainTest(unittest.TestCase):
    """The TIA stand-in puts two known tones on the differential output."""

    def tia(self, low, high, phase=0.0):
        return '''
.subckt tia if_p if_n bb_p bb_n drv_p drv_n vcm ib en enb vdda vssa
bp bb_p vssa v = 0.4 + 0.5 * (%g * sin(2 * pi * 1e6 * time + %g) + %g * sin(2 * pi * 6e6 * time + %g))
bn bb_n vssa v = 0.4 - 0.5 * (%g * sin(2 * pi * 1e6 * time + %g) + %g * sin(2 * pi * 6e6 * time + %g))
.ends
''' % (low, phase, high, phase, low, phase, high, phase)

    NETWORK = '''
.subckt rf_network bal_p bal_n rf_p rf_n
r1 rf_p rf_n 1k
.ends
'''

    def cells(self, tia):
        return [BALUNS, self.NETWORK, BIAS, MIXER, LOADS, tia]

    def test_both_tones_in_either_order_and_phase(self):
        for low, high, phase in ((3.2e-3, 2.0e-3, 0.0), (1.0e-3, 4.0e-3, 1.1), (-3.2e-3, 2.0e-3, 2.0)):
            code, output = run('gain.sp', self.cells(self.tia(low, high, phase)))
            self.assertEqual(code, 0, output)
            self.assertAlmostEqual(figure(output, 'conv_gain_db'), 20 * math.log10(abs(low) / 100e-6), delta=0.02)
            self.assertAlmostEqual(figure(output, 'conv_gain_406_db'), 20 * math.log10(high / 100e-6), delta=0.02)

    def test_missing_tia_fails(self):
        code, output = run('gain.sp', [BALUNS, self.NETWORK, BIAS, MIXER, LOADS])
        self.assertNotIn('conv_gain_db =', output)


class PretrimTest(unittest.TestCase):
    """The trap charges as one pole; the output follows it, with LO ripple."""

    def cells(self, settled_mv, follow, trap_uv, tau_us, common=0.41):
        network = '''
.subckt rf_network bal_p bal_n rf_p rf_n
rn rf_n 0 1k
rp rf_p 0 1k
bt lt_c rf_n v = %g * (1 - exp(-time / %g))
.ends
''' % (trap_uv * 1e-6, tau_us * 1e-6)
        # output = settled value + follow * (trap - its final value), ripple at 200 MHz
        output = '%g + %g * (%g * (1 - exp(-time / %g)) - %g) + 2e-3 * sin(2 * pi * 200e6 * time)' % (
            settled_mv * 1e-3, follow, trap_uv * 1e-6, tau_us * 1e-6, trap_uv * 1e-6)
        analog = '''
.subckt antsubrx_analog rf_p rf_n lo_p lo_n iref en enb t0 t1 t2 t3 t4 t5 half pch
+ comp_clk pre_en comp bb_p bb_n vdda vssa
bp bb_p vssa v = %g + 0.5 * (%s)
bn bb_n vssa v = %g - 0.5 * (%s)
.ends
''' % (common, output, common, output)
        return [BALUNS, network, analog]

    def test_settled_offset_from_the_trap_in_both_signs(self):
        for settled, follow, trap in ((0.25, 14.0, 26.0), (-0.6, -9.0, 18.0), (0.3, 14.0, -20.0)):
            code, output = run('pretrim.sp', self.cells(settled, follow, trap, 2.3))
            self.assertEqual(code, 0, output)
            self.assertAlmostEqual(figure(output, 'offset_mv'), settled, delta=0.002)
            left = trap * math.exp(-1.3 / 2.3) * 1.0
            self.assertAlmostEqual(figure(output, 'window_mv'), settled - follow * 1e-3 * left, delta=0.02)
            self.assertAlmostEqual(figure(output, 'cm_v'), 0.41, delta=1e-5)

    def test_settled_trap_gives_the_window_mean(self):
        code, output = run('pretrim.sp', self.cells(0.37, 14.0, 0.0, 2.3))
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figure(output, 'offset_mv'), 0.37, delta=1e-4)
        self.assertAlmostEqual(figure(output, 'trap_left_uv'), 0.0, delta=1e-6)

    def test_trap_that_does_not_settle_fails(self):
        code, output = run('pretrim.sp', self.cells(0.25, 14.0, 26.0, 200.0))
        self.assertNotEqual(code, 0)
        self.assertNotIn('offset_mv =', output)

    def test_missing_channel_fails(self):
        code, output = run('pretrim.sp', self.cells(0.25, 14.0, 26.0, 2.3)[:2])
        self.assertNotIn('offset_mv =', output)


class PowerdownTest(unittest.TestCase):
    """A channel that draws a known current from each supply after a start-up surge."""

    def channel(self, analog_ohm, logic_ohm):
        return '''
.subckt antsubrx rf_p rf_n lo_p lo_n iref clk_cal en bb_p bb_n cal_done
+ trim5 trim4 trim3 trim2 trim1 trim0 vdda vssa vddd vssd
ra vdda vssa %g
rl vddd vssd %g
bsurge vdda vssa i = 50e-6 * exp(-time / 50e-9)
.ends
''' % (analog_ohm, logic_ohm)

    NETWORK = '''
.subckt rf_network bal_p bal_n rf_p rf_n
r1 rf_p rf_n 1k
.ends
'''

    def test_known_currents_after_the_surge(self):
        for analog, logic in ((1.2e6, 3.6e6), (0.6e6, 1.8e8)):
            code, output = run('powerdown.sp', [BALUNS.replace('r1 vdda out 1meg', 'r1 vdda out 1g'),
                                                self.NETWORK, self.channel(analog, logic)])
            self.assertEqual(code, 0, output)
            self.assertAlmostEqual(figure(output, 'idd_ua'), 1.8 / analog * 1e6, delta=1e-3)
            self.assertAlmostEqual(figure(output, 'logic_leakage_ua'), 1.8 / logic * 1e6, delta=1e-4)

    def test_iref_source_counts_in_the_analog_current(self):
        # 1 Mohm from vdda in the source and 1 Mohm from the pin to ground in the channel
        channel = self.channel(1.2e6, 3.6e6).replace('ra vdda vssa', 'rir iref vssa 1meg\nra vdda vssa')
        code, output = run('powerdown.sp', [BALUNS, self.NETWORK, channel])
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figure(output, 'idd_ua'), 1.5 + 0.9, delta=1e-3)

    def test_missing_channel_fails(self):
        code, output = run('powerdown.sp', [BALUNS, self.NETWORK])
        self.assertNotIn('idd_ua =', output)


if __name__ == '__main__':
    unittest.main()
