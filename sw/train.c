/* Dabrel training code: the specification's bring-up over read, write and wait callbacks (see train.h). */
#include "train.h"

#include "dabrel_regs.h"   /* generated from model/regmap.py (tools/gen_regs_h.py) */

#include <stddef.h>

#define ST_BUSY(s)   (((s) & DABREL_ST_BUSY) != 0)
#define ST_DONE(s)   (((s) & DABREL_ST_DONE) != 0)
#define ST_FAIL(s)   (((s) & DABREL_ST_FAIL) != 0)
#define ST_LOCKED(s) (((s) & DABREL_ST_LOCKED) != 0)

#define POLL_WORDS     16u   /* default poll interval */
#define SPARE_POLLS    16u   /* polls allowed past a step's own time-out and its quarter */
#define CTRL_TRAINED   (DABREL_CTRL_LOOP_EN | DABREL_CTRL_DLEV_EN | DABREL_CTRL_CHECKER_EN)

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
    case DABREL_CDR_INT: r.access = RW; r.max = 0xFFFF; break;   /* and within +-CDR_INT_LIM */
    case DABREL_CDR_CFG: r.access = RW; r.max = 0xFF; break;     /* and ki (bits 3:0) <= CDR_INT_FRAC */
    case DABREL_TO_STEP1: case DABREL_TO_STEP2: case DABREL_TO_STEP3:
        r.access = RW; r.max = 0xFFFF; r.min = 1; break;
    case DABREL_TO_STEP4:   /* step 4 needs its 256-word run */
        r.access = RW; r.max = 0xFFFF; r.min = DABREL_LOCK_RUN_WORDS / 16; break;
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
    if (addr == DABREL_STATUS) {
        res->status = (int32_t)*value;
        res->boost_end = (*value & DABREL_ST_BOOST_END) != 0;
        res->lost = (*value & DABREL_ST_LOST) != 0;
    }
    return DABREL_OK;
}

/* Range and access are checked here before anything reaches the port; the pairs of registers that must agree
 * (a time-out against its step's window) only the logic can judge, through ACC_ERR. */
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
    if (addr == DABREL_CDR_INT) {
        int32_t v = (value & 0x8000u) ? (int32_t)value - 0x10000 : (int32_t)value;
        if (v > DABREL_CDR_INT_LIM || v < -DABREL_CDR_INT_LIM)
            return DABREL_E_RANGE;
    }
    res->writes++;
    return wr(addr, value) < 0 ? DABREL_E_BUS : DABREL_OK;
}

/* a write, then ACC_ERR */
static int32_t wr_checked(dabrel_read_fn rd, dabrel_write_fn wr, uint32_t addr, uint32_t value,
                          struct dabrel_result *res)
{
    uint32_t err;
    int32_t rc = wr_reg(wr, addr, value, res);
    if (rc != DABREL_OK)
        return rc;
    rc = rd_reg(rd, DABREL_ACC_ERR, &err, res);
    if (rc != DABREL_OK)
        return rc;
    res->acc_err = (int32_t)err;
    return err ? DABREL_E_ACCESS : DABREL_OK;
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
    if (!rd || !wr)
        return DABREL_E_ARG;
    return wr_checked(rd, wr, addr, value, res ? res : &scratch);
}

/* CMD 0, then STATUS: busy must have fallen (the write is served before its handshake ends) */
static int32_t abort_step(dabrel_read_fn rd, dabrel_write_fn wr, struct dabrel_result *res)
{
    uint32_t status;
    int32_t rc = wr_reg(wr, DABREL_CMD, 0, res);
    if (rc != DABREL_OK)
        return rc;
    res->aborts++;
    rc = rd_reg(rd, DABREL_STATUS, &status, res);
    if (rc != DABREL_OK)
        return rc;
    return ST_BUSY(status) ? DABREL_E_HANG : DABREL_OK;
}

static const uint32_t to_reg[4] = {DABREL_TO_STEP1, DABREL_TO_STEP2, DABREL_TO_STEP3, DABREL_TO_STEP4};

int32_t dabrel_step(dabrel_read_fn rd, dabrel_write_fn wr, dabrel_wait_fn wt, int32_t step,
                    const struct dabrel_cfg *cfg, struct dabrel_result *res)
{
    uint32_t status = 0, timeout, poll;
    uint64_t budget, spent = 0;
    int32_t rc;
    if (!rd || !wr || !wt || !cfg || !res || step < 1 || step > 4)
        return DABREL_E_ARG;
    poll = cfg->poll_words ? cfg->poll_words : POLL_WORDS;
    res->step = step;
    res->cause = 0;
    /* hang budget from the step's own time-out as the logic holds it */
    rc = rd_reg(rd, to_reg[step - 1], &timeout, res);
    if (rc != DABREL_OK)
        return rc;
    budget = (uint64_t)timeout * 16u * 5u / 4u + SPARE_POLLS * poll;
    res->budget_words = (int64_t)budget;
    /* CMD n is checked through STATUS: step n busy or ended */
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
        if ((uint32_t)DABREL_ST_STEP(status) != (uint32_t)step ||
            (!ST_BUSY(status) && !ST_DONE(status) && !ST_FAIL(status))) {
            /* not our step: a refused command (ACC_ERR says so) or a lane reset (STATUS cleared) */
            uint32_t err = 0;
            rc = rd_reg(rd, DABREL_ACC_ERR, &err, res);
            if (rc != DABREL_OK)
                return rc;
            res->acc_err = (int32_t)err;
            return err ? DABREL_E_ACCESS : DABREL_E_RESET;
        }
        if (!ST_BUSY(status))
            break;
        if (spent > budget) {
            /* give up: abort, so that cal falls and the next training's commands are taken */
            rc = abort_step(rd, wr, res);
            return rc == DABREL_E_BUS ? rc : DABREL_E_HANG;
        }
    }
    res->cause = (int32_t)DABREL_ST_CAUSE(status);
    if (ST_FAIL(status) || (step == 4 && !ST_LOCKED(status)))
        return DABREL_E_STEP;
    return DABREL_OK;
}

/* the host's configuration; a time-out refused against its step's old window goes again after the windows */
static int32_t write_cfg(dabrel_read_fn rd, dabrel_write_fn wr, const struct dabrel_cfg *cfg,
                         struct dabrel_result *res)
{
    const uint32_t win_reg[3] = {DABREL_CAL_CFG, DABREL_BOOST_CFG, DABREL_STEP2_CFG};
    const uint32_t win_val[3] = {cfg->cal_cfg, cfg->boost_cfg, cfg->step2_cfg};
    int deferred[4] = {0, 0, 0, 0};
    int32_t rc, k;
    for (k = 0; k < 4; k++) {
        if (!cfg->to_step[k])
            continue;
        rc = wr_checked(rd, wr, to_reg[k], cfg->to_step[k], res);
        if (rc == DABREL_E_ACCESS && res->acc_err == DABREL_ERR_RANGE)
            deferred[k] = 1;
        else if (rc != DABREL_OK)
            return rc;
    }
    for (k = 0; k < 3; k++)
        if (win_val[k] && (rc = wr_checked(rd, wr, win_reg[k], win_val[k], res)) != DABREL_OK)
            return rc;
    for (k = 0; k < 4; k++)
        if (deferred[k] && (rc = wr_checked(rd, wr, to_reg[k], cfg->to_step[k], res)) != DABREL_OK)
            return rc;
    if (cfg->cdr_cfg && (rc = wr_checked(rd, wr, DABREL_CDR_CFG, cfg->cdr_cfg, res)) != DABREL_OK)
        return rc;
    return DABREL_OK;
}

int32_t dabrel_train(dabrel_read_fn rd, dabrel_write_fn wr, dabrel_wait_fn wt, const struct dabrel_cfg *cfg,
                     struct dabrel_result *res)
{
    uint32_t id = 0, status = 0, ctrl = 0, boost = 0;
    int32_t rc, k;
    if (!rd || !wr || !wt || !cfg || !res)
        return DABREL_E_ARG;
    res->boost = -1;
    rc = rd_reg(rd, DABREL_ID, &id, res);
    if (rc != DABREL_OK)
        return rc;
    if (id != DABREL_ID_VALUE)
        return DABREL_E_ID;
    /* a step left running (an earlier training that hung): abort it */
    rc = rd_reg(rd, DABREL_STATUS, &status, res);
    if (rc != DABREL_OK)
        return rc;
    if (ST_BUSY(status) && (rc = abort_step(rd, wr, res)) != DABREL_OK)
        return rc;
    /* run set, the host's other bits kept */
    rc = rd_reg(rd, DABREL_CTRL, &ctrl, res);
    if (rc != DABREL_OK)
        return rc;
    if (!(ctrl & DABREL_CTRL_RUN) && (rc = wr_checked(rd, wr, DABREL_CTRL, ctrl | DABREL_CTRL_RUN, res)) != DABREL_OK)
        return rc;
    rc = write_cfg(rd, wr, cfg, res);
    if (rc != DABREL_OK)
        return rc;
    /* steps 1..4; step 2 sets the middle boost code itself */
    for (k = 1; k <= 4; k++) {
        rc = dabrel_step(rd, wr, wt, k, cfg, res);
        if (rc != DABREL_OK)
            return rc;
    }
    /* locked: loop, dlev adaptation and checker keep running */
    rc = rd_reg(rd, DABREL_CTRL, &ctrl, res);
    if (rc != DABREL_OK)
        return rc;
    rc = wr_checked(rd, wr, DABREL_CTRL, ctrl | DABREL_CTRL_RUN | CTRL_TRAINED, res);
    if (rc != DABREL_OK)
        return rc;
    /* flags after the write */
    rc = rd_reg(rd, DABREL_BOOST, &boost, res);
    if (rc != DABREL_OK)
        return rc;
    res->boost = (int32_t)boost;
    return rd_reg(rd, DABREL_STATUS, &status, res);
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
    case DABREL_E_HANG: return "a training step stayed busy past its budget (aborted)";
    case DABREL_E_ARG: return "bad argument";
    case DABREL_E_RESET: return "the lane was reset during a step";
    default: return "unknown error";
    }
}

const char *dabrel_cause_text(int32_t cause)
{
    static const char *text[] = {"none", "step 1 time-out", "input not quiet", "step 2 time-out: loop or dlev not settled",
                                 "step 2: too few valid error samples", "not used", "step 3 time-out",
                                 "step 4 time-out: no run of 256 error-free words", "aborted"};
    return (cause >= 0 && cause <= 8) ? text[cause] : "unknown cause";
}
