# Amplitude detector: no operating point with en low at ff

## 1. Failure

The amp bench first measured the static current with en low from an operating point. At ff (-40 C) the operating point failed gmin and source stepping, and the pseudo-transient that ngspice falls back on returned -3775 nA, a current flowing into the supplies, with the detector's emitters at 0.98 V and base currents of tens of nanoamperes in either direction (signoff sim of the amp bench at ff, working tree before commit bbf8d8b). tt and ss returned 0.42 and 0.44 nA. Options rshunt, gminsteps and srcsteps, a nodeset on the hold nodes and removing the HBTs' self-heating changed nothing.

## 2. Cause

With en low the string of the threshold reference carried no current, so both taps and every HBT base of the detector and replica sat at vdd_osc, while their emitters were held only by leakage of a few attoamperes at -40 C. The solution at those nodes is not determined to the solver's tolerances. A transient from the enabled operating point showed the same emitters still charging from vdd_osc 200 ns after en fell.

## 3. Fix

MTS opens the string at vdd_osc and MXO grounds it when en is low, so every base of the cell sits at vss and the HBTs are off. The operating point at ff then converged with a nodeset on the hold nodes (0.67 nA) but still not without one. The bench therefore measures the current with en low in a transient from the enabled operating point, over the last 100 ns of a microsecond after en falls, because the taps' decoupling capacitors charge through the string with a time constant of about 75 ns. It reads 1.9 to 2.5 nA at tt, ss and ff (design note). The bases at vss also keep the base-collector junctions reverse biased if en falls while the tank still rings.
