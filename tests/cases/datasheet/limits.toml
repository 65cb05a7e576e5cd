kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 8
unit = "ps"
about = "Integrated jitter (model estimate)"

[[spec]]
name = "duty"
figure = "duty.duty_pct"
min = 47
max = 53
unit = "%"
about = "Duty cycle (ring and buffer bench)"
