[one_finger_footer]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [0.65, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]

[narrowest_two_finger_footer]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [0.72, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]

[widest_two_finger_footer]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [1.30, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]

[three_finger_footer]
style = "conventional"
kind = "or"
fan_in = 4
drive = 1
pulldown = [0.64, 0.15]
footer = [1.32, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.098
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]
