/* ------------------------------------------------------------------------
 * cutlo_drv.h   Cutlo driver interface
 * ------------------------------------------------------------------------ */
#ifndef CUTLO_DRV_H
#define CUTLO_DRV_H

#include <stdint.h>

/* Every time-out is a count of status polls. One poll takes at least one
 * cycle of the logic clock (20.4 ns at a 98.2 MHz reference). */
#define CUTLO_START_POLLS        16u
#define CUTLO_CALIBRATE_POLLS    8192u
#define CUTLO_LOCK_POLLS         8192u

typedef enum {
    CUTLO_OK              =  0,
    CUTLO_ERR_ID          = -1,
    CUTLO_ERR_ARGUMENT    = -2,
    CUTLO_ERR_NOT_ENABLED = -3,
    CUTLO_ERR_NO_START    = -4,
    CUTLO_ERR_RANGE       = -5,
    CUTLO_ERR_TIMEOUT     = -6,
    CUTLO_ERR_READBACK    = -7,
    CUTLO_ERR_AMPLITUDE   = -8
} cutlo_result;

typedef struct {
    uint8_t status;
    uint8_t bank;
    uint8_t tail;
    uint8_t icp;
    int8_t  count;
} cutlo_state;

int         cutlo_probe(void);
int         cutlo_set_pump(unsigned code);
int         cutlo_enable(int auto_relock, unsigned timeout);
int         cutlo_calibrate(unsigned timeout);
int         cutlo_wait_lock(unsigned timeout);
void        cutlo_disable(void);
void        cutlo_read_state(cutlo_state *state);
unsigned    cutlo_polls(void);
const char *cutlo_result_name(int result);

#endif
