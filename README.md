# rakezoom

rakezoom is a 13-bit incremental zoom ADC for housekeeping telemetry on IHP
SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). It converts a
differential input of +-VREF/2 (VREF = 1.0 V), driven through 20 kOhm on each
pin, at 15.6 kS/s from a 2 MHz clock. A unit-capacitor SAR with a three-state
early-stop search finds the input to within half a coarse step (VREF/16), and a
second-order incremental delta-sigma modulator converts the residue over 112
clocks. A SystemVerilog sequencer runs the frame and decimates the bitstream.

```
 inp, inn (20 kOhm each)
   |                                        |
   v                                        v
 sar_core                               dsm_stage1 -----> dsm_stage2 -----> loop_comparator
   sar_dac: 8 units, half unit,           C11: 8 split units a side            |
            replica of vx                  C12: 1 split unit a side             | v
   sar_comparator (StrongARM)              ota1, Ci1, SC-CMFB    ota2, C21, C22  |
   |  cmp          ^ up, dn, half             ^ levels, reset                   v
 sequencer (rtl/sequencer.sv): early-stop search, levels, modulator reset, CoI, code
 bias (cascode mirrors from ibias)   refgen (vcm, vcmi, vocm from vref)   phases (p1, p2, p1e, p2e)
```

## Results

Every figure below is from CI run I, the `.ci/run` of commit 425c5d9 on a
clean clone with an empty HOME on an 8-core machine with nothing else beside
it. It ended with SIGNOFF PASS on both configurations (22 of 22 rows, every
planted fault caught) in 37.7 min and 265 min of CPU. CI run J, the `.ci/run`
of commit 7941d33 (documents only after run I), gave the same figures and codes
in 38.1 min and 270 min of CPU. The seven frames gave
the same k, fine result and code as CI run H, the `.ci/run` of the previous
circuit (commit 3f8de8e); the ramp's mismatch samples differ from run H's,
because ngspice draws mismatch in the order of the instances and the core
has fewer of them now. The level column says whether a figure comes from the
schematic (the kit's transistors and capacitors with estimated wire loads),
from the drawn core's extraction or from the model. CI run N, the `.ci/run` of
commit 6e77b11 (the loop comparator back to this circuit, the setting rows
added) on a clean clone under a folder with a capital letter and an empty
HOME, ended with SIGNOFF PASS on both configurations (24 of 24 rows) and gave
every figure below, with every frame on its first setting. Each figure is the worst
over the corners named. doc/datasheet.rst gives every row with its least,
typical and greatest value, and its plots.

| row | limit | figure | where | level |
|---|---|---|---|---|
| coarse_residue | at most 125 mV | 46.4 mV (tt sample 6, ss_hot sample 6); 30.2 to 46.4 mV over all 32 runs, each on its first ngspice setting | 32-step ramp, 8 mismatch samples at each of tt, ss_hot, ss_cold, ff_cold | extracted core |
| ota1_gain | at least 60 dB | 61.7 dB | ss_hot, worst of three input common modes and +-215 mV of output | schematic |
| ota1_ugbw | at least 25 MHz | 32.3 MHz | ss_hot | schematic |
| ota1_pm | at least 60 deg | 67.0 deg | ff_cold | schematic |
| ota1_offset | within +-6 mV | -3.73 mV (mean - 3 sigma), 30 samples | tt | schematic |
| ota2_pm | at least 60 deg | 81.2 deg | ff_cold | schematic |
| cm_start | at most 25 mV | 9.1 mV (ff_cold); 7.9, 7.1 and 6.0 mV at tt, ss_hot and ss_cold | 16 clocks after power-up | schematic |
| codes_dc | within +-4 LSB12 | +0.062 LSB12 at -387.1 mV; +0.005 at 21.3 mV, -0.024 at 446.6 mV | tt | schematic |
| codes_edge | within +-4 LSB12 | -0.096 LSB12 at tt and ff_cold; +0.091 at ss_hot and ss_cold | 32.25 mV at 0.45 V common mode, k = 1 | schematic |
| power | at most 300 uW | 76.73 uW (vref adds 10.9 to 11.1 uW) | tt, each DC input | schematic |
| snr | at least 74 dB | 78.6 dB (ss_hot); 79.3 to 80.3 dB at the other corners | -3 dBFS sine at 99.2 Hz, 2048 codes, calibrated | model |
| inl | at most 2 LSB13 | 1.68 LSB13 (sample 7); 0.45 to 0.72 in the other seven samples | 8 mismatch samples at tt, calibrated | model |
| model_agrees_dc | within +-3 LSB12 | -0.312 LSB12 at -387.1 mV; 0 and +0.188 at the other inputs | tt | model against schematic |
| model_agrees_edge | within +-3 LSB12 | +0.188 LSB12 at tt and ff_cold; 0 at ss_hot and ss_cold | every corner | model against schematic |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | Icarus | RTL |
| seq_setup, seq_hold | at least 0 ns | setup 197.34 ns (slow), hold 0.177 ns (fast), CI run R | routed, 5% derate | layout |
| seq_route | 0 | 0 violations | routed | layout |
| seq_electrical_slow, seq_electrical_fast (own rows) | 0 | 0 max slew, capacitance and fanout violations at each Liberty corner, CI run R | routed | layout |
| loop_gate (own row) | 0 | 0 errors | every corner | schematic |
| convert_setting, convert_edge_setting (own rows) | 1 | 1 in every frame (run N) | the frames of codes_dc and codes_edge | schematic |
| snr_stretch | at least 80 dB | 78.6 dB at ss_hot, missed; 80.25 dB at ss_cold | | model |
| offset_trimmed | within +-1 mV | -0.037 mV | every corner | model |

snr_stretch, a stretch row that does not bind, is missed at ss_hot by 1.4 dB.
The noise at 125 C sets it (the sampled kT/C of the input, level and feedback
capacitors and ota1's noise, doc/model.rst), and the design was not changed
for it.

The drawn coarse core (signoff/sar_core.toml, kind analog) is clean in the
kit's KLayout DRC and matches in LVS. Its extracted netlist gives an end-level
error of -2.16 mV at tt, -2.69 mV at ss_cold and -1.85 mV at ff_cold (the row
end_level, within +-4 mV), and its area is 15945 um2 (133.4 um x 119.5 um, the
stretch row core_area). The ramp simulates the core's extraction, so
coarse_residue is judged on the drawn core; signoff's status line names the
schematic, because the ramp also takes refgen from its schematic.

![coarse core layout](doc/sar_core_layout.png)

ota1 is judged at three input common modes, vcmi and vcmi +- 75 mV, because
the C11 levels move the first integrator's virtual ground with the input common
mode; convert_edge converts at the low end of the input common-mode range for
the same reason. The model takes its block figures from simulations of the
blocks made in the same bench run at that corner (doc/block_parameters.rst).

The four planted faults were caught in run I: ota1's tail mirror at ratio 1
by ota1_ugbw, Ci1 drawn at half its area by the model's snr row, a search that
reads k one step low by seq_bench, and a unit's bottom plate on its
neighbour's switch by LVS.

`signoff/pending`, which CI prints, holds three rows. deck_time is the
frame's CPU at tt, 1189 to 1211 s in run J against the 1200 s aimed at
(below). frame_stops and frame_sweep are the converter's stops with a
timestep too small. Some converter and ramp decks stop, because ngspice,
after a Newton failure, restarts its OSDI devices from the failed iterate,
which can grow until the PSP model returns NaN (doc/design_notes.rst, What the
stops are). In the converter they fall where the loop comparator decides or
resets, and a DC input of -31.30 mV at tt stops under every setting of the
bench. A deck stops at the same point in every run, so the converter bench
takes the first setting of each corner from whole frames of the current
netlist and keeps a list of further settings, and the rows convert_setting
and convert_edge_setting fail any CI frame that needed one. Reworks of the
loop comparator moved the stops from p1's edges to the comparator's own edges
and then to the corners of the testbench's clock, and one of them moved the
ff_cold edge frame by -4.6 LSB12, so the product keeps the signed-off
comparator for now (doc/design_notes.rst, Stops at the loop
comparator's reset). `make sweep` converts DC inputs over the whole range
outside CI and records each frame's setting, code and CPU.

### CPU time

`cpu_s`, printed by the command benches, is the CPU time of their ngspice,
Icarus and OpenROAD runs. The figures are from CI run K, the `.ci/run` of
commit 95f798b (documents and the pending row only after run J) on a clean
clone with an empty HOME and nothing else on the machine. It gave run I's
figures and codes and ended with SIGNOFF PASS on both configurations.

| bench | runs | CPU a run |
|---|---|---|
| sar_ramp (extracted core) | 32 | 200 to 233 s (203 to 216 s at tt), each on its first setting |
| convert | 3 | 1147 to 1162 s, gear, each on its first setting |
| convert_edge | 4 | 1148 s (tt, gear), 1207 s (ff_cold, gear), 922 s (ss_hot, trap with a 15 ns step), 886 s (ss_cold, trap), each on its first setting |
| model_snr, model_inl, model_trim | 4, 8, 4 | 26 to 44 s, the block simulations included |
| seq_flow | 1 | 222 s |
| ota1_ac, ota2_ac, cm_start, loop_comparator | 4 each | under a minute each |

Run N took 43.6 min of wall time (ci_wall_s 2617) and 277 min of CPU
(ci_cpu_s 16630), with four scratch frames of ngspice beside it for its first
half hour, so it measures neither the circuit nor the machine; its frames took
1046 to 1333 s. Run R, the `.ci/run` of commit 5c3a29e (the sequencer repairs
of doc/design_review.rst, L8 to L11), passed with run I's codes and the sequencer
rows above in 50.6 min and 358 min of CPU (ci_cpu_s 21469), with every bench
about 1.2 times its run-Q CPU, seq_flow 304 s among them, so the machine was
slower still. Run Q, the `.ci/run` of commit feaca2d (the ramp on KLU) on
a slower machine, took 42.4 min and 299 min of CPU (ci_cpu_s 17949), with
frames of 1339 to 1428 s at tt and ff_cold and ramp runs of 207 to 251 s
(doc/design_notes.rst, Converter). `.ci/run` took 37.5 min of wall time (ci_wall_s 2251) and 266 min of CPU
(ci_cpu_s 15969) in run K, 37.7 min and 265 min in run I, and 38.1 min and
270 min in run J, within the 45 min aimed at. A frame took 1147 to 1162 s at
tt in run K, 1125 to 1157 s in run I and 1189 to 1211 s in run J, against
1200 s, and at most 1267 s elsewhere (aim 1500 s); a ramp run took 203 to
239 s at tt (aim 250 s). Most of the drop from run H (58.9 min, frames 1508
to 1886 s, ramp runs 300 to 428 s) came from the machine: benches that did
not change took 0.52 to 0.77 of their run-H CPU in run I (model_snr
31 to 35 s against 45 to 67 s, seq_flow 213 s against 277 s). The circuit's
own share, measured side by side on one machine, is 0.92 of a frame's CPU at
the same setting, from 60 fewer transistors (doc/design_notes.rst, Fewer
transistors a time point). Frames at tt and ff_cold run on gear, which costs
about 1.2 times trap, because trap stops there: on the tt decks, trap with
15, 25 and 30 ns steps stopped seven of nine runs, and the other two were
ended once the rest had stopped. The tt frame therefore sits at its aim,
within the machine's spread from run to run, and stays in `signoff/pending`.
A looser step control (xtrtol 2 or 7, or trap in the ramp) took 0.55 to 0.9
of the CPU, but changed the frames' fine results or flipped a ramp decision near its threshold
(doc/design_notes.rst, Step control on the frames and the ramp), so none was
kept.

## Using it

The project needs the `signoff` command, which judges every row: only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list. The machine must also have ngspice 45 with
d_cosim and Icarus's ivlng, Icarus Verilog, Verilator, Yosys, KLayout, OpenROAD
with OpenROAD-flow-scripts under `FLOW_HOME` (platform ihp-sg13g2) and the IHP
SG13G2 PDK under `PDK_ROOT`.

| command | what it does |
|---|---|
| `make convert` | one conversion of 21.3 mV on the model with nominal figures, printing the code (`VIN_MV=` to change it) |
| `make convert LEVEL=transistor` | the same conversion on transistors at typical through `signoff sim`, printing the frame clock while it runs (about 20 to 35 min) |
| `make model-lint` | Verilator's lint of the model, alone and with the sequencer |
| `make test` | unit tests, the sequencer benches, `signoff run` on signoff/sar_core.toml and signoff/rakezoom.toml, then the pending list |
| `make sim BENCH=ota1_ac CORNER=ss_cold` | one bench at one corner |
| `make layout` | the coarse core's GDS from layout/sar_core.py (`make layout-picture` redraws doc/sar_core_layout.png) |
| `make sweep` | DC frames on transistors at 12 inputs over the whole range at tt and 2 at each other corner, with the setting, code, error and CPU of each (about 6 CPU-hours); not part of CI |
| `make crossed` | each block's shortest bench at the four crossed corners of corners/crossed.toml, then the ramp and one frame at the worst of them; not part of CI |
| `make rtl` | the sequencer and search compiled for d_cosim |
| `make blockparams CORNER=tt SAMPLES=2` | the model's block parameters at one corner, with mismatch samples at tt; not part of CI |
| `make flow` | the sequencer through the stock OpenROAD flow, with its slack and violations |
| `make datasheet RUN="..."` | doc/datasheet_table.rst and the plots in doc/plots from a finished `signoff run` (installs matplotlib) |

Both `make convert` and `make test` install what they need from PyPI
(numpy, pytest) and check that the tools are present. `.ci/run` runs
`make test` and prints its wall time and the CPU time of all it ran.

## Documents

- doc/datasheet.rst: the datasheet, with every row of the specification
- doc/blocks.rst: the conversion frame, the search, the level pattern and the
  ports of every block
- doc/blocks_sar.rst and doc/blocks_ota.rst: the coarse stage with its layout,
  and the integrator amplifiers
- doc/sequencer.rst: the sequencer
- doc/model.rst: the real-number model, its noise, the unit-weight
  calibration and the model benches
- doc/block_parameters.rst: the block figures that the model takes, how each
  is simulated or estimated, and their values at every corner
- doc/design_review.rst: the review of the plan and of the built design, and
  what covers each finding
- doc/design_notes.rst: design failures met while building, with cause and
  fix, the simulation-time work and the crossed corners
