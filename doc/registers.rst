Logic registers and loop arithmetic
===================================

The logic is reached through an APB3 slave clocked by ``ref_clk``. Every
register is 32 bits wide, transfers take no wait state, and a write that breaks
a register's range rule is refused with ``pslverr`` and sets the refused flag in
``STATUS``. A refused write leaves every field as it was, so the loop is not
disturbed.

Register map
------------

=======  ===============  ======  ===========================================================  ==============================================
Address  Name             Access  Fields                                                       Legal writes
=======  ===============  ======  ===========================================================  ==============================================
0x00     CONTROL          RW      [0] enable, [1] preset start, [2] spread on, [4] clear        reserved bits zero
                                  flags (write 1), [15:8] bias wait in 16 cycles (32),
                                  [19:16] LMS step shift (0)
0x04     FREQUENCY        RW      [29:0] N with 24 fraction bits (30.5)                         29.6 <= N <= 30.96
0x08     TRAINING         RW      [23:0] LMS training offset from the acquisition word,         within 1/4 either way, not a multiple of 1/8
                                  signed (-0.1633)
0x0C     SPREAD           RW      [15:0] step per cycle in 2^-24 (1638), [27:16] cycles per     half period nonzero, depth at most N/4
                                  ramp (1562)
0x10     ACQUIRE_GAINS    RW      [15:0] KP (7864), [31:16] KI (236)                            both nonzero
0x14     TRACK_GAINS      RW      [15:0] KP (4000), [31:16] KI (20)                             both nonzero
0x18     DTC_GAINS        RW      [15:0] fine gain preset (17904), [24:16] fine offset (32)     gain nonzero
0x1C     BRANCH_GAINS     RW      [15:0] positive branch (17904), [31:16] negative (17904)      both nonzero
0x20     PRESET           RW      [4:0] band (16), [11:8] trim (8), [24:16] DCO fine (256),     reserved bits zero
                                  [31] loop sign (1)
0x24     LOCK             RW      [9:0] lock count (64), [23:16] band search margin (10)        16 <= count <= 1023
0x28     TRIM_RULE        RW      [2:0] early bit (1), [6:4] late bit (4)                        early < late <= 5
0x2C     GAIN_PRESETS     RW      [15:0] DCO gain (6324), [31:16] TDC gain (793)                 both nonzero
0x30     MONITOR_LIMITS   RW      [7:0] mean limit (32), [23:8] mean-square limit (4096)         reserved bits zero
0x40     STATUS           RO      [3:0] state, [7:4] failure, [8] lock, [9] lol,
                                  [10] refused, [11] fine word at an end, [12] mean flag,
                                  [13] square flag,
                                  [14] LMS failed, [15] reference stopped, [16] DCO stopped
0x44     MONITOR          RO      [15:0] mean, [31:16] mean square
0x48     MEASURED         RO      [15:0] DCO gain, [31:16] TDC gain
0x4C     SEARCH           RO      [4:0] band, [19:8] count below target, [31:20] count above
0x50     FINE_LMS         RO      [15:0] fine-DTC gain
0x54     BRANCH_LMS       RO      [15:0] negative branch gain, [31:16] positive branch gain
=======  ===============  ======  ===========================================================  ==============================================

Reset values are given in parentheses. The DTC gains are fine-DTC codes per
DCO period times 16. The DCO gain is fine codes per unit of N times 16, and the
TDC gain is TDC LSB per fine-DTC code times 4096. In a normal start the KP and
KI fields are loop gains per reference cycle times 65536 (6554 is 0.1), and
the logic scales them by the measured gains. With preset start they are used
as they stand, in DCO fine codes per TDC LSB times 4096.

The acquisition word is N rounded to the nearest quarter, and the training word
is the acquisition word plus the training offset, so the LMS trains within
0.2883 of N (29 MHz) whatever N is, and at 30.3367 for N = 30.5. The band search
margin is in counts of 4 MHz.

The reset values suit the typical blocks. The DTC gains are for a 0.293 ps
fine-DTC LSB and the DCO gain for 253 kHz a fine code. The TDC gain preset is
8 times 0.293 ps over 12.1 ps, so that the product of the TDC and fine-gain
presets sits in the middle of the TDC's spread. The tracking gear gives a loop
gain of 0.061 a cycle (about 1.5 MHz with four cycles of latency) and an
integral gain of about a twelfth of its square (0.6 dB peaking). The
acquisition gear's 0.12 stays stable from half to twice its nominal loop gain.

Start-up
--------

Writing CONTROL with enable set starts the sequencer. It turns the bias on,
waits the bias time, and waits for clk_fb and for the loop domain to hold the
latest settings. It then searches the band, trims the ramp, closes the loop in
the acquisition gear, measures the DCO gain, runs the LMS on the training word,
measures the TDC gain on the training word with the LMS held, measures the DCO
gain again, and returns to the commanded word in the acquisition gear. The
tracking gear takes over in LOCKED. The TDC gain is measured after the
LMS because an untrained fine gain can push the residual outside the TDC's
range, which shrinks the correlation.

The first DCO-gain measurement runs before the branch gains are trained. With
branches 0.8 and 1.2 of the ideal, the comparisons with a coarse step saturate
the TDC with one sign, the loop settles on a skewed phase, and the measurement
came out 11% low or 13% high in the loop model. That error moves the
normalised bandwidth and the spread feed-forward, so the second measurement on
the training word, with the branches trained, replaces it. The integral keeps
the first measurement's share of the training step, so the return to the
commanded word can leave a step of 2 MHz at N = 30.5. The tracking gear's
integral took over 4096 cycles to slew 2 MHz, so TRACK begins with 1024 cycles
of pull-in in the acquisition gear, as ACQUIRE does, and lock is counted after
them. The same error is left on the step to the training word, so TRAIN also
begins with 1024 cycles of pull-in, and the LMS runs only after them. Without
it the phase swung by up to 1.1 ns at the start of TRAIN in the loop model,
and in the logic bench the divider edges then straddled the reference edges
long enough to trip the DCO watchdog of the first logic.

With preset start set, the band, trim and gains come from the registers, and
the sequencer goes from the clk_fb check straight to acquisition and stays in
that gear. You should use preset start for bring-up.

A normal start locks over the whole legal range of N. In the model bench
(``signoff sim``, blocks fitted on the schematic) every start at N = 29.6, 29.8,
29.99, 30.6, 30.8 and 30.96, spread off, three noise seeds each, locks at tt,
ss_hot and ff_cold, the latest at 187.1, 181.4 and 200.8 us. In the logic bench
the RTL locks at 29.6 and 30.96 around the typical blocks (164.4 and 173.2 us).

Spread, when enabled in CONTROL, runs only in LOCKED. The lock flag is shown only in LOCKED, so it rises at the end of start-up, and
loss of lock is armed from then on. The dither, the frequency probe and the
training word all disturb the phase during start-up on purpose.

============  ======  =============================================  ==========
State         Code    Time-out (reference cycles)                    Failure
============  ======  =============================================  ==========
IDLE          0
BIAS          1       bias wait
DCO_START     2       512                                            1
BAND          3       8192, and 16 for clk_fb to follow a window     2, 3, 4
TRIM          4       64 a code, 16 codes                            5
ACQUIRE       5       4096, lock counted after 1024 cycles of pull   6
MEASURE_DCO   7       2048, or a zero gain                           8
TRAIN         8       16384, 1024 of pull, settled after 6144        9, 10
MEASURE_TDC   6       2048, or a zero gain                           7
MEASURE_DCO   7       2048, or a zero gain, on the training word     8
TRACK         9       4096, lock counted after 1024 cycles of pull   11
LOCKED        10
FAILED        15
============  ======  =============================================  ==========

Failure 2 means clk_fb did not follow the count window, 3 means the target lies
below band 0 by more than the margin, 4 above band 31, 9 means an LMS gain left
its range (see the loop arithmetic), and 12 means clk_fb stopped after the
start. The states are listed in the order they run, so MEASURE_TDC (6) follows
TRAIN (8) and MEASURE_DCO (7) runs twice.

The band search counts clk_fb at modulus 32 over 800 reference cycles, so the
count is 25 N. The target is 25 times the word less half the spread depth. A
binary search finds the highest band whose count is not above the target, the
search keeps the counts of that band and the next, and the nearer band is
kept. Band 0 is counted separately when every trial lies above the target.
A target beyond band 0 or band 31 is accepted within the margin. Its reset
value of 10 counts (40 MHz) covers the top of the range at ss_hot, where band
31 runs at 3065 MHz at mid-code in the model bench's fit, 31 MHz under
N = 30.96, and the fine word reaches about 65 MHz above that.

The band search keeps the band's count, and ACQUIRE starts the fine word at
``DCO fine preset + floor(count error * DCO gain preset * 2621 / 2^24)``,
clipped to 0 and 511, where the count error is 25 times the commanded word
(4 fraction bits) less 16 times the kept band's count. One count is 0.04 of
N, so this cancels the band's offset through the preset DCO gain, and 2621 /
2^24 stands for 1/6400. A normal start uses this word as the filter's preset
from ACQUIRE on, and a preset start uses the register.

The count still leaves up to about 4 MHz of frequency error, which moves
the phase by up to 13 ps a reference cycle at the loop input, more than the
TDC's range. For the first 1024 reference cycles of ACQUIRE the loop
therefore pulls in. A saturated TDC word (plus or minus 8) then counts 16
times in the proportional path, so the loop works as a bang-bang loop whose
frequency step exceeds the search error, and the integral finds the
frequency. After that the loop runs linearly and lock is counted.

A normal start acquires, and first measures the DCO gain, on the acquisition
word, N rounded to the nearest quarter, with the modulator started from zero
when the loop starts. On the commanded word itself, at 29.6, 29.8, 30.6 and
30.8 the modulator never brings TQ inside one branch step, and near a whole N
it stays outside for hundreds of comparisons, which the rule below would leave
out. On a quarter, TQ is zero in at least one comparison of four. The feed-forward carries the step to the
acquisition word, as it carries the step to the training word.

For the rest of ACQUIRE in a normal start, a comparison whose TQ took a coarse
step is left out of the loop. The filter takes a zero error for it and the lock
detector holds its count. The branch gains are still the presets here, and a
branch that is a few percent off its preset leaves several LSB on every
comparison with a coarse step. At N = 30.5 the step runs 0, +4, 0, -4, so a
coarse shift 0.944 and 0.832 of the ideal leaves 9 and 28 ps, while the lock
window is about 5 ps. The loop model then timed out in ACQUIRE (failure 6) with
the tt shifts, and with both branches 4% short or 4% long. Comparisons without a coarse step see only
the fine DTC, so with them alone the model acquires with coarse shifts of 0.8 to
1.2 on either side. The loop gain in this part of ACQUIRE falls to the share of
comparisons without a step: all of them on a whole acquisition word, a half on
a half and a quarter on a quarter or three quarters.

Two other ways were tried in the model and dropped. Acquiring on the integer
channel would leave the word 42 to 58 MHz from the spread centre of 30.5, more
than the 51 MHz that the fine word reaches at 200 kHz a code, so the band would
have to be searched again. Judging lock by the mean error over 16 comparisons
let a loop that was still settling read as locked, and the DCO gain was then
measured at half its value.

Ramp trim steps trim from code 0 with trim_mode set and keeps the first code
for which ramp_time[early] is 0 and ramp_time[late] is 1 in four consecutive
clk_fb cycles, read 64 reference cycles after each step.

Clock-domain crossings
----------------------

==================================================  ==================  ========================================
Signal                                              Direction           Scheme
==================================================  ==================  ========================================
register settings (one word)                        ref_clk to clk_fb   held word, toggle request and acknowledge
sequencer levels, count window, trim and trim mode  ref_clk to clk_fb   two-flop synchronizer
trim code                                           ref_clk to clk_fb   two-flop synchronizer, read after 64 cycles
fine start word                                     ref_clk to clk_fb   two-flop synchronizer, stable 64 cycles before use
lock, ramp result, done and fail flags, count busy  clk_fb to ref_clk   two-flop synchronizer
band count                                          clk_fb to ref_clk   held word, count busy as handshake
monitor and measured gains (one word)               clk_fb to ref_clk   held word, toggle request and acknowledge
reference edges (watchdog)                          ref_clk to clk_fb   toggle synchronizer
clk_fb edges (watchdog)                             clk_fb to ref_clk   toggle synchronizer
clear flags                                         ref_clk to clk_fb   toggle synchronizer
start-up finished (arms loss of lock)               ref_clk to clk_fb   two-flop synchronizer
measured gains for the sequencer's zero check       clk_fb to ref_clk   held word, dco_done or tdc_done as handshake
lol and reference stopped, for STATUS               clk_fb to ref_clk   two-flop synchronizer
==================================================  ==================  ========================================

Loop arithmetic
---------------

Comparison j is the one whose divider edge follows clk_fb rise j. The MASH 1-1
takes the 24 fraction bits of the word and returns y (-1 to 2) and TQ (26 bits
signed, 24 fraction bits, in DCO periods). The modulus launched on edge j - 1
is the integer part plus y, so it is loaded at rise j. dtc_code registers the
coarse code and sign on edge j - 1 from TQ, together with fine_gain * TQ, the
gains, the dither and the offset, and a second stage forms the fine code from
these and registers it on edge j. The step m is counted
in branch steps rather than in eighths of a period, so the fine share stays
within one step of the TADR as it is. With F = fine_gain * TQ (28 fraction
bits), m is the largest of 0 to 9 with ``F >= gain_pos * m * 2^21`` when TQ is
0 or more (and F above 0), and otherwise the least negative of -1 to -9 with
``F >= -gain_neg * |m| * 2^21``, or -9 when none is. With equal gains this is
``TQ >>> 21``. A negative branch shorter than 8/9 of the fine gain cannot
reach TQ near -1 even at m = -9, so every code is lifted by the shortfall
``H = max(0, 8 fine_gain - 9 gain_neg)`` (in 1/128 code). With
target = F - gain_s * m * 2^21 + H * 2^21, where gain_s is the branch gain of
the step's sign, the fine code is formed through a 10-bit first-order
sigma-delta:

``level = floor(target / 2^18) + fine offset * 2^10 + residue``,
``code = floor(level / 2^10) + dither``, ``residue = level mod 2^10``,

and the code is clipped to 0 and 511.

The TDC word of comparison j is registered on edge j + 2 and decoded by
counting ones less 8 (error e, -8 to +8). The error is used from the sixth
edge after the loop is enabled. On edge j + 3 the filter registers P = KP' e'
and I_inc = KI' e (20 fraction bits), where e' is 16 e while pulling in with
a saturated word and e otherwise. On edge j + 4 it updates the integral I and
the DCO fine word, so the latency from capture to the fine word is two clk_fb
cycles and from comparison j to the fine word four.

On edge j + 3 the filter also registers ``L0 = base - P`` (``base + P``
with loop sign 0) and the integral's rails, where
``base = DCO preset * 2^20 + feed-forward * 2^8`` takes the feed-forward
registered the cycle before. On edge j + 4, ``level = L0 - I`` (``L0 + I`` with
loop sign 0) with the updated integral I. The integral moves only as far as
the rail on the side it grows toward, where the rails are the values that put
the level at 0 or 511 codes. The fine word is ``floor(level / 2^20)`` plus the
carry of a 4-bit first-order sigma-delta on bits 19:16 of the level, clipped to
0 and 511, so its effective step is 1/16 of a code.

KP' and KI' carry 20 fraction bits, because the tracking KI' is near 1e-3
codes per LSB, which 12 bits would leave at a few LSB. With preset start they
are the acquisition gear's register values times 2^8. Otherwise each gear's
value is multiplied by
``ratio = floor(DCO gain * 2^24 / (TDC gain * fine gain))`` and divided by
2^8. The ratio is recomputed by a 40-cycle serial divider. The DCO gain is the
preset until the first MEASURE_DCO ends, and each measurement replaces it. The TDC and fine
gains are the two presets until MEASURE_TDC ends, and then the measured TDC
gain and the LMS output. Only their product is known before the TDC gain is
measured, so the fine gain follows the LMS only from then on. The loop gain per cycle is
KP' * fine gain * TDC gain / DCO gain with the gains in natural units, so the
scaled KP' holds it at the register's value.

The feed-forward is ``(word used - commanded word) * DCO gain >>> 16`` in
codes with 12 fraction bits, registered once, where the word used carries the
spread offset and the training word but not the measurement probe. The spread
offset starts at 0 when spread begins, changes by the step every cycle, and
reverses direction every half-period count of cycles.

The TDC gain is half the magnitude of the sum, over 1024 cycles, of e times
the sign of a dither of plus or minus 8 fine codes, aligned five cycles later.
The dither is -8 when bit 0 of a 16-bit Fibonacci LFSR (taps 16, 14, 13 and
11, seed 0xACE1, shifted left each cycle) is set, and +8 when it is clear. It
is applied for 1029 cycles, and the gain is ready on the 1030th. The DCO gain
is the difference of two 128-cycle sums of the integral in level units, before
a step of N/256 in the word and 512 cycles after it, shifted right by 15, and
is ready 769 cycles after the measurement starts. Both run in the acquisition
gear. During the first DCO-gain measurement every comparison reaches the loop,
because the probe makes long runs of TQ with coarse steps on some words (over
200 cycles at N = 30.0), and a loop that left them out rang and read twice the
gain.

The LMS runs only in TRAIN. A mean error in lock, from a drift ramp or a
change of word, would otherwise walk the sign-data branch gains. It takes e
four cycles after the TQ it belongs to, with that comparison's m and whether
its fine share ``F - gain_s * m * 2^21`` lay at or above half a branch step.
Each gain has 12 more fraction bits.

The branch gains are regressed on differences from the comparison before: the
change of the error, c = e - e_before, against the change of each branch's
step, ``dp = max(m, 0) - max(m_before, 0)`` and
``dn = min(m, 0) - min(m_before, 0)``. The previous error and step are
registered on every edge. A phase offset that the loop holds cancels in c.
Branches that err in opposite directions leave an error that grows with ``|m|``
and has a mean, and with the error itself as data the loop's integral
absorbed that mean until as many cycles pushed each branch one way as the
other, so the LMS never left the presets. A loop that lost lock, with every
word saturated, also walked both branches apart until failure 9.

The first four 1024-cycle windows are coarse stages that use only the sign of
e, so that a fine gain far from its preset is reached quickly whatever the TDC
LSB. In stage s (4 down to 1) the update is ``u = sign(e) << (13 + s)``, a
step of 32, 16, 8 and then 4 gain LSB, negated with loop sign 1. A saturated
word counts here, because its sign still holds. The fine gain takes +u when TQ
bit 20 is set (the fine share above half a coarse step) and -u when it is
clear, and is held while TQ bits 20:18 do not change. Both branch gains take
the same step as the fine gain. On top of that, with
``v = sign(c) << (13 + s)`` negated with loop sign 1, the positive branch gain
takes ``-v * dp`` and the negative branch gain ``-v * dn``. The branch gains
follow the fine gain because moving one branch up and the other down looks to
the loop like a phase offset, which the integral absorbs, so that mode would
come back only slowly.

From the fifth window on, the fine gain takes ``u = e << (12 - shift)`` with
the same signs and the branch gains take ``-(c << (12 - shift)) * sign(dp)``
and ``-(c << (12 - shift)) * sign(dn)``, negated with loop sign 1, without the
shared step. A saturated word is skipped, and so is a branch change measured
from one. The gains count as settled when none moves more than 32 LSB over a
1024-cycle window of this stage, so TRAIN lasts at least 6144 cycles with its
pull-in.

The range check fails the calibration (failure 9) as soon as the fine gain
leaves half to twice its preset, a branch gain leaves half to twice the fine
gain, or the codes that the three gains ask for do not fit in the fine DTC:

``128 * fine offset + H + max(gain_pos, gain_neg, 8 fine_gain - 9 gain_pos) > 128 * (511 - 9)``,

where the last term is the longest fine share and 9 codes are kept for the
TDC-gain dither of plus or minus 8 and the sigma-delta's carry. The loop model
trains fine-DTC LSBs of 0.17 to 0.5 ps (1.7 to 0.59 times the preset gain),
and at the tt fit trains coarse shifts of 0.8 to 1.2 on either branch, in the
same or opposite directions. A 0.11 ps fine DTC ends in failure 9 on the
preset range, and a 0.17 ps fine DTC with branches of 1.2 and 0.8 ends in
failure 9 on the reach, because it needs 515 codes. The logic trains a
positive branch 0.9 and a negative branch 1.1 times the fine gain from presets
equal to it.

The monitor keeps ``M += (e * 2^16 - M) >>> 8`` and
``S += (e^2 * 2^16 - S) >>> 8`` and reports both with 8 fraction bits.

Lock and loss of lock
---------------------

Lock is set after the lock count of consecutive comparisons within plus or
minus 4 LSB and cleared by four consecutive comparisons outside. A comparison
left out in ACQUIRE counts neither way. The count
restarts when the second MEASURE_DCO ends, so LOCKED needs a full count on the
commanded word after the training word. A reference
that gives no edge for 8 clk_fb cycles, or a clk_fb that gives no event for 8
reference cycles, also clears it. The DCO watchdog's toggle flips on every second
clk_fb edge. With one flip an edge, divider edges that fall just after one
reference edge and just before the next, as a slipping loop's do when TQ
alternates, put two flips in one reference cycle and none in the next, and a
running DCO read as stopped (failure 12). The lol pin is the OR of a sticky flop on
each clock, so it is set by whichever clock still runs, and it stays set until
you write clear flags in CONTROL.
