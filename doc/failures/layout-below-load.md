# Wake-up at slow lost its decision on the five-bit layout

The first drawing of the five-bit pixel placed bits 4 and 5 right of the comparator and left xbelow_load, the dummy load on the comparator's below output, in the logic row on the left. The below net then ran from the buffer on the comparator's right side across the pixel to that load and carried 21.1 fF of wiring, against 15.6 fF on the three-bit pixel and 10.9 fF on above. At slow, -20 C and 1.08 V its three-high PMOS pull-up reached only 0.946 V (88% of vdd) 90 ns after the strobe, so the wakeup bench's trip-point search found no valid "below" decision and printed no figure (`signoff sim signoff/tidal_snap.toml wakeup --corner slow`, extracted pixel).

We moved xbelow_load into the cascode row beside xbelow_n, on the same side as its gate. below now carries 5.2 fF. The same wakeup run gives 45.8 ns at slow, 33.5 ns at tt and 33.5 ns at fast. `signoff run signoff/pixel.toml` passes again (DRC, LVS, check_shift at every corner, the layout fault), and droop_five at fast and 1.08 V is 13.2 mV, sleep at fast 3.90 nA. The load was never a matching device. The latch sees the buffers' gates, not their output wiring, so the uneven wiring of above and below does not move the trip point.
