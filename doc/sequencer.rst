Sequencer
=========

The sequencer (``rtl/sequencer.sv``) runs the whole conversion. A 7-bit counter
divides ``clk`` (2 MHz) into frames of 128 clocks, counted 0 to 127, and every
control of the analog blocks is a register decoded from the counter. The coarse
search is the module ``sar_search`` (``rtl/sar_search.sv``), which is also used
alone by the coarse ramp testbench. The loop bits are summed by a cascade of two
integrators, and the result is scaled to the output word by a combinational
constant multiplier whose result is registered once, at the end of clock 0 of
the next frame.

All registers use the rising edge of ``clk`` and the asynchronous active-low
``rst_n``, except two registers on the falling edge: ``len``, so that it is
stable when p1 rises, and the capture of ``v``. After reset the counter is 0,
``track``, ``frst`` and ``vset`` are high, the levels are at rest and every
other output is low.

Ports
-----

==========  =========  =====  ==============================================================
port        direction  width  function
==========  =========  =====  ==============================================================
clk         in         1      2 MHz clock, p1 high and p2 low
rst_n       in         1      asynchronous reset, active low
cmp         in         1      SAR comparator, high when the input is above the threshold
v           in         1      loop comparator, high for +1
track       out        1      array tracks the input
half        out        1      half unit to ``vref`` while the array holds
sen         out        1      SAR comparator enabled in p2
up, dn      out        8      unit i to ``vref`` (``up[i]``) or to ``vssa`` (``dn[i]``)
lvlp, lvln  out        8      C11 levels of halves 0 to 7 in p2, p side and n side
frst        out        1      modulator reset
smp         out        1      C11 samples the input in p1
len         out        1      loop comparator clocked in p1
vset        out        1      holds ``v`` high, equal to ``frst``
code        out        16     output word, two's complement, LSB VREF/65536
coarse      out        5      k, two's complement
fine        out        14     cascade sum, two's complement
ovr         out        1      over-range flag of the search
valid       out        1      one clock when code, coarse, fine and ovr are new
==========  =========  =====  ==============================================================

Frame timing
------------

Outputs change just after the rising edge that starts the listed clock, except
``len``, which changes after the falling edge inside it.

====================  ======================================================================================
clocks                outputs
====================  ======================================================================================
0 to 1                ``track``, ``frst`` and ``vset`` high
2 to 10               ``half`` high, ``track`` low, ``sen`` high until the search stops, units moved from clock 3
11                    ``track`` high, ``up`` and ``dn`` cleared, k final
12                    ``lvlp`` and ``lvln`` loaded from k, held until clock 12 of the next frame
16 to 127             ``smp`` high, ``frst`` and ``vset`` low, ``v`` read at every falling edge (112 bits)
16 (p2) to 127 (p1)   ``len`` high, so the loop comparator decides in p1 of clocks 17 to 127
1 of the next frame   ``code``, ``coarse``, ``fine`` and ``ovr`` registered, ``valid`` high for this clock
====================  ======================================================================================

The first bit of a frame is read in clock 16 while ``v`` still holds the level
set by ``vset``, so it is always +1 and is counted like the others. The levels
are loaded one clock after k is final so that they come from a register, and
the modulator leaves reset four clocks later.

Coarse search
-------------

``sar_search`` starts when ``start`` is high at a rising edge (``sen`` rises)
and reads ``cmp`` at every rising edge while ``sen`` is high. The first decision
sets the direction and moves unit 0. Each later decision that agrees moves the
next unit, up for above and down for below. The search stops at the first
disagreement or at the ninth decision, and ``sen`` falls at the same edge, so no
decision is clocked after it. The deciding unit is never moved. k and the
over-range flag follow the table of the Blocks document (Coarse search) and are
held until the next search stops. ``clear`` returns every unit to the tracking
position and is applied at the edge that raises ``track``.

The levels are encoded from k by the rule of the Blocks document (Fine stage
levels), so the p and n sides take turns and the number of high halves on both
sides, 16 at rest, never moves by more than one. No step reaches beyond half 7,
so only halves 0 to 7 of each side have a port. Halves 8 to 15 sit at rest
inside the analog block.

Decimator
---------

Each bit is captured on the falling edge, and at the next rising edge the first
integrator adds it (+1 or -1) and the second adds the first's new value. Both
are cleared at the end of clock 15. After clock 127 the second integrator holds

    fine = sum over n of (sum of v up to n),

which lies within +-6328. The output word is

    code = clip(k * 4096 + round((fine - F0) * 8192 / G)),

clipped to -32768 and 32767, and set to 32767 whenever the search flags over-range.
The scaling is done with the fixed-point constants of ``fine_weight_pkg``:

    round((fine - F0) * 8192 / G) = (fine * FINE_GAIN - FINE_OFFSET + 2^15) >> 16.

The word is formed combinationally from the second integrator and k, and is
registered with them at the end of clock 0. ``FINE_GAIN`` is split into canonical
signed digits when the design is elaborated. The present value of 87955 has
eight (2^17 - 2^15 - 2^13 - 2^11 - 2^7 + 2^4 + 2^2 - 1), so the product takes
seven adders. The partial products use the cascade sum in offset binary
(fine + 8192), which needs no sign extension, and a negative digit adds the
14-bit complement instead of subtracting. The offset, the complements and the
rounding term are folded into one constant.

Fine weight
-----------

G and F0 come from the ideal Boser-Wooley loop with exactly this timing. Both
integrators delay and start at 0. In cycle n the first integrator adds
0.5 (u - v) and the second adds 0.5 (x1 - v), where x1 is the value at the end
of cycle n - 1. v is +1 in cycle 16 and sign(x2) from cycle 17 on. For this loop

    u N (N - 3) / 2 = fine - 2 x1 + 4 x2,

with N = 112 and x1, x2 the final states, so the slope is 6104 counts per fine
full scale and the intercept is 0. ``scripts/fine_weight.py`` runs the loop on
16001 inputs spread over u = -0.8 to 0.8, fits a line to fine, and writes the
constants to ``rtl/fine_weight_pkg.sv``. ``python3 scripts/fine_weight.py``
printed:

============================================  =============
figure                                        value
============================================  =============
G, counts per full scale (u = 1 is 125 mV)    6103.9341
F0, counts at u = 0                           -0.0004
FINE_GAIN (8192 * 2^16 / G)                   87955
FINE_OFFSET (F0 * FINE_GAIN)                  -33
worst decoding error, abs(u) up to 0.8        -6.24 LSB16
worst decoding error, u from -1 to 1          -291.18 LSB16
smallest abs(u) decoded off by over 16 LSB16  0.875
============================================  =============

The ideal loop overloads as abs(u) approaches 1, because x2 grows to some tens,
and the decoded code is then hundreds of LSB16 off. Within abs(u) of 0.875
(109 mV of residue) it stays within 1 LSB12, which covers the 100 mV residue
that the coarse stage is designed for. ``tests/test_fine_weight.py`` checks the
committed package against the generator and the decoding within 1 LSB12 for
abs(u) up to 0.85, and keeps the full range from -1 to 1 as an expected failure.

Co-simulation
-------------

``benches/cosim/seq_cosim.sv`` wraps the sequencer for ngspice's d_cosim with
Icarus (``simulation="ivlng"``) and appends ``frame k fine code ovr`` to
``codes.txt`` in the working folder at every ``valid``. At every rising clock
edge it rewrites ``progress.txt`` there with the frame and the clock of the
sequencer's counter, which ``make convert LEVEL=transistor`` prints while
ngspice runs. d_cosim takes the ports
in declaration order, each from its top bit down. The Icarus shim keeps one
32-bit word for each port and hangs on a wider one, so the 39 outputs are split
over three ports (19, 16 and 4 bits) and the input is one 4-bit port
(``clk rst_n cmp v``). ``benches/cosim/seq_cosim.spice`` holds the subcircuit
``seq_cosim``, with input bridges switching at ``vdd/2`` and output bridges of
0 to ``vdd`` with 0.1 ns edges. Its parameter ``vvp`` names the compiled wrapper
and defaults to ``build/rtl/seq_cosim.vvp``, which is right when ngspice runs in
the project root. A deck that runs elsewhere passes an absolute path. The
bridges need the deck's global ``vdd`` parameter and take ``vssa`` as 0 V.

``benches/cosim/sar_ramp_top.sv`` and ``sar_ramp_top.spice`` do the same for the
coarse ramp, with conversions of 16 clocks: ``track`` high in clocks 0 to 3,
decisions in clocks 4 to 12, the array held in clocks 13 to 15, and
``index k ovr`` appended to ``sar_ramp_k.txt`` at the end of each conversion.
The make target ``rtl`` in ``mk/rtl.mk`` builds both wrappers into
``build/rtl/``.

Verification
------------

``tests/seq/seq_bench.sv`` drives the sequencer from an ideal stand-in of the
analog blocks that follows its outputs. The array samples the input when
``track`` falls, and its threshold is s/2 with ``half`` high, plus s for every
unit up and minus s for every unit down. The loop takes the C11 level as s times
the high halves of the p side less those of the n side, with halves 0 to 7 from
``lvlp`` and ``lvln`` and halves 8 to 15 at rest. It samples the input only when
``smp`` is high, is held at zero while ``frst`` is high, and decides ``v`` at
the rising edge while ``len`` is high. The inputs are one in each coarse
interval with both signs of residue (k s +- 20 mV), every coarse transition
+-(j + 1/2) s +- 1 mV for j = 0 to 8, the three DC inputs of the specification,
0 V, and the full-scale ends and beyond them (+-0.4999, +-0.5, +-0.6 and
+-0.7 V). Each frame is checked for a code within 16 LSB16 of the ideal, k equal
to the nearest level, the over-range flag, the cascade sum against the stand-in's
own, the array controls (no unit up and down at once, nothing moved while
tracking), the loop controls (no loop decision in reset, level common mode
within one half of rest) and ``valid`` in clock 1 of the next frame.

``tests/seq/seq_word.sv`` forces the second integrator and k inside the
sequencer and checks the registered ``code``, ``coarse``, ``fine`` and ``ovr``
against the formula of the Decimator section. It covers every 14-bit cascade sum
with k from -8 to 8, and again with k = 8 and over-range. The serial multiplier
that this design replaces gave the same codes for all of these inputs.

``tests/seq/seq_reset.sv`` asserts reset without a clock, releases it after four
clocks, and counts unknown output bits at both edges over four frames.
``benches/cosim/seq_cosim_check.cir`` runs the wrapper in ngspice for 130 us
(two frames and the first clocks of a third) with k = 3 and a bit stream whose
cascade sum is 56. It checks eight control edges to within 2 ns, and both codes
must be logged by its end.

==================================================  =========================  =============================
command                                             figure                     result
==================================================  =========================  =============================
``make -s -f mk/rtl.mk seq-bench``                  failures                   0 of 574 checks
``make -s -f mk/rtl.mk seq-word``                   failures                   0 of 294912 checks
``make -s -f mk/rtl.mk seq-reset``                  unknown_outputs            0 of 1033 samples
``make -s -f mk/rtl.mk seq-cosim-check``            cosim_errors, cosim_codes  0 and 2, in 0.84 s
``python3 -m pytest tests/test_fine_weight.py``     tests                      16 passed, 1 expected failure
``verilator --lint-only -Wall``, top ``sequencer``  warnings                   0
==================================================  =========================  =============================

``yosys -p "read_slang rtl/*.sv; synth -top sequencer; stat"`` gives 930 generic
cells, 117 of them flip-flops. With the serial multiplier it gave 697 cells, 149 of
them flip-flops.
