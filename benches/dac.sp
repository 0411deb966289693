trim DAC output-referred step, half step and range through the TIA
.include $ROOT/benches/application.inc
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/mixer.spice
.include $ROOT/build/xschem/tia.spice

vdda vdda 0 {vdd}
vref vref_supply 0 {vdd}
ven en 0 {vddd}
venb enb 0 0

* code from one swept source, one bit a pin
vcode code 0 0
bt0 t0 0 v = {vddd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vddd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vddd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vddd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vddd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = {vddd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
vhalf half 0 0

* bias from the iref source; the mixer's replica current sets vcm as in the channel, and its
* switches have both ends on vcm, so they leave if_p and if_n alone
xiref vdda vref_supply iref iref_source
xbias iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda 0 bias
xmix vcm vcm vcm vcm vg vg vg vcm ib_mix 0 vdda 0 mixer

xtia if_p if_n bb_p bb_n bb_p bb_n vcm ib_tia en enb vdda 0 tia
xdac t0 t1 t2 t3 t4 t5 half if_p if_n ib_dac en enb vdda 0 trim_dac
rcmp vdda ib_cmp 10k
cbp bb_p 0 2p
cbn bb_n 0 2p

.control
save v(bb_p) v(bb_n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(en)
dc vcode 0 63 1
let out = v(bb_p) - v(bb_n)

* every code must reach the pins before the steps mean anything
set pins_follow = 0
let decoded = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5)) / v(en)[0]
let wrong = vecmax(abs(decoded - vector(64)))
if wrong lt 0.01
  set pins_follow = 1
end
if $pins_follow = 0
  echo "error: no sweep, or code pins that do not follow it"
  quit 1
end

* a dead, reversed or non-monotonic DAC must not pass on its largest step
set rising = 0
let steps = out[1,63] - out[0,62]
let step_mv = vecmax(steps) * 1e3
let step_min_mv = vecmin(steps) * 1e3
if step_min_mv gt 0
  set rising = 1
end
if $rising = 0
  echo "error: the smallest step is $&step_min_mv mV"
  quit 1
end

let range_lo_mv = out[0] * 1e3
let range_hi_mv = out[63] * 1e3
let mid = out[32]
let high = v(en)[0]
set mid_out = "$&mid"
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "range_lo_mv = $&range_lo_mv"
echo "range_hi_mv = $&range_hi_mv"

* half step at mid-scale, half going from 1 to 0
alter vhalf dc = $&high
alter vcode dc = 32
op
let half_mv = ($mid_out - (v(bb_p) - v(bb_n))) * 1e3
echo "half_mv = $&half_mv"
.endc
.end
