[dor8_1]
style = "delayed"
kind = "or"
fan_in = 8
buffer_stages = 2
buffer_p = [0.42 0.15]
control_p = [0.42, 0.15]
