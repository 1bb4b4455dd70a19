Cutlo edge noise of the converter and the detector inputs
* ------------------------------------------------------------------------
* noise_stages.sp   Switching-point noise of the edge-forming stages
* ------------------------------------------------------------------------
* Template filled in by model/budget.py (each field between at-signs).

.include @HEADER@
.include @NETLIST@
.option rshunt=1e10

vlog  vdd     0 {vdd}
vcml  vdd_cml 0 {vdd_cml}
xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias
xsink1 ib_vco  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink2 ib_div  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink3 ib_bufi vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink4 ib_bufq vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink5 ib_cvq  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink6 ib_cp   vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* The converter's inputs are AC coupled and self-biased, so its operating
* point is its switching point. Its output drives the first divider.
vinp  inp 0 dc {vdd_cml - 0.3} ac 1
vinn  inn 0 dc {vdd_cml - 0.3}
xcv   vdd 0 inp inn div_clk ib_cvi vdd  cml2cmos
xdiv2 vdd 0 div_clk div_half vdd  tspc_div2
xwclk div_clk 0 cparasitic C=5f

* Detector inputs at mid-supply, the switching point of their inverters,
* with the detector held reset (its latches have no unique operating point)
vref  ref_in  0 dc {vdd/2} ac 1
vdiv  div_out 0 dc {vdd/2} ac 1
xpfd  vdd 0 ref_in div_out 0 up upb dn dnb  pfd

.control
set num_threads=1
set sqrnoise
set filetype=ascii
noise v(div_clk) vinp dec 10 1e5 1e11 1
setplot noise1
write stage_converter.raw
destroy all
noise v(xpfd.ui1) vref dec 10 1e5 1e11 1
setplot noise1
write stage_ref.raw
destroy all
noise v(xpfd.di1) vdiv dec 10 1e5 1e11 1
setplot noise1
write stage_div.raw
rusage all
quit
.endc

.end
