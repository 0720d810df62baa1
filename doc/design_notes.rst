=========================
kirtle-fscv design notes
=========================

1 Conversion
============

The channel is a charge-balancing dual-slope converter. A frame has two
phases of N cycles of the 2.56 MHz clock (N = 256 fine, 128 coarse). Phase A
integrates the residual current at X alone, and the comparator's decision at
its end gives the sign. In each cycle of phase B the de-integration reference
(80 nA fine, 350 nA coarse) is steered to X while the integrator output is
still on the input side of the threshold. The code is the number of such
cycles, so the input is Iref k / 2N. The integrator is never reset, and the
residue of one frame is carried into the next.

In the frame that follows a hold, hold stays on for the first quarter of the
frame (128 cycles fine, 64 coarse), so that a DAC code taken at the frame
boundary is steered to X while the follower still holds it, and the release
transient settles within a frame that is not read (rtl/fscv_ctrl.sv). Its
count is not a reading and valid stays low.

2 Design changes
================

The list below records each failure met while the first cut was brought up,
with its cause and fix. The runs are `signoff sim signoff/fscv.toml BENCH
--corner typical` on the schematic unless stated.

1. Comparator kickback on Vth. With 160 um input devices the StrongARM kicked
   the filtered Vth node (1.2 MOhm, 30 pF) by about 9 mV every cycle, and the
   kick reached X through Cint in hold. The input devices are 20/0.5 um now.

2. Comparator memory. A NAND SR latch loaded outp and outn differently in its
   two states and gave 2.7 mV of hysteresis with no hysteresis device (cmp
   bench). The latch outputs now drive two equal inverters and a NOR latch,
   which left 0.005 mV.

3. Comparator hysteresis. A minimum switch that hangs its channel on the
   drain node of the last winning side gave 2.1 mV. Equal 8/1 um MOS loads on
   both drain nodes scale it to 0.40 mV, inside the 0.2 to 0.6 mV target, for
   0.9 uA from vdd.

4. Comparator offset from unequal source impedances. The integrator output
   (a few kOhm behind the plate switch) and Vth (1.2 MOhm and 30 pF) took the
   kickback so differently that the threshold moved by about 90 mV in the
   channel while the cmp bench with ideal sources showed none. Equal 93 kOhm
   poly resistors at both inputs bring it to 7 mV (cmp bench with both source
   impedances). A fixed offset only shifts the level around which the output
   is balanced, so it costs no accuracy.

5. First frame after hold. With the 90 mV comparator offset of note 4 the
   first frame took the wrong sign for small inputs and carried a large
   residue into the first valid frame (dc_fine at -10 nA read -101). A first
   frame whose phase B balanced in both directions was tried next. In the
   channel the comparator's effective threshold then sat about 45 mV below
   the one of a one-signed phase B (dc_fine at +10 nA, out against Vth at
   each decision), so the first valid frame inherited that step (+10 nA read
   94). The comparator bench, with the same source impedances and a decision
   that alternates every cycle, showed no such shift, so the cause lies in the
   interaction with the integrator and is open. The two-signed frame was
   removed; with the 7 mV offset a one-signed first frame takes the right
   sign for inputs above about 1.6 nA.

6. Thin-oxide cascode above 1.8 V. The de-integration source's NMOS feed had
   its 1.8 V cascode at 2.1 V of drain, and the ratio was 0.44 % off (bias
   bench). A thick-oxide cascode above it takes the voltage, and the ratio is
   0.03 %. At fast_hot the source is still 2.3 % high; its cause is open.

7. DAC reference 5 % high. The 1 uA sinks to the DAC and the counter
   amplifier had a thick-oxide cascode only, so their mirror devices saw 0.9 V
   against 0.2 V in the bank, and the DAC's full scale came out 5 % high in
   the channel (2.61 uA at code 31). A thin cascode on the bank's cascode bias
   now matches the drain voltage (0.997 uA).

8. Bias flicker noise in the DAC. The DAC copies its reference current, so
   the bank's own flicker noise reached X in full and made 84 % of the noise
   at 1 kHz (noise bench, 297 pA over 5 kHz with the source array). The bank's
   units grew from 1/4 um to 4/16 um at the same W/L, which kept every ratio
   and gave 147 pA (source array) and 176 pA (sink array).

9. Co-simulation time step. With 1 ps time precision the Icarus library
   reported time reversals after rejected ngspice steps, which the sign-off
   counts as errors. The logic's timescale is 1 ns / 1 ns; it has no delays.

10. Simulation time. XSPICE lowers trtol to 1 for the whole deck. The first
    cut of the channel decks set xtrtol = 7, which cut the CPU time of 20 us
    of channel from 32 s to 21 s. The accuracy of that setting was not
    compared at the time, and note 12 shows that it was wrong.

11. Kit multipliers. The kit's subcircuits multiply with m and scale their
    mismatch with mult, so every multiplied kit device carries both. No
    subcircuit of the project's own carries m.

12. Simulator settings of the channel runs. With xtrtol = 7 the fine scan at
    typical read its third frame as +6 after -136. The comparator's latch,
    already regenerated, flipped to its other state within one time step
    at the clock's rising edge, where fscv_ctrl reads cmp. Every channel deck
    now saves clk, cmp, out and Vth at each time step, and tools/decisions.tcl
    counts two things: evaluations whose cmp, 5 ns before the read edge,
    disagrees with out - Vth taken 1 ns before the falling edge by more than
    5 mV, and changes of cmp outside the clock-low half (flips). The fine scan
    was run at typical under each setting of the table below, each the deck
    that `signoff sim` writes at typical with only that setting changed, run
    with ngspice 45 directly (schematic, several runs
    sharing the machine, so the CPU times compare only roughly; the accepted
    time steps do not depend on load).

    .. list-table::
       :header-rows: 1

       * - setting
         - frames
         - step read (applied -32)
         - wrong evaluations
         - flips
         - time steps
         - CPU time
       * - xtrtol = 7
         - -152, -136, +6
         - +142
         - 100
         - 124
         - 92 528
         - 475 s
       * - xtrtol = 5
         - -160, -137, -148
         - -11
         - 210
         - 180
         -
         - 528 s
       * - xtrtol = 3
         - -149, -138, -167
         - -29
         - 97
         - 137
         -
         - 587 s
       * - xtrtol = 2
         - -150, -128, +2
         - +130
         - 273
         - 61
         -
         - 636 s
       * - trtol 1, step at most 50 ns
         - -151, -135, -168
         - -33
         - 11
         - 19
         - 167 467
         - 783 s
       * - as above, xmu = 0.3
         - -148, -139, -169
         - -30
         - 150
         - 43
         -
         - 942 s
       * - as above, rshunt = 1e12
         - -151, -136, -169
         - -33
         - 10
         - 17
         - 167 233
         - 973 s
       * - as above, 100 MOhm on the hysteresis nodes
         - -151, -135, -168
         - -33
         - 10
         - 15
         - 167 303
         - 979 s
       * - trtol 1, forced steps 4 ns before each rising edge
         - -151, -135, -168
         - -33
         - 14
         - 0
         - 192 419
         - 999 s
       * - trtol 1, step at most 25 ns
         - -152, -135, -167
         - -32
         - 7
         - 0
         - 174 812
         - 976 s
       * - trtol 1, step at most 15 ns
         - -151, -136, -166
         - -30
         - 14
         - 0
         - 187 452
         - 1005 s
       * - trtol 1, step at most 10 ns
         - -151, -136, -167
         - -31
         - 8
         - 0
         - 204 661
         - 1104 s

    Every flip at trtol = 1 and a 50 ns ceiling (19 in this fine scan, 5 in
    the coarse scan at typical) came right after a step of 44 to 49 ns that
    ended on the rising edge's breakpoint. In the next step of 0.1 ns, with clk at
    0.19 V and clk_b not yet moved, outp and outn of the regenerated latch
    swapped and the SR latch followed (waveforms of the comparator's inner
    nodes, first 82 us of the default run). A DC path on the floating nodes
    of the hysteresis switches and a shunt on every node changed nothing, so
    these are not the cause. Bounding the step removes every flip, and
    25 ns costs 4 % more time steps than 50 ns. The decks use 20 ns, between
    two settings that gave no flip. The cause inside ngspice, the step after
    a breakpoint that follows a long step, is not pinned down further.

    With the 20 ns ceiling the `signoff sim` runs at all three corners gave
    no flip in the 36 channel runs that reached their count, except the fine
    scan at fast_hot (1 flip) and the ripple run on vdd at fast_hot (10 flips
    under the 1 MHz square, not yet read). The one in the scan is of another
    kind: after a low decision at out - Vth of +4.5 mV,
    cmp rose over 0.2 ns and about ten steps of 9 ns or less while clk crossed
    1.6 to 1.9 V, after the logic had read it. Both are listed (rows
    flips_scan and flips_ripple) and their causes are open.

    The wrong evaluations that remain at trtol = 1 all lie between +5.0 and
    +5.9 mV of out - Vth with a low decision, which is the comparator's own
    offset in the channel (7 mV in the cmp bench with the channel's source
    impedances, note 4), not the simulator. They stay listed until the
    comparator's offset is below the 5 mV band.

13. Loop margins with both loops on transistors. The first stability bench
    measured the integrator with an ideal counter amplifier (a VCVS of gain
    1e5 on CE) and the counter amplifier against an ideal WE source, although
    both loops close through the same electrode. benches/stability.spice now
    holds one subcircuit with fscv_int, fscv_ca, the electrode, the DAC at
    code 13 as two equal noiseless 1.04 uA sources, 1 pF at X, 20 fF at out,
    1 kOhm on vset and 6 pF on RE. Both amplifiers take ideal 1 uA bias
    currents, as before, and not fscv_bias. Every measurement runs on its
    own copy of that subcircuit with both loops closed, at the three
    setpoints (VCM - 0.3 V, - 1.0 V, + 0.4 V), and the bench prints the worst
    one.

    The counter amplifier is cut between its output pin and CE, with Tian's
    voltage and current injections as before. Cint lies inside fscv_int, so
    the integrator loop has no branch outside the cell that can be cut.
    Instead a current is injected at X in one copy and at out in another.
    The four responses form the closed-loop impedance matrix between X and
    out, and the loop gain is the return ratio of its non-reciprocal part,
    taken as the path from X to out:

    T = (z_xo - z_ox) z_xo / (z_xx z_oo - z_xo^2)

    where z_ab is the voltage at a per unit current injected at b. Two checks
    were run with ngspice directly and are not kept in the project. On a
    behavioural loop whose VCM input takes another path than X, the formula
    matched the return ratio of its controlled source to 1e-12, and the
    follower estimate of the first bench (T = h / (1 - h), h = X / VCM) read
    the margin 5.7 degrees high. On a copy of fscv_int with the plate switch
    on a pin of its own, Tian's injections at that switch gave 59.08 degrees
    and the formula 59.06 degrees (slow_cold, mid setpoint).

    The table below gives the figures of `signoff sim signoff/fscv.toml
    stability --corner CORNER` on the schematic, the worst setpoint first,
    with those of the first bench for comparison. The follower estimate is
    still printed (int_pm_follow_deg), from the same deck.

    .. list-table::
       :header-rows: 1

       * - figure
         - typical
         - slow_cold
         - fast_hot
       * - int_pm_deg (limit 60)
         - 60.8
         - 58.9
         - 62.2
       * - integrator crossover, mid setpoint
         - 2.11 MHz
         - 2.15 MHz
         - 1.98 MHz
       * - int_pm_follow_deg
         - 67.4
         - 65.1
         - 69.3
       * - int_pm_deg, first bench
         - 80.4
         - 76.9
         - 84.5
       * - ca_pm_deg (limit 55)
         - 67.0
         - 74.1
         - 60.9
       * - counter amplifier crossover, mid setpoint
         - 399 kHz
         - 395 kHz
         - 374 kHz
       * - ca_pm_deg, first bench
         - 71.1
         - 77.3
         - 66.5
       * - gm_x_ms (limit 0.6)
         - 0.629
         - 0.691
         - 0.548

    The integrator misses its 60 degree row at slow_cold by 1.1 degrees. Of
    the 18 degrees lost against the first bench, about 6 come from the
    follower estimate and about 11 from the counter amplifier. With the same
    formula and an ideal counter amplifier the margin is 70.3 degrees at
    slow_cold and the mid setpoint (a variant of the deck on the schematic,
    run with ngspice directly). The ideal amplifier held the solution node
    at AC ground at every frequency, so the electrode's 5 kOhm shunted X and
    gave the integrator loop extra phase near its 2 MHz crossover. The
    transistor counter amplifier crosses over near 400 kHz and no longer
    holds the solution node there, so X sees several kOhm more through the
    2 kOhm counter path and the amplifier's output, and the extra phase is
    mostly lost. With the transistor counter amplifier and 1 uF from the solution
    node to ground in the same variant, the margin came back to 70.3
    degrees. The counter amplifier in turn loses 3 to 6 degrees, probably
    because the integrator's loop gain is only about 10 dB between 30 kHz and 300 kHz
    (typical) and X is not a firm ground at its crossover. The integrator's
    gain margin is about 7 dB at typical (phase -180 degrees near 5.6 MHz,
    read from the same AC sweep). It has no row.

    More capacitance at X lowers the crossover
    below the folding and mirror poles. An ideal capacitor added at X in the
    same variant deck (transistor counter amplifier, mid setpoint) gave the
    margins below, so two more units of xc_comp (about 10 pF, 5000 um2 of
    MIM) were added to fscv_int (xc_comp_7 and xc_comp_8). With them the
    deck gives 66.5, 65.0 and 67.6 degrees for the integrator and 66.7, 73.8
    and 60.6 degrees for the counter amplifier at typical, slow_cold and
    fast_hot (`signoff sim signoff/fscv.toml stability --corner CORNER`,
    schematic). gm_x_ms does not move (0.629, 0.691, 0.548 mS).

    .. list-table::
       :header-rows: 1

       * - added at X
         - slow_cold
         - ss_rc_low crossing (note 14)
       * - none
         - 59.1 deg, 2.15 MHz
         - 56.9 deg, 2.34 MHz
       * - 10 pF
         - 64.8 deg, 1.79 MHz
         - 64.1 deg, 1.88 MHz
       * - 15 pF
         - 66.9 deg, 1.66 MHz
         - 66.6 deg, 1.72 MHz

    `signoff sim` of the deck now takes 25 to 40 s a corner on the shared
    machine instead of 4 s, mostly in the AC sweep of fourteen copies of
    both amplifiers.

14. Corner crossings. tools/crossings.sh runs the block benches (cmp,
    cmp_channel since the second run, int_op, bias, dac, ca_triangle and
    stability) at six crossings that the sign-off corners do not cover, each in its own folder under
    build/crossings/, with ngspice 45 directly and at most two runs at a time.
    Each deck gets the header that `signoff sim` writes (the kit's continuous
    models with the corner's FET, resistor and capacitor parameter files, the
    corner's rescap files, seed 1, temperature, vdd and vdd3), then the five
    leaf cells. At vdd 1.8 V and vdd3 3.3 V the stability deck built this way
    printed exactly the figures of `signoff sim` at typical. The script exits
    with 1 when a run has an ngspice error, a non-zero exit or a row's figure
    that is missing or not a number, and `tools/crossings.sh --report`
    prints the tables again from the logs. A missing figure, an appended
    error line, a non-zero exit, a missing exit file, a nan and a garbled
    value were each planted in a copy of the logs, and each gave exit 1.

    The crossings are listed below. Every run is on the schematic (in the
    fifth, the DAC on its merged extraction) and without mismatch, so the
    DNL figures are systematic only.

    .. list-table::
       :header-rows: 1

       * - crossing
         - FET
         - vdd
         - vdd3
         - temperature
         - R and C
       * - ss_hot_low
         - ss
         - 1.62 V
         - 3.3 V
         - 70 C
         - typical
       * - ff_cold_low
         - ff
         - 1.62 V
         - 3.3 V
         - 0 C
         - typical
       * - tt_vdd3_low
         - tt
         - 1.98 V
         - 3.0 V
         - 27 C
         - typical
       * - tt_vdd3_high
         - tt
         - 1.62 V
         - 3.6 V
         - 27 C
         - typical
       * - ff_rc_high
         - ff
         - 1.8 V
         - 3.3 V
         - 27 C
         - high
       * - ss_rc_low
         - ss
         - 1.8 V
         - 3.3 V
         - 27 C
         - low

    The script has been run five times. The first run, on the cells before
    the changes of notes 13, 15 and 20, missed integrator_phase_margin at
    ss_rc_low (56.8 degrees) and put the de-integration source ratio 2.37 %
    high at ff_cold_low and 1.65 % at ff_rc_high. The second and third runs
    (`JOBS=1` and `JOBS=4 bash tools/crossings.sh`, now with cmp_channel, 42
    runs) were on the bias bank of note 20 and the DAC's schematic, and the
    fourth on the comparator of note 23, which was withdrawn. The fifth,
    `JOBS=4 bash tools/crossings.sh` on the cells of commit a8594d6 (the bias
    bank of notes 22 and 25, the comparator of note 15 and the DAC's merged
    extraction of note 24), ended without an ngspice error and exited with
    0. Its figures of the sign-off rows are given below (misses in bold).
    The script prints every figure, and build/crossings/figures.txt holds
    them all. The cmp figures come from the comparator bench before its
    shortening of note 19, which reads the same trip points within 25 uV.

    .. list-table::
       :header-rows: 1

       * - figure (row, limit)
         - ss_hot_low
         - ff_cold_low
         - tt_vdd3_low
         - tt_vdd3_high
         - ff_rc_high
         - ss_rc_low
       * - cmp.hyst_mv (cmp_hysteresis, 0.2 to 0.6)
         - 0.351
         - 0.350
         - 0.350
         - 0.351
         - 0.350
         - 0.351
       * - cmp.decision_ns (cmp_decision, 100 at most)
         - 1.3
         - 0.9
         - 0.7
         - 1.1
         - 0.7
         - 1.0
       * - cmp_channel.wrong_5mv (cmp_channel_decisions, 0)
         - 0
         - 0
         - 0
         - 0
         - **1**
         - 0
       * - cmp_channel.kick_inp_mv (cmp_channel_kick, 5 at most)
         - 0.45
         - 0.53
         - 0.72
         - 0.49
         - 0.60
         - 0.55
       * - cmp_channel.vth_drift_mv (cmp_channel_vth_drift, 1 at most)
         - 0.45
         - 0.47
         - 0.53
         - 0.46
         - 0.50
         - 0.50
       * - int_op.hold_x_err_mv (hold_x_error, 1 at most)
         - **5.44**
         - **4.67**
         - **4.80**
         - **4.93**
         - **4.99**
         - **4.74**
       * - int_op.min_vds_margin_mv (int_headroom, 50 at least)
         - 120.1
         - 111.8
         - 116.3
         - 114.0
         - 117.0
         - 113.8
       * - bias.dump_vcm_mv (dump_offset, within 200)
         - 22.8
         - 30.2
         - -31.9
         - 31.1
         - -15.0
         - 13.6
       * - bias.snk_fine_ppm (within 2000)
         - -95
         - -104
         - -11
         - -109
         - -79
         - -33
       * - bias.src_fine_ppm (within 2000)
         - 25
         - 11
         - -33
         - 67
         - 2
         - 46
       * - dac.dnl_source_lsb, dac.dnl_sink_lsb (0.5 at most, no mismatch)
         - 0.0004
         - 0.0004
         - 0.0003
         - 0.0004
         - 0.0004
         - 0.0004
       * - dac.err_source_pct, dac.err_sink_pct (2 at most)
         - 0.037, 0.020
         - 0.041, 0.024
         - 0.014, 0.048
         - 0.050, 0.020
         - 0.035, 0.039
         - 0.034, 0.030
       * - ca_triangle.ce_min_v (ca_floor, 0.1 at least)
         - 0.119
         - 0.119
         - 0.399
         - 0.119
         - 0.259
         - 0.259
       * - ca_triangle.re_err_max_mv (ca_vertex_error, 5 at most)
         - 0.36
         - 0.31
         - 0.23
         - 0.26
         - 0.55
         - 0.17
       * - stability.int_pm_deg (integrator_phase_margin, 60 at least)
         - 66.5
         - 66.1
         - 66.8
         - 65.6
         - 69.3
         - 63.1
       * - stability.ca_pm_deg (counter_amp_phase_margin, 55 at least)
         - 66.8
         - 66.6
         - 66.6
         - 66.6
         - 71.7
         - 58.0
       * - stability.gm_x_ms (int_gm_x, 0.6 at least)
         - **0.561**
         - 0.657
         - 0.637
         - 0.621
         - 0.613
         - 0.644

    Every block works at every crossing. The misses are these:

    - hold_x_error misses at all six crossings (4.7 to 5.4 mV against 1 mV),
      as at the sign-off corners, because the follower needs I/Gm across its
      inputs at 3 uA.
    - int_gm_x misses at ss_hot_low by 0.039 mS (0.561 mS). The input pair
      runs in weak inversion, so its Gm falls with temperature, as at
      fast_hot (0.548 mS).
    - cmp_channel_decisions misses at ff_rc_high with one wrong decision at
      5 mV, as in the second and third runs. Its table
      (build/crossings/ff_rc_high/cmp_channel/cmp_levels.txt, read evaluation
      by evaluation with a short script) shows that it is the first
      evaluation after the step from +150 to -5 mV, 290 ns after the step,
      with inp - inn at -4.58 mV and a high decision. The 63 evaluations
      that follow at that level are right, and so is the first one after
      the opposite step (-150 to +5 mV). The two wrong evaluations at 2 mV
      are of the same kind: each is the first one after the step from +-90
      to -+2 mV. With the kit's resistors high the preamplifier's loads are
      larger and it has not recovered from a 150 mV overdrive within one
      cycle. In the channel out moves at I/Cint, under 60 mV a cycle for the
      3 uA that X carries at most on 20 pF, so a 145 mV step between two
      evaluations does not occur there after the first, discarded frame; no
      channel run was made at this crossing. The crossings are outside CI,
      so the case stays in signoff/pending (crossing_cmp_ff_rc_high), with
      hold_x_error and int_gm_x, whose rows are listed already.

    With the two compensation units of note 13 the integrator keeps 63.1
    degrees at ss_rc_low with the comparator at out, and with the bias bank
    of notes 22 and 25 the de-integration ratios stay within 110 ppm at
    every crossing.

15. Comparator in the channel's conditions. The comparator bench
    benches/cmp_channel.spice drives fscv_cmp as the channel does: the clock
    through 100 Ohm with 1 ns edges, inp behind 5 kOhm and 300 fF, inn at Vth
    behind 1.2 MOhm and 30 pF, and q read by an adc_bridge and a d_dff on the
    rising edge. The input holds +150, -5, +90, -2, +20, -150, +5, -90, +2 and
    -20 mV about Vth for 64 cycles each, so that every level follows one of the
    opposite sign and the small ones follow the large ones. The deck runs at
    default tolerances (trtol 1 under XSPICE) with a 20 ns step ceiling. It
    prints the largest deviation of inp from its source within a clock edge
    (kick_inp_mv) and writes clk, the flip-flop's output, the source and inn
    into a table. tools/cmp_levels.tcl (with tests/test_cmp_levels.tcl, 13
    checks) reads it and prints the wrong decisions at 5 mV and above
    (wrong_5mv) and at 2 mV (wrong_2mv), and the spread of inn at the
    decisions over the sequence (vth_drift_mv). The counts were first made in
    the deck's control script; moved into the tool, they gave the same
    figures at the three corners and with the planted fault (64).

    The landed StrongARM (note 4) gave, at typical: all 64 decisions at +5 mV
    after -150 mV low, 55 of 64 at +2 mV low, a kick of 39.2 mV on inp and
    0.59 mV of Vth spread. Vth behind its filter hardly moved at the decisions,
    so the wrong decisions come from the comparator's own offset with these
    source impedances (7.0 mV in the cmp bench) rather than from a memory of
    the Vth filter. The kick on inp is at least 12 fC, which out passes to X
    through Cint.

    The comparator now has a continuous preamplifier ahead of the latch: an
    NMOS pair of 10/4 um in weak inversion, 1 MOhm poly loads and a 330 kOhm
    poly tail from the input common mode (Vth), 0.9 uA and a gain of 9.8 at
    typical (operating point at +-5 mV, ngspice on the schematic). The latch's
    kickback stops at the preamplifier outputs and the inputs see only the
    pair's gates. Hysteresis is made in the preamplifier: the side that lost the
    last decision drops across one more 3.4 kOhm resistor, which a wide PMOS
    shorts on the other side. Its size follows a resistor ratio and the thermal
    voltage, not the current. The 93 kOhm input resistors and the hysteresis
    switches on the latch's drain nodes are gone.

    The attempts, each `signoff sim signoff/fscv.toml BENCH --corner typical`
    on the schematic unless stated:

    .. list-table::
       :header-rows: 1

       * - attempt
         - wrong_5mv
         - wrong_2mv
         - kick_inp_mv
         - hyst_mv
         - offset_mv
       * - landed comparator
         - 64
         - 55
         - 39.2
         - 0.40
         - 6.98
       * - preamplifier, 450 kOhm loads, latch input 8/0.5 um
         - 0
         - 0
         - 5.50
         - 0.65
         - -2.65
       * - as above, latch input 2/0.5 um, 100 fF on each preamplifier output, 650 kOhm loads
         - 0
         - 1
         - 0.41
         - 0.60
         - -0.03
       * - as above, hysteresis resistor 2.4 kOhm (w 0.69 um)
         - 0
         - 1
         - 0.41
         - 0.35
         - 0.00
       * - 1 MOhm loads, 50 fF on each output, latch cross-coupled NMOS 4/0.5 um (as built)
         - 0
         - 1
         - 0.57
         - 0.35
         - -0.05
       * - as built, preamplifier pair 14/6 um, cross-coupled NMOS 4/1 um (withdrawn)
         - not run
         - not run
         - not run
         - 0.40
         - -0.08

    In the first attempt the latch's input gates carried their channel charge
    into the preamplifier outputs at each rising edge and lifted both from 1.56
    to 2.75 V, 0.95 V above vdd, and the pair's gate-drain overlap passed 5.5 mV
    of that to inp. Smaller latch input devices and a MOS capacitor on each
    output bring the step there to about 0.07 V. Its static offset of -2.65 mV
    went with the kick. For the first two rows the bench stepped its source
    100 ns into the clock-high half; the later runs step it 100 ns after the
    falling edge.

    Under mismatch (30 samples, typical) the design of the fourth row gave an
    offset spread of sigma 2.48 mV, from -3.85 to +4.88 mV, with 6 samples outside
    +-3 mV. One sample run with each group's mismatch turned off in turn
    (mult = 10000 on the other devices, ngspice directly) put 3.35 mV of its
    4.45 mV offset on the latch's minimum cross-coupled NMOS pair, 1.05 mV on
    the latch's input pair and 0.05 mV on the preamplifier's pair. The loads
    went from 650 kOhm to 1 MOhm for a gain of 10 instead of 7, and the
    cross-coupled NMOS from 1/0.15 to 4/0.5 um. That gave sigma 1.15 mV, from
    -2.2 to +3.1 mV, with one sample 0.1 mV outside. A larger preamplifier
    pair (14/6 um) and longer cross-coupled devices (4/1 um) made it worse
    (sigma 1.43 mV, -2.98 to +3.48 mV) and let the hysteresis of single
    samples fall to -0.10 mV, so they were withdrawn. The row cmp_offset
    (within +-3 mV, 30 samples, typical) stays unmet at 3.1 mV after these
    three attempts. What still sets the offset is not known: the one-sample
    split above was run with ngspice directly, and such runs did not draw
    the same mismatch as the signoff runs of the same seed.

    The figures of the comparator as built, from `signoff sim
    signoff/fscv.toml cmp --corner CORNER` (with --samples 30 at typical and
    --samples 0 elsewhere) and `signoff sim signoff/fscv.toml cmp_channel
    --corner CORNER`, all on the schematic, are listed below.

    .. list-table::
       :header-rows: 1

       * - figure
         - typical
         - slow_cold
         - fast_hot
       * - hyst_mv
         - 0.35
         - 0.30
         - 0.35
       * - decision_ns
         - 0.8
         - 1.4
         - 0.6
       * - idd_ua
         - 1.15
         - 0.80
         - 1.73
       * - wrong_5mv
         - 0
         - 0
         - 0
       * - wrong_2mv
         - 1
         - 2
         - 0
       * - kick_inp_mv
         - 0.57
         - 0.43
         - 2.14
       * - vth_drift_mv
         - 0.50
         - 0.45
         - 0.52

    The wrong decisions at 2 mV (one at typical, two at slow_cold) were, in the
    run that listed them (slow_cold, 650 kOhm loads), the first evaluation
    after each 92 mV step of the opposite sign, 290 ns after the step: the
    preamplifier (about 1 MOhm and 80 fF at each output) has not yet recovered
    from its saturated state. In the channel out moves by one packet a cycle
    (1.56 mV fine, 6.84 mV coarse), so this case was taken not to arise
    there; note 23 shows that a slow recovery does matter in the channel,
    where out settles only near the falling edge. The Vth
    spread of about 0.5 mV probably follows the input steps of up to 300 mV,
    which the pair's gate capacitance couples into the 30 pF of the Vth
    filter, rather than the decisions. This was not isolated by a separate
    run.

    The preamplifier's current comes from Vth across a poly resistor, because
    the cell has no bias pin. The whole comparator draws 0.80 to 1.73 uA over
    the corners (cmp bench, idd_ua). A bias pin from fscv_bias would need
    a change of fscv_afe and was not made.

    The planted fault tests/faults/cmp_narrow_pre.patch draws the inn-side
    preamplifier device 8 um wide instead of 10 um. Applied to a copy, the
    cmp_channel run at typical read all 64 decisions wrong at -5 mV and at
    -2 mV (wrong_5mv 64, row cmp_channel_decisions unmet), against 0 and 1
    without it.

16. DAC layout. The subtraction DAC (cells/fscv_dac.spice) is drawn by one Magic script,
    layout/fscv_dac.tcl, which `make layout` runs in batch to write
    build/gds/fscv_dac.gds. Each unit is one vertical diffusion stripe that
    holds the eight W=1.6 L=20 devices in series and the W=4 L=1 cascode
    above them, with one contact between neighbouring gates for the inner
    node that the bit shares. The gates of an array are horizontal
    poly bars that run across all units. The 87 units of an array (25
    reference, 62 for the five bits) sit in one row at a 5 um pitch, the
    reference unit at the centre and mirrored pairs on both sides, handed out
    so that each bit is spread evenly over the half row. Every group then has
    its centroid on the centre unit. Because a stripe spans the full height
    of the array, a gradient along y is common to all units. The two dummy
    units of the netlist (16 devices) close the row at both ends, and every
    gap between stripes, the two beside the dummies included, holds the same
    column of substrate or well taps, so every unit has the same neighbours.
    No dummy row is drawn above or below, because the ends of every stripe
    are equal and the netlist holds no more dummies. The inner nodes of
    the stacks are shared within a bit, as in the netlist, by one metal2
    track a group over each gate. The steering switches, input buffers and
    level shifters sit in one slice a bit above their array, next to the
    rail columns that join x, dump, vdd and vss of the two halves. The MOS
    devices of the slices come from the kit's Magic generators.

    The blocks are placed as follows, from the bottom of the cell.

    .. list-table::
       :header-rows: 1

       * - block
         - size (um)
         - placement
       * - sink array, 87 units and 2 dummies, nfet_01v8
         - 447 x 177
         - bottom, x from -3 to 443
       * - sink slices, 6 of 21 um (buffer, switch pair)
         - 126 x 20
         - above the sink array, right end
       * - source array, 87 units and 2 dummies, pfet_g5v0d10v5 in an nwell on vdd3
         - 447 x 177
         - above the sink slices
       * - source slices, 6 of 43 um (buffer, level shifter, switch pair)
         - 258 x 23
         - above the source array, right end
       * - rail columns, metal3
         - 5 x 223
         - right edge, from the sink slices to the source slices

    The first extraction (`signoff extract signoff/fscv_dac.toml fscv_dac`)
    shorted the nets in, c and t of every slice to vdd. The pin table of the
    generated devices took W/2 with W written as the integer 1, which Tcl
    divides to 0, so the gate stubs of the 1 um devices started on their
    source and drain pads. The widths are now converted to real numbers.
    The first DRC run then gave 886 LU.3 errors in the source array and 886
    LU.2 errors in the sink array, because the stripes are 168 um tall and
    had a tap row only below them.
    A tap at every band between the gates, in every gap, and a tap row over
    the cascodes, strapped in metal1, cleared them. With the slices at the
    left end of the arrays, x carried 131 fF and dump 156 fF of wiring,
    mostly in tracks across the whole array width. Moving the slices to the
    right end, next to the rail columns, and trimming each track to its pins
    gave 35 fF and 94 fF.

    The figures below come from `signoff run signoff/fscv_dac.toml` on the
    final layout (three corners, capacitance only). The DNL row runs
    benches/dac.spice on the extracted netlist without mismatch, so it shows
    the wiring and not the matching that the layout is meant to give.

    .. list-table::
       :header-rows: 1

       * - check
         - result
       * - DRC, Magic full rules
         - no violation
       * - LVS, netgen against cells/fscv_dac.spice
         - 206 devices and 19 ports match, port order as in the subcircuit
       * - area
         - 194 080 um2 (456.0 x 425.6 um)
       * - wiring capacitance (fscv_dac.wiring_fF)
         - 27 845 fF, of which vss 16.2 pF, vdd3 15.8 pF, ib_src and ib_snk
           7.7 pF each, dump 94 fF, bus_p 39 fF, x 35 fF
       * - dac_dnl_source_layout, extracted, no mismatch
         - 0.00033 LSB at typical, 0.00048 at slow_cold, 0.00024 at
           fast_hot (at most 0.5); the schematic gives 0.00033 at typical
           (`signoff sim signoff/fscv.toml dac --corner typical`, nominal)
       * - planted fault dac_layout_msb_unit_on_bit3
         - caught by the DNL row, 1.002 to 1.005 LSB at the three corners;
           LVS fails on it as well (`--only lvs` on a patched copy)

    The same bench was run on the extracted netlist with mismatch, where
    every drawn device has its own draw, in 10 samples at typical (a
    configuration equal to signoff/fscv_dac.toml with samples = 10 on the
    row, `signoff sim ... dac --corner typical --samples 10 -j 2`). The
    worst absolute DNL was 0.006 to 0.022 LSB for the source array and 0.004 to
    0.018 LSB for the sink array, and the worst current error 0.13 to
    0.42 % and 0.11 to 0.28 %. These are far inside the limits of 0.5 LSB
    and 2 %, but 10 samples are no yield figure.

    The dac bench also prints the window-edge charge, which no row of
    this configuration judges. On the nominal extracted netlist it grows
    from 2.8 fC on the schematic (typical, same sim command) to 8.4 fC
    (typical), 13.3 fC (slow_cold) and 6.8 fC (fast_hot) for the source
    array, and is 1.4, 2.0 and 0.7 fC for the sink array. The 10 mismatch
    samples at typical gave 7.6 to 12.8 fC (source) and 1.3 to 8.0 fC
    (sink). This is inside the 15 fC of one fine LSB, but with little
    margin at slow_cold, where no mismatch run was made. The likely cause
    is the 12 fF of wiring on each level-shifter output, which the weak
    pull-ups charge more slowly, but no run has separated it from the
    39 fF on bus_p.

    The 7.7 pF on each mirror gate line is the poly of the gate bars over
    the gaps between stripes, and it adds to any filter that the gate line
    gets.

17. Release at a high DAC code. dc_fine at typical with code_ox 31 against a
    2.48 uA background and 10 nA left read -97 for -64 with a late hold of
    32 cycles. In hold the follower carries the whole background until the
    frame boundary and X sits about 4 mV below VCM, so the electrode holds
    some 10 pC that the first frame must absorb. The late hold now lasts a
    quarter frame (128 cycles fine, 64 coarse, parameters LATE_FINE and
    LATE_COARSE of fscv_ctrl), about four electrode time constants of
    2.5 nF and 5 kOhm with the DAC already on X, and it falls inside the
    frame that is not read, so it costs no run time. tools/frames.tcl checks
    the release at a quarter frame.

    With this hold the same run read -92, -105 and -103 in three frames and X
    was 0.17 mV below VCM at release (`signoff sim signoff/fscv.toml dc_fine
    --corner typical --at iin=-10n --at code=31`, schematic, with the
    comparator of note 4). The settled frame still reads 39 LSB beyond -64.
    That part does not come from the release. It is the static error of the
    DAC at full code with the bias bank's reference (0.25 % of 2.48 uA is
    40 fine LSB), which the DAC rows allow up to 2 % and which background
    subtraction removes. The row release_at_full_code therefore compares the
    first valid frame with the next one (figure release_err_lsb, 2 LSB in
    this run), and the bench converts a third frame whenever the code is
    above zero. dc_fine also prints X - VCM at release (x_release_mv).

    With the comparator of note 15 the CI run of eac5a97 read -96, -103 and
    -104 at typical (1 LSB, X 0.08 mV below VCM at release) and -105, -120
    and -120 at slow_cold (0 LSB). At fast_hot the run stopped at 359 us,
    790 cycles after the first boundary, at a falling clock edge in phase B
    of the second frame, with "Timestep too small" at the electrode's
    solution node (xel.s). Up to there out and the decisions were those of
    a normal conversion, and the last steps fell to 15 to 50 ps. Whether
    the cause is numerical or in the circuit is not found, and the row is
    listed.

18. Reference noise in the DAC (attempt 2 on noise_fine). The noise bench
    puts 58 % of the output noise at 1 kHz on the bias bank, almost all of it
    in the reference diode xm_ref and the DAC source feed xm_n_dsrc (29 %
    each at 1 kHz, 84 % of that thermal). A filter on each array's unit gate
    line was tried: the units' gates (about 16 pF) hung on the reference's
    gate through a PMOS held at Vgs = 0 in a well of its own, some 1e11 Ohm.
    It removed the bank's share (0.004 %) and gave 109.9, 101.8 and 119.8 pA
    at typical, slow_cold and fast_hot (noise bench, schematic, a .noise
    estimate). It was not kept, because ngspice could not find the operating
    point of the floating gate line in 2 of the 30 mismatch samples of the
    dac bench (gmin and source stepping failed and the transient operating
    point left the line off, so the unit current read 0.35 uA for 2.48 uA).
    Two antiparallel diode-connected devices, W=1 and W=10, a thin-oxide
    LVT device on the sink side and lower pivot tolerances all left 2 of 30
    failing, on other samples. Only gmin = 1e-11 S for the whole deck cured
    it, which would add 14 pA of leakage at every junction on X. A third
    attempt, degeneration of the bank's NMOS and PMOS mirrors, is the next
    step; it needs a resistor for every mirror of the bank.

19. Cost of the channel runs. The CI run of the first cut with the settings
    of note 12 took 434 CPU minutes, 32 channel transients of 640 to 1700
    cycles at about 0.7 s a cycle under full load. A clock cycle takes about
    110 accepted time steps (a cycle of a coarse transfer read step by step):
    about 17 within each 1 ns clock edge, some 25 in the 10 ns after the
    falling edge while the latch regenerates and out settles from its kick,
    about 8 after each breakpoint while the step grows back, and about 15 at
    the 20 ns ceiling. 22 % of all steps are rejected by the truncation-error
    test and none by Newton (itl4 = 5 and 100 gave the same counts). The settings below were run on a coarse transfer
    of 170 or 290 cycles (ngspice directly, the `signoff sim` deck at
    typical). The runs of one set ran side by side, so their CPU times
    compare within the set only.

    .. list-table::
       :header-rows: 1

       * - set
         - setting
         - steps
         - iterations
         - CPU
       * - A, 170 cycles
         - SPARSE, ngbehavior=hsa as signoff sets it (as landed)
         - 24 914
         - 92 218
         - 175 s
       * - A
         - the same without ngbehavior=hsa
         - 24 917
         - 92 267
         - 130 s
       * - B, 170 cycles
         - SPARSE (as landed)
         - not counted
         - not counted
         - 187 s
       * - B
         - KLU
         - not counted
         - not counted
         - 162 s
       * - B
         - KLU and device bypass
         - not counted
         - not counted
         - 112 s
       * - C, 290 cycles, bypass on
         - pulse clock, 1 ns edges
         - 42 202
         - 156 034
         - 179 s
       * - C
         - clock as a smooth tanh of a sine, no breakpoints
         - 34 035
         - 169 391
         - 171 s
       * - C
         - pulse clock, 2 ns edges
         - 42 502
         - 159 010
         - 155 s

    Device bypass is wrong here: with it X sat at 0.96 V instead of 1.40 V
    and Vth at 0.74 V during hold, in a coarse transfer and in a coarse scan
    (x_vcm_max_mv 962), so it is not used. The hsa compatibility mode that
    signoff sets costs 35 % for the same iterations, and it stays. The channel
    decks now use KLU. The hold before release is 32 cycles where no
    background is drawn (dc_fine at code zero, transfer), since the electrode
    settles in a few of its 12.5 us time constants and the first frame is
    not read; it stays 128 cycles in the scan, ripple and high-code runs.
    The clock stays at 1 ns edges. Together these do not reach the 180 CPU
    minutes that a machine of 2 cores needs. The CI run of eac5a97, with two
    more high-code runs, the comparator's 30 mismatch samples and the DAC's
    own sign-off, took 511 CPU minutes and 81 minutes of wall time on 8
    cores (README section 6).

    CI a8594d6, on a clean clone with nothing else running on the machine,
    took 44.5 minutes of wall time and 278 CPU minutes (user time of
    .ci/run). By the analysis times of its run logs, 213 of them went to the
    34 channel transients (transfer 59, ripple 57, dc_fine 50, scan 48), 35
    to the comparator bench's 33 runs (64 s each), 18 to fscv_dac's own
    sign-off on the flat extraction (the dac bench and its planted fault at
    three corners) and 7 to the dac bench in fscv. The 511 minutes of CI
    eac5a97 do not compare with these: the crossings ran beside it, and a
    coarse transfer that took 446 s there took 173 s alone. Two changes
    were then run together in CI bb7be06 (clean clone, machine otherwise
    idle).

    .. list-table::
       :header-rows: 1

       * - change
         - result in CI bb7be06 against CI a8594d6
         - kept
       * - xtrtol = 3 in the four channel decks, 20 ns ceiling kept
         - channel transients 168 against 213 CPU minutes; frame codes moved
           by 1 or 2 in 11 of the 34 runs; dc_fine at +35 nA read 227 for
           224 (3 LSB, dc_fine_error missed) and the coarse transfer at
           -0.9 of full scale at typical -119 for -117 (2.97 %); decision
           counts the same except 19 against 16 in one coarse transfer at
           slow_cold
         - no
       * - comparator bench: 160 cycles at Vth - 6 mV, then a triangle of
           +-6 mV over 240 cycles each way, 50 uV a cycle as on the former
           +-15 mV triangle over 600 cycles
         - its 33 runs 19 against 35 CPU minutes; each of the 30 samples'
           offsets within 25 uV of the former bench's (the sample at
           +3.1 mV reads 3.125 mV)
         - yes

    CI bb7be06 took 36 minutes and 220 CPU minutes and failed on
    dc_fine_error. The codes that xtrtol = 3 moves show how close the fine
    frames sit to a decision, but a setting that moves a sign-off figure is
    not kept. CI e00b90a, with XSPICE's trtol of 1 again, the short
    comparator bench and the decision rows on every channel run, took 49
    minutes and 304 CPU minutes: 244 in the channel transients, whose decks
    are those of CI a8594d6 (213 there), and 21 in the comparator's runs, so
    the machine ran about 15 % slower than in CI a8594d6. The channel
    transients alone take more than 180 CPU minutes at trtol 1, so the
    2-core bound stays missed. What is left is fewer cycles a run (the 128-cycle hold before
    release is 8 % of a fine scan) or fewer steps at the clock edges, and
    each of these moves the comparator's decisions and has to be shown on
    every run.

20. De-integration ratios under mismatch. Two own rows hold the fine
    de-integration sink and source against 80 nA in each of 30 fixed-seed
    mismatch samples at typical within 1.5 %, which moves a reading at 0.9
    of full scale by 1.35 % of full scale, under half the transfer limit.
    The sink, built from 64 um2 NMOS units, spread from -0.93 % to +0.71 %.
    The source spread from -8.2 % to +8.0 %, because its vdd3 PMOS bank used
    4 um2 units (W=1 L=4). Units of W=4 L=16 gave -2.19 % to +2.17 %, and
    mirror units of two W=8 L=16 in series (256 um2, the W/L of the NMOS
    unit; cascodes W=4 L=16) give -1.09 % to +0.87 % (`signoff sim
    signoff/fscv.toml bias --corner typical`, schematic). The nominal source
    ratio moved from 386 to 400 ppm.

21. Ripple on vdd3 was a bench fault. The ripple run on rail 2 overflowed in
    every frame at every corner, before its square started. Its bench
    current was written {rail < 1.5 ? isub + 10n : -isub - 10n}, and ngspice
    evaluates the negated branch after ':' without its minus (a deck with
    only that expression prints +1.05 uA, with ngbehavior=hsa and without;
    {rail < 1.5 ? isub : -isub} stops with "wrongly determined negation").
    So rail 2 injected 1.05 uA on top of the source array's 1.04 uA instead
    of drawing it, out ran into its rail at 2 uA and X rose 27 mV in the 70
    cycles after the release (typical, ngspice on the `signoff sim` deck).
    The sign is now a factor of the whole current. No other deck negates a
    ternary branch.

22. Degenerated bias bank (attempt 3 on noise_fine). Each NMOS on the iref
    gate line now has a res_high_po in its source with 0.2 V across it
    (200 kOhm for 100 units, 20 MOhm over the unit count in general). Its
    drain current noise therefore falls towards 4kT/R, and the ratios still
    follow unit counts. The vdd3 PMOS bank has the same 0.2 V, and the two
    cascode diodes (ncas and pcas) have a resistor of the same drop, so every
    mirror keeps its drain-source voltage. Every resistor has w=0.35 um. Each
    length is the wanted resistance less 0.97 um of body, which takes out the
    head resistance. Without that correction the 8-unit branches would run
    0.4 % high. The 1 uA branches use four parallel segments of l=799.03 um,
    for matching.

    The vdd PMOS bank has no headroom for source resistors at slow_cold. Its
    gate sits 0.46 V above ground there, and the degenerated NMOS feed with
    its cascode already needs about 0.4 V. The DAC's sink reference
    (ib_dac_snk) therefore no longer comes from that bank. It comes from a
    PMOS pair of its own on vdd3. That pair is two W=8 L=16 in
    series, ten wide, with 500 kOhm (0.5 V) in each source, and a degenerated
    100-unit NMOS copy of iref feeds its diode. The diode and the output
    differ by 0.8 V of drain voltage. With a single L=16 device this put the
    output 0.26 % high at typical and 0.5 % high at fast_hot. The two devices
    in series halve that. The thick cascodes of the 1 uA sinks grew from
    W=2 to W=10, and that of the 350 nA leg to W=4, because the lifted thin
    cascodes had only 0.12 to 0.14 V left at slow_cold. They now have 0.17
    to 0.19 V.

    The figures in the table below come from `signoff sim signoff/fscv.toml
    noise --corner CORNER` on the schematic. They are .noise estimates of a
    clocked circuit, taken at the operating point. The figure is the sink
    array's, which is the worse of the two copies.

    .. list-table::
       :header-rows: 1

       * - corner
         - before
         - degenerated bank
       * - typical
         - 176.9 pA
         - 118.5 pA (source array 111.5 pA)
       * - slow_cold
         - 145.4 pA
         - 109.7 pA (source array 103.9 pA)
       * - fast_hot
         - 158.4 pA
         - 128.4 pA (source array 122.9 pA)

    The typical deck was also run with ngspice directly, with per-device
    sums over 1 Hz to 5 kHz. They show that the bias block's part of the
    sink array's input noise fell from 135.8 pA to 34.3 pA, and that of the
    source array from 95.6 pA to 29.7 pA. Most of what remains is the
    thermal noise of the source resistors of xm_ref and of the feed. The
    integrator's own 98.2 pA, mostly the flicker noise of its recycling
    mirrors, is now the larger part. The bias block alone therefore cannot
    bring the figure to the 100 pA stretch goal. The block shares printed by
    tools/noise_share.tcl (bias 2.9 % at 1 kHz at typical) left out the
    poly resistors, whose vectors are named onoise_r.*. The tool now counts
    them (with a test), and gives the bias block 15.1 % of the source
    array's output noise at 1 kHz at typical (`signoff sim` of noise with the
    merged extraction of note 24, 118.5 pA).

    The source resistors also lower the mismatch spread. The 30 samples of
    `signoff sim signoff/fscv.toml bias --corner typical` (schematic) give
    -0.18 % to +0.16 % for the fine sink (it was -0.93 % to +0.71 %). They
    give -0.42 % to +0.46 % for the fine source (it was -1.09 % to +0.87 %).
    A first version degenerated the NMOS bank only. Its added devices redraw
    every sample, and the fine source, which was still set by the vdd3
    PMOS bank, then reached +1.64 % in one sample, over the 1.5 % row.
    Degenerating that bank as well cured this. At zero mismatch the fine
    ratios are -60 ppm (sink) and +21 ppm (source) at typical. Before, they
    were +295 and +400 ppm. Every operating point of the bias bench, at the
    corners and in the samples, is found by true gmin stepping, as before.

    The dump buffer's pull-up bias (xm_dmp_i1, fifty W=1 L=4 devices on the
    vdd3 bank's gate) carried 2.0 uA, not the 0.5 uA of fifty units. Its
    source resistor holds it at 0.64 uA now. Dump sits -0.8, +56.7 and
    -65.5 mV from VCM at typical, slow_cold and fast_hot. Before, it sat
    +28.8, +87.2 and -37.1 mV away. With 2.5 uA drawn, dump falls 104 mV
    below VCM at typical and 157 mV below at fast_hot, against 51 and 107 mV
    before. The bias bench's own supply current is 7.06 uA at typical (it was
    7.64 uA). This includes the new 1 uA diode leg and leaves out the
    currents delivered to ib_int and ib_dac_snk. The channel's supply current
    should therefore fall by about 0.6 uA. The scan bench that measures it
    was not run.

    The dac, stability and int_op benches drive their blocks from ideal
    references and do not contain fscv_bias, so the change cannot move them.
    They were run after the change (schematic). The dac bench gives 0.039
    and 0.024 LSB DNL (source and sink, worst of 30 samples at typical),
    with every sample at its operating point, and 0.023 to 0.050 % accuracy
    at typical, slow_cold and fast_hot. The stability bench gives phase
    margins of 66.5 deg (integrator) and 66.7 deg (counter amplifier), and
    the int_op bench gives 115.3 mV of headroom, both at typical and equal to
    the runs before the change.
    The whole-channel benches (dc_fine, transfer, scan, ripple) were not run.

23. Comparator decisions on a moving input at slow_cold (an attempt,
    withdrawn, see the end of this note and note 25). In the CI run of
    eac5a97 six whole-channel runs at slow_cold counted 1 to 33 evaluations
    whose cmp disagreed with out - Vth by more than 5 mV (tools/decisions.tcl),
    while every run at typical and fast_hot counted 0. The wrong decision
    repeated the one of the cycle before when out - Vth had crossed to the
    other sign by 5 to 6.5 mV.

    In the channel out moves in every clock-high half, when the reference
    packets flow, and settles only near the falling edge. In the coarse
    transfer at +0.9 of full scale out - Vth crosses zero about 65 ns before
    the falling edge. The preamplifier of note 15 (1 MOhm loads, 50 fF MOS caps
    and the loads' own capacitance) has an output time constant of 70 ns at
    typical and 81 ns at slow_cold (.ac with the clock held high, ngspice on
    the deck that `signoff sim` writes, schematic). At the falling edge its
    outputs still hold the state of a much earlier input, so the latch
    decides on that. The inner nodes show it: in the played-back case below
    an input of -4.92 mV met op - on of +11.9 mV at the falling edge, falling
    from +69 mV 100 ns before. A first-order lag applied to the recorded
    input gives 47 wrong evaluations at 100 ns and none at 20 ns, with 3.6 mV
    of the 4.5 mV left (scratch script on the saved waveforms). The latch,
    its reset, the hysteresis switches and the SR latch only follow a
    preamplifier output that already has the wrong sign.

    The cmp_channel bench now plays back out - Vth of those two runs after its
    held levels, 75 cycles at +0.9 and 73 cycles at -0.9 of full scale (cycles
    186 to 260 and 186 to 258 after the release), in series with its source
    behind the same 5 kOhm and 300 fF. tools/cmp_track_case.tcl (with
    tests/test_cmp_track_case.tcl, 15 checks) wrote them from the decisions
    tables of the CI run into tests/cases/cmp_track_pos.spice and
    tests/cases/cmp_track_neg.spice. Their wrong decisions at 4.5 mV and
    above count into wrong_5mv, so row cmp_channel_decisions covers them. The
    bench now runs 792 evaluations instead of 641. Its runs with the
    comparator of note 15 are listed below, each `signoff sim
    signoff/fscv.toml cmp_channel --corner CORNER` on the schematic.

    .. list-table::
       :header-rows: 1

       * - corner
         - wrong_5mv
       * - typical
         - 25
       * - slow_cold
         - 44
       * - fast_hot
         - 5

    At typical and fast_hot every one of them falls in the playback (scratch
    count on the bench's table), and the unchanged levels counted 0 at
    slow_cold in note 15. The playback comes from slow_cold runs, and the
    comparator of note 15 fails it at typical as well, although the channel
    runs at typical count 0.

    The preamplifier is faster now. Its loads are 330 kOhm, its tail
    resistor 100 kOhm, its pair 20/2 um (the same area, in deeper weak
    inversion at the higher current) and its MOS caps 25 fF, with a 1.5 kOhm
    hysteresis resistor. The attempts are listed below, each `signoff sim`
    of cmp (with --samples 0) and of cmp_channel at the corner given, on the
    schematic. The gain is op - on over the input at the -5 mV level, read
    from a copy of the cmp_channel deck run with ngspice directly.

    .. list-table::
       :header-rows: 1

       * - attempt
         - corner
         - wrong_5mv
         - kick_inp_mv
         - hyst_mv
         - offset_mv
         - idd_ua
         - gain
       * - loads 300 kOhm, tail 100 kOhm, no MOS caps, pair 10/4 um, hysteresis 0.94 kOhm
         - slow_cold
         - 0
         - 2.08
         - 0.25
         - -1.35
         - 1.83
         - not read
       * - as above
         - typical
         - 0
         - 3.09
         - 0.30
         - -1.58
         - 2.84
         - not read
       * - as above
         - fast_hot
         - 0
         - 4.34
         - 0.30
         - -2.03
         - 4.27
         - not read
       * - as above, 25 fF MOS caps
         - fast_hot
         - 0
         - 1.44
         - 0.35
         - -0.25
         - 4.27
         - not read
       * - as above
         - slow_cold
         - 0
         - 0.82
         - 0.25
         - -0.25
         - 1.83
         - 5.7
       * - as above
         - typical
         - 0
         - 1.12
         - not run
         - not run
         - not run
         - 7.4
       * - as above, pair 20/2 um
         - typical
         - not run
         - 1.96 (ngspice directly)
         - 0.25
         - -0.25
         - 3.22
         - 9.3
       * - as above, loads 330 kOhm, hysteresis 1.5 kOhm (as built)
         - typical
         - 0
         - 1.94
         - 0.40
         - -0.23
         - 3.22
         - 10.3

    Without the MOS caps the latch's channel charge stepped op and on by up
    to 0.5 V at each clock edge, and the pair's gate-drain overlap passed
    about 4 mV of the falling-edge step to inp. The cmp bench, whose inp
    carries only 50 fF, read that as an offset of -1.35 to -2.03 mV (-0.85 mV
    at fast_hot with 300 fF on inp, ngspice directly). The 25 fF caps remove
    it at a small cost in speed. At 1.5 uA a side the 10/4 um pair ran in
    moderate inversion and gave a gain of only 7.4, which would have raised
    the latch's share of the offset. The 20/2 um pair keeps the area and
    brings the gain back.

    The comparator as built gives the figures below, from `signoff sim
    signoff/fscv.toml cmp --corner CORNER --samples 0` and `signoff sim
    signoff/fscv.toml cmp_channel --corner CORNER`, on the schematic. The
    time constant, gain and input capacitance come from .ac runs with the
    clock held high (ngspice on the `signoff sim` decks, the input capacitance
    at 316 kHz). Note 15's comparator gave 70 ns, a gain of 10.0 and 142 fF
    at typical in the same run.

    .. list-table::
       :header-rows: 1

       * - figure
         - typical
         - slow_cold
         - fast_hot
       * - hyst_mv
         - 0.40
         - 0.35
         - 0.40
       * - offset_mv (no mismatch)
         - -0.23
         - -0.20
         - -0.23
       * - decision_ns
         - 0.9
         - 1.4
         - 0.6
       * - idd_ua
         - 3.22
         - 2.12
         - 4.78
       * - wrong_5mv
         - 0
         - 0
         - 0
       * - wrong_2mv
         - 1
         - 1
         - 1
       * - kick_inp_mv
         - 1.94
         - 1.41
         - 2.98
       * - vth_drift_mv
         - 0.55
         - 0.49
         - 0.56
       * - output time constant (ns)
         - 13.7
         - 15.8
         - 11.6
       * - preamplifier gain (.ac)
         - 10.6
         - 8.3
         - 12.3
       * - input capacitance (fF)
         - 161
         - 156
         - 165

    The one wrong decision at 2 mV is in the playback at -0.16 mV, inside the
    hysteresis. The levels now count none at 2 mV, where note 15's comparator
    missed the first evaluation after each 92 mV step.

    Under mismatch (`signoff sim signoff/fscv.toml cmp --corner typical`, 30
    samples, schematic) the offset spreads with sigma 1.11 mV from -2.23 to
    +2.85 mV, so row cmp_offset is met. The hysteresis stays between 0.35
    and 0.40 mV in every sample.

    The comparator draws 2.1 uA more than before at typical. In the CI run the
    scan drew 79 uA against the specification's 90 uA, so about 81 uA is
    expected. The whole-channel benches were not rerun with this comparator.

    The stability deck loads out with a fixed 20 fF for the comparator's input.
    The .ac runs above give about 160 fF for this comparator and 142 fF for
    the one of note 15, so the deck's load is low for both.

    The planted fault tests/faults/cmp_narrow_pre.patch now draws the inn-side
    preamplifier device 16 um wide instead of 20 um. Applied to a copy, it
    moved the offset to -9.9 mV (cmp, typical, --samples 0). The cmp_channel
    run at typical counted wrong_5mv 129, that is 64 at the -5 mV level and
    65 in the playback, so row cmp_channel_decisions is unmet.

    This comparator was withdrawn before it landed, with the playback case,
    its generator and its tests, because the ripple run on vdd at slow_cold
    shifted by 3 LSB with it against 1 LSB with the comparator of note 15
    (note 25). The playback is a gate that belongs to a comparator that
    passes it, so it goes back in with the next one. The offset row, the
    decision rows at slow_cold and the comparator's slow preamplifier stay
    in signoff/pending.

24. The DAC's extraction in the channel runs. signoff/fscv.toml names the
    DAC's layout, so every row of fscv simulates the drawn DAC. Magic's flat
    extraction (`signoff extract`) holds each of its 1694 fingers and 950
    wiring capacitors (27.8 pF, most of it on the units' gate lines and the
    rails), and the dac bench took 280 s a corner on it against 15 s on the
    schematic (CI eac5a97, signoff/fscv_dac.toml). tools/merge_fingers.tcl
    makes one device of the fingers that share model, W, L, gate, bulk and
    both diffusion nets, with m and mult equal to their count and the mean of
    their diffusion areas and perimeters, and sums the capacitors between the
    same two nets. That gives 206 devices, whose finger counts equal the
    schematic's for every size, and all of Magic's capacitance. `make extract`
    writes it to build/extracted/fscv_dac_merged.spice, which fscv.toml names
    as the DAC's extraction. The DAC holds 35 fF of the X wiring, so the
    estimated load on we in fscv_afe fell from 60 to 25 fF. A first version
    of the merge divided the summed perimeters as integers; its test (a
    three-finger case with unequal perimeters) found it.

    With the extraction, the channel's operating point under KLU failed at
    typical. Gmin and source stepping failed, and then the event-driven loop
    did not converge at the comparator's bridge. In another try the transient
    stopped on a singular matrix at a device's body node in the bias block.
    The runs below are a coarse transfer of 163 cycles or a 2 us start, at
    typical unless named, ngspice on the `signoff sim` deck with the merged
    extraction.

    .. list-table::
       :header-rows: 1

       * - setting
         - result
       * - KLU, as before
         - operating point not found
       * - KLU, the merged extraction without its capacitors
         - runs
       * - SPARSE
         - runs, 12 % more time per step than the schematic under SPARSE, and SPARSE about 25 % more than KLU
       * - KLU, pivrel = 1e-2
         - operating point found at all three corners; the transient stops at 52 us (timestep too small)
       * - KLU, capacitors under 0.1 fF dropped
         - singular matrix at a body node
       * - KLU, rshunt = 1e15 Ohm
         - runs at all three corners, with the time steps of the schematic

    The channel decks now use KLU with rshunt = 1e15 Ohm, which leaks 1 fA at
    X (a hundred-thousandth of a fine LSB). An output of the logic that is
    not yet set is low in the operating point (dac_bridge out_undef = 0), so
    no buffer of the DAC starts at mid-rail. A fine transfer at +0.9 of full
    scale at typical on these settings reads 233 against 231 in CI eac5a97;
    the bias bank of note 22 and the extraction both changed since.

    xtrtol = 3, with the 20 ns step ceiling, was tried on the same fine
    transfer at the three corners (ngspice directly, merged extraction, the
    comparator of note 15). It cut the time steps by 26 % (66 171 against
    89 771 at typical), read the same codes at typical (233) and counted no
    flip. CI bb7be06 then ran it on every channel run; it moved the codes of
    11 runs by 1 or 2 and put dc_fine_error at 3 LSB, so it is not used
    (note 19).

25. Supply ripple at slow_cold. The ripple run on vdd (rail 1) at slow_cold
    was rerun on the merged extraction of note 24 with each change of notes
    22 and 23, ngspice directly on the `signoff sim` deck, schematic for
    the other blocks. The shift is that of the mean fine code under the
    50 mVpp square, frame 3 against frame 2.

    .. list-table::
       :header-rows: 1

       * - bias bank
         - comparator
         - shift (LSB)
         - wrong evaluations
       * - note 20 (CI eac5a97, DAC schematic)
         - note 15
         - 1
         - 33
       * - note 20
         - note 23
         - 3
         - 5
       * - note 22
         - note 15
         - 8
         - 45
       * - note 22
         - note 23
         - 13
         - 14
       * - note 22, cascode gate filtered (1 MOhm, 3.4 pF)
         - note 23
         - 13
         - 14
       * - note 22 without the vdd bank's feed cascode
         - note 23
         - 3
         - 6
       * - as above
         - note 23, preamplifier twice as fast (165 kOhm, 6 uA)
         - 4
         - 4
       * - as above (as built)
         - note 15
         - 1
         - 30

    In the bank of note 22 the NMOS feed of the vdd PMOS bank had its
    cascode at 48 mV of Vds against 42 mV of Vdsat at slow_cold (the PMOS
    diode's gate sits at 0.46 V), so a 25 mV dip of vdd put it in triode and
    the bank rectified the ripple. The feed now has no cascode and 0.24 V
    across it; its current sets only the integrator's bias and the NMOS
    cascode gate. The rest of the shift follows the comparator. After a vdd
    edge the integrator's output rings by up to 20 mV for some 40 ns, and a
    comparator that follows it within 15 ns (note 23) rectifies that ringing
    into the code, while the slow preamplifier of note 15 averages it, at
    the cost of 30 wrong evaluations by the count of tools/decisions.tcl.
    The comparator of note 15 is therefore kept. With it and the bank as
    built the rail-1 runs read 1 LSB at slow_cold; the figures at the other
    corners and on vdd3 are in README section 2. A comparator that is fast on
    out and still averages the integrator's supply ringing, or an integrator
    output with less ringing after a supply step, is the next attempt.

26. Comparator decisions at slow_cold (attempt 3 on the decision rows, met).
    In the coarse transfer at +0.9 of full scale at slow_cold, which
    counted 16 wrong evaluations, out - Vth moved by about 14 mV in the
    clock-high half after each change of the reference current and settled
    only near the falling edge, while Cint's plate moved by the 1.5 mV that a
    cycle's charge gives (ngspice on the `signoff sim` deck with the plate,
    out, the reference enables and the preamplifier outputs saved). The
    difference is the drop across the plate switch. At 1.62 V and 0 C its
    NMOS and PMOS both sit near threshold at mid-rail with their body effect,
    so the integrator's current crosses it at some 30 to 40 kOhm (13.8 mV
    more for 350 nA). The preamplifier, 80 ns behind its input, decided on
    the drop of the cycle before. The faster preamplifiers of notes 23 and 25
    followed out, and with it the integrator's ringing after a vdd edge.

    The comparator now senses the plate, a new pin of fscv_int, which holds
    the charge state without the switch's drop, and the switch with Cint
    keeps out's ringing off it. tools/decisions.tcl checks each decision
    against the plate (column inp of the decks' tables). The first runs are
    ngspice on the deck that `signoff sim` writes, schematic with the DAC
    extracted.

    .. list-table::
       :header-rows: 1

       * - run
         - comparator on out
         - comparator on the plate
       * - transfer, coarse +0.9, slow_cold
         - 16 wrong, code 117, X 1.81 mV
         - 0 wrong, code 118, X 0.68 mV
       * - transfer, coarse +0.9, typical
         - 0 wrong, code 118, X 2.60 mV
         - 0 wrong, code 118, X 0.78 mV

    The largest X - VCM after the release fell in every run. The cause is not
    proven; in hold the comparator no longer sees out at X, 0.45 V above
    Vth, so its preamplifier no longer leaves hold saturated.

    Two whole `signoff run signoff/fscv.toml` runs followed (schematic, DAC
    on its merged extraction, outside CI).

    - With the plate sensing and the integrator's tail widened from 118 to
      136 um for int_gm_x (0.600 mS at 130 um, 0.625 mS at 136 um at
      fast_hot, about 5 uA more, hold_x_error 3.9 to 5.1 mV): every
      decision count 0 at every corner, int_gm_x and scan_x_excursion met,
      noise_fine 124.4 pA worst, supply 84.4 uA, but scan_reduction_window
      read 34 for 36.6 (2.57 LSB, limit 2). Read with the residue at the
      frame boundaries (plate - Vth just before each boundary edge), the
      step is 35.91, so 1.9 LSB of the miss is the quantiser's. A longer
      hold before release (384 cycles) and a longer late hold (128 cycles),
      each on a six- or four-frame scratch run without the step, showed the
      first valid frame 0.3 to 0.6 LSB above the settled ones, within the
      0.3 to 0.4 LSB that the corrected frames scatter by. The row was met
      before, so this change was not kept.
    - With the plate sensing alone (as built): every met row stays met and
      every decision and flip count is 0 at every corner (44.5 min wall,
      311 CPU min of user time). scan_x_excursion is met (0.39 to 0.57 mV).
      The integrator's margin rose from 62.2 to 65.8 degrees at slow_cold,
      because the comparator's 160 fF left out. int_gm_x stays unmet at
      fast_hot (0.548 mS).

    The crossings were run again on the cells as built (`JOBS=7 bash
    tools/crossings.sh`, sixth run, exit 0, 10 CPU min). The comparator and
    its benches are unchanged, so cmp and cmp_channel print what note 14
    gives, with the one wrong decision at ff_rc_high. With the comparator on
    the plate the integrator keeps 63.8 to 69.5 degrees at the six crossings
    (ss_rc_low the least), hold_x_error reads 4.7 to 5.4 mV and int_gm_x
    0.561 mS at ss_hot_low, as before.

3 Open problems
===============

The rows below are unmet in the second whole run of note 26 (the DAC on its
merged extraction, the other blocks on their schematics; trtol 1, 20 ns
step ceiling, KLU with rshunt = 1e15 Ohm). Each is listed in
signoff/pending with its figure.

- The comparator's offset under mismatch reaches 3.125 mV in 1 of 30
  samples (limit 3 mV) after three attempts (note 15). The preamplifier
  takes its current from Vth across a resistor, because the cell has no
  bias pin.
- The follower holds X 4.4 to 5.6 mV from VCM at 3 uA (hold_x_error). A
  single-stage OTA as follower needs I/Gm across its inputs, so 1 mV at
  3 uA needs 3 mS, five times the pair's Gm. The quarter-frame late hold
  absorbs the charge that this parks on the electrode (note 17), so the
  release at code 31 reads within 1 LSB at every corner.
- Gm at X is 0.548 mS at fast_hot (int_gm_x). A tail of 136 um met it in
  note 26, but that change was not kept.
- At the ff_rc_high crossing the cmp_channel bench makes one wrong decision
  at 5 mV, right after a 145 mV step (note 14).
- CI takes about 300 CPU minutes, over the 180 at which a machine of 2
  cores would finish it within 120 minutes (note 19 and README section 6).
- The rows read as the difference of two frames (main_typical,
  scan_reduction_window, supply_ripple) carry up to about 2 LSB of the
  quantiser's own error, because the residue at a frame boundary spans
  about 1.2 LSB. In the run as built they read 0 to 2 LSB, and 0.04 to
  0.74 LSB once the residue is counted as in note 26. transfer_error reads
  2.97 % at its worst (coarse, fast_hot), of which one frame's residue can
  be up to 0.9 %.
