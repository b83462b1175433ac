* {{title}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}}

* supplies, wells tied to their rails
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* inputs, biased and given 1 V of AC in turn by the sweep
{{sources}}

xdut {{ports}} {{cell}}

* loads
{{loads}}

* Each input is biased across the swing with the others at their side state.
* The AC runs at {{frequency}} Hz, far below the output pole, so the output
* follows and the Miller charge is part of C(v) = Im(I)/(2*pi*f).
.control
set noaskquit
{{sweeps}}
.endc
.end
