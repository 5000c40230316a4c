/* Dabrel training code (see train.h): the specification's bring-up over read, write and wait callbacks.
 *
 * Order (specification, "C training code"; doc/registers.md, "Training"):
 *   step 1  offset calibration (the logic raises cal, forces dlev to 0, holds dlev adaptation)
 *   step 2  CDR lock with threshold adaptation at the middle boost code (the sequencer sets code 8)
 *   step 3  boost search with the loop running, on the sign of the residual first post-cursor
 *   step 4  re-convergence: ends at 256 error-free PRBS7 words
 *   CTRL <- run | loop_en | dlev_en | checker_en   (the loops keep running once training is over)
 * Each step: CMD <- n, then STATUS is polled every poll_words word cycles until busy falls; done goes on, fail
 * returns DABREL_E_STEP with the step and its cause. A step that stays busy past its own time-out (TO_STEPn x 16
 * words: the configured value, else the reset value) plus a quarter and 64 polls returns DABREL_E_HANG. Time-out registers and the search
 * windows are written only when the configuration asks (each access costs a register handshake of model time).
 *
 * Build: gcc -O2 -fPIC -shared -o libdabrel_train.so train.c   (sw/Makefile; no -march=native)
 */
#include "train.h"

#include "dabrel_regs.h"   /* generated from model/regmap.py (tools/gen_regs_h.py) */

#include <stddef.h>

#define ST_BUSY(s)   (((s) & DABREL_ST_BUSY) != 0)
#define ST_DONE(s)   (((s) & DABREL_ST_DONE) != 0)
#define ST_FAIL(s)   (((s) & DABREL_ST_FAIL) != 0)
#define ST_LOCKED(s) (((s) & DABREL_ST_LOCKED) != 0)

/* Access and range of every register (doc/registers.md; the same rules as model/regmap.py's in_range).
 * max = largest value; min = smallest; low8_min = smallest value of bits 7:0 (window fields); hi8_min likewise. */
enum { NONE = 0, RO = 1, RW = 2, WO = 3 };
struct reg { uint8_t access; uint32_t max; uint32_t min; uint32_t low8_min; uint32_t hi8_min; };

static struct reg reg_info(uint32_t addr)
{
    struct reg r = {NONE, 0, 0, 0, 0};
    switch (addr) {
    case DABREL_ID: r.access = RO; r.max = 0xFFFF; break;
    case DABREL_CTRL: r.access = RW; r.max = 0x1F; break;
    case DABREL_CMD: r.access = WO; r.max = 4; break;
    case DABREL_STATUS: r.access = RO; r.max = 0xFFFF; break;
    case DABREL_BOOST: r.access = RW; r.max = 15; break;
    case DABREL_DLEV: r.access = RW; r.max = 255; break;   /* dlev[7:0] (review F2) */
    case DABREL_TRIM_D0: case DABREL_TRIM_D1: case DABREL_TRIM_E0: case DABREL_TRIM_E1:
        r.access = RW; r.max = 255; break;
    case DABREL_PI_CODE: r.access = RW; r.max = 63; break;
    case DABREL_CDR_INT: r.access = RW; r.max = 0xFFFF; break;
    case DABREL_CDR_CFG: r.access = RW; r.max = 0xFF; break;   /* and ki (bits 3:0) <= CDR_INT_FRAC */
    case DABREL_TO_STEP1: case DABREL_TO_STEP2: case DABREL_TO_STEP3: case DABREL_TO_STEP4:
        r.access = RW; r.max = 0xFFFF; r.min = 1; break;
    case DABREL_CAL_CFG: case DABREL_BOOST_CFG: r.access = RW; r.max = 0xFFFF; r.low8_min = 1; break;
    case DABREL_STEP2_CFG: r.access = RW; r.max = 0xFFFF; r.hi8_min = 1; break;
    case DABREL_STEP2_LIM: r.access = RW; r.max = 0xFFFF; break;
    case DABREL_PRBS_ERR: case DABREL_PRBS_RUN: case DABREL_WTIME_LO: case DABREL_WTIME_HI: case DABREL_CAUSES:
    case DABREL_ACC_ERR:
        r.access = RO; r.max = 0xFFFF; break;
    default: break;
    }
    return r;
}

static int32_t rd_reg(dabrel_read_fn rd, uint32_t addr, uint32_t *value, struct dabrel_result *res)
{
    int32_t v = rd(addr);
    res->reads++;
    if (v < 0)
        return DABREL_E_BUS;
    *value = (uint32_t)v & 0xFFFFu;
    return DABREL_OK;
}

/* A write the training itself makes: range and access are checked here, no ACC_ERR read-back (it would cost a
 * handshake per write; the steps' STATUS reports what went wrong). */
static int32_t wr_reg(dabrel_write_fn wr, uint32_t addr, uint32_t value, struct dabrel_result *res)
{
    struct reg r = reg_info(addr);
    if (r.access == NONE)
        return DABREL_E_NOREG;
    if (r.access == RO)
        return DABREL_E_READONLY;
    if (value > r.max || value < r.min || (value & 0xFFu) < r.low8_min || (value >> 8) < r.hi8_min)
        return DABREL_E_RANGE;
    if (addr == DABREL_CDR_CFG && (value & 0xFu) > DABREL_CDR_INT_FRAC)
        return DABREL_E_RANGE;
    res->writes++;
    return wr(addr, value) < 0 ? DABREL_E_BUS : DABREL_OK;
}

static int32_t wait_words(dabrel_wait_fn wt, uint32_t words, struct dabrel_result *res)
{
    res->waited_words += words;
    return wt(words) < 0 ? DABREL_E_BUS : DABREL_OK;
}

int32_t dabrel_write_checked(dabrel_read_fn rd, dabrel_write_fn wr, uint32_t addr, uint32_t value,
                             struct dabrel_result *res)
{
    struct dabrel_result scratch = {0};
    uint32_t err;
    int32_t rc;
    if (!rd || !wr)
        return DABREL_E_ARG;
    if (!res)
        res = &scratch;
    rc = wr_reg(wr, addr, value, res);
    if (rc != DABREL_OK)
        return rc;
    rc = rd_reg(rd, DABREL_ACC_ERR, &err, res);
    if (rc != DABREL_OK)
        return rc;
    if (err) {
        res->acc_err = (int32_t)err;
        return DABREL_E_ACCESS;
    }
    return DABREL_OK;
}

static const uint32_t to_reg[4] = {DABREL_TO_STEP1, DABREL_TO_STEP2, DABREL_TO_STEP3, DABREL_TO_STEP4};

int32_t dabrel_step(dabrel_read_fn rd, dabrel_write_fn wr, dabrel_wait_fn wt, int32_t step,
                    const struct dabrel_cfg *cfg, struct dabrel_result *res)
{
    static const uint32_t to_reset[4] = {DABREL_RESET_TO_STEP1, DABREL_RESET_TO_STEP2, DABREL_RESET_TO_STEP3,
                                         DABREL_RESET_TO_STEP4};
    uint32_t status = 0, timeout, poll;
    uint64_t budget, spent = 0;
    int32_t rc;
    if (!rd || !wr || !wt || !cfg || !res || step < 1 || step > 4)
        return DABREL_E_ARG;
    poll = cfg->poll_words ? cfg->poll_words : 16;
    res->step = step;
    res->cause = 0;
    /* the step's own time-out (the configured one, else the logic's reset value): the C side waits that long
     * plus a quarter and 64 polls before it calls the step hung */
    timeout = cfg->to_step[step - 1] ? cfg->to_step[step - 1] : to_reset[step - 1];
    budget = (uint64_t)timeout * 16u * 5u / 4u + 64u * poll;
    rc = wr_reg(wr, DABREL_CMD, (uint32_t)step, res);
    if (rc != DABREL_OK)
        return rc;
    for (;;) {
        rc = wait_words(wt, poll, res);
        if (rc != DABREL_OK)
            return rc;
        spent += poll;
        rc = rd_reg(rd, DABREL_STATUS, &status, res);
        if (rc != DABREL_OK)
            return rc;
        res->polls[step - 1]++;
        res->status = (int32_t)status;
        if (!ST_BUSY(status) && (uint32_t)DABREL_ST_STEP(status) == (uint32_t)step && (ST_DONE(status) || ST_FAIL(status)))
            break;
        if (spent > budget)
            return DABREL_E_HANG;
    }
    if (ST_FAIL(status)) {
        res->cause = (int32_t)DABREL_ST_CAUSE(status);
        return DABREL_E_STEP;
    }
    if (step == 4 && !ST_LOCKED(status)) {
        res->cause = (int32_t)DABREL_ST_CAUSE(status);
        return DABREL_E_STEP;
    }
    return DABREL_OK;
}

int32_t dabrel_train(dabrel_read_fn rd, dabrel_write_fn wr, dabrel_wait_fn wt, const struct dabrel_cfg *cfg,
                     struct dabrel_result *res)
{
    uint32_t id = 0;
    int32_t rc, k;
    if (!rd || !wr || !wt || !cfg || !res)
        return DABREL_E_ARG;
    rc = rd_reg(rd, DABREL_ID, &id, res);
    if (rc != DABREL_OK)
        return rc;
    if (id != DABREL_ID_VALUE)
        return DABREL_E_ID;
    /* configuration the host asked for (zero: the logic's reset default stands) */
    for (k = 0; k < 4; k++)
        if (cfg->to_step[k] && (rc = wr_reg(wr, to_reg[k], cfg->to_step[k], res)) != DABREL_OK)
            return rc;
    if (cfg->cal_cfg && (rc = wr_reg(wr, DABREL_CAL_CFG, cfg->cal_cfg, res)) != DABREL_OK)
        return rc;
    if (cfg->boost_cfg && (rc = wr_reg(wr, DABREL_BOOST_CFG, cfg->boost_cfg, res)) != DABREL_OK)
        return rc;
    if (cfg->step2_cfg && (rc = wr_reg(wr, DABREL_STEP2_CFG, cfg->step2_cfg, res)) != DABREL_OK)
        return rc;
    if (cfg->cdr_cfg && (rc = wr_reg(wr, DABREL_CDR_CFG, cfg->cdr_cfg, res)) != DABREL_OK)
        return rc;
    /* steps 1..4 (CTRL's reset value has run = 1); step 2 starts at the middle boost code, which the sequencer sets
     * itself (doc/registers.md) */
    for (k = 1; k <= 4; k++) {
        rc = dabrel_step(rd, wr, wt, k, cfg, res);
        if (rc != DABREL_OK)
            return rc;
    }
    /* locked: the loop, dlev adaptation and the checker keep running outside training */
    return wr_reg(wr, DABREL_CTRL, DABREL_CTRL_RUN | DABREL_CTRL_LOOP_EN | DABREL_CTRL_DLEV_EN | DABREL_CTRL_CHECKER_EN,
                  res);
}

const char *dabrel_error_text(int32_t error)
{
    switch (error) {
    case DABREL_OK: return "ok";
    case DABREL_E_BUS: return "register access failed (callback)";
    case DABREL_E_ID: return "ID register is not 0xDAB7";
    case DABREL_E_RANGE: return "value out of the field's range (refused, nothing written)";
    case DABREL_E_READONLY: return "write to a read-only register (refused, nothing written)";
    case DABREL_E_NOREG: return "no register at this address (refused)";
    case DABREL_E_ACCESS: return "the logic reported an access error (ACC_ERR)";
    case DABREL_E_STEP: return "a training step failed (see step and cause)";
    case DABREL_E_HANG: return "a training step stayed busy past its time-out";
    case DABREL_E_ARG: return "bad argument";
    default: return "unknown error";
    }
}

const char *dabrel_cause_text(int32_t cause)
{
    static const char *text[] = {"none", "step 1 time-out", "input not quiet", "step 2 time-out: loop or dlev not settled",
                                 "step 2: too few valid error samples", "step 3: boost at limit", "step 3 time-out",
                                 "step 4 time-out: no run of 256 error-free words", "aborted"};
    return (cause >= 0 && cause <= 8) ? text[cause] : "unknown cause";
}
