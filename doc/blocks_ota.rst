Integrator amplifiers and bias
==============================

ota1
----

ota1 is a fully differential folded cascode with a PMOS input pair and a
switched-capacitor common-mode feedback. The PMOS pair works at an input common
mode of 0.3 V and folds into NMOS sinks. Each sink is ten devices of 8 um by
2 um under a short cascode, because long channels alone give a low output
resistance in sg13_lv and the cascode is what brings the gain above 60 dB at
ss_hot. The output branches are NMOS and PMOS cascodes over PMOS current
sources.

The output stack is centred on ``vocm`` = 0.6 V for a differential swing of
+-215 mV, the first integrator's swing with a 100 mV residue. At ss_hot every
device in the stack needs about 0.15 V to stay in saturation, which leaves
about 50 mV of margin below the output and 25 mV above it. The sinks, the NMOS
cascodes and the PMOS cascodes are therefore wide enough to work in weak
inversion, and the bias chain sets the fold node to 0.33 V and the top of the
PMOS cascodes to 0.87 V at ss_hot.

All internal bias comes from the 5 uA that the bias block sinks from ``ibias``,
where a diode-connected PMOS (16 um by 2 um) sets the gate voltage of every
PMOS current source. A replica branch carries one fifth of a sink current
through the same stack as a fold branch, at the same current density in each
device, and gives ``vbnr``, the nominal sink gate voltage. The cascode gate
voltages are made by stacked diodes at the current density of the device they
bias, each over a long diode or a triode device that sets the drain voltage
below it, so that the node voltages follow the saturation voltages over
temperature.

The common-mode feedback drives the sink gates (``cmc``). Two 100 fF sense
capacitors connect the outputs to ``cmc``. Two 50 fF refresh capacitors are
charged to ``vocm - vbnr`` in p1 and put across the sense capacitors in p2, so
the output common mode settles where ``cmc - vbnr`` equals its error. No DC
current is drawn from ``vocm``. Each refresh capacitor has an NMOS switch
(0.5/0.13) on its ``cmc`` side with a half-size dummy, and a transmission gate
(NMOS 0.5/0.13, PMOS 1/0.13) on its output side. The output-side gates are driven from p1 and p2 through a chain of three
slow inverters inside the amplifier, so they open about two inverter delays
after the ``cmc`` side, when ``csp_ctl`` and ``csn_ctl`` already float, and
their charge does not reach the refresh capacitors. The NMOS dummies take the
first inverter's output, which rises only after p1 or p2 has fallen. The
phases' complements ``p1b`` and ``p2b`` switch before p1 and p2 and are not
used inside ota1. The capacitors are cap_cmim.

=================  ===========================  ===========================
device             size (W/L, um)               current at tt
=================  ===========================  ===========================
input pair         40/1, 8 fingers              7.5 uA each
tail               6 x 8/2                      15 uA
fold sinks         10 x 8/2 under 5 x 8/0.5     12.5 uA each
NMOS cascodes      4 x 8/1                      5 uA each
PMOS cascodes      6 x 4/1                      5 uA each
PMOS sources       2 x 8/2                      5 uA each
bias branches      4 branches                   2.5 uA each
=================  ===========================  ===========================

The supply current of ota1 is 41.4 uA at tt, the 5 uA of its ``ibias`` pin
included.

ota2
----

ota2 is ota1 with every width of the amplifier and its bias divided by four,
except the ``ibias`` diode. Its own 5 uA pin current is therefore mirrored down
to a quarter inside. The common-mode feedback is not scaled alike. Its sense
and refresh capacitors are 50 fF and 25 fF, half those of ota1, and its refresh
switches are NMOS 0.3/0.13 and PMOS 0.6/0.13 with a 0.15/0.13 dummy. A quarter
of ota1's switch would be 0.125 um wide with a dummy of 0.0625 um, below the
kit's 0.15 um. With legal switches on quarter-size capacitors cm_start gave
16 mV of common-mode error at tt, and 8 mV with the capacitors doubled. The
switch inverters are those of ota1. Its supply current is 15.1 uA at tt, of
which 5 uA is the pin current.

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
output at input common modes of 0.225, 0.3 and 0.375 V. With the same holds it
then sweeps the differential input from -0.6 mV to 0.6 mV in 0.4 uV steps, and
the gain at +-215 mV of differential output is the inverse slope of a quadratic
fit of the input against the output within 5 mV of that point. ``gain_db`` is
the lowest of the nine gains (zero output and both swings at each common mode),
and ``ugbw_mhz`` and ``pm_deg`` are the lowest of the three cases.

ota2_ac cuts the second integrator's loop at the amplifier gates. The returned
nodes carry Ci2 (200 fF), C21 (105 fF) and C22 (12.5 fF), and a second ota2,
whose outputs are held still, stands in for the gate load. The phase margin is
read from that loop gain. Its phases have 0.5 ns edges. ota1_offset closes a
differential unity-gain loop around vcmi with the bench's controlled sources
and takes the differential output, averaged over the last clock, as the input
offset.

cm_start runs dsm_stage1 and dsm_stage2 as the converter places them, with
refgen making ``vcm``, ``vcmi`` and ``vocm`` from ``vref``, the bias block fed
with 5 uA, and phases driven by a 2 MHz clock with 1 ns edges through 100 Ohm.
The supply and ``vref`` ramp from 0 in 1 us with the clock running, and every
node starts at 0 V. The reset input is high until 4 us. The input is 32.25 mV
at 0.45 V common mode through 20 kOhm on each pin, the level inputs hold the
pattern of k = 1 (``lvlp`` 0x57, ``lvln`` 0x55) and the loop bit repeats
1, 0, 0, 1, 0, 1, 0, 0 from the first clock after reset. The C11 levels then
lift the first summing node's common mode from 0.30 V to 0.365 V at tt. The
bench prints the larger common-mode error of the two amplifiers against the
``vocm`` node, averaged over the clock that ends 16 clocks after the supply is
up. It integrates with trap at reltol 1e-3 and the default trtol, which reads
about 1 mV higher than reltol 1e-4 (ota1 1.9 mV, ota2 6.6 mV at tt). Figures are computed from the written tables by
``benches/ota_measure.py``.

Results
-------

Schematic, with junction areas and the wire loads in the netlists. Runs of
``signoff sim`` on the development configuration, one bench at a time at every
corner. ota1 gain is the lowest of its nine cases, and the gain at the swing is
at vcmi - 75 mV in every corner.

===============================  ======  ======  =======  =======  =======
figure                           tt      ss_hot  ss_cold  ff_cold  limit
===============================  ======  ======  =======  =======  =======
ota1 gain (dB)                   67.1    61.7    67.5     69.6     60 min
ota1 gain at +-215 mV (dB)       67.2    61.7    67.5     69.7
ota1 gain at zero output (dB)    67.1    62.9    67.5     69.6
ota1 UGBW (MHz)                  42.2    32.3    48.3     52.4     25 min
ota1 phase margin (deg)          68.5    69.4    68.4     67.0     60 min
ota2 phase margin (deg)          81.6    81.9    81.6     81.1     60 min
ota2 loop UGBW (MHz)             17.1    13.3    19.2     21.3
cm_start error, ota1 (mV)        3.4     5.5     2.9      1.1
cm_start error, ota2 (mV)        8.0     7.1     5.8      5.4
cm_start error (mV)              8.0     7.1     5.8      5.4      25 max
===============================  ======  ======  =======  =======  =======

The ota1 input offset over 30 mismatch samples at tt has a mean of -0.56 mV
and a standard deviation of 1.06 mV and ranges from -2.40 to 2.13 mV, so
``|mean| + 3 sigma`` is 3.73 mV against the limit of 6 mV.

Known limits
------------

The gain at ss_hot has 1.7 dB of margin at the swing, at the low end of the
input common-mode range. At the ends of the swing there the drain voltages
exceed the model's saturation voltage by 21 mV (sink), 8 mV (sink cascode),
18 mV (NMOS cascode, low end), 6 mV (PMOS cascode, high end) and 25 mV (PMOS
source). ota2 draws 15.1 uA, not 10 uA, because its pin current alone is 5 uA.
