Real-number model
=================

``rtl/model/rakezoom_model.sv`` models the analog part of the converter, which
is everything in ``spice/rakezoom.spice``, for chip simulation. It has the
control ports of the analog top and takes the input pins as real voltages, so
the sequencer RTL drives it unchanged. Each clock edge that moves a switch in
the transistor circuit is one step of the model. The model runs in Icarus
(``iverilog -g2012``) and is clean in ``verilator --lint-only -Wall`` (``make
model-lint``).

Ports
-----

================================  =========  ===============================================
port                              direction  function
================================  =========  ===============================================
inp, inn                          in, real   input pins (V), after the source impedance
clk                               in         2 MHz clock, p1 high and p2 low
track, half, sen, up, dn          in         coarse array and SAR comparator controls
lvlp, lvln                        in         C11 levels of halves 0 to 7 in p2
frst, smp, len, vset              in         modulator reset, input sampling, loop comparator
cmp                               out        SAR comparator, high when the input is above the threshold
v                                 out        loop comparator, high for +1
================================  =========  ===============================================

The controls have the meaning and timing of the Blocks reference (Conversion
frame) and the Sequencer reference (Frame timing).

Parameters
----------

The model reads its parameters at time zero from a text file of
``name = value`` lines in SI units. A line that starts with ``#`` is a comment,
and ``# estimated: name`` marks a figure that was estimated rather than
simulated. The model stops with ``$fatal`` on a missing file, a missing,
unknown or repeated name, a line that is not ``name = value``, a negative
figure other than an offset, or a zero capacitance, gain, bandwidth, slew rate
or swing.

=========================  ======================================  ===========================================
plusarg                    value                                   use
=========================  ======================================  ===========================================
``+model_params=FILE``     parameter file                          required
``+model_seed=N``          integer                                 seed of the noise sequence, required
``+model_noise=0|1``       noise off or on                         required
=========================  ======================================  ===========================================

========================================  ========  =====================================================
parameter                                 unit      use
========================================  ========  =====================================================
temp_k                                    K         kT of every sampled noise
vref, vcm                                 V         levels of the array and of C11, C12 and C22
vcmi, vocm                                V         printed only, because the model is differential
sar_unit_0 .. sar_unit_7, sar_half        F         coarse units and half unit, each as built
sar_top_par                               F         capacitance on vx outside the units
sar_cmp_offset, sar_cmp_noise             V         SAR comparator, offset on vx and rms noise
c11p_0 .. c11p_15, c11n_0 .. c11n_15      F         C11 halves of each side, as built
c12, c22                                  F         one half of the feedback unit of stage 1 and stage 2
ci1, c21, ci2                             F         one side of Ci1, C21 and Ci2
ota1_gain, ota2_gain                      V/V       DC differential gain
ota1_ugbw, ota2_ugbw                      Hz        unity-gain bandwidth with the modulator load
ota1_slew, ota2_slew                      V/s       differential output slew rate
ota1_swing, ota2_swing                    V         largest differential output
ota1_noise, ota2_noise                    V^2/Hz    input-referred white noise
ota1_noise_bw, ota2_noise_bw              Hz        noise bandwidth in the modulator's phase
loop_cmp_offset, loop_cmp_noise           V         loop comparator, offset on x2 and rms noise
========================================  ========  =====================================================

C11 halves 0 to 7 of each side follow ``lvlp`` and ``lvln``. Halves 8 to 15
never move and rest as the Blocks reference gives them, so the even ones are on
vref and the odd ones on vssa in p2. The replica of vx is taken as the array's
units and half unit, with the parasitic of vx.

The benches take the file from the block-parameter script at their corner and
mismatch sample and write it as ``params.txt`` in the run folder.
``tests/cases/model_params_nominal.txt`` holds nominal figures for ``make
convert``, and ``tests/cases/model_params_ideal.txt`` ideal blocks for the
tests.

Coarse array
------------

When ``track`` falls, vx and the replica vr keep the charge

    Qx = Cu (inn - inp) + Cp inn + nx,    Qr = Cp inn + nr,

where Cu is the sum of the eight units and Cp is ``sar_top_par``. The half unit
holds no charge, because both its plates sit on inn. While the array holds,

    vx = (Qx + Ch vh + sum of Ci bi) / (Cu + Ch + Cp),
    vr = (Qr + (Cu + Ch) vcm) / (Cu + Ch + Cp),

with bi at vref for ``up[i]``, at 0 for ``dn[i]`` and at vcm otherwise, and vh
at vref while ``half`` is high. At every falling edge of ``clk`` with ``sen``
high the comparator sets ``cmp`` high when ``vx + sar_cmp_offset + e`` is below
vr, where e is its noise. The search itself is the sequencer's.

Integrators
-----------

Both integrators are differential and delaying. At every falling edge of
``clk`` (the start of p2) with ``frst`` low, stage 1 receives the charge

    q1 = (sum of c11p) inp - vref (sum of c11p on vref) - (sum of c11n) inn + vref (sum of c11n on vref)
         - 2 c12 vref (v high) or + 2 c12 vref (v low) + n1.

The input terms are left out while ``smp`` is low, because the input switches
stay open and the bottoms keep their levels. With ``frst`` high both outputs
are held at zero. Stage 2 receives ``q2 = c21 x1 -+ 2 c22 vref + n2``, with x1
as it stood through p1.

With a DC gain A the summing node sits at -x/A, so an integrator whose input
capacitors add up to Cs a side moves from x towards

    x_target = (x Ci (1 + 1/A) + q) / (Ci (1 + 1/A) + Cs / A),

where Cs is C11 and both C12 halves of a side for stage 1 (the mean of the two
sides), and C21 and both C22 halves for stage 2. This is the leak of
(Cs/Ci)/A a cycle that the design budget counts.

The output then settles for T = 237 ns, from the rise of p2e 13.5 ns after the
falling clock edge to its fall 3.2 ns after the rising edge, less the 2.3 ns by
which the level switches follow p2e (design notes, Simulation time). The
closed-loop time constant is ``tau = (Ci + Cs) / (2 pi f_u Ci)``. A step D of
the target that needs less than the slew rate SR settles linearly, and a larger
one slews first:

============================  ===============================================
case                          output after T
============================  ===============================================
abs(D) <= SR tau              x_target - D exp(-T / tau)
slewing for ts < T            x_target - sign(D) SR tau exp(-(T - ts) / tau),
                              with ts = abs(D) / SR - tau
ts >= T                       x + sign(D) SR T
============================  ===============================================

The result is clipped to the amplifier's swing. At the end of a run the model
prints the largest magnitudes of x1 and x2 and the number of clipped cycles.

At every rising edge of ``clk`` with ``len`` high the loop comparator sets v
high when ``x2 + loop_cmp_offset + e`` is zero or more. ``vset`` holds v high,
and v then stays high until the first decision, as the SR latch of the circuit
keeps it.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in
transient, so every noise of the model is an estimate from the parameters and
is drawn as a seeded sequence of Gaussian numbers. Each term below is one draw
where it acts.

==============================  ============================================================
term                            rms value a draw
==============================  ============================================================
vx and vr at the end of track   charge sqrt(kT C) of each node
stage 1, each p2                charge sqrt(2 kT (sum of C11, both sides, + 4 c12)
                                + (Cs1)^2 ota1_noise ota1_noise_bw)
stage 2, each p2                charge sqrt(4 kT Cs2 + (Cs2)^2 ota2_noise ota2_noise_bw)
SAR comparator, each decision   sar_cmp_noise
loop comparator, each decision  loop_cmp_noise
==============================  ============================================================

The kT/C terms count both phases of every input, level and feedback
capacitor, because each phase closes a switch onto them. The amplifier noise
is its input-referred white floor over the noise bandwidth of the phase,
sampled onto the input capacitors when p2 ends. The numbers come from the
standard ``$dist_normal``, whose integer sigma is set to 1e6 and scaled back.
Its first draws follow the seed closely, so the seed is first multiplied by
0x9e3779b1.

At time zero the model prints where its parameters came from, which of them
were estimated, the seed, and the input-referred noise of stage 1 a cycle and
a code. The CoI weights average white noise at the input by
``sqrt(2 (2N + 1) / (3 N (N + 1)))``, 0.1089 for N = 112. With the nominal
figures at 27 C the model prints 151.4 uV (kT/C) and 105.3 uV (ota1) a cycle,
and 20.1 uV a code, before the loop's own quantisation and the rounding of the
word.

Calibration
-----------

Every coarse step moves one C11 half, so its weight in CoI counts is the jump
of the fine result where k changes by one. ``benches/calibration.py`` measures
these 16 weights on a slow ramp and applies them in the decimation, as a
product's calibration would.

The ramp has 1024 frames of one DC value each and spans +-(VREF/2 - 0.5 mV), so
it crosses all 16 transitions. For the transition from level j to j + 1, the
48 frames of each level nearest the crossing are fitted with one common slope
against the frame number and one intercept for each level. The weight of the
step is the difference of the two intercepts. The routine stops when a level
has fewer than four frames or a weight lies more than 25% from its nominal of
3052.0 counts.

The calibrated word uses the sum Ok of the weights from level 0 to level k in
place of the sequencer's ``k 4096`` LSB16, with the sequencer's own scaling:

    code = floor(((fine + Ok) FINE_GAIN - FINE_OFFSET) / 2^16 + 1/2),

clipped to the 16-bit range and set to 32767 on over-range. With the nominal
weights of 4096 x 2^16 / FINE_GAIN counts this is the sequencer's word.

Benches
-------

The command benches in ``benches/model.py`` run at every corner listed for
their row. Each takes the block figures from the parameter script, compiles the
sequencer, the model and ``rtl/model/model_bench.sv`` into its run folder,
calibrates on its own ramp and then runs its record. The testbench changes a
ramp or DC input at the start of each frame and sets a sine to its value at
each clock edge, and it writes ``frame k fine code ovr vin_mv`` for every
frame. Every bench prints ``cpu_s``, the CPU time of its Icarus and ngspice
runs.

============  ======================================================  ===================================
bench         record after the calibration                            figures
============  ======================================================  ===================================
model_snr     2048 frames of a sine of VREF/2 - 3 dB (353.6 mV) at    snr_db (calibrated), snr_raw_db
              bin 13 (99.18 Hz), coherent, with no window. The        (the sequencer's word)
              noise is every bin but DC, the tone and its
              harmonics 2 to 9.
model_inl     4096 frames of a DC ramp over +-(VREF/2 - 0.5 mV),      inl_lsb13, inl_raw_lsb13,
              means of 4 frames against the best straight line       sar_unit_spread_pct, c11_spread_pct
model_trim    32 frames at 0 V give the trim (the mean calibrated     offset_mv, offset_raw_mv
              word), then a ramp of 512 frames gives the offset of
              the best straight line at 0 V after and before it
============  ======================================================  ===================================

model_inl prints the spread of the drawn units (largest less smallest, in
percent of the mean) and stops when a mismatch sample has none, because the
noise seed alone would make two samples differ. Each record has its own noise
seed (calibration 101, snr 202, inl 303, trim 404, trim ramp 505), and a
mismatch sample adds 1000 times its number.

convert and convert_edge convert each transistor frame again on the model,
without noise and with the block figures of the same run, and print
``agree_lsb12``, the model's code less the transistor's in LSB12.
``benches/model.py convert VIN_MV`` (``make convert``) converts one frame with
the nominal figures in about a second.

Left out
--------

The model leaves out the settling of the input through the 20 kOhm source and
the input switches, charge injection and clock feedthrough, vx leakage, the
kickback and hysteresis of the SAR comparator, the amplifiers' offset, flicker
noise and common-mode loops, the wire loads of the summing nodes, the
reference string's droop and every supply effect. The replica's own mismatch
is not a parameter.

Results
-------

The figures below are from ``signoff sim`` of the model benches at every
corner, with the block figures that ``benches/blockparams.py`` simulated in the
same run (schematic netlists with the amplifier rework, C21 of sixteen units and
the latched loop-comparator gate). The CI run's figures are in the datasheet.

==========  =======  ======================  ======
bench       corner   figure                  cpu_s
==========  =======  ======================  ======
model_snr   tt       79.31 dB (raw 79.39)    72
model_snr   ss_hot   78.66 dB (raw 78.61)    68
model_snr   ss_cold  80.25 dB (raw 80.41)    49
model_snr   ff_cold  79.81 dB (raw 79.78)    76
model_trim  tt       -0.0365 mV              59
model_trim  ss_hot   -0.0182 mV              56
model_trim  ss_cold  -0.0324 mV              39
model_trim  ff_cold  -0.0363 mV              64
==========  =======  ======================  ======

The snr row (74 dB) holds at every corner, and the stretch row of 80 dB only
at ss_cold. model_inl at tt with the eight mismatch samples of the row gave,
after the calibration and without it:

======  ===============  ===================  ==========  ==========
sample  INL (LSB13)      uncalibrated         unit sd %   C11 sd %
======  ===============  ===================  ==========  ==========
1       -0.469           1.558                0.45        0.88
2       -0.503           -2.247               0.57        0.61
3       0.508            -1.416               0.63        0.94
4       -0.716           2.422                0.52        0.70
5       0.448            2.762                0.56        0.84
6       -0.570           2.363                0.64        0.85
7       -1.682           -1.941               0.45        0.68
8       -0.465           -2.797               0.54        0.74
======  ===============  ===================  ==========  ==========

The unit columns give the drawn spread of the eight coarse units and of the
C11 halves, which differ from sample to sample. In sample 7 the worst point is
the last group of the ramp, at the top of the input range, where the
calibrated curve falls by 1.7 LSB13; elsewhere it stays within about 0.5 LSB13
(the datasheet's INL plot). The three DC inputs of the
specification give the codes -25373, 1396 and 29271 with the nominal figures of
``tests/cases/model_params_nominal.txt`` (``make convert``), against ideal codes
of -25369, 1396 and 29268.
