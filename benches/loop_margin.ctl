loop margin from a Middlebrook double injection
* Sourced from a .control block after the ac runs. Takes the voltage and current injection
* ratios lm_tv and lm_ti in the current ac plot and lowers the variable lm_worst to the phase
* margin found, in degrees. lm_valid is cleared when the inputs are missing, when the loop gain
* never falls through unity, or when the loop is not negative feedback at the lowest frequency.
* A failed meas keeps the value it had, so both results are preset to values that flag it.
.control
let lm_fc = -1
let lm_ph = 1000
let lm_t = (lm_tv*lm_ti - 1)/(lm_tv + lm_ti + 2)
let lm_mag = mag(lm_t)
let lm_phase = 180/pi*cph(lm_t)
meas ac lm_fc when lm_mag=1 fall=1
meas ac lm_ph find lm_phase at=lm_fc
let lm_pm = 180 + lm_ph
let lm_start = 1000
let lm_start = abs(lm_phase[0])
if lm_fc < 0
  echo loop_margin: no unity crossing
  set lm_valid = 0
end
if lm_ph > 360
  echo loop_margin: no phase at the crossing
  set lm_valid = 0
end
if lm_start > 90
  echo loop_margin: loop gain is not negative feedback at the lowest frequency
  set lm_valid = 0
end
echo loop_margin: crossover $&lm_fc Hz, margin $&lm_pm deg
if lm_pm < $lm_worst
  set lm_worst = $&lm_pm
end
.endc
