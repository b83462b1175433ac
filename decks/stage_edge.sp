* input {{edge}} at a real slew of {{slew}}, from the operating point of the first level
alterparam ramp={{ramp}}
alterparam low={{low}}
alterparam high={{high}}
reset
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
destroy all
