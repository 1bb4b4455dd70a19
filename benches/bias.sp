Cutlo bias bench
* ------------------------------------------------------------------------
* bias.sp   Bias start-up, sink currents and reference voltages
* ------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice

.param vdd=1.2 vdd_osc=1.5 vdd_cml=2.5

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------
* vdd ramps from zero in 1 us while vdd_osc and vdd_cml are already up,
* and en follows vdd through 1 kohm.
Vdd     vdd      0         pwl(0 0 1u {vdd})
Vcell   vdd      vdd_cell  0
Vosc    vdd_osc  0         {vdd_osc}
Vcml    vdd_cml  0         {vdd_cml}
Ren     vdd      en        1k

Xdut vdd_cell 0 en vmid vvar0 vvar1 vvar2 s_vco s_div s_bufi s_bufq s_cvi s_cvq s_cp viso bias

* ------------------------------------------------------------------------
* Receiving mirrors
* ------------------------------------------------------------------------
* Each sink feeds the input device of its receiving block's mirror, sized
* exactly as drawn there: vco_core MP1, div2_cml MP0, lo_buffer MP0,
* cml2cmos MPR and cp MB1.
Vm_vco   s_vco   d_vco   0
Vm_div   s_div   d_div   0
Vm_bufi  s_bufi  d_bufi  0
Vm_bufq  s_bufq  d_bufq  0
Vm_cvi   s_cvi   d_cvi   0
Vm_cvq   s_cvq   d_cvq   0
Vm_cp    s_cp    d_cp    0
XP_vco   d_vco   d_vco   vdd_osc  vdd_osc  sg13_hv_pmos  w=40u  l=0.5u  ng=8  m=1
XP_div   d_div   d_div   vdd_cml  vdd_cml  sg13_hv_pmos  w=10u  l=1u    ng=2  m=1
XP_bufi  d_bufi  d_bufi  vdd_cml  vdd_cml  sg13_hv_pmos  w=10u  l=1u    ng=2  m=1
XP_bufq  d_bufq  d_bufq  vdd_cml  vdd_cml  sg13_hv_pmos  w=10u  l=1u    ng=2  m=1
XP_cvi   d_cvi   d_cvi   vdd      vdd      sg13_lv_pmos  w=20u  l=1u    ng=2  m=1
XP_cvq   d_cvq   d_cvq   vdd      vdd      sg13_lv_pmos  w=20u  l=1u    ng=2  m=1
XP_cp    d_cp    d_cp    vdd      vdd      sg13_lv_pmos  w=20u  l=1u    ng=2  m=1

* ------------------------------------------------------------------------
* Disabled copy
* ------------------------------------------------------------------------
* A second bias cell with en low feeds all seven sinks into one mirror.
Xoff vdd 0 0 off_mid off0 off1 off2 s_off s_off s_off s_off s_off s_off s_off off_iso bias
Vm_off   s_off   d_off   0
XP_off   d_off   d_off   vdd_cml  vdd_cml  sg13_hv_pmos  w=20u  l=0.5u  ng=2  m=1

.control
set num_threads=1
tran 2n 6u

* settled values over the last microsecond
meas tran vmid      avg v(vmid)       from=5u to=6u
meas tran vvar0     avg v(vvar0)      from=5u to=6u
meas tran vvar1     avg v(vvar1)      from=5u to=6u
meas tran vvar2     avg v(vvar2)      from=5u to=6u
meas tran i_vco     avg i(Vm_vco)     from=5u to=6u
meas tran i_div     avg i(Vm_div)     from=5u to=6u
meas tran i_bufi    avg i(Vm_bufi)    from=5u to=6u
meas tran i_bufq    avg i(Vm_bufq)    from=5u to=6u
meas tran i_cvi     avg i(Vm_cvi)     from=5u to=6u
meas tran i_cvq     avg i(Vm_cvq)     from=5u to=6u
meas tran i_cp      avg i(Vm_cp)      from=5u to=6u
meas tran v_beta    avg v(xdut.rs)    from=5u to=6u
meas tran i_cell    avg i(Vcell)      from=5u to=6u
meas tran i_off     avg i(Vm_off)     from=5u to=6u

* beta multiplier current from its 10 kohm source resistor
let beta_ua     = v_beta / 10e3 * 1e6
let vmid_v      = vmid
let vvar0_v     = vvar0
let vvar1_v     = vvar1
let vvar2_v     = vvar2
let ib_vco_ua   = -i_vco * 1e6
let ib_div_ua   = -i_div * 1e6
let ib_bufi_ua  = -i_bufi * 1e6
let ib_bufq_ua  = -i_bufq * 1e6
let ib_cvi_ua   = -i_cvi * 1e6
let ib_cvq_ua   = -i_cvq * 1e6
let ib_cp_ua    = -i_cp * 1e6
let idd_bias_ua = i_cell * 1e6
let ib_off_ua   = -i_off * 1e6
compose sinks values $&ib_vco_ua $&ib_div_ua $&ib_bufi_ua $&ib_bufq_ua $&ib_cvi_ua $&ib_cvq_ua $&ib_cp_ua
compose fixed values $&ib_div_ua $&ib_bufi_ua $&ib_bufq_ua $&ib_cvi_ua $&ib_cvq_ua $&ib_cp_ua
let ib_min_ua       = vecmin(sinks)
let ib_max_ua       = vecmax(sinks)
let ib_fixed_min_ua = vecmin(fixed)

* started: the beta multiplier conducts, every fixed sink has 80% of
* 100 uA and ib_vco has 30 uA. ib_vco is twelve beta-multiplier copies
* less 0.44 of a vmid/R copy, which rises with temperature and runs from
* about 67 uA (ss, -40 C) to 156 uA (ff, 85 C), so it is held only to a
* level far above the 2 nA that the disabled copy leaks. Its level is
* judged by the vco bench.
let started     = (beta_ua gt 1) & (ib_fixed_min_ua ge 80) & (ib_vco_ua ge 30)
print vmid_v vvar0_v vvar1_v vvar2_v
print ib_vco_ua ib_div_ua ib_bufi_ua ib_bufq_ua ib_cvi_ua ib_cvq_ua ib_cp_ua
print ib_min_ua ib_max_ua ib_fixed_min_ua beta_ua idd_bias_ua ib_off_ua started
.endc
.end
