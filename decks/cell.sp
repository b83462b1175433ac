* {{title}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}} t0={{t0}} ramp=10p load=1f
.param {{levels}}

* supplies, wells tied to their rails
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* inputs: one straight ramp at t0 from the first level to the second
{{sources}}

xdut {{ports}} {{cell}}

* loads
{{loads}}

{{holds}}

.control
set noaskquit
{{blocks}}
.endc
.end
