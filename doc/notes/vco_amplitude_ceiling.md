# Oscillator swing ceiling

## 1. Failure

The vco bench at commit 0bb6d80 gave 0.853 V of tank swing at tt (bank code 8, vtune 0.9 V, tail code 19 of bank group 1), above the plan's 0.8 V. The same group holds the lock code at ss (bank code 9), whose swing the loop bench's all-transistor run reads about 5% below the vco bench, so the group cannot take a smaller code.

## 2. Cause

Group 1 must meet two figures with one tail code: at most 0.8 V at tt and at least 0.629 V on the vco bench at the ss lock point, which the loop run reads as 0.6 V. The ratio of the second to the first must therefore be at least 0.786. It was 0.761 (0.649 V against 0.853 V). One tail step moves the swing by 5% to 6%, so a finer step alone cannot meet both.

At ss the tail mirrors work in triode. The operating point of the vco bench deck at ss (bank code 9, tail code 19) put the emitter node at 0.208 V and the drain of the largest mirror leg at 0.143 V with nbias at 0.620 V, because the emitter node sits at the base bias (0.74 of vdd_osc) less a hot Vbe and each unit switch (2 um by 0.13 um) dropped 65 mV. At tt the same leg sat at 0.203 V with nbias at 0.524 V, and at ff at 0.266 V with nbias at 0.421 V. An ib_vco 12.6 uA higher raised the swing by 10.4% at tt and 17.6% at ff but by only 5.6% at ss. These are hand runs of the vco bench deck at bank codes 8 (tt), 9 (ss) and 43 (ff).

## 3. Fix

Not mended. The note on tail selection records the three attempts and their figures. The tail reference's mix (attempt 2) cannot help, since the ss tail barely follows its reference. Three times wider tail switches (attempt 3) give the mirror legs most of their headroom back. At tail code 19 they raised the swing by about 14% at ss, 6% at tt and 8% at ff, which moved the ratio above to 0.81, and with MREF at 1.97 um and group 1 on code 16 every row of the vco bench was met. The loop bench at ss then read 0.5983 V in lock, 1.7 mV short, and with MREF at 1.95 um the tt figure rose to 0.8016 V, so the two limits of group 1 meet within about 0.3%.

## 4. Limits of the switch width

Wider switches gained little more and lost the operating point. With 8 um switches the ratio rose by another 0.6%, but in four fingers the loop bench's oscillator run at ss (bank code 56, vtune 0.57 V) found no operating point, and in two fingers 11 of 192 operating points of that deck failed at ss (64 bank codes at vtune 0.3, 0.57 and 0.84 V). Attempt 3 (6 um in three fingers, MREF 1.97 um) found every one of those points at tt, ss and ff and every point of the vco bench at the three corners, as the old switches did at ss. The 6 um switches with a vmid/R part 3.1% larger (MH2 330 um) and MREF at 1.87 um gave 0.790 V at tt and 0.643 V at the ss lock vtune on a reduced sweep of the vco bench deck, but 12 of the first 59 points of the same operating-point check failed at ss, bank code 9 among them.

The vco_start bench at ff, 85 C and 0.95 times every supply settled at 1.021 V at code 0 with 0.564 V of forward base-collector voltage on attempt 3, against 1.03 V and 0.57 V before, since the switches do not change the reference's spread over the crossings.

## 5. Remaining options

Wider mirror devices (MT0 to MT4, with MREF to match) would lower their saturation voltage at ss, but the planted fault that halves those devices would then need its patch regenerated. The loop bench's least swing in lock reads 5.3% below the vco bench at the same band and vtune at ss. Its cause was not looked for, and a smaller gap would widen the window.
