*===================================================================================================
* sapdrive_core: the drawn core: bias, input, select, output
*===================================================================================================
* fb is a port of its own so that the loop can be opened; the design notes, Block notes.
.include sapdrive_bias.spice
.include sapdrive_input.spice
.include sapdrive_select.spice
.include sapdrive_output.spice
.subckt sapdrive_core vdd vss ibias inp fb out en vbt trima trimb

*--- blocks (trima and trimb are the input loads xa and xb) ----------------------------------------
Xbias  vdd vss ibias en enb vbn vbp vbt               sapdrive_bias    $ bias mirror, enable, trim bias vbt
Xin    vdd vss inp fb vbn vbp ibn ibp pb na nb trima trimb  sapdrive_input   $ input pairs; the trim sinks from the loads xa, xb
Xsel   vdd vss na pb vbn vbp gp gn gpw gnw               sapdrive_select  $ gate nodes of the output stage
Xout   vdd vss gp gn gpw gnw out ibn ibp vbn vbp en enb  sapdrive_output  $ output stage, boost into the tails
.ends sapdrive_core
