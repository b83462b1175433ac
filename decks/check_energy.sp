* {{title}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}} t0={{t0}} ramp={{ramp}} width={{width}}

* supplies, wells tied to their rails
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* {{input}} pulses for {{periods}} periods with straight ramps, the other inputs held
v{{input_node}} {{input_node}} 0 pulse(0 {vdd} {t0} {ramp} {ramp} {width-ramp} {2*width})
{{sides}}

xdut {{ports}} {{cell}}

* loads
{{loads}}

.control
set noaskquit
tran {{step}} {{stop}} 0 {{step}}

* the period before the last, to show that the cell has settled
meas tran e_previous integ i(vvpwr) from={{previous_from}} to={{last_from}}

* the last period and the half of it in which the output rises
meas tran e_last integ i(vvpwr) from={{last_from}} to={{stop}}
meas tran e_rise integ i(vvpwr) from={{rise_from}} to={{rise_to}}
.endc
.end
