# Crossings page case: two crossings, one row at both and one at one
kind = "models"
kit = "asap7"

[[corner]]
name = "cold"
process = "ss"
vdd = 0.665
temp = -40
params = { res_scale = 1.2, cap_scale = 1.2 }

[[corner]]
name = "hot"
process = "ff"
vdd = 0.665
temp = 125
params = { res_scale = 0.8, cap_scale = 0.8 }

[[bench]]
name = "delay"
command = "true"

[[spec]]
name = "delay_max__cold"
figure = "delay.delay_ps"
max = 80
unit = "ps"
corners = ["cold"]
reason = "case"

[[spec]]
name = "delay_max__hot"
figure = "delay.delay_ps"
max = 80
unit = "ps"
corners = ["hot"]
reason = "case"

[[spec]]
name = "swing_min__hot"
figure = "delay.swing_v"
min = 0.25
unit = "V"
corners = ["hot"]
reason = "case"
