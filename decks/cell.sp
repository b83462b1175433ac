* {{title}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}} t0={{t0}} ramp=10p width=1n load=1f
.param {{levels}}

* supplies, wells tied to their rails
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* inputs: a straight ramp up at t0 and back down at t0+width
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
