# Amplitude detector: enable switch starved the bias

## 1. Failure

The first netlist of the detector (hand runs of an uncommitted prototype in ngspice at tt, before the cell was drawn) put an hv nmos switch with its gate on en between the bias resistor RB and the diode-connected MBD. The cell drew 1.36 uA from vdd_osc against about 28 uA by hand, and the replica's emitter sat at 0.996 V with almost no current.

## 2. Cause

The switch's source sat on nbias, one hv nmos Vgs (0.78 V) above vss, so en at 1.2 V gave it about 0.4 V of gate drive, under its threshold. An hv pmos switch on enb in the same place, with its bulk on vdd_osc, still dropped 0.30 V (1.073 V at its source against 0.778 V on nbias), because its source sat 0.43 V under its bulk and its threshold rose with it.

## 3. Fix

The switch MBS is an hv pmos between vdd_osc and RB, driven by enb, so its gate sees the whole supply. With en low, MOFF grounds nbias and MPU lifts pbias. vco_core meets the same limit with a switch over nbias and avoids it in the same way.
