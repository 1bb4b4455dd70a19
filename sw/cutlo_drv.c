/* ------------------------------------------------------------------------
 * cutlo_drv.c   Cutlo driver for enable, calibration and lock
 * ------------------------------------------------------------------------ */
#include "cutlo_drv.h"
#include "cutlo_regs.h"

static unsigned last_polls;
static uint8_t  last_status;

static uint8_t poll_status(unsigned *polls)
{
    ++*polls;
    last_status = cutlo_read(CUTLO_REG_STATUS);
    return last_status;
}

/* ------------------------------------------------------------------------
 * Search
 * ------------------------------------------------------------------------ */
/* out_of_range takes precedence over amp_error */
static int end_result(uint8_t status)
{
    if (status & CUTLO_STATUS_OUT_OF_RANGE) {
        return CUTLO_ERR_RANGE;
    }
    return (status & CUTLO_STATUS_AMP_ERROR) ? CUTLO_ERR_AMPLITUDE : CUTLO_OK;
}

/* The status read just after the write can still show the state from
 * before it, so busy must be seen once before its fall counts as the end
 * of the search. amp_error keeps the last sequence's value until the first
 * calibration of the new one starts, so only the final status counts. */
static int wait_search(unsigned timeout)
{
    unsigned polls = 0;
    uint8_t status;

    do {
        status = poll_status(&polls);
    } while (!(status & CUTLO_STATUS_BUSY) && polls < CUTLO_START_POLLS);
    if (!(status & CUTLO_STATUS_BUSY)) {
        last_polls = polls;
        return CUTLO_ERR_NO_START;
    }

    while (status & CUTLO_STATUS_BUSY) {
        if (status & CUTLO_STATUS_OUT_OF_RANGE) {
            break;
        }
        if (polls >= timeout) {
            last_polls = polls;
            return CUTLO_ERR_TIMEOUT;
        }
        status = poll_status(&polls);
    }
    last_polls = polls;
    return end_result(status);
}

/* ------------------------------------------------------------------------
 * Interface
 * ------------------------------------------------------------------------ */
int cutlo_probe(void)
{
    last_polls = 0;
    return cutlo_read(CUTLO_REG_ID) == CUTLO_ID_VALUE ? CUTLO_OK : CUTLO_ERR_ID;
}

int cutlo_set_pump(unsigned code)
{
    if (code > CUTLO_ICP_MASK) {
        return CUTLO_ERR_ARGUMENT;
    }
    cutlo_write(CUTLO_REG_ICP, (uint8_t)code);
    return (cutlo_read(CUTLO_REG_ICP) & CUTLO_ICP_MASK) == code ? CUTLO_OK : CUTLO_ERR_READBACK;
}

/* A new rising edge of en is what restarts the sequencer and clears the
 * out-of-range flag, so an enabled block is disabled first. */
int cutlo_enable(int auto_relock, unsigned timeout)
{
    uint8_t control = auto_relock ? CUTLO_CTRL_AUTO_RELOCK : 0u;

    if (timeout == 0) {
        return CUTLO_ERR_ARGUMENT;
    }
    if (cutlo_read(CUTLO_REG_CTRL) & CUTLO_CTRL_EN) {
        cutlo_write(CUTLO_REG_CTRL, control);
    }
    cutlo_write(CUTLO_REG_CTRL, control | CUTLO_CTRL_EN);
    return wait_search(timeout);
}

/* A block stopped out of range ignores cal_start and never shows busy,
 * so the flag is read before the write and again when no search starts. */
int cutlo_calibrate(unsigned timeout)
{
    uint8_t control = cutlo_read(CUTLO_REG_CTRL);
    unsigned polls = 0;
    int result;

    if (timeout == 0) {
        return CUTLO_ERR_ARGUMENT;
    }
    if (!(control & CUTLO_CTRL_EN)) {
        return CUTLO_ERR_NOT_ENABLED;
    }
    if (poll_status(&polls) & CUTLO_STATUS_OUT_OF_RANGE) {
        last_polls = polls;
        return CUTLO_ERR_RANGE;
    }
    cutlo_write(CUTLO_REG_CTRL, (uint8_t)(control | CUTLO_CTRL_CAL_START));
    result = wait_search(timeout);
    if (result == CUTLO_ERR_NO_START && (last_status & CUTLO_STATUS_OUT_OF_RANGE)) {
        return CUTLO_ERR_RANGE;
    }
    return result;
}

int cutlo_wait_lock(unsigned timeout)
{
    unsigned polls = 0;
    uint8_t status;

    if (timeout == 0) {
        return CUTLO_ERR_ARGUMENT;
    }
    if (!(cutlo_read(CUTLO_REG_CTRL) & CUTLO_CTRL_EN)) {
        last_polls = 0;
        return CUTLO_ERR_NOT_ENABLED;
    }
    for (;;) {
        status = poll_status(&polls);
        if (status & (CUTLO_STATUS_LOCK | CUTLO_STATUS_OUT_OF_RANGE)) {
            last_polls = polls;
            return end_result(status);
        }
        if (polls >= timeout) {
            last_polls = polls;
            return CUTLO_ERR_TIMEOUT;
        }
    }
}

void cutlo_disable(void)
{
    cutlo_write(CUTLO_REG_CTRL, 0u);
}

void cutlo_read_state(cutlo_state *state)
{
    state->status = cutlo_read(CUTLO_REG_STATUS);
    state->bank   = cutlo_read(CUTLO_REG_BANK) & CUTLO_BANK_MASK;
    state->tail   = cutlo_read(CUTLO_REG_TAIL) & CUTLO_TAIL_MASK;
    state->icp    = cutlo_read(CUTLO_REG_ICP) & CUTLO_ICP_MASK;
    state->count  = (int8_t)cutlo_read(CUTLO_REG_COUNT);
}

unsigned cutlo_polls(void)
{
    return last_polls;
}

const char *cutlo_result_name(int result)
{
    switch (result) {
    case CUTLO_OK:              return "CUTLO_OK";
    case CUTLO_ERR_ID:          return "CUTLO_ERR_ID";
    case CUTLO_ERR_ARGUMENT:    return "CUTLO_ERR_ARGUMENT";
    case CUTLO_ERR_NOT_ENABLED: return "CUTLO_ERR_NOT_ENABLED";
    case CUTLO_ERR_NO_START:    return "CUTLO_ERR_NO_START";
    case CUTLO_ERR_RANGE:       return "CUTLO_ERR_RANGE";
    case CUTLO_ERR_TIMEOUT:     return "CUTLO_ERR_TIMEOUT";
    case CUTLO_ERR_READBACK:    return "CUTLO_ERR_READBACK";
    case CUTLO_ERR_AMPLITUDE:   return "CUTLO_ERR_AMPLITUDE";
    default:                    return "CUTLO_ERR_UNKNOWN";
    }
}
