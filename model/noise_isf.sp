Cutlo oscillator impulse sensitivity: charge kicks in one transient
* ------------------------------------------------------------------------
* noise_isf.sp   Oscillator kicks across the cycle at the lock code
* ------------------------------------------------------------------------
* Template filled in by model/budget.py (each field between at-signs).

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/vco.spice

* 10 Gohm from every node to ground: without it the operating point
* failed at ss, -40 C and every supply 5% low
.option rshunt=1e10

* ------------------------------------------------------------------------
* Supplies and codes
* ------------------------------------------------------------------------
vosc  vdd_osc 0 {vdd_osc}
vlog  vdd     0 {vdd}
vcml  vdd_cml 0 {vdd_cml}
@BITS@

* ------------------------------------------------------------------------
* Oscillator, its bias and its load
* ------------------------------------------------------------------------
xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias
xvco  vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 viso bank0 bank1 bank2 bank3 bank4 bank5
+     tail0 tail1 tail2 tail3 tail4 tail5 ib_vco vdd clk amp_high  vco
* detector clock held low: its comparator idles between decisions
vclk  clk 0 0
xwamp amp_high 0 cparasitic C=5f
xdiv  vdd_cml 0 tp tn div_ip div_in div_qp div_qn ib_div vdd  div2_cml

* wires and the LO chain's load on the divider
xwtp  tp     0 cparasitic C=15f
xwtn  tn     0 cparasitic C=15f
xwip  div_ip 0 cparasitic C=30f
xwin  div_in 0 cparasitic C=30f
xwqp  div_qp 0 cparasitic C=30f
xwqn  div_qn 0 cparasitic C=30f

* unused bias outputs sink from vdd
xsink1 ib_bufi vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink2 ib_bufq vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink3 ib_cvi  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink4 ib_cvq  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink5 ib_cp   vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* ------------------------------------------------------------------------
* Control voltage behind R3 and C3
* ------------------------------------------------------------------------
* The filter's C2 holds the far end of R3 at the oscillator's rate, so the
* source stands for it and the ripple on vtune stays in the cycle.
vtune_src tune_source 0 @VTUNE@
xr3       tune_source vtune 0 rppd w=1e-6 l=23.08e-6 m=1 b=0
xc3       vtune 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1

* ------------------------------------------------------------------------
* Kicks
* ------------------------------------------------------------------------
* A 4 mA pulse starts the tank near its final swing. The small kicks go
* across the tank and into the tail node (emitters of the pair).
istart tp tn pulse(0 4m 10p 10p 10p 100p 1)
ikick  tn tp pwl(@KICK_TANK@)
itail  0 xvco.xcore.em pwl(@KICK_TAIL@)

.control
set num_threads=1
tran 1p @STOP@ 0 @MAX_STEP@
set wr_singlescale
set wr_vecnames
let tank = v(tp) - v(tn)
let clock = v(div_ip) - v(div_in)
wrdata isf.txt tank clock v(div_ip) v(tp) v(tn) v(xvco.xcore.bp) v(xvco.xcore.bn) v(xvco.xcore.em) v(vtune)
let points = length(time)
print points
rusage all
quit
.endc

.end
