* leakage in state {{when}}
* ngspice's default gmin of 1e-12 on every junction draws more than the cell
* leaks, and at ss even 1e-15 does. Leakage is taken at {{gmin}} and again at
* {{check_gmin}}, and the two must agree. The transients after it keep the default.
{{levels}}
reset
option gmin={{gmin}}
op
let {{id}} = -i(vvpwr)*{{vdd}}
print {{id}}
option gmin={{check_gmin}}
op
let {{id}}_check = -i(vvpwr)*{{vdd}}
print {{id}}_check
option gmin=1e-12
destroy all
