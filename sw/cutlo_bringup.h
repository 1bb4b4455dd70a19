/* ------------------------------------------------------------------------
 * cutlo_bringup.h   Cutlo bring-up sequence
 * ------------------------------------------------------------------------ */
#ifndef CUTLO_BRINGUP_H
#define CUTLO_BRINGUP_H

int cutlo_bringup(int recalibrate);

#endif
