# Dividers bench: run length and time step

## 1. Change

Each ratio was measured over two output periods at 50 points a cycle of the input, in runs of 41 ns (2.6 GHz) and 30 ns (3.8 GHz). It is now measured over one output period, from the first rising edge of div_out after 5 ns, at 30 points a cycle of the input, in runs of 30 ns and 21.5 ns. One period of div_out is 32 input cycles, so a missed or extra count still reads 31 or 33. The last edge used comes at most 20.3 ns into the 3.8 GHz run at every corner and crossing run so far.

## 2. Results

Both control blocks were run by hand, one after the other, on the deck that `signoff sim signoff/cutlo.toml dividers --corner tt` writes (schematic netlists with the widened converter). The old runs read ratios of 31.99999 and 31.99997 in 64.8 s of CPU, and the new ones 31.99997 and 31.99995 in 28.2 s, 0.44 of the old time. The same ratio takes the 140 s of the whole sign-off run to about 61 s. Through `signoff sim` the new bench took 32 to 53 s at tt, ss, ff and both crossings on the loaded machine.
