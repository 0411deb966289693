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

| Block | Source | Contents |
|---|---|---|
| bias | xschem/bias.sch | iref input with its power-down disconnect, vcm reference, 10 uA references |
| mixer | xschem/mixer.sch | switch quad, diode-connected replica, gate resistors |
| lo_input | xschem/lo_input.sch | LO coupling capacitors, 400 ohm termination, gate clamp |
| tia | xschem/tia.sch | two-stage Miller OTA, resistive CMFB, R_F, C_F, C_in |
| trim_dac | xschem/trim_dac.sch | 6-bit binary-weighted pfet sources, half-step element, common-mode sink |
| comparator | xschem/comparator.sch | resistively loaded preamp, StrongARM latch, SR latch |
| sar_ctrl | rtl/sar_ctrl.sv | calibration sequencer and SAR |
| antsubrx | spice/antsubrx.spice | channel top, with kit buffers between the logic and the analog cells |

The application circuit (baluns, DC blocks and IF-return trap) is in benches/application.inc and is required for the figures below.

## Results

RESULTS_TABLE

## Use

The kit (sky130A under PDK_ROOT), ngspice, xschem, Icarus, Verilator, Yosys, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool, are required. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Run the channel at the typical corner:

    make all && signoff sim signoff/antsubrx.toml channel --corner tt --samples 0

Run the tests:

    make test
