Design review
=============

The plan was reviewed twice before and during the first transistor-level build.
The first review (DR1 to DR14) worked concrete cases through the plan by
arithmetic, and its fixes went into the architecture before any circuit was
drawn. The second (R1 to R5) came in as cases read from the plan and the
specification, again without simulation. Each case below names the test or run
that covers it and what that run gave. Every figure is from the schematic view
(no layout exists yet) and names its run.

Runs named here:

* ``signoff run`` is CI's run of ``signoff/tidal_snap.toml`` (schematic, typical,
  slow and fast corners, fixed-seed mismatch where a row asks for it).
* ``signoff sim ... BENCH --corner C`` is a single bench at one corner, run
  outside CI while the blocks were designed.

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
     - ``tests/test_timing_rules.py`` checks the order for every reset in the
       timing table. The recon bench prints post_reset_spread_mv: 0.56 mV at tt
       (``signoff sim`` recon, tt).
   * - DR2
     - serious
     - The passive output select shared each held capacitor with a 50 fF load
       that still held the previous pixel, so 35% of the last mantissa stayed.
     - A clear switch shorts vsig and vrst_out at the start of every output slot.
     - recon reads pixels in the order 7.0, 0.25, 4.35, 0.40 and then 1.68, 0.65,
       1.04, 2.70 times full scale, so a small mantissa follows a large one and
       the reverse. reconstruction_typical holds (0.84% at tt, ``signoff sim``
       recon, tt).
   * - DR3
     - serious
     - ngspice's default gmin of 1e-12 across the photodiode adds 2.85 pA of
       false leakage.
     - gmin = 1e-15 in the project's [spice] options.
     - droop at fast: 29.7 mV with gmin 1e-15 and 21.0 mV with 1e-12, with the
       first pixel version (``signoff sim`` droop, fast, with each gmin). The
       lower figure is the false leakage pulling against the check steps. The
       current pixel's figure is in the README.
   * - DR4
     - serious
     - At slow and 1.08 V a short row select or sampling switch saturates and
       clips the top of the swing, and the swing bench took its reference gain
       50 mV down.
     - Row select 2/1 um (7.5 mV across it at slow), sampling switches
       0.5/0.5 um in triode, swing counted from the post-reset level.
     - swing at slow. With the first 0.5/2 um select the swing was 53 mV at slow,
       and a 2/1 um or wider select was needed (see the failure note on the
       swing). The current figure is in the README.
   * - DR5
     - serious
     - A 0.15 um2 input pair gives 14 mV of offset sigma, so a +3 sigma pixel is
       not reset at the third check and saturates.
     - Input pair 1.2/0.6 um and cross-coupled devices 0.6/0.6 um. vth is set
       against the measured trip point and post-reset level.
     - offset bench, 12 samples at tt: 6.8 mV sigma (``signoff sim`` offset,
       tt). The trip point sits 72 mV above vth at tt because of the input
       pair's kickback, and vth = 0.915 V places it about 95 mV below the
       post-reset level. no_saturation over mismatch at every corner is in CI.
   * - DR6
     - serious
     - About 12 always-powered off paths at fast leak 18 to 27 nA unstacked.
     - Three-high stacks sized from an off-current sweep at fast, and no output
       latch after the StrongARM.
     - ``make leakage-sweep`` (doc/leakage_sweep.md and its plot): a short NMOS
       leaks least, so the stacks use L = 0.13 um NMOS and 0.5 um PMOS. sleep at
       fast: 3.24 nA (``signoff sim`` sleep, fast).
   * - DR7
     - serious
     - The select-on step at the signal sample had no match at the reset sample,
       so every mantissa carried an offset that T/t_int scales.
     - The pixel is deselected for its delta reset and reselected with its reset
       sample, and the droop window ends at select-on.
     - recon prints select_kick_mv: 3.7 mV at tt (``signoff sim`` recon, tt).
       The fitted offset referred to the mantissa was 0.2 mV in that run.
   * - DR8
     - serious
     - The pixel integrates between the delta reset and the end of its reset
       sample, which a model without dt reads 2.8% low.
     - t_int = ts(p) - tr(n) - dt with dt = 0.5 us taken from the timing table.
     - ``tests/test_reconstruction.py::test_integration_time_counts_dt``.
   * - DR9
     - minor
     - The own device's turn-off lifts the post-reset level above vrst.
     - vth is placed against the measured post-reset level.
     - offset prints post_reset_mv: 81 mV above vrst at tt, 73 mV at slow and
       93 mV at fast (``signoff sim`` offset at each corner).
   * - DR10
     - minor
     - Read noise at fast is 0.80 to 0.83 mV against the stretch row.
     - Holds of 234 fF.
     - noise at every corner, in CI. The estimate is 0.89 mV at tt, over the
       stretch row (``signoff sim`` noise, tt). The reset part is 1.29 times
       kT/C, which is not understood yet.
   * - DR11
     - minor
     - A shift bench that stops the global reset misses the mid-node charge.
     - shift runs with F = 0 while reset_n and cond_reset pulse.
     - shift at every corner, in CI. This bench found a 9.4 mV step from a long
       global device, fixed by making it short (see the failure note on the mid
       node). 0.28 mV at tt and 1.88 mV at fast (``signoff sim`` shift).
   * - DR12
     - minor
     - select(p) rose on the edge that ended sample(p-1).
     - Signal burst in 300 ns steps.
     - ``tests/test_timing_rules.py`` checks that no select or bias_on edge meets
       the end of a sample. recon at slow is in CI.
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
     - The reset pair was swept there with sense 300 mV below vrst. The chosen
       pair (global 0.15/0.13 um, own 0.15/2 um) leaks 2.3 pA into sense, against
       23.5 pA at a quarter of full scale. Longer devices and a third series
       device reached 1.1 to 1.9 pA only.
     - A project row, reconstruction_fast_low_supply, runs recon at fast and
       1.08 V in CI. The leakage is listed as open in the pending list.
   * - R2
     - serious
     - clear fell on the edge where read[p] rose, so 1 ns of skew joins a
       pixel's two holds.
     - Output slot of clear 100 ns, a 100 ns gap, then read[p] for 800 ns.
     - ``tests/test_timing_rules.py`` checks the gap. The sequencer bench will
       check it again once the sequencer is built.
   * - R3
     - serious
     - Trimming vth at every corner hides drift over supply and temperature.
     - vth is fixed at 0.915 V in every recon and drx run, as trimmed once at
       tt, and the corners run with it. A trim procedure with a stated trim
       point is part of the datasheet, which is not written yet.
     - recon at slow, fast and fast with 1.08 V in CI with the tt vth.
   * - R4
     - serious
     - Between selects the 1 uA sink pulled the column to ground, and the off
       sampling switches drained the holds by up to 14 mV.
     - The previous row stays selected until the next select rises, and an
       NMOS keeper holds the idle column near vdd after bias_on falls.
     - ``tests/test_timing_rules.py`` checks that a row is selected whenever a
       sample is held before 68.5 us. A one-pixel transient at fast gave a
       0.015 mV loss over 4 us with the keeper and 6.5 mV without it.
   * - R5
     - serious
     - Sense-node leakage adds a current, but an offset taken on the mantissa
       before scaling is multiplied by T/t_int, so a pixel that meets the droop
       budget can fail reconstruction.
     - The fitted offset is subtracted after scaling, y = g m T / t_int - o.
     - ``tests/test_reconstruction.py::test_fit_takes_out_a_leakage_current``.
       At tt both forms gave the same error (0.84% and 0.90%, same run).
