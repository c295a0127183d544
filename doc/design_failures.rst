Design failures
===============

Each entry gives what failed, its cause and the fix.

Whole-circuit run too slow
--------------------------

The first whole-modulator run (tt, 2 MHz, reltol 1e-4, maximum step of
1/40 clk) took 44 s of CPU per sample, so 256 samples would have taken three
hours. The device evaluation took 4 ms per Newton iteration for about 310
transistors, and the step control kept 90 points per clk period, half of them
within 2 ns after the rising clk edge. Three changes brought a 256-sample run at
tt near 21 minutes. The switch drivers were reduced to two inverters per phase
line (146 to 90 transistors). ngspice lowers trtol from 7 to 1 in any circuit
that holds an XSPICE device, which the benches undo with ``set xtrtol=7``. The
dc bench runs at reltol 1e-3 with a maximum step of 1/5 clk. Against a run at
reltol 1e-4 and trtol 1 (tt, 2 MHz, dcin +0.3, 17 samples) the bitstream was
identical and the held integrator outputs agreed within 3 %.

Runs stopped with timestep too small
------------------------------------

At reltol 1e-3 with trtol forced to 1, four of six 256-sample dc bench runs at tt stopped
with "timestep too small, trouble with node vdd" between 3 us and 200 us. With
trtol back at 7 the failing case (250 kHz, dcin +0.6) ran through.

ngspice crash on quit
---------------------

A co-simulated run that ends its control block with ``quit`` can end in a
segmentation fault, which also loses the buffered output of the last commands.
The decks end their control blocks without ``quit``, and the dc bench checks
that the waveform covers every sample before it computes a figure.

Co-simulation time reversal
---------------------------

d_cosim reports "time reversal" and "XSPICE time is behind vtime" when ngspice
rejects a time step after the logic has been advanced to a clock edge. The
phase edges in the first whole-circuit waveform (tt, 2 MHz, four samples)
cross mid-rail 0.13 ns after their clk edge on every sample, which is the
logic's 10 ps delay plus half of the bridge's 200 ps edge, so the messages were
first left as they are. The same rollback later proved to end runs with
"timestep too small" (see the start-up entry below), and every co-simulated
bench now holds an analog breakpoint on each clk edge.

Operating point failed at ss_cold
---------------------------------

The whole-circuit run at ss_cold with dcin +0.6 stopped at its first step with
"Transient op failed" and NaN on every node. Before the first clock edge every
phase line is low, so the auto-zero gates, the reservoir plates and the
integrating capacitors float, and gmin and source stepping both failed. Every
bench now runs with ``rshunt=1e12``, a 1 Tohm resistor from each node to
ground, which fixed the case. It leaks 1 pA at 1 V, which moves a 2 pF
auto-zero capacitor by 2 uV over the longest hold at 250 kHz.

First integrator offset over the limit
--------------------------------------

The offset row (offset bench, tt, 30 mismatch seeds, 2026-12-19) read -1.080 mV at 3 sigma about the
mean with 1 um NMOS-gate auto-zero switches in lvfia1. Mismatch switched on one
device group at a time showed these switches as the largest contributor (about
0.25 mV sigma at 2 MHz, the input pair and the cascodes about 0.1 mV each). The
gate starts the auto-zero slot at refp, so the first part of the discharge is
limited by the switch resistance and the 2 pF capacitor, and a resistance
mismatch shifts the whole discharge in time, which a 31 ns slot does not
forget. The switches were widened to 2 um, which gave -0.804 mV over the same
30 seeds. At 4 um the offset fell to -0.794 mV, but the switch leaked enough into
the floating gate during the 250 kHz hold to drop the ff_hot gain to 36.5 dB.

Runs at ss_cold stopped on node vdd
-----------------------------------

With trtol restored, two of three 256-sample dc bench runs at ss_cold, 2 MHz still
stopped with "timestep too small, trouble with node vdd", after 92 and 73
samples. The bench fed vdd through 1 ohm with no capacitance, so every
switching edge moved the supply node alone. The dc, start-up and power benches
now model the chip's supply network with 1 nF on vdd, and modulator_core holds
10 pF of cap_cmim on each reference, which Modulator architecture (Signal levels)
asks for. With both, the
failing case (ss_cold, 2 MHz, dcin +0.6) ran 120 samples through.

Phase generator missing in a clone with capitals in its path
------------------------------------------------------------

In a clone under a folder whose name held capitals, every whole-circuit run saw
no phase edge, and Icarus reported that it could not open the compiled phase
generator. ngspice lowercases the strings of a model line, including the path
that d_cosim hands to Icarus. The benches now give that path relative to the
run folder, which inside the project is made of ".." alone, and a bench run
outside the project with capitals on the way fails at once.

Start-up run stopped at ss_cold, 250 kHz
----------------------------------------

The start-up bench at ss_cold and 250 kHz, at the sign-off's reltol of 1e-4,
stopped after 22.6 us with "timestep too small, trouble with node vdd", and was
first moved to reltol 1e-3. At that tolerance the stored bias of lvfia1 moved
by more than the 1 mV settling tolerance over the first cycles, so the
start-up row read 6 and 7 cycles at 2 MHz in the CI run of 2026-12-19. Every
stop seen (seven, in sixteen variants of the deck) fell on the clk edge that
starts slot 9, where rst1 falls and az1 rises. vdd is only the first free node
of the matrix and moved by less than 0.2 mV there. The phase generator runs in
Icarus, which cannot go back in time, and the clk edge of the d_osc source is
an event, not an analog breakpoint. After a quiet slot 8 the step that ended on
the edge was run in the logic and then rejected by ngspice, which logged a
time reversal. The retried step ended 10 ps past the edge, and Newton failed
from there at every step size. At that edge the rail switches of the
cascode-bias diodes close onto their 1 fF source nodes, the fastest nodes of
the circuit. A pulse source on a resistor of its own now holds an analog
breakpoint on every clk edge of the start-up bench. With it the bench runs at
reltol 1e-4 at every corner and rate and logs no time reversal. A series
resistance in the supply decoupling, a break-before-make between rst1 and az1
and a slower clock inverter were tried first and did not remove the stop.

The dc bench met the same stop in a clean-clone CI run on 2026-12-20, at tt,
250 kHz, dcin -0.6, after 896 us, once chgtol had been relaxed and lvfia1
resized. Its log held a time reversal at every clk edge before the stop. The
dc bench now carries the same breakpoint source, which doubled its time points per
clk period (22.5 to 56 at 2 MHz in the next CI run) and raised a 256-sample run from
about 16 to 26 minutes of CPU.

The 279 mV first output common mode that a larger gmin gave in the same case
came from an operating point that failed, not from leakage. The bench now
holds en low for at least 16 us, five time constants of the vcm divider, so no
figure depends on the operating point.

Whole-circuit run cost after the first cut
------------------------------------------

A 256-sample dc run took 1143 to 1223 s of CPU in the CI run of 2026-12-19, at
28.6 time points per clk period. A scratch copy of the dc deck that saved
every node (tt, 2 MHz, dcin +0.3) showed 30 to 66 points in each slot with a
phase edge and 4.5 to 5.4 in the others, which is the step limit of a fifth of
a clk period. Each edge costs about 5 points as the step restarts, 15 while the
phase line and its two inverters switch, and 10 to 20 while the analog nodes
settle. The step there is set by the error bound on the charges of the small
devices (driver gates, the diode source nodes of both amplifiers, the drains
of the inverters while their cascodes are off), whose floor is chgtol. The dc
bench now runs at chgtol 3e-14, which gave 23.2 points per clk and 942 s at tt,
2 MHz, dcin +0.6, against 28.9 and 1246 s at the default, with the same error
(0.0917 % FS). A switch driver with one stage fewer on the amp lines saved 1 %
of the points and moved the first held y1 by 12 mV, because amp then switched
before amp_b and the cascode-bias kick changed, so it was not kept. chgtol
6e-14 and 1e-13 saved more but flipped decisions within the first 45 samples.
At dcin +-0.6 the bitstream of any reltol 1e-3 run leaves that of a reltol 1e-4
run after about ten samples, because some decisions are taken with y2 within
0.5 mV of zero, so a longer run of equal bits and a different held peak follow
from the solver's rounding alone.

Loop coefficients read off released outputs
-------------------------------------------

Fitted against their own bitstreams, the held outputs of the first cut's dc
bench gave a first integrator 10 % above a1 with 8 % of each DAC step arriving
a sample late, and a second integrator at 0.28 to 0.34 of y1 with 4 mV rms left
unexplained. The bench read y1 in the middle of slot 7 and y2 in the middle of
slot 14. By then each amplifier has released its output, which floats and
takes the channel charge of the integrating-capacitor and cascode switches, so
the reading no longer equals the integrator's state. Cs2 keeps the y1 of the
instant its X2 side opens, at the start of slot 7, and the comparator decides on
the y2 of the strobe. In a 48-sample scratch run (tt, 2 MHz, dcin +0.6,
whole circuit, 2026-12-20) the same fit on y1 read 0.02 slot before the start of
slot 7 and y2 read 0.02 slot before the strobe gave a1 = 0.2007, m = 0.007,
a2 = 0.254 and b = 0.194, with 0.10 and 0.29 mV rms left over, the same as a fit
on the charge of Ci1 and Ci2 itself. The mid-slot readings of that run gave
a1 = 0.218, m = 0.078, a2 = 0.319 and b = 0.107 with 4.5 mV rms left over. At
ff_hot, 2 MHz, dcin -0.6 (64 samples) the held y1 peak is 190 mV at the start of
slot 7 and 208 mV in its middle. The circuit was left as it is. The dc bench now
reads both held outputs before the next stage samples them, prints the
mid-slot readings apart as the released peaks, and prints the fitted
coefficients and the held means.

Gain margin of lvfia1 at the hot corners
----------------------------------------

The first cut met the gain row by 0.97 dB at ff_hot, 250 kHz (40.97 dB). There
the floating nmos gate ended its auto-zero only 30 to 50 mV above vss, and the
nmos diode switch, off with its gate at 0 V, leaked about 0.66 nA into it. That
current follows the gate voltage, so over the 1.5 us of amplification it took
about three quarters of the nmos half's signal, and the gain lost to it also
left a settling residue at the end of slot 6. At ss_cold the figure was set by
settling residue and by the low output resistance of the nmos half at 0.5 um.
The input nmos went from 16u/0.5u to 8u/2u, which ends the auto-zero 90 mV above
vss at ff_hot and raises the nmos half's output resistance, and the input pmos
from 40u to 20u, which ends 170 mV below vdd instead of 145 mV. The gain bench
(``signoff sim``, 2026-12-20) then read at least 43.19 dB on both gain figures
at the three locked corners and the eight crossings, both rates. These
attempts did not reach 43 dB at ff_hot, 250 kHz, or broke another figure:

- A longer nmos cascode and diode (0.5 um) with a smaller kick capacitor read
  39.56 dB. The output common mode fell 13 mV, and the nmos gate followed it
  toward vss, where the switch leaks more.
- Longer cascodes alone read 39.11 dB, with the nmos gate 13 mV above vss.
- A series pair of nmos diode switches with the middle node tied to rbot read
  41.14 dB. The off switch still had 30 to 90 mV across it.
- Smaller kick capacitors on the nmos cascode bias, or a 0.6 um bias diode,
  gave nothing.
- 4u/0.5u nmos with 20u pmos read 43.23 and 42.35 dB, and 0.42 mV of offset
  sigma over 11 seeds. 4u/1u read 44.22 and 43.36 dB. 8u/2u was kept for its
  larger gate area.

A held output of 0.2 V taken with a 1 pC input step in the same sample read
20.5 dB on the first cut. That step kicks x by -0.27 V and both floating gates
beyond their rails, where the off auto-zero switches conduct. The gain bench
now resets Ci1 to the held output before the amplification, as earlier
samples would leave it, and takes the usual pair of steps around it.

With 2 um nmos the input pair ends its auto-zero at 2 MHz in moderate
inversion (gm/ID about 16 at tt, from the sizing tables, not from a
simulation). The energy ratio was unchanged by it (0.97 to 1.00).

Offset of the first integrator away from tt
-------------------------------------------

The offset row is judged at tt, where 30 seeds gave -0.805 mV (3 sigma about the
mean) on the first cut and -0.753 mV (mean -0.247 mV, sigma 0.168 mV) with the
8u/2u input nmos (``signoff sim ... offset --samples 30``, 2026-12-20). The same
30 seeds read -0.882 mV (mean -0.165, sigma 0.239) at ss_cold and -1.345 mV
(mean -0.070, sigma 0.425) at ff_hot, against +2.07 mV (mean 0.273, sigma 0.599)
for the first cut at ff_hot. The ff_hot spread comes mostly from the 2 MHz run,
where the 250 kHz part alone has a sigma of 0.231 mV. The nmos-gate diode
switches set the first cut's offset (see above), and the narrower input pair
moved that spread in the same direction as the gain. The 20 % margin on the
offset at ss_cold and ff_hot is not met yet and stands in signoff/pending.

Charge transfer at 0.6 V input common mode, ff_hot, 250 kHz
------------------------------------------------------------

The gain bench's two integrator1 instances, run with the input common mode at
0.4 V and 0.6 V at ss_cold and ff_hot (``signoff sim ... gain --at vin=...``,
2026-12-20, final lvfia1), moved the charge of the smallest and the largest
DAC step into Ci1 by 0.992 and 0.974 of its ideal value at ff_hot, 250 kHz
and 0.6 V, against 0.998 and 0.996 at 0.4 V and 0.9995 or better at 2 MHz. The
gain figures were unchanged. With an input common mode above the DAC's 0.5 V,
the common-mode step of Cs1 at the start of amplification lowers X1, and with
it both floating gates and the floating reservoir, by about 70 mV. On the first
cut the large step took the p-side nmos gate to -74 mV and the reservoir bottom
to -43 mV (scratch run of the gain deck, ff_hot, 250 kHz, 0.6 V), where the
off nmos diode and reservoir switches, with their gates at 0 V, conduct and
carry charge off the gate for the whole 1.5 us of amplification. The 8u/2u
input nmos ends its auto-zero 40 mV higher, which moved the large-step
transfer from 0.968 to 0.974 but did not remove the effect. No mend was made in
this cut. The case stands in signoff/pending with its figures, because a
step-dependent transfer of this size would dominate the model's SNDR at the
hot corner and 250 kHz.

Extracted offset of the first drawn core
----------------------------------------

The first drawn lvfia1 passed DRC and LVS, and its partners differed by at
most 0.04 fF of wiring capacitance to the switched lines, yet the extracted
offset row read +1.316 mV (30 seeds, 3 sigma about the mean, tt) against
-0.753 mV on the schematic. The mean had moved by about +1.07 mV with the sigma
unchanged. The measurement listed only the phase lines. The cascode gate lines
(pcasc, ncasc), the stored biases (pbias, nbias) and vcm ran on one side of the
core, so the metal4 risers of one side crossed them and the other's did not.
The floating nmos gates then differed by 0.58 fF to ncasc and the pmos gates by
0.15 to 0.18 fF to pcasc, pbias and nbias, and both lines move at the amp edge.
The bias devices also sat inside the risers, so their drops crossed the gate
tracks of one side only. The input pairs' drain tracks lay beside rtop, rbot or
the outputs, depending on the side. Three changes mended it. The bias devices
moved beyond the risers. Every shared track now spans both sides alike, and
the drain tracks of the input pairs lie between static tracks. The row then
read 0.672 mV with its mean near zero (signoff run of signoff/lvfia.toml,
2026-12-20).

Extracted gain of the first drawn core
--------------------------------------

With every shared track spanning both sides, the cascode gate and bias lines
carried 70 to 80 fF of wiring against 250 fF bias capacitors, three times the
10 fF the schematic assumed. The charge shared at each amp edge moved the
cascode bias, and the extracted gain fell to 41.66 dB at ff_hot, 250 kHz
(43.99 dB on the schematic). The lines that only the bias devices use (pbias,
nbias and the outer parts of pcasc and ncasc) now stay beyond the risers, and
only the cascode gate lines of the middle channel span the core. Wiring fell to
21 fF on the biases and 33 to 35 fF on the cascode lines, and the gain read
42.50 dB with the offset row at 0.611 mV and the partners within 0.002 fF
(signoff run of signoff/lvfia.toml, 2026-12-20).

Dc run on the drawn core stopped after a strobe
-----------------------------------------------

With the extracted lvfia1 in place of its schematic, the dc bench at tt, 2 MHz,
dcin +0.6 stopped with "timestep too small, trouble with node vdd" at
19.985 us, 0.6 ns after the strobe's clk edge, while the comparator
regenerated and bit rose 7 mV above vdd (signoff sim, 2026-12-20). The drawn
core itself was not at fault; the changed step history met a point where
Newton failed at every step size. Scratch copies of the same deck to 42
samples ran through with chgtol back at its default (6.7 % more time points to
that instant) or with the step limited to a tenth of a clk period (5.8 % more),
and stopped again unchanged. The dc bench now limits the step to a tenth of a
clk period.

Stock power grid too wide for the phase generator core
------------------------------------------------------

The first floorplan of the phase generator had a 45 um square core (40 %
utilization), and the stock ihp-sg13g2 grid stopped with PDN-0185, because its
pair of TopMetal1 straps at a 13.6 um offset needs about 54 um of core width.
The core was widened to 61 um, which keeps the stock grid and leaves the cells
at 26 % utilization.

Flow slacks read as zero
------------------------

The first timing report of the routed phase generator printed every setup and
hold slack as 0.000 ns and would have passed all four rows. OpenSTA's
``worst_slack_cmd`` returns seconds, which three decimals round to zero. The
report now converts with ``sta::format_time``, and the flow script fails on
any slack outside ±1000 ns, which is what an untimed path set returns.

Routed netlist not convertible to SPICE
---------------------------------------

The routed netlist of the phase generator lists its ports in alphabetical
order and holds the clock tree's dummy load, an inverter with its output open,
and ``gates_to_spice.py`` stopped on that open pin. The script now takes the
port order from the synthesised netlist and gives an open output a net of its
own, while an open input still stops it.

Step-dependent transfer read from a fit on the step alone
---------------------------------------------------------

The first transfer bench stepped the first integrator through s = u - d of
+-0.1, +-0.4 and +-1.6 and fitted its charge as a cubic in s with a leak and a
late term. At tt, 2 MHz, on the schematic, it gave g(1.6) - g(0.4) = -1.7e-3,
four times the 4e-4 that the SNDR budget allows, with 3.1e-4 of the step left
unexplained, and the same at a reltol ten times tighter. Within the input range
d always has the opposite sign of s, so a charge that follows d alone looks
like an odd term of g(s) when only three step sizes are fitted. The bench now
adds steps at s = 0 (u = d = +-1), +-1.0 and +-1.9, and the fit a term in d.
With it the residue fell to 2.2e-5, the cubic term to -2e-5 and the spread of
g(s) to 5.2e-5, and the d term read 8.7e-4 of a full dac step more than Cs1
times the reference at the end of slot 6 (transfer bench, tt, 2 MHz, schematic
lvfia1), and 7.3e-4 with a spread of 7.1e-5 on the extracted lvfia1
(``signoff sim``, tt, 2 MHz). The charge is most likely the channel charge of the dac switches,
which open with the amp line at the end of slot 6 with refp on one side and
refn on the other, but the bench did not isolate it. The model carries it as
part of r0, because it scales the dac step alone.

Control-block errors leave ngspice's exit status at zero
--------------------------------------------------------

A first version of the transfer bench saved only the measured nodes, so the
parameter nodes read in its control block were missing after the operating
point. Every following command failed and ngspice still exited with status 0.
The model parameter command now fails on any error line in the logs of its own
benches and checks that each figure it reads is printed and finite.

Step-dependent transfer at 250 kHz from reservoir droop
-------------------------------------------------------

At 250 kHz the transfer bench reads a transfer that falls with the step,
g(s) = 0.99938 - 1.3e-5 s - 2.5e-4 s^2 on the extracted lvfia1 (``signoff sim``,
tt, 250 kHz), so g(1.6) - g(0.4) = -6.2e-4 against the 4e-4 of the SNDR budget.
The schematic reads -5.5e-4 in the same bench, and at 2 MHz the spread stays
below 7.1e-5. A scratch copy of the schematic with the reservoir at 160 pF in
place of 40 pF brought the quadratic term from -2.2e-4 to +1.7e-5 and the spread
to 4.2e-5 (transfer bench, tt, 250 kHz), so the cause is the droop of the
reservoir under the dac charge, which lowers the end-of-amplification gain
more at the lower bias of 250 kHz. lvfia1 was left as it is. The model carries
the term in g(s), and a fix belongs to lvfia1 (a larger reservoir, or a gain
at 250 kHz that depends less on the reservoir level).

Step-dependent transfer at ff_hot, 250 kHz
------------------------------------------

At ff_hot and 250 kHz the transfer bench reads g(s) = 0.99977 + 1.7e-4 s -
2.0e-3 s^2 on the extracted lvfia1 (``signoff sim``, ff_hot, 250 kHz), a spread
g(1.6) - g(0.4) of -5.1e-3, with 7.0e-4 of the step left unexplained by the
fit. The 2 MHz run at the same corner reads a spread of 2.8e-4 and ss_cold at
250 kHz 1.1e-3. Scratch runs of the schematic at ff, 1.32 V and 250 kHz read a
spread of 6.5e-3 at 85 C, 5.8e-3 with a 160 pF reservoir and 7.7e-4 at 27 C
(transfer bench), so most of it follows the temperature and not the reservoir.
The likely cause is the leakage of the off switches into the floating gates,
which the gain margin entry above describes, as the virtual-ground dip of a
large step moves the gates. It was not isolated further and lvfia1 was left as
it is. By the rule of the SNDR budget the spread gives a third harmonic near
-64 dBc at a -3 dBFS tone.

Model SNDR missed at 250 kHz
----------------------------

The model bench, with its parameters from the extracted lvfia1, read 82.9 and
80.8 dB at tt, 84.4 and 77.6 dB at ss_cold and 83.2 and 65.8 dB at ff_hot, at
2 MHz and 250 kHz (``signoff sim`` of the model bench, one corner a run). Every
miss comes from the curvature of g(s) above. Three changes of lvfia1 were
tried on the schematic with the transfer bench at ff_hot and 250 kHz, run
outside signoff (``python3 -m texel_gauge.model_params --corner ff_hot --fs
250e3 --parts transfer``, 2026-12-20), where the spread g(1.6) - g(0.4) reads
6.5e-3 unchanged.

1. Diode switches of the nmos gates (XANP, XANN) at 1 um in place of 2 um:
   4.1e-3.
2. Input nmos at 4u/2u in place of 8u/2u, which lifts the stored nmos gate
   level by about 25 mV: 5.1e-3.
3. The first change with the reservoir release switches at half width: 3.9e-3.

Scratch runs that shrank one group of switches to 0.15 um placed the rest. The
nmos diode switches at 0.15 um gave 3.0e-3 and the reservoir release switches
at an eighth 4.6e-3. The gate precharge, cascode bias and cascode gate
switches changed nothing, and a smaller virtual-ground switch of integrator1
made it worse (1.0e-2). A T-switch in place of each nmos diode switch, its
middle node held at vss outside auto-zero, gave 5.4e-3, so the channel of that
switch is not the main path. The gate's own junctions are a likely one, because
the stored nmos gate level is only about 90 mV above vss at ff_hot and 250 kHz
and the dip of X at a large step takes it near vss. With every auto-zero diode
switch at 0.15 um the spread read 2.5e-3, and with the reservoir release
switches at an eighth as well 2.0e-3, so a fifth of the effect lies outside
those switches and was not found. The leakage of every off switch on a floating
node counts, and none of the attempts comes near the 4e-4 that 80 dB needs, so
lvfia1 was left as it is and the row stays in the pending list. The earlier
entries on the gain margin at ff_hot describe the same leakage.
The mend came from outside lvfia1, with the feedforward capacitor of the next
entries.

Model noise taken at the amplifier output
-----------------------------------------

The first noise estimate added the whole output noise of lvfia1 from
``.noise`` to y1 each sample, 1.0e-4 Vref at tt and 250 kHz, and with it the
model's noise floor alone came near 80 dB by a hand estimate. Only the noise across Ci1 stays in
the integrator when Ci1 opens. The rest rides on X and leaves with the next
reset of Cs1 and X. The noise bench now also reports the voltage across both
Ci1 through a behavioural probe of its own, and the model takes that part,
1.9e-5 Vref at the same corner (``signoff sim`` of the model bench,
2026-12-20).

CI at its time limit
--------------------

With the drawn core the CI run took 108 minutes on 8 cores, and its landing
run 7194 s, 6 s under CI's limit, before the model and the flow were added.
The twelve 256-sample dc runs took two thirds of the CPU, and the gain bench
simulated two integrators beside the amplifier in each of its six runs. The
dc record was then cut to 160 samples and the gain bench made to simulate
lvfia1 alone, and with the model, its parameter benches and the flow the CI run
of e187962 took 62 minutes. The record is back at 256 samples (see CI near its
limit with the 256-sample record below).

Planted model fault not caught
------------------------------

The first planted fault for the model drew the output-plate switches of Ci1
at the size of the clear switches (1u/2u in place of 8u/16u). On a patched
copy the model bench read 80.8 and 82.7 dB at tt (250 kHz and 2 MHz) against
80.8 and 82.9 dB without it, because the switch only lowered g by a constant
(1.1e-3) and left the curvature alone. A reservoir of three units in place of
five raises the curvature and takes the 250 kHz figure to 70.5 dB, and that
patch was kept.

Feedforward capacitor of the first integrator
---------------------------------------------

A DAC step at the input plate of Cs1 faces Ci1 in series with the small load of
y1, so X moves by about 60 % of the step for a few nanoseconds. At ff_hot and
250 kHz that took the stored nmos gate below vss, where the off switches on the
floating gates conduct a charge that grows with the step, and at tt and
ss_cold the reservoir supplied the whole signal charge and drooped. A
capacitor Cff on each side, from the input plate of the other side's Cs1 to the
output, lets the reference deliver much of the output step. On the old transfer
bench (steps from rest, schematic, ff_hot, 250 kHz, run outside signoff on
2026-12-20) 1.5 pF took the spread g(1.6) - g(0.4) from 6.46e-3 to 4.0e-5 and
the fit residue from 9.2e-4 to 3.2e-5.

With Cff on the output for the whole amplification, the transfer bench that
steps from held outputs of a -3 dBFS record read these largest spreads over the
three corners, both rates (schematic, ``python3 -m texel_gauge.model_params
--corner C --fs F --parts transfer`` and ``signoff sim`` of the stability bench
with ``--schematic``, runs of 2026-12-20 and 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Cff per side
     - Spread from rest
     - Spread with held outputs
     - Worst case
     - Overshoot of y1
   * - 1.25 pF
     - 2.4e-4
     - 3.4e-4
     - ss_cold, 250 kHz
     - 0 %
   * - 1.5 pF
     - 1.3e-4
     - 1.9e-4
     - ss_cold, 250 kHz
     - 0 %
   * - 1.6 pF
     - 1.2e-4
     - 1.6e-4
     - ff_hot, 250 kHz
     - 0 %
   * - 1.75 pF
     - 1.1e-4
     - 1.4e-4
     - ff_hot, 2 MHz
     - 0 %
   * - 2.0 pF
     -
     -
     -
     - 3.4 % at ss_cold, 2 MHz
   * - 2.5 pF
     -
     -
     -
     - 32 % at ss_cold, 250 kHz

Above about 1.75 pF the feedforward alone carries y1 past its final value in
the first 20 to 30 ns. 1.6 pF was kept.

Gain with Cff on the output through amplification
--------------------------------------------------

Held on the output for all six amplification slots, Cff doubled the load of
lvfia1 and slowed its settling, so the residue left at X at the end of slot 6
grew from 48 to 107 uV. The gain bench with Cff beside lvfia1 then read 37.3 dB
at ff_hot, 250 kHz, against the 40 dB row (48.8 dB at 2 MHz), in scratch copies
of the bench on the schematic run outside signoff on 2026-12-21. The feedforward is needed only while the DAC
step arrives, so Cff now leaves the output at the end of slot 1 and waits at
vcm from slot 8. With that path the gain bench reads 48.8 dB at ff_hot,
250 kHz, above the 44.3 dB of lvfia1 without Cff, because the feedforward leaves
less to settle (gain bench outside signoff, schematic, 2026-12-21). The transfer
spread with held outputs fell to 1.2e-5 at ff_hot, 250 kHz and 5.7e-5 at
ss_cold, 250 kHz (the same commands as above, 2026-12-21).

Feedforward ahead of the amplifier
----------------------------------

The first slot-1 path closed Cff onto y1 from the second integrator's auto-zero
line, which comes out of the switch driver two inverters before amp1. The DAC
step then moved the still floating output through Cff, and the stability bench
read 7.3 % and 6.7 % of overshoot at ss_cold (250 kHz and 2 MHz). A line of its
own (ff1) with the two delay stages of amp1 but a lighter load still led amp1,
and the spike reached 35 %. The switch driver's ff1 line now only opens the
path after slot 1, and a second switch on the amp line closes it, so Cff meets
y1 with Ci1 and the cascodes. The stability bench then read 0 % at ss_cold,
both rates (runs of the bench outside signoff, schematic, 2026-12-21).

Marker breakpoints before the clk edge
--------------------------------------

The dc and start-up benches hold an analog breakpoint on every clk edge with a
marker source of 1 ps edges, which cuts the step to about 0.08 ps there. With
both breakpoints of each marker edge moved 200 ps before the clk edge, a
32-sample dc run at tt, 2 MHz took more time points than before (33955 against
32789, same bits), because the cut moved ahead of the edge instead of going
away. Marker edges of 50 ps that end on the clk edge keep the breakpoint and
took 26672 points (244.8 against 296.8 s of CPU), with the same bits and held
values within 0.5 mV at tt and ss_cold, 2 MHz and tt, 250 kHz
(``python3 -m texel_gauge.dc_bench --samples 32``, schematic, runs of
2026-12-20 and 2026-12-21). Both benches use those edges.

Less-than sign in a control block
---------------------------------

A comparison written with ``<`` in the offset bench's control block was taken
by ngspice as input redirection. The vector was never made, the bench printed
an offset of zero, and the run failed only because a later line needed it.
The bench compares with ``lt`` and ``eq``.

Offset row read the state term
------------------------------

The offset bench alternates D, so y1 alternates between zero and one sign, and
a term that follows the held output has a mean of one sign. With nominal
devices at tt the old bench read -0.214 mV at 2 MHz, and the mean of two runs
with D started at either sign reads -0.0006 mV with a state term of -0.214 mV
(offset bench outside signoff, schematic, without Cff, 2026-12-20). Nearly all of the figure the row judged was the state
term. With Cff held through amplification the state term was -0.336 mV. The
bench now judges the mean and prints the state term apart.

Planted model fault after the feedforward capacitor
---------------------------------------------------

The planted fault of a reservoir of three units moved the model because the
reservoir then supplied the whole step charge. With Cff the reference delivers
much of it, so that patch was dropped. The planted fault is now Cff hung from
its own side's input plate, which feeds the reference step to the output with
the wrong sign.

Model SNDR under the 83 dB aim
------------------------------

With the feedforward capacitor the transfer spread with held outputs is at most
1.4e-4 at every corner and both rates on the schematic, and the third harmonic
of the model at -3 dBFS lies at -95 to -103 dBc. The lowest SNDR over the eight
noise seeds read 82.28 to 83.38 dB and the mean 83.36 to 84.28 dB
(``python3 -m texel_gauge.model_bench --corner C --fs F``, schematic, one run
per corner and rate, 2026-12-21). The noise budget of the modulator architecture
adds up to about 83 dB, so the lowest of eight draws falls under that aim at
tt and ff_hot, 2 MHz, and the row's 80 dB is met with at least 2.2 dB to
spare. The noise estimate sets the figure now, not the transfer.

CI near its limit with the 256-sample record
--------------------------------------------

With the dc rows back at 256 samples and the offset bench at two runs a rate,
the clean-clone CI run of 2026-12-21 at 442c2ef took 110 minutes of wall time
and 738 CPU-minutes on 8 cores, against CI's limit of 120 minutes. The CPU time
would fit in 92 minutes, and most of the rest was idle cores while the planted
model fault re-ran the model bench one corner at a time, two runs side by side,
each running its six parameter benches one after the other. The parameter
benches now start together, one ngspice process each, and each reads its own
CPU time from its process. A model bench run at ff_hot, 250 kHz then took
1 minute 45 seconds of wall time for 254 s of CPU and gave the same SNDR to
the last digit as the same run with the benches one after the other
(83.0175 dB, schematic, run outside signoff).

Transfer fit leaves a cubic state charge
----------------------------------------

The transfer fit keeps a linear state term and a cross term of step and state.
At every corner it leaves a charge in the cube of the held output of about
-1.3e-3 to -2.4e-3 (in units of a1 Vref at the full held range), which looks
like lvfia1's gain falling at a large held output, and a residue of 3e-5 to
1e-4 that a run at half the tolerance repeats (transfer bench outside signoff,
schematic, 2026-12-20 and 2026-12-21). The fit prints the spread with that
cube fitted apart (``step_spread_state_cubic``) beside the spread the model
uses. It moves the spread by up to 4e-5. The model does not carry the cube.

Model parameters read from half-edited decks
--------------------------------------------

Benches include integrator1 and the other decks at the moment ngspice starts,
so a parameter run that was started before a change of those files and read
them during it simulated a mix of the old and the new circuit. Two sets of
runs on 2026-12-20 and 2026-12-21 were lost that way and run again from a
clean copy. Scratch work now runs in a copy of its own.

Reserved word in the model
--------------------------

The first version of the model named the cross term's argument ``cross``,
which is a keyword of SystemVerilog, and Icarus refused to compile it. The
argument is ``ty``.

Second integrator taken as ideal
--------------------------------

Until the second integrator had benches of its own, the model took g2 = 1 and
o2 = 0, and it still takes lvfia1's gain for lvfia2. The transfer bench of the second
integrator (benches/transfer2.sp) drives y1 from a clean source through 1 kohm,
loads y2 with the comparator, lets d follow the sign of the y2 that the
comparator saw, and reads y2 0.02 slot before the strobe. Its fit shows three
terms that the model's y2 equation does not carry (``python3 -m
texel_gauge.model_params --corner C --fs F --parts second``, schematic, one run
per corner and rate, 2026-12-21, with the fit below applied again to the same
logs).

.. list-table::
   :header-rows: 1

   * - Term
     - 2 MHz
     - 250 kHz
   * - leak, 1 − p2
     - 1.5e-3 to 2.5e-3
     - 1.8e-3 to 2.5e-3
   * - share of the dac step a sample late
     - 1.4 to 1.6 %
     - 1.5 to 1.7 %
   * - dac charge as a change of b
     - 1.2 to 1.3 %
     - 1.2 to 1.4 %
   * - share of the previous sample's step
     - below 2.5e-4
     - 1.5e-3 to 2.9e-3

The leak is that of an amplifier gain of about 40 to 44 dB, against the 55 to
56.5 dB of lvfia1 (tt and ff_hot, 2 MHz) that the model takes for lvfia2, so the part prints the
difference as ``transfer2_state`` whenever the gain bench runs beside it.
Without the term of the previous step, the fit at 250 kHz left a residue of
2.4e-4 to 4.6e-4 and read a cross term of up to 2.3e-3 and a spread of up to
3.7e-3. With it the residue is 3.6e-5 to 1.1e-4 at every corner and rate, the
cross term stays within its error of about 6e-4, and the spread
g2(±0.7) − g2(±0.1) reads 1.9e-4 to 1.0e-3. A rerun at half the tolerance
(tt, 2 MHz) moved the spread by 1.6e-5. The offset after auto-zero with
nominal devices is below 1.5 uV referred to y1 at every corner and rate.

With g2 and o2 from these benches, and the terms of the table still left out
of the model, the lowest SNDR over the eight seeds read 83.29 dB at tt and
83.35 dB at ff_hot, 2 MHz, against 82.28 and 82.54 dB with g2 = 1 and o2 = 0,
and the mean 83.74 and 84.24 dB against 83.36 and 83.75 dB (``python3 -m
texel_gauge.model_bench --corner C --fs 2e6``, schematic, 2026-12-21).

Transfer read across Ci1 instead of at the held output
------------------------------------------------------

The transfer bench read the voltage across Ci1 in the middle of slot 7, after
its switches had opened, while the next stage takes y1 at the start of slot 7
through Cs2. The bench now runs on the switch driver and reads the held y1
0.02 slot before that edge, with the second integrator on y1. Its figures
before (across Ci1) and after (held y1) are below, from
``model_params --parts transfer,reference`` (schematic, outside signoff,
2026-12-21; ff_hot, 250 kHz from the same command with
``--tolerance-check 1``). Each cell gives the figure before, then after.

===============  ================  ==============  ================  ==================
Corner, rate     transfer1_0       late            transfer1_dac     fit residue (rms)
===============  ================  ==============  ================  ==================
tt, 2 MHz        1.00124, 0.99797  1.9e-4, 2.5e-3  8.4e-4, 2.8e-3    4.9e-5, 7.6e-4
tt, 250 kHz      1.00095, 0.99780  2.2e-4, 6.0e-3  1.0e-3, 5.3e-3    5.1e-5, 6.5e-4
ff_hot, 250 kHz  1.00036, 0.99501  2.4e-4, 5.4e-3  1.2e-3, 4.3e-3    1.0e-4, 1.3e-3
ss_cold, 2 MHz   1.00083, 0.99796  2.0e-4, 3.0e-3  5.4e-4, 2.9e-3    4.8e-5, 2.9e-4
===============  ================  ==============  ================  ==================

The held output stands 0.3 to 0.5 % below the charge in Ci1. A scratch copy of
the bench that printed both at tt, 2 MHz found y1 minus the Ci1 voltage
between -2.0 and +2.0 mV over the held range, mostly proportional to the held
output, of which the virtual ground's own error is about a third.

Late share and dac charge in the held output
--------------------------------------------

At the held y1 the late share and the dac term rose tenfold (table above). In
the scratch copy, y1 at the read instant differs from the charge that Ci1
keeps after its switches open by about 0.54 mV per unit of d(n). That charge
reaches Ci1 after y1 is read, so it shows in the next sample's held output,
and the fit takes it as late share and dac charge. The whole circuit's loop
fit reads the late share at the same instant (1e-3 to 1.3e-2), and the
bench's late share now lies inside that range. reference_0, which holds the
dac term, moved with it (6.9e-4 to 2.6e-3 at tt, 2 MHz, 8.5e-4 to 5.2e-3 at
tt, 250 kHz, 1.0e-3 to 4.1e-3 at ff_hot, 250 kHz, 4.4e-4 to 2.8e-3 at ss_cold,
2 MHz). The reference drop itself (``reference_0_drop``) did not move.

Transfer fit residue and spreads at the held output
---------------------------------------------------

The fit on the held y1 leaves a residue ten times larger than across Ci1
(table above). Two identical samples in a row (u = d = +1 at the same held
output) differ by 1.9e-3 of a1 Vref at tt, 2 MHz, so part of the held output
depends on more than the step, the state and the decision before. The
spreads that the model takes grew with it (before, then after).

===============  ================  ================
Corner, rate     step_spread       held_spread
===============  ================  ================
tt, 2 MHz        8.8e-5, 2.9e-4    1.2e-4, 1.0e-3
tt, 250 kHz      9.9e-5, 2.8e-4    1.4e-4, 6.9e-4
ff_hot, 250 kHz  7.2e-6, 1.04e-3   1.2e-5, 1.57e-3
ss_cold, 2 MHz   1.9e-5, 5.6e-4    6.9e-5, 9.3e-4
===============  ================  ================

A run at half the tolerance moved the step spread by 4.4e-6 and every g by at
most 4.7e-6 at ff_hot, 250 kHz, and by 3.3e-5 and 3.6e-5 at tt, 2 MHz, so the
bench resolves a spread of 4e-5 with little margin at tt, 2 MHz. A scratch run with the
old fixed 1 pF load on y1 in place of the second integrator kept the large
residue at the held output (7.7e-4 at tt, 2 MHz), so the part that the fit
cannot take comes from the held output and not from the load.

Transfer and reference benches on the switch driver cost more
-------------------------------------------------------------

With the switch driver (98 transistors) and the second integrator (76) the
transfer bench simulates 254 transistors against 80. At tt, 2 MHz it took
337.6 s of CPU against 67.8 s (96820 Newton iterations against 67607), and
the reference bench 89.8 s against 40.6 s. The other three points cost 317 to
336 s and 85 to 94 s against 68 to 70 s and 41 s (same runs as above).

Model SNDR with the transfer read at the held output
----------------------------------------------------

With the transfer terms read at the held y1, the model bench at ff_hot,
250 kHz reads 76.56 dB (lowest of eight seeds, mean 76.93 dB, HD3 -83.4 dBc)
against 81.32 dB (mean 83.64 dB, HD3 -100.4 dBc) recorded in
doc/results/model.csv from the CI run at 442c2ef (model bench, schematic,
outside signoff, 2026-12-21). The step spread of 1.04e-3 and the late share
of 5.4e-3 at that point are the largest moves. The fit's residue there
(1.3e-3) is larger than the spread, so part of this loss may come from a held
output error that the fitted law cannot represent rather than from g(s).

Comparator leaning against its last decision
--------------------------------------------

The comparator bench now finds the flip point of a second strobe after the
first has decided +20 mV and after it has decided -20 mV. With the nor latch
driven straight from the strongarm outputs, the flip point after +1 lay above
the one after -1, so the comparator leaned toward the other decision by
0.60 mV at tt, 0.22 mV at ss_cold and 1.22 mV at ff_hot, 2 MHz, and by 0.60 mV
at tt, 250 kHz (``model_params --parts comparator``, schematic, 2026-12-21).
A source of 1 Mohm and 30 fF in place of 5 kohm and 0.5 pF, closer to the held
y2, gave 0.48 mV at tt. The cause is the latch's own load on outa and outb.
The nmos of each nor gate has its drain on a latch node, and the output that
faces the low node drives its gate-to-channel capacitance as it rises, while
the other sees only the overlap of a device whose drain is high. The state of
the latch therefore set which output regenerated faster.

Each strongarm output now drives one inverter, and the inverters set a nand
latch whose third inputs mirror each other. Both inverter outputs are high
before every decision, whatever the latch holds. The memory then read
0.047 mV at tt, 0.010 mV at ss_cold and 0.113 mV at ff_hot at both rates, and
the decision time with 1 mV went from 2.97 to 2.80 ns at ss_cold and from
1.00 to 0.98 ns at tt (``benches/comparator.sp``, schematic).

Decisions repeated in the whole circuit
---------------------------------------

The comparator bench reads a lean against the last decision, yet in the
whole circuit every decision that went against the sign of the held y2
repeated the one before (0 to 26 of 255 in each 256-sample run, at up to
3.9 mV at ss_cold; CI run at 442c2ef, extracted core, reanalysed). A closed-loop copy of the
stability bench at tt, 2 MHz (the driver's d taken from the comparator, twelve
samples) showed why. The dac lines of the second integrator were gated by the
amp line one stage before its buffer, so they opened 500 ps after the strobe
and 90 ps before the amp line. The charge of the opening dac switch went
through Ci2 while the amplifier was still connected, so x2 stepped by 15 mV
and y2 by about 7 mV per unit of D(n) within 0.45 ns, while the comparator's
outputs were still separating (520 to 620 ps). The comparator therefore
decided on y2 plus a term that follows its last decision. The same order in
the first integrator put the dac charge into Ci1 after Cs2 had taken y1, which
the next sample's held output carries (see the late share below).

The dac lines are now gated by the buffered amp lines, so every dac switch
opens after its integrating capacitor's switches. In the same closed-loop
copy the kick of y2 within 0.45 ns became about 0.13 of y2 itself, which
keeps its sign, and about 1 mV per unit of D(n). The second dac lines now fall
40 to 60 ps after d has changed, and by then Ci2 is already off, so the
brief swap of dacp between the references moves only x2, which is held at refn
again from slot 0.

Late share of the dac step
--------------------------

The whole circuit's loop fit read 2.6e-3 to 3.2e-3 of the first dac step
arriving a sample late at 2 MHz and 8.9e-3 to 1.04e-2 at 250 kHz (CI run at
442c2ef), against 1.5e-4 to 2.9e-4 in the transfer bench then, and the
agreement row and the SNDR row took different values. Two things separated
them.

Part of the loop fit's figure is the leak. With a term in y1(n-1) added, the
fit read -1e-4 to 2.5e-3 at 2 MHz (same runs, reanalysed). At 250 kHz it also
leaves a term in D(n-2) of 7.6e-4, which takes its residue from 0.28 to
0.014 mV, so the memory there spans two samples. A 64-sample scratch run at
tt, 250 kHz, dcin 0.6 read 6.8e-3 at the bench's reltol of 1e-3 and 7.2e-3 at
1e-4, so it is not the solver's.

The rest is the order in which the switches open at the end of
amplification, described above. The transfer bench on the switch driver,
read at the held y1, found it (2.5e-3 to 6.0e-3). With the dac lines gated by
the amp lines the transfer bench read 2.6e-4 at tt, 2 MHz and 3.0e-3 at
ff_hot, 250 kHz, and the second integrator's bench 3.3e-3 against 1.6e-2,
with its dac charge 1.7e-4 of b against 1.27e-2 (scratch runs, schematic,
2026-12-21). The model now takes the late share of both integrators from
their transfer benches for both rows.

Power with the routed wire capacitance
--------------------------------------

The power bench took the routed phase generator without the wire
capacitance that the flow extracts and averaged over two samples. With the
73 routed nets loaded by their SPEF totals (180 fF in all), four samples
averaged, and the comparator's new inverters and nand latch, it reads
34.40 uW against 33.21 uW at tt, 2 MHz (``signoff sim signoff/modulator.toml
power --corner tt``, extracted core, 2026-12-21).

Transfer fitted on the held output took its readout error twice
---------------------------------------------------------------

Fitted on the held y1 alone, the transfer's small terms lay within their own
errors. At tt, 2 MHz the standard errors of the fit were 2.0e-4 on t1,
2.7e-4 on t2, 7.5e-4 on the cross term and 2.5e-4 on the late share, against
fitted values of 1.1e-4, -3.0e-5, -6.6e-4 and 2.6e-4, and the model took them
as real: its lowest SNDR over the eight seeds fell to 80.19 dB at tt, 2 MHz and
75.28 dB at ff_hot, 250 kHz (model bench, schematic, outside signoff,
2026-12-21, with the dac lines already gated by the amp lines). The held y1
carries the virtual ground's error of its own sample, which Ci1 does not keep,
so the difference of two held outputs holds that error twice.

The bench now prints both the held y1 (0.02 slot before Cs2 keeps it) and the
voltage across Ci1 in the middle of slot 7, after its switches have opened.
g, the state and cross terms, the late share and the dac term are fitted on
the charge that Ci1 keeps, and the held y1 is fitted as a readout of it,
held = offset + gain kept + dac D(n), which the model applies before the
second integrator. In scratch runs on the same circuit (schematic, 2026-12-21)
the transfer fit's residue fell from 7.7e-4 to 2.1e-4 at tt, 2 MHz and from
1.25e-3 to 3.0e-4 at ff_hot, 250 kHz, the step spread read 2.3e-4 and 2.1e-4
and the late share 1.5e-4 and 2.0e-4. The readout gain read 0.9952 and
0.9928, an offset of 4e-5 and -6e-5 Vref, a dac term of 1.9e-4 and 4.0e-4 Vref
and a residue of 0.11 and 0.12 mV.

Gain bench on the switch driver and integrator1's gates
-------------------------------------------------------

The gain bench drove every switch from ideal complementary pulses through
100 ohm and held x and switched ci1 with devices of its own (0.13 um x
switches, 0.5 um ci1 output switches), where the whole circuit has the switch
driver and integrator1's transmission gates at 0.3 um. On ``phases.inc``, the
driver and integrator1's own gates, gain_db (gain_large_db) read, before and
after (``signoff sim signoff/modulator.toml gain --schematic`` and
``signoff sim signoff/lvfia.toml gain``, 2026-12-21) at 250 kHz and 2 MHz:
tt 52.07 (51.31) to 51.08 (50.28) and 56.50 (55.91) to
57.29 (56.57); ss_cold 53.31 (52.10) to 52.11 (50.71) and 59.53 (56.94) to
78.93 (79.86); ff_hot 48.82 (47.12) to 47.89 (46.19) and 54.82 (53.12) to
54.92 (52.97), on the schematic; and extracted at tt 48.00 (47.56) to 47.32
(46.82, the same deck run again outside signoff after signoff's 30-minute
limit stopped it on a loaded machine) and 50.40 (50.28) to 50.71 (50.57).

At 250 kHz the figure falls about 1 dB at every corner. Changed one part at a
time at tt, 250 kHz (small-signal pair, schematic, run outside signoff), the
new bench read 51.14 dB with ideal lines in place of the driver, 51.09 dB with
ideal lines on lvfia1's amp pins alone, 51.09 dB with the old 0.13 um x
switches, 51.27 dB with ci1's x-plate gate shorted, and 53.04 dB with the old
bench's ci1 (two 5 pF units on x, 0.5 um output switches preset up to the amp
edge) on the driver. The driver's skew moves the figure by 0.06 dB or less;
the drop comes with integrator1's own ci1 gates and plates, 0.19 dB of it from
the x-plate gate. At ss_cold, 2 MHz, x at the end of amplification reads
0.45 uV where the old bench's x flattened at 4.2 uV, so the figure is now
79 dB. With ideal amp lines on lvfia1 x reads 0.33 uV, although the cascode
bias then sits where the old bench had it (pbias 0.254 V at the end of
amplification, 0.263 V on the driver), so it is not the amp edge's kick; the
cause is not found. The row is met everywhere (lowest 47.32 dB extracted and
47.89 dB on the schematic, both at 250 kHz), but the model's gain1 at
ss_cold, 2 MHz is now that 79 dB.

The first version preset ci1 through integrator1's 1u/2u clear gates in slot
8 alone, which left about a quarter of the held output unset at 2 MHz
(held_high_mv 146 and a closed-loop gain of -0.284 at tt). The bench presets
ci1 on a line of its own, with 8u/16u gates over slots 8 to 15, and reads
199.9 mV.

Energy bench on the switch driver
---------------------------------

On ``phases.inc`` and the driver, with integrator1's own gates around lvfia1,
the energy ratio read 0.9738 to 0.9763 at tt, 0.9669 to 0.9687 at ss_cold
and 0.9983 to 1.0008 at ff_hot on the schematic, and 0.9747 to 0.9759
extracted at tt (``signoff sim ... energy``, 2026-12-21; 6.968 and 7.155 pJ before, 6.975
and 7.145 pJ after at tt, schematic). The driver draws from the bench's supply,
not lvfia1's. With t = 0 at slot 0 the measured window (the fourth sample)
holds the third amplification, not the fourth; a run of six samples read the
same energy in samples 3, 4 and 5 within 1e-6 at tt, 250 kHz, so
``texel_gauge/energy.py`` is unchanged.

Offset bench on the switch driver
---------------------------------

On ``phases.inc`` and the driver, with d driven as the comparator's decision
(changed in slot 15) and dp1 and dn1 made by the driver from amp1 and d, the
offset with nominal devices at tt on the schematic read -0.0015 to -0.0041 mV
at 2 MHz and +0.0063 to -0.0013 mV at 250 kHz, and the state term -0.392 to
-0.976 mV and -0.374 to -0.715 mV (``signoff sim signoff/modulator.toml offset
--corner tt --schematic --samples 0``, 2026-12-21). With the dac lines back on
ideal pulses and every other line on the driver, the state term at 2 MHz read
-1.11 mV (run outside signoff), so it does not come from the dac gating; which
line's timing doubled it is not found. The state term is printed and not judged.
Over the row's 30 seeds on the extracted core at tt the offset read -0.629 mV
at 3 sigma before (mean -0.021 mV, sigma 0.203 mV) and -0.703 mV after (mean
-0.054 mV, sigma 0.217 mV), and the mean state term -0.108 to -0.670 mV at
2 MHz and -0.085 to -0.009 mV at 250 kHz (``signoff sim signoff/lvfia.toml
offset --corner tt``; 8 of the 30 after-runs passed signoff's 30-minute limit
on a loaded machine and 6 more were stopped before they could, and those 14
ran again outside signoff from the same decks). The row is met. The sigma at
250 kHz rose from 0.083 to 0.112 mV; the driver's devices now draw mismatch
as well, which was not separated.

Benches on the switch driver cost three times the CPU
-----------------------------------------------------

On the driver the offset bench took about 7 CPU-minutes a run with nominal
devices at tt on the schematic and about 10 extracted, against 2.3 before
(2026-12-21), and the gain and energy benches three to four times their old
cost. Before, the offset row's 30 extracted seeds took 81 CPU-minutes
(``signoff sim signoff/lvfia.toml offset --corner tt``; -0.629 mV at 3 sigma,
mean -0.021 mV, sigma 0.203 mV). On a machine loaded about 2.5 times over,
the extracted gain run at tt, 250 kHz passed signoff's 30-minute limit with
6.5 CPU-minutes spent. The clean-clone CI run was already at 110 of its 120
minutes, so the two offset rows of 30 seeds alone would add some 400
CPU-minutes to it. With a step limit of a fiftieth of a slot in place of a
hundred-and-fiftieth the offset bench took 111 s against 185 s for one rate
with nominal devices at tt, 2 MHz and read within 1.1 uV (runs outside signoff,
schematic, 2026-12-21), still about three times its old cost. The decks of
the gain, energy and offset rows were therefore kept on ideal pulses, and the
item stays open in ``signoff/pending``. The model's parameter benches, which
every model and dc run repeats, did move to the driver, with the lines of an
integrator that a bench lacks held low.

Capacitor reading stopped the planted model fault
-------------------------------------------------

The first reading of the capacitors looked for Cff between its top plate and
the other side's Cs1 plate. The planted model fault hangs Cff from its own
side's plate, so in the CI run at cc5976e every model run of the patched copy
stopped with "no cmim capacitor between cfp and sn", and signoff counted the
fault as not caught, because the row gave no value instead of failing. Cff
enters no ratio of the model, so it is now read from its top plate alone, and
a test reads it with the fault's wiring.

Gain bench kept the previous step in its auto-zero
--------------------------------------------------

The 79 dB read at ss_cold, 2 MHz on the switch driver was not gain. That deck
applied its 10 mV step in every sample as a pulse on the input line whose edge
fell on the amp1 phase-line edge, and the driver holds amp1 about 1 ns past
that edge, so the step's return threw x by about 30 mV differential as Ci1
opened. The x-hold gates had not settled that kick when az1 ended, so the
auto-zero capacitors kept a charge of the step's sign (7.8 uV on the pmos gate
pair and 10.3 uV on the nmos pair before the measured sample), which cancelled
about 7 of the 13 uV of dx in the measured sample (80.62 dB, dx 0.74 uV, on the
current ``phases.inc``, schematic). Taken through integrator1's dn1 gates in
every sample, the step still kept a smaller memory through the tr1 and az1 edge
and read 59.73 dB (and 58.78 dB against 54.47 dB at tt, 250 kHz). A deck that
takes the step from static levels through the dn1 gates in the measured sample
only, with y1 loaded by Cs2 and its three switches (tr2, amp2 and x2h on the
driver), read 55.69 dB (dx 13.1 uV) there. Its figures, gain_db with
gain_large_db in brackets at 250 kHz and 2 MHz, were tt 54.47 (53.98) and
55.94 (55.32), ss_cold 55.82 (55.23) and 55.69 (55.45), ff_hot 50.54 (49.00)
and 54.66 (53.28) on the schematic, 49.54 (49.32) and 50.10 (50.01) extracted at
tt, and 52.25 to 58.27 dB at the eight crossed corners; the planted nmos-diode
fault read 23.59 and 29.18 dB extracted. The energy deck on the same
surroundings read 0.976, 0.969 and 1.002 at tt, ss_cold and ff_hot on the
schematic, 0.976 extracted at tt and 0.970 to 1.000 at the crossed corners
(``signoff sim ... gain|energy``, runs outside the configurations, branch
gain-energy-driver, 2026-12-21). Every row holds on these decks, but they cost
about four times the old decks' CPU (gain 422 s against 104 s and energy 126 s
against 31.6 s for both rates at tt, schematic), and the gain deck runs in
three configurations, the planted fault and every model parameter run, so they
were not taken into CI. The two paths by which a step reaches the next
sample's auto-zero (tr1 closing on the edge that ends az1 while lvfia1's nmos
diode switches still close, and x still settling at ss_cold, 2 MHz when az1
ends) exist in the whole circuit with its dac steps as well. At tt, 250 kHz the
first left 7.7 uV on the nmos gates per 20 mV of step on each side. Whether
they make the two-sample memory of the 250 kHz loop fit is not tested.

Offset bench on the current switch driver
-----------------------------------------

On ``phases.inc`` with the current driver (dac lines gated by the buffered amp
lines), y1 loaded by Cs2 and its three switches and d changed in slot 15, the
offset deck read with nominal devices -0.0079, -0.0008 and +0.0005 mV at
tt, ss_cold and ff_hot, 2 MHz, on the schematic, and 0.014 mV extracted at tt,
with a 50-step slot moving the extracted figure by 1.9 uV against 150 steps.
Over the first 20 of the row's seeds on the extracted core at tt the mean was
+0.059 mV and the sigma 0.351 mV, which puts mean + 3 sigma at +1.113 mV,
outside the row; the 30 seeds on ideal pulses gave a sigma of 0.203 mV. Part
of the spread is the bench's start: Cs2 tracks y1 from its start-up level
(1.24 V at ff_hot) and is first reset to vcm only after the first
amplification, so the first held y1 is off against the charge that Ci1 keeps.
With one more amplification before the first read, seeds 1 and 2 read 0.205
and -0.280 mV at 2 MHz against 0.241 and -0.840 mV with one, 0.233 and
-0.344 mV with Cs2's lines held low and 0.107 and -0.118 mV on ideal pulses
(``signoff sim signoff/lvfia.toml offset``, branch offset-driver, 2026-12-21).
So the driver's timing itself widens the spread, and whether the row is met on
the driver is not known. A single run whose held states sum to zero (d at +1,
-1, -1, +1, +1) was tried in place of the two runs of either starting sign,
which would halve the cost; it missed their mean by 1.1 mV at tt and 9.4 mV at
ff_hot, 2 MHz (schematic, nominal), because the start-up error above follows
the sign of the held state and only the mean of the two runs cancels it. The
deck costs 266 s a seed on the extracted core against 109 s (both rates,
mean of 20 seeds on a shared machine), so it was not taken into CI either.

Logic breakpoints and the power bench's tolerance
-------------------------------------------------

The co-simulated logic and its bridges put breakpoints 10 ps apart at each
clk edge beside the clk mark's own, and ngspice cut its step at each of them.
``.option minbreak=25p`` merges them. On 32-sample dc runs of the drawn core it took
the time points from 49.3 to 41.0 a clk period at ff_hot, 2 MHz, dcin -0.6 and
from 48.2 to 40.8 at ss_cold, dcin +0.6, with the same bits at ss_cold and a
first decision taken the other way at ff_hot, where y2 starts near zero, after
which the bitstreams join again. Over 256 samples at tt, 2 MHz, dcin +0.6 it
read 0.066 % FS against 0.082 in the CI run at cc5976e, 41.4 against 48.9
points a clk period, y1 and y2 peaks of 253.8 and 119.1 mV against 254.5 and
117.7 mV (runs outside signoff, 2026-12-21). The dc and start-up benches now
carry it. In the CI run at 0d62a03 the 2 MHz dc runs took 40.7 to 41.5 points a
clk period, but the 250 kHz runs stayed at 49.2 to 49.7, so the merge helps at
2 MHz only. The power bench ran at signoff's reltol of 1e-4 and took 16.2
minutes of an idle core; at reltol 1e-3 and chgtol 3e-14, as in the dc bench,
it read 34.60 against 34.42 uW in 5.2 minutes (tt, 2026-12-21).

A coarser step for the offset row's deck was not taken. With ideal pulses, on
the extracted core at tt, seeds 1 and 2 read 0.1073 and -0.1194 mV at 2 MHz
with 50 steps a slot against 0.1066 and -0.1178 mV with 150, but 0.0684 and
0.0243 mV at 250 kHz against 0.0559 and 0.0092 mV, and 100 steps read 0.0674
and 0.0036 mV there (``signoff sim signoff/lvfia.toml offset --samples 2``,
2026-12-21). The 250 kHz figure moves by up to 20 uV with the step and does
not settle towards the finest one, so the deck keeps its 150 steps.

That scatter came from the tolerance, not from the step. The offset is read
from a change of a few tens of uV in y1 over four periods, and at reltol 1e-4
the 250 kHz figure of seed 1 read 0.0559, 0.0684 and 0.0680 mV at 150, 50 and
450 steps a slot. At reltol 1e-5 seeds 1 and 2 read 0.0677 and 0.0107 mV at
150 steps, 0.0668 and 0.0094 mV at 50 and 0.0715 and 0.0108 mV at 25, and at
2 MHz 0.1057 and -0.1187, 0.1049 and -0.1190, 0.1048 and -0.1186 mV (extracted
core, tt, ideal pulses, the decks of the CI run at 0d62a03 run outside
signoff, 2026-12-21). At reltol 2e-5 and 50 steps the two seeds read 0.1053
and -0.1191 mV at 2 MHz and 0.0676 and 0.0117 mV at 250 kHz, within 1 uV of
the run at 1e-5 and 150 steps, for 88 to 90 s of CPU a seed against 159 s at
the old setting. The offset deck now runs at reltol 2e-5 and 50 steps a slot.

A looser chgtol for the dc bench was not taken. At 1e-13 in place of 3e-14
the 256-sample runs on the drawn core took 36.1 and 35.8 points a clk period
against 41.4 and 41.1 at tt, 2 MHz, dcin +0.6 and ff_hot, 2 MHz, dcin -0.6,
with 0.066 and 0.130 % FS against 0.066 and 0.145, but the held peaks of y1
and y2 rose from 254 and 119 mV to 294 and 158 mV at tt and from 227 and
102 mV to 297 and 171 mV at ff_hot (runs outside signoff against the CI run
at 0d62a03, 2026-12-21), so the swing rows would read the solver's charge
error.

Clk marks cut the step twice
----------------------------

With minbreak at 25 ps each clk mark still set two breakpoints 50 ps apart, one
at each end of its edge, and ngspice cut its step at both. At 100 ps they merge
with each other and with the logic's event breakpoints. Against 25 ps, on the
drawn core, the Newton iterations fell from 116.1 to 100.8 a clk period at tt,
2 MHz, dcin +0.6 (64 samples, same bits, peaks within 0.4 mV), from 114.0 to
104.1 at ff_hot, 2 MHz, dcin -0.6 and from 117.2 to 103.7 at ss_cold, 2 MHz,
dcin +0.6 (32 samples, where the first decision went the other way with y2
near zero, as with the first merge), and from 135.2 to 116.4 at tt, 250 kHz,
dcin 0 (32 samples, same bits). Over 256 samples at ff_hot, 2 MHz, dcin -0.6
it read 0.1454 % FS as in the CI run at 0d62a03, with held peaks of 229.7 and
98.4 mV against 227.0 and 102.1 mV, and at tt, 250 kHz, dcin +0.6 it read
0.0506 % FS as in that run, with 196.6 and 84.8 mV against 197.7 and 84.1 mV
and 116.3 iterations a clk period (runs outside signoff, 2026-12-21). The dc
bench now carries 100 ps. A step limit of a quarter clk period took 8 % of
the points at tt with 25 ps and 12 % with 100 ps, but a fifth had once stopped
a run with timestep too small, so the limit stays at a tenth. method=trap took 9 % of the points and
changed the first decisions, and minbreak 250 ps had not finished 64 samples
in one and a half times the time of the 25 ps run and was stopped.

Block benches carried the whole switch driver
---------------------------------------------

Every block bench that took its phases through the switch driver carried all
98 of its transistors, also those of the lines it holds low, while PSP
evaluation is about three quarters of the CPU time of every run. The driver is
now eight sections of one to nine lines, which switch_driver places whole, so
the modulator core flattens to the same 281 transistors with the same nodes and
parameters. A block bench places only the sections whose lines reach one of
its switches. The first integrator's transfer bench carries 179 transistors
instead of 207, lvfia2's gain bench 123 instead of 189, and the second
integrator's transfer and offset benches 153 instead of 201. At tt the model's
parameters moved by solver noise only (the largest, in the second transfer at
2 MHz, came back at half the tolerance), the second transfer bench alone at
that tolerance took 79 s of CPU instead of 109, and the stability bench read 0 % before and after
(runs outside signoff, 2026-12-21).

CI over its time limit
----------------------

The landing CI of a16f7d6 did not finish within 7200 s. On this machine the
same content had taken 7566 s (126 minutes) and 935 CPU minutes, with every
core busy, so only less work could help. The merged clk marks, the offset
deck's tolerance and step and the driver sections above took the clean-clone
run at 4081146 to 5522 s and 699 CPU minutes with every row met.

Offset deck on the driver against the tolerance
-----------------------------------------------

The offset deck with lvfia1 among integrator1's own gates on the driver
sections, y1 loaded by Cs2 and its switches, read 0.112 and -2.419 mV for
seeds 1 and 2 at reltol 2e-5 and 50 steps a slot, and 0.234 and -0.330 mV at
reltol 1e-4, against 0.105 and -0.119 mV for the deck on ideal pulses. The
half-difference of its two runs (the held-output term) reached -4.6 mV at 2e-5
against +0.38 mV at 1e-4 (extracted core, tt, runs outside the configurations,
2026-12-21). The cause is not found, so the deck is not taken, and the row's
deck stays on ideal pulses as listed in the pending list.
