[dor3_1]
style = "conventional"
kind = "or"
fan_in = 3
drive = 1
pulldown = [0.64, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]

[dor5_1]
style = "conventional"
kind = "or"
fan_in = 5
drive = 1
pulldown = [0.64, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]
