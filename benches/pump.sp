Cutlo pump bench
* ------------------------------------------------------------------------
* pump.sp   Charge pump currents, Icp R1 and ripple at lock
* ------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/cp.spice
.include ../build/netlist/pfd.spice
.include ../build/netlist/loop_filter.spice
.include ../build/netlist/varactor.spice

.param vdd=1.2 vdd_osc=1.5 vdd_cml=2.5
.param tref=10.18330e-9

Vdd  vdd  0  {vdd}

* ------------------------------------------------------------------------
* Static currents
* ------------------------------------------------------------------------
* up or dn is held on from sources behind 1 kohm (icp = 01) while out is
* swept over the window: sweep 0 gives 0.3 V and 1 gives vdd - 0.3 V.
Xbias_s  vdd 0 vdd vmid_s s0 s1 s2 n1 n2 n3 n4 n5 n6 iref_s bias

Vup_on   up_on   0     1
Vdn_on   dn_on   0     0
Eup      up_d    0     up_on  0  {vdd}
Eupb     upb_d   vdd   up_on  0  {-vdd}
Edn      dn_d    0     dn_on  0  {vdd}
Ednb     dnb_d   vdd   dn_on  0  {-vdd}
Rup      up_d    up_s   1k
Rupb     upb_d   upb_s  1k
Rdn      dn_d    dn_s   1k
Rdnb     dnb_d   dnb_s  1k

Vsweep   sweep   0     0.5
Bout     out_d   0     v = 0.3 + v(sweep) * ({vdd} - 0.6)
Vout     out_d   out_s 0
Vcode0   code0   0     1
Vcode1   code1   0     0
Ec0      c0_d    0     code0  0  {vdd}
Ec1      c1_d    0     code1  0  {vdd}
Rc0      c0_d    icp0_s  1k
Rc1      c1_d    icp1_s  1k
Xcp_s    vdd 0 up_s upb_s dn_s dnb_s out_s vmid_s 0 icp0_s icp1_s iref_s cp

* R1 replica: the filter's rppd width and length, biased around vdd/2
XR1      r1_p    r1_m  0  rppd w=1e-6 l=85.36e-6 m=1 b=0
Vr1_p    r1_p    0     {vdd/2 + 0.05}
Vr1_m    r1_m    0     {vdd/2 - 0.05}

* ------------------------------------------------------------------------
* Ripple at lock
* ------------------------------------------------------------------------
* ref and div in phase with 50 ps edges behind 100 ohm. hold is released
* and the detector enabled one reference cycle before the first edge, so
* the filter starts at vmid.
Vbias_l  vdd     vdd_bl  0
Vcp_l    vdd     vdd_cl  0
Vpfd_l   vdd_pl  0       {vdd}
Xbias_l  vdd_bl 0 vdd vmid_l t0 t1 t2 m1 m2 m3 m4 m5 m6 iref_l bias

Vref     ref_d   0  pulse(0 {vdd} {2*tref} 50p 50p {tref/2 - 50p} {tref})
Vdiv     div_d   0  pulse(0 {vdd} {2*tref} 50p 50p {tref/2 - 50p} {tref})
Rref     ref_d   ref   100
Rdiv     div_d   div   100
Vhold    hold_d  0  pwl(0 {vdd} {tref} {vdd} {tref + 50p} 0)
Rhold    hold_d  hold  1k
Ven      en_d    0  pwl(0 0 {tref} 0 {tref + 50p} {vdd})
Ren      en_d    en    1k

Xpfd     vdd_pl 0 ref div en up upb dn dnb pfd
Xcp_l    vdd_cl 0 up upb dn dnb out vmid_l hold vdd 0 iref_l cp
Vin      out     in    0
Xlf      0 in vtune loop_filter

* The varactors load vtune, with the tank held at its DC level.
Vtank    tank    0  {vdd_osc}
Xvar     0 tank tank vtune t0 t1 t2 varactor

.control
set num_threads=1

* ------------------------------------------------------------------------
* Static sweeps
* ------------------------------------------------------------------------
* Each analysis keeps its plot's name for pump_measure.control, because
* ngspice numbers a plot after the ones before it of any kind.
dc Vsweep 0 1 0.05
set plot_up = $curplot
alter Vup_on dc=0
alter Vdn_on dc=1
dc Vsweep 0 1 0.05
set plot_dn = $curplot
op
set plot_r1 = $curplot

* up current at vmid for each icp code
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

.include pump_measure.control
.endc
.end
