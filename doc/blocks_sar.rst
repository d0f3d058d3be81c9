Coarse SAR core and loop comparator
===================================

sar_core holds the coarse array (sar_dac), its comparator (sar_comparator) and
the drivers of every switch. The loop comparator of the modulator is a separate
block (loop_comparator) of the same kind. All four are schematics on sg13_lv
MOS and cap_cmim.

Array
-----

The array has eight units of 5 um x 5 um cap_cmim (38.3 fF) and a half unit of
3.52 um x 3.52 um (19.1 fF) on the top plate ``vx``. The replica on ``vr`` is a
second set of eight units and a half unit with one common bottom node, so that
the inn coupling, the switch charge and the comparator loading are the same on
both inputs. The top plates of ``vx`` and ``vr`` sample ``inn`` through
identical transmission gates with half-size dummies on the held side.

A unit bottom goes to ``inp`` (transmission gate), ``vcm`` (NMOS), ``vref``
(PMOS) or ``vssa`` (NMOS). The vcm switch is an NMOS alone because its charge
lands on a driven bottom plate, not on ``vx``. The replica bottom carries
switches whose widths add up to those of the whole array, including off
dummies for the vref and vssa switches. The comparator's kickback arrives
faster than the bottom switches can hold the plates, so ``vx`` and ``vr`` move
alike only when their bottom nodes have the same fast impedance. With a
smaller replica bottom switch a 10 mV input was decided with the wrong sign.

=====================  ==================  ==================================
device                 size                reason
=====================  ==================  ==================================
unit, replica unit     cap_cmim 5 x 5 um   38 fF step of the plan
half unit              cap_cmim 3.52 um    half of a unit
top switch             N and P 1u / 0.13u  about 70 kOhm at 0.5 V at ss_cold
top dummies            N and P 0.5u/0.13u  half the switch charge
unit to inp            N and P 1u / 0.13u  settles through 20 kOhm in a clock
unit to vcm            N 1u / 0.13u        2 ns with a unit at ss_cold
unit to vref, vssa     P, N 0.5u / 0.13u   one step settles in a few ns
replica to inn, vcm    8.5u, 8u / 0.13u    sum of the array's switches
=====================  ==================  ==================================

The port list is in the block table of the blocks reference. ``ts`` and
``tsb`` drive the top switches, ``bs`` and ``bsb`` the sampling bottom
switches, ``h`` and ``hb`` the half unit, and ``refb``, ``low`` and ``cm`` one
unit each (``refb`` is active low).

Drivers
-------

``track`` passes two inverters to ``ts`` and a third to ``tsb``. ``bs`` follows
``tsb`` through four inverters of 1 um channel length, so the bottoms leave
``inp`` 1.4 ns after the top plates open at ff_cold and later at the slow
corners. A unit goes to ``vref`` on ``up``, to ``vssa`` on ``dn``, and to
``vcm`` on neither ``up`` nor ``dn`` nor ``bs``: an inverter, a buffer and a
three-input NOR, 12 transistors a unit. Only the ``vcm`` switch is gated by
``bs``, because the sequencer clears ``up`` and ``dn`` on the edge on which
``track`` rises and raises them only while ``track`` is low, so ``up`` or
``dn`` is never high while ``bs`` is. An earlier revision gated all three
switches by ``bs`` (16 transistors a unit); in every state that the sequencer
gives, the two drivers set the same switches. The half unit moves to
``vref`` on ``half`` and not ``bs``, so it
moves with the other bottoms even when ``half`` rises on the same edge as
``track`` falls. The comparator clock is ``sen`` and not ``clk``.

Comparator
----------

sar_comparator is a StrongARM latch with an NMOS input pair (4u / 0.5u, two
fingers) and a NOR SR latch. At ss_cold an NMOS with 0.5 V on its gate
carries 6.4 uA against 1.2 uA for a PMOS of the same size, which favours the
NMOS pair at ``vcm`` = 0.5 V. Inverters with a low switching threshold sit
between the latch outputs and the SR latch. Without them the SR latch state
loaded the two outputs unequally and the comparator kept its previous
decision for inputs of 0.5 mV.

The tail is a 4u / 0.13u NMOS switched by the full clock edge. A weak
0.5u / 1u tail, and a tail gate that rises over several nanoseconds, were both
tried to spread the kickback in time. Both gave a hysteresis of about 6 mV,
because the latch outputs then linger near mid-supply before they resolve.

loop_comparator is the same circuit at about half size (pair 2u / 0.5u), on
``clk`` and ``en``, with ``vset`` clearing the low side of the SR latch. ``v`` is
high when ``inp`` is above ``inn``.

Layout
------

sar_core is drawn by ``layout/sar_core.py`` with the kit's PCells (``make
layout`` writes ``build/layout/sar_core.gds``, ``make layout-picture`` the
picture in ``doc/sar_core_layout.png``). It is signed off on its own in
``signoff/sar_core.toml``. Every device size is one line of the script's tables,
under the name of the schematic device, and LVS holds the two alike.

The capacitor array sits on top. Its units are placed at a 7 um pitch in the
order below, top row first, where X is a unit on ``vx``, R a replica unit on
``vr``, H and RH the two halves and D a dummy::

    D  D   D   D   D   D
    D  R   X0  X1  R   D
    D  R   X2  X3  R   D
    D  R   X4  X5  R   D
    D  R   X6  X7  R   D
    D  D   D   H   RH  D
    D  D   D   D   D   D

The X and R columns share their centroid, and the halves sit side by side. The
vx plates are joined in TopMetal1 and leave through a short TopMetal2 exit at
the half unit. The two replica columns are joined in TopMetal2 over the top
dummy row and leave at the replica half. The dummies have both plates on
``vssa``, so LVS drops them. Each bottom plate runs down in Metal4 to its
switches.

The devices stand in four rows under the array: units 6 and 7 with the top
plate and bottom plate drivers at the bottom, then units 3 to 5, units 0 to 2,
and at the top the half unit and comparator clock gates, the array's own
switches, the top switches and the comparator. Devices wider than 2.2 um are
folded, so that no NWell is 3 um tall (the kit's deck then generates a buried
layer). Every terminal rises in Metal2 to a Metal3 track of its net in the
channel above its row. Nets that reach more than one channel, and the bottom
plates, run in Metal4. The ports are labelled on Metal3 at the left edge.

The comparator stands at the right end of the top row, beside the array, so
that no line of the array lands in its channel. Its right half is the left one
mirrored about the tail, with the input pair drawn as four single-finger halves
in the order A B B A in the middle. The tracks of ``vx``, ``vr``, ``dp``,
``dq``, ``outp`` and ``outn`` keep an empty track on each side.

The replica must pass the same share of the input to ``vr`` as the array does
to ``vx``, because the steps use the array's share alone. Its TopMetal2 frame
over the top dummy row loads ``vr``, so ``vx`` has a like frame under the
bottom dummy row and up the left dummy column. The unit and replica columns
stand 3 um further apart than the unit pitch, and so does the dummy ring.

The figures of the drawn core come from ``signoff run signoff/sar_core.toml``
(capacitance extracted by Magic, no mismatch). sar_core_step samples -VREF/2,
moves the half unit, steps all eight units down at once and prints the mean
step and the error of the last level, referred to the input. The row
end_level holds that error within 4 mV.

=========================================  ========  ========  ========
figure (drawn core)                        tt        ss_cold   ff_cold
=========================================  ========  ========  ========
end_error_mv (end_level row)               -2.01     -2.56     -1.60
unit_step_mv                               51.73     52.24     51.14
=========================================  ========  ========  ========

On the schematic the same bench gives -0.21 mV and 57.09 mV at tt.

The project's configuration simulates the core's extraction in sar_ramp, so
coarse_residue is judged on the drawn core. Before the ramp's conversions were
put back to back, the extracted core gave a residue of 42.3 mV and 40.3 mV at
tt, mismatch samples 1 and 2, in 676 s and 653 s of CPU, where the schematic
without its former wire loads gave 40.3 mV and 38.3 mV in 465 s and 463 s. The
core
measures 133.4 um x 119.5 um (15945 um2) and carries 1844 fF of wiring
capacitance (CI run I). The kit's KLayout deck finds no error, LVS matches the schematic,
and the planted fault (the bottom plate of unit 1 wired to the switch of unit
0) is reported by LVS.

Results
-------

All figures are from schematic simulations (sar_ramp with the kit's typical
and corner models, no extraction). sar_ramp converts 32 inputs from -500 mV to
+500 mV with the search of the sequencer's RTL in d_cosim, and prints the
largest distance between the input and the coarse level k s. The ideal
nearest-level residue of this ramp is 30.2 mV.

=========================================  ========  ========  ========  ========
figure (schematic)                         tt        ss_hot    ss_cold   ff_cold
=========================================  ========  ========  ========  ========
sar_ramp residue_max_mv, no mismatch       36.3      38.3      40.3      36.3
sar_ramp CPU time, s                       217       214       220       242
loop_comparator decide_ns (+-5 mV)         0.80                1.31
=========================================  ========  ========  ========  ========

With mismatch (kit mismatch libraries, seeds 1 to 4, tt) sar_ramp gave
40.3, 38.3, 38.3 and 34.3 mV. The 8-sample mismatch runs at the other corners
were not made. The loop comparator bench also checks that ``v`` falls and
rises on the decisions and that ``vset`` sets and holds it (errors = 0 at both
corners).

The residue above the ideal comes from the SAR comparator. After a run of
five or more equal decisions it takes the next decision with an error of
3 mV to 5 mV, because the kickback still reaches ``vx`` and ``vr`` slightly
differently while the unit bottoms sit on different references. This moves
one or two codes of the ramp by one step and is within the offset budget.

Other checks of the first cut, made with small testbenches outside the
project's benches:

- The SAR comparator decides +-0.5 mV within 1.8 ns at every corner, with
  inputs from ideal sources.
- With a 345 fF capacitor on each input, resampled every cycle, it decides
  +-2 mV correctly after three decisions of the opposite sign at 50 mV.
- The leakage into ``vx`` at ss_hot is 0.11 nA with ``vx`` at 0.5 V and 0.26 nA
  at 0.03 V, mostly from the junctions of the top switch and its dummies.
- Two unit capacitors differ in a mismatch sample (38.21 fF and 38.38 fF at
  seed 1).

The comparator noise was not simulated, and its offset with the final sizes
was seen only through the mismatch runs of sar_ramp.
