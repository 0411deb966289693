# antsubrx datasheet

antsubrx converts the 401 to 406 MHz MedRadio band to a low IF of |f_RF - 2 f_LO| with a 200 MHz LO. Each RF pin feeds two nfet_01v8 switches in parallel, whose gates are driven in antiphase by the LO around a DC level set by a diode-connected replica. Their summed conductance peaks twice per LO period, so the RF mixes with 2 f_LO. The switches connect straight to the virtual ground of a fully differential TIA, and no DC current flows through them. A 6-bit current-steering DAC at the virtual ground trims the output offset. On every wake the SAR finds the trim code with the LO running and the RF input terminated, and asserts cal_done.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | RF through DC blocks of at most 20 pF, with the IF-return trap across the pins |
| lo_p, lo_n | in | 200 MHz LO, terminated on chip by 400 ohm differential |
| iref | in | 10 uA into the IP from a pfet source on vdda; disconnected in power-down |
| clk_cal | in | 2 MHz calibration clock, CMOS at vddd |
| en | in | enable, high is on, asynchronous |
| bb_p, bb_n | out | differential baseband at vcm (0.4 V), for 2 pF on each pin |
| cal_done | out | high once the trim code is final, low in power-down |
| trim5 to trim0 | out | trim code, mid-scale 32 |
| vdda, vssa | supply | analog, 1.62 to 1.98 V |
| vddd, vssd | supply | logic, same range |

## Application circuit

The channel needs the network below on the RF and LO pins. It is the one simulated by every bench (benches/application.inc).

| Part | Value |
|---|---|
| RF balun | lattice, 50 ohm to 2 kohm differential at 403.5 MHz: 124.7 nH (Q of 15) and 1.247 pF |
| LO balun | lattice, 50 ohm to 400 ohm differential at 200 MHz: 112.5 nH (Q of 15) and 5.63 pF |
| DC blocks | 20 pF on each RF pin |
| IF-return trap | 3.25 uH in series with 1.3 nF across rf_p and rf_n, resonant at 2.45 MHz |
| reference | 10 uA from a pfet current source on vdda into iref |

The trap returns the IF current made by the switches at under 60 ohm per pin from 1 to 6 MHz, and it is open at DC. Without it the 20 pF blocks alone would be 8 kohm at 1 MHz.

## Calibration

| Step | Clock cycles of clk_cal |
|---|---|
| en synchroniser | 2 |
| settling wait, code 32, RF pins precharged | 3 |
| one decision a bit, MSB first, the second bit with one extra cycle | 7 |
| final code applied, then cal_done | 1 |

From the rise of en until the edge that sets the MSB trial, a precharge pair in the mixer ties each RF pin to its IF node, so the DC blocks and the trap settle with the bias instead of through the switches. Each bit is set on the rising edge of clk_cal, the comparator fires on the falling edge and the decision is taken on the next rising edge. The second bit, whose trial is a 16-code step, gets one more cycle before the comparator fires. During the search `half` moves the DAC output down by half a step. It is released with the final code, which centres the residual on zero. cal_done rises 6.0 to 6.5 us after en, depending on the phase of en against the clock.

## Trim DAC

| Quantity | Value |
|---|---|
| step, output-referred | 1.1 mV (2 x 33.3 nA x 16.7 kohm) |
| range | about -35 to +36 mV |
| half step | 0.56 mV |

The range covers about 25 sigma of the pre-trim offset each way (1.4 mV over 20 samples at tt), and the comparator's own offset (0.9 mV sigma) is what the calibration leaves.

## Performance

The measured figures, with their corners and sources, are in the results table of the README.
