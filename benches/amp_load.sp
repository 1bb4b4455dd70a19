Cutlo amplitude detector load: tank swing with and without amp_detect
* ------------------------------------------------------------------------
* amp_load.sp   Tank swing and frequency with amp_detect on the tank
* ------------------------------------------------------------------------
* Run by hand at tt from benches/ (no sign-off row reads it):
*   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b amp_load.sp

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt

.include ../build/netlist/coil.spice
.include ../build/netlist/cap_bank.spice
.include ../build/netlist/varactor.spice
.include ../build/netlist/vco_core.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/div2_cml.spice
.include ../build/netlist/loop_filter.spice
.include ../build/netlist/amp_detect.spice
.include ../spice/vco.spice

.param vdd=1.2 vdd_osc=1.5 vdd_cml=2.5

* ------------------------------------------------------------------------
* Lock point at tt
* ------------------------------------------------------------------------
* Bank code 23 at 0.58 V of vtune on tail code 18, the vco bench's lock
* point at tt
.param vtune_set = 0.58

* ------------------------------------------------------------------------
* Supplies and control bits
* ------------------------------------------------------------------------
vosc  vdd_osc 0 {vdd_osc}
vlog  vdd     0 {vdd}
vcml  vdd_cml 0 {vdd_cml}
* Each oscillator has its own control nets, so the two cannot pull each
* other through a shared driver
vhigh high    0 {vdd}
ren_a high    en_a   1k
ren_b high    en_b   1k
rone_a high   one_a  1k
rone_b high   one_b  1k
rzero_a 0     zero_a 1k
rzero_b 0     zero_b 1k
vclk  clk_src 0 pulse(0 {vdd} 5n 50p 50p 5.04n 10.18n)
rclk  clk_src clk 300

* ------------------------------------------------------------------------
* Two oscillators, the first with amp_detect on its tank
* ------------------------------------------------------------------------
* Each as in the vco_start bench: its own bias cell, loop filter output,
* 15 fF of wire a side and the divider's clock inputs on the tank
xbias_a vdd 0 en_a vmid_a vv0_a vv1_a vv2_a ib_vco_a ib_div_a vdd vdd vdd vdd vdd viso_a bias
vtune_a tune_drive_a 0 {vtune_set}
xfilt_a 0 tune_drive_a vtune_a loop_filter
xosc_a  vdd_osc vdd 0 tp_a tn_a vtune_a vv0_a vv1_a vv2_a viso_a
+       one_a one_a one_a zero_a one_a zero_a  zero_a one_a zero_a zero_a one_a  ib_vco_a en_a  vco
xwtp_a  tp_a 0 cparasitic C=15f
xwtn_a  tn_a 0 cparasitic C=15f
xdiv_a  vdd_cml 0 tp_a tn_a dip_a din_a dqp_a dqn_a ib_div_a en_a div2_cml
xwip_a  dip_a 0 cparasitic C=30f
xwin_a  din_a 0 cparasitic C=30f
xwqp_a  dqp_a 0 cparasitic C=30f
xwqn_a  dqn_a 0 cparasitic C=30f
xamp    vdd_osc vdd 0 tp_a tn_a clk en_a amp_high amp_detect
ikick_a tp_a tn_a pulse(0 10u 10p 10p 10p 100p 1)

xbias_b vdd 0 en_b vmid_b vv0_b vv1_b vv2_b ib_vco_b ib_div_b vdd vdd vdd vdd vdd viso_b bias
vtune_b tune_drive_b 0 {vtune_set}
xfilt_b 0 tune_drive_b vtune_b loop_filter
xosc_b  vdd_osc vdd 0 tp_b tn_b vtune_b vv0_b vv1_b vv2_b viso_b
+       one_b one_b one_b zero_b one_b zero_b  zero_b one_b zero_b zero_b one_b  ib_vco_b en_b  vco
xwtp_b  tp_b 0 cparasitic C=15f
xwtn_b  tn_b 0 cparasitic C=15f
xdiv_b  vdd_cml 0 tp_b tn_b dip_b din_b dqp_b dqn_b ib_div_b en_b div2_cml
xwip_b  dip_b 0 cparasitic C=30f
xwin_b  din_b 0 cparasitic C=30f
xwqp_b  dqp_b 0 cparasitic C=30f
xwqn_b  dqn_b 0 cparasitic C=30f
ikick_b tp_b tn_b pulse(0 10u 10p 10p 10p 100p 1)

* ------------------------------------------------------------------------
* Small-signal load of one input
* ------------------------------------------------------------------------
* A third copy at its operating point, tp driven by an AC source at the
* tank's common mode
vac_p  tp_c 0 dc {vdd_osc} ac 1
vac_n  tn_c 0 {vdd_osc}
xamp_c vdd_osc vdd 0 tp_c tn_c 0 high amp_c amp_detect

.control
set num_threads=1

* ------------------------------------------------------------------------
* Input admittance at 3142.4 MHz
* ------------------------------------------------------------------------
ac lin 1 3142.4meg 3142.4meg
let admittance = -i(vac_p)
let input_c = imag(admittance)/(2*pi*3142.4e6)
let input_g = real(admittance)
let cin_ff = input_c*1e15
let rin_kohm = 1e-3/input_g
set cin = "$&cin_ff"
set rin = "$&rin_kohm"

* ------------------------------------------------------------------------
* Swing and frequency of both oscillators
* ------------------------------------------------------------------------
tran 6p 40n 0 6p
let vdiff_a = v(tp_a) - v(tn_a)
let vdiff_b = v(tp_b) - v(tn_b)
meas tran swing_a max vdiff_a from=36n to=40n
meas tran swing_b max vdiff_b from=36n to=40n
meas tran first_a when vdiff_a=0 rise=60
meas tran last_a  when vdiff_a=0 rise=100
meas tran first_b when vdiff_b=0 rise=60
meas tran last_b  when vdiff_b=0 rise=100

let swing_with_v    = swing_a
let swing_without_v = swing_b
let swing_change_pct = 100*(swing_a/swing_b - 1)
let f_with_mhz      = 40/(last_a - first_a)/1e6
let f_without_mhz   = 40/(last_b - first_b)/1e6
let input_cap_ff    = $cin
let input_res_kohm  = $rin
print swing_with_v swing_without_v swing_change_pct f_with_mhz f_without_mhz
print input_cap_ff input_res_kohm
.endc

.end
