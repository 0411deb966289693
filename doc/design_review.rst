Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases by hand and reported only the faults that they could show. A second review of the plan and the specification added case R1. Reviews of the first cut, of the signed-off channel and of its datasheet added R2 to R20. The table gives each failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The IF current made by the switches must return through the RF side. With DC blocks alone, 20 pF is 8 kohm at 1 MHz and the conversion gain collapses, while blocks large enough for the return recharge for tens of microseconds on wake.
     - serious
     - A series L_t C_t trap across the pins, resonant at 2.45 MHz, open at DC and high at 400 MHz. C_dc is 20 pF.
     - rfport bench (rf_side_ohm, project row), channel bench conversion gain at every corner.
   * - DR2
     - After power-down C_dc sits at 0 V and recharges on wake, and a 5% mismatch between the blocks leaves a differential drift through and after the search.
     - serious
     - C_dc of 20 pF with the trap shorting the differential part. The final value is taken late.
     - channel bench from power-down, C_dc at 0 V and mismatched by 5%, silent to 13 us, final offset from 12 to 13 us.
   * - DR3
     - With a low-impedance mixer and a 40 MHz OTA, beta times GBW is under 1 MHz, a 32 mV DAC step is 25% short at the strobe and the SAR takes wrong bits. With the switches off the DM margin is 32 degrees.
     - serious
     - Mixer at 0.5 to 1 kohm per side, balun to 2 kohm, R_F of 15 kohm, GBW of at least 80 MHz, C_F from the stability bound.
     - dac_settle bench (error 250 ns after a 16-code step, project row), stability bench with the switches frozen on and off.
   * - DR4
     - pfet_01v8 needs its tail near 1.7 V at a 0.5 V input, above vdda at ss_cold.
     - serious
     - pfet_01v8_lvt input pairs, vcm of 0.4 V.
     - headroom bench at ss_cold and ff_hot (project row).
   * - DR5
     - Tying iref to vssa in power-down lets the external 10 uA flow on, far over the power-down limit.
     - serious
     - In power-down the pin is disconnected by an lvt switch and floats up, and the mirror gate is pulled low.
     - powerdown bench with the iref source as a pfet on vdda. The planted fault iref_always_connected must fail it.
   * - DR6
     - A binary search leaves a one-sided residual, so a few percent of draws exceed 4 mV.
     - serious
     - A static half-LSB offset does not centre the residual, because the same DAC output is both tested and applied. The DAC instead has a half-step element that `half` moves down by half a step during the search and releases with the final code, which centres the residual. Comparator sigma target 1 mV.
     - sar bench around the model, which sweeps a known offset in 0.1 mV steps and checks that the residual stays within half a step; trim bench, which prints the share of 10,000 model channels above 4 mV.
   * - DR7
     - At ss_cold the switch threshold with body effect puts vg near 1.45 V at vcm of 0.5 V, which leaves the replica feed no headroom.
     - serious
     - vcm of 0.4 V, replica at 0.75 uA/um, so that the gates sit near threshold (vg of 1.14 V at ss_cold).
     - headroom bench (replica feed), channel bench at ss_cold.
   * - DR8
     - The gain budget left out the finite loop gain of the TIA at 1 MHz.
     - serious
     - GBW of at least 80 MHz against a mixer of 0.5 to 1 kohm per side.
     - tia_zin bench, channel bench at ss_hot; model bench, whose conversion matrix uses the TIA input impedance from its own .ac run (model_agreement row).
   * - DR9
     - With its current from iref the preamp gain falls at the hot corners.
     - minor
     - Preamp gain set by a resistor ratio, at least 20 at every corner.
     - comparator bench (gain) at every corner of the sign-off run.
   * - DR10
     - CPU time was underestimated for the long channel runs.
     - minor
     - Faults are aimed at short benches. The CPU time of one channel run is recorded.
     - doc/notes.md (CPU time of the channel run at ss_cold).
   * - R1
     - The calibrated-offset rows bound channel.final_offset_mv by a maximum only, so a signed mean of -12 mV would pass.
     - serious
     - final_offset_mv is the magnitude of the mean differential output. The signed value is printed as final_signed_mv.
     - tests/test_channel_post.py, with known offsets of -3, +3 and -12 mV.
   * - R2
     - The sign-off run of the first cut took 42 to 46 minutes on 8 cores and about 260 CPU minutes, because each of the nine channel runs cost about 23.5 CPU minutes. A 2-core machine would pass CI's 120-minute limit.
     - serious
     - The wake settles at its cause (R3), so the channel run ends at 10.1 us. The channel, pre-trim, DAC settling, noise and gain benches let the truncation error set the step up to 100 or 200 ps, each compared at tt with the run before it. The drawn cells are simulated from an extraction with each device's fingers merged, which halved a channel run. The sign-off took 20.0 minutes and about 122 CPU minutes, and with the model, trim, SAR and flow benches and four planted faults it takes 26.4 minutes and about 163 CPU minutes.
     - doc/notes.md, CPU time of the sign-off run and of each bench.
   * - R3
     - Mismatch samples drifted by up to 11 mV between the MSB decision and the settled output, with a time constant of about 2 us, and calibrated offsets reached 3.8 mV. Only the kindest enable phase and one sign of the DC-block mismatch were run.
     - serious
     - vg charged 2.9 pF from 1.5 uA and vcm completed only when the replica conducted, so the RF pins recharged late and the trap kept the mismatch charge. The replica feed is four times stronger at the same density, the vcm source is reduced to match, and a precharge pair ties each RF pin to its IF node from enable to the first decision.
     - channel bench with en just before a clock edge at every corner and over the mismatch samples, post_cal_drift row; a run with the DC blocks swapped (doc/notes.md).
   * - R4
     - The DAC settling was measured at bb with the preamp off, so the preamp's pole and a 45% clock duty were left out.
     - serious
     - The error is taken at the preamp output at the strobe, referred to the input by the preamp gain, for the second trial's 16-code step and the third trial's 8-code step, each ending near the trip point, with the code through kit buffers and a 45% clock. The first preamp load is halved and its current doubled, and the SAR gives the second trial one more cycle, because a slow tail through the trap sets what is left.
     - dac_settle bench (dac_settling row) at every corner, tests/test_dac_settle_bench.py.
   * - R5
     - The conversion gain fell from 30.8 dB at 401 MHz to 26.1 dB at 406 MHz at tt, because the TIA input impedance rises with frequency and the R_F C_F pole sat near 10 MHz.
     - serious
     - The TIA's closed-loop bandwidth with the switches on is raised (C_F and C_in of 0.51 pF, Miller caps of 0.58 pF, R_F of 16.7 kohm) before the layout.
     - second tone at 406 MHz in the channel and gain benches, conversion_gain_406 row at every corner.
   * - R6
     - The preamp gain was claimed at every corner but judged at tt only.
     - minor
     - Project row on the preamp gain, at least 20.
     - comparator bench at every corner (preamp_gain row).
   * - R7
     - Every xschem cell was a sheet of devices tied by labels, with no wires.
     - serious for review
     - Every leaf cell is redrawn with wires and compared with its old netlist by netgen.
     - netgen comparisons in doc/notes.md.
   * - R8
     - vddd and vdda may differ, and logic levels drive cells on vdda.
     - minor
     - Crossed-corner runs with the supplies apart.
     - make crossed, table in doc/notes.md.
   * - R9
     - The output common mode ranged from 0.345 to 0.468 V over corners and mismatch.
     - moderate
     - The CMFB's degenerated split tail turned current mismatch into output error through about 75 kohm. The degeneration is 40% smaller with a lead capacitor across it, and rows bound the common mode to 0.3 to 0.5 V at every corner and over 20 samples.
     - pretrim bench at every corner and over its mismatch samples (output_common_mode row).
   * - R10
     - The README's two commands failed where Python had no NumPy or pytest.
     - moderate
     - make channel and make test each run the set-up target, which installs the Python packages.
     - both commands in a bare virtual environment.
   * - R11
     - With the mismatch draws of the merged extraction, one sample calibrated to 3.04 mV. Its comparator offset was -1.93 mV (2.2 sigma), and the 2.2 mV DAC step added up to 1.1 mV of residual.
     - moderate
     - The trim DAC step is halved to 1.1 mV, which leaves a range of about 35 mV each way, 25 sigma of the pre-trim offset. A longer preamp pair was tried and cost the TIA's differential margin.
     - channel bench over the five mismatch samples (calibrated_offset_mismatch row), dac and dac_settle benches at every corner.
   * - R12
     - The centre tap of the on-chip LO termination floated, and the lattice balun leaves the common mode undefined at its design frequency. A small-signal run at 200 MHz (tt, code 32) put g_p and g_n 142 degrees apart with 0.14 V of common mode on the gates, so each side's switch conductance carried an f_LO term (0.42 mS beside 0.51 mS at 2 f_LO) and conversion gain was lost.
     - serious
     - The centre tap is bypassed to vssa by 14.6 pF of MIM (CLB in lo_input), within 0.2 degrees of a grounded tap at every corner. The balun's inductor loss then still left 3.8 degrees and a fundamental rejection of 28 dB, so the application circuit's LO balun has its capacitors retuned for phase balance (5.60 and 5.88 pF).
     - channel bench at every corner: lo_gate_phase (180 plus or minus 5 degrees) and fundamental_rejection (at least 30 dB) rows; model bench, whose switch run gives the f_LO conductance term.
   * - R13
     - The output common mode was judged over mismatch at tt only. It read 0.335 V at ss_hot, and the tt samples spread with a sigma of 25.1 mV, so about 8% of ss_hot parts would fall below 0.3 V. vcm was a resistor times a current from iref, so it rode the resistor corner, and its mirrors were small.
     - moderate
     - vcm is 2/9 of vdda from a divider of equal res_high_po units, switched off in power-down by a pfet whose gate is level-shifted to vdda. The replica's current is returned from vcm by a matched nfet sink, and the bias mirrors are three times larger. The TIA's first-stage loads and CMFB diodes are lvt, with a CMFB degeneration of 21 kohm and a 0.13 pF lead capacitor.
     - common_mode bench over 20 mismatch samples at ss_hot and ss_cold (output_common_mode_slow_mismatch row); pretrim bench at every corner and over 20 samples at tt.
   * - R14
     - MOFFREF in the TIA, an L=0.15 pfet on vdda gated by en from vddd, conducted 0.88 uA with vddd at 1.62 V and vdda at 1.98 V at ff_hot, and the TIA tail fell by 8.4%.
     - minor
     - MOFFREF has L=1 (17.5 pA in that case). Every other pfet on vdda with a logic-level gate has L=0.35 and conducts under 1 nA there, and the new divider switch is driven at vdda level. The list is in doc/notes.md.
     - make crossed, which runs the channel bench with vddd 1.62 V and vdda 1.98 V at ff_hot and the reverse at ss_cold (doc/notes.md).
   * - R15
     - The trim bench's 10,000 model channels resampled 12 comparator draws whose sigma was 0.79 mV at tt, against 1.15 mV over the comparator row's 20 samples, and at ss_cold only 9 of the 12 were distinct.
     - moderate
     - 48 draws of each quantity, one channel copy a deck fed from its own bias cell, with each draw set's sigma printed beside the figure.
     - trim bench at every corner (trimmed_offset and trim_range rows), tests/test_trim_bench.py.
   * - R16
     - The dac and comparator benches and the trim bench's DAC and comparator decks fed an ideal 0.4 V vcm and ideal 10 uA currents in place of the bias cell, and the comparator was driven from 0 ohm sources.
     - moderate
     - Every block bench takes its bias from the bias cell and the iref source, and the comparator is driven through the TIA's outputs with their 2 pF loads.
     - dac, comparator and trim benches at every corner and over their samples.
   * - R17
     - The headroom, tia_zin, rfport, gain, pretrim and powerdown decks had no test of their measurements, and the headroom list left out the TIA bleeds, DAC bits 1 to 4 and the StrongARM input pair.
     - moderate
     - A test for each deck with stand-in cells and a known answer, and the missing devices in the headroom list.
     - tests/test_measurement_decks.py; headroom bench (headroom row).
   * - R18
     - The pre-trim offset was averaged over 0.5 to 1.5 us, before the trap capacitor had settled (tt: -0.050 mV there, +0.172 mV over 3 to 4 us), and the trim bench's LO term carried the same error. The dac_settling row's text named one step and one wait for both trials.
     - minor
     - The settled value is taken from three equal windows of the same run, with the trap's remaining charge as one pole. The row's text names both trials and their waits.
     - pretrim bench, checked against an 8 us run; trim bench; tests/test_measurement_decks.py.
   * - R19
     - The first-stage loads of the OTA (nfet_01v8, whose flicker is nearly flat to 1 MHz) carried 86% of the output noise at tt.
     - stretch
     - The loads and the CMFB diodes are nfet_01v8_lvt at the same W/L. The noise figure estimate falls from 33.3 to 28.8 dB at tt with this change alone (27.6 dB with the LO fixes, 28.7 dB at ff_hot) and is still missed.
     - noise bench at every corner (noise_figure row, pending with its best figure); doc/notes.md gives the noise budget.
   * - R20
     - The datasheet gave 2 pF per baseband pin as a most (lighter loads cut the common-mode margin) and the fundamental rejection without switch mismatch, which adds its own f_LO term.
     - moderate
     - Both statements narrowed.
     - Documents only; no bench.
