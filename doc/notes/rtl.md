# Design notes of the logic (rtl)

## The co-simulation top and ngspice's d_cosim (2026-12-20)

- **Seen:** `rtl/cdr_cosim.sv` in a small d_cosim deck (Icarus through `ivlng`, a clock, a reset and a toggling data
  byte from `adc_bridge`s; /tmp run folder of the logic's helper) came out of reset at the right code (32) and then
  gave unknown outputs on every pin. A monitor written from inside the Icarus model showed `cin[39:32]` arriving as
  `00xxzz0z` while bits 31:0 were right: init_int[15:8] unknown, so the integral and the code went unknown at the
  first word.
  **Cause:** ngspice 45's Icarus bridge passes only the low 32 bits of a port. **Fix:** `cdr_cosim` keeps the
  contract's 40-bit `cin`, and takes the initial integral from a parameter under Icarus
  (`iverilog -Pcdr_cosim.INIT_INT_BY_PARAM=1 -Pcdr_cosim.INIT_INT=<value>`); with it the same deck ran clean (code
  28 at 39 ns from 32, controls decoding that code). Verilator (`ngspice vlnggen`) passed all 40 bits in the same
  deck.
- **Seen:** the first deck gave nonsense codes. **Cause:** d_cosim lists each vector MSB first: the first node of the
  input list is `cin[39]`, the first output node `cout[23]`. **Fix:** list the nodes from the top bit down.
- **Seen:** under Verilator the controls stayed at 0 during reset. **Cause:** an asynchronous reset already asserted
  at time 0 has no edge, and Verilator does not run the reset branch until one comes. **Fix:** in a Verilator deck,
  start rst low and raise it after the first time step.

## Loop filter: two-code steps (2026-12-20)

- **Seen:** the first cocotb run of the CDR path (`tests/rtl/test_cdr_path.py`, stand-in lane at +200 ppm) locked
  with zero errors but the code moved by two codes in some word cycles.
  **Cause:** the integral (0.2 code a word at 200 ppm) rides on the one-code proportional step, so the phase moved
  1.2 codes and its integer part could move by two; the capture's clock-uncertainty budget assumes one code
  (architecture, section 3). **Fix:** the phase step (proportional plus integral) is clamped to one code.
  The integral then settles a little beyond the frequency (-290 LSB against -205 in that run), since the clamped
  steps and the vote's ties shift the balance; the loop tracks with zero errors.

## Register handshake: an access lost after reset (2026-12-20)

- **Seen:** the first cocotb bring-up (tests/rtl/test_logic.py on the bench's stand-in lane) never started step 1:
  the host's CMD 1 write came back acknowledged, STATUS stayed 0, and the reference (which took the write) and the
  RTL parted from word 3 on.
  **Cause:** the first cut re-aligned the handshake for three word edges after rst_n (so that a lane reset with
  reg_req high could not replay the last access) by copying the request into the acknowledge without serving it;
  the host's first access fell inside those edges and was acknowledged unserved. **Fix:** the handshake's flops on
  both sides reset with hrst_n (the host's reset, asserted with reg_req low), not with rst_n; a lane reset neither
  loses nor replays an access. The same run then matched the reference at every word (1,526 words, 0 mismatches).

## Planted fault of the logic

`tests/faults/checker_flat_words.patch` makes the PRBS checker check an all-zero word like any other (the second
review's case 2 without its rule). Bench rtl on a patched copy (model lane, 2026-12-20): failures = 2 of 14, cases
silent_input (the RTL's checker count parted from the reference at word 1,729, where the dead input's all-zero words
began to count) and train_twice (at word 1,233); on the clean tree the same bench gave failures = 0 of 14.

## Cases on the model: what the bench's channels had to be (2026-12-20, tests/rtl on model/params/tt.json)

- **Seen:** the unopenable-channel case built as the project's channel with a further first-order low-pass
  (12 dB at 8 GHz) ended step 3 at code 15 with cause 5, and then step 4 locked: code 15 still opened it. With 16.5
  dB the same; with 17 dB the search stopped at code 7 and step 4 timed out; with a skin-effect loss the eye stayed
  open up to 24 dB, and at 30 dB the loop could not lock at code 8 in two of three seeds (step 2, cause 3: the
  integral ran away, +1,256 LSB and rising over 1,300 words), once the lane's two word cycles of latency were in
  the loop. **Cause:** a loss that the CTLE cannot follow closes the eye only where the phase detector's own gain is
  gone too, so "no code opens it" and "the loop locks at code 8" hardly overlap for loss alone. **Fix (of the
  case):** the unopenable channel is the project's channel with an echo one UI late, 1.5 times the main cursor: no
  CTLE code cancels a first post-cursor larger than the main cursor, and the loop still locks on it. Step 3 then ends
  with cause 5 at code 15 and step 4 with cause 7, in every seed and loop latency tried (0, 2, 3 words; seeds 1 to 5).
  A channel beyond the loop's reach at code 8 ends in step 2 with cause 3; the training code could retry step 2 at
  code 15 before it gives up (not done).
- **Seen:** model/train.py's bring-up feeds the lane's word to the reference in the same word cycle, while in the
  RTL (and in the lane) a code takes two word cycles to come back as captured decisions; the closed-eye case above
  locked without that latency and not with it. **Fix:** none in the logic; the model's bring-up should carry the
  lane's latency (reported to the model's owner).
- **Seen:** at tt the boost search ends at code 4 on the project's channel (the first window at code 8 reads h1
  negative; in model/params/tt.json of 11:38 the symbol response at code 8 has h1 = -80 mV one UI after its 311 mV
  peak, code 4 +3 mV after 215 mV); at ss it ends at 3, at ff at 5 (bench rtl, 2026-12-20): code 8 over-equalises
  the project's channel. Not a logic failure; reported to the front end's owner.
- With the vote bias (CDR_CFG 0x48) the low-loss channel's search ends low (code 1 or 2 in the runs of
  2026-12-20); trained again with the bias at 0 (CDR_CFG 0x08) it ended at code 9 with a failed bring-up in one run
  and at code 6 in the next (bench rtl, case low_loss_channel): without the bias the search stops where the
  dither of h1's sign happens to stop it (the second review's case 1).
