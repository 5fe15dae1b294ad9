# Mux cells in both styles: the circuit builder refuses the conventional one.

[dmux8_1]
style = "conventional"
kind = "mux"
fan_in = 8
drive = 1
pulldown = [0.65, 0.15]
footer = [1.28, 0.15]
precharge = [0.84, 0.15]
keeper_ratio = 0.194
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]

[dmux16_1]
style = "delayed"
kind = "mux"
fan_in = 16
drive = 1
pulldown = [0.65, 0.15]
footer = [1.28, 0.15]
precharge = [1.68, 0.15]
keeper_ratio = 0.194
keeper_length = 1.0
inverter_p = [1.00, 0.15]
inverter_n = [0.42, 0.15]
buffer_stages = 2
buffer_stack = 1
buffer_p = [0.42, 0.15]
buffer_n = [0.42, 0.15]
control_p = [0.42, 0.15]
control_n = [0.42, 0.15]
