# Dump node collapsed while one side of the pump conducted

## Cause

The dump buffer is two five-transistor amplifiers (NMOS and PMOS input) with their outputs joined. With 40 uA tails it could not absorb the 100 uA of the idle side while up or down was held on, and the dump node fell to 0.12 V with out at 0.6 V.

## Fix

Both tails were raised to 120 uA. With up held on at tt the dump node now stays within 75 mV of out at vmid. At the ends of the window only one input pair conducts, so the dump node still lags out by up to 180 mV while one side is held on for longer than a few nanoseconds. In lock both sides conduct together and the dump node carries no net current.
