/* ------------------------------------------------------------------------
 * cutlo_bringup.c   Cold start of Cutlo with a report of each step
 * ------------------------------------------------------------------------ */
#include <stdio.h>

#include "cutlo_bringup.h"
#include "cutlo_drv.h"

#define BRINGUP_PUMP_CODE 1u

static int report(const char *step, int result)
{
    printf("cutlo: %-9s %-21s polls %u\n", step, cutlo_result_name(result), cutlo_polls());
    fflush(stdout);
    return result;
}

/* Returns the first result that is not CUTLO_OK, or CUTLO_OK after lock.
 * With recalibrate set, a locked loop is calibrated again and must lock
 * again. CUTLO_ERR_AMPLITUDE also comes after lock. */
int cutlo_bringup(int recalibrate)
{
    cutlo_state state;
    int result;

    result = report("probe", cutlo_probe());
    if (result == CUTLO_OK) {
        result = report("pump", cutlo_set_pump(BRINGUP_PUMP_CODE));
    }
    if (result == CUTLO_OK) {
        result = report("enable", cutlo_enable(1, CUTLO_CALIBRATE_POLLS));
    }
    if (result == CUTLO_OK) {
        result = report("lock", cutlo_wait_lock(CUTLO_LOCK_POLLS));
    }
    if (recalibrate && result == CUTLO_OK) {
        result = report("calibrate", cutlo_calibrate(CUTLO_CALIBRATE_POLLS));
    }
    if (recalibrate && result == CUTLO_OK) {
        result = report("relock", cutlo_wait_lock(CUTLO_LOCK_POLLS));
    }

    cutlo_read_state(&state);
    printf("cutlo: state     status 0x%02x bank %u tail %u icp %u count %d\n",
           state.status, state.bank, state.tail, state.icp, state.count);

    /* The loop locks on the end code, with a swing outside the window */
    if (result == CUTLO_ERR_AMPLITUDE) {
        printf("cutlo: amplitude tail %u %s threshold\n", state.tail,
               state.tail == 0 ? "above" : "below");
    }
    printf("cutlo: result    %s\n", cutlo_result_name(result));
    fflush(stdout);
    return result;
}
