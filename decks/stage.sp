* {{title}}
.lib "{{models}}" {{process}}
{{netlists}}
.temp {{temperature}}
.param vdd={{vdd}} t0={{t0}} ramp=100p low=0 high={vdd}

* supplies, wells tied to their rails
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* one ramp into every driver's input
vin in 0 pwl(0 {low} {t0} {low} {t0+ramp} {high})

* each net's driver, full ladder and receiver, the receiver loaded by one more of its own pins
{{stages}}

* wire-only ladders of the nets
{{wires}}

.control
set noaskquit
{{blocks}}
.endc
.end
