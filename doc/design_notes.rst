Design notes
============

Each design failure met while building the converter, with its cause and fix.

Phases
------

**Early phases inverted.** The first cut of ``phases`` gave p1e low while p1
was high. The early branch had three inversions after the NOR, the late branch
four. The early outputs were swapped with their complements.

**Non-overlap short at ff_cold.** Two gate delays and one delay cell gave
1.93 ns between p1 falling and p2e rising at ff_cold, against the 3 ns the
switches need. The delay cell's MIM load was raised from 3.7 um to 5.8 um
square, which gives 3.23 ns at ff_cold and 8.5 ns at ss_hot (ngspice, phases
alone, a 2 MHz clock with 0.5 ns edges).

Fine stage
----------

**Integrator sign.** The first stage-1 netlist put each side's Ci1 on the
opposite output, as for an inverting integrator. With bottom-plate sampling of
the input in p1 and the levels in p2 the charge raises the output on its own
side, so x1 fell by 87.5 mV a cycle where it should rise. Ci1 and Ci2 now
close each side on its own output and the summing nodes enter the amplifiers
crossed. A stage-1 charge check (50 mV input, k = 0, v held low) then gave
88.7 mV a cycle, which is 0.5 x 175 mV times the capacitor ratio.

**Capacitor ratio.** The kit's cap_cmim adds 40 aF for each micrometre of
perimeter, so a 5.77 um unit is 50.9 fF and Ci1 (32.66 um square) is 1605 fF,
and C11/Ci1 is 0.507, not 0.5. The loop's CoI weight does not depend on the
integrator gain, and C11, C12 and C22 are built from the same unit, so the
coarse and fine weights keep their ratio.

Simulation time
---------------

**Step limit.** A stage-1 deck with ``tran 1n 6.1u 0 2n`` took 88 s for
6.1 us, because the 2 ns step limit forced about 500 points a clock. Without
the limit and with trap integration at the default reltol the same deck takes
about 3.5 s a microsecond. Device evaluation is 92% of the time, so the
converter's CPU time follows its transistor count and its edges per clock.

Integrator amplifiers
---------------------

**CMFB replica off by 20 mV.** The fold sink was one 10 um device in two
fingers and its replica a single 2 um device, and the kit's current per width
depends on finger width. Both are now built from identical unit fingers scaled
with ``m``.

**Replica feeder error.** The replica's PMOS feeder saw a different drain
voltage from the output sources, a 3.6% current error and about 4 mV of output
common-mode error. A cascode on the feeder, gated by ``vbpc``, brought the
error to 1.5 mV or less.

**Gain of 52 to 58 dB.** Long NMOS channels in sg13_lv have a low output
resistance (4 uS for an L = 4 um sink). A cascode on each fold sink brought the
gain to 67 dB at tt.

**Gain collapse at ss_hot.** At ss_hot and the low end of the input common-mode
range the gain fell to 46.7 dB. The cascode-gate diodes ran in strong inversion
and drifted the wrong way with temperature, which pushed the fold node to
0.49 V. Stacked diodes that track the devices they bias, with the drain voltage
set by a triode device, fixed it (61.9 dB at ss_hot).

**Timestep too small.** The amplifier transients stopped at clock edges on the
bias nodes. The benches set ``abstol=1e-11`` and the bias nodes carry 1 to 5 fF
of wire load.

**ota2 loop-gain dummy.** An open-loop dummy amplifier used to load the cut
loop added Miller capacitance, and the feedback factor read 0.25 instead of
0.53. Its outputs are held by 10 pF.

Coarse stage
------------

**Port named gnd.** ngspice takes ``gnd`` as ground, so a switch driver port
of that name shorted every move to vssa and every negative input gave k = -8.
The port is now ``low``.

**SR latch loading the StrongARM.** The latch loaded the two outputs unequally,
so decisions of +-0.5 mV repeated the previous one. Inverters now sit between
the StrongARM outputs and a NOR latch with a low switching threshold.

**Kickback through the bottom switches.** A 4 um replica bottom switch let
``vr`` move about twice as far as ``vx`` at the tail edge, and -145 mV gave
k = -3. The replica bottom now carries switches that add up to the whole
array's, with off dummies for the vref and vssa switches.

**Slowing the kickback.** A weak tail, and separately a slow tail gate, gave
about 6 mV of hysteresis because the outputs lingered near mid-supply. The fast
4 um tail was kept.

**Undecoupled vref in the ramp testbench.** The bench's vref had only junction
capacitance behind 100 Ohm and the run stopped with a timestep too small. The
bench now decouples it with 2 pF, as the converter does.

**Looser tolerance gave wrong codes.** With reltol 2e-3 the ramp returned
k = -8 at -210 mV. The ramp runs with gear at reltol 1e-3.

**Timestep too small in mismatch samples.** In the first whole sign-off run,
10 of the 32 sar_ramp runs (tt sample 8, ss_hot samples 1 and 2, ss_cold
sample 8, ff_cold samples 1, 2, 4, 5, 6 and 8) stopped with a timestep too small, each
within the first 0.4 ns of a clock edge, with ngspice naming vref or no node.
The stops are not a fault of the circuit: each moves or goes away when the time
grid changes. The tt sample 8 deck stopped at 20.30 us alike with itl4 = 100,
gmin = 1e-11, maxord = 2, abstol = 1e-11, vntol = 1e-5, delmin = 1e-15 and a
0.5 ns print step, and ran through with a 25 ns step limit or reltol 8e-4.
Checked at nine of the stopping points: 0.1 fF on every node (cshunt) let eight
through, 1 fF eight, trap with 0.1 fF eight, 0.2 fF on the comparator's latch
stack nodes alone three, a 1 ns logic delay in d_cosim six, and gear at reltol
1e-4 four, with four of its runs failing the operating point. No single setting ran all of them through. The benches run a deck that stops
so again with the next of three settings (sar_ramp: gear with a 50 ns, then a
25 ns step limit, then reltol 8e-4), never looser than reltol 1e-3, and say in
the log which attempt ran through. At ff_cold, samples 2, 4 and 8 stop under
all three; sample 8 ran through with 0.1 fF on every node, and sample 2 stopped
under four more settings (0.1 and 1 fF on every node, trap). A longer list would
take sar_ramp's last corner past 40 min, so coarse_residue stays open until the
stops are understood. The stops do not repeat from run to run in every case:
ff_cold sample 4 stopped under all three settings in one run and ran through on
the third in the CI run at commit dcaea18, where samples 2 and 8 stopped under
all three. In the same run convert_edge at ss_hot
stopped alike at 35.5 us, in clock 65 of the modulator; trap at a 20 ns step
ran through that point, trap at reltol 8e-4 stopped earlier, at 17.3 us.

Coarse core layout
------------------

**Top-plate load of the drawn array.** The first array had the vx units in the
outer columns (X R R X), joined by TopMetal2 over the replica. The extraction
gave 36.7 fF on ``vx`` (16 fF of it to ground) and a unit step of 51.8 mV at
tt, against 57.1 mV on the schematic. With the columns in the order R X X R the
vx units join in TopMetal1 and leave the array through one short TopMetal2
exit at the half unit. This gave 27.7 fF and 53.3 mV. The absolute step turned
out not to matter much, because the sampled input and the steps share the
array's gain.

**Comparator offset from the channel routing.** With the comparator's devices
in schematic order and the array's bottom-plate lines landing in its channel,
its latch nodes carried 23 to 45 fF of wiring each, unequally (``dp`` 25.7 fF,
``dq`` 23.5 fF), and ``vr`` had 2.2 fF to the tail and 2.1 fF to ``clkb``
against 0.7 and 0.1 fF on ``vx``. The extracted ramp (tt, mismatch samples 1
and 2) then read one step high at every input just above a level, a wrong
decision with ``vx`` 23 mV above ``vr``, and gave a residue of 62.5 mV in both
samples. The comparator now stands beside the array in two halves mirrored
about the tail, and the tracks of ``dp``, ``dq``, ``outp`` and ``outn`` keep
empty tracks beside them (11.5 and 10.6 fF on ``dp`` and ``dq``, 19.2 and
20.8 fF on ``outp`` and ``outn``).

**Replica load.** After that fix the ramp still read one step high in sample 1
(62.5 mV) and at three inputs in sample 2 (36.3 mV). The replica columns are
joined by a TopMetal2 frame over the top dummy row, which gave ``vr`` 14.8 fF
to ground against 7.7 fF on ``vx``. The replica then passes a smaller share of
the input than the array, while the steps use the array's share alone, so the
last level at -VREF/2 sat 8.4 mV low (sar_core_step at tt, input-referred,
against -0.2 mV on the schematic). Wider gaps between unit and replica columns
and inside the dummy ring took the coupling of ``vx`` into ``vr`` from 6.2 fF
to 3.5 fF but left the error. ``vx`` now has a like TopMetal2 frame under the
bottom dummy row and up the left dummy column, which brings the error to
-2.0 mV at tt, -2.6 mV at ss_cold and -1.6 mV at ff_cold. The unit step falls
to 51.7 mV at tt. The extracted ramp then gave 42.3 mV (sample 1) and 40.3 mV
(sample 2), against 40.3 mV and 38.3 mV on the schematic.

**Generated buried layer.** The kit's deck adds nBuLay under any NWell more
than 3 um across (the NWell shrunk by 1.5 um and grown by 0.5 um). Next to the
nBuLay that ntap1 draws, this left a sliver narrower than 1 um (NBL.a). The
NWell of a row is now at most 2.95 um tall, so fingers are at most 2.2 um wide.

**Latch-up spacing.** A run of ten PMOS with one tap placed P+ active more
than 20 um from its tie (LU.a). Every run of seven devices now starts with a
tap.

Sequencer
---------

**Wide d_cosim port hung ngspice.** The Icarus link keeps one 32-bit word for
each port, so a 55-bit output hung the first time a bit above 31 was high. The
wrapper splits its outputs into ports of 32 bits or less.

**Ninth decision lost.** Clearing the units on the edge that raises ``track``
is also the edge that reads the ninth decision, so a clear with priority
dropped it. ``clear`` now resets only ``up`` and ``dn``.

**A report before the first conversion.** ``valid`` pulsed at the first clock
0 after reset. A flag set at clock 127 now gates it.

**Output latency.** A serial multiplier for the fine weight delivered the code
in clock 19 of the next frame, which made every transistor-level run simulate
19 more clocks. A canonical-signed-digit constant multiplication, registered at
the end of clock 0, gives the code in clock 1. It was checked against the serial
result for every fine value and k.

**Loop overload above 0.875 of full scale.** The ideal second-order loop
overloads above a fine input of 0.875 and then decodes up to 291 LSB16 wrong.
The decoding test covers inputs up to 0.85 of full scale and keeps the full
range as a listed expected failure. The coarse residue stays below 0.8 of full
scale.

Converter
---------

**Frame alignment in the converter testbench.** The first convert deck took
the first rising edge after reset as the start of clock 0, but the counter
already holds 0 through the clock in which reset ends. The power window and the
end of the run were one clock late. The testbench now starts frame 0 at the
last rising edge before reset is released.

**Converter deck time missed.** The whole-converter deck (620 transistors,
the sequencer in d_cosim) took 1271 s of CPU for power-up and one frame at tt
in a timing run of an earlier revision (ngspice 45, one thread, trap at reltol
1e-3): about 300 time points a clock at 27 ms a point, almost all of it in the
PSP device evaluation. The CI run at commit dcaea18 took 2197 to 2221 s for the
same at tt, one thread each with the other cores busy. Power-up and two frames
therefore need between 42 and 70 min on one core, against the 12 min aimed
at. Three attempts did not close it: a 2 ns step limit (500 points a clock),
trap integration at reltol 1e-3 (kept, about 10% faster than gear), and chgtol
of 1e-12 or 1e-13 (fast, but the SAR read k = -8 at -387.1 mV and runs stopped
with a timestep too small). trtol, itl4 and device bypass made no difference.
The miss stands in ``signoff/pending`` as ``deck_time``; the benches convert
one frame each.
