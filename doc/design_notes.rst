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

In the frame that follows a hold, hold stays on for the first 32 cycles, so
that a DAC code taken at the frame boundary is steered to X while the follower
still holds it, and the release transient settles within a frame that is not
read (rtl/fscv_ctrl.sv). Its count is not a reading and valid stays low.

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

3 Open problems
===============

The rows below are unmet at the typical corner in the `signoff sim` runs of
this submission (schematic, trtol = 1, 20 ns step ceiling). Each is listed in
signoff/pending with its figure.

- The comparator's offset in the channel is about +6 mV, so out - Vth
  settles around that level and evaluations between +5 and +7 mV take a low
  decision. They are counted as wrong against the 5 mV band in every
  channel run (4 to 96 a run). The offset is static and costs no accuracy by
  itself, but it comes from the kickback charging the Vth filter, which also
  gives the threshold a memory of the last decisions.
- The source array at a high code in the fine range misreads: code_ox 31
  against 2.48 uA reads -97 for -64 (dc_fine at -10 nA), and the ripple run
  on vdd3, at code_ox 13, overflows. The follower needs I/Gm across its
  inputs, so in hold X sits 4.4 to 5.6 mV from VCM at 3 uA (row
  hold_x_error), and the 32 cycles of late hold do not absorb the charge
  that this parks on the electrode.
- The noise row is 18 % over, from the bias bank's flicker noise in the DAC
  references and from the integrator's recycling mirrors.
- X moves by about 0.7 mV at each clock edge, which probably comes from the
  comparator's kickback through Cint and would explain most of the 2.4 mV
  excursion of X in the scans. This has not been shown by a separate run.

Three figures that were listed as unmet with an unknown cause were met once the
channel decks ran at trtol = 1: the fine scan at typical (main_typical, 1 LSB),
the coarse transfer at 0.9 and 0.98 of full scale (1.4 % and 1.2 %, from 5.6 %
and 5.0 %), and the ripple run on vdd at typical (2 LSB, from 28 LSB).
