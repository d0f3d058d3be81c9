Blocks
======

Every analog block is a hand-written SPICE subcircuit in ``spice/``, one block a
file, on sg13_lv MOS, cap_cmim and rppd only. Supplies are ``vdda`` and ``vssa``
in every block. Logic inputs swing from ``vssa`` to ``vdda`` and enter a
transistor gate inside the block.

Conversion frame
----------------

A frame is 128 clocks of ``clk`` (2 MHz), counted 0 to 127 by the sequencer. Its
outputs change just after the rising edge of ``clk``, except ``len``, which
changes after the falling edge. Phase p1 is the high half of ``clk`` and p2 the
low half. The SAR comparator evaluates while ``clk`` is low and ``sen`` is high,
and the sequencer reads ``cmp`` at the next rising edge. The loop comparator
evaluates at the start of p1 while ``len`` is high and holds ``v`` until its
next decision. ``vset`` holds ``v`` high. The sequencer reads ``v`` at the
falling edge of ``clk``.

==========  ==================================  ==================================
clocks      coarse stage                        fine stage
==========  ==================================  ==================================
11 to 1     ``track`` high, the array tracks    ``frst`` and ``vset`` high from
            across the frame boundary           clock 0, ``smp`` low
2 to 10     one decision a clock while ``clk``  reset
            is low and ``sen`` is high
11 to 15    k known, levels loaded in clock 12  reset, v held at +1
16 to 127   ``track`` high again                112 modulator cycles, the loop
                                                comparator decides in p1 from
                                                clock 17 on (``len`` high)
9           code of the frame before, ``valid`` high
==========  ======================================================================

Coarse search
-------------

The array holds 8 units and a half unit on the top plate ``vx``. While
``track`` is high the unit bottoms sit on ``inp`` and ``vx``, the half unit and
the replica sit on ``inn``. When ``track`` falls the top plate opens first and
the bottoms then move to ``vcm``, while the half unit's bottom goes to ``vref``
(``half`` high). Then ``vx - vcm = (8/8.5) (s/2 - Vdiff)`` with
``s = VREF/16``, and each unit moved to ``vref`` (``up[i]``) or to ``vssa``
(``dn[i]``) moves the threshold by ``+s`` or ``-s``. ``cmp`` is high when the
input is above the present threshold (``vx`` below ``vr``). Units move in the
order 0 to 7, and the search stops at the first decision that disagrees with
the one before it.

===========================================  ============================
decisions                                    k
===========================================  ============================
n above, then below                          n
n below, then above                          -(n - 1)
nine below                                   -8
nine above                                   8, the search's flag set
===========================================  ============================

The search's flag of nine decisions above still goes to the ramp's wrapper, but
the sequencer takes over-range from the fine part at both ends (doc/sequencer.rst,
Decimator), so that the SAR comparator's offset forces no code.

Fine stage levels
-----------------

Each side of C11 has 8 split units, so 16 halves. In p1 the bottoms sample the
input. In p2 halves 0 to 7 of each side go to ``vref`` when their bit
(``lvlp0..lvlp7``, ``lvln0..lvln7``) is high and to ``vssa`` when it is low.
At rest the even halves are high and the odd halves low. Halves 8 to 15 never
move and sit at their rest levels in p2. Coarse step i (1 to the magnitude of
k) moves one half, on the p side for odd i and on the n side for even i.
Each side has one p2 switch to ``vref`` and one to ``vssa``, eight times the
size of a half's own, and each of halves 0 to 7 reaches them through one
device gated by its inverted bit. In p1 the halves on one rail are joined
through it, all at the input they sample.

=========  =======================  =======================
k          odd step i               even step i
=========  =======================  =======================
k > 0      lvlp[i] goes high        lvln[i - 2] goes low
k < 0      lvlp[i - 1] goes low     lvln[i - 1] goes high
=========  =======================  =======================

C12 is one split unit a side. In p2 with v high its p-side low half goes to
``vref`` and its n-side high half to ``vssa``, and the reverse with v low.
C22 in the second stage does the same on stage 2.

Ports
-----

=================  ============================================================
block              ports
=================  ============================================================
bias               ibias iota1 iota2 vdda vssa
refgen             vref vcm vcmi vocm vssa
phases             clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdda vssa
ota1, ota2         inp inn outp outn vocm p1 p1b p2 p2b ibias vdda vssa
sar_dac            inp inn vref vcm vx vr ts tsb bs bsb h hb refb0..refb7
                   low0..low7 cm0..cm7 vdda vssa
sar_comparator     vx vr clk cmp vdda vssa
sar_core           inp inn vref vcm clk track half sen up0..up7 dn0..dn7 cmp
                   vdda vssa
dsm_stage1         inp inn vref vcmi vocm ibias p1 p1b p2 p2b p1e p1eb p2e
                   p2eb rst smp lvlp0..lvlp7 lvln0..lvln7 v outp outn vdda vssa
dsm_stage2         inp inn vref vcmi vocm ibias p1 p1b p2 p2b p1e p1eb p2e
                   p2eb rst v outp outn vdda vssa
loop_comparator    inp inn clk en vset v vdda vssa
rakezoom           inp inn vref ibias clk track half sen up0..up7 dn0..dn7
                   lvlp0..lvlp7 lvln0..lvln7 frst smp len vset cmp v vdda vssa
=================  ============================================================

``ibias`` of bias takes 5 uA from the testbench. ``iota1`` and ``iota2`` each
sink 5 uA from the ``ibias`` pin of their amplifier, which holds it near
``vdda`` with a diode-connected PMOS. refgen gives ``vcm`` = 0.5 V,
``vcmi`` = 0.3 V and ``vocm`` = 0.6 V from ``vref``.
