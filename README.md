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

## Results

Every figure below was made by `signoff run` inside `.ci/run` on a clean clone on 2026-12-20
(the run of the Simulation budget table). Every bench that holds lvfia1 simulates its drawn
layout, extracted by Magic with capacitance only, and the other blocks are schematics. No
figure comes from the model yet. The worst value over the row's corners and inputs is given.
Corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, -40 °C, worst-case passives) and ff_hot
(1.32 V, 85 °C, best-case passives).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| dc_2m, weighted mean error, 2 MHz | at most 1 %FS | 0.139 %FS | ss_cold, dcin -0.6 | extracted lvfia1 | met |
| dc_2m_swing1, held y1 peak, 2 MHz | at most 400 mV | 284 mV | ss_cold, dcin +0.6 | extracted lvfia1 | met |
| dc_2m_swing2, held y2 peak, 2 MHz | at most 400 mV | 155 mV | ss_cold, dcin +0.6 | extracted lvfia1 | met |
| dc_250k, weighted mean error, 250 kHz | at most 0.5 %FS | 0.139 %FS | tt, dcin ±0.6 | extracted lvfia1 | met |
| dc_250k_swing1, held y1 peak, 250 kHz | at most 400 mV | 260 mV | tt, dcin -0.6 | extracted lvfia1 | met |
| dc_250k_swing2, held y2 peak, 250 kHz | at most 400 mV | 124 mV | tt, dcin -0.6 | extracted lvfia1 | met |
| gain, lvfia1 at the end of amplification | at least 40 dB | 42.50 dB | ff_hot, 250 kHz | extracted lvfia1 | met |
| energy_ratio, lvfia1, 250 kHz over 2 MHz | 0.8 to 1.5 | 0.970 to 0.997 | every corner | extracted lvfia1 | met |
| offset, first integrator, 30 seeds | ±1 mV at 3 sigma | 0.611 mV (mean 0.005 mV, sigma 0.202 mV) | tt | extracted lvfia1 | met |
| power, 1.2 V, 2 MHz | at most 50 µW | 28.1 µW | tt | extracted lvfia1 | met |
| stability1, first integrator overshoot | at most 5 % | 0 % | every corner, both rates | extracted lvfia1 | met |
| stability2, second integrator overshoot | at most 5 % | 0 % | every corner, both rates | extracted lvfia1 | met |
| startup, cycles until both biases settle | at most 4 | 2 | ss_cold, 2 MHz | extracted lvfia1 | met |
| logic_bench, failures of the phase generator bench | 0 | 0 | Icarus | RTL and gates | met |
| logic_reset, unknown outputs after reset | 0 | 0 | Icarus | RTL and gates | met |
| model_sndr, agreement | | | | | model not built |
| route, setup and hold slack | | | | | flow not built |

The dc error is 0 at dcin 0 on every corner because the bitstream alternates exactly. The
start-up row settles in one cycle everywhere but ss_cold at 2 MHz, where lvfia1's stored
pmos bias moves by 1.6 mV after the first auto-zero. `doc/startup_biases.png` (made by `make
plot-startup` from four runs of the start-up bench outside signoff on 2026-12-20) shows the
four stored gate biases of both amplifiers against the auto-zero count at ss_cold and ff_hot.

The mean and sigma of the offset come from the same 30 seeds. On the schematic, before the
core was drawn, the same seeds read -0.753 mV at tt, -0.882 mV at ss_cold and -1.345 mV at
ff_hot (`signoff sim` outside CI). The extracted core was run at tt only, where the locked row
is judged, and the margin wanted elsewhere is listed in `signoff/pending`.

The benches print more figures beside their rows, from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain around a held output of ±0.2 V, 250 kHz | 44.89 dB | 45.00 dB | 42.11 dB |
| charge into Ci1, smallest DAC step, 2 MHz (ideal 60 fC) | 59.92 fC | 59.91 fC | 59.93 fC |
| charge into Ci1, largest DAC step, 2 MHz (ideal 960 fC) | 958.6 fC | 958.7 fC | 958.2 fC |
| ratio of the two relative transfers, 250 kHz | 0.9991 | 0.9989 | 0.9982 |
| lvfia1 energy per sample, 250 kHz | 7.22 pJ | 5.53 pJ | 9.00 pJ |
| lvfia1 energy per sample, 2 MHz | 7.41 pJ | 5.69 pJ | 9.03 pJ |
| y1 common mode at the first amplification, 2 MHz | 536 mV | 483 mV | 552 mV |
| y2 common mode at the first amplification, 2 MHz | 492 mV | 523 mV | 442 mV |
| comparator decision time, 1 mV at 0.5 V common mode | 0.44 ns | 1.39 ns | 0.27 ns |

The power bench splits the 28.1 µW at tt into 7.5 µW for the phase generator (48 kit cells
at transistor level, 32 MHz clock) and 20.9 µW for the analog core with its switch drivers.
refp sources 7.38 µA and refn sinks 8.60 µA.

### Loop coefficients

The dc bench fits the held outputs of each run against its own bitstream (samples 32 to 255)
to y1(n) - y1(n-1) = a1 (u - (1 - m) D(n) - m D(n-1)) and y2(n) - y2(n-1) = a2 (y1(n) - b D(n)),
each with a constant term. In the same CI run:

| Coefficient | Loop equation | 2 MHz, every corner and input | 250 kHz, tt |
|---|---|---|---|
| a1, from the input (dcin ±0.6) | 0.2 | 0.199 to 0.199 | 0.201 to 0.201 |
| a1, from the DAC | 0.2 | 0.199 to 0.199 | 0.201 to 0.201 |
| m, late share of the DAC step | 0 | 0.0009 to 0.0026 | 0.0100 to 0.0132 |
| a2 | 0.25 | 0.252 to 0.257 | 0.253 to 0.258 |
| b | 0.2 | 0.191 to 0.197 | 0.189 to 0.194 |
| rms left over, y1 and y2 | | 0.16 and 0.33 mV or less | 0.38 and 0.40 mV or less |

The held y1 peak at ±0.6 FS (up to 284 mV) is above the 192 mV of the noiseless loop equation
started from rest. In the loop equation itself, a first decision taken the other way at
y2 = 0 gives 240 mV, and a later decision taken with y2 within a fraction of a millivolt of
zero can lengthen a run of equal bits further, so the peak depends on the path that the
solver's rounding picks, not on the coefficients.

Rows not yet met, and every part not yet built, are listed in `signoff/pending`, which CI
prints at the end of each run.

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

In the CI run `signoff/lvfia.toml` read:

| Row or check | Limit | Worst | Where |
|---|---|---|---|
| DRC, kit's KLayout deck | no error | no error | |
| LVS, Magic and netgen | match | match | |
| gain, extracted | at least 40 dB | 42.50 dB (43.99 dB on the schematic) | ff_hot, 250 kHz |
| energy_ratio, extracted | 0.8 to 1.5 | 0.970 to 0.997 | every corner |
| offset, extracted, 30 seeds | ±1 mV at 3 sigma | 0.611 mV (mean 0.005 mV, -0.602 mV at minus 3 sigma) | tt |
| coupling, largest difference between partners | at most 0.2 fF | 0.0018 fF | |
| planted layout fault (the nmos half of the pmos gates' diode switch drawn at 0.13 µm) | caught | caught by LVS | |

Summed from the extracted netlist of the same CI run, partners differ more in their capacitance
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
whose two integrator1 instances see the common-mode step at X1. Gain did not move. The charge
moved into Ci1 by the smallest and the largest DAC step, relative to its ideal value, was:

| Corner, rate | 0.4 V small | 0.4 V large | 0.6 V small | 0.6 V large |
|---|---|---|---|---|
| ss_cold, 250 kHz | 0.9993 | 0.9980 | 0.9988 | 0.9976 |
| ss_cold, 2 MHz | 0.9998 | 0.9995 | 0.9996 | 0.9994 |
| ff_hot, 250 kHz | 0.9976 | 0.9959 | 0.9928 | 0.9738 |
| ff_hot, 2 MHz | 1.0002 | 0.9992 | 1.0000 | 0.9981 |

Since the core was drawn, `signoff/crossed.toml` simulates the extracted lvfia1. In the CI run
its lowest gain was 43.80 dB and its lowest large-signal gain 43.60 dB (ff_low_hot, 250 kHz,
against 45.57 and 45.25 dB on the schematic), the energy ratio 0.968 to 1.000 and the
decision time at most 1.60 ns (fs_low_hot). No block stopped working and no row was missed at a crossing. The first cut's gain was lowest
at ff_low_hot (41.1 dB) and ss_high_cold (41.9 dB), within 2 dB of the row, and the input pair
of lvfia1 was resized for it, so CI holds the gain, the large-signal gain and the overshoot at
those two crossings, and the energy ratio and the decision time at all eight
(`signoff/crossed.toml`). At ff_hot, 250 kHz and 0.6 V the largest DAC step loses 2.6 % of its
charge, because the common-mode step takes the floating nmos gates below vss, where the off
nmos switches conduct. That is not mended yet and stands in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make run` | runs the whole modulator at the typical corner, 2 MHz, dc input +0.3 of full scale, 256 samples, and prints its figures |
| `make test` | runs the tests (`python3 -m pytest -q tests`) |
| `make bench-NAME CORNER=tt` | runs one bench at one corner through signoff |
| `make pilot` | the timed 16-sample whole-circuit run at ss_cold |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make check` | build, sign-off, tests and the pending list, as CI runs them |
| `make sweep-gmid`, `make sweep-delay` | the sizing sweeps, which rewrite `doc/tables/` |
| `make layout` | writes the drawn core, `build/gds/lvfia1.gds` (part of `make build`) |
| `make plot-layout` | rewrites `doc/lvfia1_layout.png` from the drawn core |
| `make plot-startup` | runs the start-up bench at ss_cold and ff_hot, both rates, outside signoff, and rewrites `doc/startup_biases.png` |

The project needs `signoff`, the sign-off tool of the chip team, on the PATH, with ngspice,
Icarus Verilog, Yosys, KLayout, Magic and netgen and the IHP SG13G2 PDK under `$PDK_ROOT`.
The layout script needs the Python packages gdstk and klayout (`requirements.txt`). Only a `signoff run` whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, which is not a sign-off.

## Ports of modulator

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) analog and logic supply, -40 to 85 °C |
| clk | input | master clock, 16 times the sample rate (32 MHz at 2 MHz, 4 MHz at 250 kHz) |
| en | input | enable, active high, released between rising clk edges; low resets the phase generator, holds both Ci at their common-mode charge and clears the latch |
| fs_sel | input | static rate select, 1 for 2 MHz and 0 for 250 kHz; no phase depends on it, because every phase is counted in clk periods |
| inp, inn | input | differential input, 0.5 V common mode (0.4 to 0.6 V), full scale ±0.6 V differential |
| refp, refn | input | 0.8 V and 0.2 V; each must be driven with a source resistance of 100 Ω or less |
| bit | output | modulator output, valid from slot 1 to slot 13 of each sample |

The reference source resistance matters because the DAC and the auto-zero precharge draw a
signal-dependent charge from refp and refn. At 2 MHz the power bench measured 7.65 µA out of
refp and 9.06 µA into refn at tt.

## Timing

One sample is 16 slots of one clk period. The phase generator (`rtl/phase_gen.sv`) decodes
every phase from a 4-bit Gray counter and two falling-edge registers.

| Slots | First integrator | Second integrator | Comparator |
|---|---|---|---|
| 0 | Cs1 opens, X1 side at the slot start, input side and reservoir at mid-slot | reset, gates precharged | deciding |
| 1 | amplify u - D | auto-zero | D in use |
| 2 to 6 | amplify | Cs2 tracks y1 | |
| 7 | hold | Cs2 opens, X2 side at the slot start, y1 side and reservoir at mid-slot | |
| 8 | reset, gates precharged | amplify y1 - bD | |
| 9 | auto-zero | amplify | |
| 10 to 13 | Cs1 tracks input | amplify | |
| 14 | Cs1 tracks input | hold | strobe |
| 15 | Cs1 tracks input | hold | deciding |

After en rises the generator starts in slot 7, so lvfia1 is reset and auto-zeroed in slots 8
and 9 before its first amplification, and a flag register clocked by the counter holds amp2
off until lvfia2 has been auto-zeroed once.

Cs2 keeps the y1 of the instant its X2 side opens, at the start of slot 7, and the comparator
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
step rejected across an edge ended one run with "timestep too small". The breakpoints raised
the time points per clk period from 22.5 to 56 and a 256-sample run at 2 MHz from 920 to
1010 s to 1410 to 1575 s of CPU (the two CI runs of 2026-12-20 before the core was drawn),
with fewer Newton iterations per point. The extracted lvfia1 (53 transistors as Magic sees
them, with every finger and dummy apart, and 305 wiring capacitors) and the shorter step
limit raised it again, to 2181 to 2337 s at 2 MHz and 2629 to 2653 s at 250 kHz, at about the
same number of time points per clk period (the CI run of 2026-12-20 with the drawn core).

Most time points fall in the slots that hold a phase edge (30 to 66 points against 4.5 to 5.4
in the others, tt, 2 MHz, dcin +0.3). After each edge the step is set by the charge error of
small devices (driver gates, the diode source nodes of both amplifiers, the inverter drains
while the cascodes are off), whose floor is chgtol. The dc bench runs at reltol 1e-3 and
chgtol 3e-14, which cut the time points by a fifth against the default with the same error at
tt, 2 MHz, dcin +0.6 (0.0917 % FS over 256 samples). ngspice lowers trtol from 7 to 1 in any
circuit with an XSPICE device, and the co-simulated benches set `xtrtol=7` to undo it. At dcin
±0.6 the bitstream of any reltol 1e-3 run leaves that of a reltol 1e-4 run after about ten
samples, because some decisions are taken with y2 within 0.5 mV of zero. The weighted mean
stays within 0.02 % FS of it, but the held peaks follow the path (242 to 308 mV for y1 at tt,
2 MHz, dcin +0.6, read in the middle of slot 7 before the held reads moved).

| Figure, CI run on a clean clone with the drawn core, 2026-12-20, 8 cores | Value |
|---|---|
| one 256-sample dc run on the extracted core, CPU time | 2181 to 2337 s at 2 MHz, 2629 to 2653 s at 250 kHz |
| time points per clk period, Newton iterations per point | 58.9 to 66.7, 2.51 to 2.58 |
| one start-up run (10 samples after 16 us of reset), CPU time | 177 to 189 s |
| whole `.ci/run`, wall time | 108 minutes (6477 s) |
| whole `.ci/run`, CPU time (user and system, every process) | 691 minutes (685.8 user, 5.0 system), 468 of them in the twelve dc runs |
| projected wall time on 2 cores | about 345 minutes, above CI's 120-minute limit |

The dc bench allows 90 minutes a run. The whole run stays far above the 30 minutes that CI aims
at because of the twelve whole-circuit runs, which take two thirds of its CPU, and on a 2-core
machine it would not finish within CI's limit. That projection divides the CPU time above by
two and is not a run on 2 cores.

## Parts not built yet

These parts are specified and listed in `signoff/pending`, each with its rule.

| Part | Rule it must meet |
|---|---|
| real-number model (SystemVerilog, Icarus) | SNDR of at least 80 dB at -3 dBFS and OSR 128 at the worst corner and both rates, with its parameters from the corner benches, and a weighted mean within 0.3 % FS of the transistors on the dc bench. It must carry the signal-dependent drop of refp and refn across their 100 Ω source resistance. |
| phase generator flow (OpenROAD) | routed with no violation, no negative setup or hold slack at the slow and fast corners with a 5 % derate. The flag register that holds amp2 off is clocked by a counter bit today and becomes a third falling-edge register on clk first, so that the flow needs no generated clock. |
| planted fault of the model | one circuit fault that moves a figure of the model, caught by the model's SNDR row or the agreement row. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block |
| `layout/` | the layout script of the drawn core |
| `rtl/` | the phase generator |
| `benches/` | ngspice benches, one per figure group |
| `texel_gauge/` | measurement code run by the command benches |
| `scripts/` | sizing sweeps, synthesis and netlist conversion |
| `signoff/` | the sign-off configurations (`modulator.toml`, `lvfia.toml` for the drawn core and `crossed.toml` for the crossed corners), the locked limits and the pending list |
| `tests/` | tests of the measurement code, logic benches and planted faults |
| `doc/` | design review, design failures, the generated sizing tables, the start-up plot and the picture of the drawn core |
