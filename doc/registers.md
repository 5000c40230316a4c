# Dabrel register map and training interface

The register port (`rtl/regs.sv`) runs on the host's own clock `hclk`: sixteen-bit registers on a six-bit address.
Each access crosses into the word-clock domain (500 MHz, clk2g / 4), where the register file and the logic that
moves the codes live, and its acknowledge comes back, through two-flop synchronisers each way (design review R9).
The logic's Python reference (`model/logic_ref.py`), the training code (`sw/train.c`, through `sw/dabrel_regs.h`)
and the cocotb bench all follow this page; its addresses, fields, reset values and timing constants are also in
`model/regmap.py`, from which `tools/gen_regs_h.py` generates `sw/dabrel_regs.h`.

## Port (rx_logic, hclk domain)

| pin | dir | meaning |
|---|---|---|
| hclk | in | host clock, asynchronous to the word clock; 100 MHz (the figure the access time is stated at) to 250 MHz (the highest the flow times, flow/rx_logic.sdc) |
| hrst_n | in | asynchronous reset of the port's handshake (both ends), low active; assert it with rst_n, with reg_req low |
| reg_req | in | toggled by the host to start an access (two-phase handshake) |
| reg_we | in | 1 write, 0 read; held with reg_addr and reg_wdata from the toggle until the access completes |
| reg_addr[5:0] | in | register address |
| reg_wdata[15:0] | in | write data |
| reg_ack | out | follows reg_req when the access is complete: reg_ack = reg_req means idle or done |
| reg_rdata[15:0] | out | a read's value, valid once reg_ack = reg_req |

An access: with reg_ack = reg_req, set reg_we, reg_addr, reg_wdata and toggle reg_req; wait until reg_ack equals
reg_req again. The request crosses two word-clock flops and is served at the next word edge; the acknowledge
crosses two hclk flops back. Worst case from the toggle to the hclk edge at which the host sees it complete: three
word cycles and three hclk cycles, 36 ns at 100 MHz; `T_ACCESS_NS` = 40 ns in `model/regmap.py` (20 word cycles).
The model and the training code advance model time by it on every read and every write (second review, case 4).
rst_n alone (a lane reset) does not disturb the handshake: an access that comes while the word clock is held waits.

When the access is served: a read returns the values from before that word edge; a write takes effect at that edge,
over whatever the logic computed there, and is judged (refused or not) on the state from before it.

## Registers

Codes are unsigned unless named otherwise; a trim word is sign and magnitude (bit 7 sgn, bits 6..0 magnitude;
sgn = 0 raises the slicer's threshold). "Reset" is the value after rst_n.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | RO | 0xDAB7 | |
| 0x01 | CTRL | RW | 0x0001 | [0] run (0 holds every loop, the searches, the checker and the sequencer, time-outs included), [1] prbs31 (0 PRBS7), [2] loop_en (the CDR loop also outside training), [3] dlev_en (dlev adaptation also outside training), [4] checker_en (the checker counts also outside step 4; rising: its counts clear) |
| 0x02 | CMD | WO | - | write 1..4 to start that training step; 0 aborts a running step (cause 8); reads 0 |
| 0x03 | STATUS | RO | 0 | [0] busy, [1] done, [2] fail, [6:3] cause, [9:7] step last run, [10] locked (step 4 ended well; falls with lost), [11] boost_end (step 3's search stopped at code 0 or 15 with h1's sign unchanged), [12] lost (loss of lock, sticky) |
| 0x04 | BOOST | RW | 8 | [3:0] boost code (CTLE, both stages) |
| 0x05 | DLEV | RW | 0 | [7:0] error-slicer threshold code (about 2 mV a code at the slicer input, 0 to about 0.5 V; first-light review F2) |
| 0x06 | TRIM_D0 | RW | 0 | [7:0] trim of data slicer D0 (even UIs) |
| 0x07 | TRIM_D1 | RW | 0 | [7:0] data slicer D1 (odd UIs) |
| 0x08 | TRIM_E0 | RW | 0 | [7:0] error slicer E0 |
| 0x09 | TRIM_E1 | RW | 0 | [7:0] error slicer E1 |
| 0x0A | PI_CODE | RW | 0 | [5:0] interpolator code; a write loads the loop's phase to the code and a half (refused while the loop runs) |
| 0x0B | CDR_INT | RW | 0 | loop integral, signed 16-bit (two's complement), codes per word with `CDR_INT_FRAC` = 10 fractional bits (1 LSB = 2^-10 code a word); saturates at +-`CDR_INT_LIM` = 768; a write beyond it is refused (3), and while the loop runs (4); cleared when step 1 or 2 starts |
| 0x0C | CDR_CFG | RW | 0x0048 | [3:0] integral gain as a right shift ki, 0..10 (the integral moves 2^-ki code a word per word), [7:4] the phase detector's vote bias during step 3 (second review, case 1) |
| 0x0D | TO_STEP1 | RW | 64 | time-out of step 1, in units of 16 word cycles (1..65535; at least step 1's nine decisions, see below) |
| 0x0E | TO_STEP2 | RW | 96 | time-out of step 2 (at least one settling window) |
| 0x0F | TO_STEP3 | RW | 128 | time-out of step 3 (at least one boost window) |
| 0x10 | TO_STEP4 | RW | 64 | time-out of step 4 (16..65535: step 4 needs 256 words) |
| 0x11 | CAL_CFG | RW | 0x0408 | [7:0] words per decision of the offset search (1..255), [15:8] settling words after each trim change |
| 0x12 | BOOST_CFG | RW | 0x1020 | [7:0] words per boost-search window (1..255), [15:8] settling words after each boost step |
| 0x13 | STEP2_CFG | RW | 0x1840 | [7:0] minimum valid error samples in a settling window, units of 16 (second review, case 2); [15:8] settling window, units of 8 words (1..255) |
| 0x14 | PRBS_ERR | RO | 0 | checker's bit-error count: one a bit error (saturating; an all-zero or all-one word counts 32; cleared by CMD 4 and by checker_en rising) |
| 0x15 | PRBS_RUN | RO | 0 | current run of error-free words (saturating) |
| 0x16 | WTIME_LO | RO | 0 | word cycles since rst_n, low half; reading it latches the high half for WTIME_HI |
| 0x17 | WTIME_HI | RO | 0 | the high half latched by the last WTIME_LO read |
| 0x18 | CAUSES | RO | 0 | the last cause of each step: [3:0] step 1, [7:4] step 2, [11:8] step 3, [15:12] step 4 (a step's nibble clears when it starts) |
| 0x19 | STEP2_LIM | RW | 0x20F8 | step 2's settling limits: [3:0] dlev span (codes; 8 at reset, about 16 mV), [7:4] dlev floor (codes; 15 at reset, about 30 mV), [15:8] integral span, units of 4 LSB |
| 0x3F | ACC_ERR | RO, clears on read | 0 | last access error: 0 none, 1 no such register, 2 write to a read-only register, 3 value out of range, 4 write while busy |

Access errors: a refused write changes nothing (nothing already trained is lost). The checks, in this order: 1 an
address not in the table (a read of one returns 0 and also sets 1); 2 a read-only register; 4 while a step runs
(anything but CTRL and CMD 0), PI_CODE or CDR_INT while the loop runs, DLEV while dlev adapts; 3 out of range (CTRL
above 0x1F, CMD above 4, BOOST above 15, DLEV above 255, PI_CODE above 63, TRIM_* above 255, CDR_INT beyond
+-768, CDR_CFG above 0xFF or ki above 10, a time-out of 0, a window of 0 words, or a setting that can never
succeed, below).

The codes that the logic also moves (BOOST, DLEV, TRIM_*, PI_CODE, CDR_INT) live in their blocks, which take the
register file's write strobes as overrides at the edge of the write.

A setting that can never succeed is refused with 3. It is judged on the registers' values before the edge, from
either register of a pair, so the order of two writes matters: lengthen a time-out before its window, shorten a
window before its time-out. The reset values satisfy all four rules.

| write | refused when |
|---|---|
| TO_STEP4 | below 16 (16 x 16 = 256 words, step 4's error-free run) |
| TO_STEP2 or STEP2_CFG | TO_STEP2 x 16 below STEP2_CFG[15:8] x 8 (one settling window) |
| TO_STEP1 or CAL_CFG | TO_STEP1 x 16 below 9 x (CAL_CFG[7:0] + CAL_CFG[15:8]) (step 1's nine decisions) |
| TO_STEP3 or BOOST_CFG | TO_STEP3 x 16 below BOOST_CFG[7:0] + BOOST_CFG[15:8] (one boost window) |

Since step 1 always runs exactly nine decisions, the first rule leaves it no time-out to reach: cause 1 stays in
the table for a step 1 that ends by it, which these settings no longer allow.

## Training (steps, time-outs, causes)

The order is the specification's: 1 offset calibration; 2 CDR lock with threshold adaptation at the middle boost code
(8); 3 the boost search with the loop running; 4 re-convergence, which ends when the PRBS7 checker has seen 256
error-free words in a row (design review R5). A step runs only while CTRL.run is 1; its time-out counts the word
cycles it has run. Each step ends done or fail with a cause (STATUS; CAUSES keeps one per step):

| cause | meaning |
|---|---|
| 0 | none |
| 1 | step 1 time-out |
| 2 | input not quiet: no trim code changes a slicer's decision (step 1, design review R1) |
| 3 | step 2 time-out: loop or dlev not settled; also a dead input on which a data slicer decides 1s (a residual offset below zero, or noise) |
| 4 | step 2 time-out with too few valid error samples in its last window: a dead input on which both data slicers decide 0 (second review case 2) |
| 5 | not used (until review T3, step 3's "boost at limit"; an end of the boost range is now STATUS.boost_end) |
| 6 | step 3 time-out |
| 7 | step 4 time-out: no run of 256 error-free words |
| 8 | aborted by CMD 0 |

**Step 1** raises `cal` (the input isolated and tied to its common mode, R1), forces dlev to 0 and holds dlev
adaptation (second review, case 3), holds the loop, and zeroes the four trims; the transmitter keeps sending. The
offset search (`rtl/offset_cal.sv`) runs on all four slicers at once: a decision is the majority of a slicer's 16
samples a word over CAL_CFG[7:0] words, taken after CAL_CFG[15:8] words of settling; m = the decision at trim 0,
sgn = 0 if m = 1 else 1; magnitude bits 6 down to 0 are each kept if the decision is still m; a last decision at
magnitude 127 that still equals m means no code changes it: cause 2. Nine decisions: 9 x 12 = 108 words at the
defaults.

**Step 2** sets boost 8 and starts the loop and dlev adaptation, which stay on after steps 2 to 4 until step 1
starts again (CTRL's loop_en and dlev_en keep them on also then, except during step 1). dlev moves one code a 4-word
window on the sign of the error samples (an error sample counts only where its bit was decided 1). The step ends
done at the end of the first window of STEP2_CFG[15:8] x 8 words (192 at reset) in which dlev spans at most
STEP2_LIM[3:0] codes and stays at or above STEP2_LIM[7:4], the integral spans at most STEP2_LIM[15:8] x 4 LSB, and
at least STEP2_CFG[7:0] x 16 valid error samples came in; at its time-out the cause is 4 if the last window had too
few valid samples, else 3.

**Step 3** biases the phase detector's vote by CDR_CFG[7:4] (the loop then holds h1 below h-1, so that h1's sign can
change: second review, case 1) and searches the boost code on h1 = the sum over a window of [d_k = 1] e_k d_(k-1)
(BOOST_CFG[7:0] words after BOOST_CFG[15:8] settling words at each code): the first window's sign is the direction;
boost steps one code a window while the sign holds and the search ends at the code where it changes (or is zero).
When the search would step past code 0 or 15 with h1's sign unchanged, it stops there: step 3 ends done (cause 0)
and STATUS.boost_end rises, and training goes on, so step 4 decides (review T3). BOOST then tells which end: 0 on a
short cable whose residual h1 is still negative at the flattest code, 15 on a channel no code opens. boost_end is
cleared when step 1, 2 or 3 starts and by rst_n, not by step 4, so the unopenable channel ends in step 4's time-out
(cause 7) with boost_end still 1.

**Step 4** clears the checker's counts and ends done, with STATUS.locked, when 256 error-free words have come in a
row; an all-zero or all-one word counts as errors (second review, case 2).

**Loss of lock.** After step 4 has ended locked, a word in which the checker counts (CTRL.checker_en) and sees an
error raises STATUS.lost and drops locked at the same edge. lost is sticky; both are cleared when a step starts.

**Aborts and time-outs.** CMD 0 during a step ends it fail with cause 8. An abort served at the same edge as the
step's own end wins: the step reports fail and cause 8, and locked stays 0, so STATUS never shows cause 8 with
locked 1. After an abort or a time-out, and after step 1's cause 2, cal is low (the input connected). A step 1 that
stops early leaves each trim at its best code so far: its sign and the magnitude bits already decided, the bit under
test and those below it 0, never a trial code. rst_n during a step returns every register to its reset value.

Budget at the defaults (the specification's 5 us from reset release is 2,500 word cycles): step 1 108 words; step 2
the loop's pull-in (up to 32 codes at one code a word) and dlev's (one code a 4-word window: about 150 codes to
the main cursor at boost 8, 600 words) plus one 192-word
window; step 3 up to 8 steps of 48 words; step 4 256 words; each register access 20 words.

## Loop integral (CDR_INT) and its bound

The integral holds the frequency offset in codes a word: +200 ppm (the transmitter fast) is 32 UI x 200e-6 x 32
codes a UI = 0.205 code a word, 210 LSB, if every code were 1/64 of a period. The loop settles well above that,
because the proportional step's dither is not symmetric, so the bound is sized from the integral's measured
excursion, not from the ppm. CDR_INT saturates at +-768 LSB (+-0.75 code a word) and a write beyond it is refused
(3). The saturation sits beside the integral's adder in cdr_filter (a compare of the register with 768 less the
step), so the word-to-code path gains no carry chain. Since 768 is below one code, wherever the phase step is not
clamped to one code the integral is not saturated, and the phase path is unchanged.

The measurement: C bring-ups on the lane model with the logic's reference (model/bench.py's bringup with its loop
delay of 44 UI, start phases 0 and 0.5 UI, seed 1, model/params of tt, ss and ff), then 4000 words of tracking with
the integral recorded every word, on commit cff073f, 2026-12-21 13:04 to 13:09 UTC. Sinusoidal jitter is applied
after lock, as the model bench's jitter tolerance applies it. Figures are LSB.

| corner | ppm | settled mean | range, no jitter | range, 0.3 UIpp at 4 MHz | range, 1.375 UIpp at 4 MHz |
|---|---|---|---|---|---|
| tt | +200 | -388 | -408 to -368 | -432 to -328 | -536 to -252 |
| tt | -200 | +390 | 372 to 412 | 348 to 432 | 256 to 528 |
| ss | +200 | -384 | -408 to -364 | -428 to -344 | -536 to -264 |
| ss | -200 | +384 | 364 to 408 | 344 to 428 | 140 to 536 |
| ff | +200 | -390 | -412 to -368 | -432 to -324 | -536 to -244 |
| ff | -200 | +390 | 372 to 412 | 344 to 428 | 268 to 528 |

The largest magnitude at the specification's 0.3 UIpp is 436 LSB, and 536 at 1.375 UIpp (the jitter tolerance the
model reaches at ff). Had the integral to carry the whole slope of 0.3 UIpp at 4 MHz (2 pi x 4 MHz x 0.15 UI x 2 ns
x 32 codes a UI, about 240 LSB) on top of the settled 390 LSB, it would need about 630. The bound of 768 keeps 1.76
times the measured need at 0.3 UIpp, 1.43 times that at 1.375 UIpp, and 138 LSB over the worst-case sum. In these
runs the integral never reached 768. Repeated with the bound in place (commit 4f350cc, 13:14 UTC), every range came
out the same to the LSB, so the bound changes no figure of the model bench. On a lane at +700 ppm, which wants more
than the bound, the integral sits at -768 and the loop still tracks without an error (cocotb `integral_rail`).

## PRBS checker (PRBS_ERR, PRBS_RUN)

The checker predicts each received word from the one before it (prbs_gen, PRBS7 x^7 + x^6 + 1 or PRBS31 x^31 + x^28
+ 1 on 32-bit words, bit 0 earliest) and counts the bits that differ. While a word has at most 8 errors the
generator follows its own sequence, so a bit error in the received stream does not enter the prediction and counts
once: PRBS_ERR is a bit-error count. A word with more than 8 errors (the first word, a slip of the sampling phase,
a flat word) re-seeds the generator from the received word, which resynchronises it in one word. An all-zero or
all-one word counts 32, since neither pattern has a 32-bit run and a dead input decided all 0 would otherwise
predict itself (second review, case 2). PRBS_RUN counts error-free words in a row.

## Where each part lives (rtl/)

| module | what it does |
|---|---|
| regs | the register port on hclk, its two-flop crossings, and the register file with its refusals |
| train_seq | the four steps, their time-outs and causes, locked, boost_end and lost, cal |
| offset_cal | step 1's search on the four slicers and the trim registers (contract 5 in the block interfaces) |
| boost_search | step 3's search on the sign of h1, and the boost register |
| dlev_adapt | the error slicers' threshold, one code a 4-word window |
| prbs_gen, prbs_check | the checker's generator and its counts |
| cdr_filter, mm_pd, pi_decode, rx_capture | the loop (the block interfaces, "Logic: ..." sections) |
| dabrel_pkg | CDR_INT_FRAC 10, CDR_INT_LIM 768, the reset ki 8 and step 3's vote bias 4, dlev's 8 bits |
