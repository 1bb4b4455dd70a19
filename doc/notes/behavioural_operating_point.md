# Behavioural oscillator: operating point of the phase node

## 1. Failure

The first version of model/cutlo_osc.va pinned its excess-phase node to zero with `analysis("static")` and integrated it with `ddt` otherwise. Every transient stopped in the operating point with a singular matrix at the node, and a run left to itself spent over ten minutes in gmin and source stepping without a result.

## 2. Cause

Under ngspice 45 with OSDI, `analysis()` returns false in the operating point that starts a transient, and also during the transient itself. The node then carried only `ddt` terms in the operating point, which leaves it without a DC path.

## 3. Fix

The node is pinned to zero while `$abstime` is zero and integrates from the first time step on. The whole phase is `fnom * $abstime` plus the node, so the node holds only the excess cycles and stays near zero in lock. A node holding the whole phase (about 30000 cycles after 10 us) would loosen the solver's relative tolerance to tens of cycles.
