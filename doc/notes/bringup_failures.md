# Bring-up model failures

## 1. First register read returned 0

The first cold start reported CUTLO_ERR_ID from cutlo_probe. The bus master in model/cosim/cutlo_cosim.v took its reset straight from rst_n, while the register block leaves reset through a two-stage synchronizer on the logic clock, so the first read was answered by a block still held in reset. The bus master now waits 16 logic cycles after reset before it runs the code. On the chip the processor starts long after the logic's reset, so the driver itself is unchanged.

## 2. Five-picosecond steps from a capacitor on the oscillator output

The first 40 us cold start took 505 s of analysis time with 7.6 million accepted and 3.5 million rejected time points. A 2 fF load capacitor on the oscillator's outn made the truncation error follow the steep limited wave, which held the step near 5 ps. The output drives only the bridge, which needs no load capacitance, so the capacitor was removed, and the same run then took 36 s with 654,000 points.

## 3. Bring-up code missing from the vlnggen library

The library built by ngspice's vlnggen script left cutlo_bus_cycle undefined, because the script links only Verilator's own objects into the shared library, and C sources given to Verilator are compiled as C++ into the executable alone. The Makefile now builds the bring-up code with gcc as C into an archive, runs vlnggen with that archive, and links the shared library again with it. The rule fails if any cutlo_ symbol is left undefined.
