Cutlo pump noise with both sources on
* ------------------------------------------------------------------------
* noise_pump.sp   Pump and bias noise into the held filter node
* ------------------------------------------------------------------------
* Template filled in by model/budget.py (each field between at-signs).

.include @HEADER@
.include @NETLIST@

vlog  vdd 0 {vdd}
xbias vdd 0 vdd vmid vvar0 vvar1 vvar2 ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias
xsink1 ib_vco  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink2 ib_div  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink3 ib_bufi vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink4 ib_bufq vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink5 ib_cvi  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xsink6 ib_cvq  vdd vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* Both switches on, as during the detector's reset overlap in lock
vup    up   0 {vdd}
vupb   upb  0 0
vdn    dn   0 {vdd}
vdnb   dnb  0 0
vhold  hold 0 0
vicp0  icp0 0 {vdd}
vicp1  icp1 0 0
xcp    vdd 0 up upb dn dnb cp_out vmid hold icp0 icp1 ib_cp  cp

* The filter holds cp_out over the overlap; the hold source reads the
* noise current that would flow into it.
vout   cp_out 0 dc @VTUNE@ ac 1
hout   pump_noise 0 vout 1

.control
set num_threads=1
set sqrnoise
set filetype=ascii
op
print -i(vout)
noise v(pump_noise) vout dec 10 1e3 1e10 1
setplot noise1
write pump.raw
rusage all
quit
.endc

.end
