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
| bias | xschem/bias.sch | | iref input with its power-down disconnect, vcm reference, 10 uA references |
| mixer | xschem/mixer.sch | layout/mixer.tcl | switch quad, precharge pair, diode-connected replica, gate resistors |
| lo_input | xschem/lo_input.sch | | LO coupling capacitors, 400 ohm termination, gate clamp |
| tia | xschem/tia.sch | layout/tia.tcl | two-stage Miller OTA, resistive CMFB, R_F, C_F, C_in |
| trim_dac | xschem/trim_dac.sch | | 6-bit binary-weighted pfet sources, half-step element, common-mode sink |
| comparator | xschem/comparator.sch | | resistively loaded preamp, StrongARM latch, SR latch |
| sar_ctrl | rtl/sar_ctrl.sv | | calibration sequencer and SAR, with the precharge output |
| antsubrx | spice/antsubrx.spice, spice/antsubrx_analog.spice | | channel top, with kit buffers between the logic and the analog cells, and its analog part, which the benches share |
| antsubrx_model | model/antsubrx.sv | | real-number SystemVerilog model of the channel, with the real sar_ctrl |

Each leaf cell has an xschem symbol beside its sheet (xschem/CELL.sym), with its pins in the order of the subcircuit, so it can be placed in another schematic.

The mixer and the TIA are drawn with the kit's device generators by Magic scripts (`make layouts`), and every bench of the channel simulates their extraction. That netlist is written by scripts/extract.tcl: Magic's devices and every wiring capacitance, with the parallel fingers of each device merged into one instance, which halves the cost of a channel run; the sign-off matches it against the schematic and against the capacitance of its own extraction. doc/mixer_layout.png and doc/tia_layout.png are made from the layouts by scripts/layout_png.py (`make layout-images`). The application circuit (baluns, DC blocks and IF-return trap) is in benches/application.inc and is required for the figures below.

The model (model/) describes the mixer as a time-varying conductance solved as a conversion matrix with the application network and the TIA input impedance, the TIA by its transimpedance, settling and output stage, the DAC by its bit weights and the comparator by its offset and noise. Its parameters are not stored: the model and trim benches run the block simulations that set them at the corner under test, then run the model in Icarus. The trim bench draws its own transistor mismatch (pre-trim offset, each DAC bit and the comparator offset) and calibrates 10,000 model channels through the SAR. The SAR is checked around the model by benches/sar_tb.sv and is taken through the kit's OpenROAD flow for sky130_fd_sc_hd by scripts/flow.sh (flow/).

## Results

Figures are from `.ci/run` on a clean clone of commit 39ac4af with an empty HOME: `signoff run` on signoff/antsubrx.toml, signoff/mixer.toml and signoff/tia.toml, each SIGNOFF PASS, with all four planted faults caught. The sign-offs of the later commits 5f60829 and d5f3d18, which change only the structure of two bench scripts, gave the same figures; the last took 26.9 minutes and about 168 CPU minutes. The table is the one in doc/datasheet.md, where the sources and the curves are explained. Worst is over the corners tt, ss_cold, ss_hot and ff_hot, or over the fixed-seed mismatch samples where the row says so.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| conversion gain, 401 MHz at -70 dBm into 1 MHz | at least 26 dB | 29.62 dB (32.69 dB at tt) | ss_hot | extracted core |
| conversion gain, 406 MHz into 6 MHz | at least 26 dB | 27.24 dB | ss_hot | extracted core |
| conversion gain, extracted mixer with the TIA as schematic (mixer configuration) | at least 26 dB | 29.58 dB | ss_hot | extracted mixer |
| enable to cal_done, baseband within 2 mV | at most 8 us | 6.00 us | every corner | extracted core |
| same, 5 mismatch samples | at most 8 us | 6.00 us | tt | extracted core |
| calibrated output offset | at most 4 mV | 0.90 mV | ss_cold | extracted core |
| same, 5 mismatch samples | at most 4 mV | 1.30 mV | tt sample 5 | extracted core |
| drift after cal_done, code held | at most 0.3 mV | 0.024 mV | ss_cold | extracted core |
| same, 5 mismatch samples | at most 0.3 mV | 0.052 mV | tt sample 1 | extracted core |
| trimmed output offset, abs(mean) + 3 sigma, 10,000 model channels | at most 8 mV | 2.84 mV | ff_hot | model |
| trim range over four pre-trim sigmas, worse direction | at least 1 | 4.67 | ss_hot | transistor draws |
| largest trim DAC step, output-referred | at most 4 mV | 1.25 mV | ss_cold | schematic |
| same, 10 mismatch samples | at most 4 mV | 1.44 mV | tt sample 6 | schematic |
| comparator offset sigma, 20 samples | at most 2 mV | 1.15 mV | tt | schematic |
| preamp gain at the trip point | at least 20 | 29.1 | ss_hot | schematic |
| pre-trim output offset sigma, 20 samples | reported | 1.38 mV | tt | extracted core |
| phase margin, differential loop | at least 55 deg | 61.7 deg | ss_hot | extracted core |
| phase margin, common-mode loop | at least 55 deg | 73.3 deg | ff_hot | extracted core |
| enabled analog supply current | at most 0.6 mA | 0.445 mA | tt | extracted core |
| analog power-down current | at most 1.5 uA | 0.0055 uA | ff_hot | extracted core |
| model against transistors, conversion gain | at most 1 dB | 0.19 dB | ss_cold | model and extracted core |
| IIP3, two tones at 401.0 and 401.1 MHz (stretch) | at least -12 dBm | -10.14 dBm | ss_hot | model |
| noise figure, .noise estimate with the switches frozen (stretch) | at most 15 dB | 33.96 dB | ff_hot | extracted core, missed |
| failures of the SAR bench around the model | 0 | 0 of 10,863 cases | Icarus | RTL and model |
| unknown SAR outputs after reset | 0 | 0 | Icarus | RTL |
| SAR setup slack, slow and fast corners, 5% derate | at least 0 ns | 1.27 ns | ss_n40C_1v60 | routed layout |
| SAR hold slack, same corners | at least 0 ns | 0.18 ns | ff_100C_1v95 | routed layout |
| SAR routing and antenna violations | 0 | 0 | | routed layout |
| SAR leakage (reported) | | 1540 nW | ff_100C_1v95 | routed layout |
| IF return of the RF side, per pin, 1 to 6 MHz | at most 125 ohm | 53 ohm | every corner | application circuit |
| DAC settling, input-referred error at the strobe | at most 0.5 mV | 0.27 mV | ss_cold | extracted core |
| headroom, smallest V_DS - V_DSsat | at least 50 mV | 134 mV | ff_hot | schematic |
| TIA input impedance at 1 MHz | at most 200 ohm | 134 ohm | ss_cold | extracted core |
| output common mode | 0.3 to 0.5 V | 0.335 V | ss_hot | extracted core |
| same, 20 mismatch samples | 0.3 to 0.5 V | 0.478 V | tt sample 2 | extracted core |
| DRC and LVS of the mixer and the TIA | clean, match | clean, match | | layout |

The noise figure stretch row is missed and stays on signoff/pending, with three recorded attempts and the analysis in doc/notes.md.

## Use

The kit (sky130A under PDK_ROOT), ngspice, xschem, Magic, netgen, KLayout's Python module ($PYTHON_EXE), Icarus, Verilator, Yosys with read_slang, OpenROAD-flow-scripts (found through FLOW_HOME), Python 3 with pip, and `signoff`, the project's sign-off tool, are required. Both commands below install the Python packages that the scripts and tests import (NumPy, pytest and matplotlib) through `make setup`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Run the channel at the typical corner (netlists, layouts and logic are built first):

    make channel

Run the tests:

    make test

The sign-off runs `signoff run` on signoff/antsubrx.toml (the channel, with the drawn cells extracted), signoff/mixer.toml and signoff/tia.toml (the drawn cells). The datasheet's curves are made from a sign-off run folder by `make datasheet-plots RUN=NAME` (scripts/datasheet_plots.py). The crossings of the locked corners are run outside CI by `make crossed` (about 46 CPU minutes); their table is in doc/notes.md.
