Design review
=============

Modulator architecture was reviewed against the specification before design
work began, and a second reading added findings 10 and 11. A review of the
first transistor-level cut added findings 12 to 14, and the repairs that
followed it are findings 15 to 18. Findings 19 to 21 came from a review of the
Model and Phase generator flow sections of the modulator architecture before
they were built. Findings 22 to 27 came from a review of the model landing and
of the feedforward capacitor that the Feedforward capacitor of the first
integrator section of the modulator architecture adds, and findings 28 to 32
from the same review, on the model's second integrator, the model against the
transistors, the block benches' phases, the comparator's memory and the
sources of the figures. Each finding was worked
as a concrete case. The last column names the test or run that covers it now.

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
     - transfer bench inside the model bench (``transfer1_step_spread``,
       ``transfer1_held_spread``), dc rows
   * - 3
     - A register per phase costs 17 to 20 registers at 32 MHz and breaks the
       power budget.
     - blocks power
     - A 4-bit Gray counter with a hazard-free decode, and falling-edge
       registers for the mid-slot edges (finding 21 adds the amp2 flag).
     - power row (the register count itself is checked by no test)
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
     - model_sndr row (CI), SNDR sweep over the band (``make
       datasheet-sweep``)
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
       row of the drawn core's own configuration, and every bench of the
       modulator simulates the drawn core.
     - gain, energy-ratio and offset rows of ``signoff/lvfia.toml`` on the
       extracted netlist (CI)
   * - 11
     - A few hundred ohms in each reference lead gives a signal-dependent
       reference drop and a third harmonic near -72 dB at -3 dBFS, which no
       dc row and no model without that resistance would catch.
     - blocks model SNDR
     - The port table states a maximum reference source resistance of 100
       ohm. The benches feed refp and refn through 100 ohm, and the model
       will carry the signal-dependent drop.
     - dc bench (100 ohm leads), reference bench inside the model bench
       (``reference_0``, ``reference_u``, ``reference_d``, ``reference_y``)
   * - 12
     - Fitted against their own bitstreams, the held outputs of dc runs gave
       a first integrator 10 % above a1 with 8 % of each DAC step a sample
       late, and a second integrator at 0.28 to 0.34 of y1 with 4 to 5 mV
       rms unexplained. Those coefficients alone would take the loop's SNDR
       from 84.7 to 81.5 dB.
     - blocks model SNDR
     - The circuit was sound. The bench read each output after its
       amplifier had released it, where it floats and takes the switches'
       charge. The dc bench now reads y1 just before Cs2's X2 side opens and
       y2 just before the strobe, the values that the next stage keeps, and
       prints the fitted a1 (input and DAC), the late share m, a2 and b and
       the held means beside the peaks. A 48-sample run at tt, 2 MHz, dcin
       +0.6 gave a1 = 0.2007, m = 0.007, a2 = 0.254 and b = 0.194.
     - dc bench (``fit_*`` and ``int*_mean_mv`` figures in every CI run),
       ``tests/test_loop_fit.py``, ``tests/test_dc_bench.py``
   * - 13
     - The gain row was met by 0.97 dB at ff_hot, 250 kHz, and the bench
       moved y by only 20 mV while the held y1 swings to 0.3 V. The amp edge
       kicks each cascode bias by about 0.2 vdd, so the linear range shrinks
       at low supply.
     - degrades margin
     - Input nmos 8u/2u and pmos 20u/0.5u, so the nmos gate ends its
       auto-zero 90 mV above vss at ff_hot and its diode switch leaks less.
       The gain bench adds ``gain_large_db`` around a held output of +-0.2 V.
       Both figures are at least 43.19 dB at the locked corners and the
       crossings, both rates.
     - gain bench at every locked corner (CI) and at the crossings (README),
       gain and large-signal gain rows of ``signoff/crossed.toml``
   * - 14
     - With same-function auto-zero capacitors on a diagonal, the layout's
       mirror rule maps CPP onto CNP, partner leads differ by one pitch, and
       1 fF of unequal coupling to a switched 1.2 V line moves a 2 pF gate by
       0.6 mV.
     - blocks the extracted offset row
     - CPP and CPN in one row, CNP and CNN in the other, mirrored. The layout
       measurement (``texel_gauge/coupling.py``) reports each gate's and X
       node's coupling to every switched net, partners within 0.2 fF. The
       first drawn core met it and still read +1.3 mV of offset, because the
       cascode and bias lines ran on one side only. Every shared track now
       spans both sides alike and the bias devices lie outside the risers.
     - coupling and offset rows of ``signoff/lvfia.toml`` (CI),
       ``tests/test_coupling.py``
   * - 15
     - The start-up row read 6 and 7 cycles at 2 MHz because the bench ran at
       reltol 1e-3, where the 1 mV settling tolerance lies inside the
       solver's error. At reltol 1e-4 the bench stopped at ss_cold, 250 kHz.
     - blocks startup
     - The stop came from a co-simulation rollback across the clk edge that
       starts slot 9. A source on a resistor of its own holds an analog
       breakpoint on every clk edge, and the bench runs at the sign-off's
       reltol 1e-4 with gear. en is held low for 16 us, so no figure depends
       on the operating point.
     - startup row at every corner and both rates (CI)
   * - 16
     - The stability and comparator benches drove vdd with no source
       resistance, unlike the other benches.
     - degrades coverage
     - Both benches feed vdd through 1 ohm with 1 nF, as the dc, start-up and
       power benches do.
     - stability rows (CI), comparator bench at the crossings (README)
   * - 17
     - A 256-sample whole-circuit run cost 19 to 20 CPU-minutes, and CI
       needed about 294 CPU-minutes, above CI's limit on a 2-core machine.
     - degrades CI
     - The time step after each clk edge is set by the charge error bound
       of small devices. The dc bench runs at chgtol 3e-14, 24 % less CPU
       at tt with the same error. The budget is in the README.
     - CPU time printed by ``.ci/run``, README (Simulation budget)

   * - 18
     - At the crossings of the operating ranges (ss at 1.32 V and -40 °C, ff
       at 1.08 V and 85 °C, fs and sf at both, typical transistors with
       either passive corner, input common mode 0.4 and 0.6 V) a block could
       stop working or miss a row that the three locked corners pass. At
       ff_hot, 250 kHz and 0.6 V input common mode the largest DAC step
       loses 2.6 % of its charge, because the common-mode step at X1 takes
       the floating nmos gates below vss, where the off nmos switches
       conduct.
     - degrades model SNDR at the hot corner
     - No row was missed at a crossing. The gain, large-signal gain and
       overshoot are held at the two lowest crossings and the energy ratio
       and comparator decision time at all eight in ``signoff/crossed.toml``.
       The common-mode case is not mended yet.
     - ``signoff/crossed.toml`` (CI), README (Crossed corners), pending row
       ``crossed_input_cm_transfer``
   * - 19
     - The gain bench's charge ratio of the largest to the smallest DAC step
       (0.9977 at ff_hot, 250 kHz), read as a gain linear in the step, gives a
       third harmonic of -74 dBc and a model SNDR of 73.6 dB. A constant
       charge error of 0.1 fC, or the solver's tolerance, gives the same
       ratio.
     - blocks model_sndr at 250 kHz
     - A transfer bench runs 23 consecutive samples of integrator1 with steps
       of 0, ±0.1, ±0.4, ±1.0, ±1.6 and ±1.9 Vref and fits the charge into
       Ci1 to a cubic in the step with the constant charge, the leak, the late
       share and a DAC term apart. At reltol 1e-5 against 1e-4 g(s) moved by
       1.2e-6 (schematic, tt, 2 MHz). The apparent odd term was a DAC charge.
       The step dependence is real at 250 kHz. Reservoir droop sets it at tt
       and ss_cold, and leakage of off switches into the floating gates at
       ff_hot, where the model read 65.8 dB. Finding 22 gives the mend.
     - transfer bench inside every model and dc run (CI), model_sndr row,
       ``tests/test_model_params.py``
   * - 20
     - Summing the band from bin 0 counts the loop's offset as noise. An
       offset of 20 µV takes the model's SNDR from 83.9 to 79.8 dB.
     - blocks model_sndr
     - The SNDR code (``texel_gauge/sndr.py``) leaves out bins 0 to 3, the
       Blackman-Harris DC lobe, refuses a tone in bins 0 to 6, and reports
       the mean of the record apart as dc.
     - ``tests/test_sndr.py`` (a known DC offset leaves SNDR unchanged and
       reads as dc, an inverted bitstream and a truncated record fail)
   * - 21
     - A generated clock on the counter bit that clocked the amp2 flag is a
       clock on a divider's own output, which stops the tree builder, and the
       same net is data for the counter and the decode. The flow would leave
       no routed database.
     - blocks route and slack rows
     - The flag is a third falling-edge register on clk, set when the count
       reads slot 0 while en is high. The flow places and routes the
       project's own gate netlist, so the hazard test covers the routed
       decode, and the flow script fails if a synthesised gate is lost or
       changed in the routed netlist.
     - flow bench (route, setup_slow, hold_slow, setup_fast, hold_fast rows,
       CI), logic bench and reset test
   * - 22
     - At 250 kHz a DAC step of 1.6 Vref moved X by 61 % of the step. At
       ff_hot the stored nmos gate went below vss for about 95 ns and the off
       switches on the floating gates conducted a charge that grew with the
       step, and at tt and ss_cold the reservoir drooped under the whole step
       charge. The transfer spread read up to 6.5e-3 and the model 65.8 dB.
     - blocks model_sndr
     - Cff of 1.6 pF per side in integrator1, from the other side's Cs1 input
       plate to the output. It is closed with amp1 and opened after slot 1 by
       the switch driver's ff1 line, because held through amplification it cut
       the gain row to 37.3 dB at ff_hot, 250 kHz (scratch copy of the gain
       bench, schematic, 2026-12-21). The sizes tried and the
       failures met are in the design failure log.
     - transfer bench at every corner and rate inside the model bench (CI),
       model_sndr row, gain and stability rows
   * - 23
     - The dc rows ran 160 samples and discarded 20, not the specification's
       256 and 32.
     - rows judge another figure
     - The dc bench runs 256 samples and discards 32. The cost was cut
       elsewhere: marker edges of 50 ps ending on each clk edge in the dc and
       start-up benches, the gain and reference benches at a coarser step and
       the offset bench at one rate inside the model's parameter run.
     - dc and agreement rows (CI), README (Simulation budget)
   * - 24
     - One noise draw moved the SNDR of one record by up to 2 dB, so a row
       judged on seed 1 rested on that draw.
     - row rests on luck
     - The model bench prints the lowest SNDR over the fixed seeds 1 to 8 as
       ``sndr_db``, with the mean and the seed of the lowest beside it.
     - model_sndr row (CI), ``tests/test_model.py``
   * - 25
     - With Cff the output returns to its held value through Cff at the start
       of amplification, which kicks X by a term of the held state that a
       transfer bench stepping from rest does not see.
     - row may rest on an unmeasured case
     - The transfer bench steps from held outputs up to ±0.31 V differential
       with steps up to 1.71 Vref as well as from rest. Its fit keeps a state
       term and a cross term of step and state, which the model takes
       (``transfer1_state``, ``transfer1_cross``), and the reference fit a
       term in the held y1 (``reference_y``).
     - transfer and reference benches inside the model bench (CI),
       ``tests/test_model_params.py``, ``tests/test_model.py``
   * - 26
     - With D alternating, y1 alternates between zero and one sign, so a term
       that follows the held output reads as offset. It was nearly all of the
       -0.214 mV that the offset bench read at tt with nominal devices (run
       outside signoff, schematic, 2026-12-20).
     - may block offset
     - The offset bench averages two runs whose D starts at either sign and
       prints half their difference as the state term.
     - offset rows (CI), ``tests/test_model_params.py``
   * - 27
     - A spread ten times under the SNDR budget's allowance is 4e-5, close to
       the solver's floor, and every dc and model run repeats the transfer
       bench.
     - figure may be solver noise
     - A run of the transfer bench at half its tolerance moved the spread with
       held outputs by 5.7e-6 at ff_hot, 250 kHz and 5.2e-7 at tt, 2 MHz, and
       g by at most 9.6e-6 (``python3 -m texel_gauge.model_params
       --parts transfer --tolerance-check 1``, schematic, 2026-12-21). The fit
       itself leaves 5e-5 to 1e-4 of residue, which the same check repeats,
       so the spread is known to about that. The parameter benches start
       together in each model and dc run and are timed in the README.
     - ``tests/test_model_params.py``, README (Simulation budget)
   * - 28
     - The second integrator had no benches. The model took lvfia1's gain for
       lvfia2, g2 = 1 and o2 = 0, and constant capacitor ratios, while the
       whole circuit's loop fit read b at 0.189 to 0.197 and a2 0.65 to 1.3 %
       above the model's.
     - degrades model_sndr, agreement
     - Benches of lvfia2's gain at a small and a held output
       (``benches/gain2.sp``), of the second integrator's transfer
       (``benches/transfer2.sp``, with its state, late, dac and previous-step
       terms) and of its offset (``benches/offset2.sp``), all on the switch
       driver. a1, a2, b and the capacitances of the noise estimate are read
       from the netlists at the corner's MIM density
       (``texel_gauge/capacitors.py``). The dac lines now open after the
       integrating capacitors' switches, which took the second integrator's
       late share from 1.6 % to 0.33 % and its dac charge from 1.27 % to
       0.017 % of b at tt, 2 MHz.
     - model and dc benches (CI), ``tests/test_capacitors.py``,
       ``tests/test_model.py``
   * - 29
     - Driven with the transistors' own bits, the model's equations missed the
       held y1 by 0.5 to 1.6 mV rms. The transfer bench read Ci1 instead of
       the held output, and the late share read 1.5e-4 to 2.9e-4 there and
       2.6e-3 to 1.04e-2 in the whole circuit, with the agreement row and the
       SNDR row taking different values.
     - degrades model_sndr, agreement
     - The late share came from the dac switches opening before the
       integrating capacitor's, so their charge reached Ci1 after Cs2 had
       taken y1. They now open after it. The transfer bench fits g on the
       charge that Ci1 keeps and the held y1 as a readout of it, which the
       model applies before the second integrator, and both rows take the
       late share from the transfer bench. The dc bench prints the replay
       (``replay_y1_rms_mv``, ``replay_y1_max_mv``, ``replay_y2_rms_mv``,
       ``replay_y2_max_mv``) and its loop fit with a state term
       (``fit_m_state``).
     - dc bench at 2 MHz (CI), ``tests/test_model.py``
   * - 30
     - The offset, gain, energy, transfer and reference benches drove lvfia1
       from ideal complementary pulses, and the gain and energy benches used
       X switches of their own at 0.13 um.
     - rows judge another circuit
     - Every parameter bench of the model (transfer, reference, and the
       second integrator's transfer, offset and gain) takes its phases
       through the sections of the switch driver whose lines reach its
       switches, from the shared clean phase lines of ``benches/phases.inc``,
       as the stability bench does. The gain, energy and offset benches of
       the locked rows were run on the driver with integrator1's own gates.
       The gain and energy rows stayed met, but the offset over the first 20
       extracted seeds at tt read mean + 3 sigma of +1.113 mV, outside the
       row, and the three decks cost 2.4 to 4 times more, so they stay on
       ideal pulses in ``signoff/pending`` (``row_benches_on_switch_driver``).
     - transfer and reference benches inside the model and dc benches (CI);
       the rows' benches: open
   * - 31
     - In 256-sample runs every decision against the sign of the held y2
       repeated the one before, at up to 3.9 mV, and the model had a fixed
       comparator offset only.
     - degrades agreement
     - The comparator bench finds the flip point after a decision of +1 and of
       -1, and the model carries their difference h. The nor latch loaded the
       strongarm outputs by its state (h of -1.22 mV at ff_hot), so inverters
       now feed a nand latch (h of 0.01 to 0.11 mV). The repeats in the whole
       circuit came from the second integrator's dac switches opening while
       the comparator decided, a kick of y2 of about 7 mV per unit of D(n)
       that the dac lines' new order cut to about 1 mV in a closed-loop
       scratch run at tt, 2 MHz. The dc bench counts the decisions that the
       held y2 does not explain (``replay_decisions_missed``).
     - comparator bench inside the model bench (CI), ``tests/test_model.py``,
       replay figure of the dc bench
   * - 32
     - The result tables said "met on the schematic" for figures from the
       extracted core or the model, and no row named its source.
     - specification requires a source per figure
     - ``scripts/record_results.py`` adds a source column to every recorded
       table, read from the netlist that each row's bench simulated (the
       extracted layout where lvfia1 is drawn) or the model. Lines that no
       longer held were removed.
     - recorded tables in the datasheet
