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
     - amplify u - D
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
     - reset, gates precharged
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
until lvfia2 has been auto-zeroed once. The dc bench discards the first 20 of
its 160 samples after en.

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
its extracted layout.

.. include:: results/table_modulator.rst

The drawn core alone, judged in ``signoff/lvfia.toml``:

.. include:: results/table_lvfia.rst

The crossings of the operating ranges, judged in ``signoff/crossed.toml``:

.. include:: results/table_crossed.rst

The model's SNDR row is not met at 250 kHz. It stands in the pending list with
the attempts made on it (see Model below).

Model
-----

The real-number model (``model/modulator_model.sv``, run in Icarus) updates
once per sample:

::

   y1(n) = p1 y1(n-1) + g1(s1) a1 s1 + o1 + n1(n),   s1 = u(n) - r(u, D) ((1 - m) D(n) + m D(n-1))
   y2(n) = p2 y2(n-1) + g2(s2) a2 s2 + o2 + n2(n),   s2 = y1(n) - b r(u, D) D(n)
   D(n+1) = sign(y2(n) + oc + nc(n))
   p = 1 - a / A(y(n-1)),  A(y) = A_small + (A_large - A_small) (y / y_large)^2
   g(s) = t0 + t1 s + t2 s^2,  r(u, D) = 1 + r0 + ru u + rd D

Its parameters come from benches run at the same corner and rate, on the
extracted lvfia1.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Term
     - Source
   * - A_small, A_large
     - gain bench, gain at a small output and around a held ±0.2 V
   * - t0, t1, t2, m
     - transfer bench, 23 consecutive samples of integrator1 with steps of
       0 to ±1.9 Vref, charge into Ci1 fitted with the constant charge, the
       leak, the late share and a DAC term apart
   * - o1
     - offset bench with nominal devices
   * - r0, ru, rd
     - reference bench, both integrators on refp and refn through 100 Ω and
       10 pF, plus the DAC term of the transfer fit
   * - n1, n2
     - estimate: kT/C of both phases on Cs, the noise across Ci1 from
       ``.noise`` of lvfia1 at its end-of-auto-zero bias, and kT/C on the
       auto-zero capacitors
   * - oc, nc
     - comparator bisection with nominal devices, and an estimate of its
       kT/C noise
   * - A2, g2, o2
     - not measured. lvfia1's gain is used for lvfia2, g2 = 1 and o2 = 0.

SNDR is computed by ``texel_gauge/sndr.py`` over 65,536 samples after 1,024
discarded, with a Blackman-Harris window, a -3 dBFS tone at bin 25 (near
f_B/10), OSR 128, and bins 0 to 3 left out. The mean of the record is reported
apart. The noise terms are estimates, because ngspice has no periodic noise
analysis and its devices are silent in transient.

.. list-table:: Model at each corner, from the CI run recorded in doc/results/model.csv
   :header-rows: 1

   * - Corner, rate
     - Gain (dB)
     - t2
     - g(1.6) - g(0.4)
     - n1 (Vref, estimate)
     - HD3 (dBc)
     - SNDR (dB)
   * - tt, 2 MHz
     - 49.9
     - -2.8e-5
     - 7.1e-5
     - 4.3e-5
     - -97.2
     - 82.9
   * - tt, 250 kHz
     - 44.9
     - -2.5e-4
     - 6.2e-4
     - 4.2e-5
     - -83.1
     - 80.8
   * - ss_cold, 2 MHz
     - 51.3
     - -3.0e-5
     - 7.6e-5
     - 3.7e-5
     - -96.8
     - 84.4
   * - ss_cold, 250 kHz
     - 45.0
     - -4.5e-4
     - 1.1e-3
     - 3.6e-5
     - -78.6
     - 77.6
   * - ff_hot, 2 MHz
     - 48.7
     - -1.1e-4
     - 2.8e-4
     - 4.3e-5
     - -89.1
     - 83.2
   * - ff_hot, 250 kHz
     - 42.5
     - -2.0e-3
     - 5.1e-3
     - 4.6e-5
     - -65.9
     - 65.8

After that run the noise bench got the same source resistances on its supply
and references as the transient benches. The noise estimate moved by less than
1e-5 of itself, and the SNDR at tt and 2 MHz moved from 82.9 to 82.45 dB
(``signoff sim`` of the model bench at every corner, 2026-12-20), because the
seeded noise draw is a different one. The other five figures did not change.

At 2 MHz the model meets the 80 dB row at every corner. At 250 kHz the
transfer of the first integrator falls with the step. At tt and ss_cold the
reservoir droops under the DAC charge, and at ff_hot the off switches on the
floating gates leak. The third harmonic then sets the SNDR. The ideal loop
reads 86.15 dB at the same tone (``tests/test_model.py``), so the 86 dB stretch row needs a change of
loop as well.

.. figure:: model_spectrum.png

   Output spectrum of the model at the worst corner (ff_hot, 250 kHz), made
   by ``make plot-datasheet`` from the recorded parameters.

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
