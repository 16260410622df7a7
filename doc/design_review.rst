Design review
=============

The plan was reviewed five times. The first review (DR1 to DR14) worked
concrete cases through the plan by arithmetic, and its fixes went into the plan
before any circuit was drawn. The second (R1 to R5) came in as cases read from
the plan and the specification, again without simulation, while the first
transistor column was built. The third (R6 to R16) read the plan's sections on
trim, reset release, layout, model and sequencer against the built column and
its measured figures. The fourth (T3-1 to T3-6) read the plan's five-check
mode, the co-simulated final column run and the drawn readout against the
built column, the sequencer and the datasheet's figures. The fifth (T4-1 to
T4-7) read the drawn readout, the CPU budget and the model in both modes. Each
case below names the test or run that covers it and what that run gave. The
pixel, column_bias and sample_hold are drawn, and every column bench
simulates their extractions. Figures of earlier rounds name the view of their
own run, which had column_bias and sample_hold as schematics.

Two kinds of run are named:

* the CI run is ``.ci/run``, which calls ``signoff run`` on every configuration
  in ``signoff/`` (typical, slow and fast corners, and three or thirty
  fixed-seed mismatch samples where a row asks for them). Its figures are in
  the README.
* ``signoff sim`` is a single bench at one corner, run outside CI while the
  blocks were designed.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run, and result
   * - DR1
     - serious
     - The frame reset released reset_n and row_reset together, the
       conditional reset 100 ns apart, so the global device's channel charge
       landed on the sense node in one case only and pixels started 5 to 26 mV
       apart.
     - Every reset ended with reset_n rising and the enable falling 100 ns
       later. Once the mid-node hold of R1 existed the global device had no
       function left, and it was removed with reset_n (R7), so every reset now
       ends on its enable alone.
     - recon prints post_reset_spread_mv, 0.11 mV at tt in the CI run
       (extracted pixel).
   * - DR2
     - serious
     - The passive output select shared each held capacitor with a 50 fF load
       that still held the previous pixel, so 35% of the last mantissa stayed.
     - A clear switch shorts vsig and vrst_out at the start of every output slot.
     - recon reads pixels in the order 7.0, 0.25, 4.35, 0.40 and then 1.68,
       0.65, 1.04, 2.70 times full scale, so a small mantissa follows a large
       one and the reverse. reconstruction_typical holds in the CI run.
   * - DR3
     - serious
     - ngspice's default gmin of 1e-12 across the photodiode adds 2.85 pA of
       false leakage.
     - gmin = 1e-15 in the project's simulator options.
     - droop at fast: 4.2 mV with gmin 1e-15 and 12.4 mV with gmin 1e-12
       (``signoff sim`` droop at fast, once with each gmin).
   * - DR4
     - serious
     - At slow and 1.08 V a short row select or sampling switch saturates and
       clips the top of the swing, and the swing bench took its reference gain
       50 mV down.
     - Row select 2/1 um (7.5 mV across it at slow), sampling switches
       0.5/0.5 um in triode, swing counted from the post-reset level.
     - swing at every corner in the CI run. The first 0.5/2 um select gave
       53 mV at slow (see the failure note on the swing).
   * - DR5
     - serious
     - A 0.15 um2 input pair gives 14 mV of offset sigma, so a +3 sigma pixel is
       not reset at the third check and saturates.
     - Input pair 1.2/0.6 um and cross-coupled devices 0.6/0.6 um. vth is set
       against the measured trip point and post-reset level.
     - offset, 30 samples at tt in the CI run, 8.1 mV sigma, just above the
       8 mV of the plan. The rule then gives V_t = 133 - 32 - 0.4 = about
       100 mV. The trip point sits 72 mV above vth because of the input pair's
       kickback, and vth = 0.875 V places it about 92 mV below the post-reset
       level at tt. no_saturation holds in three mismatch samples at tt.
   * - DR6
     - serious
     - About 12 always-powered off paths at fast leak 18 to 27 nA unstacked.
     - Three-high stacks sized from an off-current sweep at fast, and no output
       latch after the StrongARM.
     - ``make leakage-sweep`` (doc/leakage_sweep.md and its plot). A short NMOS
       leaks least, so the stacks use 0.13 um NMOS and 0.5 um PMOS. sleep at
       fast in the CI run.
   * - DR7
     - serious
     - The select-on step at the signal sample had no match at the reset sample,
       so every mantissa carried an offset that T/t_int scales.
     - The pixel is deselected for its delta reset and reselected with its reset
       sample, and the droop window ends at select-on.
     - recon prints select_kick_mv, 3.7 mV at tt in the CI run. In one
       ``signoff sim`` recon run at tt, a fit with its offset on the mantissa
       found 0.2 mV of offset.
   * - DR8
     - serious
     - The pixel integrates between the delta reset and the end of its reset
       sample, which a model without dt reads 2.8% low.
     - t_int = ts(p) - tr(n) - dt, taken from the timing table. Since R7, dt is
       0.4 us from the end of the delta reset's row_reset to the end of the
       reset sample.
     - ``tests/test_reconstruction.py::test_integration_time_counts_dt``.
   * - DR9
     - minor
     - The own device's turn-off lifts the post-reset level above vrst.
     - vth is placed against the measured post-reset level.
     - offset prints post_reset_mv: 39 mV above vrst at tt (``signoff sim``
       offset at tt). It was 81 mV before the mid-node hold of R1.
   * - DR10
     - minor
     - Read noise at fast is 0.80 to 0.83 mV against the stretch row.
     - Holds of 234 fF.
     - noise at every corner in the CI run. The stretch row is missed at tt and
       fast. The reset part is about 1.2 to 1.3 times kT/C of 22 fF, which is
       not understood yet.
   * - DR11
     - minor
     - A shift bench that stops the global reset misses the mid-node charge.
     - shift runs with F = 0 while cond_reset pulses (reset_n pulsed too until
       the global device was removed).
     - shift at every corner in the CI run. The bench found a 9.4 mV step from
       a long global device, fixed by making it short (see the failure note on
       the mid-node kick). The device is now gone (R7).
   * - DR12
     - minor
     - select(p) rose on the edge that ended sample(p-1).
     - Signal burst in 300 ns steps.
     - ``tests/test_timing_rules.py`` checks that no select or bias_on edge meets
       the end of a sample.
   * - DR13
     - minor
     - The droop window started on the own device's edge.
     - The window starts 0.2 us after the release, which is row_reset's fall
       since R7.
     - droop.
   * - DR14
     - minor
     - The plan called the row select saturated at slow.
     - Row select in triode.
     - swing.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run, and result
   * - R1
     - serious
     - At fast, 85 C and 1.08 V the off reset gates sit only 80 mV above vrst,
       and no bench ran there with the sense node low.
     - The case held, and the simulation showed a worse form of it. The own
       device's turn-off charge lifted the post-reset level to 97 mV above vrst,
       above a 1.08 V supply, so dark pixels leaked through the reset pair. A
       short PMOS now holds the mid node at vrst until two inverter delays after
       the own device turns off, which halves that charge. With the sense node
       300 mV below vrst the pair leaks 2.3 pA at this crossing.
     - A project row, reconstruction_fast_low_supply, runs recon at fast and
       1.08 V in CI. It gave 7.8% before the fix (``signoff sim``) and 3.7% in
       the CI run after it.
   * - R2
     - serious
     - clear fell on the edge where read[p] rose, so 1 ns of skew joins a
       pixel's two holds.
     - Output slot of clear 100 ns, a 100 ns gap, then read[p] for 800 ns.
     - ``tests/test_timing_rules.py`` checks the gap in the timing table, and
       the sequencer bench checks that read[p] rises exactly 100 ns after clear
       falls in every slot of the RTL (``signoff sim signoff/tidal_snap.toml
       sequencer``, 0 failures at CHECKS 1 to 5).
   * - R3
     - serious
     - Trimming vth at every corner hides drift over supply and temperature.
     - vth is now trimmed inside the recon, drx and margin benches for each
       corner's process and mismatch sample at 27 C and 1.2 V, and held at the
       corner's own supply and temperature (doc/corners.md). The target V_t is
       100 mV, 30 mV under the ceiling, for the drift from the trim point.
     - Every one of those benches prints vth_trim_v. The margin bench holds the
       drifted trip point (R6). The datasheet's written trim procedure comes
       with the model.
   * - R4
     - serious
     - Between selects the 1 uA sink pulled the column to ground, and the off
       sampling switches drained the holds by up to 14 mV.
     - The previous row stays selected until the next select rises, and an NMOS
       keeper holds the idle column near vdd after bias_on falls.
     - ``tests/test_timing_rules.py`` checks that a row is selected whenever a
       sample is held before 68.5 us. A one-pixel transient at fast (a
       scratch deck of the schematic, outside CI) lost 0.015 mV over 4 us with
       the keeper and 6.5 mV without it.
   * - R5
     - serious
     - Sense-node leakage adds a current, but an offset taken on the mantissa
       before scaling is multiplied by T/t_int, so a pixel that meets the droop
       budget can fail reconstruction.
     - The fitted offset is subtracted after scaling, y = g m T / t_int - o.
     - ``tests/test_reconstruction.py::test_fit_takes_out_a_leakage_current``.
       In one ``signoff sim`` recon run at tt the two forms gave 0.84% and 0.90%.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run, and result
   * - R6
     - serious
     - The eight recon currents never sit at the threshold, so a pixel reset at
       checks 1 and 2 that lies just under its own trip point at check 3 could
       saturate while no_saturation passes.
     - The margin bench trims, finds each pixel's trip point again at the
       corner, and prints end_drop_mv, the largest trip-point drop times
       (ts(4) - tr(2)) / (t3 - tr(2)) plus the select kick and a 5 mV bound on
       the check shift.
     - The project row end_drop_margin (300 mV, three seeds at tt, slow and
       fast) is met in the CI run, worst 257 mV at slow, seed 2
       (extracted pixel). ``make margin-edge`` placed pixel 4 1 mV short of
       its trip point at check 3 at slow, and it ended at 237.5 mV (schematic,
       doc/corners.md).
   * - R7
     - minor
     - tr and dt were taken from reset_n, although every reset ends on the
       enable's edge, so a sequencer that moved reset_n alone would have moved
       t_int unseen.
     - tr(n) and dt come from the falling edge of row_reset or cond_reset. The
       global reset device had no function beside the mid-node hold (droop at
       fast 4.21 mV with reset_n pulsing at every check and 4.23 mV without,
       scratch copies of a ``signoff sim`` deck, schematic), so it was removed
       with reset_n's pulses.
     - ``tests/test_reconstruction.py`` (test_release_follows_the_enable,
       test_delta_release_follows_the_row_reset,
       test_start_of_a_reset_moves_no_release).
   * - R8
     - serious
     - Extraction can couple the sense node to flag, flag_n and e1 to e3, whose
       steps are permanent, and a shift bench with F = 0 never moves them.
     - The layout gives sense one short track with an empty level on each side
       and no latch or control line near it. The shift bench adds a cycle in
       which update clears F and the write flips e1 from 1 to 0.
     - The CI run's extraction writes no capacitor from sense to flag, e1 to
       e3, update or write1 to 3, 0.005 fF to flag_n and 0.0014 fF to strobe.
       check_shift on the drawn pixel in signoff/pixel.toml is 1.49 mV
       worst at fast in the CI run.
   * - R9
     - serious
     - Recon stopped with 'timestep too small' in some mismatch seeds, and no
       internal pixel net carried a wire load.
     - Wire loads were added to every internal net of the schematic and
       xbelow_load's floating channel was tied to vss. The stops were traced to
       a Newton iterate that runs away on stack nodes outside the rails, where
       the MOS model has no limiting and overflows, and ngspice then retries
       from that iterate. No fix at that cause has been found. The drawn
       pixel's extraction now replaces the wire-load estimates.
     - ``make recon-seeds`` records: doc/recon_seeds_schematic.md (wire-loaded
       schematic, 2 of 30 seeds stopped at tt and at slow) and
       doc/recon_seeds_extracted.md (drawn pixel, 49 of
       90 seeds run before the record was stopped, none stopped, two gave no
       figure because the trim's bracket missed a pixel). The analysis is in
       the failure note on pixel time-step stops.
   * - R10
     - serious
     - Column runs for every row, the model and co-simulation would take CI
       past 30 minutes.
     - recon itself is to be driven by the RTL through d_cosim.
     - Built. recon itself drives the column from the RTL through d_cosim at
       every corner and seed, so the locked reconstruction rows read the
       co-simulated column and CI holds one set of column runs (twelve recon
       runs with the fault replay). In the CI run of 2026-12-21 on commit
       7dd0b1e they met their rows, worst 2.12% at fast, seed 2, none
       saturated (extracted pixel). CI still took 46 minutes (T3-2).
   * - R11
     - serious
     - d_cosim's bit order, dac_bridge's default high level and Icarus's
       default timescale would each break the column run.
     - Scalar ports or a stated bit order, out_high at vdd, an explicit
       timescale.
     - recon prints cosim_edge_ns and cosim_high_error_mv on every run, with
       32 lines and the three inputs rst_n, start and checks5, held by the
       project rows cosim_first_edges and cosim_high_levels at tt, slow and
       fast with their seeds. In the CI run of commit 7dd0b1e every first
       edge was 0.5 ns after its mark (the middle of the 1 ns edge) and every
       high level within 0.05 mV of vdd (extracted pixel). recon_five and
       recon_five_to_three print the same figures against the five-check
       table.
   * - R12
     - minor
     - The ceiling on the trip-point drop is about 130 mV once the real
       release edges and both kicks are counted, not 133 mV.
     - The margin bench reads the ratio from the timing's own sources (2.271)
       and adds the measured select kick and the check-shift bound.
     - margin in the CI run, as R6.
   * - R13
     - minor
     - A model with 20 fF in place of 22.6 fF puts its exponent boundaries 11%
       off.
     - The sense-node capacitance is a model parameter from a block run.
     - The model takes a discharge table from its pixel run, 25.0 fF at the
       post-reset level at tt and rising as the node falls. All eight recon
       exponents agree with the transistors and model_agreement was 0.63% at tt
       (``signoff sim signoff/tidal_snap.toml model --corner tt --samples 0 -j 2``,
       pixel extracted, readout as schematics), doc/model.md. With all three
       blocks extracted it was 0.41% in the CI run of commit 4500c96.
   * - R14
     - minor
     - An unregistered decoder output can glitch while the frame counter
       steps.
     - Every sequencer output comes from a register.
     - rtl/sequencer.sv registers the decoder's value for the counter's next
       state. The sequencer bench fails on an output that moves between clock
       edges, and the flow's check fails on any output port that is not driven
       from a register through buffers or inverters alone (``signoff sim
       signoff/tidal_snap.toml flow``, met).
   * - R15
     - minor
     - The noise bench's operating point at slow converged only by the
       transient fallback.
     - A 1 GOhm bleed on the held outputs and nodesets on the latches, and the
       bench prints its operating levels.
     - Met. Both runs start from nodesets of the pixel's levels, with the
       reset path's nets at each run's own levels and a 1 GOhm bleed on the
       holds that the bench does not sample, and the deck turns off gmin
       stepping, source stepping and the transient fallback, so a point that
       Newton misses fails the bench. Every operating point converged
       directly at tt, slow and fast (``signoff sim signoff/tidal_snap.toml
       noise --corner CORNER --samples 0 -j 1`` at commit af9b5e1, all three
       blocks extracted), with the figures unchanged to 1e-5 mV. Scratch
       runs with the nodesets moved at random by up to 10 mV failed in
       about one case in three at slow, so a change to the pixel can make
       this bench fail (failure note "Noise bench without an operating point
       of its own").
   * - R16
     - serious
     - The mismatch rows ran their seeds at tt alone.
     - The lock names tt, slow and fast for reconstruction_corners and
       no_saturation.
     - The CI run meets both rows at every corner with seeds 1 to 3, worst
       1.55% at fast, seed 2, and no saturated pixel (extracted pixel).

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run, and result
   * - T3-1
     - serious
     - An exponent bit changes only at its own write and the latches have no
       reset, so after a five-check frame (or at power-up) e4 and e5 keep old
       ones through a three-check frame, and a count of ones reads n = 2 for a
       dark pixel.
     - The three-check frame writes e4 = e5 = 0 in every frame: a clearing
       cycle after the third conditional reset (strobe at 57.4 us, update
       clears F in every pixel that was just reset, write4 and write5, no
       conditional reset). Its shift is counted in the shift and droop rows
       and its two bits' leakage in sleep.
     - Met. recon starts every pixel with e4 = e5 = 1 and counts any 1 in e4
       or e5 of a three-check output slot (unwritten_bits_three_check, 0 in all
       twelve recon runs), and recon_five_to_three runs a five-check frame
       that leaves 11111 in pixels 1 and 3, drops checks5 inside it and reads
       the three-check frame after it (unwritten_bits_five_to_three, 0 at tt).
       The sequencer bench checks both modes' writes against their tables.
       The clearing cycle's own shift is 0.22, 0.23 and 1.02 mV at tt, slow
       and fast (shift bench), sleep with five bits is 3.90 nA at fast, and
       the three-check droop with the clearing cycle is 5.19 mV at fast and
       12.6 mV at fast and 1.08 V. All from the CI run of commit 7dd0b1e,
       extracted pixel.
   * - T3-2
     - serious
     - A co-simulated recon, five-check recon with seeds, and drx and margin
       in both modes would take CI to about an hour.
     - CI is budgeted by counted runs: the locked rows with their seeds, the
       five-check rows at tt, slow and fast without seeds, the five-check
       margin with seeds from the same margin runs. The five-check recon
       seeds are a recorded make target. drx and drx_five each take one
       co-simulated run of two frames whose currents bracket the limits, in
       place of a bisection of nine runs, and the margin bench reads both
       modes' worst checks from the timing tables without more runs.
     - Open. The CI run of commit 7dd0b1e took 46 minutes on 8 cores, with
       about 13,900 s of analysis: recon 6,360 s over twelve runs (561 s the
       longest), recon_five and the mode change 2,020 s over four, drx and
       drx_five 1,650 s over six (299 s the longest, against 630 s a run
       before), margin 1,540 s over nine (188 s the longest) and offset
       1,170 s over 30 seeds. A co-simulated recon took 1.28 to 1.44 times
       its PWL run on the schematic in single runs outside CI. With the
       project rows on long runs moved to the head of the configuration, the
       CI run of commit 36ae15e took 39 minutes (12,500 s of analysis, drx
       and drx_five 233 s a run at most, margin 212 s). The pending list
       keeps it (performance).
   * - T3-3
     - serious
     - Saturation is judged at the signal sample, so the extension is
       64.8 us / (ts(4) - tr(5)), and checks on T (1 - 2^-k) with a 0.5 us
       cycle give only 28.6 dB.
     - Checks 1 to 3 unchanged, checks 4 and 5 at 60.2 and 62.4 us with a
       0.5 us cycle, so tr(5) = 62.9 us, before bias_on at 63.0 us.
     - Met. ``tests/test_timing_rules.py`` rejects a five-check table whose
       tr(5) falls before 62.6 us or not before bias_on (cases at 62.5, 62.6
       and 63.0 us). drx_five gave 30.57, 30.57 and 30.55 dB at tt, slow and
       fast in the CI run of commit 7dd0b1e (extracted pixel), and a
       bisection outside CI agreed with the two-frame figure within 0.08% on
       the schematic (doc/drx.md).
   * - T3-4
     - serious
     - A mode-dependent V_t lives on the analog vth input, which the host can
       change inside a five-check frame, so a pixel just under its trip point
       at check 5 ends above 300 mV at slow.
     - One trim target for both modes, V_t = 94 mV, set by the five-check
       ceiling of about 119 mV with 25 mV left for the drift from the trim
       point.
     - Met. The margin bench takes the worst check of each mode from both
       timing tables (check 3, ratio 2.271, and check 5, ratio 2.471) and
       end_drop_margin holds the larger. In the CI run of commit 7dd0b1e the
       worst was 265.1 mV at slow, seed 3, in the five-check mode (244.2 mV
       at check 3), and 246.7 and 238.0 mV at tt and fast (extracted pixel).
   * - T3-5
     - minor
     - hold_droop_mv measured from the end of the signal sample counts the
       previous frame's reset level as droop.
     - Each hold is measured from the end of its own sample, with unequal
       levels in both orders.
     - Met. hold_droop_mv takes each hold from the end of its own sample to
       the start of its own read, with pixels 1 and 3 holding their signal
       below the reset level and pixels 2 and 4 above it, on the drawn
       sample_hold. 0.059, 0.053 and 0.096 mV at tt, slow and fast in the
       CI run of commit 4500c96, against 0.3 mV.
   * - T3-6
     - minor
     - Two more check cycles add their shift to the droop at fast and
       1.08 V, leaving little of the 15 mV.
     - Dark droop rows in the five-check mode at fast, 1.32 and 1.08 V.
     - Met, with a small margin. droop_five gave 5.75 mV at fast and 13.2 mV
       at fast and 1.08 V in the CI run of commit 7dd0b1e (extracted pixel).
       The schematic gives 22.9 mV there, because without the drawn wiring of
       the reset enable and hold nets its post-reset level sits 20 mV higher
       and the reset device leaks more (the failure note on the five-check
       droop).


Fifth review
------------

The fifth review (T4-1 to T4-7) read the plan's sections on the drawn readout,
the CPU budget of CI and the model in both modes against the built netlists
and decks, and one case (T4-3) was checked by a short run of the schematic
block before the plan was fixed. Since then column_bias and sample_hold are
drawn, each with its own configuration, and every column bench simulates the
extractions of all three blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run, and result
   * - T4-1
     - serious
     - Once sample_hold is drawn, the narrow-reset-hold fault patched into
       the schematic alone moves no simulated figure, and hold_droop_mv does
       not see it. Only the read shows a pair with unequal holds, and only
       whole column runs read it.
     - A short bench on the drawn sample_hold with its 50 fF loads prints
       read_memory_mv. The fault patches the cell and its layout script as
       one slip and is aimed at that row.
     - Met. read_memory_mv was 0.007, 0.018 and 0.012 mV at tt, slow and fast
       in the CI run of commit 4500c96 (drawn sample_hold), after the two
       outputs were given the same wiring (0.12 mV before, with 0.4 fF
       between them). The fault keeps LVS matched and moved read_memory_mv
       to 40.3 to 42.6 mV in the same run, so it is caught at every corner
       without a column run. The model's block run takes its read ratio
       from pair 2, which the fault narrows; the model bench was not run
       with the fault.
   * - T4-2
     - serious
     - The CPU budget counted only the runs of the time, and the largest
       time step was taken for the lever without a count of where a column
       run's steps go.
     - Step counts of each part of a run, a comparison of runs at longer
       steps, and the budget recounted with the drawn readout.
     - The count (doc/step_comparison.md) puts 68% of a recon run's
       time points in the check cycles and the readout, where every table
       edge and latch decision sets short steps whatever the largest step.
       500 ns missed the comparison at slow in recon, and drx_five at slow
       later stopped at it, so every co-simulated deck keeps 50 ns.
       offset's search runs 7 runs a seed in place of 11 and margin runs at
       the default chgtol, each with the same figures. Met: the CI run of
       commit 4500c96 in a clean clone with an empty HOME took 9.5 minutes
       on 8 cores and 64.6 CPU-minutes
       (user and system of ``time bash .ci/run``), against 30 minutes and
       2 CPU-hours. That run's analysis times were about a third of the
       earlier runs' for the same benches, so the cut did not all come from
       the changes above. The CI run of commit c49e850, with the model_five
       bench added, took 8.7 minutes and 60.1 CPU-minutes in the same way.
   * - T4-3
     - minor
     - A sink still settling during pixel 1's signal sample would give
       pixel 1 alone an offset.
     - None in the schematic. bias_settle_ns holds 500 ns on the drawn block
       loaded by the column.
     - Met. bias_settle_ns was 179.5, 225.5 and 147.5 ns at tt, slow and
       fast in the CI run of commit 4500c96, on the drawn block loaded by
       four schematic pixels at 1.0 V with pixel 1 selected, the 40 fF
       column wire and sample_hold.
   * - T4-4
     - minor
     - A short bias resistor only speeds up the sink's settling, so the
       fault cannot fail bias_settle_ns.
     - The fault stays aimed at swing and patches the cell and its layout
       script together.
     - Met. The patched copy matches in LVS, and swing at slow fell to
       275.5 mV (``signoff sim`` of swing at slow on the folded block, with
       the fault applied in a copy). In the CI run of commit 4500c96 the
       fault failed swing at every corner (172.2 to 275.5 mV).
   * - T4-5
     - minor
     - The threshold rule took tr(k) = tk + 1.0 us for every check, while
       checks 4 and 5 release 0.5 us after their strobe.
     - tr(n) from each mode's table.
     - Met. The model reads each mode's table, and its tests check the
       five-check t_int of every pixel and reset count against
       ``benches/frame_timing_five.toml`` (pixel 1 integrates 0.7 us after
       its fifth reset). The model_five bench compares the model with the
       co-simulated recon_five at tt: agreement_pct 0.599% against the
       project's 2%, with every exponent equal
       (``signoff sim signoff/tidal_snap.toml model_five --corner tt
       --samples 0 -j 1``, commit fa5d6be, all three blocks extracted).
   * - T4-6
     - minor
     - The sense node carries about 25 fF, so 300 mV takes about 117 pA and
       not the 94 pA that the benches take as full scale.
     - The datasheet states the capacitance, the conversion gain and the
       full well, and that the benches keep 94 pA as their unit.
     - Met. The datasheet's sensor figures (generated by
       ``benches/sensor_table.py``) give 25.02 fF from the model's block run
       on all three extracted blocks at tt (``make model-params`` at commit
       3f64323), 6.40 uV/e-, a full well of 47,800 e- at 300 mV, and 117.3 pA
       for the node's own 300 mV over the exposure, against the 94 pA that
       the benches keep as their unit of full scale. The dark noise and dark
       current come from the noise and dark-current benches at tt
       (``make sensor-table-runs`` at commit 406bfd3).
   * - T4-7
     - minor
     - A model with each mode's own ceiling as V_t would sit above the
       chip's one V_t.
     - The model takes the trim target in both modes and each mode's
       ceiling at its worst check.
     - Met. The model searches every check and pixel of the mode's table
       for the lowest ceiling at V_t = 94 mV in both modes: 132.7 mV at
       check 3 (margin 38.7 mV) and 122.1 mV at check 5 (margin 28.1 mV),
       both on pixel 4 at tt (``make model-records`` at commit f739d2c,
       doc/model_records.md). Its tests pin the worst check and pixel in
       each mode's own table and in made-up tables of both modes where
       neither the last check nor pixel 4 is the worst.
