# Three-check table with check 3 and its reset at 56.6 us and pixel 1 sampled last (ts1 and
# ts4 swapped), so that check 2 and pixel 1 set the ceiling

clock_ns = 100

# Named times, written out as .params for every frame
[marks]
start = 0.0
check1 = 32.0
check2 = 48.0
check3 = 56.6
clearing = 57.4
select_on1 = 63.8
select_on2 = 64.1
select_on3 = 64.4
select_on4 = 64.7
ts1 = 64.9
ts2 = 64.3
ts3 = 64.6
ts4 = 64.0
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
pulses = [[32.4, 33.0], [48.4, 49.0], [56.6, 57.0]]

# Checks
# The clearing cycle at 57.4 strobes once more after the third conditional reset. Every
# pixel with F set has just been reset and reads above, so F clears everywhere, and
# write4 and write5 then write 0 into the five-check mode's bits.
[signals.sleep]
idle = 1
pulses = [[31.7, 32.4], [47.7, 48.4], [55.7, 56.4], [57.1, 57.8]]

[signals.strobe]
pulses = [[32.0, 32.4], [48.0, 48.4], [56.0, 56.4], [57.4, 57.8]]

[signals.update]
pulses = [[32.1, 32.2], [48.1, 48.2], [56.1, 56.2], [57.5, 57.6]]

[signals.write1]
pulses = [[32.2, 32.3]]

[signals.write2]
pulses = [[48.2, 48.3]]

[signals.write3]
pulses = [[56.2, 56.3]]

[signals.write4]
pulses = [[57.6, 57.7]]

[signals.write5]
pulses = [[57.6, 57.7]]

# Readout bias
[signals.bias_on]
pulses = [[63.0, 68.5]]

# Row selects
# Each select stays high until the next one rises, so the column is always
# driven while samples are held. select4 therefore spans the first delta reset.
[signals.select1]
pulses = [[63.8, 64.1], [65.7, 66.5]]

[signals.select2]
pulses = [[64.1, 64.4], [66.5, 67.3]]

[signals.select3]
pulses = [[64.4, 64.7], [67.3, 68.1]]

[signals.select4]
pulses = [[64.7, 65.7], [68.1, 68.5]]

# Samples
[signals.sample_signal1]
pulses = [[63.8, 64.0]]

[signals.sample_signal2]
pulses = [[64.1, 64.3]]

[signals.sample_signal3]
pulses = [[64.4, 64.6]]

[signals.sample_signal4]
pulses = [[64.7, 64.9]]

[signals.sample_reset1]
pulses = [[65.7, 66.0]]

[signals.sample_reset2]
pulses = [[66.5, 66.8]]

[signals.sample_reset3]
pulses = [[67.3, 67.6]]

[signals.sample_reset4]
pulses = [[68.1, 68.4]]

# Output slots
[signals.clear]
pulses = [[68.5, 68.6], [69.5, 69.6], [70.5, 70.6], [71.5, 71.6]]

[signals.read1]
pulses = [[68.7, 69.5]]

[signals.read2]
pulses = [[69.7, 70.5]]

[signals.read3]
pulses = [[70.7, 71.5]]

[signals.read4]
pulses = [[71.7, 72.5]]

[signals.valid]
pulses = [[68.7, 69.5], [69.7, 70.5], [70.7, 71.5], [71.7, 72.5]]
