# Amplitude detector: threshold moved with vdd_osc

## 1. Failure

With the threshold divider at 150 kohm (R1, R2 and R3 of 70, 45 and 35 kohm) and ten sink units (10 uA) under the reference diode QX, the detector's threshold at tt moved from 0.6985 V to 0.6919 V when vdd_osc fell from 1.5 V to 1.425 V, 6.6 mV for 5% of supply (hand runs of an uncommitted prototype in ngspice, detector and replica without the comparator).

## 2. Cause

The divider across QX took 4.4 uA of the sink's 6.3 uA, so QX carried only 1.9 uA. The sink follows vdd_osc through RB by about 10% for 5% of supply, and QX's share moved by 31% (1.86 to 1.29 uA), which lowered its Vbe by 10.4 mV. The threshold's half swing then held 0.30 of that Vbe (R2 over the divider), which accounts for 6.2 mV of the 6.6 mV.

## 3. Fix

The divider is 200 kohm (3.4 uA) and MSX has 20 units, so QX carries most of its current and its Vbe moves with the logarithm of a 10% change. The same prototype then moved by 2.7 mV for 5% of vdd_osc (0.7577 V to 0.7550 V). The design note gives the figures of the drawn cell.
