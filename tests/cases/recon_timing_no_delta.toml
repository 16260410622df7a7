clock_ns = 100

[marks]
check1 = 32.0
check2 = 48.0
check3 = 56.0
ts1 = 64.0

[signals.reset_n]
idle = 1
pulses = [[-0.9, 0.0], [32.5, 32.9], [48.5, 48.9], [56.5, 56.9]]

[signals.sample_reset1]
pulses = [[65.7, 66.0]]
