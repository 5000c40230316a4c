Second review of the plan: cases and where they stand
======================================================

The cases of the second review of the plan were found by reading the plan and the specification; nothing was
simulated for them. Each is entered here in short, with what the project did about it. All four concern the logic,
the training code or the model, none of which is built yet at first light, so each stands as a rule for the part
that will carry it and as a row of ``signoff/pending`` (key ``fault/case2_N``) until its test exists.

Case 1: the running Mueller-Muller loop hides the sign change that ends the boost search
---------------------------------------------------------------------------------------
Where: logic, ``mm_pd`` and ``boost_search`` (design review R5).

The baud-rate loop settles where the first post-cursor equals the pre-cursor (h1 = h-1). With a causal channel and
CTLE h-1 >= 0, so at lock h1 is never clearly negative, and a search that stops on the sign of e_k * d_(k-1) reads
the sign at the loop's own phase: it runs on to code 15 or stops on dither, even on a short cable, while PRBS7 still
passes at the over-boosted code.

Rule for the logic: during step 3 the phase detector's vote carries a fixed bias, so that lock holds h1 a set amount
below h-1 and the sign of h1 can change; the search's stop is tested on a low-loss channel, where it must end below
code 15. Status: not built yet (``fault/case2_1``).

Case 2: a dead input can pass every training step and be reported as locked
---------------------------------------------------------------------------
Where: logic, ``mm_pd``, ``dlev_adapt``, ``prbs_check``, the end conditions of steps 2 and 4.

With a broken cable and a residual data-slicer offset of -6 mV (inside the 8 mV row) every bit is decided 0; error
samples count only where d = 1, so the loop and dlev stop moving and step 2 takes them as settled; step 3 ends at a
boost limit, which is only reported; a self-aligning PRBS7 checker predicts 0 from zeros and counts 256 clean words.

Rule for the logic: ``prbs_check`` counts an all-zero (and an all-one) word as an error; step 2 ends only after a
minimum number of valid error samples; a cocotb test with a silent input must end in a time-out with its cause.
Status: not built yet (``fault/case2_2``).

Case 3: repeating offset calibration trims the old error threshold into the error slicers
-----------------------------------------------------------------------------------------
Where: logic, ``offset_cal`` and ``train_seq``; the threshold DAC.

With ``cal`` high the input is quiet but E0 and E1 still compare against +dlev; a second training without reset
trims the retained dlev into the error slicers, and each retraining doubles it until the 6-bit DAC saturates.

Rule for the logic: ``train_seq`` forces dlev to 0 and holds ``dlev_adapt`` through step 1; an RTL test trains twice
without reset and compares the error slicers' trim codes. Status: not built yet (``fault/case2_3``).

Case 4: the lock-time row can leave out the time that register accesses take
----------------------------------------------------------------------------
Where: training code callbacks, ``hclk``, the ``model`` bench.

If only ``wait`` advances model time, a bring-up of some twenty register accesses, each crossing to the word clock
and back through two-flop synchronisers (about 40 ns at a 100 MHz hclk), is short by about 0.8 us against the 5 us
limit.

Rule for the model and the training code: the datasheet states the lowest hclk; each model read and write advances
model time by the RTL's worst-case handshake at that hclk; one bring-up time is checked against the RTL run.
Status: not built yet (``fault/case2_4``).
