Integrator amplifiers and bias
==============================

ota1
----

ota1 is a fully differential folded cascode with a PMOS input pair and a
switched-capacitor common-mode feedback. The PMOS pair works at an input common
mode of 0.3 V and folds into NMOS sinks. Each sink is a long device (8 um by
4 um, five in parallel) under a short cascode, because long channels alone give
a low output resistance in sg13_lv and the cascode is what brings the gain above
60 dB at ss_hot. The long sink keeps its share of the input offset small. The
output branches are NMOS and PMOS cascodes over PMOS current sources.

All internal bias comes from the 5 uA that the bias block sinks from ``ibias``,
where a diode-connected PMOS (16 um by 2 um) sets the gate voltage of every
PMOS current source. A replica branch carries one fifth of a sink current
through the same stack as a fold branch and gives ``vbnr``, the nominal sink
gate voltage. The cascode gate voltages are made by stacked diodes, so that the
fold node sits one sink gate voltage above ground and the sink and PMOS source
drain voltages follow their saturation voltages over temperature.

The common-mode feedback drives the sink gates (``cmc``). Two 100 fF sense
capacitors connect the outputs to ``cmc``. Two 50 fF refresh capacitors are
charged to ``vocm - vbnr`` in p1 and put across the sense capacitors in p2, so
the output common mode settles where ``cmc - vbnr`` equals its error. No DC
current is drawn from ``vocm``. All eight refresh switches are transmission
gates of minimum length (NMOS 0.5 um, PMOS 1 um) with half-size dummies on the
held side, and the capacitors are cap_cmim.

=================  ===========================  ===========================
device             size (W/L, um)               current at tt
=================  ===========================  ===========================
input pair         40/1, 8 fingers              7.5 uA each
tail               6 x 8/2                      15 uA
fold sinks         5 x 8/4 under 5 x 8/0.5      12.5 uA each
NMOS cascodes      2 x 8/1                      5 uA each
PMOS cascodes      2 x 4/1                      5 uA each
PMOS sources       2 x 8/2                      5 uA each
bias branches      4 branches                   2.5 uA each
=================  ===========================  ===========================

The supply current of ota1 is 40.8 uA at tt, the 5 uA of its ``ibias`` pin
included.

ota2
----

ota2 is ota1 with every width divided by four, except the ``ibias`` diode. Its
own 5 uA pin current is therefore mirrored down to a quarter inside. The sense
and refresh capacitors are 25 fF and 12.5 fF, and the switches are those of
ota1. Its supply current is 14.8 uA at tt, of which 5 uA is the pin current.

bias
----

bias holds three identical NMOS stacks whose gates all connect to ``ibias``. The
bottom device is long (2 um by 4 um) and the wide cascode above it (8 um by
0.5 um, two fingers) holds its drain near 0.15 V, so ``iota1`` and ``iota2``
mirror the reference with the same drain voltage. A DC sweep of ``iota1`` at
each corner (schematic) gives 4.85 to 5.15 uA from 0.3 V to 0.9 V, and the
amplifier diodes hold the pins at 0.56 V at ss_cold. No current is drawn
beyond the reference.

=========  =========  ===================================================
port       direction  use
=========  =========  ===================================================
ibias      in         5 uA from the testbench
iota1      out        sinks 5 uA from the ``ibias`` pin of ota1
iota2      out        sinks 5 uA from the ``ibias`` pin of ota2
=========  =========  ===================================================

Testbenches
-----------

The SC common-mode feedback leaves ``cmc`` without a DC path. ota1_ac and
ota2_ac first run a clocked transient of 10 us, then hold ``cmc`` for the AC
operating point through a 1 MH inductor from a source that follows the output
common mode less the capacitor voltage found in the transient. The inductor is
open for the signal and carries under a picoampere in the transient.

ota1_ac measures the open-loop differential response with 400 fF on each
output at input common modes of 0.225, 0.3 and 0.375 V and prints the worst of
the three. ota2_ac cuts the second integrator's loop at the amplifier gates.
The returned nodes carry Ci2 (200 fF), C21 (100 fF) and C22 (12.5 fF), and a
second ota2, whose outputs are held still, stands in for the gate load. The
phase margin is read from that loop gain. ota1_offset closes a differential
unity-gain loop around vcmi with the bench's controlled sources and takes the
differential output, averaged over the last clock, as the input offset.
cm_start ramps the supply in 1 us with the phases running at full swing from
the start, with both amplifiers
in their integrator configuration and the reset switches across Ci1 and Ci2
closed for the first 8 clocks. It prints the larger common-mode error, averaged
over the clock that ends 16 clocks after the supply is up. Figures are computed
from the written tables by ``benches/ota_measure.py``.

Results
-------

Schematic, with junction areas and the wire loads in the netlists. Runs of
``signoff sim`` on the development configuration; ota1_ac gives the worst of
the three input common modes.

=======================  ======  ======  =======  =======  =======
figure                   tt      ss_hot  ss_cold  ff_cold  limit
=======================  ======  ======  =======  =======  =======
ota1 gain (dB)           66.6    61.9    66.7     68.8     60 min
ota1 UGBW (MHz)          44.3    34.0    50.9     55.0     25 min
ota1 phase margin (deg)  68.3    69.3    68.3     66.8     60 min
ota2 phase margin (deg)  80.3    80.6    80.3     79.9     60 min
ota2 loop UGBW (MHz)     20.5    16.0    23.2     25.1
cm_start error (mV)      5.2     5.8     10.5     3.9      25 max
=======================  ======  ======  =======  =======  =======

The ota1 input offset over 30 mismatch samples at tt has a standard deviation
of 0.85 mV and ranges from -1.95 to 1.76 mV, so ``|mean| + 3 sigma`` is
3.0 mV against the limit of 6 mV. The same bench without mismatch gives
0.000 mV.

Known limits
------------

The gain at ss_hot has 1.9 dB of margin, at the low end of the input
common-mode range. The output stack leaves about 0.1 V of swing each way at
ss_hot before a cascode leaves saturation. ota2 draws 14.8 uA, not 10 uA,
because its pin current alone is 5 uA.
