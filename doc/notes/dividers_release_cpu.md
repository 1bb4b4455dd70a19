# Dividers bench: the release chain's CPU time

## 1. Failure

The first version of the release measurement on the dividers bench placed a second pair of TSPC dividers, loaded with a second whole detector, on a free-running 1571.2 MHz pulse clock. ngspice's total analysis time of the bench's deck at tt rose from 43.8 s to 66.9 s, half again. Both figures come from the decks that `signoff sim signoff/cutlo.toml dividers --corner tt` wrote, run by hand side by side with `rusage all` added.

## 2. Cause

The second detector holds 54 MOS devices, more than the two dividers, and serves only as the load of the release chain. The clock's 30 ps edges are breakpoints that set the time step, and the clock ran through the whole of both transients (30 ns and 21.5 ns), although the figure needs only the first 15 ns of the first.

## 3. Fix

The release chain is loaded with the detector's input inverter alone (60.5 s, run alone). Its clock stops after 22 pulses, two after the first output edge, and the second transient moves the release past its own end with `alterparam release_start=100n`, so the chain stays in reset there (50.2 s against 41.3 s for the old deck in the same pair of runs). On the final cells the deck takes 43.8 s against 35.3 s for the deck before the change, run side by side at tt, 8.5 s more a run. CI runs the bench four times (tt, ss, ff and the slow-cold crossing), about 34 s more in all.

## 4. Other benches

The two cells hold 61 MOS devices against 60 before, with the clock buffer of tspc_div8 gone and the reset and enable inverters added. The divider fit run that the loop and model benches make at every corner took 24.6 s of analysis time at tt against 27.1 s for the same deck on the cells before the change, run by hand side by side. The loop bench's free run at tt, run by hand from the deck of the last CI run with en_tspc added, took 78.1 s against 80.5 s in that CI run, and its first divider edge after 12 ns came at 15.78 ns against 16.06 ns, inside the 20 ns run that the bench reads it from.
