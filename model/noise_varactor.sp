Cutlo varactor sensitivity to its gate biases
* ------------------------------------------------------------------------
* noise_varactor.sp   Tank capacitance against vtune and each vvar
* ------------------------------------------------------------------------
* Template filled in by model/budget.py (each field between at-signs).

.include @HEADER@
.include @NETLIST@

.param step_tune = 0
.param step_var0 = 0
.param step_var1 = 0
.param step_var2 = 0

vosc  vdd_osc 0 {vdd_osc}
vlog  vdd     0 {vdd}
xbias vdd 0 vdd vmid bias0 bias1 bias2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias
xsink1 ib_vco  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink2 ib_div  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink3 ib_bufi vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink4 ib_bufq vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink5 ib_cvi  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink6 ib_cvq  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink7 ib_cp   vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* small steps on each bias, in series with the bias cell's taps
vstep0 vvar0 bias0 {step_var0}
vstep1 vvar1 bias1 {step_var1}
vstep2 vvar2 bias2 {step_var2}
vtune  vtune 0 {@VTUNE@ + step_tune}

* one side of the tank driven, the other held at the centre tap
vtp   tp 0 dc {vdd_osc} ac 1
vtn   tn 0 dc {vdd_osc}
xvar  0 tp tn vtune vvar0 vvar1 vvar2 viso  varactor

.control
set num_threads=1
set filetype=ascii
@STEPS@
rusage all
quit
.endc

.end
