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
| bias | xschem/bias.sch | | iref input with its power-down disconnect, vcm at 2/9 of vdda from a switched divider with the replica current returned, 10 uA references |
| mixer | xschem/mixer.sch | layout/mixer.tcl | switch quad, precharge pair, diode-connected replica, gate resistors |
| lo_input | xschem/lo_input.sch | | LO coupling capacitors, 400 ohm termination with its centre tap bypassed to vssa, gate clamp |
| tia | xschem/tia.sch | layout/tia.tcl | two-stage Miller OTA, resistive CMFB, R_F, C_F, C_in |
| trim_dac | xschem/trim_dac.sch | | 6-bit binary-weighted pfet sources, half-step element, common-mode sink |
| comparator | xschem/comparator.sch | | resistively loaded preamp, StrongARM latch, SR latch |
| sar_ctrl | rtl/sar_ctrl.sv | | calibration sequencer and SAR, with the precharge output |
| antsubrx | spice/antsubrx.spice, spice/antsubrx_analog.spice | | channel top, with kit buffers between the logic and the analog cells, and its analog part, which the benches share |
| antsubrx_model | model/antsubrx.sv | | real-number SystemVerilog model of the channel, with the real sar_ctrl |

Each leaf cell has an xschem symbol beside its sheet (xschem/CELL.sym), with its pins in the order of the subcircuit, so it can be placed in another schematic.

The mixer and the TIA are drawn with the kit's device generators by Magic scripts (`make layouts`), and every bench of the channel simulates their extraction. That netlist is written by scripts/extract.tcl: Magic's devices and every wiring capacitance, with the parallel fingers of each device merged into one instance, which halves the cost of a channel run; the sign-off matches it against the schematic and against the capacitance of its own extraction. doc/mixer_layout.png and doc/tia_layout.png are made from the layouts by scripts/layout_png.py (`make layout-images`). The application circuit (baluns, DC blocks and IF-return trap) is in benches/application.inc and is required for the figures below.

The model (model/) describes the mixer as a time-varying conductance solved as a conversion matrix with the application network and the TIA input impedance, the TIA by its transimpedance, settling and output stage, the DAC by its bit weights and the comparator by its offset and noise. Its parameters are not stored: the model and trim benches run the block simulations that set them at the corner under test, then run the model in Icarus. The trim bench draws its own transistor mismatch (48 channel copies, each with its own bias cell, giving a pre-trim offset, the DAC bit weights and the comparator offset) and calibrates 10,000 model channels through the SAR. The SAR is checked around the model by benches/sar_tb.sv and is taken through the kit's OpenROAD flow for sky130_fd_sc_hd by scripts/flow.sh (flow/).

## Results

Figures are from `.ci/run` on a clean clone of commit da10622 with an empty HOME: `signoff run` on signoff/antsubrx.toml, signoff/mixer.toml and signoff/tia.toml, each SIGNOFF PASS, with all four planted faults caught. It took 18.6 minutes on 8 cores and about 109 CPU minutes. The table is the one in doc/datasheet.md, where the sources and the curves are explained. Worst is over the corners tt, ss_cold, ss_hot and ff_hot, or over the fixed-seed mismatch samples where the row says so.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| conversion gain, 401 MHz at -70 dBm into 1 MHz | at least 26 dB | 30.96 dB (33.84 dB at tt) | ss_hot | extracted core |
| conversion gain, 406 MHz into 6 MHz | at least 26 dB | 28.87 dB | ss_hot | extracted core |
| conversion gain, extracted mixer with the TIA as schematic (mixer configuration) | at least 26 dB | 30.79 dB | ss_hot | extracted mixer |
| phase of g_p against g_n at 200 MHz | 175 to 185 deg | 180.57 deg (179.76 at ss_cold) | ff_hot | extracted core |
| fundamental rejection, 202 MHz against 401 MHz at -70 dBm | at least 30 dB | 46.96 dB | ss_cold | extracted core |
| enable to cal_done, baseband within 2 mV | at most 8 us | 6.00 us | every corner | extracted core |
| same, 5 mismatch samples | at most 8 us | 6.00 us | tt | extracted core |
| calibrated output offset | at most 4 mV | 0.32 mV | ss_cold | extracted core |
| same, 5 mismatch samples | at most 4 mV | 1.80 mV | tt sample 5 | extracted core |
| drift after cal_done, code held | at most 0.3 mV | 0.094 mV | ss_cold | extracted core |
| same, 5 mismatch samples | at most 0.3 mV | 0.139 mV | tt sample 5 | extracted core |
| trimmed output offset, abs(mean) + 3 sigma, 10,000 model channels | at most 8 mV | 3.39 mV | ff_hot | model |
| trim range over four pre-trim sigmas, worse direction | at least 1 | 3.75 | ss_hot | transistor draws |
| largest trim DAC step, output-referred | at most 4 mV | 1.21 mV | ss_cold | schematic |
| same, 10 mismatch samples | at most 4 mV | 1.70 mV | tt sample 1 | schematic |
| comparator offset sigma, 20 samples | at most 2 mV | 0.71 mV | tt | schematic |
| preamp gain at the trip point | at least 20 | 30.4 | ss_hot | schematic |
| pre-trim output offset sigma, 20 samples | reported | 1.51 mV | tt | extracted core |
| phase margin, differential loop | at least 55 deg | 60.2 deg | ss_hot | extracted core |
| phase margin, common-mode loop | at least 55 deg | 63.2 deg | ss_hot | extracted core |
| enabled analog supply current | at most 0.6 mA | 0.452 mA | tt | extracted core |
| analog power-down current | at most 1.5 uA | 0.0057 uA | ff_hot | extracted core |
| model against transistors, conversion gain | at most 1 dB | 0.072 dB | ff_hot | model and extracted core |
| IIP3, two tones at 401.0 and 401.1 MHz (stretch) | at least -12 dBm | -10.64 dBm | ss_cold | model |
| noise figure, .noise estimate with the switches frozen (stretch) | at most 15 dB | 28.75 dB | ff_hot | extracted core, missed |
| failures of the SAR bench around the model | 0 | 0 of 10,863 cases | Icarus | RTL and model |
| unknown SAR outputs after reset | 0 | 0 | Icarus | RTL |
| SAR setup slack, slow and fast corners, 5% derate | at least 0 ns | 1.27 ns | ss_n40C_1v60 | routed layout |
| SAR hold slack, same corners | at least 0 ns | 0.18 ns | ff_100C_1v95 | routed layout |
| SAR routing and antenna violations | 0 | 0 | | routed layout |
| SAR leakage (reported) | | 1540 nW | ff_100C_1v95 | routed layout |
| IF return of the RF side, per pin, 1 to 6 MHz | at most 125 ohm | 53 ohm | every corner | application circuit |
| DAC settling, input-referred error at the strobe | at most 0.5 mV | 0.10 mV | tt | extracted core |
| headroom, smallest V_DS - V_DSsat | at least 50 mV | 157 mV | ss_cold | schematic |
| TIA input impedance at 1 MHz | at most 200 ohm | 135 ohm | ss_cold | extracted core |
| output common mode | 0.3 to 0.5 V | 0.361 V (0.447 V at ff_hot) | ss_hot | extracted core |
| same, 20 mismatch samples | 0.3 to 0.5 V | 0.354 V | tt sample 19 | extracted core |
| same, 20 mismatch samples at ss_hot and ss_cold | 0.3 to 0.5 V | 0.307 V | ss_cold sample 19 | extracted core |
| DRC and LVS of the mixer and the TIA | clean, match | clean, match | | layout |

The noise figure stretch row is missed and stays on signoff/pending, with four recorded attempts and the analysis in doc/notes.md. The bias, lo_input, trim_dac and comparator cells are not drawn yet, so their configurations (whose locked limits are in signoff/) are listed on signoff/pending too.

## Use

The kit (sky130A under PDK_ROOT), ngspice, xschem, Magic, netgen, KLayout's Python module ($PYTHON_EXE), Icarus, Verilator, Yosys with read_slang, OpenROAD-flow-scripts (found through FLOW_HOME), Python 3 with pip, and `signoff`, the project's sign-off tool, are required. Both commands below install the Python packages that the scripts and tests import (NumPy, pytest and matplotlib) through `make setup`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Run the channel at the typical corner (netlists, layouts and logic are built first):

    make channel

Run the tests:

    make test

The sign-off runs `signoff run` on signoff/antsubrx.toml (the channel, with the drawn cells extracted), signoff/mixer.toml and signoff/tia.toml (the drawn cells). The datasheet's curves are made from a sign-off run folder by `make datasheet-plots RUN=NAME` (scripts/datasheet_plots.py). The crossings of the locked corners, and the channel with vddd and vdda 0.36 V apart, are run outside CI by `make crossed` (about 47 CPU minutes); their tables are in doc/notes.md.
