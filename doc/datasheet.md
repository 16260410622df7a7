# tidal-snap datasheet

tidal-snap is a four-pixel snapshot wide-dynamic-range pixel column on IHP SG13G2, for a machine-vision sensor. Every pixel integrates for the same 64 us exposure. It compares its own sense node with a threshold at T/2, 3T/4 and 7T/8 and resets itself at a check when it would otherwise saturate before the end of the exposure. The number of resets is a thermometer exponent, and the delta-reset mantissa scaled by its integration time gives back the photocurrent over about 18 dB more range than a plain pixel.

The macro contains the four pixels, the column bias, the sample-and-hold with its output clear, and the frame sequencer. The analog part is hand-written SPICE in the kit's 1.2 V MOS, cap_cmim and rhigh. The pixel is drawn, and every column figure below is simulated with its extraction. The sequencer is synthesisable SystemVerilog.

## Block diagram

```
            clk  rst_n  start
              |    |      |
        +-----+----+------+--------------------------------------+
        | sequencer (rtl/sequencer.sv, 10 MHz, registered outputs) |
        +--+----------------+----------------------+---------------+
           | sleep, strobe, | row_reset[4:1],      | bias_on, sample_signal[4:1],
           | update,        | select[4:1]          | sample_reset[4:1], clear,
           | write1..3,     |                      | read[4:1]         valid --> out
           | cond_reset     |                      |
   vrst vth|                |                      |
    |   |  v                v                      v
   +-------------------------------------+   +--------------------------+
   | pixel p (x4, drawn, 41.8 x 69.3 um)  |   | column_bias: 1 uA sink   |
   |  photodiode -- sense                 |   +------------+-------------+
   |   reset pair to vrst (own enable)    |                |
   |   follower + row select ------------------ column ---+
   |   StrongARM comparator (sense, vth)  |                |
   |   latch F, e1, e2, e3 -> exponent    |   +------------+-------------+
   +----------------+---------------------+   | sample_hold: signal and  |
                    |                         | reset holds per pixel,   |
                    +--> e1..e3 of each pixel | clear, read[p]           |
                                              +------------+-------------+
                                                           +--> vsig, vrst_out
```

## Operation

A frame starts when start is seen high at a rising clock edge while the sequencer is idle. All four rows are reset for 1.1 us, and the exposure begins when row_reset falls (t = 0). At each check k the comparators wake 300 ns ahead of their strobe. At the strobe each pixel decides whether its sense node has dropped further than the threshold drop V_t below its post-reset level. update then keeps the eligibility flag F only in pixels that decided so, write[k] copies F into exponent bit ek, and cond_reset resets every pixel whose F is still set. A pixel that was not reset at a check is never reset at a later one, so the exponent e1 e2 e3 is a thermometer code whose count n is the number of resets.

At the end of the exposure the four signal levels are sampled within 0.9 us onto their own holds, which makes the column a snapshot. Each pixel is then reset once more, and its reset level is sampled onto the second hold. In each output slot the clear switch first shorts vsig and vrst_out for 100 ns, and then read[p] connects pixel p's pair for 800 ns, while valid is high. The converter that follows takes the mantissa m = vrst_out - vsig, and the pixel's exponent bits are stable for the whole slot.

The photocurrent is reconstructed as y = g (m - o) T / t_int, with t_int = ts(p) - tr(n) - dt(p). Here ts(p) is the end of pixel p's signal sample, tr(n) the release of its last reset (the enable's falling edge), and dt(p) the time from the delta reset's release to the end of its reset sample. The gain g and offset o are found once from two known currents. The table below gives t_int for the timing of this datasheet.

| resets n | tr(n) | t_int of pixel 1 | t_int of pixel 4 |
|---|---|---|---|
| 0 | 0.1 us | 63.5 us | 64.4 us |
| 1 | 33.0 us | 30.6 us | 31.5 us |
| 2 | 49.0 us | 14.6 us | 15.5 us |
| 3 | 57.0 us | 6.6 us | 7.5 us |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vrst | input | reset reference, 1.00 V, through 1 kOhm or less |
| vth | input | threshold reference, set by the trim (about 0.89 V) |
| sense1 to sense4 | inout | the photodiodes' cathodes (20 fF junction in the bench model) |
| clk | input | 10 MHz clock of the sequencer |
| rst_n | input | asynchronous sequencer reset, low to reset; the outputs then idle (sleep high, all else low) |
| start | input | starts one frame when seen high while idle |
| vsig, vrst_out | output | held signal and reset levels of the pixel being read, for a 50 fF converter input |
| valid | output | high while an output slot's levels are connected |
| e1_p, e2_p, e3_p (p = 1 to 4) | output | exponent of each pixel, a thermometer code |

The sequencer's control lines (sleep, strobe, update, write1 to write3, cond_reset, row_reset[4:1], select[4:1], bias_on, sample_signal[4:1], sample_reset[4:1], clear, read[4:1]) are internal to the macro. They are brought out in the benches so that a column run can be driven from the timing table alone.

## Frame timing

Times are in us from the release of the frame reset (t = 0), on the 100 ns clock. The timing table benches/frame_timing.toml holds every edge, and the sequencer's testbench checks the RTL against it.

| event | time |
|---|---|
| frame reset | row_reset (all) high from -1.0 to 0.1 |
| check k (t1 = 32.0, t2 = 48.0, t3 = 56.0) | sleep low from tk - 0.3 to tk + 0.4, strobe high from tk to tk + 0.4 |
| eligibility update and exponent write | update from tk + 0.1 to tk + 0.2, write[k] from tk + 0.2 to tk + 0.3 |
| conditional reset | cond_reset from tk + 0.4 to tk + 1.0 |
| column bias | bias_on from 63.0 to 68.5 |
| signal samples, pixel p | sample_signal from 63.5 + 0.3 p to 63.7 + 0.3 p |
| delta reset, pixel p | row_reset from 64.4 + 0.8 p to 64.8 + 0.8 p, sample_reset from 64.9 + 0.8 p to 65.2 + 0.8 p |
| row selects | select p from the start of its signal sample until the next select rises (select 4 until 65.7), and again from the start of its reset sample until the next pixel's reset sample (select 4 until 68.5) |
| output slot, pixel p | clear from 67.5 + p to 67.6 + p, read[p] and valid from 67.7 + p to 68.5 + p |

A frame takes 73.5 us of the 33 ms frame period, and the column sleeps for the rest. The number of checks is a parameter of the sequencer (CHECKS, 3 here). Check k always falls at T (1 - 2^-k), so a five-check mode adds checks at 60 and 62 us.

## Figures

Every row of the specification and every project row is listed below at each corner it is judged at, with the worst figure over the mismatch seeds. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), each with the kit's typical passives. "extracted" means the drawn pixel's capacitance extraction with column_bias and sample_hold as schematics.

<!-- figures: generated by benches/datasheet_figures.py, do not edit by hand -->
<!-- end of figures -->
