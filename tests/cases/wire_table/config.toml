# Rows of the wire-table tests

[[spec]]
name = "delay_min"
figure = "pfd.delay_ps"
min = 40
unit = "ps"

[[spec]]
name = "delay_max"
figure = "pfd.delay_ps"
max = 80
unit = "ps"

[[spec]]
name = "errors"
figure = "div.errors"
max = 0

[[spec]]
name = "gain"
figure = "pump.gain_pct"
min = 95
max = 105
unit = "%"

[[spec]]
name = "fom"
figure = "model.fom_db"
max = -216
unit = "dB"
stretch = true

[[spec]]
name = "spur"
figure = "pump.spur_dbc"
max = -32
unit = "dBc"
