Cutlo quadrature chain at 3142.4 MHz with LO loads
* ------------------------------------------------------------------------
* quad.sp   Quadrature chain bench for I/Q error, duty and junctions
* ------------------------------------------------------------------------
.param vdd=1.2 vdd_osc=1.5 vdd_cml=2.5
.param fosc=3.1424g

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
.include ../spice/lo_chain.spice

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vcml     vdd_cml  0  {vdd_cml}
ven      en       0  {vdd}

xbias    vdd 0 en vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias

* ------------------------------------------------------------------------
* Clock source (stands in for the tank)
* ------------------------------------------------------------------------
* 0.6 V differential peak behind 200 ohm differential with 10 fF of wire
* on each side. 0.6 V is the least clock that the rows amplitude_lock (vco
* bench) and amplitude_lock_loop (whole netlist in lock) allow at every
* corner, and the least clock is the case to judge: at ff, 30 mismatch
* samples driven at 0.72 V (about the swing there; signoff sim with
* --at clock_peak=0.36) gave I/Q errors from -0.75 to 0.79 degree (mean
* and 3 sigma), against -0.81 to 0.85 degree at 0.6 V in the whole
* sign-off run, both on the schematics. The tank centre sits at vdd_osc.
* The sine starts 1.7 degrees early. A start at zero phase leaves a 10 mV
* differential step on the AC-coupled clock bases, which decays with their
* 1.5 ns time constant and reads as 1 degree of I/Q error.
.param clock_peak=0.3 clock_phase=-1.7
vckp     ck_src_p  0  sin({vdd_osc} {clock_peak} {fosc} 0 0 {clock_phase})
vckn     ck_src_n  0  sin({vdd_osc} {clock_peak} {fosc} 0 0 {clock_phase+180})
rckp     ck_src_p  ckp  100
rckn     ck_src_n  ckn  100
xwckp    ckp  0  cparasitic  c=10f
xwckn    ckn  0  cparasitic  c=10f

* ------------------------------------------------------------------------
* Chain under test
* ------------------------------------------------------------------------
xchain   vdd_cml vdd 0 ckp ckn lo_ip lo_in lo_qp lo_qn div_clk
+        ib_div ib_bufi ib_bufq ib_cvi ib_cvq en  lo_chain

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------
* Mixer input, 200 fF on each side
xlip     lo_ip  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xlin     lo_in  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xlqp     lo_qp  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xlqn     lo_qn  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1

* Feedback divider, enabled at 0.2 ns. An enabled TSPC cell on the
* converter's mid-rail bias is a three-stage ring at the operating point.
ventspc  en_tspc  0  pwl(0 0 0.2n 0 0.25n {vdd})
xtspc    vdd 0 div_clk div_out en_tspc tspc_div2
xwdiv    div_out  0  cparasitic  c=3f

* No initial condition is set on the divider. An .ic on its outputs stops
* the operating point from converging once the bias cell is in place, and
* the divider leaves its balanced point within the first clock cycles.
* A divider that stays balanced gives no crossings, and quad_post.tcl fails.

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* 6 ns at a 5 ps maximum step, 64 points a clock cycle. quad_post.tcl
* measures the last four whole output cycles, after about 2.2 ns. The
* start-up tail still moves the I/Q error by up to 0.04 degree there at
* ss and ff, against a 9 ns run at a 1 ps step (runs without mismatch).
.control
set num_threads=1
tran 5p 6n 0 5p

* Supply currents
meas tran i_cml_avg avg i(vcml) from=2n to=6n
meas tran i_vdd_avg avg i(vdd) from=2n to=6n
let i_cml_ma = -1e3 * i_cml_avg
let i_vdd_ma = -1e3 * i_vdd_avg
print i_cml_ma i_vdd_ma

* LO waveforms and junctions for quad_post.tcl
let lo_i = v(lo_ip) - v(lo_in)
let lo_q = v(lo_qp) - v(lo_qn)
set wr_singlescale
set wr_vecnames
wrdata quad_lo.txt lo_i lo_q

* Base less collector of each group of divider HBTs, the hold pairs as
* the forward side of the two
let vbc_div_master_track_p = v(xchain.q_n) - v(xchain.i_n)
let vbc_div_master_track_n = v(xchain.q_p) - v(xchain.i_p)
let vbc_div_master_hold    = abs(v(xchain.i_p) - v(xchain.i_n))
let vbc_div_master_clock_t = v(xchain.xdiv.clkp) - v(xchain.xdiv.m_track)
let vbc_div_master_clock_h = v(xchain.xdiv.clkn) - v(xchain.xdiv.m_hold)
let vbc_div_slave_track_p  = v(xchain.i_p) - v(xchain.q_n)
let vbc_div_slave_track_n  = v(xchain.i_n) - v(xchain.q_p)
let vbc_div_slave_hold     = abs(v(xchain.q_p) - v(xchain.q_n))
let vbc_div_slave_clock_t  = v(xchain.xdiv.clkn) - v(xchain.xdiv.s_track)
let vbc_div_slave_clock_h  = v(xchain.xdiv.clkp) - v(xchain.xdiv.s_hold)

* Base less collector of each side of both LO buffers
let vbc_buf_i_p = v(xchain.xbufi.base_p) - v(lo_in)
let vbc_buf_i_n = v(xchain.xbufi.base_n) - v(lo_ip)
let vbc_buf_q_p = v(xchain.xbufq.base_p) - v(lo_qn)
let vbc_buf_q_n = v(xchain.xbufq.base_n) - v(lo_qp)

wrdata quad_junctions.txt
+ vbc_div_master_track_p vbc_div_master_track_n vbc_div_master_hold
+ vbc_div_master_clock_t vbc_div_master_clock_h
+ vbc_div_slave_track_p vbc_div_slave_track_n vbc_div_slave_hold
+ vbc_div_slave_clock_t vbc_div_slave_clock_h
+ vbc_buf_i_p vbc_buf_i_n vbc_buf_q_p vbc_buf_q_n
.endc
.end
