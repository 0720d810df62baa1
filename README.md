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
"CI 48e55d0" is `.ci/run` on a clean clone of commit 48e55d0 (section 7),
and the figures are read from its build/signoff/fscv/spec/values.csv and
the run folders' logs. A figure marked pending is not met and is listed in
signoff/pending.

A frame's code is exact up to the change of the charge state at X across
the frame, so a single frame's code is off by up to about 1 LSB, and a
difference of two frames (the scan's step, the ripple shift) by up to about
2 LSB. Each channel run therefore also prints every frame's charge state
and its corrected code (design notes, note 27). The corrected figure is
given beside the digital one, and own rows hold the corrected step and
shift within 1 LSB.

| row | limit | value | corrected | corner | source | run |
|---|---|---|---|---|---|---|
| dc_fine_error | 2 LSB | 1 LSB (worst of -35, -10, +10, +35 nA) | 0.08 LSB | typical | schematic, DAC extracted | CI 48e55d0 |
| transfer_error | 3 % of full scale | 1.41 % worst (coarse at +0.9, fast_hot), coarse 0.16 to 1.41 %, fine 0.16 to 0.70 % (+-0.9 and +-0.95 of full scale) | 0.09 % (0.11 LSB) worst | all three | schematic, DAC extracted | CI 48e55d0 |
| dac_dnl_source, dac_dnl_sink | 0.5 LSB | 0.030, 0.029 LSB (30 mismatch samples) | | typical | DAC extracted | CI 48e55d0 |
| dac_accuracy_source, dac_accuracy_sink | 2 % | 0.038 %, 0.050 % | | all three | DAC extracted | CI 48e55d0 |
| dac_dnl_source_layout (own, fscv_dac.toml) | 0.5 LSB | 0.0005 LSB worst, no mismatch | | all three | DAC extracted (flat) | CI 48e55d0 |
| noise_fine | 150 pA | 118.4, 109.7, 128.1 pA (typical, slow_cold, fast_hot); a .noise estimate of a clocked circuit | | all three | schematic, DAC extracted | CI 48e55d0 |
| supply_ripple | 2 LSB | vdd: 0, 0, 1 LSB; vdd3: 1, 1, 0 LSB (typical, slow_cold, fast_hot) | vdd: 0.04, 0.18, 0.14 LSB; vdd3: 0.39, 0.10, 0.70 LSB | all three | schematic, DAC extracted | CI 48e55d0 |
| integrator_phase_margin | 60 deg | 65.8 deg worst, both loops and the comparator on transistors | | slow_cold | schematic | CI 48e55d0 |
| counter_amp_phase_margin | 55 deg | 60.5 deg worst | | fast_hot | schematic | CI 48e55d0 |
| main_typical | 2 LSB | fine 1 LSB (-31 for -32), coarse 1.57 LSB (-35 for -36.57) | fine 0.06 LSB, coarse 0.06 LSB | typical | schematic, DAC extracted | CI 48e55d0 |
| main_corners | 3 % of full scale | 1.23 % worst (coarse, typical) | 0.13 LSB worst of both ranges | all three | schematic, DAC extracted | CI 48e55d0 |
| supply_current | 90 uA | 79.0 uA | | typical | schematic, DAC extracted | CI 48e55d0 |
| model_agreement | 2 LSB | 1 LSB at each corner | 0.18 LSB worst | all three | model against schematic, DAC extracted | CI 48e55d0 |
| trim_residual_ox, trim_residual_red | 40 nA | 19.8, 12.2 nA worst | | all three | model against schematic, DAC extracted | CI 48e55d0 |
| logic_bench_failures, logic_bench_checks | 0 failures, 100 or more checks | 0 failures in 199610 checks | | typical | RTL in the model, Icarus | CI 48e55d0 |
| logic_reset_unknown, logic_reset_checked | 0 unknown, 1 or more read | 0 unknown of 156 output bits read | | typical | RTL, Icarus | CI 48e55d0 |
| flow_route_violations, flow_antenna_violations | 0 | 0, 0 | | typical | RTL, OpenROAD sky130hd | CI 48e55d0 |
| flow_setup_slow, flow_setup_fast | 0 ns | 225.82, 232.90 ns | | ss_n40C_1v40, ff_n40C_1v95 | RTL, OpenROAD sky130hd | CI 48e55d0 |
| flow_hold_slow, flow_hold_fast | 0 ns | 1.312, 0.164 ns | | ss_n40C_1v40, ff_n40C_1v95 | RTL, OpenROAD sky130hd | CI 48e55d0 |

On steady inputs the corrected code is steadier than the digital one at
every corner. Over the 24 transfer runs (+-0.9 and +-0.95 of full scale,
both ranges, three corners) the digital code is 0.2 to 1.8 LSB from the
input and the corrected code 0.002 to 0.20 LSB. The first frame after a
hold starts 40 (coarse) or 104 (fine) cycles after the boundary and
releases hold 24 cycles in, so that it leaves the electrode's double layer
where a converting frame does and the first valid frame does not take up
its charge (design notes, note 34). At code 31 the first and second valid
frames differ by 0 to 2 LSB and their corrected codes by 0.008 to 0.13 LSB
at the three corners. The near-full-scale runs at +-0.98 read 127 and -127,
the positive one with ovr, so their corrected codes are not readings.

Own rows that are met include every count of wrong comparator decisions
and flips in the channel runs (0 at every corner), the largest X - VCM after
the release in the scans (0.11 and 0.54 mV, fine and coarse), the release at
code 31 (0 to 2 LSB at the three corners), the comparator in the channel's
conditions (0 wrong decisions at 5 mV and above, kick on inp 2.1 mV worst,
Vth drift 0.52 mV), its hysteresis (0.30 to 0.35 mV) and the de-integration
ratios under 30 mismatch samples (sink -0.18 to +0.10 %, source -0.59 to
+0.57 %). Pending with their figures: the comparator's offset under mismatch
(3.125 mV worst of 30 against 3 mV), hold_x_error (4.4 to 5.6 mV) and
int_gm_x at fast_hot (0.548 mS).

The reset test of the conversion logic runs in Icarus (tools/reset_test.sh
with the testbench tests/reset/fscv_ctrl_reset_tb.sv). Two copies of
rtl/fscv_ctrl.sv are reset together, one with host values on its inputs and
one with every data input unknown (cmp included), as after power-up. Each
copy's 26 output bits are read with rst_n asserted before any clock edge,
after four clock edges in reset, and after the synchroniser has released,
before the first frame boundary. Every bit must be 0 or 1. The planted fault
tests/faults/ctrl_valid_not_reset.patch leaves valid out of the reset branch
and is caught by logic_reset_unknown with 6 unknown bits (signoff's fault
check in CI 48e55d0). The logic loads coarse, win_ox and win_red at the
first frame boundary, three clock edges after rst_n rises, so the host must
drive them before it releases reset.

The conversion control is taken through the stock OpenROAD-flow-scripts
flow on sky130hd by tools/flow.sh, with its configuration and constraints in
flow/. Yosys reads rtl/fscv_ctrl.sv unchanged through its slang frontend, and
the flow repairs timing at the slow and fast Liberty with a 0.2 ns hold
margin. The routed block is then timed with the parasitics of the flow's
extraction, one Liberty at a time, with 5 % early and late derates, the
390.625 ns clock and 40 % of the period as the largest delay on every input
and output. The bench flow of signoff/fscv.toml runs the script, and the
table gives its figures in CI 48e55d0. In that run Yosys mapped the block
to 302 cells (58 registers, 2874 um2) on a 99.9 um square die at 30 %
utilisation (synth_stat.txt and the floorplan log of the flow's run folder).

## 3 DAC layout

The DAC is drawn by layout/fscv_dac.tcl on the kit's Magic device generators:
each array is one row of 87 unit stripes (eight W=1.6 L=20 devices and the
cascode) placed common-centroid about the centre unit, with dummy stripes at
both ends and equal taps in every gap, and the switches, input inverters and
level shifters of each bit in a slice above its array. `signoff run
signoff/fscv_dac.toml` passes it: Magic DRC clean, Netgen LVS matching
cells/fscv_dac.spice (182 devices, 19 ports), 193 624 um2 (456 x 425 um) and
27.7 pF of extracted wiring capacitance (run of design note 30, SIGNOFF
PASS). The planted fault tests/faults/dac_layout_msb_unit_on_bit3.patch is
caught by its DNL row. Every row of signoff/fscv.toml simulates the drawn
DAC. `make extract` takes Magic's flat extraction from `signoff extract`
(1670 fingers) and merges its parallel fingers with tools/merge_fingers.tcl
into the 182 devices of the schematic, with m and mult and every wiring
capacitor (design notes, note 24).

![DAC layout](doc/fscv_dac_layout.png)

## 4 Real-number model

model/fscv_model.sv is a real-number model of the channel for Icarus
Verilog (-g2012). It holds the electrode, the integrator, the comparator, the
de-integration references and the per-bit currents of both DAC arrays, and it
instances rtl/fscv_ctrl.sv unchanged as its controller. Every parameter is
read at time zero from the file named by the plusarg +model_params=PATH, one
"name value" line each, and a missing, unknown, repeated or garbled parameter
stops the run with an error.

The model advances by backward-Euler steps of at most 6.1 ns, and once more at
every clock edge and input change. Its equations are the following.

- The current into X is iin plus the idle current, plus the source array's
  zero-code current and the current of each bit set in src_b while phi_s1 is
  high, the same for the sink array with snk_b and phi_s2, and the fine or
  coarse de-integration current while ref_src_on or ref_snk_on is high.
- The electrode is C_dl in series with Rs to the solution, which the counter
  amplifier holds at VCM.
- X carries its own capacitance C_x, the electrode current and Gm·(X − VCM)
  into the integrator.
- While converting, the plate moves with X less Gm·(X − VCM)/Cint, and stops
  at the output swing limits, where Cint loads X.
- In hold the plate sits at Vth, the follower carries Gm·(X − VCM) straight
  to X, and Cint loads X.
- The comparator decides at the falling clock edge, high when the plate less
  Vth exceeds its offset by half the hysteresis in the direction away from its
  last decision, and fscv_ctrl reads it at the next rising edge.

The ports are listed in the table below.

| port | direction | function |
|---|---|---|
| clk, rst_n, coarse, win_ox, win_red | in | as the channel's pins (section 1) |
| code_ox[4:0], code_red[4:0] | in | subtraction codes |
| iin | in, real | electrode current into X in A (background plus residual), set by the testbench |
| dout[8:0], valid, ovr | out | output word, as the channel's pins |
| hold, ref_src_on, ref_snk_on, phi_s1, phi_s2, src_b[4:0], snk_b[4:0] | out | fscv_ctrl's controls of the analog blocks |
| cmp | out | comparator decision |
| x_v, plate_v | out, real | X − VCM and Cint's plate, in V |
| STEP_NS | parameter | longest time step, 6.103515625 ns by default |

The model bench (`tclsh tools/model_bench.tcl`, the bench model of
signoff/fscv.toml) sets the parameters from block simulations at its corner
through signoff's header and netlist. benches/model/blocks.spice holds X at
the bias block's VCM and reads the idle current, each DAC bit of both arrays
with the bias block's references, the four de-integration currents and Gm at
X (out held at Vth, X stepped 1 mV either side of VCM). Cint and the
capacitance at X follow from fscv_int's MIM instances at the corner's
capacitance per area and perimeter, and the comparator's offset and
hysteresis come from benches/cmp.spice without mismatch. C_dl (2.5 nF) and Rs
(5 kOhm) are those of the electrode fixture, and the swing limits (0.3 V and
vdd − 0.2 V) are the integrator's targets and are not simulated. The bench
then converts in the model (benches/model/conversion_tb.sv) and on
transistors (benches/model/conversion.spice, with the DAC extracted), fine
range, 20 nA of residual, both windows on with code_ox 21 and code_red 10
and 880 nA drawn from WE, so that the static error of five different bits
lands in the codes. Each run holds for 32 cycles, waits the 104 cycles that
fscv_ctrl leaves before the first frame after a hold and converts three
frames, the first of which is discarded. code_diff_lsb is the larger
difference of frames 2 and 3.

The figures of the model row are given in the table below.

| row | limit | model codes (frames 1, 2, 3) | transistor codes | code_diff_lsb | corrected | corner | source | run |
|---|---|---|---|---|---|---|---|---|
| model_agreement | 2 LSB | 110, 116, 116 | 110, 115, 116 | 1 LSB (frame 2) | 0.18 LSB | typical | model against schematic, DAC extracted | CI 48e55d0 |
| model_agreement | 2 LSB | 114, 122, 120 | 113, 121, 120 | 1 LSB (frame 2) | 0.17 LSB | slow_cold | model against schematic, DAC extracted | CI 48e55d0 |
| model_agreement | 2 LSB | 103, 109, 109 | 102, 108, 109 | 1 LSB (frame 2) | 0.04 LSB | fast_hot | model against schematic, DAC extracted | CI 48e55d0 |

Both runs read below the 128 LSB of the residual, because the DAC bits in
use run slightly off on the bias block's references (at typical the source
bits about 0.04 % low and the sink bits 0.15 % high, by the model's
parameters of the run, which is 1.8 nA or 11.5 LSB). The corrected codes
of model and transistors agree within 0.18 LSB, so the digital difference
is the charge carried across the frame boundaries. At each
corner the run took 8 to 14 CPU s for the block deck, 22 to 23 for the
comparator deck, 433 to 450 for the transistor conversion and 3.4 to 3.7 s
of wall time for the model.

## 5 Use

Two commands do all the set-up on a machine with the tools below.

| command | what it does |
|---|---|
| `make sim`  | builds the logic and runs one fine-range scan at the typical corner (10 to 15 minutes on one core, said before it starts), then prints the dopamine step applied and read back in nA and the corrected step in LSB |
| `make test` | what CI runs: builds the logic, runs the own tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

The project needs ngspice 45 with d_cosim and the Icarus library, Icarus
Verilog, Magic and Netgen, Tcl, sky130A under PDK_ROOT, OpenROAD-flow-scripts
under FLOW_HOME with OpenROAD, Yosys and KLayout, and `signoff`, the
sign-off command installed on the machine (on PATH, with `signoff help`). Only
a run whose last line is SIGNOFF PASS is signed off. While rows stay on the
pending list `signoff run` ends in SIGNOFF OPEN. `make layout` draws the DAC
into build/gds/, `make extract` writes its extraction with merged fingers into
build/extracted/ (the channel runs need it), and `make layout-png` redraws
doc/fscv_dac_layout.png with the klayout module of $PYTHON_EXE.

## 6 Layout of the repository

| folder | contents |
|---|---|
| cells/   | one SPICE subcircuit a block, and the level above |
| rtl/     | conversion control |
| model/   | real-number model of the channel |
| flow/    | OpenROAD flow configuration, constraints and the timing and antenna script of the conversion control |
| layout/  | Magic Tcl script of the DAC |
| benches/ | ngspice decks, one measured quantity each, and the electrode and channel fixtures; benches/model/ holds the decks and testbench of the model bench |
| tools/   | frame decoder (codes, charge state and corrected codes), comparator decision checks (channel runs and cmp_channel) and noise breakdown (Tcl) used by the decks, the finger merge of the DAC's extraction, the mult check, the crossings script, the fine-scan script of `make sim`, the reset test of the conversion logic, the OpenROAD flow script with its report reader, the model bench and the layout plot |
| tests/   | tests of the tools (known-answer inputs written into build/tests at run time, fixed inputs in tests/cases/), the reset testbench in tests/reset/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/     | design notes, design review table |

## 7 Continuous integration

`.ci/run` installs what it needs, builds the logic, draws and extracts the
DAC and runs `make test`. The last run, on a clean clone of commit 48e55d0
with an empty HOME and nothing else running on the machine, took 43 minutes
of wall time on 8 cores and 280 CPU minutes (user time of `.ci/run`), most
of it in the 49 channel transients of `signoff run` (26 transfer, 7 dc_fine,
7 scan, 6 ripple and the model bench's 3). It ended in SIGNOFF OPEN for
fscv, with every failing row on the pending list, SIGNOFF PASS for
fscv_dac, and "19 passed, 0 failed". A machine of 2 cores would need about
140 minutes for it, over the 120 that CI allows. The commits
after 48e55d0 change the documents, the datasheet script's source name of
the logic bench and its test, which were run by themselves
(`python3 tests/test_datasheet.py`, `make readme-check`).
