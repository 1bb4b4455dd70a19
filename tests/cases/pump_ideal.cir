* ------------------------------------------------------------------------
* pump_ideal.cir   Ideal stand-in for the pump bench
* ------------------------------------------------------------------------
* The including deck sets i_up and i_dn, the up and down currents at code 01.

.param vdd=1.2 tref=10.18330e-9

Vdd  vdd  0  {vdd}

* ------------------------------------------------------------------------
* Static currents
* ------------------------------------------------------------------------
Vup_on   up_on   0     1
Vdn_on   dn_on   0     0
Vsweep   sweep   0     0.5
Bout     out_d   0     v = 0.3 + v(sweep) * ({vdd} - 0.6)
Vout     out_d   out_s 0
Vcode0   code0   0     1
Vcode1   code1   0     0

* Codes 00 to 11 scale the current by 0.5, 1, 1.5 and 2. The 1 Mohm
* output resistance to vmid moves each current by 0.3 uA at the window ends.
Bup      0       out_s  i = {i_up} * v(up_on) * (1 + v(code0) + 2 * v(code1)) / 2
Bdn      out_s   0      i = {i_dn} * v(dn_on) * (1 + v(code0) + 2 * v(code1)) / 2
Rout     out_s   vmid_s 1Meg
Vmid_s   vmid_s  0      {vdd/2}

R1       r1_p    r1_m  20k
Vr1_p    r1_p    0     {vdd/2 + 0.05}
Vr1_m    r1_m    0     {vdd/2 - 0.05}

* ------------------------------------------------------------------------
* Ripple at lock
* ------------------------------------------------------------------------
Vbias_l  vdd     vdd_bl  0
Rbias_l  vdd_bl  0       48k
Vcp_l    vdd     vdd_cl  0
Rcp_l    vdd_cl  0       12k
Vpfd_l   vdd_pl  0       {vdd}
Rpfd_l   vdd_pl  0       24k

Vout_l   out     0       0.605
Vmid_l   vmid_l  0       0.6
Vin      out     in      0
Iin      in      0       0.1u
Vtune    vtune   0       sin(0.6 1m {1/tref})

.control
set num_threads=1

* ------------------------------------------------------------------------
* Static sweeps
* ------------------------------------------------------------------------
dc Vsweep 0 1 0.05
set plot_up = $curplot
alter Vup_on dc=0
alter Vdn_on dc=1
dc Vsweep 0 1 0.05
set plot_dn = $curplot
op
set plot_r1 = $curplot

alter Vup_on dc=1
alter Vdn_on dc=0
alter Vsweep dc=0.5
alter Vcode0 dc=0
op
set plot_code00 = $curplot
alter Vcode0 dc=1
op
set plot_code01 = $curplot
alter Vcode0 dc=0
alter Vcode1 dc=1
op
set plot_code10 = $curplot
alter Vcode0 dc=1
op
set plot_code11 = $curplot

* ------------------------------------------------------------------------
* Twelve reference cycles
* ------------------------------------------------------------------------
tran 10p 122.2n 0 20p
set plot_ripple = $curplot

.include ../../benches/pump_measure.control
.endc
