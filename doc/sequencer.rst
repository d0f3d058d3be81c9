Sequencer
=========

The sequencer (``rtl/sequencer.sv``) runs the whole conversion. A 7-bit counter
divides ``clk`` (2 MHz) into frames of 128 clocks, counted 0 to 127, and every
control of the analog blocks is a register decoded from the counter. The coarse
search is the module ``sar_search`` (``rtl/sar_search.sv``), which is also used
alone by the coarse ramp testbench. The loop bits are summed by a cascade of two
integrators, and the sum is scaled to the output word by a shift-add of one
gain digit a clock in clocks 0 to 8 of the next frame, while the decimator is
idle.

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
code13      out        13     ``code`` rounded to 13 bits, LSB VREF/8192, follows ``code``
coarse      out        5      k, two's complement
fine        out        14     cascade sum, two's complement
ovr         out        1      over-range, beyond +-8.5 coarse steps
valid       out        1      one clock when code, code13, coarse, fine and ovr are new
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
0 to 8, next frame    output scaling, one digit a clock, with no output changing
9, next frame         ``code``, ``code13``, ``coarse``, ``fine`` and ``ovr`` new, ``valid`` high for this clock
====================  ======================================================================================

The first bit of a frame is read in clock 16 while ``v`` still holds the level
set by ``vset``, so it is always +1 and is counted like the others. The levels
are loaded one clock after k is final so that they come from a register, and
the modulator leaves reset four clocks later. A reset drops the result of the
frame that it cuts, so no ``valid`` comes in the first frame after the release.
That frame's own result comes with ``valid`` in clock 9 of the next frame, as
for any frame.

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
position and is applied at the edge that raises ``track``, which also reads the
ninth decision. It also ends a search that is still running, so ``sen`` is
never high while the array tracks.

The decisions are written as branches on ``cmp`` rather than assignments of it.
An unknown ``cmp`` in simulation then takes the else branch and ends the search
like any decision that the latch could have made: below when it is the first
decision, and a disagreement after that. k and every unit stay known, and the
search ends by clock 10. In gates the branches are the same logic as before.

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

clipped to -32768 and 32767. The scaling is done with the fixed-point constants
of ``fine_weight_pkg``:

    round((fine - F0) * 8192 / G) = (fine * FINE_GAIN - FINE_OFFSET + 2^15) >> 16.

``FINE_GAIN`` is recoded when the design is elaborated into nine radix-4 digits
of -2 to 2, taken in pairs from its canonical signed digits. The present value
of 87955 gives, from the least significant digit, -1, 1, 1, -2, 0, -2, -2, -2
and 2. Elaboration stops with an error if the gain needs a tenth digit or
``FINE_SHIFT`` is not 16.

The scaling runs while the second integrator still holds the sum, in clocks 0
to 8 of the next frame. Clock 0 starts from the rounding constant
2^15 - FINE_OFFSET. Every clock adds the digit times ``fine`` to the partial
sum (a negative digit adds the complement and a carry), and the result is
shifted down by two bits for the next clock. The bits shifted out are already
final, so the sum of clock 8 is the exact fine part of the word. It needs a
17-bit adder and a 15-bit partial sum. k is held from clock 11 of its own frame
for this, because the next search overwrites it from clock 3 on. At the end of
clock 8 the word k * 4096 plus the fine part is clipped and registered with k,
``fine`` and the over-range flag, and ``valid`` is high in clock 9. From clock 9
on the digit is zero and the partial sum is cleared, so that no adder switches
with the signal while the modulator integrates.

``ovr`` is set in two cases, one at each end, and ``code`` is then clipped to
the matching end:

* k = 8 and the fine part is above 2047 LSB16, a residue above half a step
  (input above +8.5 steps), and ``code`` is 32767;
* k = -8 and the fine part is below -2048 LSB16, a residue below minus half a
  step (input below -8.5 steps), and ``code`` is -32768.

Both come from the fine part, so the SAR comparator's offset neither sets
``ovr`` nor forces a code: with -75 mV of offset, 0.47 V gives k = 8, a fine
part near -1966 and a code near 30802. The search's own flag of nine decisions
above is not used. The fine part is needed at the negative end in any case,
because the thresholds of the search reach only -7.5 steps there. Any input below -468.75 mV gives k = -8, and below
-625 mV the residue is beyond the fine stage's full scale. Between -468.75 and
-531.25 mV ``code`` clips without ``ovr``, as it does between 468.75 and
531.25 mV.

``code13`` is (code + 4) >> 3, saturated at 4095. Taking ``code[15:3]`` alone
would truncate, an average offset of -7/16 LSB13 (-53 uV). Rounding leaves
+1/16 LSB13, because ties go up. The rounding is a 13-bit increment after the
``code`` register, and the port reaches neither the d_cosim bridge nor
``codes.txt``, so the bridged ports stay as they were. SNR is judged on
``code``.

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
constants to ``rtl/fine_weight_pkg.sv``. ``python3 scripts/fine_weight.py
--no-write`` printed:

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

The worst error within abs(u) of 0.8 in the table comes from the script's grid
of 20001 points over u = -1 to 1. The same loop and decoder on 2000001 points
over u = -0.8 to 0.8 gave -7.83 LSB16, at u = 0.7647, and this figure sets the
tolerance of the sequencer testbench.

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
A frame's line is written at the end of clock 9 of the next frame, so a deck
must run at least ten clocks past the last frame that it converts.

``benches/cosim/sar_ramp_top.sv`` and ``sar_ramp_top.spice`` do the same for the
coarse ramp, with conversions back to back: ``track`` high for four clocks, one
decision a clock until the search stops, and the array cleared at the next
edge, where ``index k ovr`` is appended to ``sar_ramp_k.txt``. The wrapper also
drives the conversion index (``index0`` to ``index4``), from which the testbench
forms the input, and ``done`` after the 32nd conversion, on which the
testbench stops its transient.
The make target ``rtl`` in ``mk/rtl.mk`` builds both wrappers into
``build/rtl/``.

Verification
------------

``tests/seq/seq_bench.sv`` drives the sequencer from the real-number model
(``rtl/model/rakezoom_model.sv``) with the ideal blocks of
``tests/cases/model_params_ideal.txt`` and no noise, so that its loop is
exactly the one that the sequencer decodes. The array samples the input when
``track`` falls, and its thresholds are s/2 plus s for every unit up and minus
s for every unit down, plus an offset that the testbench sets on the model's
comparator for each frame. The model's offset sits on ``vx``, so the testbench
scales the input-referred offset by the array's share of the top plate (8 of
8.5 units). ``tests/seq/analog_standin.sv``, an ideal stand-in with the same
loop, still serves ``seq_reset``.

The testbench applies one case a frame. The cases are:

* one input in each coarse interval with both signs of residue (k s +- 20 mV);
* every coarse transition, +-(j + 1/2) s +- 1 mV for j = 0 to 8;
* 0 V and the three DC inputs of the specification;
* the full-scale ends and beyond them (+-0.4999, +-0.5, +-0.6 and +-0.7 V),
  -0.52, -0.535 and -0.62 V for the negative over-range and +0.52, +0.535
  and +0.62 V for the positive one, and 0.47 V with the array offset by
  -75 mV and 0.55 V with it offset by +75 mV;
* residues of +-100 mV at k = -6, -3, 0, 3 and 6, with the array offset by
  +-75 mV, and residues of +-95.6 mV (the worst decoding error) and +-75 mV;
* five frames in which one decision is made unknown, each near its own
  threshold: the first decision at 32 mV (k = 0), the third at 157 mV (k = 2),
  the fourth at -157 mV (k = -2), and the ninth at 530 mV (k = 8) and at
  -470 mV (k = -7).

The frame of 21.3 mV is cut by a reset in clock 60 and converted again after
it. The testbench counts its own clocks from each release of reset and tags
every frame with its case when the frame ends. A result is due in clock 9 of
the next frame. A ``valid`` anywhere else or with no result due, a missing
``valid`` and a case with other than exactly one result are failures. A frame
with no case (the last one) still owes a result, which is not checked.

Each result is checked for:

* ``code`` within 8 LSB16 of the ideal code (``code13`` within 1 LSB13), or
  exactly the clipped end with over-range;
* the word in real arithmetic from ``coarse`` and ``fine`` with G and F0 as
  typed into the testbench, within 0.6 LSB16, which is the rounding and the
  error of the fixed-point gain;
* ``code13`` equal to ``code`` rounded as in the Decimator section;
* k equal to the nearest level of the input less the offset, or the listed k
  where a decision was unknown;
* ``ovr`` from the real residue: k = 8 and a residue above half a step, or
  k = -8 and one below minus half a step;
* the cascade sum against the bits that the loop gave, and 112 bits.

At every rising edge after reset the testbench also checks that no output is
unknown, the controls against the frame timing table, ``len`` among them (set
on the falling edge inside clocks 16 to 126), the array controls (no unit up
and down at once, nothing moved while tracking), that the loop comparator is
not clocked in reset, that the level common mode stays within one half of
rest, and that the scaling rests after clock 8 (the digit and the multiple
zero from clock 9, the partial sum zero from clock 10). An immediate assertion requires ``cmp`` to be known whenever
``sen`` is high, and the run must see exactly one failure of it for each frame
with an unknown decision.

``tests/seq/seq_word.sv`` forces the counter, the second integrator and the
held k inside the sequencer, runs the nine clocks of the
scaling, and checks ``code``, ``code13``, ``coarse``, ``fine``, ``ovr`` and
``valid`` against the formulas of the Decimator section. The fine weight is
typed into the test (87955, -33 and a shift of 16), so a wrong package fails.
It covers every 14-bit cascade sum with k from -8 to 8.

``tests/seq/seq_reset.sv`` asserts reset without a clock, releases it after
four clocks, and counts unknown output bits at both edges over four frames of
busy but defined inputs. It then drives the sequencer from ``analog_standin``
with 213.4 mV and asserts reset inside clocks 4, 8, 11, 60 and 127 of a frame.
After each release exactly one ``valid`` must come in the next 138 clocks, in
clock 9 of the second frame, with k = 3 and ``code`` within 8 LSB16 of 13985,
and ``wrong_results`` counts the failures. ``make seq-reset`` fails unless it
is 0.

``benches/cosim/seq_cosim_check.cir`` runs the wrapper in ngspice for 133 us
(two frames and the first ten clocks of a third) with k = 3 and a bit stream
whose cascade sum is 56. It checks eight control edges to within 2 ns, and both
codes must be logged by its end.

Two slips in the scaling were run against these testbenches on a copy of the
design. ``FINE_GAIN`` 0.5% high (88395) gave 149 failures in ``seq_bench``
(50 of them ``code``) and 245356 in ``seq_word``. The rounding constant without
its 2^15 gave 41 failures in ``seq_bench`` (all ``word``) and 123858 in
``seq_word``.

==================================================  =========================  ===============================
command                                             figure                     result
==================================================  =========================  ===============================
``make -s -f mk/rtl.mk seq-bench``                  failures                   0 of 763 checks
``make -s -f mk/rtl.mk seq-word``                   failures                   0 of 278528 checks
``make -s -f mk/rtl.mk seq-reset``                  unknown_outputs            0 of 3044 samples
``make -s -f mk/rtl.mk seq-reset``                  wrong_results              0
``make -s -f mk/rtl.mk seq-cosim-check``            cosim_errors, cosim_codes  0 and 2, in 1.35 s
``make -s -f mk/rtl.mk seq-lint``                   warnings                   0
``python3 -m pytest tests/test_fine_weight.py``     tests                      16 passed, 1 expected failure
``make -s -f mk/rtl.mk seq-cells``                  cells, flip-flops, area    796, 136, 12999 um2
==================================================  =========================  ===============================

``make seq-cells`` maps the sequencer with Yosys (``read_slang``) onto the
stock sg13g2_stdcell library at its typical corner (1.20 V, 25 C). The design
with the combinational scaling gave 962 cells, 117 of them flip-flops, and
14113 um2. The 21 added flip-flops are the 15-bit partial sum and the held k
and flag.

Physical implementation
-----------------------

``benches/seq_flow.py`` takes the sequencer through the stock sg13g2_stdcell
OpenROAD flow with the files in ``flow/`` (``make -f mk/rtl.mk flow`` runs it
outside sign-off). Synthesis reads the SystemVerilog with slang. The die is
230 um square with a 190 um core, because the power ring needs a core of at least
100 um. The flow repairs both Liberty corners (slow: 1.08 V, 125 C; fast: 1.32 V,
-40 C) with a hold margin of 0.1 ns. The tracks of Metal1 to Metal5 are put on the
cells' 0.48 um by 0.42 um grid, and the global router's layer adjustment is 0.3,
so that routing takes about a third of the stock time. The clock tree has
clusters of at most 8 sinks, because the Liberty limits every fanout to 8.

``flow/constraint.sdc`` holds the timing that the analog blocks set:

==========  ==============================================  =====================
port        launched by                                     input delay (max/min)
==========  ==============================================  =====================
cmp         falling ``clk`` edge (SAR comparator in p2)     50 ns / 2 ns
v           rising ``clk`` edge (loop comparator in p1)     50 ns / 2 ns
rst_n       rising ``clk`` edge                             10 ns
==========  ==============================================  =====================

Every output has an output delay of 20 ns and a load of 20 fF. The clock has
1 ns of setup uncertainty and a 5% derate (0.95 early, 1.05 late). The
uncertainty is kept off hold, because on hold it made the tree builder stop
after 297 hold buffers.

After the flow, ``flow/sta.tcl`` times the routed database with the flow's own
extracted parasitics, with one corner's Liberty loaded at a time, and
``flow/antenna.tcl`` checks antennas. The bench prints the worst setup and hold
slack at each corner, the count of max slew, max capacitance and max fanout
violations against that corner's Liberty limits (OpenSTA's own counts; rows
seq_electrical_slow and seq_electrical_fast hold them at 0), and the sum of
detailed-route and antenna violations.

==================  ==========  ==========
figure              slow        fast
==================  ==========  ==========
setup slack         197.34 ns   198.34 ns
hold slack          0.419 ns    0.177 ns
==================  ==========  ==========

These come from ``signoff sim signoff/rakezoom.toml seq_flow`` on the sequencer
with the scaling at rest after clock 8 and over-range from the fine part at
both ends (1158 cells after the flow's synthesis, 16376 um2 of cells). The
route had no violation, no check of max slew, capacitance or fanout failed at
either corner, and the run took 281 s of CPU with the flow on one thread. The
serial scaling before those repairs gave 1131 cells and 16423 um2.
