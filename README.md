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
| fscv_dac  | cells/fscv_dac.spice  | 5-bit cascoded source (vdd3) and sink arrays, 80 nA step, steered to X or dump |
| fscv_int  | cells/fscv_int.spice  | recycling folded-cascode integrator, Cint 20 pF, hold switches |
| fscv_cmp  | cells/fscv_cmp.spice  | StrongARM latch with capacitive hysteresis and SR latch |
| fscv_bias | cells/fscv_bias.spice | unit-ratio bias bank, VCM and Vth divider, dump buffer, de-integration references |
| fscv_afe  | cells/fscv_afe.spice  | the five blocks with estimated wire loads |
| fscv_ctrl | rtl/fscv_ctrl.sv      | frame counter, phases A and B, windows, sign and count, valid and ovr |

## 2 Results

The table gives each row of the specification with its figure from the
`signoff sim` runs of this submission, one bench at one corner (typical,
slow_cold and fast_hot), on the schematic, since no block is drawn yet. The
figures are the same runs that `signoff run` repeats in CI, and the CI run of
section 5 gave the same numbers. A figure marked pending is not met and is
listed in signoff/pending.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| dc_fine_error | 2 LSB | 1 LSB (worst of -35, -10, +10, +35 nA) | typical | schematic | `signoff sim ... dc_fine` |
| transfer_error | 3 % of full scale | 2.19 % worst (fast_hot coarse +0.9), 12 of 12 runs within 3 % | all three | schematic, DAC not drawn | `signoff sim ... transfer` |
| dac_dnl_source, dac_dnl_sink | 0.5 LSB | 0.039, 0.024 LSB (30 samples) | typical | schematic, DAC not drawn | CI `signoff run` of the first cut |
| dac_accuracy_source, dac_accuracy_sink | 2 % | 0.038 %, 0.050 % | all three | schematic, DAC not drawn | CI `signoff run` of the first cut |
| noise_fine | 150 pA | 176.6 pA (typical, sink array), pending; a .noise estimate | all three | schematic | CI `signoff run` of the first cut |
| supply_ripple | 2 LSB | vdd: 2 LSB (typical), 8 LSB (slow_cold), 6 LSB (fast_hot); vdd3: overflow, pending | all three | schematic | `signoff sim ... ripple` |
| integrator_phase_margin | 60 deg | 76.9 deg worst | slow_cold | schematic | CI `signoff run` of the first cut |
| counter_amp_phase_margin | 55 deg | 66.5 deg worst | fast_hot | schematic | CI `signoff run` of the first cut |
| main_typical | 2 LSB | fine 1 LSB (-31 for -32), coarse 0.57 LSB | typical | schematic | `signoff sim ... scan` |
| main_corners | 3 % of full scale | 0.45 % worst (fine 0 to 1 LSB, coarse 0.43 to 0.57 LSB) | all three | schematic | `signoff sim ... scan` |
| supply_current | 90 uA | 77.4 uA | typical | schematic | `signoff sim ... scan` |

The rows of the first cut's CI run were not touched by this submission (no
block changed). The channel rows moved because the channel decks now run at
ngspice's own transient tolerance with a 20 ns step ceiling (design notes,
note 12), and each channel run also counts its comparator decisions that
disagree with out - Vth and its flips of cmp at the read edge. Every row still
open is in signoff/pending with its figure and reason. A whole-channel fine
frame now costs about 5 CPU minutes at typical: a fine scan of 1696 cycles,
hold included, took 976 s of CPU time at a 25 ns step ceiling (design notes,
note 12). The whole CI run on a clean clone
is given in section 5.

## 3 Use

Two commands do all the set-up on a machine with the tools below.

| command | what it does |
|---|---|
| `make sim`  | builds the logic and runs the fine-range scan bench at the typical corner, printing the frame codes and the dopamine reading |
| `make test` | what CI runs: builds the logic, runs the own tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

The project needs ngspice 45 with d_cosim and the Icarus library, Icarus
Verilog, Tcl, sky130A under PDK_ROOT, and `signoff`, the sign-off command of
this workplace. Only a run whose last line is SIGNOFF PASS is signed off. While
rows stay on the pending list `signoff run` ends in SIGNOFF OPEN.

## 4 Layout of the repository

| folder | contents |
|---|---|
| cells/   | one SPICE subcircuit a block, and the level above |
| rtl/     | conversion control |
| benches/ | ngspice decks, one measured quantity each, and the electrode and channel fixtures |
| tools/   | frame decoder, comparator decision check and noise breakdown (Tcl) used by the decks |
| tests/   | tests of the tools, which write their known-answer inputs into build/tests at run time |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/     | design notes, design review table |

## 5 Continuous integration

`.ci/run` installs what it needs, builds the logic and runs `make test`. The
last run, on a clean clone of commit 407dc8c, took 61 minutes of wall time on
8 cores and 434 CPU minutes (user time of `.ci/run`), nearly all of it in the
32 channel transients of `signoff run`. It ended in SIGNOFF OPEN with every
failing row on the pending list, and gave the figures of section 2 exactly. Its full table is left in
build/signoff/fscv/spec/table.md.
