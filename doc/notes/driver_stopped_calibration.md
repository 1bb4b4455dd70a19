# Calibration of a stopped block

## 1. Cause

A block stopped out of range ignores cal_start, so STATUS keeps reading 0x04 and busy is never set. cutlo_calibrate wrote cal_start and waited for busy, and after CUTLO_START_POLLS polls it returned CUTLO_ERR_NO_START, which reports a block that never started rather than one that has stopped.

## 2. Fix

cutlo_calibrate reads STATUS before it writes cal_start, and returns CUTLO_ERR_RANGE without the write when out_of_range is set. A block can also stop between that read and the write. busy then never comes either, and a search that does not start while the last poll shows out_of_range also returns CUTLO_ERR_RANGE.

## 3. Test

The driver's scripted test (tests/cutlo_drv_test.c, run by `make test`) gives the three status sequences in the table below. The driver before the fix returned CUTLO_ERR_NO_START after 16 polls in the first two.

| STATUS reads | Result | Polls | Writes |
|---|---|---|---|
| 0x04 throughout | CUTLO_ERR_RANGE | 1 | none |
| 0x00, then 0x04 | CUTLO_ERR_RANGE | 16 | cal_start |
| 0x00 throughout | CUTLO_ERR_NO_START | 16 | cal_start |
