Cutlo power-on run: bias, pump in hold, filter and oscillator at ff
* ------------------------------------------------------------------------
* power_on.sp   Power-on sequence and varactor stress at ff
* ------------------------------------------------------------------------
* Run by hand, not by the sign-off command: copy the kit's
* libs.tech/ngspice/.spiceinit into build/sim/osc/power_on (the includes
* are relative to a folder four levels down), set PDK=ihp-sg13g2 and run
* ngspice -b ../../../../benches/power_on.sp there.

.param vdd=1.26 vdd_osc=1.575 vdd_cml=2.625
.temp -40

.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ff

.include ../../../../build/netlist/bias.spice
.include ../../../../build/netlist/cp.spice
.include ../../../../build/netlist/loop_filter.spice
.include ../../../../build/netlist/coil.spice
.include ../../../../build/netlist/cap_bank.spice
.include ../../../../build/netlist/varactor.spice
.include ../../../../build/netlist/vco_core.spice
.include ../../../../build/netlist/amp_detect.spice
.include ../../../../build/netlist/div2_cml.spice
.include ../../../../spice/vco.spice

* ------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------
* Supplies rise in 100 ns. hold is asserted from reset and the detector
* is held reset (en_pfd low), so up and dn stay low. The bias cell is
* enabled at 150 ns and the oscillator at t_osc, well before vtune has
* settled at vmid, so the run covers the earliest start the order allows.
* The dividers follow 20 ns later.
.param t_ramp    = 100n
.param t_bias    = 150n
.param t_osc     = 400n
.param t_div     = 420n
.param t_stop    = 440n
.param bank_code = 8

* The logic holds the calibration's first trial, code 32, from reset, and
* drives it onto the tail as soon as en_osc rises, so the tank starts on
* it before the first decision.
.param tail_code = 32

.param bank_bit0 = {floor(bank_code/1)  - 2*floor(bank_code/2)}
.param bank_bit1 = {floor(bank_code/2)  - 2*floor(bank_code/4)}
.param bank_bit2 = {floor(bank_code/4)  - 2*floor(bank_code/8)}
.param bank_bit3 = {floor(bank_code/8)  - 2*floor(bank_code/16)}
.param bank_bit4 = {floor(bank_code/16) - 2*floor(bank_code/32)}
.param bank_bit5 = {floor(bank_code/32) - 2*floor(bank_code/64)}
.param tail_bit0 = {floor(tail_code/1)  - 2*floor(tail_code/2)}
.param tail_bit1 = {floor(tail_code/2)  - 2*floor(tail_code/4)}
.param tail_bit2 = {floor(tail_code/4)  - 2*floor(tail_code/8)}
.param tail_bit3 = {floor(tail_code/8)  - 2*floor(tail_code/16)}
.param tail_bit4 = {floor(tail_code/16) - 2*floor(tail_code/32)}
.param tail_bit5 = {floor(tail_code/32) - 2*floor(tail_code/64)}

* ------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------
vlog  vdd     0 pwl(0 0 {t_ramp} {vdd})
vosc  vdd_osc 0 pwl(0 0 {t_ramp} {vdd_osc})
vcml  vdd_cml 0 pwl(0 0 {t_ramp} {vdd_cml})

* Logic outputs through a 1 kohm driver impedance, 100 ps edges
vhold  hold_src  0 pwl(0 0 {t_ramp} {vdd})
venb   enb_src   0 pwl(0 0 {t_bias} 0 {t_bias + 100p} {vdd})
veno   eno_src   0 pwl(0 0 {t_osc} 0 {t_osc + 100p} {vdd})
vend   end_src   0 pwl(0 0 {t_div} 0 {t_div + 100p} {vdd})
vicp0  icp0_src  0 pwl(0 0 {t_ramp} {vdd})
vupb   upb_src   0 pwl(0 0 {t_ramp} {vdd})
rhold  hold_src  hold    1k
renb   enb_src   en_bias 1k
reno   eno_src   en_osc  1k
rend   end_src   en_div  1k
ricp0  icp0_src  icp0    1k
ricp1  0         icp1    1k
rup    0         up      1k
rdn    0         dn      1k
rupb   upb_src   upb     1k
rdnb   upb_src   dnb     1k
vb0   b0_src  0 pwl(0 0 {t_ramp} {vdd*bank_bit0})
vb1   b1_src  0 pwl(0 0 {t_ramp} {vdd*bank_bit1})
vb2   b2_src  0 pwl(0 0 {t_ramp} {vdd*bank_bit2})
vb3   b3_src  0 pwl(0 0 {t_ramp} {vdd*bank_bit3})
vb4   b4_src  0 pwl(0 0 {t_ramp} {vdd*bank_bit4})
vb5   b5_src  0 pwl(0 0 {t_ramp} {vdd*bank_bit5})
rb0   b0_src  bank0 1k
rb1   b1_src  bank1 1k
rb2   b2_src  bank2 1k
rb3   b3_src  bank3 1k
rb4   b4_src  bank4 1k
rb5   b5_src  bank5 1k
vt0   t0_src  0 pwl(0 0 {t_ramp} {vdd*tail_bit0})
vt1   t1_src  0 pwl(0 0 {t_ramp} {vdd*tail_bit1})
vt2   t2_src  0 pwl(0 0 {t_ramp} {vdd*tail_bit2})
vt3   t3_src  0 pwl(0 0 {t_ramp} {vdd*tail_bit3})
vt4   t4_src  0 pwl(0 0 {t_ramp} {vdd*tail_bit4})
vt5   t5_src  0 pwl(0 0 {t_ramp} {vdd*tail_bit5})
rt0   t0_src  tail0 1k
rt1   t1_src  tail1 1k
rt2   t2_src  tail2 1k
rt3   t3_src  tail3 1k
rt4   t4_src  tail4 1k
rt5   t5_src  tail5 1k

* ------------------------------------------------------------------------
* Blocks, connected as in the whole netlist
* ------------------------------------------------------------------------
xbias vdd 0 en_bias vmid vvar0 vvar1 vvar2
+     ib_vco ib_div vdd vdd vdd vdd ib_cp viso  bias
xcp   vdd 0 up upb dn dnb cp_out vmid hold icp0 icp1 ib_cp  cp
xlf   0 cp_out vtune  loop_filter
xvco  vdd_osc vdd 0 tp tn vtune vvar0 vvar1 vvar2 viso
+     bank0 bank1 bank2 bank3 bank4 bank5
+     tail0 tail1 tail2 tail3 tail4 tail5 ib_vco en_osc clk amp_high  vco

* Detector clock: a reference-rate square wave behind 300 ohm, its first
* rising edge at 5 ns, and the logic's synchronizer as the output's load
vclk  clk_src 0 pulse(0 {vdd} 5n 50p 50p 5.0417n 10.1833n)
rclk  clk_src clk 300
xwamp amp_high 0 cparasitic C=5f
xdiv  vdd_cml 0 tp tn div_ip div_in div_qp div_qn ib_div en_div  div2_cml

xwtp   tp      0  cparasitic C=15f
xwtn   tn      0  cparasitic C=15f
xwtune vtune   0  cparasitic C=10f
xwcp   cp_out  0  cparasitic C=5f
xwip   div_ip  0  cparasitic C=30f
xwin   div_in  0  cparasitic C=30f
xwqp   div_qp  0  cparasitic C=30f
xwqn   div_qn  0  cparasitic C=30f

* A noiseless run needs a kick to start: 10 uA for 100 ps, about 1 mV
ikick tp tn pulse(0 10u {t_osc + 1n} 10p 10p 100p 1)

.control
set num_threads=1
save tp tn vtune vmid vvar2 xvco.xcore.bp xvco.xcore.bn
+    xvco.xvar.gp0 xvco.xvar.gn0 xvco.xvar.gp1 xvco.xvar.gn1 xvco.xvar.gp2 xvco.xvar.gn2

* Search start (code 32) and the bank group with the largest swing (8)
foreach code 32 8
  alterparam bank_code = $code
  reset
  tran 10p 440n 0 10p

  * largest gate voltage of the varactor devices against their source,
  * drain and isolated p-well, all on vtune
  let oxide = abs(v(xvco.xvar.gp0) - v(vtune))
  foreach gate gn0 gp1 gn1 gp2 gn2
    let across = abs(v(xvco.xvar.$gate) - v(vtune))
    let oxide = 0.5*(oxide + across + abs(oxide - across))
  end
  let forward_p = v(xvco.xcore.bp) - v(tp)
  let forward_n = v(xvco.xcore.bn) - v(tn)
  let vbc = 0.5*(forward_p + forward_n + abs(forward_p - forward_n))
  let vdiff = v(tp) - v(tn)

  meas tran oxide_max   max oxide
  meas tran vbc_max     max vbc
  meas tran vtune_osc   find v(vtune) at=400n
  meas tran vmid_osc    find v(vmid) at=400n
  meas tran vvar2_osc   find v(vvar2) at=400n
  meas tran swing_end   max vdiff from=430n to=440n
  echo "bank $code: oxide_max_v = $&oxide_max, vbc_max_v = $&vbc_max"
  echo "bank $code: vtune $&vtune_osc V, vmid $&vmid_osc V, vvar2 $&vvar2_osc V at the oscillator enable"
  echo "bank $code: swing_end_v = $&swing_end"
  destroy all
end
.endc

.end
