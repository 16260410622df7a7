# Co-simulated recon voided by time reversals, then stopped at strobe edges

## Symptom

The first co-simulated recon runs (`signoff sim signoff/tidal_snap.toml recon --corner tt --samples 0 -j 1`, drawn pixel's extraction, d_cosim's default output delay of 1 ns) finished with the right edges, but signoff voided both of them. Their logs held 27 and 30 lines of `Error: time reversal (3.41e-05->3.409018558e-05) in Icarus Shim VPI!`, each next to a d_cosim message `XSPICE time is behind vtime`. Every one came at a clock edge where a sequencer output changed (update at 34.1 us in the line above).

With the output delay raised to 60 ns the reversals were gone, but four of four runs at tt without mismatch then stopped with 'timestep too small' at pixel 1's junction, each on a strobe edge (58.0 us twice, 110 us and 126 us).

## Cause

d_cosim runs Icarus up to the end of each time step that ngspice has solved. When an output changes inside that step, and the step reaches further past the change than the output delay, d_cosim cuts the step short with a breakpoint just after the change. ngspice drops the step and often retries with a much shorter one that ends before the change, so its time falls behind the Verilog time, and the Icarus shim reports a time reversal. The outputs still came at the right times, because d_cosim schedules them from the Verilog time, but each report is an ngspice error.

A delay longer than any time step never cuts a step, but then nothing else puts a breakpoint where a line starts to move. An output change is an event, and only the end of the bridge's ramp is a breakpoint. The PWL sources of the other benches have a corner at both ends of every edge. The stops are the latch-event stops of the pixel time-step note, and the missing breakpoint before the strobe edge was enough to bring them on. One run cut just past 58.0 us, with a single extra breakpoint at 58.0 us, went through it.

## Fix

d_cosim's output delay is 60 ns, more than the run's largest time step of 50 ns, so a change is passed on without cutting its step. The clock in `benches/cosim_top.sv` rises 60 ns before each 100 ns mark to make up for it, so every line still moves on its mark of the timing table, and start is taken at the edge 60 ns before each frame reset. The run checks every line's first edge against the table.

The timing table's PWL sources are placed in recon, tied to nothing, inside a subcircuit of their own, so every edge of the table is a breakpoint as in the other benches. The deck's largest time step must stay below the output delay.
