* sapdrive: the macro, wiring only. The core's fb is joined to out at the pin; the trim DAC's
* currents go to the core's summing nodes.
.subckt sapdrive vdd vss ibias inp out en t4 t3 t2 t1 t0
Xcore vdd vss ibias inp out out en vbt trima trimb sapdrive_core
Xtrim vdd vss vbt t4 t3 t2 t1 t0 trima trimb sapdrive_trim
.ends sapdrive
