# Five-check table cut off inside the conditional reset's pulse list

clock_ns = 100

# Named times, written out as .params for every frame
[marks]
start = 0.0
check1 = 32.0
check2 = 48.0
check3 = 56.0
check4 = 60.2
check5 = 62.4
select_on1 = 63.8
select_on2 = 64.1
select_on3 = 64.4
select_on4 = 64.7
ts1 = 64.0
ts2 = 64.3
ts3 = 64.6
ts4 = 64.9
delta1 = 65.2
delta2 = 66.0
delta3 = 66.8
delta4 = 67.6
slot1 = 68.5
slot2 = 69.5
slot3 = 70.5
slot4 = 71.5
slot_end1 = 69.5
slot_end2 = 70.5
slot_end3 = 71.5
slot_end4 = 72.5

# Resets
[signals.row_reset1]
pulses = [[-1.0, 0.1], [65.2, 65.6]]

[signals.row_reset2]
pulses = [[-1.0, 0.1], [66.0, 66.4]]

[signals.row_reset3]
pulses = [[-1.0, 0.1], [66.8, 67.2]]

[signals.row_reset4]
pulses = [[-1.0, 0.1], [67.6, 68.0]]

[signals.cond_reset]
pulses = [[32.4, 33.0], [48.4, 49.0], [56.4,
