* {{title}}
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}}

* supplies, wells tied to their rails
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* inputs, set per state
{{sources}}

* three-state outputs, each biased and given 1 V of AC in turn by the sweep
{{outputs}}

xdut {{ports}} {{cell}}

* No load is placed on an output, so the current in its source is the cell's
* own. The output is off in every state swept, and the AC runs at {{frequency}} Hz,
* so C(v) = Im(I)/(2*pi*f) includes every internal node that the output reaches
* through a conducting transistor.
.control
set noaskquit
{{sweeps}}
.endc
.end
