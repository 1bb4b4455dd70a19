/* ------------------------------------------------------------------------
 * cutlo_drv_test.c   Driver results against a scripted register block
 * ------------------------------------------------------------------------ */
#include <stdio.h>
#include <string.h>

#include "cutlo_drv.h"
#include "cutlo_regs.h"

/* ------------------------------------------------------------------------
 * Scripted register block
 * ------------------------------------------------------------------------ */
/* STATUS reads follow the script one poll at a time and repeat its last
 * entry. Writes are recorded in order. */
static uint8_t  registers[16];
static uint8_t  script[64];
static unsigned script_length;
static unsigned script_index;
static unsigned status_reads;
static uint8_t  writes[16][2];
static unsigned write_count;
static int      icp_stuck;

static void reset_block(const uint8_t *status, unsigned length)
{
    memset(registers, 0, sizeof registers);
    registers[CUTLO_REG_ID] = CUTLO_ID_VALUE;
    registers[CUTLO_REG_ICP] = 1;
    memcpy(script, status, length);
    script_length = length;
    script_index = 0;
    status_reads = 0;
    write_count = 0;
    icp_stuck = 0;
}

uint8_t cutlo_bus_read(unsigned address)
{
    if (address == CUTLO_REG_STATUS) {
        uint8_t value = script[script_index];
        ++status_reads;
        if (script_index + 1 < script_length) {
            ++script_index;
        }
        return value;
    }
    if (address == CUTLO_REG_CTRL) {
        return registers[address] & (uint8_t)~CUTLO_CTRL_CAL_START;
    }
    return registers[address & 0xfu];
}

void cutlo_bus_write(unsigned address, uint8_t value)
{
    if (write_count < 16) {
        writes[write_count][0] = (uint8_t)address;
        writes[write_count][1] = value;
        ++write_count;
    }
    if (address == CUTLO_REG_ICP && icp_stuck) {
        return;
    }
    registers[address & 0xfu] = value;
}

/* ------------------------------------------------------------------------
 * Checks
 * ------------------------------------------------------------------------ */
static int failures;

static void expect(const char *name, int got, int wanted)
{
    if (got != wanted) {
        printf("FAIL %s: got %d, wanted %d\n", name, got, wanted);
        ++failures;
    } else {
        printf("ok   %s\n", name);
    }
}

#define BUSY  CUTLO_STATUS_BUSY
#define LOCK  CUTLO_STATUS_LOCK
#define RANGE CUTLO_STATUS_OUT_OF_RANGE
#define AMP   CUTLO_STATUS_AMP_ERROR

int main(void)
{
    /* Probe and pump */
    reset_block((const uint8_t[]){0}, 1);
    expect("probe reads the ID", cutlo_probe(), CUTLO_OK);
    registers[CUTLO_REG_ID] = 0x4d;
    expect("probe refuses another ID", cutlo_probe(), CUTLO_ERR_ID);

    reset_block((const uint8_t[]){0}, 1);
    expect("pump code 3", cutlo_set_pump(3), CUTLO_OK);
    expect("pump code 3 written", registers[CUTLO_REG_ICP], 3);
    expect("pump code 4 refused", cutlo_set_pump(4), CUTLO_ERR_ARGUMENT);
    icp_stuck = 1;
    expect("pump code not taken", cutlo_set_pump(2), CUTLO_ERR_READBACK);

    /* Enable */
    reset_block((const uint8_t[]){0, BUSY, BUSY, BUSY, LOCK}, 5);
    expect("enable ends at lock", cutlo_enable(1, 100), CUTLO_OK);
    expect("enable polls", (int)cutlo_polls(), 5);
    expect("enable writes en and auto_relock", writes[0][1], CUTLO_CTRL_EN | CUTLO_CTRL_AUTO_RELOCK);

    reset_block((const uint8_t[]){BUSY, BUSY, RANGE}, 3);
    expect("enable ends out of range", cutlo_enable(0, 100), CUTLO_ERR_RANGE);
    expect("enable without auto_relock", writes[0][1], CUTLO_CTRL_EN);

    reset_block((const uint8_t[]){BUSY, BUSY | RANGE}, 2);
    expect("out of range while busy", cutlo_enable(0, 100), CUTLO_ERR_RANGE);

    reset_block((const uint8_t[]){BUSY}, 1);
    expect("enable times out", cutlo_enable(0, 50), CUTLO_ERR_TIMEOUT);
    expect("time-out after its polls", (int)cutlo_polls(), 50);

    reset_block((const uint8_t[]){0}, 1);
    expect("logic that never starts", cutlo_enable(0, 50), CUTLO_ERR_NO_START);
    expect("start polls", (int)cutlo_polls(), (int)CUTLO_START_POLLS);

    /* A stale out-of-range flag before busy is not the answer */
    reset_block((const uint8_t[]){RANGE, BUSY, LOCK}, 3);
    expect("stale flag before busy", cutlo_enable(0, 100), CUTLO_OK);

    reset_block((const uint8_t[]){BUSY, LOCK}, 2);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("enable of an enabled block", cutlo_enable(0, 100), CUTLO_OK);
    expect("en cleared first", writes[0][1], 0);
    expect("then set", writes[1][1], CUTLO_CTRL_EN);
    expect("enable refuses no time-out", cutlo_enable(0, 0), CUTLO_ERR_ARGUMENT);

    /* Amplitude: only the status that ends the sequence counts */
    reset_block((const uint8_t[]){0, BUSY, BUSY | AMP, LOCK | AMP}, 4);
    expect("enable ends at lock with amp_error", cutlo_enable(1, 100), CUTLO_ERR_AMPLITUDE);
    expect("its polls", (int)cutlo_polls(), 4);
    reset_block((const uint8_t[]){AMP, BUSY | AMP, BUSY, LOCK}, 4);
    expect("stale amp_error before the first calibration", cutlo_enable(1, 100), CUTLO_OK);
    reset_block((const uint8_t[]){BUSY, BUSY | AMP, RANGE | AMP}, 3);
    expect("out of range before amp_error", cutlo_enable(1, 100), CUTLO_ERR_RANGE);
    reset_block((const uint8_t[]){BUSY | AMP}, 1);
    expect("amp_error while busy is no end", cutlo_enable(1, 50), CUTLO_ERR_TIMEOUT);

    /* Calibration */
    reset_block((const uint8_t[]){LOCK, BUSY, LOCK}, 3);
    expect("calibration needs en", cutlo_calibrate(100), CUTLO_ERR_NOT_ENABLED);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN | CUTLO_CTRL_AUTO_RELOCK;
    expect("calibration ends at lock", cutlo_calibrate(100), CUTLO_OK);
    expect("calibration keeps en and auto_relock", writes[0][1],
           CUTLO_CTRL_EN | CUTLO_CTRL_CAL_START | CUTLO_CTRL_AUTO_RELOCK);
    reset_block((const uint8_t[]){0, BUSY, BUSY, RANGE}, 4);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("calibration out of range", cutlo_calibrate(100), CUTLO_ERR_RANGE);

    reset_block((const uint8_t[]){LOCK, BUSY, LOCK | AMP}, 3);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("calibration ends with amp_error", cutlo_calibrate(100), CUTLO_ERR_AMPLITUDE);
    reset_block((const uint8_t[]){LOCK | AMP, BUSY | AMP, BUSY, LOCK}, 4);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("calibration clears amp_error", cutlo_calibrate(100), CUTLO_OK);

    /* DR-34: a block stopped out of range ignores cal_start */
    reset_block((const uint8_t[]){RANGE | AMP}, 1);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("calibration of a stopped block", cutlo_calibrate(100), CUTLO_ERR_RANGE);
    expect("no cal_start written to a stopped block", (int)write_count, 0);
    expect("stopped block polls", (int)cutlo_polls(), 1);
    reset_block((const uint8_t[]){0, RANGE}, 2);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("block stopped as cal_start is written", cutlo_calibrate(100), CUTLO_ERR_RANGE);
    expect("its start polls", (int)cutlo_polls(), (int)CUTLO_START_POLLS);
    reset_block((const uint8_t[]){0}, 1);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("calibration that never starts", cutlo_calibrate(100), CUTLO_ERR_NO_START);

    /* Lock */
    reset_block((const uint8_t[]){BUSY, BUSY, LOCK}, 3);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("lock", cutlo_wait_lock(10), CUTLO_OK);
    expect("lock polls", (int)cutlo_polls(), 3);
    reset_block((const uint8_t[]){BUSY, RANGE}, 2);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("lock out of range", cutlo_wait_lock(10), CUTLO_ERR_RANGE);
    reset_block((const uint8_t[]){BUSY | AMP, BUSY, LOCK | AMP}, 3);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("lock with amp_error", cutlo_wait_lock(10), CUTLO_ERR_AMPLITUDE);
    expect("lock with amp_error polls", (int)cutlo_polls(), 3);
    reset_block((const uint8_t[]){BUSY | AMP, RANGE | AMP}, 2);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("lock out of range before amp_error", cutlo_wait_lock(10), CUTLO_ERR_RANGE);
    reset_block((const uint8_t[]){BUSY}, 1);
    registers[CUTLO_REG_CTRL] = CUTLO_CTRL_EN;
    expect("lock times out", cutlo_wait_lock(10), CUTLO_ERR_TIMEOUT);
    expect("lock time-out polls", (int)cutlo_polls(), 10);
    reset_block((const uint8_t[]){BUSY}, 1);
    expect("lock on a disabled block", cutlo_wait_lock(10), CUTLO_ERR_NOT_ENABLED);
    expect("disabled block polls", (int)cutlo_polls(), 0);
    expect("disabled block status reads", (int)status_reads, 0);

    /* State */
    reset_block((const uint8_t[]){LOCK}, 1);
    registers[CUTLO_REG_BANK] = 0xdc;
    registers[CUTLO_REG_TAIL] = 0xe5;
    registers[CUTLO_REG_COUNT] = 0xfe;
    {
        cutlo_state state;
        cutlo_read_state(&state);
        expect("state bank masked", state.bank, 0x1c);
        expect("state tail six bits", state.tail, 0x25);
        expect("state count signed", state.count, -2);
        expect("state status", state.status, LOCK);
    }
    expect("result names", strcmp(cutlo_result_name(CUTLO_ERR_RANGE), "CUTLO_ERR_RANGE"), 0);
    expect("amplitude name", strcmp(cutlo_result_name(CUTLO_ERR_AMPLITUDE), "CUTLO_ERR_AMPLITUDE"), 0);

    printf("%d failed\n", failures);
    return failures ? 1 : 0;
}
