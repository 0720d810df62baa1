# kirtle-fscv

kirtle-fscv is a fast-scan cyclic voltammetry readout channel for an implantable
dopamine probe, designed at transistor level on SKY130 (sky130A). A two-stage
counter amplifier holds the reference electrode on the scan, a 5-bit source and
sink DAC subtracts most of the electrode background at node X during the redox
windows, and a recycling folded-cascode integrator with a dynamic latch
comparator converts the residual as a charge-balancing dual-slope converter. The
conversion control is synthesisable SystemVerilog and runs with the transistors
in ngspice through d_cosim. The dynamic background subtraction follows
"Heterogeneous Integrated CMOS-Graphene Sensor Array for Dopamine Detection"
(ISSCC, paper 15.7), in the section on the readout architecture.

## 1 Block diagram

```
 vset --> fscv_ca (vdd3) --> ce ...electrode... re --+
                                                     |
 we (X) ==+================+================+        |
          |                |                |        |
     fscv_int          fscv_dac         fscv_bias <--+-- iref
   (RFC, Cint 20 pF)  (5-bit src/snk,   (VCM, Vth, dump,
          |            phi_s1, phi_s2)   de-integration)
         out --> fscv_cmp --> cmp --> fscv_ctrl (SV) --> dout[8:0], valid, ovr
```

The blocks are listed in the table below.

| block | file | function |
|---|---|---|
| fscv_ca   | cells/fscv_ca.spice   | complementary-input two-stage Miller counter amplifier on vdd3 |
| fscv_dac  | cells/fscv_dac.spice  | 5-bit cascoded source (vdd3) and sink arrays, 80 nA step, steered to X or dump; drawn in layout/fscv_dac.tcl, simulated extracted |
| fscv_int  | cells/fscv_int.spice  | recycling folded-cascode integrator, Cint 20 pF, hold switches |
| fscv_cmp  | cells/fscv_cmp.spice  | resistively loaded preamplifier with hysteresis in its loads, latch and SR latch |
| fscv_bias | cells/fscv_bias.spice | unit-ratio bias bank, VCM and Vth divider, dump buffer, de-integration references |
| fscv_afe  | cells/fscv_afe.spice  | the five blocks with estimated wire loads |
| fscv_ctrl | rtl/fscv_ctrl.sv      | frame counter, phases A and B, windows, sign and count, valid and ovr |

## 2 Results

The table gives each row of the specification with its figure, on the
schematic (the channel rows simulate the DAC's schematic, see section 3).
"CI eac5a97" is `.ci/run` on a clean clone of commit eac5a97 (section 6);
its figures are those of `signoff run`, which repeats the `signoff sim` runs
exactly. The ripple runs on vdd3 are `signoff sim signoff/fscv.toml ripple
--corner CORNER --at rail=2` on commit df5f4b2, which mends their bench (design
notes, note 21). A figure marked pending is not met and is listed in
signoff/pending.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| dc_fine_error | 2 LSB | 1 LSB (worst of -35, -10, +10, +35 nA) | typical | schematic | CI eac5a97 |
| transfer_error | 3 % of full scale | 2.97 % worst (fast_hot coarse +0.9), fine 0.23 to 1.41 % | all three | schematic, DAC not extracted | CI eac5a97 |
| dac_dnl_source, dac_dnl_sink | 0.5 LSB | 0.039, 0.024 LSB (30 samples) | typical | schematic | CI eac5a97 |
| dac_accuracy_source, dac_accuracy_sink | 2 % | 0.038 %, 0.050 % | all three | schematic | CI eac5a97 |
| dac_dnl_source_layout (own, fscv_dac.toml) | 0.5 LSB | 0.0005 LSB, no mismatch | all three | extracted layout | CI eac5a97 |
| noise_fine | 150 pA | 176.9 pA (typical, sink array), pending; a .noise estimate | all three | schematic | CI eac5a97 |
| supply_ripple | 2 LSB | vdd: 1, 1, 1 LSB; vdd3: 0, 1, 1 LSB (typical, slow_cold, fast_hot) | all three | schematic | vdd: CI eac5a97; vdd3: `signoff sim` on df5f4b2 |
| integrator_phase_margin | 60 deg | 65.0 deg worst, both loops on transistors | slow_cold | schematic | CI eac5a97 |
| counter_amp_phase_margin | 55 deg | 60.6 deg worst | fast_hot | schematic | CI eac5a97 |
| main_typical | 2 LSB | fine 1 LSB (-31 for -32), coarse 0.43 LSB | typical | schematic | CI eac5a97 |
| main_corners | 3 % of full scale | 1.12 % worst | all three | schematic | CI eac5a97 |
| supply_current | 90 uA | 79.3 uA | typical | schematic | CI eac5a97 |

Own rows that are met include the comparator in the channel's conditions
(0 wrong decisions at 5 mV and above, kick on inp 2.1 mV worst, Vth drift
0.52 mV), its hysteresis (0.30 to 0.35 mV) and every count of comparator
flips in the channel runs. The comparator's decisions disagree with out - Vth
only at slow_cold (1 to 33 a run in six runs). These, the comparator's
offset under mismatch (3.1 mV worst of 30 against 3 mV), hold_x_error,
int_gm_x at fast_hot, scan_x_excursion and the high-code release at fast_hot
are pending with their figures.

## 3 DAC layout

The DAC is drawn by layout/fscv_dac.tcl on the kit's Magic device generators:
each array is one row of 87 unit stripes (eight W=1.6 L=20 devices and the
cascode) placed common-centroid about the centre unit, with dummy stripes at
both ends and equal taps in every gap, and the switches, buffers and level
shifters of each bit in a slice above its array. `signoff run
signoff/fscv_dac.toml` passes it: Magic DRC clean, Netgen LVS matching
cells/fscv_dac.spice (206 devices, 19 ports), 194 080 um2 (456 x 426 um) and
27.8 pF of extracted wiring capacitance (CI eac5a97, SIGNOFF PASS). The
planted fault tests/faults/dac_layout_msb_unit_on_bit3.patch is caught by its
DNL row. Every row of signoff/fscv.toml simulates the drawn DAC. `make
extract` takes Magic's flat extraction from `signoff extract` (1694 fingers)
and merges its parallel fingers with tools/merge_fingers.tcl into the 206
devices of the schematic, with m and mult and every wiring capacitor
(design notes, note 24).

![DAC layout](doc/fscv_dac_layout.png)

## 4 Use

Two commands do all the set-up on a machine with the tools below.

| command | what it does |
|---|---|
| `make sim`  | builds the logic and runs one fine-range scan at the typical corner (12 to 20 minutes on one core, said before it starts; 12.4 minutes at commit 675ccc0), then prints the dopamine step applied and read back in nA |
| `make test` | what CI runs: builds the logic, runs the own tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

The project needs ngspice 45 with d_cosim and the Icarus library, Icarus
Verilog, Magic and Netgen, Tcl, sky130A under PDK_ROOT, and `signoff`, the
sign-off command installed on the machine (on PATH, with `signoff help`). Only
a run whose last line is SIGNOFF PASS is signed off. While rows stay on the
pending list `signoff run` ends in SIGNOFF OPEN. `make layout` draws the DAC
into build/gds/, `make extract` writes its extraction with merged fingers into
build/extracted/ (the channel runs need it), and `make layout-png` redraws
doc/fscv_dac_layout.png with the klayout module of $PYTHON_EXE.

## 5 Layout of the repository

| folder | contents |
|---|---|
| cells/   | one SPICE subcircuit a block, and the level above |
| rtl/     | conversion control |
| layout/  | Magic Tcl script of the DAC |
| benches/ | ngspice decks, one measured quantity each, and the electrode and channel fixtures |
| tools/   | frame decoder, comparator decision checks (channel runs and cmp_channel) and noise breakdown (Tcl) used by the decks, the finger merge of the DAC's extraction, the mult check, the crossings script, the fine-scan script of `make sim` and the layout plot |
| tests/   | tests of the tools (known-answer inputs written into build/tests at run time, fixed inputs in tests/cases/) and the planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/     | design notes, design review table |

## 6 Continuous integration

`.ci/run` installs what it needs, builds the logic and the DAC layout and runs
`make test`. The last run, on a clean clone of commit eac5a97, took 81 minutes
of wall time on 8 cores and 511 CPU minutes (user time of `.ci/run`), nearly
all of it in the 34 channel transients of `signoff run`. It ended in SIGNOFF
OPEN for fscv, with every failing row on the pending list, SIGNOFF PASS for
fscv_dac, and "8 passed, 0 failed". The CPU time is over the 180 minutes at
which a machine of 2 cores would finish within 120 minutes; the channel runs
cost about 0.7 s of CPU a clock cycle (design notes, note 19). The commits
after eac5a97 change the ripple bench (its vdd3 runs, rerun with `signoff sim`
at the three corners), the cmp_channel bench's decision counts (moved into
tools/cmp_levels.tcl with its tests, the same figures at the three corners),
signoff/pending, tools/crossings.sh, tools/sim_scan.sh and the documents. CI
was not rerun after them.
