# Varactor RF model

## Failure

The six varactor devices carried rfmode=1 in the schematic, yet the netlist build/netlist/varactor.spice had none: each line read `XM0p vtune gp0 vtune vss sg13_lv_nmos w=10u l=0.5u ng=4 m=1`. The varactors were simulated on the kit's plain model, without its capacitance width offset, gate resistance and non-quasi-static model.

## Cause

The kit's symbol sg13_lv_nmos.sym writes `@model w=@w l=@l ng=@ng m=@m` and nothing more, so xschem drops every other attribute of the instance.

## Fix

The six devices use the kit's symbol sg13_lv_rf_nmos.sym, whose format ends in `rfmode=@rfmode`, with model sg13_lv_nmos and rfmode=1. Its pins sit where those of the plain symbol do. Every line of the netlist now ends in `rfmode=1`, which `grep -c 'rfmode=1' build/netlist/varactor.spice` counts as 6. The vco bench figures in the note on oscillator stress come from this netlist.
