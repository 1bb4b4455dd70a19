Cutlo oscillator device noise at points of its cycle
* ------------------------------------------------------------------------
* noise_osc.sp   Oscillator noise currents at held bias points
* ------------------------------------------------------------------------
* Template filled in by model/budget.py (each field between at-signs).

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/vco.spice

* The held points lie far from the free operating point, so the solver
* goes straight to gmin stepping.
.option noopiter
@SHUNT@

* ------------------------------------------------------------------------
* Held point of the cycle
* ------------------------------------------------------------------------
.param hold_tp   = {vdd_osc}
.param hold_tn   = {vdd_osc}
.param hold_bp   = 0
.param hold_bn   = 0
.param hold_em   = 0
.param hold_tune = 0.6

* ------------------------------------------------------------------------
* Supplies and codes
* ------------------------------------------------------------------------
vosc  vdd_osc 0 {vdd_osc}
vlog  vdd     0 {vdd}
vcml  vdd_cml 0 {vdd_cml}
@BITS@

* ------------------------------------------------------------------------
* Oscillator, its bias and its load, as in the kick run
* ------------------------------------------------------------------------
xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias
xvco  vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 viso bank0 bank1 bank2 bank3 bank4 bank5
+     tail0 tail1 tail2 tail3 tail4 tail5 ib_vco vdd clk amp_high  vco
* detector clock held low: its comparator idles between decisions
vclk  clk 0 0
xwamp amp_high 0 cparasitic C=5f
xdiv  vdd_cml 0 tp tn div_ip div_in div_qp div_qn ib_div vdd  div2_cml
xwtp  tp     0 cparasitic C=15f
xwtn  tn     0 cparasitic C=15f
xwip  div_ip 0 cparasitic C=30f
xwin  div_in 0 cparasitic C=30f
xwqp  div_qp 0 cparasitic C=30f
xwqn  div_qn 0 cparasitic C=30f
xsink1 ib_bufi vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink2 ib_bufq vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink3 ib_cvi  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink4 ib_cvq  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink5 ib_cp   vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
vtune_src tune_source 0 {hold_tune}
xr3       tune_source vtune 0 rppd w=1e-6 l=23.08e-6 m=1 b=0
xc3       vtune 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1

* ------------------------------------------------------------------------
* Holds
* ------------------------------------------------------------------------
* The tank nodes and the tail node are held at their values at one point
* of the cycle. Each base is held against the tank node that drives it
* through its coupling capacitor, so base noise reaches the tank as it
* does through that capacitor at the oscillator's rate.
vhold_tp tp 0 dc {hold_tp} ac 1
vhold_tn tn 0 dc {hold_tn}
vhold_bp xvco.xcore.bp tn dc {hold_bp - hold_tn}
vhold_bn xvco.xcore.bn tp dc {hold_bn - hold_tp}
vhold_em xvco.xcore.em 0 dc {hold_em} ac 1

* noise current into the tank (half the difference) and into the tail node
htank tank_noise 0 poly(2) vhold_tp vhold_tn 0 0.5 -0.5
htail tail_noise 0 vhold_em 1

.control
@OPTRAN@
set num_threads=1
set sqrnoise
set filetype=ascii
@POINTS@
rusage all
quit
.endc

.end
