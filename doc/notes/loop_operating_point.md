# Whole netlist: no operating point

## 1. Failure

The first hold-mode runs of the whole netlist stopped before time zero. Gmin stepping, source stepping and ngspice's transient fallback all failed, and a run took over 100 s to give up.

## 2. Cause

The TSPC dividers hold their state on dynamic nodes, which have no DC path in half of their states, so the operating point matrix is close to singular. Taking the dividers out, or holding their enable low, let the operating point converge, but it failed again once the other blocks changed.

## 3. Fix

The loop decks add `.option rshunt=1e10`, a 10 Gohm conductance from every node to ground. It converges in about 7 s, and at 1.2 V it draws 0.12 nA from a node, which moves the 45 pF loop capacitor by less than 0.1 uV in a run. The dividers are enabled 1 ns after time zero, as the sequencer enables them after the oscillator.
