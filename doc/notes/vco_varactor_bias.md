# Varactor bias against the control window

## Failure

With the gate biases at vmid - 0.25 V, vmid and vmid + 0.25 V (0.35, 0.60 and 0.85 V at tt), the oscillator tuned by only 47 MHz/V on average across the control window, and by 27 MHz/V between 0.75 V and 0.9 V. The gain must not fall below 75 MHz/V anywhere in the window.

## Cause

Each varactor is an inversion-mode sg13_lv_nmos with its source and drain on vtune and its bulk on vss. Its capacitance steps where the gate-to-channel voltage crosses the threshold, which with the body effect at vtune is about 0.27 V (small-signal C-V of a 10 um by 0.5 um device at 3.14 GHz, tt). A pair biased at vvar therefore changes capacitance at vtune = vvar - 0.27 V, so the three pairs sat at 0.08, 0.33 and 0.58 V and none of them covered the top third of the window.

## Fix

The gate biases are taken 0.25 V higher: vmid, vmid + 0.25 V and vmid + 0.5 V (0.60, 0.85 and 1.10 V at tt), from the same kind of rppd ladder on vdd. The transitions then sit at about 0.33, 0.58 and 0.83 V. The largest pair (20 um) is placed on vvar2 because the top of the window also carries the most body effect. At the tt lock code (26, tail code 17) the large-signal gain then reads 87, 112, 125 and 93 MHz/V in 0.15 V steps from 0.3 V to 0.9 V.

The highest gate bias is 1.155 V at ff, and the coupled swing adds to it. At ff, bank code 8 and vtune at 0.3 V (the largest swing of the sweep, 1.12 V differential peak) the gate rose 1.19 V above vtune and 1.54 V above vss. The gate-to-channel voltage stays below 1.32 V only while vtune is held at or above 0.3 V, which hold ensures from reset. The gate-to-bulk peak comes when the channel is inverted and carries the oxide field. The bias cell must produce these three levels.

The taps were later lowered to 1/2, 2/3 and 3/4 of vdd, so that the top gate stays under 1.32 V at ff with the coupled swing (see the note on oscillator stress).
