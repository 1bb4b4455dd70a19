# Detector powered up in an undefined state

## Cause

Each latch of the detector holds its state on a dynamic node (ub and db) that has no DC path when ref and div are low. The operating point therefore had no unique solution. At ss, -40 C and 1.14 V the pump bench's operating point failed to converge, and in the whole transistor loop at ff, 85 C and 1.14 V the detector came up with dn asserted, so the pump drained the filter from its preset until the first reference edge.

## Fix

The detector has an enable input (en). While en is low, the reset node is held high, so ux and dx are pulled low and ub and db high through static paths, and up and dn stay low whatever ref and div do. The reset node is now a NAND of en and the delayed reset request, so the same node clears the latches in operation and holds them while disabled. At the top level en is the pin en_pfd, which the logic raises when it releases hold.

The pump bench now powers the detector from vdd at time zero with en low and raises en together with the hold release. Its operating point converges at tt, ss and ff and at ss, -40 C and 1.14 V. The row pfd_reset holds up and dn below 120 mV from the operating point through the first reference cycle, and they stay under 0.001 mV at every corner (pump bench, schematic).
