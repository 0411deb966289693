Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases by hand and reported only the faults that they could show. A second review of the plan and the specification added case R1. The table gives each failing case, its severity, the fix and the test or run that covers it.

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
     - sar-test sweeps a known offset and checks that the residual stays within half a step. The trim model that prints the share of draws above 4 mV is not built yet (signoff/pending).
   * - DR7
     - At ss_cold the switch threshold with body effect puts vg near 1.45 V at vcm of 0.5 V, which leaves the replica feed no headroom.
     - serious
     - vcm of 0.4 V, replica at 0.75 uA/um, so that the gates sit near threshold (vg of 1.14 V at ss_cold).
     - headroom bench (replica feed), channel bench at ss_cold.
   * - DR8
     - The gain budget left out the finite loop gain of the TIA at 1 MHz.
     - serious
     - GBW of at least 80 MHz against a mixer of 0.5 to 1 kohm per side.
     - tia_zin bench, channel bench at ss_hot. The model that uses the measured input impedance is not built yet.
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
