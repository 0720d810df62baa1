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

After a hold, the frame that converts first starts 104 cycles (fine) or 40
cycles (coarse) after the boundary at which the window is taken, and hold
stays on for its first 24 cycles. A DAC code taken at the boundary is thus
steered to X for 128 or 64 cycles while the follower still holds it, and the
frame ends with the electrode where a converting frame leaves it (note 34,
rtl/fscv_ctrl.sv). Its count is not a reading and valid stays low.

2 Design changes
================

The list below records each failure met while the first cut was brought up,
with its cause and fix. Attempts that were not kept are listed under their
note. The runs are `signoff sim signoff/fscv.toml BENCH --corner typical` on
the schematic unless stated.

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
   poly resistors at both inputs brought it to 7 mV (cmp bench with both
   source impedances). The preamplifier of note 15 replaced them.

5. First frame after hold. With the 90 mV offset of note 4 the first frame
   took the wrong sign for small inputs and carried a large residue into the
   first valid frame (dc_fine at -10 nA read -101). With the 7 mV offset a
   one-signed first frame takes the right sign above about 1.6 nA.

   - A phase B balanced in both directions moved the comparator's threshold
     in the channel by about 45 mV (dc_fine at +10 nA read 94) but not in the
     cmp bench, so it was removed. The cause is open.

6. Thin-oxide cascode above 1.8 V. The de-integration source's NMOS feed had
   its 1.8 V cascode at 2.1 V of drain, and the ratio was 0.44 % off (bias
   bench). A thick-oxide cascode above it takes the voltage, and the ratio is
   0.03 %. At fast_hot the source is still 2.3 % high, for a cause not found.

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
   counts as errors. The logic's timescale is 1 ns / 1 ns, without delays.

10. Simulation time. XSPICE lowers trtol to 1 for the whole deck. The first
    cut of the channel decks set xtrtol = 7, which cut the CPU time of 20 us
    of channel from 32 s to 21 s. Note 12 shows that this setting was wrong.

11. Kit multipliers. The kit's subcircuits multiply with m and scale their
    mismatch with mult, so every multiplied kit device carries both. No
    subcircuit of the project's own carries m.

12. Simulator settings of the channel runs. With xtrtol = 7 the fine scan at
    typical read its third frame as +6 after -136, because the regenerated
    latch flipped within one time step at the clock's rising edge, where
    fscv_ctrl reads cmp. Every channel deck saves clk, cmp, out, Cint's plate
    and Vth, and tools/decisions.tcl counts wrong evaluations (cmp against
    the comparator's input by more than 5 mV) and flips (changes of cmp
    outside the clock-low half). At trtol 1 with a 50 ns step ceiling each
    of the 19 flips of the fine scan came right after a step of 44 to 49 ns
    that ended on the rising edge's breakpoint. The decks run at trtol 1
    with a 20 ns step ceiling, between two settings that gave no flip, and
    since note 26 every decision and flip count is 0 at every corner.

    - xtrtol = 7, 5, 3 and 2 read an applied -32 as +142, -11, -29 and +130
      (fine scan, ngspice 45 directly).
    - rshunt = 1e12, 100 MOhm on the hysteresis nodes and xmu = 0.3 left 17,
      15 and 43 flips.
    - Forced steps before each rising edge removed every flip with 192 419
      time steps, against 174 812 for a 25 ns ceiling.

13. Loop margins with both loops on transistors. The first stability bench
    closed each loop with an ideal model of the other amplifier.
    benches/stability.spice now holds fscv_int, fscv_ca, the electrode and
    the DAC at code 13, and each measurement runs on its own copy with both
    loops closed at the three setpoints. The counter amplifier is cut at its
    output with Tian's injections. The integrator loop has no branch outside
    fscv_int, so currents are injected at X and at out, and the loop gain is
    the return ratio of the non-reciprocal part of the impedance matrix,
    with z_ab the voltage at a per unit current at b:

    T = (z_xo - z_ox) z_xo / (z_xx z_oo - z_xo^2)

    Tian's injections at the plate switch of a modified copy gave 59.08
    degrees and the formula 59.06 (slow_cold, ngspice directly). The
    integrator lost 18 degrees against the first bench at slow_cold (58.9
    against 76.9), about 11 of them because the counter amplifier no longer
    holds the solution node at AC ground near the integrator's 2 MHz
    crossover. Two more units of xc_comp (about 10 pF at X) lower that
    crossover below the folding and mirror poles. `signoff sim
    signoff/fscv.toml stability --corner CORNER` then gives 66.5, 65.0 and
    67.6 degrees for the integrator and 66.7, 73.8 and 60.6 degrees for the
    counter amplifier at typical, slow_cold and fast_hot, with gm_x 0.629,
    0.691 and 0.548 mS.

    - Without the two units the integrator read 60.8, 58.9 and 62.2 degrees.

14. Corner crossings. tools/crossings.sh runs the block benches (cmp,
    cmp_channel, int_op, bias, dac, ca_triangle and stability) with ngspice
    45 directly at six crossings that the sign-off corners do not cover,
    each deck with the header that `signoff sim` writes and without
    mismatch. The crossings are these:

    ============  ===  ======  ======  ===========  =======
    crossing      FET  vdd     vdd3    temperature  R and C
    ============  ===  ======  ======  ===========  =======
    ss_hot_low    ss   1.62 V  3.3 V   70 C         typical
    ff_cold_low   ff   1.62 V  3.3 V   0 C          typical
    tt_vdd3_low   tt   1.98 V  3.0 V   27 C         typical
    tt_vdd3_high  tt   1.62 V  3.6 V   27 C         typical
    ff_rc_high    ff   1.8 V   3.3 V   27 C         high
    ss_rc_low     ss   1.8 V   3.3 V   27 C         low
    ============  ===  ======  ======  ===========  =======

    In the fifth run (`JOBS=4 bash tools/crossings.sh` on the cells of
    commit a8594d6, schematic with the DAC extracted, exit 0) every block
    works at every crossing and the de-integration ratios stay within
    110 ppm. hold_x_error misses at all six (4.7 to 5.4 mV), and int_gm_x at
    ss_hot_low (0.561 mS), because the pair runs in weak inversion and its Gm
    falls with temperature. cmp_channel_decisions misses at ff_rc_high with
    one wrong decision at 5 mV, the first evaluation 290 ns after the step
    from +150 to -5 mV. With the kit's resistors high the preamplifier's
    loads are larger, and it has not recovered from the overdrive within one
    cycle. In the channel out moves under 60 mV a cycle, so such a step does
    not follow the first frame, but no channel run was made at this
    crossing. The sixth run is given in note 26.

    - The first run, before notes 13, 15 and 20, missed
      integrator_phase_margin at ss_rc_low (56.8 degrees).

15. Comparator in the channel's conditions. benches/cmp_channel.spice drives
    fscv_cmp from the channel's source impedances and clock, through levels
    of +-2 to +-150 mV about Vth for 64 cycles each, each after one of the
    opposite sign. tools/cmp_levels.tcl counts the wrong decisions at 5 mV
    and above (wrong_5mv) and at 2 mV (wrong_2mv). The landed StrongARM of
    note 4 decided all 64 evaluations at +5 mV after -150 mV low, because of
    its 7.0 mV offset with these source impedances, and kicked inp by
    39.2 mV.

    The comparator now has a continuous preamplifier ahead of the latch, a
    10/4 um NMOS pair in weak inversion with 1 MOhm poly loads, 50 fF MOS
    capacitors and a 330 kOhm tail from Vth (0.9 uA and a gain of 9.8 at
    typical, ngspice on the schematic), at whose outputs the latch's kickback
    stops. The side that lost the last decision drops across one more 3.4 kOhm
    resistor, so the hysteresis follows a resistor ratio and the thermal
    voltage. Over the three corners it draws 0.80 to 1.73 uA and decides in 0.6
    to 1.4 ns (cmp bench). The wrong decisions at 2 mV (1 at typical, 2 at
    slow_cold) were, in a run with 650 kOhm loads, the first evaluation after a
    92 mV step, while the preamplifier recovered from saturation.

    Row cmp_offset (+-3 mV, 30 samples, typical) stays unmet after the three
    recorded attempts below, at +3.125 mV worst (CI bb7be06). What still sets
    the offset is not known, because runs with ngspice directly did not draw
    the same mismatch as the sign-off runs of the same seed.

    - 450 kOhm loads with 8/0.5 um latch inputs kicked inp by 5.50 mV through
      the latch's gate charge, which 2/0.5 um inputs and the MOS capacitors
      cured.
    - Attempt 1 (650 kOhm loads, 1/0.15 um cross-coupled NMOS) gave sigma
      2.48 mV with 6 samples outside, 3.35 mV of one sample's 4.45 mV on the
      cross-coupled pair.
    - Attempt 2 (1 MOhm loads, 4/0.5 um cross-coupled NMOS, as built) gave
      sigma 1.15 mV, from -2.2 to +3.1 mV.
    - Attempt 3 (14/6 um pair, 4/1 um cross-coupled NMOS) gave sigma 1.43 mV
      and hysteresis down to -0.10 mV in single samples, and was withdrawn.

16. DAC layout. layout/fscv_dac.tcl draws the DAC in Magic (`make layout`),
    one row of unit stripes an array about a central reference unit, as
    described in kirtle-fscv, section 3 (DAC layout).

    - The first extraction shorted in, c and t of every slice to vdd, because
      Tcl divided the integer width 1 by 2 to 0. Widths are real numbers now.
    - The first DRC run gave 886 LU.3 and 886 LU.2 errors, because the 168 um
      stripes had taps only below them. Taps at every band between the gates
      and over the cascodes cleared them.
    - With the slices at the left end x carried 131 fF and dump 156 fF of
      wiring, and at the right end, with trimmed tracks, 35 fF and 94 fF.

    The source array's window-edge charge, which no row judges, grows from
    2.8 fC on the schematic at typical to 8.4, 13.3 and 6.8 fC on the
    extraction at typical, slow_cold and fast_hot (`signoff run
    signoff/fscv_dac.toml`), and to 7.6 to 12.8 fC in 10 mismatch samples at
    typical. This is inside the 15 fC of one fine LSB, with little margin at
    slow_cold, where no mismatch run was made. The likely cause, 12 fF on
    each level-shifter output, has not been separated from the 39 fF on
    bus_p.

17. Release at a high DAC code. dc_fine with code 31 against a 2.48 uA
    background and 10 nA left read -97 for -64 with a late hold of 32
    cycles, because the follower holds X about 4 mV below VCM and the
    electrode keeps some 10 pC. The late hold was made a quarter frame,
    about four electrode time constants with the DAC already on X, inside
    the frame that is not read (split in note 34 into a wait before that
    frame and 24 cycles of hold inside it, with the same total).
    The run then read -92, -105 and -103 (`signoff sim signoff/fscv.toml
    dc_fine --corner typical --at iin=-10n --at code=31`, comparator of note
    4). The remaining 39 LSB are the DAC's static error at full code (0.25 %
    of 2.48 uA is 40 fine LSB), which the DAC rows allow, so
    release_at_full_code compares the first valid frame with the next. With
    the comparator of note 15, CI eac5a97 read 1 LSB at typical and 0 LSB at
    slow_cold. At fast_hot it stopped at 359 us with "Timestep too small" at
    the electrode's solution node, for a cause not found.

18. Reference noise in the DAC (attempt 2 on noise_fine). The noise bench put
    58 % of the output noise at 1 kHz on the bias bank, mostly in the
    reference diode xm_ref and the DAC source feed xm_n_dsrc.

    - A pseudo-resistor filter on the unit gate lines (a PMOS at Vgs = 0) gave
      109.9, 101.8 and 119.8 pA at typical, slow_cold and fast_hot (noise
      bench, schematic, a .noise estimate), but was withdrawn, because ngspice
      could not find its operating point in 2 of 30 mismatch samples of the dac
      bench. Diodes, an LVT device and lower pivot tolerances did not cure
      that, and gmin = 1e-11 S, which did, would add 14 pA of leakage on X.

19. Cost of the channel runs. The CI run of the first cut took 434 CPU minutes.
    A clock cycle costs about 110 accepted time steps, mostly at the clock
    edges and while the latch regenerates. The channel decks use KLU, and the
    hold before release is 32 cycles where no background is drawn (128 in the
    scan, ripple and high-code runs). The comparator bench's triangle of +-6 mV
    takes 19 CPU minutes for its 33 runs instead of 35, with every offset
    within 25 uV of the former bench's (CI bb7be06). CI a8594d6 took 44.5
    minutes of wall time and 278 CPU minutes, 213 of them in the 34 channel
    transients. At settings that keep their codes the channel transients alone
    take more than the 180 CPU minutes at which a machine of 2 cores finishes
    CI within 120 minutes (kirtle-fscv, section 6, Continuous integration).

    - Device bypass cut a coarse transfer from 162 to 112 s (ngspice
      directly) but held X at 0.96 V instead of 1.40 V during hold, so it is
      not used.
    - A clock without breakpoints and 2 ns edges took 171 and 155 s against
      179 s (ngspice directly), and the clock stays at 1 ns edges.
    - xtrtol = 3 (CI bb7be06) cut the channel transients from 213 to 168 CPU
      minutes, but moved the codes of 11 of the 34 runs and failed
      dc_fine_error (227 for 224), so it is not used.

20. De-integration ratios under mismatch. Two own rows hold the fine
    de-integration sink and source within 1.5 % of 80 nA in 30 mismatch
    samples at typical, which moves a reading at 0.9 of full scale by 1.35 %
    of full scale. The source spread from -8.2 % to +8.0 % with W=1 L=4 vdd3
    PMOS units. Units of two W=8 L=16 in series give -1.09 % to +0.87 %
    (bias bench), and note 22 narrows this further.

    - Units of W=4 L=16 gave -2.19 % to +2.17 %.

21. Ripple on vdd3 was a bench fault. The ripple run on rail 2 overflowed in
    every frame at every corner. Its current was written as
    {rail < 1.5 ? isub + 10n : -isub - 10n}, and ngspice evaluates the
    negated branch without its minus, so rail 2 injected 1.05 uA instead of
    drawing it. The sign is now a factor of the whole current.

22. Degenerated bias bank (attempt 3 on noise_fine). Every NMOS on the iref
    gate line and every PMOS of the vdd3 bank has a res_high_po in its source
    with 0.2 V across it, so its drain current noise falls towards 4kT/R while
    the ratios follow unit counts. The vdd PMOS bank has no headroom for source
    resistors at slow_cold, so the DAC's sink reference (ib_dac_snk) comes from
    a PMOS pair of its own on vdd3, two W=8 L=16 in series with 0.5 V in each
    source.

    noise_fine (`signoff sim signoff/fscv.toml noise --corner CORNER`,
    schematic, sink array, a .noise estimate of a clocked circuit at its
    operating point) fell from 176.9, 145.4 and 158.4 pA to 118.5, 109.7 and
    128.4 pA at typical, slow_cold and fast_hot. In per-device sums at
    typical (ngspice directly, the same estimate) the integrator's own
    98.2 pA, mostly the flicker noise of its recycling mirrors, is now the
    larger part, so the bias block alone cannot reach the 100 pA stretch
    goal. tools/noise_share.tcl now counts the poly resistors, without which
    it gave the bias block 2.9 % instead of 15.1 % of the source array's
    output noise at 1 kHz (`signoff sim` of noise at typical).

    Over 30 samples of the bias bench at typical the fine ratios spread by
    -0.18 % to +0.16 % (sink) and -0.42 % to +0.46 % (source), and without
    mismatch they sit at -60 and +21 ppm. The dump buffer's pull-up bias
    carried 2.0 uA instead of 0.5 uA, and a source resistor now holds it at
    0.64 uA. In the bias bench dump sits -0.8, +56.7 and -65.5 mV from VCM at
    typical, slow_cold and fast_hot.

    - Degenerating the NMOS bank only put the fine source at +1.64 % in one
      sample, over the 1.5 % row.
    - A single L=16 device in the sink reference put its output 0.26 % high
      at typical and 0.5 % at fast_hot.

23. Comparator decisions on a moving input at slow_cold (withdrawn, see note
    25). In CI eac5a97 six channel runs at slow_cold counted 1 to 33 wrong
    evaluations. In the channel out settles only near the falling edge,
    while the preamplifier of note 15 has an output time constant of 70 ns
    at typical and 81 ns at slow_cold (.ac with the clock held high), so the
    latch decides on an earlier input.

    - A faster preamplifier (330 kOhm loads, 100 kOhm tail, 20/2 um pair,
      25 fF MOS capacitors, output time constants of 11.6 to 15.8 ns,
      3.22 uA at typical) passed a playback of the failing runs and met
      cmp_offset at 2.85 mV (30 samples), but was withdrawn with the
      playback, because the ripple run on vdd at slow_cold shifted by 3 LSB
      with it against 1 LSB (note 25).
    - Without MOS capacitors the latch stepped the preamplifier outputs by up
      to 0.5 V, which the cmp bench read as -1.35 to -2.03 mV of offset.
    - A 10/4 um pair at 1.5 uA a side ran in moderate inversion with a gain
      of only 7.4.

24. The DAC's extraction in the channel runs. Every row of fscv simulates
    the drawn DAC. Magic's flat extraction holds 1694 fingers, on which the
    dac bench took 280 s a corner against 15 s on the schematic (CI
    eac5a97). tools/merge_fingers.tcl merges the fingers that share model,
    W, L, gate, bulk and both diffusion nets into one device with m and mult
    equal to their count, and sums the capacitors between the same two nets.
    That gives the devices of the schematic (206 then, 182 since note 30)
    and all of Magic's
    capacitance in build/extracted/fscv_dac_merged.spice (`make extract`).
    With it the channel's operating point under KLU was not found at
    typical. The channel decks use KLU with rshunt = 1e15 Ohm, which runs at
    all three corners with the time steps of the schematic and leaks 1 fA
    at X. The settings below were run with ngspice on the `signoff sim` deck.

    - SPARSE runs, but takes about 25 % more time than KLU.
    - KLU with pivrel = 1e-2 stopped at 52 us (timestep too small).
    - Dropping the capacitors under 0.1 fF gave a singular matrix.
    - xtrtol = 3 cut the time steps of a fine transfer by 26 %, but moved
      codes in CI bb7be06 (note 19).

25. Supply ripple at slow_cold. Under the 50 mVpp square on vdd at slow_cold
    the mean fine code shifted by 1 LSB in CI eac5a97 and by 8 LSB with the
    bank of note 22 (merged extraction, ngspice directly). The vdd bank's
    NMOS feed had its cascode at 48 mV of Vds against 42 mV of Vdsat, so a
    25 mV dip put it in triode and the bank rectified the ripple. The feed
    has no cascode now. After a vdd edge the integrator's output also rings
    by up to 20 mV for some 40 ns. A comparator that follows it within 15 ns
    (note 23) rectifies that ringing into the code, while the slow
    preamplifier of note 15 averages it at the cost of 30 wrong evaluations,
    so the comparator of note 15 is kept. With it and the bank as built the
    rail-1 run read 1 LSB at slow_cold.

    - Filtering the cascode gate (1 MOhm, 3.4 pF) left 13 LSB with the
      comparator of note 23.
    - Without the feed cascode a preamplifier twice as fast (165 kOhm, 6 uA)
      read 4 LSB.

26. Comparator decisions at slow_cold (attempt 3 on the decision rows, met).
    In the coarse transfer at +0.9 of full scale at slow_cold, with 16 wrong
    evaluations, out - Vth moved by about 14 mV in the clock-high half after
    each change of the reference current, while Cint's plate moved by the
    1.5 mV of one cycle's charge. The difference is the drop across the
    plate switch, whose devices sit near threshold at 1.62 V and 0 C (30 to
    40 kOhm). The preamplifier, 80 ns behind its input, decided on the drop
    of the cycle before (ngspice on the `signoff sim` deck, DAC extracted).

    The comparator now senses the plate, a new pin of fscv_int, and
    tools/decisions.tcl checks each decision against the plate. In that run the
    count fell to 0, and the largest X - VCM after the release fell from 1.81
    to 0.68 mV. A whole `signoff run signoff/fscv.toml` (DAC on its merged
    extraction, outside CI) kept every met row met, with every decision and
    flip count 0 at every corner (311 CPU min). X moves 0.39 to 0.57 mV after
    the release in the scans (scan_x_excursion). The integrator's margin rose
    from 62.2 to 65.8 degrees at slow_cold, because the comparator's 160 fF
    left out. int_gm_x stays unmet at fast_hot (0.548 mS). The sixth crossings
    run (`JOBS=7 bash tools/crossings.sh`, exit 0) gives the integrator 63.8 to
    69.5 degrees, hold_x_error 4.7 to 5.4 mV and int_gm_x 0.561 mS at
    ss_hot_low.

    - Attempt 1 on int_gm_x widened the tail from 118 to 136 um (0.625 mS at
      fast_hot, about 5 uA more, hold_x_error 3.9 to 5.1 mV) and met
      int_gm_x, but scan_reduction_window read 34 for 36.6 (2.57 LSB, limit
      2), so it was not kept. With the residue counted the step is 35.91.

27. Quantisation of the frame figures. A frame's code carries the change of
    the charge state at X across the frame, code_k = Q_k/q - (s_k - s_k-1),
    so a single frame is off by up to about 1 LSB and a difference of two
    frames (main_typical, scan_reduction_window, supply_ripple) by
    s_3 - 2 s_2 + s_1, up to about 2 LSB. Cint's plate alone (note 26) is not
    the whole state. X also holds charge on the double layer (2.5 nF, so
    12.5 uV of X is one fine LSB) and on its own 60 pF. In the coarse
    transfer at +0.9 of full scale at fast_hot the reference was still on
    near the end of frame 2, X stood 0.64 mV low, and the double layer gave
    up 3.35 LSB during the frame, which read 119 for 115.2. The plate alone
    corrects that to 118.6 and the whole state to 115.2 (ngspice on the
    deck of CI 6a329c8 with X and the double layer saved).

    tools/frames.tcl now prints each frame's state at its end (res_f1 to
    res_f3, in LSB against the end of frame 1) and its corrected code
    corr_fk = code_k - (s_k - s_k-1). The state is Cint (plate - Vth) -
    (Cint + Cx) X - Cdl xdl over one LSB of charge, read 1 ns before each
    boundary edge, where the ripple runs are 0.5 us past their last rail
    edge. xdl is the double layer less the triangle, so that the scan's
    background stays in the input. The decks write the plate, Vth, X, xdl
    and Cint and Cx at the corner's MIM capacitance (four and eight units).
    tests/test_frames.tcl gives known states of both signs, a swapped sign
    that must miss the known answer (tests/cases/frames_state_sign.patch on a
    copy of the decoder) and a missing, garbled or zero input that must
    fail. Two own rows hold the corrected step of the scans and the
    corrected shift of the ripple runs within 1 LSB.

    On steady inputs the corrected code is steadier than the digital one at
    every corner (run R, `signoff run signoff/fscv.toml` on the working
    tree of commit 4ded7b7, outside CI). The table gives the distance
    from the input over the four transfer runs of each corner (and the four
    dc_fine runs at typical), and the difference of the two valid frames at
    code 31, in LSB:

    =============  ==============  =============  ========  ========
    runs           code            corrected      code 31   code 31,
                                                            corrected
    =============  ==============  =============  ========  ========
    typical        1.6 to 2.8      0.005 to 0.19  1         0.007
    dc_fine, typ.  0 to 1          0.010 to 0.18
    slow_cold      0.8 to 3.8      0.027 to 0.21  1         0.003
    fast_hot       2.6 to 3.8      0.013 to 0.19  0         0.009
    =============  ==============  =============  ========  ========

    - X and the double layer taken against the end of phase A of the same
      frame, where they are settled, read the fine scan step at typical as
      -30.99 for -32. In phase B the reference balances the input and X
      comes back by the input over Gm, and that reading charged the step's
      share of it to the frame. Boundary values read -31.73.

28. Convergence of the corrected figures. The three runs below were made by
    `signoff sim signoff/fscv.toml scan --corner typical --at coarse=0`,
    `... dc_fine --corner typical --at iin=35n` and `... ripple --corner
    fast_hot --at rail=1`, and run again outside CI as `ngspice -b run.sp`
    in a copy of each run folder, with `.tran 50n {tend} 0 10n` and reltol =
    2e-4 (tight) or with the settings named below, then read by
    `tclsh tools/frames.tcl MODE frames.txt`. Corrected codes, schematic
    with the DAC extracted:

    =============================  =========  =========  ========  =======
    run                            setting    frame 2    frame 3   figure
    =============================  =========  =========  ========  =======
    scan, fine, typical            tight      -129.724   -161.459  0.265
    (step -32, da_err_corr_lsb)    default    -129.721   -161.454  0.267
                                   2e-3       -129.722   -161.448  0.274
                                   2e-3, 32   -129.692   -161.575  0.117
    dc_fine, +35 nA, typical       tight      224.113              0.113
    (abs_err_corr_lsb)             default    224.113              0.113
                                   2e-3       224.113              0.113
    ripple, vdd, fast_hot          tight      43.423     43.721    0.298
    (shift_corr_lsb)               default    43.423     43.715    0.292
                                   2e-3       43.422     43.706    0.284
                                   2e-3, 32   43.429     43.700    0.272
    =============================  =========  =========  ========  =======

    "default" is reltol 1e-3 with the 20 ns ceiling, "2e-3" is reltol
    2e-3, and "32" a hold of 32 cycles before the release instead of 128.
    Every run counts 0 wrong evaluations and 0 flips. The tight runs cost
    1.6 to 1.8 times the CPU time of the default ones. The fine scan's
    digital codes moved with the shorter hold (-131 and -162 for -130 and
    -162), which is the quantiser's.

29. Cost of CI. CI 6a329c8 took 297 CPU minutes. Its 34 channel transients
    took 239 of them, the comparator bench's 33 runs 21 and the DAC bench 32
    (8 in fscv on the merged extraction, 24 in fscv_dac on the flat one,
    whose window-edge transient ran at the 0.1 ns ceiling that tstep
    implies). A channel run spends 69 % of its time loading the devices and
    takes 3.8 iterations a time step (coarse transfer at typical, rusage).
    The channel decks now use reltol = 2e-3 (note 28), the scan and ripple
    runs hold 32 cycles before the release, the DAC bench's transient has a
    0.5 ns ceiling (a third of its time, the currents unchanged, the
    window-edge charge within 0.4 fC), and the comparator bench sweeps
    +-4.5 mV instead of +-6 mV at the same 50 uV a cycle, at reltol = 3e-5
    instead of 1e-5 (the same offsets within 25 uV and hysteresis within one
    50 uV step). Run R (note 27) took 261 CPU minutes for fscv
    (38 minutes of wall time) and `signoff run signoff/fscv_dac.toml` 12 CPU
    minutes (SIGNOFF PASS). CPU times of different hours are not comparable
    here: the noise and stability benches, which did not change, took 36 to
    44 % more in run R than in CI 6a329c8, and its typical dc_fine and
    transfer runs, which started first, took up to 22 % more than in CI
    6a329c8, while its ripple runs took 17 % less. Measured
    side by side on the coarse transfer at typical (ngspice on the deck of
    CI 6a329c8, eight runs at a time):

    - reltol = 2e-3: 12 % less CPU, the same codes.
    - One inverter a control bit in the DAC instead of two (24 devices
      fewer): 2.5 % less; drawn in note 30.
    - method = gear: 45 % more.
    - reltol = 5e-3: 20 % less, but the codes moved (93 and 115 for 91 and
      118).
    - bypass = 1: the channel read -127 with ovr.

30. A leaner DAC, and vdd3 ripple. Every channel run carries the DAC,
    whose devices only hold their state through a conversion. Each control
    line now has one inverter, the line itself being the true phase, instead
    of a two-inverter buffer: 182 devices for 206 and 835 extracted
    capacitors for 950 (`make extract`, `signoff run signoff/fscv_dac.toml`:
    DRC and LVS clean, dac_dnl_source_layout 0.0005 LSB, the planted layout
    fault caught, SIGNOFF PASS). Shorter unit stacks were drawn and then not
    kept, because they moved the fine code under the 50 mVpp square on vdd3.
    `signoff sim signoff/fscv.toml ripple --corner fast_hot --at rail=2`,
    the runs side by side on one machine:

    ===================================  ============  ===========  ========
    units of the source and sink arrays  shift, LSB    corrected    CPU s
    ===================================  ============  ===========  ========
    eight W=1.6 L=20 (kept)              1             0.59         454
    four W=1.6 L=20 (128 um2)            3             0.75         386
    four W=1.6 with 4.6 pF ib_src-vdd3   3             0.75         386
    four W=0.8 L=20 (64 um2)             2             0.84         390
    ===================================  ============  ===========  ========

    The four-high array of W=1.6 had passed DRC, LVS and every DAC row
    (0.118 mm2, 134 devices, DNL 0.072 LSB source and 0.042 sink under 30
    mismatch samples, noise 132.3 pA at fast_hot, the coarse transfer at
    typical with the same codes 91 and 118 and corrected frame 115.14 in 178
    s against 200 s), and CI b55b09d with it took 205 CPU minutes, but
    supply_ripple read 3 LSB at fast_hot on vdd3, a met row missed. The
    shift grows as the unit's gate area falls, and a bypass capacitor from
    the mirror gate line to vdd3 did not move it, so the path is not the
    gate line's tracking of vdd3. Before drawing, the noise deck with
    schematic DAC variants (.noise estimate, input-referred, worst of source
    and sink, typical / fast_hot / slow_cold) gave eight-high 118.4 / 128.2
    / 109.7 pA, four-high W=1.6 125.7 / 132.3 / 114.3, four-high W=0.8
    125.5 / 131.2 / 113.1 and two-high W=0.42 146.3 / 139.9 / no result,
    against 150.

    - bypass = 1 on the coarse transfer deck at typical: 24 % less CPU, but
      codes 86 and 120 for 91 and 118, and the corrected frame 1.19 LSB
      away: not kept.
    - chgtol = 1e-13 and 5e-14: wrong evaluations: not kept.
    - vntol, abstol and itl4: no gain.
    - Two-high units: the noise row's margin falls to 4 pA at typical: not
      kept.
    - Lumping the extraction's capacitors between two static nets: 160 of
      835 join such nets, worth about 2 % of a run at the 8 % that all of
      them cost (an estimate, not run): not made.
    - A valid first frame after a release was not tried: that frame holds
      X for its first cycles by design (section 1), so it needs a change in
      the hold logic and the release rows.

    CI 5b7b381, with eight-high units and the inverters, took 206 CPU
    minutes and 31 minutes of wall time, and read the vdd3 ripple at
    fast_hot as 1 LSB (0.59 corrected). CI b55b09d, with four-high units,
    took 205 CPU minutes while other runs shared the machine. The machine
    of this note ran the coarse transfer deck with the old buffers in 200 s
    alone, where the machine of note 29 ran it in 121 s, so CPU minutes of
    the two are not comparable.

31. Model against transistors. The model bench compares the model's codes
    with one three-frame transistor conversion at each corner (fine range,
    20 nA of residual, code_ox 21 and code_red 10 both on). The first cut
    read 2 LSB at typical, on the row's limit, and the question was whether
    the model misses a physical effect. The model now prints its charge
    state at each boundary as tools/frames.tcl reads it on the transistors
    (Cint's plate less the change of the charge at X and on the double
    layer), and the bench prints both corrected codes. In
    `signoff sim signoff/fscv.toml model --corner C` at commit af4b12a the
    digital codes differ by 2, 0 and 1 LSB at typical, slow_cold and
    fast_hot, and the corrected codes by 0.09, 0.17 and 0.03 LSB (model
    against schematic, DAC extracted). So the model carries the channel's
    charge, and the digital difference is the quantisation of note 27. The
    row keeps the digital codes, which is what the specification compares.
    Each corner costs about 35 CPU s of block runs, 3 s of model and 370 to
    440 CPU s of transistor conversion.

32. A range change in the middle of a frame. The logic bench found, in a
    draft case, that fscv_bias switches the de-integration reference as
    soon as the coarse pin moves, while fscv_ctrl takes the new range at
    the next frame boundary. A change made before a frame's last cycle
    therefore de-integrates the rest of the frame with the other reference
    and counts it in the old range, and the frame is still read as valid
    (fine -30 nA read -93 in the model). The host must change coarse in the
    last cycle of a frame, and the logic bench does so. The fix is a range
    output registered in fscv_ctrl that drives the bias block, which changes
    the channel's netlist and is not built (signoff/pending,
    range_change_mid_frame).

33. SNR of the coarse range on the model (stretch row, unmet). The snr bench
    converts a 150 nA sine of 898.4 Hz (23 periods in 256 frames of
    100 us, about the content of a redox peak at 400 V/s) in the coarse
    range, with the ox window on at code 0 because fscv_ctrl converts only
    inside a window. It read 23.9, 24.5 and 24.6 dB at typical, slow_cold
    and fast_hot (CI 5d37082, model on block parameters), against the 45 dB of the stretch row. The input is
    integrated over the whole frame, but phase B de-integrates only with the
    sign taken at its first cycle. In a frame where the input changes sign
    during phase B, the plate then drifts the way that the reference cannot
    follow, and up to about 15 LSB is carried into the next frame. No charge
    is lost, so the error is shaped like a first difference and grows with
    frequency. Model runs on the ideal parameters of tests/cases, outside
    CI, over 128 frames read 40.0, 38.2, 33.1, 29.1, 24.9 and 23.5 dB at
    156, 234, 391, 547, 859 and 1016 Hz. A reference of either sign in
    phase B (a third state of the gating) would take this out and is not
    built.

34. First frame after a hold near full scale. With the transfer cases at
    +-0.95 of full scale, the coarse transfer at +0.95 at fast_hot read
    frames 96 and 127 for 121.6 (4.2 % of full scale against 3 %, corrected
    120.7), on the decks of commit 0088506 (`signoff sim
    signoff/fscv.toml transfer --corner fast_hot --at coarse=1 --at
    frac=0.95`, DAC extracted), where +0.9 had read 119 (2.97 %, CI
    5b7b381). The integrator carries its current
    with I/Gm across its inputs, so X sits about I/Gm above VCM in hold and
    in phase A and below VCM while the reference runs in phase B, and the
    double layer follows through 2.5 nF and Rs + 1/Gm (about 17 us). A
    converting frame ends with the double layer below VCM and takes that
    charge up again in its phase A. The first frame after a hold released
    hold a quarter frame in, so it integrated 64 coarse cycles less, ended
    phase B in a long balance and left the double layer near VCM. The first
    valid frame then did not take that charge up and read high, most at
    fast_hot, where Gm is lowest (int_gm_x).

    A frame after a hold now starts 104 (fine) or 40 (coarse) cycles after
    the boundary at which the window is taken, under the follower with the
    DAC on X, and releases hold 24 cycles in (SETTLE_FINE, SETTLE_COARSE
    and LATE of fscv_ctrl). The DAC keeps its 128 or 64 cycles under the
    follower (note 17), and the 24 cycles of input that the frame misses
    match the charge that the double layer takes up in a phase A, about
    1.5 Cdl/Gm of input time, so the frame ends as a converting frame does.
    On the real-number model (Icarus, outside CI) with Gm at 0.548, 0.632
    and 0.691 mS and Cint at 17.6, 20 and 22.4 pF for the three corners, the
    other parameters those of tests/cases/logic_typical_params.txt, the
    double layer's share of the first valid frame over +-0.25 to +-0.98 of
    full scale in both ranges was 1.6 LSB at most, against 5.1 (coarse) and
    6.0 LSB (fine) with the quarter-frame hold. With fast_hot's Gm, Rs from
    2.5 to 10 kOhm and Cdl of 1.25 or 2.5 nF, it stayed within 1.5 LSB up to
    +-0.95 of full scale (5.6 with the quarter frame). With 5 nF, twice the
    specification's electrode, and Rs of 5 kOhm or less, the first frame
    overflows above 0.9 of full scale and the share reaches 4.9 LSB (11.3
    with the quarter frame). Each channel run is 40 or 104 cycles longer.

    Because the first frame after a hold now converts like any other, it
    can overflow close to full scale as well, and a hold after that
    overflow would repeat without end (second review, case 1). An overflow
    in the first frame after a hold or a range change therefore no longer
    holds the channel. The logic bench holds the case.

    CI 48e55d0 (schematic, DAC extracted) read the first valid frame as in
    the table below, both signs at each point, against 121.6 and 115.2
    (coarse) and 243.2 and 230.4 (fine).

    =========  ======  ================  ================  ===========
    corner     range   +-0.95, frame 2   +-0.9, frame 2    worst, % FS
    =========  ======  ================  ================  ===========
    typical    coarse  122, -123         115, -116         1.09
    slow_cold  coarse  123, -123         116, -115         1.09
    fast_hot   coarse  122, -123         117, -116         1.41
    typical    fine    245, -245         231, -230         0.70
    slow_cold  fine    245, -245         231, -232         0.70
    fast_hot   fine    245, -244         232, -230         0.70
    =========  ======  ================  ================  ===========

    The corrected codes are within 0.21 LSB of the input in every case. At
    +-0.98 of coarse full scale the first frame read 121 and -122 and the
    first valid one 127 (with ovr) and -127. The release at code 31 read 0,
    2 and 2 LSB at typical, slow_cold and fast_hot (0.13, 0.008 and 0.012
    corrected), against 0 to 1 before, a change of the quantiser's share of
    a two-frame difference (note 27). CI took 280 CPU minutes.

    - Hold released 24 cycles into the frame that starts at the boundary,
      without the wait: the same share on steady inputs, but at code 31 the
      charge that the DAC moves onto the electrode reached the integrator,
      and fine -35 nA read -255 in two frames (model): not kept.
    - 20 cycles of hold in the frame: the first fine frame overflowed at
      0.98 of full scale. 28 and 32 cycles: up to 2.3 and 2.7 LSB (model):
      not kept.

3 Open problems
===============

The rows below are unmet in CI 48e55d0. Each is listed in signoff/pending
with its figure.

- The comparator's offset under mismatch reaches 3.125 mV in 1 of 30
  samples (limit 3 mV) after three attempts (note 15).
- The follower holds X 4.4 to 5.6 mV from VCM at 3 uA (hold_x_error). A
  single-stage OTA as follower needs I/Gm across its inputs, so 1 mV at
  3 uA needs 3 mS, five times the pair's Gm. The 128 or 64 cycles of hold
  with the DAC on X before the integrator takes X absorb the charge that
  this parks on the electrode (notes 17 and 34).
- Gm at X is 0.548 mS at fast_hot (int_gm_x). A tail of 136 um met it in
  note 26, but that change was not kept.
- At the ff_rc_high crossing the cmp_channel bench makes one wrong decision
  at 5 mV, right after a 145 mV step (note 14).

release_at_full_code is met at 2 LSB, its limit, at slow_cold and
fast_hot, while its corrected figure is 0.012 LSB or less there. The row
is a difference of two frames, which the quantiser alone moves by up to
about 2 LSB (note 27), so a change that moves the residues at the frame
boundaries can flip it.

CI takes 280 CPU minutes, over the 240 at which a machine of 2 cores would
finish within 120 minutes. The discarded first frame, with the wait before
it, is the largest cost left (a third to a half of each channel run).
