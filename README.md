# antsubrx

antsubrx is a self-calibrating sub-harmonic receive channel for the 401 to 406 MHz MedRadio band, for the radio of a wearable medical patch, in SKY130. A zero-bias pair of nfet_01v8 switches on each side mixes the RF with twice a 200 MHz LO straight into the virtual ground of a fully differential transimpedance amplifier, so the baseband sits at |f_RF - 2 f_LO|. The switches carry no DC current. A 6-bit current-steering DAC at the virtual ground trims the output offset, and a comparator and a SAR set its code within 8 us of every wake, with the LO running and the RF input terminated.

```
 RF 50 ohm -- LC balun -- C_dc --+-- rf_p -- Msw1 (g_p) || Msw2 (g_n) -- if_p --+-- R_F || C_F --+-- bb_n
                                 |  IF trap                                    |  Miller OTA    |
                                 +-- rf_n -- Msw3 (g_p) || Msw4 (g_n) -- if_n --+-- with CMFB ----+-- bb_p
 LO 0 dBm -- LC balun -- lo_p/lo_n -- C_LO -- g_p/g_n <-- R_G -- vg (replica)    ^ trim DAC       |
                                                                                 |                preamp, StrongARM
                                                                          sar_ctrl <--------------+
```

| Block | Source | Layout | Contents |
|---|---|---|---|
| bias | xschem/bias.sch | layout/bias.tcl | iref input with its power-down disconnect, vcm at 2/9 of vdda from a switched divider with the replica current returned, 10 uA references |
| mixer | xschem/mixer.sch | layout/mixer.tcl | switch quad, precharge pair, diode-connected replica, gate resistors |
| lo_input | xschem/lo_input.sch | layout/lo_input.tcl | LO coupling capacitors, 400 ohm termination with its centre tap bypassed to vssa, gate clamp |
| tia | xschem/tia.sch | layout/tia.tcl | two-stage Miller OTA, resistive CMFB, R_F, C_F, C_in |
| trim_dac | xschem/trim_dac.sch | layout/trim_dac.tcl | 6-bit binary-weighted pfet sources, half-step element, common-mode sink |
| comparator | xschem/comparator.sch | layout/comparator.tcl | resistively loaded preamp, StrongARM latch, SR latch |
| sar_ctrl | rtl/sar_ctrl.sv | | calibration sequencer and SAR, with the precharge output |
| antsubrx | spice/antsubrx.spice, spice/antsubrx_analog.spice | | channel top, with kit buffers between the logic and the analog cells, and its analog part, which the benches share |
| antsubrx_model | model/antsubrx.sv | | real-number SystemVerilog model of the channel, with the real sar_ctrl |

Each leaf cell has an xschem symbol beside its sheet (xschem/CELL.sym), with its pins in the order of the subcircuit, so it can be placed in another schematic.

Every analog cell is drawn with the kit's device generators by a Magic script (`make layouts`), with the matching that it needs (common-centroid pairs and arrays with dummies, interdigitated mirrors and resistors, mirror-symmetric LO and latch paths), and every bench of the channel simulates the extraction of five of them. The trim DAC passes its own sign-off drawn, but the channel still simulates its schematic, because with its extraction the drift after calibration misses its limit in one mismatch sample (doc/notes.md, and its row on signoff/pending). That netlist is written by scripts/extract.tcl: Magic's devices and every wiring capacitance, with the parallel fingers and units of each device merged into one instance, which keeps a channel run affordable; the sign-off matches it against the schematic and against the capacitance of its own extraction. The drawing procedures that the scripts share are in layout/draw.tcl. doc/CELL_layout.png are made from the layouts by scripts/layout_png.py (`make layout-images`), and the datasheet gives each cell's area. The application circuit (baluns, DC blocks and IF-return trap) is in benches/application.inc and is required for the figures below.

The model (model/) describes the mixer as a time-varying conductance solved as a conversion matrix with the application network and the TIA input impedance, the TIA by its transimpedance, settling and output stage, the DAC by its bit weights and the comparator by its offset and noise. Its parameters are not stored: the model and trim benches run the block simulations that set them at the corner under test, then run the model in Icarus. The trim bench draws its own transistor mismatch (48 channel copies, each with its own bias cell, giving a pre-trim offset, the DAC bit weights and the comparator offset) and calibrates 10,000 model channels through the SAR. The SAR is checked around the model by benches/sar_tb.sv and is taken through the kit's OpenROAD flow for sky130_fd_sc_hd by scripts/flow.sh (flow/).

## Results

Figures are from `.ci/run` on a clean clone of commit e85b924 with an empty HOME: `signoff run` on signoff/antsubrx.toml and on the six cell configurations (bias, comparator, lo_input, mixer, tia, trim_dac), each SIGNOFF PASS, with all four planted faults caught. It took 15.9 minutes on 8 cores and about 80 CPU minutes, within the 30 minutes and 170 CPU minutes aimed at (doc/notes.md). The table is the one in doc/datasheet.md, where the sources and the curves are explained. "Extracted channel" means the channel with the mixer, LO input, TIA, bias and comparator extracted and the trim DAC as schematic. Worst is over the corners tt, ss_cold, ss_hot and ff_hot, or over the fixed-seed mismatch samples where the row says so.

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

The noise figure stretch row is missed and stays on signoff/pending, with four recorded attempts and the analysis in doc/notes.md. Also on signoff/pending: the channel does not yet simulate the drawn trim DAC, because with its extraction the drift after calibration read 0.342 mV in one mismatch sample against 0.3 mV.

## Use

The kit (sky130A under PDK_ROOT), ngspice, xschem, Magic, netgen, KLayout's Python module ($PYTHON_EXE), Icarus, Verilator, Yosys with read_slang, OpenROAD-flow-scripts (found through FLOW_HOME), Python 3 with pip, and `signoff`, the project's sign-off tool, are required. Both commands below install the Python packages that the scripts and tests import (NumPy, pytest and matplotlib) through `make setup`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Run the channel at the typical corner (netlists, layouts and logic are built first):

    make channel

Run the tests:

    make test

The sign-off runs `signoff run` on signoff/antsubrx.toml (the channel, with the drawn cells extracted), signoff/mixer.toml and signoff/tia.toml (the drawn cells). The datasheet's curves are made from a sign-off run folder by `make datasheet-plots RUN=NAME` (scripts/datasheet_plots.py). The crossings of the locked corners, and the channel with vddd and vdda 0.36 V apart, are run outside CI by `make crossed` (about 47 CPU minutes); their tables are in doc/notes.md.
