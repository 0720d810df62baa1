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

10. Simulation time. XSPICE lowers trtol to 1 for the whole deck. The channel
    decks set xtrtol = 7, which cut the CPU time of 20 us of channel from 32 s
    to 21 s with a 50 ns time-step ceiling (to 20 s). A whole fine frame costs
    about 3 CPU minutes at typical: dc_fine at +10 nA took 408 s of ngspice
    time for the 50 us of hold before release and two frames in the CI run of this
    submission, with eight runs sharing the machine. The accuracy of
    xtrtol = 7 against the default was not compared.

11. Kit multipliers. The kit's subcircuits multiply with m and scale their
    mismatch with mult, so every multiplied kit device carries both. No
    subcircuit of the project's own carries m.

3 Open problems
===============

The CI run of this submission left the rows below unmet. Each is listed in
signoff/pending with its figure.

- The fine-range scan at typical reads its third frame as +6 after -136,
  although the fine scan at both other corners and every coarse scan read the
  dopamine step within 4 LSB. The dc_fine row, which uses the same range and
  no DAC code, is met.
- The source array at a high code in the fine range misreads: code_ox 31
  against 2.48 uA reads -100 for -64, and the ripple run at code_ox 13
  overflows even before the square starts. The coarse scans at code 12 read
  correctly.
- Positive coarse inputs near full scale read up to 5.6 % low.
- The noise row is 18 % over, from the bias bank's flicker noise in the DAC
  references and from the integrator's recycling mirrors.
- X moves by about 0.7 mV at each clock edge, which probably comes from the
  comparator's kickback through Cint and would explain most of the 2.4 mV
  excursion of X in the scans. This has not been shown by a separate run.
