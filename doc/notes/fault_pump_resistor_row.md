# Planted fault pump_resistor: the row that catches it

## 1. Failure

The planted fault tests/faults/pump_resistor.patch draws both current-setting resistors of the pump as rhigh, so the pump current falls to under a fifth. It was caught by bandwidth_low on the model bench. Once the model evaluated every band at its own lock voltage, bandwidth_low is missed at ss without the fault (0.5792 MHz at band 12), and the whole sign-off run on commit bd86795 failed its faults check: a row that fails without the fault can catch nothing.

## 2. Fix

The fault is caught by icp_r1 on the pump bench, the product of pump current and R1 that the patch breaks and that sets the loop's gain. With the patch, `signoff sim signoff/cutlo.toml pump --corner tt` gives 0.3923 V against the row's 2.024 to 2.376 V (schematic, on a clone of commit 9e91a82). The pump bench is also shorter than the model bench that the fault reran at three corners. bandwidth_low stays in the pending list with its figure.
