* ------------------------------------------------------------------------
* cutlo.spice   Cutlo analog top: oscillator, LO chain and loop
* ------------------------------------------------------------------------
* Needs the leaf netlists (build/netlist) and spice/vco.spice and
* spice/lo_chain.spice, included by the deck.

.subckt cutlo vdd vdd_osc vdd_cml vss ref_in lo_ip lo_in lo_qp lo_qn div_out
+ en_bias en_osc en_div en_tspc hold en_pfd bank0 bank1 bank2 bank3 bank4 bank5
+ tail0 tail1 tail2 tail3 tail4 tail5 icp0 icp1 amp_high

* bias and references
xbias   vdd vss en_bias vmid vvar0 vvar1 vvar2
+       ib_vco ib_div ib_bufi ib_bufq ib_cvi ib_cvq ib_cp viso  bias

* oscillator
xvco    vdd_osc vdd vss tp tn vtune vvar0 vvar1 vvar2 viso
+       bank0 bank1 bank2 bank3 bank4 bank5
+       tail0 tail1 tail2 tail3 tail4 tail5 ib_vco en_osc ref_in amp_high  vco

* quadrature divider, LO buffers and converters
xlo     vdd_cml vdd vss tp tn lo_ip lo_in lo_qp lo_qn div_clk
+       ib_div ib_bufi ib_bufq ib_cvi ib_cvq en_div  lo_chain

* feedback dividers
* While en_tspc is low the chain holds every output high, div_out included,
* and its first rising edge comes on the 16th div_clk edge after release.
xdiv2   vdd vss div_clk div_half en_tspc  tspc_div2
xdiv8   vdd vss div_half div_out en_tspc  tspc_div8

* detector, pump and filter
xpfd    vdd vss ref_in div_out en_pfd up upb dn dnb  pfd
xcp     vdd vss up upb dn dnb cp_out vmid hold icp0 icp1 ib_cp  cp
xlf     vss cp_out vtune  loop_filter

* wire estimates between blocks
xwire_tp    tp      vss  cparasitic C=15f
xwire_tn    tn      vss  cparasitic C=15f
xwire_clk   div_clk vss  cparasitic C=5f
xwire_div   div_out vss  cparasitic C=10f
xwire_ref   ref_in  vss  cparasitic C=10f
xwire_tune  vtune   vss  cparasitic C=10f
xwire_cp    cp_out  vss  cparasitic C=5f
.ends cutlo
