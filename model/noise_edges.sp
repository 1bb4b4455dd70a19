Cutlo detector reset overlap in lock
* ------------------------------------------------------------------------
* noise_edges.sp   Detector and pump with aligned edges
* ------------------------------------------------------------------------
* Template filled in by model/budget.py (each field between at-signs).

.include @HEADER@
.include @NETLIST@
.option rshunt=1e10

vlog  vdd 0 {vdd}
xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias
xsink1 ib_vco  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink2 ib_div  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink3 ib_bufi vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink4 ib_bufq vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink5 ib_cvi  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink6 ib_cvq  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* reference and divider edges, 50 ps behind 100 ohm, at the same time;
* the first pair after enable shows the overlap
vref  ref_source 0 pulse(0 {vdd} 2n 50p 50p @HALF@ @PERIOD@)
rref  ref_source ref_in 100
vdiv  div_source 0 pulse(0 {vdd} 2n 50p 50p @HALF@ @PERIOD@)
rdiv  div_source div_out 100
xwref ref_in  0 cparasitic C=10f
xwdiv div_out 0 cparasitic C=10f

* detector enabled after the operating point, as the logic does
ven   en 0 pwl(0 0 1n 0 1.1n {vdd})
xpfd  vdd 0 ref_in div_out en up upb dn dnb  pfd
vhold hold 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
xcp   vdd 0 up upb dn dnb cp_out vmid hold icp0 icp1 ib_cp  cp

* the filter holds cp_out over a cycle
vout  cp_out 0 @VTUNE@

.control
set num_threads=1
tran 1p @STOP@ 0 5p
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(ref_in) v(div_out) v(up) v(dn)
let points = length(time)
print points
rusage all
quit
.endc

.end
