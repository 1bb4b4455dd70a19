# Divider stopped during a search step

## 1. Cause

Each edge counter closes a count at every toggle of its window and labels it with the window's new value. The search took a count only when both labels had followed the opening and the closing toggle of its window. The window had one bit, so a counter that missed the closing toggle of one step and the opening toggle of the next, while the divider was held low across them, still showed the label it had taken at the earlier opening. The next step took that label for its own opening, and its count ran from the opening of the step before.

With the divider held low across the closing toggle of the step that tries code 28 at tt, that step read 0, but the step at code 26 then read 500 edges where its code gives 255, kept its bit, and the search ended at code 26 instead of 25. The logic bench's case dr32_stopped_divider, run with the change below taken out of the search, failed 15 of its 30 runs this way.

## 2. Fix

Each counter has its own window (rise_window and fall_window of cutlo_search). When a step applies its code, four logic cycles before the window opens, each window is set to the label that its counter last returned. A counter that missed a toggle while the divider was stopped therefore sees no change until the opening toggle. At the opening the search records whether both labels still equal their windows, and it takes the count only if they did and if both labels then followed the opening and the closing toggle. A step across whose toggles the divider stops reads 0, and no edge from before its window enters the count.

A stop still removes edges that the step's decision needs. The case stops the divider across the step at code 28 because codes 28 and 26 both run below the target at tt, so a count of 0 clears their bits as a full count would. A stop across a step that should keep its bit (code 16 at tt) leaves a code off target, which the acquisition time-out and a new search correct.

## 3. Test

The case holds the divider output low for 0.25, 0.5 and 1.5 us, each from five start times that place the closing toggle from 20 ns after the stop begins to 20 ns before it ends, at two divider phases. Every run must lock within 30 us of enable after one search, on the code of an undisturbed run of the same phase, and no step may count more than one edge above the count of its code. In the bench run on commit 8ef4db0 (Icarus) every run locked on code 25 at 17.80 us, and no step counted more than 0.53 edges above its code's count.
