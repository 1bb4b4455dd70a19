# Converter bias port left open

## 1. Failure

The bias cell has one 100 uA sink for each converter (ib_cvi, ib_cvq), and lo_chain wires them to the iref port of cml2cmos. The port was not connected inside the cell, because the converter's inverters bias themselves through RF, so on the chip both sinks drove an open node. The bias bench loaded them with lv pmos diodes that no block holds, and loaded the other sinks with hv pmos diodes of other sizes than the blocks' own.

## 2. Fix

iref of cml2cmos now ends in MPR, a diode-connected sg13_lv_pmos of 20 um by 1 um in two fingers on vdd, the size of the pump's mirror input MB1. The converter mirrors nothing from it. The cleaner end is a bias cell without the two converter sinks, which leaves cml2cmos without the port and saves 0.24 mW, but the bias cell is not changed here.

The bias bench loads each sink with the input device of its receiving block's mirror, sized exactly as drawn there. The table below gives them.

| Sink | Block | Device |
|---|---|---|
| ib_vco | vco_core | MP1, sg13_hv_pmos 40 um by 0.5 um, 8 fingers, on vdd_osc |
| ib_div | div2_cml | MP0, sg13_hv_pmos 10 um by 1 um, 2 fingers, on vdd_cml |
| ib_bufi, ib_bufq | lo_buffer | MP0, sg13_hv_pmos 10 um by 1 um, 2 fingers, on vdd_cml |
| ib_cvi, ib_cvq | cml2cmos | MPR, sg13_lv_pmos 20 um by 1 um, 2 fingers, on vdd |
| ib_cp | cp | MB1, sg13_lv_pmos 20 um by 1 um, 2 fingers, on vdd |

## 3. Results

`signoff sim signoff/cutlo.toml bias --corner tt` on commit 447bfa7 (schematic) gives 99.55 uA for ib_vco, 101.27 uA for ib_div and both buffer sinks, 98.05 uA for both converter sinks and ib_cp, and bias_start met. The converters now draw 0.371 mA each from vdd at tt against 0.270 mA before (quad bench deck, no mismatch). The duty of the I converter's output at vdd/2, over the last four cycles of the quad bench without mismatch, is given in the table below (hand runs of the benches' decks on commits f2b54b3 and 447bfa7).

| Corner | Before (%) | After (%) |
|---|---|---|
| tt | 49.03 | 48.80 |
| ss | 48.60 | 48.54 |
| ff | 51.88 | 51.70 |
