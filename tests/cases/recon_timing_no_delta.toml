clock_ns = 100

[marks]
check1 = 32.0
check2 = 48.0
check3 = 56.0
ts1 = 64.0

[signals.sample_reset1]
pulses = [[65.7, 66.0]]
