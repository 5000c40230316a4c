/* Dabrel training code: brings the lane up over the register interface (doc/registers.md).
 *
 * The host hands three callbacks (from Python through ctypes, or from any C host):
 *   read(addr)          -> the register's 16-bit value, or a negative number when the access failed
 *   write(addr, value)  -> 0, or a negative number when the access failed
 *   wait(words)         -> 0 after `words` word cycles (2 ns each) have passed, negative on failure
 * Every access costs the host one register handshake (T_ACCESS_NS at the lowest hclk).
 *
 * Every function returns DABREL_OK (0) or one of the negative error codes below. A write the C code refuses
 * reaches no register; a write the logic refuses changes nothing (ACC_ERR).
 */
#ifndef DABREL_TRAIN_H
#define DABREL_TRAIN_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

typedef int32_t (*dabrel_read_fn)(uint32_t addr);
typedef int32_t (*dabrel_write_fn)(uint32_t addr, uint32_t value);
typedef int32_t (*dabrel_wait_fn)(uint32_t words);

enum dabrel_error {
    DABREL_OK = 0,
    DABREL_E_BUS = -1,        /* a callback reported a failed access */
    DABREL_E_ID = -2,         /* the ID register does not read 0xDAB7: no Dabrel at this port */
    DABREL_E_RANGE = -3,      /* value out of the field's range: refused, nothing written */
    DABREL_E_READONLY = -4,   /* write to a read-only register: refused, nothing written */
    DABREL_E_NOREG = -5,      /* no register at this address: refused */
    DABREL_E_ACCESS = -6,     /* the logic reported an access error (ACC_ERR), see dabrel_result.acc_err */
    DABREL_E_STEP = -7,       /* a training step ended in fail: see dabrel_result.step, .cause */
    DABREL_E_HANG = -8,       /* a step stayed busy past its budget: aborted (CMD 0), see .status for busy */
    DABREL_E_ARG = -9,        /* a null pointer or a bad configuration */
    DABREL_E_RESET = -10      /* the lane was reset during a step: STATUS no longer shows it */
};

/* Configuration; a zero field keeps the logic's reset default (no access spent on it). */
struct dabrel_cfg {
    uint16_t to_step[4];      /* time-outs of steps 1..4, units of 16 word cycles */
    uint16_t cal_cfg;         /* CAL_CFG: [7:0] words a decision of the offset search, [15:8] settling words */
    uint16_t boost_cfg;       /* BOOST_CFG: [7:0] words a boost-search window, [15:8] settling words */
    uint16_t step2_cfg;       /* STEP2_CFG: [7:0] minimum valid error samples / 16, [15:8] settling window */
    uint16_t cdr_cfg;         /* CDR_CFG: [3:0] integral shift, [7:4] vote bias in step 3 */
    uint16_t poll_words;      /* word cycles between STATUS polls (0: 16) */
};

struct dabrel_result {
    int32_t step;             /* last step run (1..4) */
    int32_t cause;            /* its cause code (doc/registers.md), 0 when it ended done */
    int32_t status;           /* the last STATUS read */
    int32_t acc_err;          /* the last ACC_ERR read (DABREL_E_ACCESS: the refusal's code) */
    int32_t reads, writes;    /* accesses spent */
    int64_t waited_words;     /* word cycles spent in wait() */
    int32_t polls[4];         /* STATUS polls per step */
    int64_t budget_words;     /* the last step's hang budget in waited words, from its TO_STEPn */
    int32_t aborts;           /* CMD 0 written: a step left running, or one given up */
    int32_t boost_end;        /* STATUS.boost_end at the last read: step 3 stopped at code 0 or 15 */
    int32_t lost;             /* STATUS.lost at the last read */
    int32_t boost;            /* BOOST after a training that locked, else -1 */
};

/* The whole bring-up, steps 1 to 4. Aborts a step left running, sets CTRL.run keeping the host's bits, writes the
 * configuration, runs the steps, and once locked sets loop_en, dlev_en and checker_en keeping the rest.
 * Returns DABREL_OK when step 4 ended locked. */
int32_t dabrel_train(dabrel_read_fn rd, dabrel_write_fn wr, dabrel_wait_fn wt, const struct dabrel_cfg *cfg,
                     struct dabrel_result *res);

/* One step (1..4): read its TO_STEPn, start it, poll STATUS until it ends. Gives up (aborts, DABREL_E_HANG) after
 * the time-out plus a quarter and 16 polls of waited words; the polls' handshakes add their own time. */
int32_t dabrel_step(dabrel_read_fn rd, dabrel_write_fn wr, dabrel_wait_fn wt, int32_t step,
                    const struct dabrel_cfg *cfg, struct dabrel_result *res);

/* Checked register write: the address must exist, be writable, and the value fit its field; then the logic's
 * ACC_ERR is read back. Returns DABREL_OK or an error; on a refusal nothing is written. */
int32_t dabrel_write_checked(dabrel_read_fn rd, dabrel_write_fn wr, uint32_t addr, uint32_t value,
                             struct dabrel_result *res);

/* Text for an error code or a cause code. */
const char *dabrel_error_text(int32_t error);
const char *dabrel_cause_text(int32_t cause);

#ifdef __cplusplus
}
#endif
#endif
