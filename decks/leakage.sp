* leakage in state {{when}}
* ngspice's default gmin of 1e-12 on every junction draws more than the cell
* leaks, and at ss even 1e-15 does. Leakage is taken at 1e-21 and again at
* 1e-24, and the two must agree. The transients after it keep the default.
{{levels}}
reset
option gmin=1e-21
op
let {{id}} = -i(vvpwr)*{{vdd}}
print {{id}}
option gmin=1e-24
op
let {{id}}_check = -i(vvpwr)*{{vdd}}
print {{id}}_check
option gmin=1e-12
destroy all
