Design failures
===============

Each entry gives what failed, its cause and the fix.

Whole-circuit run too slow
--------------------------

The first whole-modulator run (tt, 2 MHz, reltol 1e-4, maximum step of
1/40 clk) took 44 s of CPU per sample, so 256 samples would have taken three
hours. The device evaluation took 4 ms per Newton iteration for about 310
transistors, and the step control kept 90 points per clk period, half of them
within 2 ns after the rising clk edge. The dc bench now runs at reltol 1e-3 with
a maximum step of 1/5 clk, which halved the points, and the switch drivers were
reduced to two inverters per phase line.

Co-simulation time reversal
---------------------------

d_cosim reports "time reversal" and "XSPICE time is behind vtime" when ngspice
rejects a time step after the logic has been advanced to a clock edge. The
phase edges in the first whole-circuit waveform (tt, 2 MHz, four samples)
cross mid-rail 0.13 ns after their clk edge on every sample, which is the
logic's 10 ps delay plus half of the bridge's 200 ps edge, so the messages are
left as they are. A phase
generator that reacted to analog inputs would need a smaller step near its
events.
