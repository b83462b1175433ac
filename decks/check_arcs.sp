* {{title}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}} t0={{t0}}
.param {{params}}

* supplies, wells tied to their rails
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* inputs, each one straight ramp at t0
{{sources}}

xdut {{ports}} {{cell}}

* attached loads, the load index less the output's own capacitance
{{loads}}

* An enable run holds the output at the other rail through 1 S until t0,
* released over 1 ps as the input ramp starts. The driver then turns on into
* an output that has not moved, and nothing is left across it afterwards.
{{holds}}

.control
set noaskquit
{{runs}}
.endc
.end
