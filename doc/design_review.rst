Design review
=============

The plan was reviewed twice. The first review (DR1 to DR14) worked concrete
cases through the plan by arithmetic, and its fixes went into the plan before
any circuit was drawn. The second (R1 to R5) came in as cases read from the plan
and the specification, again without simulation, while the first transistor
column was built. Each case below names the test or run that covers it and what
that run gave. Every figure is from the schematic view, because no block is
drawn yet.

Two kinds of run are named:

* the CI run is ``.ci/run``, which calls ``signoff run signoff/tidal_snap.toml``
  (typical, slow and fast corners, and three or thirty fixed-seed mismatch
  samples at tt where a row asks for them). Its figures are in the README.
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
     - Every reset ends with reset_n rising and the enable falling 100 ns later.
     - ``tests/test_timing_rules.py`` checks that order for every reset in the
       timing table. recon prints post_reset_spread_mv, 0.15 mV at tt in the CI
       run.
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
     - t_int = ts(p) - tr(n) - dt with dt = 0.5 us, taken from the timing table.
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
     - shift runs with F = 0 while reset_n and cond_reset pulse.
     - shift at every corner in the CI run. The bench found a 9.4 mV step from
       a long global device, fixed by making it short (see the failure note on
       the mid-node kick).
   * - DR12
     - minor
     - select(p) rose on the edge that ended sample(p-1).
     - Signal burst in 300 ns steps.
     - ``tests/test_timing_rules.py`` checks that no select or bias_on edge meets
       the end of a sample.
   * - DR13
     - minor
     - The droop window started on the own device's edge.
     - The window starts 0.2 us after the reset_n release.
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
     - ``tests/test_timing_rules.py`` checks the gap. The sequencer's own bench
       must check it again, and the sequencer is not built yet.
   * - R3
     - serious
     - Trimming vth at every corner hides drift over supply and temperature.
     - vth is trimmed once at tt (0.875 V) and held in every recon and drx run
       at every corner. A trim per mismatch sample at a stated supply and
       temperature, with the drift taken off V_t, belongs to the datasheet's
       trim procedure, which is not written yet.
     - drx at every corner in CI, recon at fast and 1.08 V in CI, and recon at
       slow and fast in ``signoff sim`` runs (README), all with the tt vth.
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
