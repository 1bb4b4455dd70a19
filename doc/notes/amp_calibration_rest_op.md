# Amp bench: no operating point with the oscillator disabled at -40 C

## 1. Failure

The calibration part of the amp bench first started the runs from rest at bank codes 0 and 63 from an operating point with the oscillator's en low, en rising at 0.2 ns. At tt with the slow-cold row's conditions (-40 C, every supply 5% low) both runs stopped with "Transient op failed, timestep too small" and no operating point (`signoff sim signoff/cutlo.toml amp --corner tt` on the working tree of commit d2027ea, schematic with the extracted divider). At 27 C the same runs converged.

## 2. Cause

amp_detect has no operating point with en low at -40 C. A hand copy of the bench's deck from that run, with the oscillator from rest and amp_detect left out of the vco subcircuit, converged at once, and with amp_detect in it failed with .ic on the hold nodes and replica (vdet, gdet, vrep and grep) at 0 V, with .nodeset on the same nodes, and with neither. This is the detector's disabled state of the design note "Amplitude detector: no operating point with en low at ff", whose emitters are held only by leakage when cold.

## 3. Fix

A run from rest starts at tail code 0 with en high, so the tank is still and the detector enabled at the operating point, and the code's tail bits rise at 0.2 ns through their 1 kOhm drivers and the legs' gate filters, with no kick. On the same hand copy at -40 C the tank at bank code 0 and tail code 27 then swung 0.680 V over 10 to 12 ns and 0.677 V over 12 to 14 ns. The runs from rest of the vco_start bench used en high and a 10 uA kick, so neither start enables the detector with the tank.
