# antsubrx

antsubrx converts the 401 to 406 MHz MedRadio band to a low IF of |f_RF - 2 f_LO| with a 200 MHz LO, in SKY130. Each RF pin feeds two nfet_01v8 switches in parallel, whose gates are driven in antiphase by the LO around a DC level set by a diode-connected replica. Their summed conductance peaks twice per LO period, so the RF mixes with 2 f_LO. The switches connect straight to the virtual ground of a fully differential TIA, and no DC current flows through them. A 6-bit current-steering DAC at the virtual ground trims the output offset. On every wake the SAR finds the trim code with the LO running and the RF input terminated, and asserts cal_done 6.0 us after enable.

## Block diagram

```
 RF 50 ohm -- LC balun -- C_dc --+-- rf_p -- Msw1 (g_p) || Msw2 (g_n) -- if_p --+-- R_F || C_F --+-- bb_n
                                 |  IF trap                                    |  Miller OTA    |
                                 +-- rf_n -- Msw3 (g_p) || Msw4 (g_n) -- if_n --+-- with CMFB ----+-- bb_p
 LO 0 dBm -- LC balun -- lo_p/lo_n -- C_LO -- g_p/g_n <-- R_G -- vg (replica)    ^ trim DAC       |
                                                                                 |                preamp, StrongARM
                                                                          sar_ctrl <--------------+
```

| Block | Contents |
|---|---|
| mixer | switch quad, precharge pair, diode-connected replica, gate resistors (drawn) |
| lo_input | LO coupling capacitors, 400 ohm termination with its centre tap bypassed to vssa, gate clamp (drawn) |
| tia | two-stage Miller OTA with pfet_01v8_lvt inputs, resistive CMFB, R_F of 16.7 kohm, C_F, C_in (drawn) |
| trim_dac | 6-bit binary-weighted pfet sources with steering pairs, half-step element, common-mode sink (drawn) |
| comparator | two resistively loaded preamp stages, StrongARM latch, SR latch (drawn) |
| bias | iref input with its power-down disconnect, vcm at 2/9 of vdda from a switched divider with the replica current returned, 10 uA references (drawn) |
| sar_ctrl | enable synchroniser, settling wait, successive approximation, cal_done |

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | RF through DC blocks of at most 20 pF, with the IF-return trap across the pins |
| lo_p, lo_n | in | 200 MHz LO, terminated on chip by 400 ohm differential |
| iref | in | 10 uA into the IP from a pfet source on vdda; disconnected in power-down |
| clk_cal | in | 2 MHz calibration clock, CMOS at vddd |
| en | in | enable, high is on, asynchronous |
| bb_p, bb_n | out | differential baseband at vcm (2/9 of vdda, 0.4 V at 1.8 V), for at least 2 pF on each pin (a lighter load lowers the common-mode loop's phase margin) |
| cal_done | out | high once the trim code is final, low in power-down |
| trim5 to trim0 | out | trim code, mid-scale 32 |
| vdda, vssa | supply | analog, 1.62 to 1.98 V |
| vddd, vssd | supply | logic, same range |

## Application circuit

The channel needs the network below on the RF pins and a balun on the LO pins. It is the one simulated by every bench (benches/application.inc).

| Part | Value |
|---|---|
| RF balun | lattice, 50 ohm to 2 kohm differential at 403.5 MHz: 124.7 nH (Q of 15) and 1.247 pF |
| LO balun | 50 ohm to 400 ohm differential at 200 MHz, outputs within 2 degrees of antiphase: a lattice of 112.5 nH (Q of 15) with 5.60 pF from the input to out_n and 5.88 pF from out_p to ground |
| DC blocks | 20 pF on each RF pin |
| IF-return trap | 3.25 uH in series with 1.3 nF across rf_p and rf_n, resonant at 2.45 MHz |
| reference | 10 uA from a pfet current source on vdda into iref |

The trap returns the IF current made by the switches at under 60 ohm per pin from 1 to 6 MHz, and it is open at DC. Without it the 20 pF blocks alone would be 8 kohm at 1 MHz.

The common mode of the LO pins is set on chip. The centre tap of the 400 ohm termination is bypassed to vssa by 14.6 pF, so the gates are driven in antiphase whatever common mode the balun leaves, and the balun's own centre tap may be open, grounded or absent. The termination carries no DC current, so a DC level on the LO pins draws none.

What the chip cannot correct is a phase error between the two balun outputs, which reaches the gates as a common mode in quadrature and gives the switch conductance a term at f_LO. A -70 dBm tone at 202 MHz then reaches the IF at 2 MHz. A lattice with equal capacitors has its loss in one inductor arm, and with a Q of 15 its outputs sit 3.8 degrees from antiphase, which puts that 2 MHz output only 28 dB below the 1 MHz output of a 401 MHz tone. The capacitors above are retuned for balance with that loss, and over the corners without mismatch the gates then sit 179.8 to 180.6 degrees apart, with a rejection of 47.2 to 58.9 dB (Characteristics, below). On a linear model of the lattice, capacitors within 1% keep the outputs within 1.6 degrees of antiphase (a rejection near 35 dB), while two capacitors or two inductors 2% off in opposite directions leave 3 degrees (near 30 dB). Mismatch between the two switches of a side adds an f_LO term of its own, which antiphase gates do not cancel, and with it the rejection falls below 30 dB in some mismatch samples. The channel bench reads the rejection at the corners without mismatch.

## Calibration sequence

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

The range covers about 20 sigma of the pre-trim offset each way, and the comparator's own offset (about 1 mV sigma) is most of what the calibration leaves.

## Characteristics

Every figure below is from `.ci/run` on a clean clone of commit e85b924 with an empty HOME, on 2026-12-21: `signoff run` on signoff/antsubrx.toml and the six cell configurations, all SIGNOFF PASS. Worst is over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), or over fixed-seed mismatch samples where the row says so. Under source, "extracted channel" means the channel with the mixer, LO input, TIA, bias and comparator extracted and the trim DAC as schematic (its extraction is judged in its own configuration, and its place in the channel is on signoff/pending), and "model" means the real-number model with its parameters from block runs that the same bench made at that corner. The curves below are from the earlier sign-off run of da10622, on the channel with the mixer and TIA extracted.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| conversion gain, 401 MHz at -70 dBm into 1 MHz | at least 26 dB | 30.97 dB (33.84 dB at tt) | ss_hot | extracted channel |
| conversion gain, 406 MHz into 6 MHz | at least 26 dB | 28.87 dB | ss_hot | extracted channel |
| conversion gain, extracted mixer with the TIA as schematic (mixer configuration) | at least 26 dB | 30.81 dB | ss_hot | extracted mixer |
| phase of g_p against g_n at 200 MHz | 175 to 185 deg | 180.57 deg (179.76 at ss_cold) | ff_hot | extracted channel |
| fundamental rejection, 202 MHz against 401 MHz at -70 dBm, over the corners without mismatch | at least 30 dB | 47.23 dB | ss_cold | extracted channel |
| enable to cal_done, baseband within 2 mV | at most 8 us | 6.00 us | every corner | extracted channel |
| same, 5 mismatch samples | at most 8 us | 6.00 us | tt | extracted channel |
| calibrated output offset | at most 4 mV | 0.33 mV | ss_cold | extracted channel |
| same, 5 mismatch samples | at most 4 mV | 1.43 mV | tt sample 3 | extracted channel |
| drift after cal_done, code held | at most 0.3 mV | 0.074 mV | ss_cold | extracted channel |
| same, 5 mismatch samples | at most 0.3 mV | 0.142 mV | tt sample 2 | extracted channel |
| trimmed output offset, abs(mean) + 3 sigma, 10,000 model channels | at most 8 mV | 4.08 mV | ff_hot | model |
| trim range over four pre-trim sigmas, worse direction | at least 1 | 3.64 | ss_hot | transistor draws |
| largest trim DAC step, output-referred | at most 4 mV | 1.21 mV | ss_cold | channel, DAC as schematic |
| same, 10 mismatch samples | at most 4 mV | 1.50 mV | tt sample 4 | channel, DAC as schematic |
| comparator offset sigma, 20 samples | at most 2 mV | 0.71 mV | tt | extracted channel |
| preamp gain at the trip point | at least 20 | 31.8 | ss_hot | extracted channel |
| pre-trim output offset sigma, 20 samples | reported | 2.14 mV | tt | extracted channel |
| phase margin, differential loop, 2 pF on each of bb_p and bb_n | at least 55 deg | 59.9 deg | ss_hot | extracted channel |
| phase margin, common-mode loop, 2 pF on each of bb_p and bb_n | at least 55 deg | 62.9 deg | ss_hot | extracted channel |
| enabled analog supply current | at most 0.6 mA | 0.451 mA | tt | extracted channel |
| analog power-down current | at most 1.5 uA | 0.0060 uA | ff_hot | extracted channel |
| model against transistors, conversion gain | at most 1 dB | 0.073 dB | ss_cold | model and extracted channel |
| IIP3, two tones at 401.0 and 401.1 MHz (stretch) | at least -12 dBm | -10.74 dBm | ss_cold | model |
| noise figure, .noise estimate with the switches frozen (stretch) | at most 15 dB | 28.74 dB | ff_hot | extracted channel, missed |
| failures of the SAR bench around the model | 0 | 0 of 10,863 cases | Icarus | RTL and model |
| unknown SAR outputs after reset | 0 | 0 | Icarus | RTL |
| SAR setup slack, slow and fast corners, 5% derate | at least 0 ns | 1.27 ns | ss_n40C_1v60 | routed layout |
| SAR hold slack, same corners | at least 0 ns | 0.18 ns | ff_100C_1v95 | routed layout |
| SAR routing and antenna violations | 0 | 0 | | routed layout |
| SAR leakage (reported) | | 1540 nW | ff_100C_1v95 | routed layout |
| IF return of the RF side, per pin, 1 to 6 MHz | at most 125 ohm | 53 ohm | every corner | application circuit |
| DAC settling, input-referred error at the strobe | at most 0.5 mV | 0.10 mV | tt | extracted channel |
| headroom, smallest V_DS - V_DSsat | at least 50 mV | 157 mV | ss_cold | schematic |
| TIA input impedance at 1 MHz | at most 200 ohm | 135 ohm | ss_cold | extracted channel |
| output common mode | 0.3 to 0.5 V | 0.359 V (0.444 V at ff_hot) | ss_hot | extracted channel |
| same, 20 mismatch samples | 0.3 to 0.5 V | 0.443 V (0.371 V least) | tt sample 7 | extracted channel |
| same, 20 mismatch samples at ss_hot and ss_cold | 0.3 to 0.5 V | 0.326 V | ss_cold sample 9 | extracted channel |
| DRC and LVS of all six cells | clean, match | clean, match | | layout |
| DAC step on the extracted trim DAC (trim_dac configuration) | at most 4 mV | 1.19 mV | ss_cold | extracted DAC |
| comparator offset sigma on the extracted comparator, 20 samples (comparator configuration) | at most 2 mV | 0.81 mV | tt | extracted comparator |
| conversion gain on the extracted LO input (lo_input configuration) | at least 26 dB | 30.55 dB | ss_hot | extracted LO input |
| power-down current on the extracted bias (bias configuration) | at most 1.5 uA | 0.0057 uA | ff_hot | extracted bias |

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It is taken from .noise at 1 MHz with one switch of each side frozen on, against the source noise of both sidebands carried by the conversion gain. It misses its stretch bound, and doc/notes.md gives the analysis and the attempts. The SAR's leakage is read at the hottest fast Liberty of the kit (100 C), 15 C above the specification's point. The flow does not time strobe against the clock at the gate that makes comp_clk.

## Curves

The curves are made by scripts/datasheet_plots.py from the run folder of the sign-off run of da10622 (`make datasheet-plots`), at tt.

![Calibration at tt](calibration.png)

The calibration transient of the channel bench (extracted core) from power-down with the LO running. en rises at 0, the MSB trial is set at 2.5 us, and cal_done rises at 6.0 us. The baseband is the mean over each LO period. The -70 dBm tones at 401, 406 and 202 MHz start at 7.1 us.

![Conversion gain over the band](band.png)

Conversion gain of the model from 401 to 406 MHz at -70 dBm. The channel bench reads 33.84 dB at 401 MHz and 30.39 dB at 406 MHz at tt on the extracted core, against 33.92 dB and 30.43 dB on the model.

![Trimmed offset](trim_histogram.png)

Trimmed output offset of 10,000 model channels through the SAR. Each channel combines a pre-trim offset, a set of DAC bit weights and a comparator offset drawn from the trim bench's own transistor mismatch runs (48 draws of each at every corner), so the histogram shows clusters of the shared draws.

![Two-tone response](two_tone.png)

Fundamental and third-order output of the model for two tones at 401.0 and 401.1 MHz, with the 1:1 and 3:1 lines fitted to the measured levels. The third-order terms of the switches and of the TIA come from transistor runs at the same corner.

## Layout

Every analog cell is drawn by its Magic script in layout/ with the kit's device generators, and passes the kit's KLayout DRC deck, Magic's full rules and LVS in its own sign-off configuration. Areas are the bounding boxes of the drawn cells.

| Cell | Width x height (um) | Area (um2) | Matching |
|---|---|---|---|
| mixer | 24.0 x 58.7 | 1,409 | switch quad mirrored about its axis, gate resistors matched |
| lo_input | 132.0 x 104.2 | 13,754 | mirror-symmetric about the LO axis: coupling capacitors, termination resistors and the bypass (two mirrored 2 x 2 MIM arrays) |
| tia | 247.1 x 118.0 | 29,157 | input pair cross-quad with dummies, R_F and the sense resistors interleaved between dummies |
| bias | 78.4 x 81.5 | 6,396 | reference diode and the five mirror outputs interdigitated in one row with dummies, the divider as eleven equal bars (two for RVCM, seven for RTOP, dummies at the ends) beside the vcm mirror |
| trim_dac | 189.8 x 117.7 | 22,333 | the 369 unit sources of the six bits, the half step, the reference and the sink reference in one common-centroid array of 39 rows with dummy rows and fingers, the two sinks interdigitated |
| comparator | 201.5 x 102.8 | 20,703 | both preamp pairs cross-quads with dummies, loads interleaved with dummies at both ends, degeneration resistors side by side, StrongARM and SR latch mirrored about one axis |
| all six | | 93,752 | |

![Mixer layout](mixer_layout.png)

![LO input layout](lo_input_layout.png)

![TIA layout](tia_layout.png)

![Bias layout](bias_layout.png)

![Trim DAC layout](trim_dac_layout.png)

![Comparator layout](comparator_layout.png)

The six cells as drawn by their scripts at commit 00aba7f, rendered by scripts/layout_png.py with each device cell's or instance's name written over it.
