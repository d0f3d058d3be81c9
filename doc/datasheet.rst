rakezoom datasheet
==================

rakezoom is a 13-bit incremental zoom analog-to-digital converter for
housekeeping telemetry on IHP SG13G2, built with sg13_lv devices. It converts a
differential input of +-VREF/2 at 15.625 kS/s from a 2 MHz clock. A
unit-capacitor SAR with a three-state early-stop search finds the input to
within half a coarse step (VREF/16), and a second-order incremental
delta-sigma modulator converts the residue in 112 clocks. The IP consists of
the analog macro (``spice/rakezoom.spice``) and the sequencer
(``rtl/sequencer.sv``), which runs the frame, decimates the bit stream and
delivers the code. A SystemVerilog real-number model (``rtl/model/``) stands in
for the analog macro in chip simulation.

Pins
----

==========  =========  =====  ==========================================================
pin         direction  width  function
==========  =========  =====  ==========================================================
inp, inn    analog in  1      differential input, each pin through the divider's 20 kOhm
vref        analog in  1      reference, 1.0 V
ibias       analog in  1      bias current, 5 uA into the pin
vdda, vssa  supply     1      analog supply and ground
clk         in         1      conversion clock, 2 MHz
rst_n       in         1      asynchronous reset, active low
code        out        16     two's complement, LSB VREF/65536
code13      out        13     ``code`` rounded to 13 bits with saturation, LSB VREF/8192
coarse      out        5      coarse level k, two's complement
fine        out        14     cascade sum of the modulator bits
ovr         out        1      input beyond +-8.5 coarse steps, ``code`` clipped
valid       out        1      high for one clock when the outputs are new
==========  =========  =====  ==========================================================

The analog macro and the sequencer are joined by the controls listed in the
Sequencer document (``track``, ``half``, ``sen``, ``up``, ``dn``, ``lvlp``,
``lvln``, ``frst``, ``smp``, ``len``, ``vset``) and by the two comparator
outputs ``cmp`` and ``v``. The sequencer runs on the standard-cell supply.

Operating conditions
--------------------

=================================  =======  =======  =======  =====
parameter                          min      typ      max      unit
=================================  =======  =======  =======  =====
analog supply vdda                 1.08     1.20     1.32     V
junction temperature               -40      27       125      C
reference vref                              1.0               V
bias current into ibias                     5                 uA
clock frequency                             2                 MHz
differential input                 -0.5              0.5      V
input common mode                  0.45     0.50     0.55     V
source impedance, each pin                  20                kOhm
=================================  =======  =======  =======  =====

The three process corners of the verification are typical, slow and fast
MOS with the passives at their worst or best case (tt at 1.20 V and 27 C,
ss at 1.08 V and 125 C or -40 C, ff at 1.32 V and -40 C).

Conversion
----------

A frame lasts 128 clocks (64 us). The array tracks the input from clock 11 of
one frame to clock 1 of the next, the search takes one decision a clock from
clock 2 and stops when two neighbouring decisions disagree, and the modulator
runs from clock 16 to clock 127. The code of a frame appears with ``valid`` in
clock 9 of the next frame.

The output word is

    code = clip(k * 4096 + round((fine - F0) * 8192 / G))

with G = 6103.93 counts per fine full scale and F0 = -0.0004, and
``code13`` = (code + 4) >> 3 with saturation. One LSB13 is 122 uV. An input
beyond +-8.5 coarse steps (+-531.25 mV) sets ``ovr`` and clips the code.

Calibration
-----------

Each of the 16 coarse steps moves one half of a level capacitor, so the
coarse transfer has one weight per step. The unit-weight calibration measures
the fine code on either side of each coarse transition; the Model document
gives the procedure. The sequencer's ``code`` and ``code13`` use the nominal
weight of 4096 LSB16 a step. The calibrated word is computed outside the IP
from ``coarse`` and ``fine`` with the measured weights, by the formula of the
Model document (Calibration), and the INL and SNR rows below are for that word.
Without the calibration the INL fails the specification's 2 LSB13 limit, at up
to 2.80 LSB13 (model, CI run T, the ``.ci/run`` of commit 8148d49: model_inl at
tt, eight mismatch samples, five of them beyond 2 LSB13, as in the Model
document, Results).

Electrical characteristics
--------------------------

The table gives every row of the specification with the least, typical and
greatest value over the corners of the run named in its first line. The
typical value is the median at tt. The level column says whether a figure
comes from the schematic (the kit's transistors and capacitors with
estimated wire loads), from an extracted layout or from the model. The status
is signoff's verdict in that run.

.. include:: datasheet_table.rst

The model rows take their block figures from schematic simulations made in the
same bench run. The ramp simulates the drawn core's extraction, with refgen
from its schematic.

Area and power
--------------

The drawn coarse core (unit array, replica, switches, drivers and StrongARM
comparator) is 15945 um2, from its layout's bounding box. The rest of the
analog macro is not drawn. The routed sequencer occupies a 230 um square die
in the stock flow, with 1158 cells after the flow's synthesis (16376 um2 of
cells; ``signoff sim`` of seq_flow, Sequencer document). The analog supply power at typical is 76.7 uW, and the reference
draws another 10.9 to 11.1 uW from vref.

Plots
-----

.. figure:: plots/model_spectrum.png

   Spectrum of the model's calibrated code at the corner with the lowest SNR
   (ss_hot), -3 dBFS sine at 99.2 Hz, 2048 codes, coherent record without a
   window. Model, CI run I.

.. figure:: plots/model_inl.png

   INL of the model before and after the unit-weight calibration, in the mismatch
   sample with the largest calibrated INL (tt sample 7). Model, CI run I.

.. figure:: plots/ota1_ac.png

   ota1 open-loop gain and phase with 400 fF on each output, tt, at vcmi.
   Schematic, CI run I.

.. figure:: plots/sar_residue.png

   Coarse residue over the 32-step ramp, all 32 runs (four corners, eight
   mismatch samples each). Extracted core, CI run I.

.. figure:: sar_core_layout.png

   Layout of the coarse core, drawn by ``layout/sar_core.py``.
