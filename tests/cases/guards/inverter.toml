[inverter_nfet_too_narrow]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.355, 0.15]

[narrowest_inverter_nfet]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.36, 0.15]

[pulldown_too_short]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.145]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]

[drive_two]
style = "conventional"
kind = "or"
fan_in = 4
drive = 2
pulldown = [0.64, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]
