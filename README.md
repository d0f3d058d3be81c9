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

Every figure below is from the schematic (transistors of the kit with
estimated wire loads) unless it says extracted or model. Each figure is the
worst over the corners named. The runs are:

- CI run A: `.ci/run` on a clean clone of commit 8d8cd93, stopped by hand
  after the ramp and the amplifier benches, because its converter frames showed
  the amplifier rework at fault (below). The ramp bench and the coarse core
  have not changed since.
- Runs B: `signoff sim` at commit 978c913 of ota1_ac, ota2_ac and cm_start at
  every corner on the amplifiers of this commit, and of convert and
  convert_edge with C21 built from sixteen units (since withdrawn).
- CI run C: the `.ci/run` of commit dcaea18, whose converter circuit and
  amplifiers are those of this commit. The benches now add the coarse core's
  wire loads by name, with the values its schematic carried then.
- Runs D: `signoff sim` of model_snr at every corner and model_trim at tt and ss_hot, on
  the real-number model with the nominal block figures of
  `benches/blockparams_stub.py`, which simulates nothing (doc/model.rst).

| row | limit | figure | where | run |
|---|---|---|---|---|
| codes_dc | within +-4 LSB12 | -0.182 LSB12 (code 1393 for 21.3 mV); +0.062 at -387.1 mV, -0.024 at 446.6 mV | tt | C |
| codes_edge | within +-4 LSB12 | +0.279 LSB12 at ss_cold and ss_hot (code 2118 for 32.25 mV); +0.091 at tt and ff_cold | 32.25 mV at 0.45 V common mode, k = 1; tt, ss_hot, ss_cold, ff_cold | C |
| power | at most 300 uW | 75.76 uW (vref adds 11 uW) | tt, each DC input | C |
| coarse_residue | at most 125 mV | 64.5 mV (ss_hot sample 2); every other run 34.3 to 44.4 mV; all 32 runs gave a value | 32-step ramp, 8 mismatch samples at each of tt, ss_hot, ss_cold, ff_cold | A |
| ota1_gain | at least 60 dB | 61.9 dB | ss_hot, input common mode 0.225 V (vcmi - 75 mV) | B |
| ota1_ugbw | at least 25 MHz | 34.0 MHz | ss_hot | B |
| ota1_pm | at least 60 deg | 66.8 deg | ff_cold | B |
| ota1_offset | within +-6 mV | -3.0 mV (mean - 3 sigma), 30 samples | tt | C |
| ota2_pm | at least 60 deg | 79.9 deg | ff_cold | B |
| cm_start | at most 25 mV | 10.5 mV | ss_cold, 16 clocks after power-up | B |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | Icarus | A |
| snr | at least 74 dB | 79.70 dB (75.83 dB without the calibration); 80.23 to 80.62 dB at the other corners | model, stub figures; ss_hot | D |
| snr_stretch | at least 80 dB | 79.70 dB, missed | model, stub figures; ss_hot | D |
| offset_trimmed | within +-1 mV | -0.031 mV | model, stub figures; tt, ss_hot | D |

The drawn coarse core (signoff/sar_core.toml, kind analog) is clean in the
kit's KLayout DRC and matches in LVS. Its extracted netlist gives an end-level
error of -2.01 mV at tt, -2.56 mV at ss_cold and -1.60 mV at ff_cold (the row
end_level, within +-4 mV), and its area is 16201 um2 (133.4 um x 121.4 um,
the stretch row core_area). On the extracted core the ramp gave 42.3 and
40.3 mV at tt, mismatch samples 1 and 2. coarse_residue is judged on the
schematic in CI, because 32 extracted ramp runs do not fit in CI's time
(signoff/pending). The planted fault in the layout (one unit's bottom plate
on its neighbour's switch) is caught by LVS.

![coarse core layout](doc/sar_core_layout.png)

ota1 is judged at three input common modes, vcmi and vcmi +- 75 mV, because
the C11 levels move the first integrator's virtual ground with the input common
mode; convert_edge converts at the low end of the input common-mode range for
the same reason.

The model's figures stand for the model's equations only until the
block-parameter script replaces the stub. model_inl stops in every mismatch
sample with the stub, whose units do not differ.

Not met or not built, and listed in `signoff/pending`: inl (model),
model_agrees_dc and model_agrees_edge (model), the sequencer's flow rows, the
coarse residue on the extracted core, the datasheet, the planted fault that
moves a model figure, the three amplifier repairs and the C21 unit that were withdrawn, the
converter deck's time and the CI time (below). CI prints the list.

### CPU time

`cpu_s`, printed by the command benches, is the CPU time of their ngspice and
Icarus runs, with most of the eight cores busy.

| bench | runs | CPU a run | run |
|---|---|---|---|
| sar_ramp | 32 | 431 to 536 s on the first setting (26 runs); 488 to 841 s over two settings (5 runs), 1291 s over three (ff_cold sample 8) | A |
| sar_ramp on the extracted core | 2 | 676 and 653 s | tt, by hand |
| convert | 3 | 2197 to 2221 s (C); 2617 to 2621 s with C21 of sixteen units (B) | |
| convert_edge | 4 | 2155 to 2374 s, 3397 s over two settings at ss_hot (C); 2603 to 2616 s with C21 of sixteen units (B) | |
| ota1_ac, ota2_ac, cm_start | 4 each | under a minute each | B |
| model_snr, model_trim | 4, 2 | 16 to 20 s and 9 s, Icarus alone, since the stub simulates nothing | D |

`.ci/run` took 96 min on 8 cores in run C, against the 45 min aimed at, and
the ramp alone took about 36 min of run A. Power-up and one frame take 2200
to 2600 s of CPU at tt, against the 1200 s aimed at, and one ramp run 431 to
536 s at its first setting, against 250 s. Both misses stand in
`signoff/pending` (doc/design_notes.rst, Simulation time). C21 built from the
C22 unit gave +18.9 LSB12 in convert_edge at ss_cold, so it was withdrawn and
stands open there too.

## Using it

The project needs the `signoff` command, which judges every row: only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list. The machine must also have ngspice 45 with
d_cosim and Icarus's ivlng, Icarus Verilog, Verilator, Yosys, KLayout and the IHP SG13G2
PDK under `PDK_ROOT`.

| command | what it does |
|---|---|
| `make convert` | one conversion of 21.3 mV on the model with nominal figures, printing the code (`VIN_MV=` to change it) |
| `make convert LEVEL=transistor` | the same conversion on transistors at typical through `signoff sim`, printing the frame clock while it runs (about 40 min) |
| `make model-lint` | Verilator's lint of the model, alone and with the sequencer |
| `make test` | unit tests, the sequencer benches, `signoff run` on signoff/sar_core.toml and signoff/rakezoom.toml, then the pending list |
| `make sim BENCH=ota1_ac CORNER=ss_cold` | one bench at one corner |
| `make layout` | the coarse core's GDS from layout/sar_core.py (`make layout-picture` redraws doc/sar_core_layout.png) |
| `make crossed` | each block's shortest bench at the four crossed corners of corners/crossed.toml, then the ramp and one frame at the worst of them; not part of CI |
| `make rtl` | the sequencer and search compiled for d_cosim |
| `make blockparams CORNER=tt SAMPLES=2` | the model's block parameters at one corner, with mismatch samples at tt; not part of CI |

Both `make convert` and `make test` install what they need from PyPI
(numpy, pytest) and check that the tools are present. `.ci/run` runs
`make test` and prints its wall time and the CPU time of all it ran.

## Documents

- doc/blocks.rst: the conversion frame, the search, the level pattern and the
  ports of every block
- doc/blocks_sar.rst and doc/blocks_ota.rst: the coarse stage with its layout,
  and the integrator amplifiers
- doc/sequencer.rst: the sequencer
- doc/model.rst: the real-number model, its noise, the unit-weight
  calibration and the model benches
- doc/block_parameters.rst: the block figures that the model takes, how each
  is simulated or estimated, and their values at three corners
- doc/design_review.rst: the review of the plan and of the built design, and
  what covers each finding
- doc/design_notes.rst: design failures met while building, with cause and
  fix, the simulation-time work and the crossed corners
