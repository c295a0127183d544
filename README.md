# texel-gauge

texel-gauge is the housekeeping ADC of a power-management chip on IHP SG13G2. It is a
second-order, single-bit, discrete-time delta-sigma modulator that digitises the divided
battery voltage and the charger's current-sense voltage for a fuel gauge. Both integrators
are cascoded low-voltage floating inverter amplifiers (LVFIA). Each LVFIA runs from one
floating reservoir capacitor during amplification and takes its PMOS and NMOS bias from the
diode-connected discharge of its auto-zero capacitors in one master-clock slot per sample,
so its bias current, bandwidth and power follow the sample rate (250 kHz or 2 MHz).

```
 inp,inn --[tr1, Cs1]--X1--[lvfia1, Ci1]--y1--[tr2, Cs2, Cd2]--X2--[lvfia2, Ci2]--y2--[StrongARM, latch]--+-- bit
            refp,refn by D                      refp,refn by D                                           |
            +---------------------------------- D --------------------------------------------------------+
 clk, en, fs_sel --[phase_gen]-- phases --[switch_driver, D gating]-- every switch
 refp, refn --[vcm_gen]-- vcm
```

The loop is y1(n) = y1(n-1) + a1 (u(n) - D(n)), y2(n) = y2(n-1) + a2 (y1(n) - b D(n)),
D(n+1) = sign(y2(n)), with a1 = b = 0.2 (Cs1 = 2 pF, Ci1 = 10 pF per side) and a2 = 0.25
(Cs2 = 0.5 pF, Ci2 = 2 pF, Cd2 = 0.1 pF per side), in units of the differential reference.
The first integrator also holds a feedforward capacitor of 1.6 pF per side from the input
plate of the other side's Cs1 to the output, closed in slot 1 only, so the reference delivers
much of each DAC step and the virtual ground dips less.

## Results

`doc/datasheet.rst` gives the ports, operating conditions and timing of the IP, every row of
the specification with its limit, worst figure, corner and source (model, schematic or
extracted layout) and the run that made it, the real-number model with its parameters at
each corner, and the plots. Rows not yet met, and every part not yet built, are listed in
`signoff/pending`, which CI prints at the end of each run.

### Loop coefficients

The dc bench fits the held outputs of each run against its own bitstream (samples 32 to 255)
to y1(n) - y1(n-1) = a1 (u - (1 - m) D(n) - m D(n-1)) and y2(n) - y2(n-1) = a2 (y1(n) - b D(n)),
each with a constant term, and once more with a term in y1(n-1) (`fit_m_state`). In the CI run
of 2026-12-21 at cc5976e (256 samples a run):

| Coefficient | Loop equation | 2 MHz, every corner and input | 250 kHz, tt, dcin ±0.6 |
|---|---|---|---|
| a1, from the input (dcin ±0.6) | 0.2 | 0.1992 to 0.1993 | 0.2008 to 0.2008 |
| a1, from the DAC | 0.2 | 0.1985 to 0.1994 | 0.2007 to 0.2007 |
| m, late share of the DAC step | 0 | 0.0001 to 0.0014 | 0.0082 to 0.0082 |
| m with a term in y1(n-1) | 0 | -0.0023 to 0.0012 | 0.0098 to 0.0098 |
| a2 | 0.25 | 0.249 to 0.250 | 0.250 to 0.250 |
| b | 0.2 | 0.199 to 0.200 | 0.198 to 0.198 |
| rms left over, y1 and y2 | | 0.20 and 0.11 mV or less | 0.29 and 0.12 mV or less |

Before the DAC switches were made to open after the integrating capacitors' switches, the same
fit read m at 0.0026 to 0.0032 (2 MHz) and 0.0089 to 0.0104 (250 kHz), a2 at 0.252 to 0.258 and
b at 0.189 to 0.197 (CI run of 2026-12-21 at 442c2ef). Both the SNDR row and the agreement row
now take m from the transfer bench of the first integrator, which reads -1.6e-4 to 2.3e-4 at
2 MHz and 7.8e-4 to 1.2e-3 at 250 kHz. At 250 kHz the whole circuit still carries a memory that
spans two samples (a term in D(n-2) takes most of the fit's residue) and reads as a late share
of about 0.8 %. Its cause is not found, and the agreement row, which the specification sets at
2 MHz, does not see it.

The dc bench also drives the model's equations with the run's own bits, input and held states,
one sample at a time (the replay). At 2 MHz they miss the held y1 by 0.04 to 0.26 mV rms (at most
0.38 mV) and the held y2 by 0.04 to 0.08 mV rms, against 0.5 to 1.6 mV for y1 before the model
took the second integrator's benches, the readout of the held y1 and the new order of the DAC
switches. The model and the replay run at 2 MHz only, where the agreement row is judged.

The held y1 peak at ±0.6 FS (up to 284 mV) is above the 192 mV of the noiseless loop equation
started from rest. In the loop equation itself, a first decision taken the other way at
y2 = 0 gives 240 mV, and a later decision taken with y2 within a fraction of a millivolt of
zero can lengthen a run of equal bits further, so the peak depends on the path that the
solver's rounding picks, not on the coefficients.

## Drawn core

lvfia1 is drawn by `layout/lvfia1.py`, which `make build` runs to write `build/gds/lvfia1.gds`
(no GDS is committed). The transistors are the kit's PCells, made one at a time through
KLayout's Python module and read back by gdstk. The script places them and draws every strap,
track and riser itself. `doc/lvfia1_layout.png` (`make plot-layout`) shows the whole core,
about 380 µm by 215 µm, most of it the reservoir.

| Group | Arrangement |
|---|---|
| input pmos and input nmos | one row each, units in the order dummy, M1P, M1N, M1N, M1P, dummy (and M2P, M2N likewise), the right half mirrored, every unit its own active area |
| switches, cascodes, output reset | beside the input units, the n side the mirror image of the p side about the core's vertical axis |
| cascode bias devices and their capacitors | at both ends of the rows, outside the metal4 risers, p bias on the left and n bias on the right |
| auto-zero capacitors | 2 × 2 array above the rows, CPP and CPN on top, CNP and CNN below, each X node joining its column on TopMetal1 |
| reservoir | five 73 µm MIM units in one row above the array |

Every terminal drops on metal2 to a metal3 track in the channel below, between or above the two
rows, and metal4 risers join the channels and the capacitors. A track that belongs to one side
lies between static tracks or beside its own partner, and every track that both sides share
spans both sides alike, so the two halves see the same wiring. The ports are labelled on
metal3, and xp and xn on TopMetal1.

`signoff/lvfia.toml` judges the drawn core alone: KLayout DRC with the kit's deck, Magic
extraction and netgen LVS, and the gain, energy-ratio and offset rows with the gain, energy
and offset benches on the extracted netlist (capacitance only). It also runs
`texel_gauge/coupling.py` on that netlist, which prints the wiring capacitance of each
floating gate and X node to every switched line (amp, amp_b, res, res_b, rst, rst_b, az, az_b)
and the largest difference between partners. `signoff/modulator.toml` and
`signoff/crossed.toml` simulate the extracted lvfia1 in every bench. Their benches include
the integrators and the modulator core themselves, because a listed parent would bring its
children's schematics with it.

In the CI run of 2026-12-21 at 4081146 `signoff/lvfia.toml` read:

| Row or check | Limit | Worst | Where |
|---|---|---|---|
| DRC, kit's KLayout deck | no error | no error | |
| LVS, Magic and netgen | match | match | |
| gain, extracted | at least 40 dB | 45.79 dB | ff_hot, 250 kHz |
| energy_ratio, extracted | 0.8 to 1.5 | 0.971 to 0.997 | every corner |
| offset, extracted, 30 seeds | ±1 mV at 3 sigma | -0.631 mV (mean -0.021 mV, +0.588 mV at plus 3 sigma) | tt |
| coupling, largest difference between partners | at most 0.2 fF | 0.0018 fF | |
| planted layout fault (the nmos half of the pmos gates' diode switch drawn at 0.13 µm) | caught | caught by LVS | |

Summed from the extracted netlist of the CI run of 2026-12-20 at 4cf02b1 (the layout has not changed
since), partners differ more in their capacitance
to nets that are not switched lines: up to 0.15 fF between each gate and its own inverter's drain, and 0.38 fF between ndrain_p and ndrain_n on
rbot, because the drains of the interdigitated input units run on tracks of their own. The
extracted wiring adds about 60 fF to each floating gate, 24 fF to each output, 21 fF to each
stored cascode bias, 33 to 35 fF to each cascode gate line, 122 fF to rtop and 306 fF to rbot.

## Crossed corners

Around the three locked corners, each block's shortest bench was run once at the crossings
that the operating ranges allow, on the schematic of lvfia1 before it was drawn, with `signoff sim` on
`signoff/crossed.toml` on 2026-12-20 and the final lvfia1 (the comparator bench, which holds no
lvfia1, ran before the last change of lvfia1). Gain is given at 250 kHz, the lower of the two
rates at every crossing (2 MHz reads 53.3 dB or more), and the large-signal gain is taken
around a held output of ±0.2 V. Overshoot was 0 % on both integrators at both rates
everywhere.

| Crossing | Process, supply, temperature, passives | Gain | Large-signal gain | Energy ratio | Decision time |
|---|---|---|---|---|---|
| ss_high_cold | ss, 1.32 V, -40 °C, typical | 46.15 dB | 46.04 dB | 0.972 | 0.93 ns |
| ff_low_hot | ff, 1.08 V, 85 °C, typical | 45.57 dB | 45.25 dB | 1.000 | 1.04 ns |
| fs_low_hot | fs, 1.08 V, 85 °C, typical | 47.58 dB | 47.37 dB | 0.984 | 1.60 ns |
| sf_low_hot | sf, 1.08 V, 85 °C, typical | 47.18 dB | 47.07 dB | 0.986 | 1.31 ns |
| fs_high_cold | fs, 1.32 V, -40 °C, typical | 46.70 dB | 46.57 dB | 0.971 | 0.77 ns |
| sf_high_cold | sf, 1.32 V, -40 °C, typical | 45.54 dB | 45.65 dB | 0.974 | 0.69 ns |
| tt_wcs | tt, 1.2 V, 27 °C, worst-case | 48.12 dB | 48.05 dB | 0.968 | 1.02 ns |
| tt_bcs | tt, 1.2 V, 27 °C, best-case | 46.32 dB | 46.35 dB | 0.981 | 0.98 ns |

The input common mode was moved to 0.4 V and 0.6 V at ss_cold and ff_hot on the gain bench,
whose two integrator1 instances saw the common-mode step at X1 until the transfer bench took
over that measurement. Gain did not move. The charge
moved into Ci1 by the smallest and the largest DAC step, relative to its ideal value, was:

| Corner, rate | 0.4 V small | 0.4 V large | 0.6 V small | 0.6 V large |
|---|---|---|---|---|
| ss_cold, 250 kHz | 0.9993 | 0.9980 | 0.9988 | 0.9976 |
| ss_cold, 2 MHz | 0.9998 | 0.9995 | 0.9996 | 0.9994 |
| ff_hot, 250 kHz | 0.9976 | 0.9959 | 0.9928 | 0.9738 |
| ff_hot, 2 MHz | 1.0002 | 0.9992 | 1.0000 | 0.9981 |

Since the core was drawn, `signoff/crossed.toml` simulates the extracted lvfia1. In the CI run
of 2026-12-21 at cc5976e, with the feedforward capacitor beside lvfia1 in the gain bench, its
lowest gain was 47.07 dB and its lowest large-signal gain 46.54 dB (ff_low_hot, 250 kHz), the
energy ratio 0.968 to 0.999, the overshoot 0 % and the decision time of the comparator with
its nand latch at most 1.52 ns (fs_low_hot). The table above predates the feedforward capacitor. No block stopped working and no row was missed at a crossing. The first cut's gain was lowest
at ff_low_hot (41.1 dB) and ss_high_cold (41.9 dB), within 2 dB of the row, and the input pair
of lvfia1 was resized for it, so CI holds the gain, the large-signal gain and the overshoot at
those two crossings, and the energy ratio and the decision time at all eight
(`signoff/crossed.toml`). At ff_hot, 250 kHz and 0.6 V the largest DAC step loses 2.6 % of its
charge, because the common-mode step takes the floating nmos gates below vss, where the off
nmos switches conduct. That is not mended yet and stands in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make run` | runs the whole modulator at the typical corner, 2 MHz, dc input +0.3 of full scale, 256 samples, with the model at the same corner and input, and prints its figures |
| `make test` | runs the tests (`python3 -m pytest -q tests`) |
| `make bench-NAME CORNER=tt` | runs one bench at one corner through signoff |
| `make pilot` | the timed 16-sample whole-circuit run at ss_cold |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make check` | build, sign-off, tests and the pending list, as CI runs them |
| `make sweep-gmid`, `make sweep-delay` | the sizing sweeps, which rewrite `doc/tables/` |
| `make layout` | writes the drawn core, `build/gds/lvfia1.gds` (part of `make build`) |
| `make plot-layout` | rewrites `doc/lvfia1_layout.png` from the drawn core |
| `make plot-startup` | runs the start-up bench at ss_cold and ff_hot, both rates, outside signoff, and rewrites `doc/startup_biases.png` |
| `make flow`, `make -s flow-bench` | places and routes the phase generator's gate netlist with the stock OpenROAD flow in `build/flow` and prints route violations and slow and fast slack |
| `make routed-spice` | writes the routed phase generator as kit cells for the benches (part of `make build`) |
| `make sndr-sweep PARAMS=file OUT=file` | sweeps the model's SNDR against input level and tone frequency on one parameter file |
| `make record LABEL="..."` | copies the row tables and the model's parameters of a whole signoff run in `build/signoff` into `doc/results` |
| `make datasheet-sweep`, `make plot-datasheet` | the SNDR sweep at the recorded worst corner, and the datasheet's plots from `doc/results` |

The project needs `signoff`, the sign-off tool of the chip team, on the PATH, with ngspice,
Icarus Verilog, Yosys, OpenROAD-flow-scripts (`$FLOW_HOME`), KLayout, Magic and netgen and the IHP SG13G2 PDK under `$PDK_ROOT`.
The layout script needs the Python packages gdstk and klayout (`requirements.txt`). Only a `signoff run` whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, which is not a sign-off.

## Held outputs

The slot table of the phases is in the datasheet. Cs2 keeps the y1 of the instant its X2 side opens, at the start of slot 7, and the comparator
decides on the y2 of the strobe, at the start of slot 14. The held outputs that the swing rows
judge and the loop fit uses are read 0.02 slot before those edges. After them each amplifier
releases its output, which then floats and takes the channel charge of its switches. In a
64-sample run at ff_hot, 2 MHz, dcin -0.6 that moved the y1 peak from 190 mV to 208 mV in
the middle of slot 7, a value that no later stage sees. The dc bench prints the mid-slot
readings apart as `int1_released_peak_mv` and `int2_released_peak_mv`.

## Simulation budget

The dc rows need twelve 256-sample runs of the whole circuit, every analog block as
transistors and the synthesised phase generator co-simulated in Icarus through d_cosim with
a digital clock. Every phase edge lies on a clk edge, only the seven measured nodes are saved,
and the time step is limited to a tenth of a clk period. A pulse source on a resistor of its
own puts an analog breakpoint on every clk edge, because Icarus cannot go back in time and a
step rejected across an edge ended one run with "timestep too small". The extracted lvfia1
(53 transistors as Magic sees them, with every finger and dummy apart, and 305 wiring
capacitors) costs 5.6 to 5.9 s of CPU per sample at 2 MHz and 6.7 to 6.9 s at 250 kHz in the CI
run below.

Most time points fall in the slots that hold a phase edge (30 to 66 points against 4.5 to 5.4
in the others, tt, 2 MHz, dcin +0.3). After each edge the step is set by the charge error of
small devices (driver gates, the diode source nodes of both amplifiers, the inverter drains
while the cascodes are off), whose floor is chgtol. The dc bench runs at reltol 1e-3 and
chgtol 3e-14, which cut the time points by a fifth against the default with the same error at
tt, 2 MHz, dcin +0.6 (0.0917 % FS over 256 samples). The co-simulated logic and its bridges
put breakpoints 10 ps apart at every clk edge, and `minbreak` merges them. At 25 ps it took the
time points from 48.9 to 41.4 a clk period at tt, 2 MHz, dcin +0.6 on the drawn core with
0.066 % FS against 0.082 (256 samples, outside signoff, 2026-12-21), and the start-up bench
carries that. At 100 ps, which also merges both ends of each clk mark's edge, the dc bench
took 9 to 14 % fewer Newton iterations, with the same 256-sample error at ff_hot, 2 MHz, dcin
-0.6 and tt, 250 kHz, dcin +0.6 and held peaks within 4 mV (design failure log). The power bench runs at reltol 1e-3 and chgtol 3e-14 as well, which read
34.60 against 34.42 uW at tt in a third of the time. ngspice lowers trtol from 7 to 1 in any
circuit with an XSPICE device, and the co-simulated benches set `xtrtol=7` to undo it. At dcin
±0.6 the bitstream of any reltol 1e-3 run leaves that of a reltol 1e-4 run after about ten
samples, because some decisions are taken with y2 within 0.5 mV of zero. The weighted mean
stays within 0.02 % FS of it, but the held peaks follow the path (242 to 308 mV for y1 at tt,
2 MHz, dcin +0.6, read in the middle of slot 7 before the held reads moved).

The dc rows run the specification's test, 256 samples after en with the first 32 discarded.
The marker source of the dc and start-up benches has 50 ps edges that end on each clk edge,
which took 16 to 19 % of the time points off 32-sample runs with the same bits (runs outside
signoff, 2026-12-20 and 2026-12-21). The dc runs at 2 MHz also run every parameter bench of the
model for the agreement row and the replay, and the 250 kHz runs, which no agreement row reads,
do not. Every parameter bench but lvfia1's gain and offset benches, which are also the decks
of the locked rows, now takes its phases through the sections of the switch driver whose lines
reach its switches, and holds the lines of an integrator that it lacks low, with no breakpoint.
The model's run takes the gain bench at 75, lvfia2's gain bench and the reference bench at 20
time steps per slot and the offset benches at their own rate only. The gain bench of the locked
row keeps its 150 steps. The offset deck runs at reltol 2e-5 and 50 steps a slot, which holds
both rates within 1 uV of a run at 1e-5 and 150 steps, where reltol 1e-4 let the 250 kHz
figure scatter by up to 14 uV.

| Figure, CI run of 2026-12-21 at 4081146 on a clean clone, 8 cores | Value |
|---|---|
| one 256-sample dc run on the extracted core, transient only, CPU time | 1441 to 1533 s at 2 MHz, 1733 to 1793 s at 250 kHz |
| time points per clk period, Newton iterations per point | 31.0 to 32.6 and 3.25 to 3.35 at 2 MHz, 36.1 to 36.9 and 3.21 to 3.23 at 250 kHz |
| parameter benches of one model run, CPU time (range of the six) | 530 to 626 s: transfer 154 to 190, reference 98 to 110, second transfer 62 to 80, lvfia2's gain 50 to 74, offset 43 to 56, gain 37 to 53, second offset 27 to 40, comparator 20 to 29 |
| modulator configuration: rows, planted faults | 4256 s, 1107 s |
| drawn core and crossed configurations, beside the planted faults | rows 1064 s and DRC 73 s, 569 s |
| whole `.ci/run`, wall time | 92 minutes (5522 s) |
| whole `.ci/run`, CPU time (user and system, every process) | 699 minutes (694.9 user, 4.6 system) |

That run passed: SIGNOFF PASS for all three configurations, 22 of 22 rows and 3 of 3 planted
faults in the modulator, and 200 tests. Against the run at 0d62a03 (126 minutes and 935 CPU
minutes) three changes took a quarter of the CPU time off: a minbreak of 100 ps in the dc
bench, the offset deck at reltol 2e-5 and 50 steps a slot, and block benches that carry only
the sections of the switch driver whose lines reach their switches. The first eight dc runs
ended after 24 to 29 minutes, the rows as a whole took 71 minutes and the planted faults 18,
with the model fault's six model runs in three pairs one after the other.

The parameter benches cost about twice the 258 s of the CI run at 442c2ef, because the
transfer bench carries Cs2 and its switches on y1 and reads both the held y1 and Ci1, the
second integrator has three benches of its own, and every bench on the driver carries the
sections of its lines (32 to 94 transistors). The dc bench allows 90 minutes a run. The whole run is
well above the 30 minutes that CI aims at and within CI's limit of 120 minutes on 8 cores, but
on a 2-core machine it would not finish within that limit.

## Open items

Five items stay open in `signoff/pending`. The offset of the extracted core has been judged
at tt only, and its margin at ss_cold and ff_hot is not known. At ff_hot, 250 kHz and an
input common mode of 0.6 V the first integrator lost 2.6 % of the largest DAC step's charge
before the feedforward capacitor was added (gain bench with two integrator1 instances,
2026-12-20), and that case has not been run again since.

The gain, energy and offset benches of the locked rows still drive lvfia1 from ideal phase
pulses. On the current switch driver, with integrator1's own gates and Cs2 on y1, the gain
and energy rows are met (lowest gain 49.54 dB extracted at tt, 250 kHz, energy ratio 0.969
to 1.002), but the offset over the first 20 extracted seeds at tt reads a sigma of
0.351 mV against 0.203 mV on ideal pulses, with mean + 3 sigma at +1.113 mV, outside the
row's 1 mV (the other 10 seeds were not run), and the three decks
cost 2.4 to 4 times their CPU. Timed again at tt with the driver in sections, beside the
current decks, they took 3.0 to 3.8 times as long (the offset deck at reltol 2e-5 and 50 steps
a slot), by estimate about six more CPU hours for CI. Seed 2 of that offset deck read -2.42 mV at
2 MHz at reltol 2e-5 and -0.33 mV at 1e-4, against -0.12 mV on ideal pulses, so the deck on the
driver moves by millivolts with the solver's tolerance, for a reason not yet found (runs
outside the configurations, 2026-12-21). The gain bench on the driver also
showed that an input step reaches the next sample's auto-zero through the tr1 and az1 edge,
a path the dac steps of the whole circuit share, and the instant at which the transfer bench
reads the held y1 against the opening of amp1 on the same clk edge is not checked. Both are
listed. At 250 kHz the whole circuit's loop fit keeps a two-sample memory (m 0.0082) whose
cause is not found.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block |
| `layout/` | the layout script of the drawn core |
| `rtl/` | the phase generator |
| `model/` | the real-number model of the modulator and its ideal parameter file |
| `flow/` | the OpenROAD flow settings and script of the phase generator |
| `benches/` | ngspice benches, one per figure group |
| `texel_gauge/` | measurement code run by the command benches |
| `scripts/` | sizing sweeps, synthesis and netlist conversion |
| `signoff/` | the sign-off configurations (`modulator.toml`, `lvfia.toml` for the drawn core and `crossed.toml` for the crossed corners), the locked limits and the pending list |
| `tests/` | tests of the measurement code, logic benches and planted faults |
| `doc/` | the datasheet with its plots and recorded results (`doc/results`, generated), design review, design failures, the generated sizing tables |
