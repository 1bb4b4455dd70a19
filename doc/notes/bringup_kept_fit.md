# Bring-up on the kept fit

## 1. Failure

`make bringup BRINGUP_PARAMS=tests/cases/model_parameters_tt.json` on commit 57aa7af stopped before any simulation with "coldstart::pump_read: cannot read tests/cases/coldstart_pump.tsv".

## 2. Cause

The model bench writes the pump's output characteristic to its own table, coldstart_pump.tsv, beside model_parameters.json, and the cold start reads it from there when the parameter file holds no pump. Only the parameter file was copied into tests/cases/ (fit of commit 5cdf940, kept for the loop agreement test), so the table was missing.

## 3. Fix

tests/cases/coldstart_pump.tsv holds the characteristic from the pump deck of model/coldstart.tcl alone, run at tt on commit 57aa7af through the fit's runner (schematic pump and bias cell, one DC sweep of 61 points, 2.4 s). It is younger than the fit beside it, which the file's source field says. Its hold level is 0.5845 V. The file also gained the amplitude fields that the cold start now needs, with the swing estimate at tt (0.027 V a tail code at bank code 16, times exp(-0.0056 (bank - 16)), limited to 1.2 V, against 0.7 V), not a fit.

The table below gives `make bringup BRINGUP_PARAMS=tests/cases/model_parameters_tt.json` on commit 2d53e66 (model, tt), with and without `AMP_SCALE=0.3`.

| Run | Driver result | STATUS | Bank | Tail codes, first and second | Lock (us) | CPU (s) |
|---|---|---|---|---|---|---|
| AMP_SCALE=1 | CUTLO_OK | 0x01 | 26 | 25 and 27 | 20.54 | 8.8 |
| AMP_SCALE=0.3 | CUTLO_ERR_AMPLITUDE, tail 63 below threshold | 0x09 | 26 | 63 and 63 | 20.54 | 9.5 |

Both runs end on the codes that the file's tables give at bank codes 16 and 26, which the cold start checks.
