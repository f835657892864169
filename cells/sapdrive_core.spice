* sapdrive_core: the drawn core of sapdrive (bias, input, select, output). fb is its own port so that
* the loop can be opened; in the macro it is joined to out at the pin. trima and trimb are the
* input stage's summing nodes na and nb, where the trim DAC sinks its currents.
.include sapdrive_bias.spice
.include sapdrive_input.spice
.include sapdrive_select.spice
.include sapdrive_output.spice
.subckt sapdrive_core vdd vss ibias inp fb out en vbt trima trimb
Xbias vdd vss ibias en enb vbn vbp vbt sapdrive_bias
Xin vdd vss inp fb vbn vbp ibn ibp pb trima trimb sapdrive_input
Xsel vdd vss trima pb vbn vbp gp gn gpw gnw sapdrive_select
Xout vdd vss gp gn gpw gnw out ibn ibp en enb sapdrive_output
.ends sapdrive_core
