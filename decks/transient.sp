* {{input}} to {{output}} at ramp {{ramp}}, load {{load}}, side {{when}}
alterparam ramp={{ramp}}
alterparam load={{load}}

* input rising, from the operating point with the input low
{{rising}}
reset
tran {{step}} {{t1}} 0 {{step}}
meas tran {{id}}_d1 trig v({{input_node}}) val={{input_rise_at}} rise=1 targ v({{output_node}}) val={{output_first_at}} {{first}}=1
meas tran {{id}}_s1 trig v({{output_node}}) val={{first_from}} {{first}}=1 targ v({{output_node}}) val={{first_to}} {{first}}=1
meas tran {{id}}_q1 integ i(v{{input_node}}) from={{t0}} to={{t1}}
meas tran {{id}}_e1 integ i(vvpwr) from={{t0}} to={{t1}}
destroy all

* input falling, from the operating point with the input high
{{falling}}
reset
tran {{step}} {{t1}} 0 {{step}}
meas tran {{id}}_d2 trig v({{input_node}}) val={{input_fall_at}} fall=1 targ v({{output_node}}) val={{output_second_at}} {{second}}=1
meas tran {{id}}_s2 trig v({{output_node}}) val={{second_from}} {{second}}=1 targ v({{output_node}}) val={{second_to}} {{second}}=1
meas tran {{id}}_q2 integ i(v{{input_node}}) from={{t0}} to={{t1}}
meas tran {{id}}_e2 integ i(vvpwr) from={{t0}} to={{t1}}
destroy all
