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

The table gives each row of the specification with the figure of the last run
of `signoff sim` or `signoff run` on the schematic (no block is drawn yet). A
figure marked pending is not met and is listed in signoff/pending.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| dc_fine_error | 2 LSB | 2 LSB (worst of -35, -10, +10, +35 nA) | typical | schematic | `signoff sim ... dc_fine` |
| main_typical, fine | 2 LSB | 174 LSB, pending | typical | schematic | `signoff sim ... scan` |
| main_typical, coarse | 2 LSB | 0.43 LSB | typical | schematic | `signoff sim ... scan` |
| supply_current | 90 uA | 77.6 uA | typical | schematic | `signoff sim ... scan` |
| noise_fine | 150 pA | 176 pA (sink array; source array 147 pA), pending, a .noise estimate | typical | schematic | `signoff sim ... noise` |
| integrator_phase_margin | 60 deg | 80.4 deg | typical | schematic | `signoff sim ... stability` |
| counter_amp_phase_margin | 55 deg | 71.1 deg | typical | schematic | `signoff sim ... stability` |
| dac_dnl_source, dac_dnl_sink | 0.5 LSB | 0.0003 LSB nominal | typical | schematic (no layout yet) | `signoff sim ... dac` |
| dac_accuracy_source, dac_accuracy_sink | 2 % | 0.035 % | typical | schematic (no layout yet) | `signoff sim ... dac` |

Every corner, the transfer and ripple rows and the mismatch samples come from
`signoff run` in CI; its table is left in build/signoff/fscv/spec/table.md and
the rows still open are in signoff/pending. The CI run of the submission that
added these figures took CI_MINUTES minutes on 8 cores. A whole-channel fine
frame costs about 2 CPU minutes at typical (dc_fine, 2 frames and the hold lead
in 4.6 CPU minutes, from the ngspice time in its run log).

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
| tools/   | frame decoder and noise breakdown (Tcl) used by the decks |
| tests/   | tests of the tools, and tests/cases for inputs written here |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/     | design notes, design review table |
