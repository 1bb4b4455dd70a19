# ------------------------------------------------------------------------
# coldstart_nominal_tt.tcl   Plan's nominal loop values at tt, not a fit
# ------------------------------------------------------------------------
# These are not fitted to the block benches. fmax, a and b are solved from
# the planned bank range at tt (2.85 to 3.46 GHz, window included) and a
# gain of 100 MHz/V at 3142.4 MHz. The pump and filter are the plan's loop
# values, with the 1 pF on vtune split between C3 and the varactors. The
# divider chain delay is an assumed 100 ps.
corner      tt
vdd         1.2
vmid        0.6
window_low  0.3
window_high 0.9
fref        98.2e6
n           32
fmax        3.4206e9
a           6.6335e-3
b           -0.075415
icp_up      100e-6
icp_dn      100e-6
r1          22e3
c1          45e-12
c2          1.0e-12
r3          6e3
c3          0.5e-12
cin         0.5e-12
td_div      100e-12
