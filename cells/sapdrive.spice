*===================================================================================================
* sapdrive: the macro, wiring only
*===================================================================================================
* fb joined to out at the pin; the trim DAC sinks from the core's summing nodes.
.subckt sapdrive vdd vss ibias inp out en t4 t3 t2 t1 t0

*--- core and trim DAC -----------------------------------------------------------------------------
Xcore  vdd vss ibias inp out out en vbt trima trimb  sapdrive_core  $ drawn core; fb (sense) on out
Xtrim  vdd vss vbt t4 t3 t2 t1 t0 trima trimb        sapdrive_trim  $ trim DAC, a schematic
.ends sapdrive
