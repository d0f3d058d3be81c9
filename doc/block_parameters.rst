Block parameters of the model
=============================

The real-number model takes its figures from block simulations made in the
same bench run, at the corner and mismatch sample of that run.
``benches/blockparams.py`` makes them. Its ``measure(folder, header, netlist,
temp_c)`` runs eleven short ngspice decks on the netlist and header that
signoff gives the calling bench (``$SIGNOFF_NETLIST`` and ``$SIGNOFF_HEADER``)
and returns each figure in SI units. Every deck is filled in from a template
in ``benches/`` and runs single-threaded through ``benches/spicerun.py`` in its
own folder, ``blockparams/NAME`` under the run folder. The script prints the
CPU time of each deck. Nothing is shared between runs or cached.

The calling bench must list ota1, ota2, bias, refgen, fbdac, sar_dac,
sar_comparator and loop_comparator in its ``cell``. The levels above them
(sar_core, dsm_stage1, dsm_stage2, rakezoom) come from ``spice/`` unless the
netlist holds them. ``measure`` refuses a netlist that lacks a cell, and any
failed simulation, unread table or figure outside its search range raises an
error, so the bench exits non-zero.

Parameter file
--------------

``write(path, params)`` puts one ``name = value`` line for each figure, in the
order below, followed by a ``# estimated: name`` line for each estimated
figure. ``read(path)`` returns the figures and fails on a missing, unknown,
repeated or garbled line, a value that is not a finite number, or an
``estimated`` line naming a simulated figure. Other lines that begin with
``#`` are comments.

=================================  ======  ====================================================
figure                             unit    source
=================================  ======  ====================================================
temp_k                             K       temperature of the corner
vref, vcm, vcmi, vocm              V       refgen deck
sar_unit_0 to sar_unit_7           F       caps deck, ``xsar.xdac.xu0.xc`` to ``xu7.xc``
sar_half                           F       caps deck, ``xsar.xdac.xch``
sar_top_par                        F       vx deck
sar_cmp_offset                     V       sar_cmp deck
sar_cmp_noise                      V rms   sar_cmp and sar_cmp_noise decks, estimated
c11p_0 to c11p_15, c11n_0 to 15    F       caps deck (halves below)
c12, c22                           F       caps deck, mean of the four feedback halves
ci1, c21, ci2                      F       caps deck, mean of the two sides
ota1_gain, ota2_gain               V/V     loop deck
ota1_ugbw, ota2_ugbw               Hz      loop deck
ota1_swing, ota2_swing             V       loop deck
ota1_noise, ota2_noise             V²/Hz   loop deck, estimated
ota1_noise_bw, ota2_noise_bw       Hz      loop deck, estimated
ota1_slew, ota2_slew               V/s     step deck
loop_cmp_offset                    V       loop_cmp deck
loop_cmp_noise                     V rms   loop_cmp and loop_cmp_noise decks, estimated
=================================  ======  ====================================================

Halves 0 to 7 of each C11 side are the level halves ``xs1.xhp0.xc`` to
``xs1.xhp7.xc`` (``xhn`` on the n side), halves 8 to 11 the halves at rest on
vref (``xs1.xchp0`` to ``xchp3``) and halves 12 to 15 those at rest on vssa
(``xs1.xclp0`` to ``xclp3``). Paths are those of the instances in rakezoom.

A comparator offset is the input difference at which the decision changes.
It is taken as ``vr - vx`` for sar_comparator, whose ``cmp`` is high above it,
and as ``inp - inn`` for loop_comparator, whose ``v`` is high above it.

Decks
-----

===============  ==================================  ==================================================
deck             circuit                             analysis
===============  ==================================  ==================================================
caps             one cap_cmim per listed instance    AC at 1 MHz, current into a 0 V source on each
refgen           refgen through the 10 Ohm route     operating point
vx               sar_core in the search state        AC at 1 MHz, vx driven, unit bottoms held
ota1_loop        ota1 cut at its gates, p2 load      DC sweeps, AC from 100 Hz to 10 GHz, .noise
ota1_step        ota1 closed on its capacitors       DC trim sweep, 150 ns transient
ota2_loop        as ota1_loop with the stage-2 load  as ota1_loop
ota2_step        as ota1_step                        as ota1_step
sar_cmp          sar_comparator, 100 ns clock        ten bisection transients and one fine decision
sar_cmp_noise    sar_comparator frozen               .noise from 1 kHz to 10 GHz
loop_cmp         loop_comparator, 100 ns clock       as sar_cmp
loop_cmp_noise   loop_comparator frozen              as sar_cmp_noise
===============  ==================================  ==================================================

**Capacitors.** The width and length of every instance are read from the
netlist and the ``spice/`` levels, through each subcircuit's parameters
(``cw`` of fbdac). The caps deck places one kit cap_cmim of that size between
a driven node and its own 0 V source, and the capacitance is the imaginary
part of the source current over 2 pi f. The area and perimeter terms of the
kit's card are both included. vx is measured on sar_core with ``track`` low,
``half`` high, every unit on vcm and the comparator in reset, with its
estimated wire loads. A source drives vx and a source holds each unit bottom
and the half-unit bottom at the level that its switch gives it. The total
current on vx less the current through the bottoms is sar_top_par, which holds
the switches, the comparator input and the wire.

**Mismatch.** In the kit's mismatch libraries (``cap_typ_mismatch``, and the
``bcs`` and ``wcs`` forms) every cap_cmim draws its own
``agauss(1, 0.01, 1)`` and scales its whole capacitance by
``1 + (draw - 1) / sqrt(W L / 1 um²)``, which is 0.2% sigma for a 5 um unit.
signoff writes those libraries only into the header of a sample run, and
draws samples at tt, so the capacitors of ss_hot and ff_cold are nominal. The draws are those of each
deck at the sample's seed. ngspice draws in the order in which it expands
instances, so another deck at the same seed, such as the ramp testbench, draws
different values for the same instance.

**References.** refgen is fed from the corner's vref through the 10 Ohm route
of the converter deck. The switched-capacitor charge that the fine stage takes
from vref is added as a DC sink: sixteen C11 halves going from the input
common mode to vref and one feedback half going from vssa to vref every clock
(about 0.9 uA). The charge on vcm, vcmi and vocm cancels between the sides, so
they carry no DC load. ``vref`` is the voltage at the refgen pin.

**Amplifiers in the integrating phase.** The loop deck follows the ota2_ac
testbench. The phases are held in p2, the loop is cut at the gates, and a
second amplifier with its outputs held by 10 pF stands in for the gate load.
The summing nodes carry Ci1 (or Ci2) to the outputs, all sixteen C11 halves
and both C12 halves of their side (C21 and both C22 halves for ota2), with
bottoms at AC ground, and the top-plate and summing-node wire loads. The
outputs carry the stage and inter-block wire loads, and ota2's outputs carry a
loop_comparator in reset. The switches between the top plates and the summing
node are left out. The cmfb node is held through 1 MH from a source that
follows the output common mode, as in ota1_ac, but with no clocked transient
first, so the common-mode loop sits at its ideal refresh point. At tt the
gain at vcmi came out 67.77 dB against 67.80 dB from ota1_ac with its clocked
transient.

A DC sweep of the differential input finds the zero crossing of the output,
which is the input offset, and a second sweep of +-1 mV around it gives the
transfer for the swing. The offset is then nulled, and the AC sweep gives the
open response (``open``) and the loop gain (``returned``). ``gain`` is the open
response at 100 Hz and ``ugbw`` its unity-gain frequency, with the modulator
load. ``swing`` is the largest differential output, on the worse side of zero,
at which the incremental gain of the sweep is still half of ``gain``.

The step deck closes the integrator on the same capacitors, nulls the offset
with a series trim source found by a DC sweep, and steps the C11 bottoms by
0.5 V differential in 1 ns. ``slew`` is the mean rate over 20 to 80% of the
output's move after the step. This is a large-signal closed-loop step, and the
output first jumps through the capacitive feedthrough and then slews. At tt the
rate falls from about 15 V/us to about 7.5 V/us halfway through the move, so
the mean lies between them.

**Amplifier noise.** ``.noise`` on the loop deck gives the density referred to
the differential input. ``a + b/f`` is fitted to its power from 1 kHz to a
quarter of ``ugbw``, each point weighted by its own power, and ``noise`` is the
white floor ``a``. The flicker term ``b`` is left out of ``noise`` and printed
in the run log with its corner ``b/a``. ``noise_bw`` is the noise bandwidth of
the closed loop ``A / (1 + T)`` in p2, normalised to its gain at a hundredth
of the loop's unity-gain frequency and integrated from zero, taken as flat
below that point, to a hundred times that frequency. Below it the cut
testbench's gate leakage raises the closed-loop gain, and above it the
capacitive feedthrough from the driven gates leaves a floor that the
amplifier's own noise does not see. The variance that one p2 leaves at the
amplifier input is ``noise * noise_bw``, and it reaches the output multiplied
by the squared noise gain of the closed loop.

**Comparators.** The comparator is clocked every 100 ns. Its inputs come from
the common mode (vcm for the SAR comparator, vocm for the loop comparator)
through 20 kOhm with 345 fF of cap_cmim on each input, as the array's top
plate, for the SAR comparator and through 2 kOhm for the loop comparator. Each
transient takes a decision at +60 mV, a trial, a decision at -60 mV and a
second trial, so one bisection runs after a high decision and one after a low
one. Ten transients halve a range of +-30 mV to 59 uV, and the offset is the
mean of the two thresholds. A threshold within two steps of the range's end is
refused.

The noise is an estimate, because ngspice devices are silent in transient.
The noise deck freezes the latch where the input pair starts to integrate:
clock high, the pair's drains held at half the supply and the latch outputs at
the supply. It reads the drain currents through noiseless transresistances and
refers their noise to the input. The white floor ``a`` of the fitted
``a + b/f`` (1 kHz to 1 GHz) is taken over the noise bandwidth ``1/(4 tau)`` of
the regeneration, so ``noise = sqrt(a / (4 tau))``. ``tau`` comes from one more
decision at the threshold on a 10 ps step, as the time in which
``|outp - outn|`` grows from 10 mV to 100 mV, divided by ln 10. Flicker is
left out.

Results
-------

Schematic, from ``make blockparams`` at every corner without mismatch and with
``SAMPLES=2`` at tt, on the blocks of the revision that first ran the model
benches with these figures (amplifier rework, C21 of sixteen units, latched
loop-comparator gate). The tt column is ``tests/cases/model_params_nominal.txt``.
The sample columns show the figures that mismatch moves.

======================  ============  ============  ============  ============  ============  ============
figure                  tt            ss_hot        ss_cold       ff_cold       tt sample 1   tt sample 2 
======================  ============  ============  ============  ============  ============  ============
vref (V)                0.99989       0.99990       0.99990       0.99988       0.99989       0.99989     
vcm (V)                 0.49995       0.49995       0.49995       0.49994       0.50036       0.49990     
vcmi (V)                0.29997       0.29997       0.29997       0.29996       0.30035       0.30007     
vocm (V)                0.59993       0.59994       0.59994       0.59993       0.60052       0.59963     
sar_unit_0 (fF)         38.300        42.066        42.040        34.542        38.213        38.243      
sar_unit_1 (fF)         38.300        42.066        42.040        34.542        38.385        38.375      
sar_half (fF)           19.149        21.015        21.002        17.286        19.185        19.207      
sar_top_par (fF)        14.61         14.60         14.34         14.67         14.61         14.60       
sar_cmp_offset (mV)     0.00          0.00          0.00          0.00          7.09          -4.86       
sar_cmp_noise (mV)      0.52          0.57          0.37          0.48          0.44          0.41        
c11p_0 (fF)             50.863        55.877        55.844        45.858        50.818        50.892      
c12 (fF)                50.863        55.877        55.844        45.858        50.821        50.822      
ci1 (fF)                1605.2        1765.9        1764.8        1444.9        1605.2        1605.6      
c21 (fF)                105.10        115.13        115.06        95.09         105.19        105.06      
c22 (fF)                6.569         7.196         7.191         5.943         6.575         6.542       
ci2 (fF)                201.95        222.04        221.91        181.90        201.87        201.99      
ota1_gain               2523          1533          2630          3419          2539          2503        
ota1_ugbw (MHz)         25.0          18.3          27.7          32.7          24.8          25.1        
ota1_slew (V/us)        10.9          9.9           9.8           12.1          11.0          10.8        
ota1_swing (V)          0.420         0.309         0.340         0.464         0.419         0.422       
ota1_noise (nV/rtHz)    26.0          33.5          21.3          20.9          26.0          25.9        
ota1_noise_bw (MHz)     24.4          17.9          27.1          31.9          24.0          24.4        
ota2_gain               2202          1387          2342          2934          2209          2145        
ota2_ugbw (MHz)         27.3          20.1          31.3          35.9          27.2          27.5        
ota2_slew (V/us)        11.5          10.4          11.0          12.9          11.6          11.5        
ota2_swing (V)          0.390         0.301         0.298         0.439         0.385         0.394       
ota2_noise (nV/rtHz)    50.6          65.7          41.7          40.5          50.8          50.4        
ota2_noise_bw (MHz)     23.5          17.6          27.0          30.2          23.4          23.7        
loop_cmp_offset (mV)    -0.32         -0.32         -0.03         -0.44         8.70          3.87        
loop_cmp_noise (mV)     0.64          0.97          0.35          0.59          0.36          0.62        
======================  ============  ============  ============  ============  ============  ============

The amplifier noise floors are given as the square root of ``ota1_noise`` and
``ota2_noise``. Without mismatch every unit and half of an array comes out
equal. In sample 1 the eight SAR units range from 38.213 to 38.385 fF (0.16%
standard deviation), and no unit equals its value in sample 2.

The flicker terms, left out of the noise figures, have their corners at 57.5
to 72.5 kHz for ota1 and 60.6 to 78.6 kHz for ota2 over the three corners (ota1 at tt:
``b`` = 4.08e-11 V²). The loop's unity-gain frequency in p2 is 14.5 MHz for
ota1 and 17.3 MHz for ota2 at tt, with 83.2 and 82.0 degrees of margin.

CPU time
--------

CPU seconds of each deck in the ff_cold run of the table above (33 s in all);
every deck went through on its first ngspice setting.

=====  ======  ===  =========  =========  =========  =========  =======  =========  ========  =========
caps   refgen  vx   ota1_loop  ota1_step  ota2_loop  ota2_step  sar_cmp  sar noise  loop_cmp  loop noise
=====  ======  ===  =========  =========  =========  =========  =======  =========  ========  =========
0.3    0.3     1.2  3.4        2.7        8.1        4.1        5.1      0.2        7.5       0.4
=====  ======  ===  =========  =========  =========  =========  =======  =========  ========  =========

ota2_loop is the slowest deck, because its operating point, with the loop
comparator on the outputs, needs source stepping after gmin stepping fails.

Planted fault
-------------

The model's planted circuit fault is ``tests/faults/ci1_half_area.patch``: Ci1
drawn 23.1 um square, the side of half its area, so that the first coefficient
of the loop doubles. model_snr at ss_hot fell from 78.66 dB to 43.86 dB with it
(``signoff sim`` on patched copies), and the snr row catches it. ota1's input
pair at half length, the first candidate, moved ota1's gain by -1.03 dB at tt and
the SNR at ss_hot by 0.05 dB (78.61 dB), so no model row could catch it.

Known limits
------------

- Every noise figure is an estimate from ``.noise`` of a frozen phase, and
  flicker is left out of all of them.
- c12 and c22 are means of four halves, and ci1, c21 and ci2 means of two, so
  their mismatch between sides is not passed on.
- ss_hot and ff_cold carry no mismatch, because signoff draws it at tt only.
- The loop comparator's threshold depends on the integration settings
  (design notes, Model parameters), so the comparator decks use gear at
  reltol 1e-4.
