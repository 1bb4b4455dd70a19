* ------------------------------------------------------------------------
* pump_ideal.cir   Ideal stand-in for the pump bench
* ------------------------------------------------------------------------
* The including deck sets i_up and i_dn, the up and down currents at code
* 01, their relative change at the window ends (up_lo, up_hi, dn_lo, dn_hi),
* the pump charge of cycles 10 to 18 in fC (q10 to q18), the resting levels
* and widths of the up and dn pulses (up_rest, dn_rest, w_up, w_dn) and the
* level where hold ends (hold_top).

.param vdd=1.2 tref=10.18330e-9

Vdd  vdd  0  {vdd}

* ------------------------------------------------------------------------
* Static currents
* ------------------------------------------------------------------------
Vup_on   up_on   0     1
Vdn_on   dn_on   0     0
Vsweep   sweep   0     0.5
Bout     out_d   0     v = 0.3 + v(sweep) * ({vdd} - 0.6)
Vout     out_d   out_s 0     ac 1
Vcode0   code0   0     1
Vcode1   code1   0     0

* Codes 00 to 11 scale the current by 0.5, 1, 1.5 and 2. The 1 Mohm
* output resistance to vmid moves each current by 0.3 uA at the window ends,
* on top of the set changes. The output has 150 fF.
Bx       x       0      v = (v(out_s) - {vdd/2}) / 0.3
Bup      0       out_s  i = {i_up} * v(up_on) * (1 + v(code0) + 2 * v(code1)) / 2
+                           * (1 + {up_hi} * v(x) * u(v(x)) - {up_lo} * v(x) * u(-v(x)))
Bdn      out_s   0      i = {i_dn} * v(dn_on) * (1 + v(code0) + 2 * v(code1)) / 2
+                           * (1 + {dn_hi} * v(x) * u(v(x)) - {dn_lo} * v(x) * u(-v(x)))
Rout     out_s   vmid_s 1Meg
Cout     out_s   0      150f
Vmid_s   vmid_s  0      {vdd/2}

R1       r1_p    r1_m  20k
Vr1_p    r1_p    0     {vdd/2 + 0.05}
Vr1_m    r1_m    0     {vdd/2 - 0.05}

* ------------------------------------------------------------------------
* Lock, phase sweep and hold
* ------------------------------------------------------------------------
.csparam tref_c={tref}
.csparam vdd_c={vdd}
.csparam hold_top_c={hold_top}

Vbias_l  vdd     vdd_bl  0
Rbias_l  vdd_bl  0       48k
Vcp_l    vdd     vdd_cl  0
Rcp_l    vdd_cl  0       12k
Vpfd_l   vdd_pl  0       {vdd}
Rpfd_l   vdd_pl  0       24k

* The clock and control sources stand idle, for the bench's alter lines.
Vref     ref     0       pulse(0 {vdd} {2*tref} 50p 50p {tref/2 - 50p} {tref})
Vdiv     div     0       pwl(0 0 1 0)
Vhold    hold    0       pwl(0 {vdd} {tref} {vdd} {tref + 50p} 0)
Ven      en      0       pwl(0 0 {tref} 0 {tref + 50p} {vdd})

* Pulses in cycle 9 from a resting level: 20 ps edges add 20 ps to each
* width at half swing.
Vup_l    up      0       pulse({up_rest} {vdd} {9*tref} 20p 20p {w_up - 20p} 1)
Vdn_l    dn      0       pulse({dn_rest} {vdd} {9*tref + 3p} 20p 20p {w_dn - 20p} 1)

* out ramps by 2 mV a cycle from cycle 10 on, which the 150 fF output
* returns as 0.3 fC a cycle.
Vout_l   out     0       pwl(0 0.605 {9.5*tref} 0.605 {19*tref} {0.605 + 19e-3})
Vmid_l   vmid_l  0       0.6
Vin      out     in      0
Iin      in      0       0.1u
Iq       in      0       pwl(0 0
+ {10*tref} 0 {10*tref + 10p} {q10*1e-6} {10*tref + 1000p} {q10*1e-6} {10*tref + 1010p} 0
+ {11*tref} 0 {11*tref + 10p} {q11*1e-6} {11*tref + 1000p} {q11*1e-6} {11*tref + 1010p} 0
+ {12*tref} 0 {12*tref + 10p} {q12*1e-6} {12*tref + 1000p} {q12*1e-6} {12*tref + 1010p} 0
+ {13*tref} 0 {13*tref + 10p} {q13*1e-6} {13*tref + 1000p} {q13*1e-6} {13*tref + 1010p} 0
+ {14*tref} 0 {14*tref + 10p} {q14*1e-6} {14*tref + 1000p} {q14*1e-6} {14*tref + 1010p} 0
+ {15*tref} 0 {15*tref + 10p} {q15*1e-6} {15*tref + 1000p} {q15*1e-6} {15*tref + 1010p} 0
+ {16*tref} 0 {16*tref + 10p} {q16*1e-6} {16*tref + 1000p} {q16*1e-6} {16*tref + 1010p} 0
+ {17*tref} 0 {17*tref + 10p} {q17*1e-6} {17*tref + 1000p} {q17*1e-6} {17*tref + 1010p} 0
+ {18*tref} 0 {18*tref + 10p} {q18*1e-6} {18*tref + 1000p} {q18*1e-6} {18*tref + 1010p} 0)

* vtune ripples by 2 mV in lock; in hold it climbs from 0 to hold_top in 2 us.
Vtune    vtune   tune_h  sin(0.6 1m {1/tref})
Vtune_h  tune_h  0       pwl(0 0 1 0)

.control
set num_threads=1

* ------------------------------------------------------------------------
* Static sweeps
* ------------------------------------------------------------------------
dc Vsweep 0 1 0.25
set plot_up = $curplot
alter Vup_on dc=0
alter Vdn_on dc=1
dc Vsweep 0 1 0.25
set plot_dn = $curplot

alter Vup_on dc=1
alter Vdn_on dc=0
alter Vsweep dc=0.5
dc Vcode0 0 1 1 Vcode1 0 1 1
set plot_codes = $curplot

alter Vup_on dc=0
ac lin 1 10Meg 10Meg
set plot_cout = $curplot

* ------------------------------------------------------------------------
* Lock and phase sweep
* ------------------------------------------------------------------------
option reltol=1e-4
tran 10p 191n 0 20p
set plot_ripple = $curplot

* ------------------------------------------------------------------------
* Hold from power-up
* ------------------------------------------------------------------------
alter @Vref[pulse] = [ 0 0 0 50p 50p 1 2 ]
alter @Vdiv[pwl] = [ 0 0 1 0 ]
alter @Vhold[pwl] = [ 0 $&vdd_c 1 $&vdd_c ]
alter @Ven[pwl] = [ 0 0 1 0 ]
alter @Vtune[sin] = [ 0 0 98.2Meg ]
alter @Vtune_h[pwl] = [ 0 0 2u $&hold_top_c 8u $&hold_top_c ]
tran 10n 8u 0 20n uic
set plot_hold = $curplot

.include ../../benches/pump_measure.control
.endc
