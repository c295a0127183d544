texel-gauge modulator
=====================

texel-gauge is the housekeeping ADC of a power-management chip on IHP SG13G2.
It is a second-order, single-bit, discrete-time delta-sigma modulator that
digitises battery voltage and charger current for a fuel gauge. Both
integrators are cascoded low-voltage floating inverter amplifiers (LVFIA). Each
LVFIA runs from one floating reservoir capacitor during amplification and takes
its bias from the diode-connected discharge of its auto-zero capacitors in one
master-clock slot per sample, so its bias current and power follow the sample
rate. The IP is the cell ``modulator`` (``circuits/modulator.sp``), which holds
the modulator core and the phase generator as kit standard cells. Decimation is
outside the IP.

::

   inp,inn --[tr1, Cs1]--X1--[lvfia1, Ci1]--y1--[tr2, Cs2, Cd2]--X2--[lvfia2, Ci2]--y2--[StrongARM, latch]--+-- bit
              refp,refn by D                      refp,refn by D                                           |
              +---------------------------------- D --------------------------------------------------------+
   clk, en, fs_sel --[phase_gen]-- phases --[switch_driver, D gating]-- every switch
   refp, refn --[vcm_gen]-- vcm

In units of the differential reference the loop is

::

   y1(n) = y1(n-1) + a1 (u(n) - D(n))
   y2(n) = y2(n-1) + a2 (y1(n) - b D(n))
   D(n+1) = sign(y2(n))

with a1 = b = 0.2 (Cs1 = 2 pF, Ci1 = 10 pF per side) and a2 = 0.25 (Cs2 =
0.5 pF, Ci2 = 2 pF, Cd2 = 0.1 pF per side). The mean of D over many samples
is the input in units of full scale.

The first integrator also holds a feedforward capacitor Cff of 1.6 pF per side,
from the input plate of the other side's Cs1 to the output. It is on the output
in slot 1 only, while the DAC step arrives, so the reference delivers much of
the output step and the virtual ground X1 dips less. It waits at vcm from
slot 8 to the start of slot 0 and leaves the loop equation unchanged.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - analog and logic supply
   * - clk
     - input
     - master clock, 16 times the sample rate
   * - en
     - input
     - enable, active high, released between rising clk edges. Low resets
       the phase generator, holds both Ci at their common-mode charge and
       clears the latch.
   * - fs_sel
     - input
     - static rate select, 1 for 2 MHz and 0 for 250 kHz. No phase depends
       on it, because every phase is counted in clk periods.
   * - inp, inn
     - input
     - differential input
   * - refp, refn
     - input
     - differential reference
   * - bit
     - output
     - modulator output D, valid from slot 1 to slot 13 of each sample

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - supply vdd
     - 1.08 to 1.32 V, 1.2 V nominal
   * - temperature
     - -40 to 85 °C
   * - sample rate
     - 2 MHz or 250 kHz, clk at 32 MHz or 4 MHz
   * - refp, refn
     - 0.8 V and 0.2 V, each driven through at most 100 Ω
   * - full scale
     - ±0.6 V differential (the reference difference)
   * - input common mode
     - 0.5 V (0.4 to 0.6 V)

The DAC and the auto-zero precharge draw a signal-dependent charge from refp
and refn. The core holds 10 pF of decoupling on each reference, and the model
carries the drop across the 100 Ω source resistance.

Timing
------

One sample is 16 slots of one clk period. Phases change on the rising clk edge,
and the mid-slot edges of bottom-plate sampling and reservoir release come from
the falling edge.

.. list-table::
   :header-rows: 1
   :widths: 10 35 35 20

   * - Slots
     - First integrator
     - Second integrator
     - Comparator
   * - 0
     - Cs1 opens, X1 side at the slot start, input side and reservoir at
       mid-slot
     - reset, gates precharged
     - deciding
   * - 1
     - amplify u - D, Cff on the output
     - auto-zero
     - D in use
   * - 2 to 6
     - amplify
     - Cs2 tracks y1
     -
   * - 7
     - hold
     - Cs2 opens, X2 side at the slot start, y1 side and reservoir at
       mid-slot
     -
   * - 8
     - reset, gates precharged, Cff to vcm
     - amplify y1 - bD
     -
   * - 9
     - auto-zero
     - amplify
     -
   * - 10 to 13
     - Cs1 tracks input
     - amplify
     -
   * - 14
     - Cs1 tracks input
     - hold
     - strobe
   * - 15
     - Cs1 tracks input
     - hold
     - deciding

After en rises the phase generator starts in slot 7, so lvfia1 is reset and
auto-zeroed in slots 8 and 9 before its first amplification. A third
falling-edge register on clk, set when the count reads slot 0, holds amp2 off
until lvfia2 has been auto-zeroed once. The dc rows take the 256 samples after
en and discard the first 32.

Performance
-----------

The rows of the modulator are the locked limits of the specification. The
coupling row of the drawn core and the rows at the crossings are the project's
own. Corners are tt (1.2 V,
27 °C), ss_cold (ss, 1.08 V, -40 °C, worst-case passives) and ff_hot (ff,
1.32 V, 85 °C, best-case passives). Every bench that holds lvfia1 simulates
its drawn layout, extracted with capacitance only. The other blocks are
schematics with estimated wire loads, and the phase generator is the routed
netlist of kit cells at transistor level, or its gate netlist co-simulated in
Icarus in the dc and start-up benches. The model takes its parameters from
benches of the extracted lvfia1 in the same run.

Each table was judged by ``signoff run`` in the run named in its first line.
The status column is signoff's own wording, in which a bench that
also holds schematic blocks reads as met on the schematic even where lvfia1 is
its extracted layout. The source column is the project's own, read by
``scripts/record_results.py`` from the netlist that each row's bench simulated:
the extracted layout where that netlist holds the drawn lvfia1, the schematic
where it does not, the model for the model's rows, and the gate or routed
netlist of the phase generator for its rows.

.. include:: results/table_modulator.rst

The drawn core alone, judged in ``signoff/lvfia.toml``:

.. include:: results/table_lvfia.rst

The crossings of the operating ranges, judged in ``signoff/crossed.toml``:

.. include:: results/table_crossed.rst

The model's SNDR row is met at every corner and both rates (see Model below).

Model
-----

The real-number model (``model/modulator_model.sv``, run in Icarus) updates
once per sample:

::

   y1(n) = p1 y1(n-1) + g1(s1, y1(n-1)) a1 s1 + o1 + n1(n),   s1 = u(n) - r ((1 - m) D(n) + m D(n-1))
   y2(n) = p2 y2(n-1) + g2(s2) a2 s2 + t0 w a2 s2(n-1) + o2 + n2(n),
           s2 = y1(n) - b r ((1 - m2) D(n) + m2 D(n-1)) - b e2 D(n)
   D(n+1) = sign(y2(n) + oc + h D(n) / 2 + nc(n))
   p1 = 1 - a1 / A1(y1(n-1)) + q1,  p2 = 1 - a2 / A2(y2(n-1)) + q2,  A(y) = A_small + (A_large - A_small) (y / y_large)^2
   g1(s, y) = t0 + t1 s + t2 s^2 + x y,  g2(s) = t0 + t1 s + t2 s^2,  r = 1 + r0 + ru u(n) + rd D(n) + ry y1(n-1)

Its parameters come from benches run at the same corner and rate, on the
extracted lvfia1. Every block bench but lvfia1's gain and offset benches
drives its switches from clean phase lines through the sections of the switch
driver whose lines reach them. Those two, which are also the decks of the
locked rows, still take ideal phase pulses (see the open items in the README).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Term
     - Source
   * - a1, a2, b
     - the capacitors of integrator1 and integrator2 and the auto-zero
       capacitors of the run's netlist, at the corner's MIM density
   * - A_small, A_large
     - gain bench of each amplifier, gain at a small output and around a
       held output, lvfia1 with the feedforward path of integrator1 on the
       output in slot 1
   * - t0, t1, t2, x, q1, m
     - transfer bench, 22 consecutive samples of integrator1 that step from
       rest and from held outputs up to ±0.31 V differential with steps up to
       1.71 Vref, read at the held y1 that Cs2 keeps, with Cs2 and its
       switches on y1. The charge is fitted to a cubic in the step with a
       state term, a cross term x of step and state, the constant charge, the
       late share m and a DAC term apart. q1 adds to p1 the part of the fitted
       state term that the finite-gain leak a1 / A_small of the gain bench
       does not explain.
   * - g2, q2, m2, e2, w
     - transfer bench of integrator2, 17 samples with y1 from a clean source
       and the comparator on y2, read where the comparator decides. The fit
       also takes the late share m2, the DAC charge e2 as a change of b and
       the share w of the previous sample's step.
   * - o1, o2
     - offset bench of each integrator with nominal devices, the mean of two
       runs whose D starts at either sign
   * - r0, ru, rd, ry
     - reference bench, both integrators on refp and refn through 100 Ω and
       10 pF over seven samples whose held y1 swings to both signs, plus the
       DAC term of the transfer fit
   * - n1, n2
     - estimate: kT/C of both phases on Cs, the noise across Ci1 from
       ``.noise`` of lvfia1 at its end-of-auto-zero bias, and kT/C on the
       auto-zero capacitors
   * - oc, h, nc
     - comparator bench with nominal devices, the flip point after a
       decision of +1 and after one of -1 (h is the second less the first),
       and an estimate of its kT/C noise

SNDR is computed by ``texel_gauge/sndr.py`` over 65,536 samples after 1,024
discarded, with a Blackman-Harris window, a -3 dBFS tone at bin 25 (near
f_B/10), OSR 128, and bins 0 to 3 left out. The mean of the record is reported
apart. The noise terms are estimates, because ngspice has no periodic noise
analysis and its devices are silent in transient. The model bench runs the
record with the noise seeds 1 to 8 and reports the lowest SNDR as the row's
figure, with the mean beside it.

.. list-table:: Model at each corner, from the CI run recorded in doc/results/model.csv
   :header-rows: 1

   * - Corner, rate
     - Gain of lvfia1, lvfia2 (dB)
     - g1(1.6) - g1(0.4)
     - g2(0.7) - g2(0.1)
     - Readout gain of y1
     - h (mV)
     - HD3 (dBc)
     - SNDR, lowest of 8 (dB)
     - SNDR, mean of 8 (dB)
   * - tt, 2 MHz
     - 50.4, 52.7
     - 8.3e-05
     - -9.8e-05
     - 0.9939
     - -0.047
     - -102.7
     - 82.52
     - 83.89
   * - tt, 250 kHz
     - 48.0, 48.6
     - 8.2e-05
     - -3.5e-04
     - 0.9944
     - -0.055
     - -101.5
     - 83.19
     - 84.00
   * - ss_cold, 2 MHz
     - 52.3, 55.6
     - 1.9e-04
     - 9.5e-05
     - 0.9962
     - -0.008
     - -96.0
     - 82.99
     - 84.39
   * - ss_cold, 250 kHz
     - 48.9, 47.6
     - 1.4e-05
     - -3.9e-04
     - 0.9963
     - -0.008
     - -101.5
     - 84.03
     - 84.73
   * - ff_hot, 2 MHz
     - 49.1, 50.7
     - 7.7e-05
     - -5.8e-06
     - 0.9923
     - -0.117
     - -102.7
     - 82.69
     - 83.30
   * - ff_hot, 250 kHz
     - 45.8, 45.2
     - 9.1e-05
     - -9.2e-04
     - 0.9921
     - -0.109
     - -100.0
     - 82.06
     - 83.46

The run is the CI run of 2026-12-21 at 4081146. g1(1.6) - g1(0.4) and
g2(0.7) - g2(0.1) keep their sign, because a third harmonic follows the sign
of the curvature. The third harmonic lies below -95 dBc at every corner, so
the noise estimate sets the SNDR. The row is met with 2.1 dB to spare at
ff_hot, 250 kHz, whose lowest record (seed 6) lies 1.4 dB under the mean of
its eight. The lowest of eight lies under the 83 dB that the noise budget of
the modulator architecture aims at in four of the six cases. The ideal loop reads
86.15 dB at the same tone (``tests/test_model.py``), so the 86 dB stretch row
needs a change of loop as well.

.. figure:: model_spectrum.png

   Output spectrum of the model at the worst corner (ff_hot, 250 kHz, seed 6),
   made by ``make plot-datasheet`` from the recorded parameters.

.. figure:: model_sndr_sweep.png

   Model SNDR against input level and against tone frequency at the worst
   corner (``make datasheet-sweep``, results in
   ``doc/results/sndr_sweep.csv``, failures included).

Amplifier and start-up
----------------------

.. figure:: lvfia1_corners.png

   Gain of the extracted lvfia1 at both rates and its energy ratio (250 kHz
   over 2 MHz) at each corner, from the CI run recorded in
   ``doc/results/rows.csv``.

.. figure:: startup_biases.png

   Stored gate biases of both LVFIAs against the auto-zero count at ss_cold
   and ff_hot, both rates, from four runs of the start-up bench on the
   schematic of lvfia1 (``make plot-startup``).

Phase generator
---------------

``rtl/phase_gen.sv`` counts slots in a 4-bit Gray counter and decodes every
phase from it and three falling-edge registers, so no output can glitch when
one counter bit changes. Yosys maps it onto 48 cells of sg13g2_stdcell (``make synth``, 2026-12-20). The
stock OpenROAD flow places and routes that gate netlist at 32 MHz on a 96 µm
square die, and ``flow/run.sh`` reports the route and the slack at the slow
(1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners, each loaded alone,
with a 5 % derate. Both corners use the platform's single parasitic rule set.
The hold check from en to the three falling-edge registers is cut, because each
register holds its reset value across the release of en.

Drawn core
----------

.. figure:: lvfia1_layout.png

   The drawn lvfia1, about 380 µm by 215 µm, most of it the reservoir
   (``make plot-layout``).
