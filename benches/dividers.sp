Cutlo feedback divider chain ratio at 2.6 and 3.8 GHz and first edge after release
* ------------------------------------------------------------------------
* dividers.sp   Feedback divider ratio and release bench
* ------------------------------------------------------------------------
.param vdd=1.2 vdd_osc=1.5 vdd_cml=2.5
.param fosc=2.6g
.param release_period={1 / 1571.2e6} release_start=2n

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

* The detector and the feedback dividers are enabled after the converter
* runs, as in the start-up order. With a mid-rail clock each enabled TSPC
* flip-flop is a three-stage ring, and with both cells enabled at t = 0
* the operating point did not converge.
vendiv   en_div   0  pwl(0 0 2n 0 2.05n {vdd})
ventspc  en_tspc  0  pwl(0 0 2n 0 2.05n {vdd})

xbias    vdd 0 en vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias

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

xdiv2    vdd 0 div_clk div4 en_tspc    tspc_div2
xdiv8    vdd 0 div4 div_out en_tspc   tspc_div8
xwdiv4   div4     0  cparasitic  c=3f
xwdiv    div_out  0  cparasitic  c=10f

* ------------------------------------------------------------------------
* Release chain
* ------------------------------------------------------------------------
* A second pair of dividers on a 1571.2 MHz clock with 30 ps edges behind
* 100 ohm, the converter's output as the loop fit takes it. Clock rising
* crossings fall at release_start plus whole periods. The enable crosses
* mid-supply 3.75 periods after release_start, in the middle of the
* clock's low half, so the first clock edge that the chain counts comes a
* quarter period later.
* The clock stops after 22 pulses, two after the first output edge, and the
* second transient moves the release out of its run, because the clock's
* edges otherwise set the time step of both runs.
vrclk    release_clk_src  0  pulse(0 {vdd} {release_start - 15p} 30p 30p {release_period / 2 - 30p} {release_period} 22)
rrclk    release_clk_src  release_clk  100
xwrclk   release_clk  0  cparasitic  c=5f
vrelease en_release  0  pwl(0 0 {release_start + 3.75 * release_period - 25p} 0 {release_start + 3.75 * release_period + 25p} {vdd})
xrdiv2   vdd 0 release_clk release_half en_release  tspc_div2
xrdiv8   vdd 0 release_half release_out en_release  tspc_div8
xwrhalf  release_half  0  cparasitic  c=3f
xwrout   release_out   0  cparasitic  c=10f
* The detector's input inverter is the load, in place of a second whole
* detector, to save CPU time.
xrloadp  release_in  release_out  vdd vdd  sg13_lv_pmos  w=1.0u l=0.13u ng=1 m=1
xrloadn  release_in  release_out  0   0    sg13_lv_nmos  w=0.5u l=0.13u ng=1 m=1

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
* div_out after 5 ns, which is the first after release. The maximum step
* is 30 points a cycle of the input. The release chain is measured in the
* first transient and held in reset through the second.
.control
set num_threads=1

tran 12.8p 30n 0 12.8p
let divider_mid = v(div_out) - 0.5 * v(vdd)
meas tran low_first  when divider_mid=0 rise=1 td=5n
meas tran low_last   when divider_mid=0 rise=2 td=5n
let ratio_low = (low_last - low_first) * 2.6e9
print ratio_low

let release_mid = v(release_out) - 0.5 * v(vdd)
let enable_mid = v(en_release) - 0.5 * v(vdd)
meas tran release_enable when enable_mid=0 rise=1
meas tran release_edge   when release_mid=0 rise=1 td=2.5n
let first_edge_ns = (release_edge - release_enable) * 1e9
let first_edge_error_ns = first_edge_ns - 16e9 / 1571.2e6
print first_edge_ns first_edge_error_ns

alterparam fosc=3.8g
alterparam release_start=100n
reset
tran 8.8p 21.5n 0 8.8p
let divider_mid = v(div_out) - 0.5 * v(vdd)
meas tran high_first when divider_mid=0 rise=1 td=5n
meas tran high_last  when divider_mid=0 rise=2 td=5n
let ratio_high = (high_last - high_first) * 3.8e9
print ratio_high
.endc

.end
