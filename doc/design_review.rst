Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. They worked concrete cases
through it and reported the faults below, each with its failing case. A second
reading of the plan added case S1, and cases D1 to D7 were found in the
built blocks and their testbenches. Cases L1 to L7 were found in the
sequencer and its testbenches, L8 to L11 in a review of the signed-off
sequencer, and L12 in its documents. Every fix is in the design, and no limit was
eased. The last column names the test or run that covers the case. A row that
names a part not built yet is carried in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A C11 unit switched in antiphase, as C12 is, weighs two coarse steps. At
       446.6 mV (k = 7) the residue is -428 mV and the loop saturates.
     - serious
     - One coarse step moves one half of one side, alternating between the
       sides, so the level common mode moves by 31 mV at most.
     - seq_bench (level pattern followed by the model's C11 levels at every k);
       codes_dc at 446.6 and -387.1 mV
   * - R2
     - The fine weight was applied the wrong way round (6562 for 6104 counts a
       full scale), so 21.3 mV reads 6.1 LSB12 low.
     - serious
     - The weight is derived from an ideal loop with the sequencer's own timing
       (6103.93 counts a full scale) and generated into the RTL.
     - tests/test_fine_weight.py; seq_bench at residues of both signs; codes_dc
       at 21.3 mV
   * - R3
     - Taking the array position as k after a down search leaves one unit too
       many, and the residue budget reaches 141 mV.
     - serious
     - k is read from the decisions.
     - seq_bench with an input in each of the 17 intervals; sar_ramp
   * - R4
     - Without calibration the fine gain error leaves a sawtooth of 60 uV rms,
       and the SNR falls to 72.4 dB.
     - serious
     - The SNR model applies the same unit-weight calibration as the INL model.
     - model_snr, which prints the SNR with and without the calibration
   * - R5
     - The noise budget was totalled at 27 C and on no stated word, so 80 dB is
       lost at 125 C.
     - serious
     - The budget is totalled at ss_hot, and SNR is judged on code[15:0].
     - snr and snr_stretch at every corner (model_snr)
   * - R6
     - The CPU budget did not add up and left out the planted faults.
     - serious
     - convert and convert_edge are command benches that compare the model
       on the same run, faults aim only at short rows, and the deck was timed
       on one frame first.
     - CPU table in the README, from the CI run
   * - R7
     - The vx switch cannot track at ss_cold and stay quiet at ff_cold if it
       is an NMOS or a long channel.
     - serious
     - Short-channel transmission gates with dummies, and the array tracks from
       clock 11 to clock 1, while C11's input switches stay open in clocks 0
       to 15.
     - sar_ramp at ss_cold and ff_cold
   * - R8
     - Long channels on held nodes inject 10 fC at ff_cold (53 mV of common
       mode error), and long C11 input switches load the source.
     - serious
     - Short-channel gates with half-size dummies on held nodes, long channels
       only where both ends stay driven.
     - cm_start at every corner; codes_edge at ss_cold and ff_cold
   * - R9
     - The stage port lists had no bias input and stage 2 had no outputs.
     - minor
     - Ports added.
     - convert (the top netlist)
   * - R10
     - vx parasitics and leakage were undercounted (20 to 30 mV of inn
       coupling, 16 mV of leakage at 1 nA).
     - minor
     - A replica of vx on the comparator's other input, leakage held to
       0.3 nA.
     - sar_ramp at every corner
   * - R11
     - StrongARM kickback takes about 13 mV from vx at ff_cold.
     - minor
     - The replica loads the other input alike.
     - sar_ramp at ff_cold
   * - R12
     - The first loop decision of a frame is taken on a reset integrator and
       can stay undecided.
     - minor
     - The loop comparator is not clocked in reset and the first v is forced
       to +1 and counted, alike in RTL and the ideal loop.
     - seq_bench; codes_edge at ss_cold
   * - R13
     - The DC budget used 488 uV for 4 LSB12, which is 977 uV.
     - minor
     - Corrected.
     - codes_dc, codes_edge
   * - R14
     - The ramp testbench fed vcm from 10 kOhm and a 3 pF mim and decoupled
       vref itself, stiffer than refgen's 25 kOhm tap, so the coarse residue
       was judged on a reference that the chip does not have.
     - minor
     - The testbench instantiates refgen, with vref through 100 Ohm of pin
       and route.
     - sar_ramp at every corner
   * - R15
     - sar_ramp and convert each reran ngspice after a small-timestep stop
       with different failure checks; sar_ramp passed a log with an ``Error``
       line, and convert one that ended with ``simulation interrupted``.
     - minor
     - One retry function in ``benches/spicerun.py`` for both benches.
     - tests/test_spicerun.py (pass, retry then pass, failures not retried,
       every attempt stopping)
   * - S1
     - With 0.45 V input common mode and k = 1 the C11 levels pull the first
       integrator's virtual ground from 0.30 V to about 0.37 V at ss_cold,
       which takes headroom from the PMOS tail.
     - serious
     - ota1 is specified over vcmi +- 75 mV.
     - ota1_ac at both ends of the range at every corner; convert_edge
       (32.25 mV at 0.45 V common mode, k = 1) at every corner
   * - D1
     - The refresh switches of ota2 were a quarter of ota1's, 0.125 um wide
       with dummies of 0.0625 um: 24 devices below the kit's 0.15 um, which
       the model simulates without a warning.
     - serious
     - Switches of NMOS 0.3 um and PMOS 0.6 um with a 0.15 um dummy, and
       ota2's sense and refresh capacitors doubled to 50 fF and 25 fF so that
       the larger switch charge moves the output common mode no further. Every
       sg13_lv instance of the netlists and benches is checked for
       w/ng >= 0.15 um and l >= 0.13 um, with the parameters passed to it.
     - tests/test_device_sizes.py; ota2_ac and cm_start at every corner
   * - D2
     - At ss_hot and vcmi - 75 mV the ota1 gain held 60 dB only within
       +-138 mV of differential output and fell to 56 dB at +-215 mV, the
       first integrator's swing with a 100 mV residue, because the fold node
       (0.395 V) and the top of the PMOS cascodes (0.857 V) left too little
       drain voltage for the cascodes. ota1_ac judged the gain at zero output
       only.
     - serious
     - ota1_ac also reads the incremental gain at +-215 mV from a DC sweep
       with the common-mode loop held, and ``gain_db`` is the lowest of nine
       cases. The sinks, NMOS cascodes and PMOS cascodes were widened into
       weak inversion and the bias chain moved the fold node to 0.33 V and
       the cascode tops to 0.87 V at ss_hot (61.7 dB at +-215 mV). ota2 is
       scaled alike.
     - ota1_ac at every corner at three input common modes; ota1_offset
       (30 samples at tt); ota2_ac at every corner
   * - D3
     - cm_start judged a network of its own, with ideal vcmi and vocm and
       the C11 bottoms fixed at 0.5 V, so the summing-node common-mode shift
       at 0.45 V input common mode and k = 1 never happened. On the design's
       own stages and phases the refresh dummies fired before their switches
       opened, because p1b and p2b switch before p1 and p2, and the output
       common mode settled 25 mV (ota1) and 44 mV (ota2) high at tt.
     - serious
     - cm_start runs dsm_stage1 and dsm_stage2 with refgen, bias and phases.
       In both amplifiers each refresh capacitor opens on its ``cmc`` side
       first, and the output-side gates and the NMOS dummies are driven
       from inverters inside the amplifier (8.0 mV worst, at tt).
     - cm_start at every corner, 0.45 V input common mode and k = 1
   * - D4
     - C22 was a 2.04 um square a half and C21 one 8.16 um square, so with
       the kit's perimeter capacitance C22/C21 came out 3.9% above 1/16 and
       the CoI weight of the built ratios was 6098.6 counts a full scale
       against the 6103.93 in the sequencer (0.45 LSB13 at every coarse
       transition).
     - minor
     - C21 is sixteen 2.04 um units a side, so C22/C21 and C12/C11 are both
       ratios of whole units and the generated weight holds.
     - codes_dc and codes_edge; ota2_ac and cm_start load the stage as built
   * - D5
     - ``len`` rises just after the falling clock edge of clock 16, while p1
       is still high for another 10 ns at ss_cold, so the loop comparator's
       gate (p1 and ``len``) passed a runt clock. The comparator decided on
       the reset second integrator and stage 1 used that decision as its
       level in clock 16, while the sequencer had read the forced +1, so the
       fine sum was 224 counts off (+18.9 LSB12 in convert_edge at ss_cold).
     - serious
     - ``en`` is latched while the comparator's clock is low, so it reaches
       the gate only in p2.
     - loop_comparator moves ``en`` while the clock is high (row loop_gate,
       every corner); codes_edge at every corner
   * - D6
     - The SAR unit drivers gate only the ``vcm`` switch by ``bs``. An
       ``up`` or ``dn`` that is high while the array tracks would join vref
       or vssa to the input through a unit's bottom switches.
     - serious
     - None in the driver: the sequencer clears ``up`` and ``dn`` on the edge
       on which ``track`` rises and sets them only in clocks 2 to 10, while
       ``track`` is low; reset clears them with ``track`` high.
     - seq_bench (array control at every clock edge: no ``up`` or ``dn`` while
       ``track`` is high); seq_reset
   * - D7
     - At tt a DC input of -31.30 mV stopped with a timestep too small under
       every setting of the converter bench, at the rise or fall of p1, where
       one time step carried the loop comparator's decision or reset and both
       integrators' switching. The CI frames ran through only on a first
       setting chosen per corner from those very frames.
     - serious
     - Open. Reworks of the loop comparator (a clock of its own, latches
       with no stacked device, loads that slow its regeneration), all three
       together, ran every frame tried through on one setting, but moved the
       ff_cold edge frame by -4.6 LSB12, so the product keeps the signed-off comparator and a first
       setting per corner (doc/design_notes.rst, Stops at the loop
       comparator's reset). ``signoff/pending`` carries the case.
     - ``make sweep`` (12 DC inputs at tt over the whole range and 2 at each
       other corner, outside CI); rows convert_setting and
       convert_edge_setting hold every CI frame on its first setting
   * - L1
     - seq_bench passed with ``FINE_GAIN`` 0.5% high (about 2 LSB12 at a
       100 mV residue) and with the rounding term removed. Its residues
       stayed within 32 mV, and it allowed 16 LSB16 where the worst error
       seen was 2. seq_word took its weight from the package it checked.
     - serious
     - seq_bench converts residues of +-100 mV and +-95.6 mV through the
       real-number model with its array offset per case, allows 8 LSB16 (the loop's worst decoding
       error within 0.8 of full scale, 7.83 LSB16, plus rounding) and checks
       the word against G and F0 typed in, within 0.6 LSB16. seq_word
       checks against 87955 and -33 typed in.
     - seq_bench (149 failures with the gain high, on the model as on the
       stand-in it first ran with; 41 without the rounding term, on the
       stand-in); seq_word; tests/test_seq_tolerance.py
   * - L2
     - seq_bench counted ``valid`` pulses, not inputs. A reset in clock 60
       dropped one input, and the bench passed because it converted the
       last input twice.
     - serious
     - Every frame is tagged with its case. A ``valid`` outside clock 9 of
       the next frame or with nothing due, a missing ``valid`` and a case
       with other than one result fail. The frame cut by reset is converted
       again.
     - seq_bench (reset in clock 60 of the 21.3 mV frame)
   * - L3
     - Negative over-range was never flagged. The thresholds reach +8.5
       steps but only -7.5, so any input below -469 mV gave k = -8 with
       ``ovr`` low, and below -625 mV the residue is past the fine full
       scale. On transistors at tt, -620 mV and -700 mV both gave code
       -32768 with ``ovr`` low (fine -5846 and -6104).
     - serious
     - ``ovr`` is also set, and ``code`` clipped to -32768, when k = -8
       and the fine part of the word is below -2048 LSB16 (a residue below
       minus half a step), which makes both ends flag beyond 8.5 steps.
     - seq_bench at -0.52, -0.5302, -0.5323, -0.535, -0.6, -0.62 and
       -0.7 V; seq_word
   * - L4
     - An unknown ``cmp`` during the search stalled it for a clock, so
       ``sen`` ran into clock 11 while the array tracked.
     - minor
     - The decisions are branches, so an unknown decision ends the search
       as below (first decision) or as a disagreement, and ``clear`` also
       ends a running search. An assertion requires ``cmp`` to be known
       while ``sen`` is high.
     - seq_bench (unknown first, third, fourth and ninth decisions, with
       the assertion counted)
   * - L5
     - The 13-bit result was ``code[15:3]``, truncated, an average offset
       of -7/16 LSB13.
     - minor
     - Output ``code13``, ``code`` rounded to 13 bits with saturation. It
       is not bridged to ngspice, so the bridged ports stay.
     - seq_word; seq_bench
   * - L6
     - seq_reset asserted reset only before the first frame.
     - minor
     - seq_reset also asserts reset inside clocks 4, 8, 11, 60 and 127 of a
       frame and checks that no output is unknown and that the next frame
       gives one right result in its clock 9.
     - seq_reset (``wrong_results``)
   * - L7
     - The combinational output scaling took about 500 of the 962 cells.
     - minor
     - A shift-add of one radix-4 gain digit a clock in clocks 0 to 8, so
       the results and ``valid`` move from clock 1 to clock 9 of the next
       frame. 786 cells.
     - seq_word; seq_bench; seq-cells; seq-cosim-check
   * - L8
     - seq_bench never checked the ``len`` window: a sequencer whose ``len``
       ran from clock 17, or ended at clock 125 and so dropped the frame's
       last loop decision, passed seq_bench, seq_reset and seq-cosim-check.
     - serious
     - seq_bench holds ``len`` at every rising edge to the frame table of
       doc/sequencer.rst (set on the falling edge inside clocks 16 to 126).
     - seq_bench (either end moved by a clock fails it); planted fault
       len_window_short
   * - L9
     - ``partial`` and its adder kept switching with the second integrator's
       count through clocks 16 to 127, while the modulator integrates, where
       the output scaling needs them only in clocks 0 to 8.
     - minor
     - The digit is zero and ``partial`` is cleared outside clocks 0 to 8,
       with the same codes.
     - seq_bench (the digit, the multiple and ``partial`` at rest after
       clock 8);
       seq_word; seq-cosim-check
   * - L10
     - seq_flow printed the max slew, capacitance and fanout violators of the
       routed sequencer but counted none of them, so a violation there failed
       no row.
     - minor
     - flow/sta.tcl prints OpenSTA's count of each check, and the bench adds
       them into one figure at each Liberty corner.
     - rows seq_electrical_slow and seq_electrical_fast; tests/test_seq_flow.py
   * - L11
     - At the positive end ``ovr`` and the forced code 32767 came from the SAR
       comparator (nine decisions above), offset included, while at the negative
       end they came from the fine part. With -75 mV of SAR offset, 0.47 V read
       32767 with ``ovr`` set where about 30802 is right, and k = 8 with a fine
       part above +2047 was never flagged. seq_bench took its expected ``ovr``
       from the same rule.
     - serious
     - ``ovr`` at k = 8 mirrors k = -8: a fine part above 2047 LSB16 sets it,
       and no code is forced from the comparator. seq_bench takes its expected
       ``ovr`` from the real residue.
     - seq_bench (0.47 V at -75 mV and 0.55 V at +75 mV of array offset,
       +0.52, +0.535 and +0.62 V); seq_word (every cascade sum at every k)
   * - L12
     - The documents said that the first frame after a reset gives no result,
       and that ``code`` carries the calibrated weights.
     - serious
     - Both passages say what the RTL does.
     - doc/sequencer.rst (Frame timing); doc/datasheet.rst (Calibration)
