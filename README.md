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

The table gives each row of the specification with its figure. Every row of
fscv simulates the DAC on its drawn layout (Magic's extraction with its
fingers merged, section 3) and the other four blocks on their schematics.
"CI 6a329c8" is `.ci/run` on a clean clone of commit 6a329c8 (section 6);
its figures are those of `signoff run`, which repeats the `signoff sim` runs
exactly. A figure marked pending is not met and is listed in signoff/pending.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| dc_fine_error | 2 LSB | 1 LSB (worst of -35, -10, +10, +35 nA) | typical | schematic, DAC extracted | CI 6a329c8 |
| transfer_error | 3 % of full scale | 2.97 % worst (coarse at +0.9, fast_hot), fine 0.63 to 1.02 % | all three | schematic, DAC extracted | CI 6a329c8 |
| dac_dnl_source, dac_dnl_sink | 0.5 LSB | 0.022, 0.019 LSB (30 mismatch samples) | typical | DAC extracted | CI 6a329c8 |
| dac_accuracy_source, dac_accuracy_sink | 2 % | 0.038 %, 0.050 % | all three | DAC extracted | CI 6a329c8 |
| dac_dnl_source_layout (own, fscv_dac.toml) | 0.5 LSB | 0.0005 LSB worst, no mismatch | all three | DAC extracted (flat) | CI 6a329c8 |
| noise_fine | 150 pA | 118.4, 109.7, 128.1 pA (typical, slow_cold, fast_hot); a .noise estimate of a clocked circuit | all three | schematic, DAC extracted | CI 6a329c8 |
| supply_ripple | 2 LSB | vdd: 1, 0, 2 LSB; vdd3: 1, 1, 0 LSB (typical, slow_cold, fast_hot); 0.24 to 0.74 LSB with the residue counted | all three | schematic, DAC extracted | CI 6a329c8 |
| integrator_phase_margin | 60 deg | 65.8 deg worst, both loops and the comparator on transistors | slow_cold | schematic | CI 6a329c8 |
| counter_amp_phase_margin | 55 deg | 60.5 deg worst | fast_hot | schematic | CI 6a329c8 |
| main_typical | 2 LSB | fine 0 LSB (-32 for -32, -31.43 with the residue counted), coarse 1.57 LSB (-36.06 for -36.57) | typical | schematic, DAC extracted | CI 6a329c8 |
| main_corners | 3 % of full scale | 1.23 % worst | all three | schematic, DAC extracted | CI 6a329c8 |
| supply_current | 90 uA | 79.0 uA | typical | schematic, DAC extracted | CI 6a329c8 |

The rows read as the difference of two frames (main_typical,
scan_reduction_window, supply_ripple) carry up to about 2 LSB of the
quantiser's own error, because the integrator's residue at a frame boundary
spans about 1.2 LSB. Read with that residue (Cint's plate less Vth just
before each frame boundary, design notes, note 26) the same runs of CI
6a329c8 give 0.04 to 0.74 LSB for the scan steps and the ripple shifts, so
most of each digital figure is the quantiser's; this reading has no row yet.
Own rows that are met include every count of wrong comparator decisions
and flips in the channel runs, 0 at every corner since the comparator
senses Cint's plate (note 26), the largest X - VCM after the release in
the scans (0.39 to 0.57 mV), the release at code 31 (0 to 1 LSB at the three
corners), the comparator in the channel's conditions (0 wrong decisions at
5 mV and above, kick on inp 2.1 mV worst, Vth drift 0.52 mV), its
hysteresis (0.30 to 0.35 mV) and the de-integration ratios under 30
mismatch samples (sink -0.18 to +0.10 %, source -0.59 to +0.57 %). Pending
with their figures: the comparator's offset under mismatch (3.125 mV worst
of 30 against 3 mV), hold_x_error (4.4 to 5.6 mV) and int_gm_x at fast_hot
(0.548 mS).

## 3 DAC layout

The DAC is drawn by layout/fscv_dac.tcl on the kit's Magic device generators:
each array is one row of 87 unit stripes (eight W=1.6 L=20 devices and the
cascode) placed common-centroid about the centre unit, with dummy stripes at
both ends and equal taps in every gap, and the switches, buffers and level
shifters of each bit in a slice above its array. `signoff run
signoff/fscv_dac.toml` passes it: Magic DRC clean, Netgen LVS matching
cells/fscv_dac.spice (206 devices, 19 ports), 194 080 um2 (456 x 426 um) and
27.8 pF of extracted wiring capacitance (CI 6a329c8, SIGNOFF PASS). The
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

`.ci/run` installs what it needs, builds the logic, draws and extracts the
DAC and runs `make test`. The last run, on a clean clone of commit 6a329c8
with nothing else running on the machine, took 48 minutes of wall time on
8 cores and 297 CPU minutes (user time of `.ci/run`), most of it in the 34
channel transients of `signoff run`. It ended in SIGNOFF OPEN for fscv, with
every failing row on the pending list, SIGNOFF PASS for fscv_dac, and
"11 passed, 0 failed". The CPU time is over the 180 minutes at which a
machine of 2 cores would finish within 120 minutes, at the simulator
settings that keep their codes (design notes, note 19). The commit after
6a329c8 changes README.md only.
