Cutlo feedback divider chain ratio at 2.6 and 3.8 GHz
* ------------------------------------------------------------------------
* dividers.sp   Feedback divider chain ratio bench
* ------------------------------------------------------------------------
.param vdd=1.2 vdd_osc=1.5 vdd_cml=2.5
.param fosc=2.6g

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../build/netlist/bias.spice
.include ../build/netlist/div2_cml.spice
.include ../build/netlist/lo_buffer.spice
.include ../build/netlist/cml2cmos.spice
.include ../build/netlist/tspc_div2.spice
.include ../build/netlist/tspc_div8.spice
.include ../build/netlist/pfd.spice
.include ../spice/lo_chain.spice

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vcml     vdd_cml  0  {vdd_cml}
ven      en       0  {vdd}

* The feedback dividers are enabled after the converter runs, as in the
* start-up order. With a mid-rail clock each enabled TSPC flip-flop is a
* three-stage ring, and with both cells enabled at t = 0 the operating
* point did not converge.
vendiv   en_div   0  pwl(0 0 2n 0 2.05n {vdd})

xbias    vdd 0 en vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp  bias

* ------------------------------------------------------------------------
* Oscillator stand-in
* ------------------------------------------------------------------------
* 0.5 V differential peak around the tank centre, behind 200 ohm differential
.param clock_peak=0.25
vckp     ck_src_p  0  sin({vdd_osc} {clock_peak} {fosc} 0 0 0)
vckn     ck_src_n  0  sin({vdd_osc} {clock_peak} {fosc} 0 0 180)
rckp     ck_src_p  ckp  100
rckn     ck_src_n  ckn  100
xwckp    ckp  0  cparasitic  c=10f
xwckn    ckn  0  cparasitic  c=10f

* ------------------------------------------------------------------------
* Chain under test
* ------------------------------------------------------------------------
xchain   vdd_cml vdd 0 ckp ckn lo_ip lo_in lo_qp lo_qn div_clk
+        ib_div ib_bufi ib_bufq ib_cvi ib_cvq en  lo_chain

xdiv2    vdd 0 div_clk div4 en_div     tspc_div2
xdiv8    vdd 0 div4 div_out en_div    tspc_div8
xwdiv4   div4     0  cparasitic  c=3f
xwdiv    div_out  0  cparasitic  c=10f

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------
* Mixer input, 200 fF on each side
xlip     lo_ip  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xlin     lo_in  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xlqp     lo_qp  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xlqn     lo_qn  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1

* Detector, with a reference at the divided rate so that it resets
vref     ref_src  0  pulse(0 {vdd} 1n 50p 50p {16/fosc - 50p} {32/fosc})
rref     ref_src  ref  300
xpfd     vdd 0 ref div_out en_div up upb dn dnb  pfd
cup      up   0  10f
cupb     upb  0  10f
cdn      dn   0  10f
cdnb     dnb  0  10f

* ------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------
* Each ratio spans one whole output period, from the first rising edge of
* div_out after 5 ns. The start-up edge comes earlier, because the dividers
* leave reset on whichever clock edge meets en_div. The maximum step is 30
* points a cycle of the input.
.control
set num_threads=1

tran 12.8p 30n 0 12.8p
let divider_mid = v(div_out) - 0.5 * v(vdd)
meas tran low_first  when divider_mid=0 rise=1 td=5n
meas tran low_last   when divider_mid=0 rise=2 td=5n
let ratio_low = (low_last - low_first) * 2.6e9
print ratio_low

alterparam fosc=3.8g
reset
tran 8.8p 21.5n 0 8.8p
let divider_mid = v(div_out) - 0.5 * v(vdd)
meas tran high_first when divider_mid=0 rise=1 td=5n
meas tran high_last  when divider_mid=0 rise=2 td=5n
let ratio_high = (high_last - high_first) * 3.8e9
print ratio_high
.endc

.end
