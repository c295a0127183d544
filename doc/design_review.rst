Design review
=============

Modulator architecture was reviewed against the specification before design
work began, and a second reading added findings 10 and 11. Each finding was
worked as a concrete case. The last column names the test or run that covers it
now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 256-sample run of the whole circuit costs 20 to 50 minutes of one
       core, so twelve dc runs and their faults overrun the CI limit and the
       default bench time-out.
     - blocks CI
     - Phase generator co-simulated with a digital clock, every phase edge on
       a clk edge, only measured nodes saved, a bounded time step. The dc
       bench carries its own time-out. The agreement row reads the dc bench.
     - timed 16-sample run at ss_cold (``make pilot``), CI wall time, both in
       the README
   * - 2
     - A 10 pF reservoir drops by 96 mV on the largest DAC step, so settling
       depends on the step and the mean of D moves by about 0.6 % FS.
     - blocks dc rows
     - Reservoir of lvfia1 raised to 40 pF (lvfia2 10 pF). The gain bench
       reports the charge moved on the smallest and the largest step.
     - gain bench (``q_small_fc``, ``q_large_fc``), dc rows
   * - 3
     - A register per phase costs 17 to 20 registers at 32 MHz and breaks the
       power budget.
     - blocks power
     - A 4-bit Gray counter and two falling-edge registers, with a
       hazard-free decode.
     - logic bench (register count), power row
   * - 4
     - Shorted integrating capacitors lose their common-mode charge while en
       is low, so the first amplification runs at 0.29 V common mode with
       little gain, and an amplifier may amplify before its first auto-zero.
     - blocks dc_2m at ss_cold, startup
     - While en is low each Ci holds vcm on its output plate and refn on its
       X plate. Each amplifier auto-zeroes before its first amplification.
     - startup bench (common mode at the first amplification), logic bench
   * - 5
     - An NMOS-input StrongARM at 0.5 V common mode needs 70 to 300 ns at
       ss_cold, longer than one slot, and the loop runs open.
     - blocks dc_2m at ss_cold
     - Input pair that works at 0.5 V at ss_cold. Strobe at the start of
       slot 14 with time to the end of slot 0.
     - comparator decision-time run at ss_cold
   * - 6
     - Tracking during an auto-zero slot kicks the virtual ground and stores a
       signal-dependent offset.
     - degrades margin
     - Tracking starts after the auto-zero slot, and each virtual ground is
       held at refn through its auto-zero.
     - offset row, dc rows
   * - 7
     - The transient output peak during a DAC step reads 0.5 to 0.67 V
       against the 0.4 V swing rows.
     - blocks swing rows
     - The swing figures are the held outputs in the middle of slot 7 (y1)
       and slot 14 (y2).
     - dc bench
   * - 8
     - The ideal loop reaches only 79 to 81 dB for tones between f_B/5 and
       f_B/3, and y1 nears its clip with a1 = 0.25.
     - blocks model SNDR at some tones
     - SNDR tone near f_B/10, SNDR swept over the band for the datasheet,
       a1 = b = 0.2.
     - model bench (not built yet, listed as pending)
   * - 9
     - No block supplies a "smallest" precharge level, and a small precharge
       margin lets the energy ratio reach 1.58.
     - blocks energy_ratio
     - PMOS gates precharge to refn and NMOS gates to refp, at least 250 mV
       beyond the final bias. The references carry the precharge charge.
     - energy row, power row
   * - 10
     - The extracted LVFIA is held only to its gain, so an unequal wiring
       load at the X or gate nodes could give an extracted offset of twice
       the limit while every row passes.
     - blocks release
     - Energy-ratio and offset rows on the extracted netlist join the gain
       row of the drawn core's own configuration.
     - not built yet (no layout), listed as pending
   * - 11
     - A few hundred ohms in each reference lead gives a signal-dependent
       reference drop and a third harmonic near -72 dB at -3 dBFS, which no
       dc row and no model without that resistance would catch.
     - blocks model SNDR
     - The port table states a maximum reference source resistance of 100
       ohm. The benches feed refp and refn through 100 ohm, and the model
       will carry the signal-dependent drop.
     - dc bench (100 ohm leads), model (not built yet, listed as pending)
