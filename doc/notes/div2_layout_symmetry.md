# Divider layout: coupling between I and Q

## 1. Failure

The first drawing that passed DRC and LVS ran the four output tracks of the channel between the track and hold rows (the TB channel) side by side at a 1.1 um pitch. Its extraction (signoff extraction, capacitance only) gave 4.2 fF between ip and qp and 3.9 fF between in and qp, against 1.0 fF for in to qn and 0.5 fF for ip to qn, so qp carried 8 fF of coupling to the I pair and qn 1.5 fF. The tracks of each pair were coupled by 18 fF, about as much as each output had to ground (15 to 19 fF). The div2 row read 0.088 degree at tt on that netlist, inside its 0.5 degree.

## 2. Cause

Each latch's outputs drive the other latch's track bases, so the master's TB channel holds all four outputs, as does the slave's. The mapping from master to slave nets (in to qn, qn to ip, ip to qp, qp to in) is a cycle of four, while a mirror image pairs nets two by two. No mirror-image drawing exists, and whichever order the tracks take, one I track lies next to one Q track in each half.

## 3. Fix

A grounded Metal3 shield runs along the middle of the TB channel, tied to the substrate ring at both ends, and the tracks of every pair are 1.4 um apart. A shield on both halves is next to one track of each half. With the slave's order mirrored from the master's, qp had the shield on both sides and qn on neither (21.4 fF against 19.2 fF to ground), and the div2 row read 0.107 degree. The master's track-row bases (qp and qn) were then swapped, so that each of the four outputs has the shield beside it once. That order also makes the crossing between the latches a mirror image for each twin pair (ip and qp each go from the third track to the first, in and qn from the fourth to the second), and any Metal5 crossing line between a net's two tracks gives it the same length of Metal4.

## 4. Result

On the extracted netlist of the drawing now in layout/div2_cml.tcl, the couplings between I and Q are 0.3 to 0.7 fF, each pair's own coupling is 13.3 to 13.5 fF, and the outputs have 19.9 to 20.9 fF to ground (ip 20.4, in 20.1, qp 19.9, qn 20.9 fF). The div2 bench (`signoff sim signoff/div2_cml.toml div2`, extracted) gives 0.082, 0.125 and 0.046 degree at tt, ss and ff, against -0.006, 0.047 and -0.031 degree on the schematic.
