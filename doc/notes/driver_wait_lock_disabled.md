# Lock wait on a disabled block

## 1. Cause

cutlo_wait_lock polled STATUS until lock, out_of_range or its time-out. A disabled block shows neither flag, so the call spent every poll it was given and returned CUTLO_ERR_TIMEOUT, which a caller reads as a loop that failed to lock.

## 2. Fix

cutlo_wait_lock reads CTRL first and returns CUTLO_ERR_NOT_ENABLED, with no status poll, when en is clear. The other results are unchanged.

## 3. Test

In the driver's scripted test (tests/cutlo_drv_test.c) a block with CTRL at 0 and STATUS at 0x02 gives CUTLO_ERR_NOT_ENABLED with no STATUS read, where the driver before the fix returned CUTLO_ERR_TIMEOUT after 10 polls. The lock, out-of-range and time-out cases now run with en set.
