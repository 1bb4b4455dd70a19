# Loop bench: divider start one LO period early

## 1. Failure

The first loop bench at tt on the extracted divider (`signoff sim signoff/cutlo.toml loop --corner tt`) stopped in its three-cycle trial run: "the run's first phase error is -637.4 ps, not 0.0 ps (transistor run trial)". 637 ps is one period of the LO at 1571.2 MHz.

## 2. Cause

The bench placed the reference on the first divider edge after 12 ns of its free run. That run starts vtune at the free run's voltage (0.5156 V), and the trial run starts it at the preset less the start shift (0.5130 V). Both runs start the CML divider from its balanced operating point, and it leaves that point within its first clock cycles. Which cycle it leaves on depends on numerical detail, so the 2.6 mV between the two starts made the trial run's divider count one LO period ahead. The tank waveforms of the two runs agreed to 1 ps at 12 ns, and the divider's edges were at 16.692 ns in the free run and 16.057 ns in the trial run. On the schematic the two runs had happened to agree.

An initial condition or nodeset on the divider's outputs would fix the start, but with either the operating point of the whole netlist does not converge ("timestep too small"), as the quad bench had found before.

## 3. Fix

Before the trial run and again before the ten-cycle runs, the bench runs the closed run's own netlist from the same initial condition for 20 ns with the reference held low and the detector reset (loop::align_run), and places the reference on that run's first divider edge after 12 ns. Up to the detector's release the two runs are the same simulation. Run by hand from the failing trial run's start, the alignment run and the trial run (cut to 20 ns) both gave their divider edge at 16.05667 ns. The review runs from the moved preset get an alignment run of their own. Each alignment run costs about 27 s of CPU.
