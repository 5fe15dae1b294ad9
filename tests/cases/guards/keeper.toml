# keeper_ratio holds each keeper about 0.43 um wide

[keeper_too_long]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.06
keeper_length = 1.68
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]

[longest_keeper]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.06
keeper_length = 1.675
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]

[keeper_too_short]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.106
keeper_length = 0.935
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]

[shortest_keeper]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.106
keeper_length = 0.94
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]
