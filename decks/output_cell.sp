* {{title}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}} t0={{t0}} ramp={{ramp}} width={{width}}
.param {{levels}}

* supplies, wells tied to their rails
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* inputs held at their levels
{{sources}}

* the output swung across the rails by a source of its own, with no load
vout {{output_node}} 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t0+width} {vdd} {t0+width+ramp} 0)

xdut {{ports}} {{cell}}

.control
set noaskquit
{{blocks}}
.endc
.end
