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
integrator gains, only on the feedback ratios C12/C11 and C22/C21. C11 and C12
are built from the same 5.77 um unit, so their ratio holds.

**C22 against C21.** C21 was one 8.16 um square (101.2 fF at tt) and each half
of C22 one 2.04 um square (6.57 fF), so C22/C21 came out 3.9% above the 1/16 of
the areas. The CoI weight of those ratios is 6098.6 counts a full scale against
the 6103.93 in the sequencer, an error of 0.45 LSB13 at every coarse
transition. C21 is built as sixteen 2.04 um units a side (105.1 fF), so that
both ratios are whole units. For one stop it went back to the 8.16 um square,
because convert_edge at ss_cold read +18.9 LSB12 with the unit build. The same
error came back with the square, and its cause was the loop comparator's clock
gate (Runt clock on the loop comparator, below). The capacitances are from an ngspice AC check of the
kit's cap_cmim at tt.

**Runt clock on the loop comparator.** convert_edge at ss_cold read code 2416
or 2418 for 32.25 mV (ideal 2114, k = 1, fine -1250), an error of +18.9 LSB12,
in the CI run of commit 492d7f9 and in two ngspice runs of its deck with the
waveforms saved (the core's wire loads placed in the core, and by name from
the testbench). ``len`` rose 0.8 ns after the falling clock edge of clock 16,
while p1 stayed high for another 10 ns at ss_cold, so the gate (p1 and ``len``)
passed a 10 ns runt clock. The comparator decided on the second integrator's
reset output, which is zero, and ``v`` fell 2 ns after ``len`` rose. The
sequencer had already read the forced +1 on that edge, but stage 1 took -1 as
its level for the rest of clock 16, so the fine sum came out 224 counts (2 x 112)
away from the loop that the sequencer decodes. The runt decision has no input
to follow, so it moved with anything that touched the numerics (the wire-load
placement, C21, the amplifier rework), which first made those changes look
like the cause. ``en`` is now latched while the comparator's clock is low, by a
clocked inverter with a clocked keeper, so a ``len`` edge that meets a late p1
reaches the gate only in p2. The loop comparator testbench raises and drops
``en`` while the clock is high. The old gate gives errors = 1 there at ss_cold,
and the latched gate gives 0 at the four corners and the four crossings; the
project's row loop_gate holds it. With the latched gate, convert_edge at ss_cold
gave +0.279 LSB12 on the amplifiers of commit 492d7f9 and +0.091 LSB12 with the
amplifier rework and C21 of sixteen units (``signoff sim``, 1746 and 1766 s of
CPU).

Simulation time
---------------

**Step limit.** A stage-1 deck with ``tran 1n 6.1u 0 2n`` took 88 s for
6.1 us, because the 2 ns step limit forced about 500 points a clock. Without
the limit and with trap integration at the default reltol the same deck takes
about 3.5 s a microsecond. Device evaluation is 92% of the time, so the
converter's CPU time follows its transistor count and its edges per clock.

**Tolerance of cm_start.** The common-mode error depends on the switch charge
each clock, and a loose time step moves it. At tt, trap at reltol 1e-4 gave
1.9 mV (ota1) and 6.6 mV (ota2) in 178 s of CPU, reltol 1e-3 gave 2.9 and
7.7 mV in 70 s, reltol 1e-3 with trtol 10 gave 3.2 and 7.8 mV in 45 s, and
trtol 14 gave 0.6 and 5.4 mV. abstol 1e-10 with vntol 1e-5 moved ota1 by 2 mV.
KLU saved nothing. The bench ran trap at reltol 1e-3 with trtol 10 until
C21 was built from units. It then stopped at ss_cold at 0.57 us, during the
supply ramp, naming ``vref`` (CI run at commit 80e182a), and did so again with
gear and with rshunt of 1e11. At the default trtol it ran every corner through
(7.9, 7.4, 5.9 and 9.1 mV at tt, ss_hot, ss_cold and ff_cold, ``signoff sim``),
so the bench now keeps trtol at its default.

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

**Gain lost over the integrator swing.** At ss_hot and vcmi - 75 mV the ota1
gain was 61.9 dB at zero output but held 60 dB only within +-138 mV of
differential output, and gave 56 dB at +-215 mV (DC sweep with the
common-mode loop held). The fold node sat at 0.395 V and the top of the PMOS
cascodes at 0.857 V, so the NMOS cascode left saturation at the low end of the
swing and the PMOS cascode at the high end. In weak inversion at 125 C each
device needs about 0.15 V, so the sinks (now 10 x 8/2), NMOS cascodes (4 x 8/1)
and PMOS cascodes (6 x 4/1) were widened, and the diodes that set the cascode
gates were resized to the new current densities. The fold node is now 0.33 V
and the cascode tops 0.87 V, and the gain at +-215 mV is 61.7 dB at ss_hot
(ota1_ac). The offset rose from 3.0 to 3.7 mV (``|mean| + 3 sigma``, 30
samples at tt) and the supply current from 40.8 to 41.4 uA.

**Replica feeder out of saturation.** After the PMOS cascodes were widened,
the replica feeder's cascode still ran at its old current density, which put
``vbnp`` at 0.94 V and its PMOS source in triode at ss_hot. ota2_ac then
stopped with a timestep too small on ``vbnp``. The feeder cascode now has the
current density of the output cascodes and ``vbnp`` follows ``topp``.

**Refresh switches below the minimum width.** The ota2 refresh switches were
scaled from ota1's to 0.125 um with 0.0625 um dummies. The kit's model runs
them without a warning. They are now 0.3 um (NMOS) and 0.6 um (PMOS) with a
0.15 um dummy, and tests/test_device_sizes.py checks every sg13_lv instance.

**Refresh dummies fired early.** In cm_start on the modulator stages, the
output common mode settled 25 mV (ota1) and 44 mV (ota2) above ``vocm`` at tt,
against 3 mV for ota1 alone with ideal phases. ``p1b`` is made from ``p1``
inverted in phases and switches first, so the NMOS dummies turned on while
their switches still conducted and took no charge from the held nodes. The
refresh capacitors now open on their ``cmc`` side first through NMOS switches
with half-size dummies, and the output-side gates open two slow inverter
delays later, when the ``cmc`` side floats. With quarter-size capacitors ota2
still settled 16 mV low, so its sense and refresh capacitors were doubled
(8.0 mV at tt, worst of the four corners).

**Timestep too small in cm_start and ota2_ac.** cm_start stopped at ss_cold
during the supply ramp, with ngspice naming ``vref``, while ``vref`` stood at
1 V over unpowered level switches. The bench ramps ``vref`` with the supply.
ota2_ac stopped at ff_cold on a p1 edge at ``ibdut`` with 0.3 ns phase edges,
and also with a 1 ns step limit, gmin of 1e-15 or itl4 of 50. Its phases now
have 0.5 ns edges.

**Amplifier rework withdrawn and restored.** The rework above (wider sinks and
cascodes, the retuned bias chain, the refresh capacitors opened on their
``cmc`` side first through inverters inside each amplifier, and the legal ota2
switches) met ota1_ac, ota2_ac, cm_start and ota1_offset at every corner. It
was withdrawn for one stop, because the first CI run with it (commit 8d8cd93)
read +18.9 LSB12 in convert_edge at ss_cold. The landed amplifiers then gave the
same code, and the cause was the loop comparator's runt clock (Runt clock on
the loop comparator), so the rework is in again.

**Timestep too small in ota2_ac.** With gear, the clocked transient that sets
ota2_ac's cmfb hold stopped on the falling p1 edge at ss with bcs passives
(a crossing) with a 2 ns step limit, and at ss_cold with 1 ns. Trap ran every
corner and crossing through, and gave the same hold to 0.03 mV where gear also
ran, so the bench uses trap.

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

**What the ff_cold stops are.** The ff_cold sample 8 deck stops at 5.7998 us,
on the third time step after the corner of the clock pulse at 5799.5 ns (steps
of 0.1 ns and 0.2 ns, then every step from 0.4 ns down to 6.25e-20 s fails).
With ``set ngdebug`` ngspice reports that the Newton solution at vref is NaN
in each of those attempts. vref is only the first node after the two nodes
that sources fix, which is why the stops name vref or record no cause. The
NaN comes at every step size, with KLU as with the Sparse solver and with
pivrel 0.1, so it is not a badly conditioned matrix. Pausing the run at
5799.75 ns and resuming it with nothing altered ran it through with the same
node voltages, so the NaN depends on the integrator's history since the clock
corner and not on the state of the circuit. At the stop the comparator has
decided (cmp at 46 nV) and no node is marginal. The only nodes outside the
supplies are the floating middle node ``sa`` of the SR latch (55 mV above
vdda) and the clock gate's ``ckc`` and ``nc``, which the clock edge lifts 1 to
2 mV above vdda. A plain 2 pF capacitor on vref, the same behind an explicit
55 mOhm, and rshunt 1e9 each ran this deck through, but each changes the time
grid from the start, so none of them shows a cause. The testbench with refgen
at trap ran sample 8 past 5.8 us and stopped, again on a NaN, at 218.8 us,
and then ran through under gear at a 50 ns step. No fault of the circuit was
found, and the cause inside ngspice (a device stamp or an integration state
that is NaN) is not yet located. Because a second integrator moves the stops
further than a finer grid does, the ramp now tries gear at a 50 ns step, trap
at a 50 ns step and gear at a 25 ns step, each at reltol 1e-3. Trap gave the
same 32 codes as gear at tt sample 1. With these settings ff_cold sample 2
stopped under gear at 18.80 us and ran through under trap (34.3 mV).

**Probing the ff_cold stop.** The same 6 us piece of the ff_cold sample 8
deck, run from 0 with every change below, stopped at exactly 5.7998 us with a
1 GOhm resistor from the SR latch's middle node ``sa`` to vdda, from ``sb`` to
vdda, and from the clock gate's middle node ``nc`` to vdda, and with rshunt
1e13. With rshunt 1e13 the time grid already differs from the 14th time point
on, so the stop is tied to the state at that clock edge and not to the grid.
The piece ran through to 6 us with rshunt 1e11 and with no rshunt. The step
that fails would carry the clock across the adc_bridge threshold (about
5800.0 ns), and the events that follow (10 ps bridge delay, 100 ps d_cosim
delay) sit at the same times whatever the grid. The cause inside ngspice is still
not located, so the benches keep their attempt lists.

**Ideal clock source on the bridge.** The ramp testbench drove ``clk`` and
``rst_n`` straight from ideal sources, where the converter testbench has
100 Ohm behind each, and the ramp's stops fall on the third time step after a
corner of that clock pulse, where ``clk`` feeds both the adc_bridge and the
core's clock gate. With 100 Ohm behind the clock and the reset, as their
drivers give, the ff_cold sample 8 piece ran through to 6 us where every other
change of the circuit near the stop had left it stopping at 5.7998 us. The
testbench now feeds both through 100 Ohm. It is not the cure: in the CI run
of commit 8d8cd93, six of the 32 runs still stopped on their first setting
(tt samples 2 and 5, ss_cold sample 3, ff_cold samples 1, 2 and 8), each at a
clock corner, and ff_cold sample 8 ran through only on its third (gear at
rshunt 1e11). Every run gave a value. The converter frame of -387.1 mV at tt in
that run (on the amplifier rework), which stopped at 16.26 us on
its first setting, ran past that point with rshunt
1e11 and nothing else changed.

**Reference string in the ramp testbench.** The testbench fed vcm through
10 kOhm and vref straight from its pin, both stiffer than refgen, whose vcm
tap has 25 kOhm behind it. The testbench now instantiates refgen, with vref
from the pin through 100 Ohm into the string and its decoupling, so the
array's bottom charge at the start of each search is taken from the real tap.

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

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once at four crossings of
the specification's ranges, outside CI: ss at 1.32 V and -40 C (ss_cold_high),
ff at 1.08 V and 125 C (ff_hot_low), and the passives at the opposite extreme
from the transistors (ss_hot_bcs is ss at 1.08 V and 125 C with bcs passives,
ff_cold_wcs is ff at 1.32 V and -40 C with wcs passives). The ramp and one
converter frame then run at ff_hot_low, where the first amplifier's gain and
the common-mode error came out worst. The block figures below come from
``make crossed`` on the schematic with estimated wire loads, run on the blocks
as they stand (amplifier rework, latched loop-comparator gate, ota2_ac on
trap).

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - ota1 gain, worst of nine cases (dB)
     - 68.6
     - 60.6
     - 61.7
     - 69.7
   * - ota1 UGBW (MHz)
     - 49.9
     - 34.3
     - 33.5
     - 50.5
   * - ota1 phase margin (deg)
     - 69.2
     - 67.4
     - 68.7
     - 67.8
   * - ota2 loop phase margin (deg)
     - 81.7
     - 81.3
     - 81.6
     - 81.7
   * - cm_start (mV)
     - 6.2
     - 14.4
     - 8.6
     - 7.8
   * - loop comparator decision (ns), errors
     - 0.86, 0
     - 0.80, 0
     - 1.26, 0
     - 0.55, 0

Every row holds at every crossing. The ota2_ac transient at ss_hot_bcs had
stopped with a timestep too small under gear, so the bench now uses trap
(Integrator amplifiers). No block was changed for the crossings. The ramp at
ff_hot_low, on the drawn core's extraction with conversions back to back, gave
42.3 mV in mismatch samples 1 and 2 (407 and 412 s of CPU). With the rework
but before the loop-comparator gate was latched, convert_edge there gave
+0.404 LSB12 at 71.25 uW (2309 s of CPU). On the final blocks the frame
stopped with a timestep too small under its first two settings (23.017 us and
52.259 us) and was ended by hand on its third, so that CI had the cores. The
deck of CI run G's ff_cold frame, given the ff_hot_low header, stopped again
at 23.017 us under trap and ran through under gear: k = 1, fine -1470, code
2123 against the ideal 2114, an error of +0.591 LSB12 at 71.22 uW (vref
11.94 uW), in 1604 s of CPU. The bench therefore tries gear first at
ff_hot_low too.

With the leaner unit drivers and the shared p2 switches (Fewer transistors a
time point) the ramp and the frame ran again at ff_hot_low (``signoff sim`` of
commit 2276271, the other blocks being unchanged). The frame ran through on
gear, its first setting: k = 1, fine -1474, code 2118 against 2114 (+0.279
LSB12), 71.26 uW (vref 11.95 uW), 1083 s of CPU. The ramp, on the new core's
extraction, gave 38.3 mV in mismatch sample 1 and 62.5 mV in sample 2 (208
and 211 s), within the 125 mV of coarse_residue and the 100 mV aimed at.
Sample 2 reads k one step high at seven inputs of the ramp, most of them in
its lower half (-500 mV gives k = -7), as if its thresholds sat 10 to more than
31 mV low there, where sample 1 gave 38.3 mV and the 32 runs at the locked
corners in CI run I at most 46.4 mV. The new core's mismatch samples
are not those of the old one, because ngspice draws in the order of the
instances, so the two cores were not compared on one sample, and the cause
of sample 2's shift was not traced.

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
the end of clock 0, gave the code in clock 1, at about 500 of the 962 cells.
The scaling is now serial again, one radix-4 digit of the weight a clock in
clocks 0 to 8 while the decimator is idle, so the code comes in clock 9 (786
cells) and the converter testbench runs 11 clocks past the frame where it ran 3.

**Loop overload above 0.875 of full scale.** The ideal second-order loop
overloads above a fine input of 0.875 and then decodes up to 291 LSB16 wrong.
The decoding test covers inputs up to 0.85 of full scale and keeps the full
range as a listed expected failure. The coarse residue stays below 0.8 of full
scale.

**Scaling at rest cost cells.** Holding ``partial`` with an enable after clock 8
(a multiplexer on each of its 15 bits) took the flow's synthesis from 1131 to
1248 cells, and 1225 with the over-range repair. Zeroing the digit instead of
the multiple and clearing ``partial`` outside clocks 0 to 8 gave 1158 cells and
16376 um2, against 16423 um2 before; letting ``partial`` decay by its own shift
gave 1130 cells but would have switched with the signal up to clock 16, where the
modulator starts to integrate. The sequencer clears it (each count from the flow's
synthesis report of ``signoff sim`` of seq_flow, or of the flow's synth step alone).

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
The miss stood in ``signoff/pending`` as ``deck_time`` until CI run I (Fewer
transistors a time point); the benches convert one frame each.

**Where the frame's time goes.** On power-up and 40 clocks of the convert deck
at tt and 21.3 mV (ngspice 45, one thread, trap at reltol 1e-3) there were
20501 time points, 5833 of them rejected, and 4.2 Newton iterations a point,
with 88% of the CPU in loading the matrix. Every clock took 300 to 334 time
points, in the search as in the modulator. In a modulator clock the steps
fall to 20 to 30 ps at each edge: the clock, p2e (3.2 ns after the rising
edge), p2 (8.3 ns), p1e (13.5 ns), p1 (15.8 ns) and v (16.3 ns), and the same
on the falling edge, and grow by doubling between them. Of the 334 points of
clock 17, 230 fall within 25 ns of an edge. The count does not shrink with
slower edges, because the truncation error scales with the edge time, so the
cost follows the number of distinct edges a clock and the transistor count.

**KLU and xtrtol.** On that piece ``.options klu`` alone took 0.95 of the
CPU and with ``set xtrtol=2`` 0.80, with the same loop decisions and both
integrator outputs within 41 uV at every clock. On whole frames with both
(convert_edge at every corner, the circuit of commit 250c240), the first
attempt stopped with a timestep too small at tt (24.02 us), ss_hot (11.76 us)
and ff_cold (52.26 us), where one frame of seven stopped in the CI run at
commit dcaea18. A stop costs the time run so far and a whole second frame, so
neither option was kept. On the ramp (tt sample 1) gear with both options
and trap with both options gave the same 32 codes as the bench, with 33179
and 28911 accepted points against 32582 for trap alone.

**Ramp conversions back to back.** Each ramp conversion took 16 clocks,
although the search stops after five or six decisions on average, so the
array sat held for half the run. The ramp's wrapper now starts the next
conversion at the edge after the search stops and drives the conversion index,
from which the testbench forms the input, and the testbench ends its transient
with ``stop when`` once the 32nd conversion is logged. With four clocks of
tracking, as before, tt samples 1 and 2 gave the same 64 codes as the fixed
frame, in 266 and 274 s of CPU against 323 and 330 s (``signoff sim``, the
schematic, other runs beside them). With two clocks of tracking one decision of
sample 2, 1 mV from its threshold, came out the other way, so tracking stays at
four clocks. ngspice reports a transient ended by ``stop when`` as interrupted,
and sometimes names a stale convergence message with it, so the testbench
echoes its own line when ``done`` is high at the end, and only then is the
interruption not a failure.

**Frame stops on the falling p1 edge.** In CI runs E and F the tt frames
stopped with a timestep too small at the same time points in both runs: 21.3 mV
at 13.2576 us under trap with a 25 ns step, 446.6 mV at 43.7576 us under trap
25 ns and at 21.2576 us under trap 20 ns, and convert_edge at 13.2576 us and
18.7576 us. Every one of them falls 7.6 ns after a falling clock edge, where p1
falls at tt, and ngspice records no cause. On a copy of the 446.6 mV deck an
always-on weak keeper in place of the loop comparator's clocked one stopped at
39.7576 us, and rshunt of 1e11 at 11.7576 us, both at the same phase. The
21.3 mV frame then ran through under trap 20 ns and the other two under gear,
and the frames at the other corners on their first setting. The crossed frame at ff_hot_low stopped 17.1 ns after a
rising edge and 8.5 ns after a falling one.

**What the stops are.** The convert_edge deck of run F at tt was run again from
its start with a preloaded library that unmasks the invalid-operation trap of
the floating-point unit and logs where each trap falls. It stopped at
13.2576 us, as in CI, and the first invalid operation of the whole run was a
square root of a negative number inside psp103's eval, at the failing time
point. The transistor being evaluated (an NMOS of ota2's p1 delay) saw
-3.0e9 V on its drain and -2.5e9 V on its gate. A log of the largest node
voltages at every Newton iteration from 13.2575 us on shows how it got there.
The last accepted point is 13.25762 us, 7.1 ns after the falling clock edge.
The next step, 0.59 ns, spans the fall of p1 at 13.2582 us, which resets the
loop comparator and switches both integrators at once. Newton did not converge
in 35 iterations, and its iterates swung the loop comparator's latch, its
stack nodes (sa, sb, sc, vq, vqb) and the feedback units' stack nodes between
-4.8 V and +10.6 V. ngspice then retries with a smaller step, but its OSDI
interface evaluates the devices at the last Newton iterate (the solution vector
of the failed attempt), where the built-in models extrapolate from their
stored states. From such starts the iterates grew to 2e17 V, psp103 returned
NaN, and every later retry, down to a step of 3e-20 s, began from NaN. With
itl4 at 100 the deck stopped at the same point. This is why a stop repeats at
the same time point, why ngspice names no cause or only the first free node
(vref), why any change of the time grid moves it, and why pausing a run and
resuming it ran it through. Nothing in the circuit is marginal there: in the
saved waveforms of the same deck, v changes only when p1 rises, and the loop
comparator holds its decision through the reset. The ramp stops of earlier
runs fell at the SAR comparator's clock edges, where the same kind of latch
resets, but none of them was traced this way. The fault is in
the simulator's retry, which the project does not change, so the benches keep
their lists of settings. Because a deck stops at the same point in every run,
the converter benches tried gear first at tt, where trap stopped three of the
four frames in runs E and F and gear ran all four through, and trap first at
the other corners, where gear stopped ff_cold. The crossed corner ff_hot_low,
outside CI, also took gear first (Crossed corners). Any change of the netlist
moves the stops, so the first setting of each corner is taken again from whole
frames whenever the converter changes (Fewer transistors a time point).

**SAR decisions under a loose step control.** xtrtol=7 had flipped a SAR
decision 33 mV from its threshold on an earlier revision. On power-up and 12
clocks at tt and 21.3 mV, xtrtol=7 took 237 s against 442 s, and both SAR
decisions (vx - vr of +9.05 mV and -46.9 mV when the comparator is clocked)
came out the same, with vx - vr within 0.15 mV of the run at trtol 1. The
flip was not met again, so no circuit fault was found there. Each change of
v in clocks 16 to 23 at tt falls 16.4 ns after the rising clock edge, where p1 gated by len
clocks the loop comparator, so the loop comparator is clocked when v moves.

**Step control on the frames and the ramp.** The seven frames of run F were run
again with ``set xtrtol=7`` and nothing else changed. Three stopped early, and
every one that got through frame 0 gave fine results thousands of LSB16 away
from run F (5026 against 1040 at 21.3 mV, 1658 against -590 at -387.1 mV), so
the modulator's charge transfer needs the tight step control and the converter
deck keeps trtol 1. Gear as the first setting of five frames ran ff_cold into a
stop at 20.5 us, so it is no cure for the stops either. The other four ran
through in 1699 to 1801 s of CPU beside other runs, with run F's codes at tt
and a fine result 2 LSB16 from trap's at ss_hot and ss_cold. On the 32 ramp
decks of run F, every looser setting tried flipped at least one decision that lies within
a few mV of its threshold in a mismatch sample: xtrtol=7 (ff_cold samples 4
and 5, 222 to 236 s against 379 to 393 s at ff_cold), trap with xtrtol=2 (tt
samples 5 and 6, about 0.6 of the CPU), gear with xtrtol=2 (ff_cold sample 4)
and trap alone (tt sample 6). The ramp therefore keeps gear at trtol 1, whose
codes are the ones judged.

**Fewer transistors a time point.** On power-up and 26 clocks of the
convert_edge deck at tt on gear (CI run H's deck, ngspice 45, one thread),
every clock took 440 to 495 accepted time points, in the search as in the
modulator. In a modulator clock about 30 fall within 1 ns of each clock edge
and 20 to 50 after each of p2e, p2, p1e and p1 (v falls with p1), so the count
follows the edges a clock. Device loading took 87% of the CPU, about 7 us for
each transistor and Newton iteration, and the same piece without the SAR core
took 79881 iterations against 79244 and 0.60 of the CPU, so the CPU follows
the transistors times the iterations. Two blocks did with fewer transistors
and the same function:

- Each SAR unit driver gated all three of its bottom switches by ``bs``
  (16 transistors). The sequencer never raises ``up`` or ``dn`` while ``track``
  is high, so only the ``vcm`` switch needs ``bs``; the driver is now an
  inverter for ``refb``, a buffer for ``low`` and the NOR for ``cm``
  (12 transistors, 32 fewer in the core). The drawn core was regenerated from
  the same script: 15945 um2 against 16201 um2, clean in DRC and LVS.
- Each of the 16 moving C11 halves had its own two p2 switches in series with
  its level devices (8 transistors). Each side now has one p2 switch to vref
  and one to vssa, eight times a half's, shared by its eight halves
  (6 transistors a half and 4 shared, 28 fewer).

The converter went from 678 to 618 transistors. Run side by side on the same
piece, the old and new netlists took 363 s and 333 s of CPU (0.917), with
15115 and 15123 accepted points and 79244 and 79412 iterations. Making the
early phases fall straight from the clock edge (a NAND of the NOR output and
the delayed phase in place of the first early-phase inverter), so that the
clock edge and the early phase edge share their time points, gave 1.7% fewer
accepted points and 1.5% more iterations, and was not kept.

The seven frames of CI run H's decks, run again on the new netlists (ngspice 45,
one thread, up to ten runs on the eight cores), gave run H's k, fine result
and code at every input and corner. Gear at tt took 1770 to 1832 s (run H 1877
to 1886 s) and trap at ss_cold 1411 s (1508 s). The new decks stop at other
points. Trap stopped the tt edge frame at 15.758 us, ss_hot at 16.775 us
(25 ns step) and 42.526 us (20 ns), and ff_cold at 53.255, 55.755, 54.255 and
42.255 us with steps of 25, 20, 30 and 15 ns, each 5 ns after a falling clock
edge, where p1 falls at ff_cold. Gear ran ff_cold through in 1958 s (run H's
trap 1649 s) and ss_hot in 1760 s, and trap ran ss_hot through with a 15 ns
step in 1472 s and with 30 ns in 1505 s. The converter bench therefore takes
its first setting per corner: gear at tt and ff_cold, trap with a 15 ns step at
ss_hot, trap at 25 ns at ss_cold, and gear at the crossed corner ff_hot_low,
which was not run again on the new netlists. The ramp on the new core's
extraction (tt sample 1, the first 40 us) took 98 s against 104 s for the old
core, with 9937 and 9917 accepted points, and the whole tt sample 1 gave run
H's 32 decisions in 344 s beside nine other runs.

CI run I (the ``.ci/run`` of commit 425c5d9, clean clone, empty HOME, 8 cores,
nothing beside it) ran every frame and every ramp run on its first setting,
with run H's codes in all seven frames. A frame took 1125 to 1157 s at tt and
886 to 1210 s at the other corners, a ramp run 193 to 239 s (225 to 239 s at
tt), and the whole run 37.7 min and 265 min of CPU, within the 1200 s, 1500 s,
250 s and 45 min aimed at. Most of that drop from run H is the machine's:
benches that did not change took 0.52 to 0.77 of their run-H CPU (model_snr
31 to 35 s against 45 to 67 s, seq_flow 213 s against 277 s), and the tt
frames took 0.60. The figures hold for the machine as it ran in run I. On the
machine as it ran in run H, the side-by-side piece above puts a frame at the
same setting at about 0.92 of run H's CPU (an estimate; it was not run), and
ff_cold, now on gear, at about 1.1 of it.

CI run J (the ``.ci/run`` of commit 7941d33, which changed only documents after
run I) gave the same figures and codes in 38.1 min and 270 min of CPU, every
run on its first setting, with frames of 1189 to 1211 s at tt, 942 to 1267 s
at the other corners, and ramp runs of 193 to 222 s. The tt frame at
-387.1 mV took 1211 s, 1% over the 1200 s aimed at. Trap, about 0.8 of gear's
CPU, was tried again on run J's four tt decks: with a 15 ns step the frames
at -387.1, 21.3 and 446.6 mV stopped at 26.757, 13.758 and 11.758 us, and with
30 ns the edge frame and the 21.3 and 446.6 mV frames stopped at 31.758,
13.758 and 17.758 us, each 7.6 ns after a falling clock edge, where p1 falls
at tt (the other two runs were ended at clock 73 and 77 once the rest had
stopped). So tt stays on gear, and its frame sits at the aim.

**Capitals in the checkout's path.** In a clone under a folder with a capital
letter the converter frames ran through with no sequencer and the bench failed
on a missing codes.txt, while a ramp run waited with no CPU until it was ended.
ngspice lowercases the string parameter that carries the d_cosim wrapper's
path, so Icarus could not open it. Both benches now copy the wrapper into the
run folder and name it without a path.

**Stops at the loop comparator's reset.** At tt a DC input of -31.30 mV could
not be converted: the frame stopped with a timestep too small under each of
the bench's four settings (gear 25 ns at 18.0155 us, trap 25 ns at 18.2576 us,
trap 20 ns at 13.2576 us, trap 15 ns at 30.7576 us), at the rise or the fall
of p1, where one time step carried the loop comparator's decision or reset
together with the switching of both integrators. The frames of the CI runs
ran through only because each corner's first setting had been taken from those
very frames. Changes of the loop comparator were tried one at a time on the deck of
that input and on the four tt decks of CI (-387.1, 21.3 and 446.6 mV and the
edge frame), each run with a scratch copy of the bench's deck (ngspice 45, one
thread, 8 to 13 runs on the 8 cores) up to 32 or 40 us; the stops met on the
tt decks before fell between 11.76 and 31.76 us, with one at 43.76 us. The unchanged netlist in
the same scratch deck stopped at 13.2576 us under trap 20 ns and at
18.2576 us under trap 25 ns, as in the bench.

- *Own clock only.* The comparator takes its clock from p1 through a slow
  inverter on a small capacitor (the phases' delay cell at 0.5 of its
  capacitance), so that it decides 1.5 ns after p1 rises and resets 3 ns after
  p1 falls at tt, midway to the rise of p2e. The 21.3 mV frame stopped under
  trap 25 ns at 11.7609 us, 10.9 ns after the falling clock edge, which is the
  comparator's new reset and no integrator edge. The stop had followed the
  reset. The other runs were ended at 8 to 12 us.
- *Latches without floating nodes only, on p1 as before.* The SR latch of NOR
  gates (stack nodes sa, sb, sc) became two cross-coupled inverters set and
  cleared by NMOS pull-downs, the en latch of clocked inverters (stack nodes
  la, lb, ka, kb) became transmission gates, and the clock gate (stack node
  ng) a transmission gate with a pull-down, all with no device in series with
  another, so no node of them floats while the comparator resets. The
  -31.3 mV and 21.3 mV frames stopped under trap 25 ns at 14.2574 us and
  13.7574 us, 7.4 ns after a falling clock edge, where p1 falls; the other
  three were ended at clocks 35 to 39 with no stop.
- *Both.* Every run went through to 32 us with no stop: the five tt decks
  under trap 25 ns, and -31.3, 21.3 and 446.6 mV under trap 15 ns as well.

So the stop comes from the comparator, and it took both changes to take it
off p1: the reset on an edge of its own, and a latch whose nodes are all
driven while it resets. Either alone moved the stop and did not remove it.

A first ``make sweep`` on this netlist converted every tt input that finished
(eight of twelve; the other four were ended at clocks 67 to 72 once the cure
below was found) and -31.3 mV at ss_hot, ss_cold and ff_cold, all on the first
setting. 405.2 mV stopped under trap 25 ns at all three of those corners:
at 40.0304 us at ss_hot, 30.4 ns after a rising clock edge, where the
comparator's own clock rises (30.3 ns); at 42.2641 us at ss_cold and at
52.2571 us at ff_cold, 14.1 and 7.1 ns after a falling edge, where it resets
(14.9 and 7.3 ns in a deck of the phases and the delay alone). At ss_cold gear then stopped at 43.7638 us, again at a
reset. At that input the residue is 30 mV, near the top of the fine range,
where the integrators swing the most. The latch regenerated with a time
constant of 70 to 145 ps (tt to ss_cold), so a whole decision, or a whole
reset, can fall inside one time step, which Newton must then cross at once.

- *Slower regeneration.* A 6 um cap_cmim (about 55 fF) on each latch output
  stretches the decision on +-5 mV from 0.7 to 2.0 ns at tt and from 1.1 to
  3.5 ns at ss_hot (from the clock's rise after the delay), against the
  230 ns that the loop leaves it. The ss_cold deck of 405.2 mV, which the
  same scratch deck on the previous netlist stopped at 42.2641 us exactly as
  the sweep had, ran through to 43 us, and the ss_hot deck to 41 us.

The model's parameter script measures each comparator's regeneration from a
decision at its threshold, in a transient that ended 7.5 ns after the clock.
With the delay and the latch loads the loop comparator needs about 15 ns there
at ss_cold (time constant 1.56 ns, against 0.14 ns before), so the script
failed at ss_hot and ss_cold, and with it the two edge frames of a clean-clone
CI run. The transient was made to run 45 ns past the clock for the rework, and went
back to 7.5 ns with the signed-off comparator; the next rework needs the longer one.

The reworked comparator kept its 45 transistors and gained three capacitors.
Its bench gave errors = 0 at tt, ss_hot, ss_cold and ff_cold, with decisions
(from the clock input, the delay included) of 3.5, 6.3, 6.2 and 2.1 ns on
+-5 mV, and the parameter script put its offset without mismatch within the
bisection's resolution (0.029 mV) at every corner.

**The reworked comparator moved the ff_cold edge frame.** A clean-clone
``.ci/run`` of commit 095084a (the rework with every frame on trap at 25 ns)
ran all seven frames through on that first setting, in 1213 to 1317 s of CPU
each with a sweep at low priority beside it. Six of them gave the codes of CI
run I, within 0.1 LSB12 of the ideal. The edge frame at ff_cold gave
fine -1532 and code 2040 against the model's -1476 and 2115, -4.596 LSB12,
outside codes_edge's +-4 LSB12, where the signed-off comparator gives
-0.096 LSB12. The run was ended there, and the product keeps the signed-off
comparator with the first setting chosen per corner, until a rework both
converts every input and keeps every code.

Full ff_cold edge frames of the rework with and without the latch loads, each
saving v, x1 and x2 (scratch decks, trap 25 ns), gave codes 2040 and 2112, so
the scratch deck repeats the CI frame and the rework without the loads keeps
the code. The signed-off comparator stopped on trap there, as it did before.
The two runs read the same decisions up to clock 50 of the frame, where x1
stood 37 mV lower with the loads at the start of p1. A
second run saving the comparator's nodes shows why. On the first time step
after the rising clock edge (0.31 ns, at 28000.31 ns) the SR latch moved from
vq = 0 V and vqb = 1.32 V to 0.70 V and 0.56 V, with ``ip``, ``in``, ``vset``
and both latch outputs unchanged, and then resolved to vq high. v rose 1 ns
after the edge and stayed high for 10.6 ns, until the comparator's real
decision, so stage 1 took the wrong feedback for the last 4 ns of p2. No
input drove the latch, so this is the solver and not the circuit: the two
inverters of 0.3 um carry so little capacitance that, over a long step, their
metastable point is a solution of the discretised equations, and Newton found
it. The loads only changed the time grid so that this step fell on a clock
edge.

- *State loads.* The same rework with a 4 um cap_cmim (about 25 fF) on vq
  and on vqb (bench errors = 0 at every corner, decisions of 4.0, 7.2, 7.1
  and 2.4 ns) converted -31.3 mV at tt on trap 25 ns (code -2051, the ideal)
  and ran the ss_cold and ss_hot decks of 405.2 mV past their stops, to 43
  and 41 us. At ff_cold it stopped on trap 25 ns twice, at 22.000 us
  (405.2 mV) and at 46.000 us (the edge frame), each exactly on a rising
  edge of the testbench's clock source, where its pulse has a corner. No
  run has looked inside those stops yet.

So each change moved the stops to the next sharp event of the deck: p1's
edges, then the comparator's own, then the clock source's corners. The next
rework starts from the last netlist and looks at the ff_cold stops on the
clock corner, and a rework is judged by the seven CI frames at every corner
before the sweep.

**Sweep on the signed-off netlist.** ``make sweep`` ran on commit 1b9dc8b
(the signed-off loop comparator, first setting per corner; ngspice 45, one thread
a frame, 18 frames at once on 8 cores with three scratch decks beside them). It
converted 17 of the 18 frames, 16 on their first setting, each within -0.608 to
+0.205 LSB12 of the ideal code. -31.3 mV at tt stopped under all four settings at
the times of the earlier runs. 405.2 mV at ff_cold stopped under settings 1 to 3
and converted on setting 4 in 3077 s of CPU. The table, as the sweep printed it::

   corner    vin_mv   setting  k   fine    code    error_lsb12  stops_us          cpu_s
   tt         -497.0  1        -8    146  -32572       -0.038  -                  1344
   tt         -407.3  1        -7   1474  -26694       -0.074  -                  1343
   tt         -405.2  1        -7   1578  -26554       +0.074  -                  1342
   tt          -94.8  1        -2   1474   -6214       -0.074  -                  1343
   tt          -92.7  1        -1  -1474   -6074       +0.074  -                  1333
   tt          -31.3  none      -      -       -            -  18.0155, 18.2576, 13.2576, 30.7576      -
   tt           30.2  1         1  -1578    1978       -0.074  -                  1328
   tt           32.3  1         1  -1476    2115       -0.113  -                  1340
   tt          150.0  1         2   1222    9832       +0.100  -                  1332
   tt          217.7  1         4  -1578   14266       -0.074  -                  1330
   tt          219.8  1         4  -1474   14406       +0.074  -                  1335
   tt          497.0  1         8   -146   32572       +0.038  -                  1337
   ss_hot      -31.3  1         0  -1526   -2048       +0.205  -                  1109
   ss_hot      405.2  1         6   1470   26549       -0.387  -                  1116
   ss_cold     -31.3  1        -1   1516   -2061       -0.608  -                  1072
   ss_cold     405.2  1         6   1470   26549       -0.387  -                  1099
   ff_cold     -31.3  1         0  -1528   -2051       +0.017  -                  1376
   ff_cold     405.2  4         7  -1580   26552       -0.199  30.5000, 37.2550, 62.7548   3077
   frames: 18, converted: 17, on the first setting: 16

**A stop on a quiet circuit.** The state-load rework's ff_cold deck of 405.2 mV
(scratch, trap 25 ns) was run again to its stop, saving every node from 21.9 us.
The last accepted points are 25 ns apart up to 21994.37 ns, then a step of 5.63 ns
to the clock source's corner at 22000 ns, which was accepted with every node
inside the rails and no node more than 1.4 mV from the point before. Every retry
after it failed, down to the least step (2.5e-19 s), although nothing in the
circuit moves there. So this stop is at no event of the circuit: it is the
simulator's retry, as in What the stops are, started on the first step after a
breakpoint. A run of the same deck with the invalid-operation trap armed after
its first minute of wall time ended at its first trap, in clock 36 of the frame
(the clock of the stop), at an address that was not resolved to a function.
No run yet shows why the first attempt after that breakpoint failed.

**The -31.3 mV stop in the device model.** The tt deck of -31.3 mV on gear
(commit 5f02c0c, ngspice 45, one thread, run only to 20 us) stopped at
18.0155 us, as in the sweep, after 348 s of CPU, and stopped at the same time
with itl4 raised from 10 to 50. Run again with the floating-point unit's
invalid-operation trap unmasked after 335 s of CPU, it ended at its first
trap in the clock of the stop, inside ``eval`` of the kit's compiled PSP 103
model. So this stop too ends where the device model is handed an iterate that
is no longer physical, as in What the stops are; a longer Newton loop does not
bring the first attempt back.

**Solver and step control on the present netlists.** Each option below was
run on the netlists of commit 5f02c0c (ngspice 45, one thread a run, 8 to 13
runs at once on 8 cores), and kept only where every code came out the same.

- KLU on the seven CI frames: every frame ran on its first setting and six gave
  the codes of CI run P, but the ss_cold edge frame read 2112 (-0.096 LSB12)
  against 2115 (+0.091) on the Sparse solver. The tt edge frame's bench took 1504 s of
  CPU, its block measurements (27 s) included, against 1549 s for the same
  deck alone on Sparse beside it. Not kept.
- KLU on the ramp: the same 32 codes as the Sparse solver in all 32 runs of
  coarse_residue (4 corners, 8 samples), each pair run side by side; 7475 s of
  CPU against 7864 s in all, 0.80 to 1.04 of the Sparse run each, and 199 s
  against 218 s at tt sample 1 with six runs on the machine. Kept: every
  ramp attempt now solves with KLU.
- KLU with ``xtrtol`` 2 on the ramp: 0.68 to 0.87 of the CPU, but ff_cold
  sample 3 read k = 5 for k = 4 at conversion 24 and sample 4 k = 7 for k = 6
  at conversion 28. Trap, with KLU or without, flipped tt sample 1 at
  conversion 24. Not kept.

CI run N (the ``.ci/run`` of commit 6e77b11, the signed-off comparator with the
first setting per corner and the setting rows, on a clean clone under a folder
with a capital letter and an empty HOME) ended with SIGNOFF PASS on both
configurations and gave every figure and code of CI run I, each frame on its
first setting. It took 43.6 min and 277 min of CPU with the scratch frames
above beside it for its first half hour.

CI run P (the ``.ci/run`` of commit 5f02c0c, the same netlists and benches as
run N, clean clone, empty HOME, nothing else on the machine) ended with SIGNOFF
PASS on both configurations and gave run I's codes, every frame on its first
setting, in 43.9 min and 313 min of CPU (ci_cpu_s 18772). Its frames took 1416
to 1466 s at tt and ff_cold and 1110 to 1142 s at ss_hot and ss_cold, and its
ramp runs 212 to 269 s.

CI run Q (the ``.ci/run`` of commit feaca2d, the ramp on KLU, under the same
conditions as run P) ended with SIGNOFF PASS on both configurations (the lock
2 of 2, every planted fault caught) and gave run I's codes, every frame on its
first setting, in 42.4 min (ci_wall_s 2542) and 299 min of CPU (ci_cpu_s
17949). cpu_s: convert 1344, 1346 and 1363 s; convert_edge 1339 s (tt), 1428 s
(ff_cold), 1071 s (ss_hot) and 1115 s (ss_cold); sar_ramp 207 to 251 s;
model_snr 38 to 42 s; model_inl 47 to 59 s; model_trim 33 to 38 s; seq_flow
259 s. seq_flow, which no change since run K touched, took 1.17 times its run-K
CPU and the tt frames 1.16 to 1.19 times theirs, so this machine ran slower than
run K's, and the run stays over run K's 266 min of CPU. No setting that keeps
every code (see Solver and step control on the present netlists) saves more than
the ramp's few percent.

CI run R (the ``.ci/run`` of commit 5c3a29e, the sequencer repairs of the
Design review's cases L8 to L11, under the same conditions) ended with SIGNOFF
PASS on both configurations (the lock 2 of 2, 4 of 4 planted faults caught on
rakezoom) and gave run I's codes, every frame on its first setting, and the
new rows seq_electrical_slow and seq_electrical_fast at 0. It took 50.6 min
(ci_wall_s 3036) and 358 min of CPU (ci_cpu_s 21469). cpu_s: convert 1620 to
1642 s; convert_edge 1628 s (tt), 1675 s (ff_cold), 1265 s (ss_hot) and 1306 s
(ss_cold); sar_ramp 233 to 302 s; model_snr 49 to 55 s; model_inl 52 to 59 s;
model_trim 33 to 40 s; seq_flow 304 s. The frames and the ramp ran the same
netlists, settings and codes as in run Q, so the machine itself ran about 1.2
times slower than in run Q, and run R measures neither the 45 min nor the
266 min of CPU aimed at.

Model
-----

**Model too slow in Icarus.** The first model took 25 ms of CPU a frame, so
the 2048 frames of the SNR record took 51 s. Every clock summed the 32 C11
halves through a function call per half, and every noise draw ran a 64-bit
xorshift generator written in SystemVerilog. The level sums are now formed
when the levels move, once a frame, and the draws come from the simulator's
own ``$dist_normal``, three a cycle (one for each integrator and one for the
loop comparator). A frame with noise now
takes about 4 ms, of which the sequencer takes 1.2 ms.

**Neighbouring seeds drew the same noise.** With seeds 8 and 9, two DC runs
of 12 frames gave the same fine results in their first nine frames, because
the first draws of ``$dist_normal`` follow its seed closely. The model now
multiplies the seed by 0x9e3779b1 before it draws.

**Strings in Icarus.** A ``case`` on a string matched its first item for
every name in Icarus 13, and a function cannot take an ``inout`` argument
there. The parameter names are found by comparing them in a loop.

**Lint comment taken as a pragma.** Verilator read a comment that began with
its own name as a malformed pragma and stopped. The comment was reworded.

Model parameters
----------------

**Loop comparator threshold and step control.** The bisection of the loop
comparator's threshold at tt (no mismatch) gave +0.32 mV with trap at reltol
1e-3 and a 5 ns step limit, -0.32 mV with gear at reltol 1e-4, and -0.35 mV
with gear at reltol 1e-5 or with a 50 ps step limit. The input pair integrates
for a fraction of a nanosecond after the clock edge, and the threshold follows
how finely the steps resolve it. The SAR comparator gave +-0.03 mV with both
trap at reltol 1e-3 and gear at reltol 1e-4. The comparator decks run gear at
reltol 1e-4, which costs about 6 s a comparator at tt.

**Operating point of the vx deck at ss_cold.** The deck that measures the
vx parasitic found no operating point at ss_cold, neither by gmin nor by
source stepping, naming ``xcore.trackb``. With ``rshunt`` of 1 TOhm it gave
14.34 fF, beside 14.6 fF at the other corners, and the shunt is a millionth of
the admittance that the 1 MHz probe reads.

**Loop comparator noise with its latched enable.** Once ``en`` was latched while
the clock is low (Runt clock on the loop comparator), the noise deck, which holds
the clock high, found in three of eight mismatch samples at tt an operating point
with the latch holding the gate shut. The tail was then off, the input-referred
noise came out at 2.6 V/sqrt(Hz) at 1 kHz, and the fit failed. The deck now sets
the latch's node with ``.nodeset``, and sample 1 gave 0.36 mV.

**Control vectors named like nodes.** The first bisection deck named its trial
vectors after the trial source nodes. Every transient then wrote a node vector
of the same name into its own plot, and the bisection's bounds became vectors
as long as the transient. The control vectors now have names of their own.

**Step deck stopped at its start.** The closed-loop step held the summing
nodes on vcmi through 1 GH and cmc through 1 MH, as the AC testbenches do. At
ss_hot, ff_cold and in both mismatch samples at tt the transient stopped with
a timestep too small on its first steps, naming the cmfb capacitors' internal
node, the trim source or the amplifier input, with gear and with trap. 100 MOhm
in place of each inductor holds the operating point and is open over the
150 ns step, and every run then went through on its first setting.

**Closed-loop gain at low frequency.** The noise bandwidth of ota1 first came
out 7.3 MHz against a loop unity-gain frequency of 14.5 MHz. Gate leakage at
the cut summing nodes raises the closed-loop gain below a few kHz (its loop
gain leads by 36 degrees at 100 Hz), and the integral had been normalised
there. It is now normalised at a hundredth of the loop's unity-gain
frequency. At ff_cold the capacitive feedthrough of the driven gates then left
a floor above 1 GHz that failed the check at 10 GHz, so the integral stops at a
hundred times that frequency. ota1 gives 25.1 MHz at tt.
