* ------------------------------------------------------------------------
* vco.spice   LC oscillator with its amplitude detector
* ------------------------------------------------------------------------
* The leaf netlists come from build/netlist and are included by the deck.

.subckt vco vdd_osc vdd vss tp tn vtune vvar0 vvar1 vvar2 viso
+ bank0 bank1 bank2 bank3 bank4 bank5
+ tail0 tail1 tail2 tail3 tail4 tail5 iref en clk amp_high

xcoil  tp tn vdd_osc vss                                              coil
xbank  vdd vss tp tn bank0 bank1 bank2 bank3 bank4 bank5              cap_bank
xvar   vss tp tn vtune vvar0 vvar1 vvar2 viso                         varactor
xcore  vdd_osc vss tp tn tail0 tail1 tail2 tail3 tail4 tail5 iref en  vco_core
xamp   vdd_osc vdd vss tp tn clk en amp_high                          amp_detect

.ends vco
