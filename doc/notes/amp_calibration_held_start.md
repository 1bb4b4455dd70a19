# Amp bench: hold node started at another temperature's level

## 1. Failure

The held-code calibration at -40 C read high at every tail code from 27 down to 15 at tt, with swings from 0.690 V at code 27 to 0.606 V at code 24 and below, where the second calibration at 27 C had read code 27 (0.677 V) low (`signoff sim signoff/cutlo.toml amp --corner tt` on the working tree after commit d2027ea, schematic with the extracted divider). The run reached the bench's 5 minute limit. Later, with the walk fixed, the run of the held code at -40 C after the walk at 85 C found no operating point at the slow-cold crossing ("Transient op failed, timestep too small", `signoff sim signoff/cutlo.toml amp --corner ss -j 1`, the row's run at -40 C and every supply 5% low, working tree of commit c839be0).

## 2. Cause

Each trial starts the detector's hold node and its filter at the replica's level by .ic, and that level was taken once, at the corner's temperature. The replica's emitter follows its Vbe: at tt it sits at 0.413, 0.551 and 0.677 V at -40, 27 and 85 C. Started 138 mV above its balance at -40 C, the hold node decays on its 7 uA sink at about 7 mV/ns and is still above the replica at the deciding edge, so every trial read high. At slow-cold the .ic held the hold nodes at the 85 C level (0.600 V) against a replica at about 0.34 V, and the operating point failed.

## 3. Fix

Before the runs at each other temperature the bench resets, sets the temperature, and takes the replica's level from an operating point there. At tt the walk at -40 C then read code 27 high and 26 low (0.663 V), and the held runs converged at every corner and crossing that was run.
