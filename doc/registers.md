# Dabrel register map and training interface

The register block (`rtl/regs.sv`) holds sixteen-bit registers on a six-bit address, clocked by the host's own clock
`hclk`. Values reach the word-clock domain (500 MHz, clk2g / 4) and come back through a request/acknowledge
handshake over two-flop synchronisers (design review R9). The logic's Python reference (`model/logic_ref.py`), the
training code (`sw/train.c`, through `sw/dabrel_regs.h`) and the cocotb bench all follow this page; its addresses and
fields are also in `model/regmap.py`, from which `sw/dabrel_regs.h` is generated.

## Port (rx_logic, hclk domain)

| pin | dir | meaning |
|---|---|---|
| hclk | in | host clock, asynchronous to the word clock; lowest frequency 100 MHz (the figure the model's access time uses) |
| hrst_n | in | asynchronous reset of the register block, low active |
| reg_req | in | the host holds it high with addr / wdata / we stable until reg_ack rises |
| reg_we | in | 1 write, 0 read |
| reg_addr[5:0] | in | register address |
| reg_wdata[15:0] | in | write data |
| reg_ack | out | rises when the access is complete (read data valid); the host then drops reg_req, and reg_ack falls |
| reg_rdata[15:0] | out | read data, valid while reg_ack is high |

An access crosses to the word clock and back. Its worst case at the lowest hclk, `T_ACCESS_NS`, is stated in
`model/regmap.py` from the RTL's synchroniser depth; the model and the training code advance model time by it on
every read and write (second review, case 4).

## Registers

Codes are unsigned unless named otherwise; a trim word is sign and magnitude (bit 7 sgn, bits 6..0 magnitude;
sgn = 0 raises the slicer's threshold).

| addr | name | access | fields |
|---|---|---|---|
| 0x00 | ID | RO | 0xDAB7 |
| 0x01 | CTRL | RW | [0] run (0 holds every loop and the sequencer), [1] prbs31 (0 PRBS7), [2] loop_en (CDR loop outside training), [3] dlev_en (dlev adaptation outside training), [4] checker_en |
| 0x02 | CMD | WO | write 1..4 to start that training step; 0 aborts; a write while busy is refused |
| 0x03 | STATUS | RO | [0] busy, [1] done, [2] fail, [6:3] cause, [9:7] step last run, [10] locked (step 4 ended well) |
| 0x04 | BOOST | RW | [3:0] boost code (CTLE, both stages) |
| 0x05 | DLEV | RW | [5:0] error-slicer threshold code |
| 0x06 | TRIM_D0 | RW | [7:0] trim of data slicer D0 (even UIs) |
| 0x07 | TRIM_D1 | RW | [7:0] data slicer D1 (odd UIs) |
| 0x08 | TRIM_E0 | RW | [7:0] error slicer E0 |
| 0x09 | TRIM_E1 | RW | [7:0] error slicer E1 |
| 0x0A | PI_CODE | RW | [5:0] interpolator code; a write loads the loop's phase when the loop is stopped |
| 0x0B | CDR_INT | RW | loop integral, signed, in codes per word with the fractional bits of `rtl/cdr_filter.sv` |
| 0x0C | CDR_CFG | RW | [3:0] integral gain as a right shift, [7:4] the phase detector's vote bias during step 3 (second review, case 1) |
| 0x0D | TO_STEP1 | RW | time-out of step 1, in units of 16 word cycles |
| 0x0E | TO_STEP2 | RW | time-out of step 2 |
| 0x0F | TO_STEP3 | RW | time-out of step 3 |
| 0x10 | TO_STEP4 | RW | time-out of step 4 |
| 0x11 | CAL_CFG | RW | words per decision of the offset search |
| 0x12 | BOOST_CFG | RW | words per boost-search window |
| 0x13 | STEP2_CFG | RW | [7:0] minimum valid error samples to end step 2, in units of 16 (second review, case 2); [15:8] settling window, words |
| 0x14 | PRBS_ERR | RO | checker's error count (saturating; cleared by CMD 4 or CTRL checker_en rising) |
| 0x15 | PRBS_RUN | RO | current run of error-free words (saturating) |
| 0x16 | WTIME_LO | RO | word-cycle counter since reset, low half |
| 0x17 | WTIME_HI | RO | high half |
| 0x3F | ACC_ERR | RO, clears on read | last access error: 0 none, 1 no such register, 2 write to a read-only register, 3 value out of range, 4 write while busy |

## Training (steps, time-outs, causes)

The order is the specification's: 1 offset calibration; 2 CDR lock with threshold adaptation at the middle boost code
(8); 3 the boost search with the loop running; 4 re-convergence, which ends when the PRBS7 checker has seen 256
error-free words in a row (design review R5). Each step ends done or fail with a cause:

| cause | meaning |
|---|---|
| 0 | none |
| 1 | step 1 time-out |
| 2 | input not quiet: no trim code changes a slicer's decision (step 1, design review R1) |
| 3 | step 2 time-out: loop or dlev not settled |
| 4 | step 2: too few valid error samples (dead input, second review case 2) |
| 5 | step 3: boost at limit (code 0 or 15 reached with the sign unchanged, design review R5) |
| 6 | step 3 time-out |
| 7 | step 4 time-out: no run of 256 error-free words |
| 8 | aborted by CMD 0 |

Step 1 forces dlev to 0 and holds dlev adaptation (second review, case 3) and raises `cal`; the transmitter keeps
sending (R1). Steps 2 to 4 run with `cal` low and the loop closed.
