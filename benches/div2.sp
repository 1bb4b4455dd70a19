Cutlo quadrature divider alone at 3142.4 MHz with its chain loads
* ------------------------------------------------------------------------
* div2.sp   Quadrature divider bench for its own I/Q error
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
* The same source as the quad bench: 0.6 V differential peak behind 200 ohm
* differential, 10 fF of wire a side, centred on vdd_osc. The sine starts
* 1.7 degrees early so that the AC-coupled clock bases start settled.
.param clock_peak=0.3 clock_phase=-1.7
vckp     ck_src_p  0  sin({vdd_osc} {clock_peak} {fosc} 0 0 {clock_phase})
vckn     ck_src_n  0  sin({vdd_osc} {clock_peak} {fosc} 0 0 {clock_phase+180})
rckp     ck_src_p  ckp  100
rckn     ck_src_n  ckn  100
xwckp    ckp  0  cparasitic  c=10f
xwckn    ckn  0  cparasitic  c=10f

* ------------------------------------------------------------------------
* Divider under test
* ------------------------------------------------------------------------
xdut     vdd_cml 0 ckp ckn i_p i_n q_p q_n ib_div en       div2_cml
xwip     i_p  0  cparasitic  c=10f
xwin     i_n  0  cparasitic  c=10f
xwqp     q_p  0  cparasitic  c=10f
xwqn     q_n  0  cparasitic  c=10f

* ------------------------------------------------------------------------
* Loads: an LO buffer and a converter on each phase
* ------------------------------------------------------------------------
xbufi    vdd_cml 0 i_p i_n lo_ip lo_in ib_bufi en          lo_buffer
xbufq    vdd_cml 0 q_p q_n lo_qp lo_qn ib_bufq en          lo_buffer
xlip     lo_ip  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xlin     lo_in  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xlqp     lo_qp  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1
xlqn     lo_qn  0  cap_cmim  w=11.5e-6 l=11.5e-6 m=1

* As in lo_chain, the Q converter's divider is held disabled, and the I
* converter's is enabled at 0.2 ns. An enabled TSPC cell on the
* converter's mid-rail bias is a three-stage ring at the operating point.
ventspc  en_tspc  0  pwl(0 0 0.2n 0 0.25n {vdd})
xcvi     vdd 0 i_p i_n div_clk ib_cvi en                   cml2cmos
xcvq     vdd 0 q_p q_n dummy_clk ib_cvq en                 cml2cmos
xtspci   vdd 0 div_clk div_out en_tspc                     tspc_div2
xtspcq   vdd 0 dummy_clk dummy_out 0                       tspc_div2
xwclki   div_clk    0  cparasitic  c=3f
xwclkq   dummy_clk  0  cparasitic  c=3f
xwouti   div_out    0  cparasitic  c=3f
xwoutq   dummy_out  0  cparasitic  c=3f

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* The same time points as the quad bench. quad_post.tcl measures the last
* four whole output cycles, after about 2.2 ns of settling.
.control
set num_threads=1
tran 5p 6n 0 5p

let lo_i = v(i_p) - v(i_n)
let lo_q = v(q_p) - v(q_n)
set wr_singlescale
set wr_vecnames
wrdata div2_out.txt lo_i lo_q
.endc
.end
