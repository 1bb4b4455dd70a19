# cml2cmos: narrow pulses from a current-starved front end

## 1. Symptom

The first cml2cmos gave pulses of about 60 ps on div_clk at 1571.2 MHz, where a 318 ps half period was expected.

## 2. Cause

Its front inverter drew 50 uA from iref through a pmos header. The header limited the pull-up, so the front output swung only from 0.23 to 0.75 V and settled at the nmos gate voltage for 50 uA (0.49 V), below the trip point of the next inverter (about 0.6 V). The second inverter then crossed only near the top of each swing.

## 3. Fix

The front stage is now a plain inverter biased at its own trip point through RF, with a wide pmos switch in place of the current header. The second inverter has the same pmos to nmos ratio, so its trip point matches the bias of the front stage. In a hand run of the converter alone at the typical corner, driven by 0.15 V sines at 1571.2 MHz, div_clk has a duty of 49.5%. In the quad bench it swings 1.27 V peak to peak and the converter draws 0.165 mA. iref is left unconnected in this cell.

The front and second inverters were later made twice as wide for the slow-cold crossing (see the note on the divider chain at that crossing). The quad bench's supply current from vdd at tt rose from 0.97 mA to 1.11 mA with that change, about 0.07 mA for each converter.
