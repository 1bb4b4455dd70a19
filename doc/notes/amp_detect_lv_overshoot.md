# Amplitude detector: clocked logic past the sg13_lv limit

## 1. Failure

The amp bench's largest voltage between two terminals of an sg13_lv device, over every run, exceeded 1.32 V at ff (vdd 1.26 V) in each early form of the clocked logic. All runs but the last below were hand runs of uncommitted prototypes.

| Form | Node and figure |
|---|---|
| Flip-flop behind the continuous comparator, clocked straight from clk | ckb, 1.388 V at ff |
| Same, with an RC on clk | master storage node ma, 1.377 V at ff |
| Same, with 0.3u/1u keepers | slave output q, 1.321 V at ff |
| StrongARM latch with reset devices on its input pair's drains | db, 1.44 V at tt |
| Output latch of two NOR gates | internal node qb1 of a pmos stack, 1.41 V at tt |
| Ratioed output latch, 2 fF on q | q, 1.318 V at tt |
| Replica-tap fault applied (input pair driven hard) | db, 1.339 V at tt |
| 3 fF wire estimates on q and qb | q and qb, 1.346 V at ff (signoff sim on the working tree before commit bbf8d8b) |

The same flip-flop with its transmission gates cut to 0.3u also failed its function at the slow-cold crossing: its operating point held the master at 0.456 V with its inverted copy at 1.139 V, and every trial read high (threshold 0.198 V).

## 2. Cause

Each case is charge coupled onto a small node faster than its driver can hold it. clk's 50 ps edges reached the first gate's output through its Miller capacitance. A transmission gate or a reset device that turns off injects its channel charge and its gate's edge into a node of 2 to 5 fF. A pmos stack's inner node floats while both devices are off. A keeper whose gate sits on the output couples the stored node's edge back onto that output, and a long keeper has a large gate. When one input of the latch's pair is driven hard, as on a calibration trial far from the threshold, the pair's drain node is kicked through the pair's gate-drain capacitance. A keeper as strong as the transmission gate it works against can hold a wrong state at the slow corner.

## 3. Fix

The flip-flop gave way to the StrongARM latch and a ratioed output latch (see the note on the continuous comparator). clk passes an RC (5.2 kohm and 37 fF) before the NAND that gates it with en. The latch's input pair's drains are reset through the cross-coupled nmos only and carry 8 fF each (CDA, CDB), the output latch is two cross-coupled inverters with weak pmos that small nmos set and reset, with 8 fF on each side (CQ, CQB), and the reset devices of the latch's outputs and the clock inverter are small. The largest figure of commit bbf8d8b is 1.299 V at ff and 1.295 V at the ff_wcs crossing (design note).
