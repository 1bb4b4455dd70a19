# Cutlo

Cutlo is a quadrature LO synthesizer IP for the L1 GPS receiver on IHP SG13G2. It is an integer-N charge-pump PLL that locks an HBT LC oscillator at 3142.4 MHz to a 98.2 MHz reference (N = 32) and gives the down-conversion mixer I and Q at 1571.2 MHz. Every analog block is a transistor-level circuit on the kit's devices: leaf cells are xschem schematics in xschem/, and the levels above them (vco, lo_chain, cutlo) are hand-written SPICE in spice/.

## 1. Block diagram

The oscillator's tank drives an HBT CML master-slave divide-by-two, whose master and slave outputs are I and Q. Each phase feeds one CML LO buffer into the mixer's 200 fF a side and one CML-to-CMOS converter. The converter on I closes the loop through two TSPC dividers, and the converter on Q is an identical dummy.

```
             +--------------------------------------------------------+
             |                                                        |
 ref_in --> PFD --> CP --> loop filter --vtune--> VCO ---+--> div2_cml -+--> lo_buffer I --> lo_ip, lo_in
             ^       ^                             ^     |      |      +--> lo_buffer Q --> lo_qp, lo_qn
             |     bias (vmid/R currents, vvar)    |     |      +--> cml2cmos I --+
             |                                  bank, tail      +--> cml2cmos Q (dummy)
             |                                                                    |
             +---- div_out <-- tspc_div8 <-- tspc_div2 <--------------------------+
```

The varactor is three AC-coupled sg13_lv_nmos pairs whose gates sit at staggered biases (vvar0 to vvar2), so their C-V transitions overlap across the control window and the oscillator gain stays flat. The pump current is vmid across an rppd resistor of the same type and width as the filter's R1, so the product Icp R1 that sets the loop gain follows only the supply. The tail current of the oscillator is chosen per bank group from the table in spice/tail_codes.spice. The gates of the cap-bank and tail switches sit behind resistors, so the tank swing does not depend on the logic that drives those pins.

## 2. Tools

The project needs these tools, which the machine image provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | every simulation |
| xschem | netlists of the leaf cells |
| OpenVAF | the behavioural oscillator (model/cutlo_osc.va) |
| tclsh with tcltest | measurement scripts and their tests |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and symbols |

## 3. Set-up and commands

On a fresh machine two commands do the work:

```
make loop          # closed loop on transistors at CORNER=tt (default), 40 reference cycles
make test          # the tests of the project's own measurement code
```

`make netlist` builds the leaf netlists from xschem into build/netlist, `make osdi` compiles the behavioural oscillator, and `make signoff` runs `signoff run signoff/cutlo.toml`. CI (.ci/run) builds everything from source, runs `make test` and then the whole sign-off. A bench can be run alone at one corner with `signoff sim signoff/cutlo.toml BENCH --corner tt`.

## 4. Results

Every figure below comes from the transistor schematics (xschem netlists with junction areas and wire estimates) unless it says model. The sign-off command holds each figure to the specification at the typical, slow and fast corners of the locked limits (tt at 1.2 V and 27 C; ss at 0.95 times every supply, 85 C, wcs passives; ff at 1.05 times, -40 C, bcs passives).

### 4.1 Blocks

The table below gives the block benches' figures from one whole sign-off run (`bash .ci/run` on a fresh clone of commit aca8506, with an empty HOME; SIGNOFF OPEN with every miss on the pending list), on the schematics.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| Lowest oscillator frequency (GHz) | at most 3.07 | 2.814 | 2.682 | 2.959 |
| Highest oscillator frequency (GHz) | at least 3.22 | 3.432 | 3.292 | 3.582 |
| Least overlap of adjacent codes (MHz) | at least 0 | 38.1 | 31.2 | 45.0 |
| Tank swing at the lock code, vco bench (V, differential peak) | at least 0.6 | 0.654 | 0.677 | 0.846 |
| I/Q error, mean and 3 sigma of 30 samples (deg) | within 2 | -0.97 to 1.08 | -1.14 to 1.39 | -0.81 to 0.85 |
| Duty cycle of I, 30 samples (%) | 48 to 52 | 49.71 to 50.26 | 49.56 to 50.42 | 49.82 to 50.17 |
| Duty cycle of Q, 30 samples (%) | 48 to 52 | 49.67 to 50.33 | 49.50 to 50.51 | 49.79 to 50.21 |
| Icp R1 (V) | 2.024 to 2.376 | 2.211 | 2.102 | 2.319 |
| Divide ratio at 2.6 and 3.8 GHz | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 |

The vco bench loads the tank with the quadrature divider itself, as the whole netlist does, and the swing at the lock code is read there. The quad bench drives the divider with the least clock that the swing rows allow, 0.6 V differential peak, at every corner. The 1 degree stretch goal for the I/Q error is met at ff only. The oscillator's gain at the lock code is 104 MHz/V at tt (window average) and its current there is 2.23 mA from 1.5 V.

### 4.2 Closed loop

The table below gives the loop bench from the same run. The settling runs use the behavioural oscillator and divider (model) fitted at the corner, with the PFD, pump, filter and bias as transistors. Ratio, correction, power and the tank swing in lock come from two all-transistor runs of ten reference cycles, started in lock from a preset found by hold-mode runs of the same netlist.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| Band code left by the search (hold mode, whole netlist) | | 24 | 9 | 41 |
| Tail code of that band | | 17 | 21 | 18 |
| Oscillator gain at that band, fitted (MHz/V) | | 107.5 | 108.9 | 100.0 |
| Preset vtune (V) | | 0.588 | 0.477 | 0.584 |
| settle_ps, 100 ps step, 2 us (model oscillator and divider) | at most 2 | 0.337 | 0.355 | 0.302 |
| settle_ps, no step, 1.2 us (model oscillator and divider) | at most 0.5 at tt | 0.008 | 0.037 | 0.057 |
| Divide ratio (all transistors) | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 |
| Correction after a 100 ps step (mV, all transistors) | at least 0.1 | 14.50 | 12.71 | 13.49 |
| Least tank swing in lock (V, differential peak, all transistors) | at least 0.6 | 0.657 | 0.672 | 0.844 |
| Power of the analog blocks (mW, all transistors) | at most 30 at tt | 19.16 | 15.83 | 24.31 |

At ss the whole netlist ran 0.1 MHz below 3142.4 MHz at mid-supply on code 10, the code that the block search left, so the bench stepped to code 9, as the search on the chip would. The no-step transistor runs drift by 6 to 40 ps over ten cycles from their preset, which the difference of the two runs cancels. The loop bench counted 1,566 s of ngspice analysis time at tt in that run, and the time of each part is recorded in doc/run_time.md.

### 4.3 Not met or not built

Everything that is not met or not built yet stands in signoff/pending with its reason, and CI prints it. The behavioural model and its rows (phase margin, bandwidth, jitter, lock time, reference spur and agreement), the control logic, the bring-up code, the layout of the divider, the logic's flow and the datasheet are not built yet. The design review findings and their tests are in doc/design_review.rst, and each design failure met is described in doc/notes.

## 5. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | vco, lo_chain and cutlo, and the tail code table |
| benches/ | ngspice decks of the block benches |
| model/ | Verilog-A oscillator and the behavioural decks |
| scripts/ | Tcl measurement and run scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, their inputs and planted faults |
| doc/ | design review, design notes and run times |
