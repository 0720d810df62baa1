=============================
kirtle-fscv design review
=============================

1 Findings on the plan
======================

The plan of the channel was reviewed before design work, by working concrete
cases through it at the worst corner. The table below gives each finding with
its severity, the fix as built and the bench, row or test that covers it.
Rows named in the last column are in signoff/fscv.toml; a row that is not met
yet is listed in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - no.
     - failing case
     - severity
     - fix as built
     - coverage
   * - DR1
     - A fine scan at 300 V/s has no DAC code that leaves room for dopamine; code 9 reads exactly full scale and sets ovr.
     - blocks main rows
     - Fine scan at 200 V/s with code 6 and a 5 nA step, coarse at 400 V/s with code 12 and a 50 nA step.
     - scan bench, which fails on ovr in any frame; rows main_typical and main_corners
   * - DR2
     - A plain recycling diode puts the integrator's input drains below their sources at slow_cold.
     - blocks every row at slow_cold
     - Level-shifted recycling mirror input in fscv_int (common-gate PMOS driving the mirror gates).
     - int_op bench, row int_headroom (least Vds - Vdsat)
   * - DR3
     - .noise and .ac have no operating point, because X has no DC path and the integrator is open at DC.
     - blocks noise and phase-margin rows
     - Bench-only return through 1 GH and an offset source, noiseless Isub drawn from WE.
     - noise and stability decks stop unless X is within 1 mV of VCM and out within 50 mV of Vth
   * - DR4
     - VCM from iref times a poly resistor moves 15 % with the resistor corner.
     - blocks start-up and hold
     - VCM = 7/9 vdd and Vth = vdd/2 from one res_high_po divider, filtered to about 4.5 kHz with MIM.
     - bias bench (VCM and Vth error), int_op bench and row hold_x_error
   * - DR5
     - Vth from a resistor and Cint 12 % low send coarse phase A below the 0.3 V floor.
     - blocks coarse transfer at fast_hot
     - Vth = vdd/2.
     - transfer bench prints the least and greatest integrator output
   * - DR6
     - Outside the windows the whole background reaches X and Cint saturates.
     - blocks main rows
     - Hold mode outside the windows and after ovr (follower from out to X, Cint plate on Vth).
     - scan bench prints the largest X - VCM, row scan_x_excursion
   * - DR7
     - After reset, hold or ovr the residue is not that of the input, yet valid rises.
     - blocks DC reading
     - valid low for the first frame after reset, hold, range change or ovr.
     - dc_fine prints valid for both frames, row first_frame_invalid
   * - DR8
     - An NMOS dump pull-up on vdd lets the dump node fall far below VCM.
     - costs DC margin
     - Diamond follower from VCM with its pull-up on vdd3.
     - bias bench, row dump_offset
   * - DR9
     - At low Gm part of each packet parks on the electrode and frame 1 reads several LSB off.
     - blocks dc_fine
     - Gm 0.6 mS or more, start in hold and read the second frame.
     - dc_fine prints every frame's code, row int_gm_x
   * - DR10
     - A 1 % de-integration ratio and a 100 MOhm bench shunt on iref use up the 2 LSB budget.
     - blocks dc_fine
     - Unit-ratio cascoded bank, iref behind 5 GOhm.
     - bias bench, rows deintegration_ratio_sink and deintegration_ratio_source; dc_fine prints the gain error
   * - DR11
     - Two transients per ripple and scan deck exceed the CPU budget.
     - breaks the CI aim
     - One transient per deck (discarded, reference and perturbed frames); ngspice time in every log.
     - the run logs; the whole CI time is written in the README
   * - DR12
     - Input devices of 1000 um2 give about 190 pA of flicker noise.
     - blocks noise_fine
     - Integrator inputs of 5000 um2, counter-amplifier inputs of 3000 um2, DAC units of 256 um2 (128 um2 units gave 132 pA at fast_hot but more shift under vdd3 ripple, design note 30).
     - noise bench prints each block's share at 1 kHz
   * - DR13
     - The counter amplifier's output floor is too high for the +1.0 V vertex.
     - costs margin
     - Class-A output stage to 0.1 V at a 3 uA sink.
     - ca_triangle bench, rows ca_floor and ca_vertex_error

2 Cases from the second review
==============================

A second reading of the plan gave four more cases. Each is held below with
what was built.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - case
     - failing case
     - as built
     - coverage
   * - 1
     - A steady input near coarse full scale overflows the first frame after hold, which is then held again, without end.
     - An overflow in the first frame after a hold or a range change does not hold the channel, so the next frame converts and reports ovr if the input is over range.
     - row transfer_near_full_scale (coarse, 0.98 of full scale, both signs); logic bench case
   * - 2
     - Connecting the DAC at the moment of release moves X and overflows the first frame on every retry.
     - The DAC is steered to X at the frame boundary, and the first frame after a hold starts 104 (fine) or 40 (coarse) cycles later with hold on for its first 24 cycles; the DAC stays connected in a hold after ovr.
     - row release_at_full_code (code 31 against 2.48 uA)
   * - 3
     - The ripple bench runs at code 0 and cannot see ripple through the DAC.
     - rail 1 runs the sink array at code_red 13, rail 2 the source array at code_ox 13, each with 10 nA left on the side of its array.
     - ripple bench, row supply_ripple
   * - 4
     - The sink array is never used in a channel run or in the noise row.
     - The coarse scan also runs in the reduction window with code_red 12; the noise figure is the worse of the two arrays at code 13.
     - row scan_reduction_window; noise bench prints both arrays

3 Cases from the review of the first cut
========================================

The landed waveforms of the first cut were read against the channel's
decisions and nine repairs were named. The table gives each with its severity,
the fix as built or the reason for none, and the bench or row that covers it.
Figures of the rows are in README section 2 and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - no.
     - failing case
     - severity
     - fix as built
     - coverage
   * - RV1
     - With xtrtol = 7 the comparator's regenerated latch flipped within one time step, and a fine frame read +6 for about -168.
     - every channel figure in doubt
     - The channel decks run at trtol 1 with a 20 ns step ceiling and KLU, with rshunt = 1e15 Ohm since the DAC is extracted (design notes, notes 12, 19 and 24). xtrtol = 3 moved the codes of 11 of 34 runs and is not used. Each channel run saves clk, cmp, out, Cint's plate and Vth.
     - tools/decisions.tcl in every channel bench; rows decisions_* and flips_* on every channel run, at the corners of the rows whose runs they read, 0 at every corner since the comparator senses Cint's plate (note 26)
   * - RV2
     - At default tolerances 19 changes of cmp within 0.1 ns after a rising edge remained.
     - a flip at the read edge is a wrong sign
     - Each came after a step of 44 to 49 ns ending on the rising-edge breakpoint; the 20 ns ceiling removes them (note 12). The comparator now has a preamplifier ahead of the latch (note 15).
     - flips_* rows; bench cmp_channel (holds of +-2 to +-150 mV for 64 cycles after the opposite sign, q read by a d_dff), rows cmp_channel_decisions, cmp_channel_kick, cmp_channel_vth_drift at every corner
   * - RV3
     - The kickback charged the Vth filter with the decision history, so the threshold remembered the last codes.
     - accuracy near zero input
     - A resistively loaded preamplifier isolates the latch; the inputs see a static gate load. The cmp_channel bench showed that the landed comparator's wrong decisions came from its 7 mV static offset with these source impedances more than from the memory.
     - rows cmp_channel_decisions, cmp_channel_vth_drift; cmp_offset under 30 mismatch samples (unmet, pending)
   * - RV4
     - The comparator kicked out by +50 and -18 mV at the clock edges, and X moved 0.8 mV through Cint.
     - accuracy, row scan_x_excursion
     - As RV3. The kick on inp behind 5 kOhm and 300 fF fell from 39.2 to 0.57 mV in the cmp_channel bench, and X still moved 2.3 mV. With the comparator on Cint's plate (note 26) X moves 0.39 to 0.57 mV in the scans.
     - rows cmp_channel_kick and scan_x_excursion
   * - RV5
     - Code 31 against 2.48 uA read -97 for -64, and the ripple run on vdd3 overflowed.
     - blocks release_at_full_code and supply_ripple
     - The late hold lasts a quarter frame with the DAC on X (note 17). The row now compares the first valid frame with the next one, because the settled reading carries the DAC's static full-code error (6 to 11 LSB in CI e00b90a, within the DAC rows); it reads 0 to 1 LSB at the three corners. The follower's I/Gm error is not reduced. The overflow on vdd3 was a bench fault: the rail-2 current lost its sign in ngspice's parameter parser (note 21).
     - rows release_at_full_code, decisions_release and flips_release at every corner; dc_fine prints x_release_mv; row supply_ripple; hold_x_error (unmet, pending)
   * - RV6
     - The stability bench replaced the counter amplifier by a controlled source.
     - margins not measured under real loads
     - One deck with fscv_int, fscv_ca and the electrode on transistors; each loop read with the other closed (note 13). The integrator lost 18 degrees against the first bench, and two more compensation units at X (10 pF) bring it to 65 degrees at slow_cold.
     - rows integrator_phase_margin, counter_amp_phase_margin and int_gm_x at every corner
   * - RV7
     - Five devices of fscv_ca carried m without mult, so their mismatch was that of one finger.
     - mismatch runs wrong in the tails
     - mult equal to m on every kit device.
     - tools/check_mult.tcl on every cell, with tests/test_mult.tcl in CI
   * - RV8
     - Default tolerances cost 1.6 to 2 times the CPU, and CI took 434 CPU minutes.
     - CI would not finish on 2 cores
     - KLU and a 32-cycle hold where no background is drawn; device bypass gave wrong operating points and is not used; the comparator bench's mismatch runs take half their former time (note 19). Not enough: the channel transients alone take about 213 CPU minutes, and xtrtol = 3, which cut them to 168, moved sign-off codes.
     - README section 6 gives CI's wall and CPU time; the counts of RV1 stay in every run
   * - RV9
     - The bias bank's noise reaches X through the DAC mirror gates (60 % at 1 kHz).
     - blocks noise_fine
     - A pseudo-resistor filter on the unit gate lines met the row but was withdrawn, because ngspice could not find its operating point in 2 of 30 mismatch samples (note 18). The bank's mirrors are now degenerated with 0.2 V across poly resistors and the DAC sink reference has its own PMOS pair on vdd3 (note 22): 109.7 to 128.1 pA at the three corners.
     - row noise_fine; noise prints each block's share at 1 kHz, kit resistors included

4 Cases from the review of the corners and layout
=================================================

The corners and layout landing was read for its cost and for the quantiser's
share of its figures, and six repairs were named. The table gives each with
its severity, the fix as built or the reason for none, and the bench, row or
test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - no.
     - failing case
     - severity
     - fix as built
     - coverage
   * - RW1
     - CI took 340 CPU minutes (297 in CI 6a329c8), so a machine of 2 cores would not finish it within 120 minutes.
     - nothing lands on a small machine
     - reltol = 2e-3 in the channel decks, a 32-cycle hold before the release in the scan and ripple decks, a 0.5 ns step ceiling in the DAC bench's transient and a shorter sweep in the comparator bench (note 29). One inverter a DAC control line instead of two, 182 devices for 206; shorter unit stacks cost 15 % less a run but were not kept for supply ripple (note 30). The discarded frame stays, because valid must stay low for the first frame after a hold.
     - README section 6 gives CI's wall and CPU time; the changed runs agree with the tight runs of note 28 within 0.15 LSB corrected and count the same decisions and flips
   * - RW2
     - A figure read as the difference of two frames moved by up to 2 LSB with the charge state, so a setting or a netlist change could not be judged by its codes.
     - settings and margins judged on the quantiser
     - tools/frames.tcl prints each frame's charge state and corrected code. The state counts the double layer and X's own capacitance besides Cint, because at large inputs the double layer held up to 3.4 LSB at a boundary (note 27).
     - tests/test_frames.tcl; own rows main_corrected and supply_ripple_corrected at every corner; the corrected figures on steady inputs in note 27
   * - RW3
     - Only the fine scan had been shown converged.
     - a figure's numerical error unknown
     - The fine scan at typical, dc_fine at +35 nA and the ripple run on vdd at fast_hot were run again with a 10 ns step ceiling and reltol = 2e-4.
     - note 28, with the command of each run
   * - RW4
     - README and the notes called main_typical and supply_ripple met with no margin.
     - margin stated wrong
     - README section 2 gives the quantisation of a two-frame difference and the corrected figure beside each digital one.
     - README section 2; the datasheet will carry the same with the model
   * - RW5
     - doc/design_notes.rst had grown to 1640 lines of settings studies and superseded tables.
     - the notes no longer read as notes
     - One short note a failure with its cause, fix and run, one line an attempt.
     - line count of doc/design_notes.rst
   * - RW6
     - The DAC occupies 0.194 mm2, four times a whole channel of the published readout.
     - area of an implantable channel
     - No repair. Four-high stacks of W=1.6 L=20 units were drawn (0.118 mm2, noise 132 pA at fast_hot for 128) and not kept, because the fine code under vdd3 ripple moved by 0.75 LSB corrected against 0.59 and supply_ripple read 3 LSB at fast_hot (design note 30). Two-high stacks gave 146 pA at typical.
     - none; the next drawn blocks are judged against it

5 Cases found after the landings
================================

Faults found after the landings, in sign-off runs or in the documents, are
held below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - case
     - failing case
     - as built
     - coverage
   * - S1
     - Coarse +0.95 of full scale read 127 for 121.6 at fast_hot, the double layer's charge reaching the first reading.
     - A frame after a hold starts 40 or 104 cycles late, releasing hold at 24 (note 34).
     - row transfer_error
   * - S2
     - A setpoint driven from ground puts VCM's noise and recovery across the double layer, and coarse acts on the references at once. The datasheet said neither.
     - The pin table and sections 3 and 4 of the datasheet state both conditions.
     - datasheet
   * - S3
     - A first frame after a hold that saturates leaves its excess on Cint; the next frame counts it with valid high.
     - The pin table and section 3 state that the host discards that next frame's code.
     - datasheet
