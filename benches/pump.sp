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
Xbias_s  vdd 0 vdd vmid_s s0 s1 s2 n1 n2 n3 n4 n5 n6 iref_s viso_s bias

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
Vout     out_d   out_s 0     ac 1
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
* Lock, phase sweep and hold
* ------------------------------------------------------------------------
* ref and div with 50 ps edges behind 100 ohm. hold is released and the
* detector enabled one reference cycle before the first edge, so the
* filter starts at vmid. Cycles 2 to 9 are in phase, and cycles 10 to 18
* step div's edge by the phase errors below (positive: ref leads).
.param ph_p0=0 ph_p5=5p ph_m5=-5p ph_p10=10p ph_m10=-10p ph_p25=25p ph_m25=-25p ph_p50=50p ph_m50=-50p
.csparam tref_c={tref}
.csparam vdd_c={vdd}

Vbias_l  vdd     vdd_bl  0
Vcp_l    vdd     vdd_cl  0
Vpfd_l   vdd_pl  0       {vdd}
Xbias_l  vdd_bl 0 vdd vmid_l t0 t1 t2 m1 m2 m3 m4 m5 m6 iref_l t_iso bias

Vref     ref_d   0  pulse(0 {vdd} {2*tref} 50p 50p {tref/2 - 50p} {tref})
Vdiv     div_d   0  pwl(0 0
+ {2*tref} 0 {2*tref + 50p} {vdd} {2.5*tref} {vdd} {2.5*tref + 50p} 0
+ {3*tref} 0 {3*tref + 50p} {vdd} {3.5*tref} {vdd} {3.5*tref + 50p} 0
+ {4*tref} 0 {4*tref + 50p} {vdd} {4.5*tref} {vdd} {4.5*tref + 50p} 0
+ {5*tref} 0 {5*tref + 50p} {vdd} {5.5*tref} {vdd} {5.5*tref + 50p} 0
+ {6*tref} 0 {6*tref + 50p} {vdd} {6.5*tref} {vdd} {6.5*tref + 50p} 0
+ {7*tref} 0 {7*tref + 50p} {vdd} {7.5*tref} {vdd} {7.5*tref + 50p} 0
+ {8*tref} 0 {8*tref + 50p} {vdd} {8.5*tref} {vdd} {8.5*tref + 50p} 0
+ {9*tref} 0 {9*tref + 50p} {vdd} {9.5*tref} {vdd} {9.5*tref + 50p} 0
+ {10*tref + ph_p0} 0 {10*tref + ph_p0 + 50p} {vdd} {10.5*tref + ph_p0} {vdd} {10.5*tref + ph_p0 + 50p} 0
+ {11*tref + ph_p5} 0 {11*tref + ph_p5 + 50p} {vdd} {11.5*tref + ph_p5} {vdd} {11.5*tref + ph_p5 + 50p} 0
+ {12*tref + ph_m5} 0 {12*tref + ph_m5 + 50p} {vdd} {12.5*tref + ph_m5} {vdd} {12.5*tref + ph_m5 + 50p} 0
+ {13*tref + ph_p10} 0 {13*tref + ph_p10 + 50p} {vdd} {13.5*tref + ph_p10} {vdd} {13.5*tref + ph_p10 + 50p} 0
+ {14*tref + ph_m10} 0 {14*tref + ph_m10 + 50p} {vdd} {14.5*tref + ph_m10} {vdd} {14.5*tref + ph_m10 + 50p} 0
+ {15*tref + ph_p25} 0 {15*tref + ph_p25 + 50p} {vdd} {15.5*tref + ph_p25} {vdd} {15.5*tref + ph_p25 + 50p} 0
+ {16*tref + ph_m25} 0 {16*tref + ph_m25 + 50p} {vdd} {16.5*tref + ph_m25} {vdd} {16.5*tref + ph_m25 + 50p} 0
+ {17*tref + ph_p50} 0 {17*tref + ph_p50 + 50p} {vdd} {17.5*tref + ph_p50} {vdd} {17.5*tref + ph_p50 + 50p} 0
+ {18*tref + ph_m50} 0 {18*tref + ph_m50 + 50p} {vdd} {18.5*tref + ph_m50} {vdd} {18.5*tref + ph_m50 + 50p} 0)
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
Xvar     0 tank tank vtune t0 t1 t2 t_iso varactor

.control
set num_threads=1

* ------------------------------------------------------------------------
* Static sweeps
* ------------------------------------------------------------------------
* Each analysis keeps its plot's name for pump_measure.control, because
* ngspice numbers a plot after the ones before it of any kind.
dc Vsweep 0 1 0.25
set plot_up = $curplot
alter Vup_on dc=0
alter Vdn_on dc=1
dc Vsweep 0 1 0.25
set plot_dn = $curplot

* up current at vmid for codes 00, 01, 10 and 11, in that order
alter Vup_on dc=1
alter Vdn_on dc=0
alter Vsweep dc=0.5
dc Vcode0 0 1 1 Vcode1 0 1 1
set plot_codes = $curplot

* pump output capacitance, idle, at vmid
alter Vup_on dc=0
ac lin 1 10Meg 10Meg
set plot_cout = $curplot

* ------------------------------------------------------------------------
* Lock and phase sweep
* ------------------------------------------------------------------------
* The charge per cycle is a small difference of two 100 uA pulses, so the
* transient runs need the tighter tolerance. The pulses' own steps are set
* by that tolerance, and a 50 ps largest step moves the charges less than
* halving the 20 ps step does (design note: Pump bench run time).
option reltol=1e-4
tran 10p 191n 0 50p
set plot_ripple = $curplot

* ------------------------------------------------------------------------
* Hold from power-up
* ------------------------------------------------------------------------
* Every node starts at 0 V with the supplies up, the clocks stopped, hold
* asserted and the detector disabled, so the filter charges from empty.
alter @Vref[pulse] = [ 0 0 0 50p 50p 1 2 ]
alter @Vdiv[pwl] = [ 0 0 1 0 ]
alter @Vhold[pwl] = [ 0 $&vdd_c 1 $&vdd_c ]
alter @Ven[pwl] = [ 0 0 1 0 ]
tran 10n 8u 0 20n uic
set plot_hold = $curplot

.include pump_measure.control
.endc
.end
