# Amplitude detector: clocked latch on the hold nodes

## 1. Failure

A prototype (uncommitted, hand runs in ngspice at tt) lifted the detector's and replica's filtered hold nodes by two hv pmos source followers (5 uA each) onto a StrongARM latch with an hv nmos input pair, and set a NAND latch from the latch's outputs. Its threshold read 0.7311 V on the bisection bench, 15 mV above the same detector's threshold found without the comparator (0.7159 V, the crossing of vdet and vrep). With ideal sources on the latch's inputs, the latch alone tripped at -4.4 mV.

After that was mended, each decision still pulled both follower outputs from 1.31 V to 0.96 V and the filtered hold nodes by 50 mV, and a drive ramped up and down by 40 mV over 800 ns turned amp_high on at 0.7251 V and off at 0.7223 V of drive.

## 2. Cause

The NAND latch loaded the two latch outputs unequally, and its load changed with the state it held, because the stack under each NAND input conducted or not with the stored bit. The kick came from the latch's input pair: at each rising clock edge its common source fell by about 0.6 V and pulled both gates through their 90 fF of gate capacitance, against followers of about 10 kohm. With 10 uA in each follower and 0.5 pF on its output the kick fell to 76 mV, but the followers' current sources went into triode and their gain fell to 0.66.

## 3. Fix

Two inverters between the latch and the output latch make the loads equal and fixed, and the latch alone then tripped at 0.04 mV. The kick was removed by a continuous preamp between the hold nodes and the latch (see the note on the continuous comparator): a pmos pair on rppd loads, with a gain of about 4, whose outputs the followers lift to the latch. The latch's kick then reaches only the preamp's low-impedance outputs, and its offset and any memory of the previous decision are divided by the preamp's gain.
