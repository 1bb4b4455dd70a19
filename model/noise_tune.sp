Cutlo noise on the oscillator's tuning inputs
* ------------------------------------------------------------------------
* noise_tune.sp   Filter, bias taps and varactor gates as frequency noise
* ------------------------------------------------------------------------
* Template filled in by model/budget.py (each field between at-signs).

.include @HEADER@
.include @NETLIST@

vosc  vdd_osc 0 {vdd_osc}
vlog  vdd     0 {vdd}
xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias
xsink1 ib_vco  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink2 ib_div  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink3 ib_bufi vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink4 ib_bufq vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink5 ib_cvi  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink6 ib_cvq  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink7 ib_cp   vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* The pump is a current source, so the filter's input is left open apart
* from a noiseless path that sets its operating point.
vset  set 0 dc @VTUNE@ ac 1
rset  set cp_out 1e9 noisy=0
xlf   0 cp_out vtune  loop_filter
xwire vtune 0 cparasitic C=10f

* the tank at its centre tap
vtp   tp 0 {vdd_osc}
vtn   tn 0 {vdd_osc}
xvar  0 tp tn vtune vvar0 vvar1 vvar2 viso  varactor

* frequency deviation (Hz) from vtune and the six varactor gates
efm   fm 0 poly(7) vtune 0 xvar.gp0 0 xvar.gn0 0 xvar.gp1 0 xvar.gn1 0 xvar.gp2 0 xvar.gn2 0
+     0 @WEIGHTS@

.control
set num_threads=1
set sqrnoise
set filetype=ascii
noise v(fm) vset dec 10 1e3 1e8 1
setplot noise1
write tune.raw
rusage all
quit
.endc

.end
