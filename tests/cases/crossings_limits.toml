kind = "models"

[[spec]]
name = "spe"
figure = "pump.spe_ps"
max = 30
unit = "ps"

[[spec]]
name = "duty"
figure = "clkdiv.duty_pct"
min = 47.5
max = 52.5
unit = "%"

[[spec]]
name = "duty_stretch"
figure = "clkdiv.duty_pct"
min = 49
max = 51
stretch = true
