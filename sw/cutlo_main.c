/* ------------------------------------------------------------------------
 * cutlo_main.c   Bring-up program for the chip's processor
 * ------------------------------------------------------------------------ */
#include "cutlo_bringup.h"
#include "cutlo_drv.h"

int main(void)
{
    return cutlo_bringup(0) == CUTLO_OK ? 0 : 1;
}
