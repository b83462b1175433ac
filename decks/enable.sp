* {{input}} enables {{output}} at ramp {{ramp}}, load {{load}}, side {{when}}
alterparam ramp={{ramp}}
alterparam load={{load}}

* enabling edge, from the operating point with the output held at the other rail
{{enabling_levels}}
alterparam {{hold}}_rail={{rail}}
alterparam {{hold}}_on=1
reset
tran {{step}} {{t1}} 0 {{step}}
meas tran {{id}}_de trig v({{input_node}}) val={{input_at}} {{enabling}}=1 targ v({{output_node}}) val={{output_at}} {{moves}}=1
meas tran {{id}}_se trig v({{output_node}}) val={{from}} {{moves}}=1 targ v({{output_node}}) val={{to}} {{moves}}=1
meas tran {{id}}_qe integ i(v{{input_node}}) from={{t0}} to={{t1}}
meas tran {{id}}_ee integ i(vvpwr) from={{t0}} to={{t1}}
destroy all

* disabling edge, from the operating point with the output driven; nothing drives
* the output once it is off, so this crossing must fail
{{disabling_levels}}
reset
tran {{step}} {{t1}} 0 {{step}}
meas tran {{id}}_xd trig v({{input_node}}) val={{input_back_at}} {{disabling}}=1 targ v({{output_node}}) val={{output_back_at}} {{returns}}=1
meas tran {{id}}_qd integ i(v{{input_node}}) from={{t0}} to={{t1}}
meas tran {{id}}_ed integ i(vvpwr) from={{t0}} to={{t1}}
destroy all
