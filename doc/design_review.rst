Design review
=============

The plan of pbuf was reviewed before design started, by reviewers who had
only the requirements and the plan. Each finding below gives the case that
failed on paper, how serious it is, what changed, and what covers it now.
Figures come from the CI sign-off run (``signoff run -j 2 signoff/pbuf.toml``
of 2026-12-25) on the schematic netlists of the six cells, unless a row names
another run. Open items are in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Phase margin at slow transistors with bcs passives (ss, 3.0 V,
       -40 C). rsil falls to 0.68 of typical, so Rz gm6 drops towards 1.15
       and the zero leaves for high frequency while the crossing rises.
     - Serious
     - Rz is 160 squares of rsil, about 2/gm6 at typ. The corners
       slow_lowrc and fast_highrc run every row.
     - Row phase_margin at all five corners. Lowest 65.4 deg at
       slow_lowrc, 90.7 deg at fast_highrc.
   * - 2
     - A dead or latched buffer passes max-only rows. It settles in 0 us,
       draws 0 mW, or sits at the unstable balance point with a small
       out - in.
     - Serious
     - Every follower bench prints no figure once abs(out - in) reaches
       10 mV where it measures, and the start-up bench prints power only
       after out has followed in.
     - Fault feedback_to_inp, caught by follow_typ (no settle_us printed).
       Unit tests settle-dead, startup-dead and post-offset-dead.
   * - 3
     - The start-up figure is negative or missing on a healthy circuit,
       because the current settles before the ramp ends.
     - Serious
     - settle_us is max(0, t - 10 us), t being the last time in the run
       that either condition was broken. The time from the ramp's start
       and the start-up device's current are printed as well.
     - Row startup at all five corners, 0 to 0.029 us. Unit test
       startup-early.
   * - 4
     - The core's own row (0.7 mV sigma) sat within 10% of the core's
       budget, and its bench put ideal currents in place of pbuf_fold.
     - Serious
     - The core's row is core_sys_offset, on the follower with the
       extracted core and the other blocks from their schematics.
     - Open. It comes with signoff/pbuf_core.toml and the drawn core,
       listed as core_sys_offset and pbuf_core_layout in signoff/pending.
   * - 5
     - Flicker noise was left out of the noise budget, which put the
       buffer near 25 nV/rtHz at 10 kHz against the plan's 10.
     - Serious
     - The pair runs at gm/Id near 20 with 480 um2 a side, and the folding
       sources have 160 um2 a side. The stretch row may stay unmet.
     - Stretch row noise at all five corners, 18.0 to 22.6 nV/rtHz, missed
       at typ, fast and fast_highrc. Open in signoff/pending.
   * - 6
     - M7 shared vbp with the folding sources and went into triode with
       out at 2.4 V and vdd at 3.0 V.
     - Minor
     - M7 has its own gate line vbp_load from a diode in pbuf_bias, at
       0.22 V of overdrive.
     - Row dc_gain at 2.4 V input, 118.6 dB at fast_highrc.
   * - 7
     - With the folding current equal to the tail, a 1 V step starved a
       cascode branch.
     - Minor
     - Each folding source carries 100 uA against a 77.5 uA tail at typ
       (op, 1.9 V input), 1.29 times its share.
     - Rows follow and follow_typ, 0.15 to 0.26 us. Overshoot is printed
       (0 mV at typ, make).
   * - 8
     - The second-pole budget left out the loads on out and the
       capacitance of mirror_in.
     - Minor
     - The schematics carry the kit's junction areas and wire loads on
       every long net, and the benches load out with 5 pF.
     - Row phase_margin at all five corners.
   * - 9
     - The gain figures contradicted each other, and a 1 GH and 1 F loop
       break reads falsely above about 92 dB.
     - Minor
     - The loop is broken by a voltage source in series between out and
       inn, which loads nothing because inn is a gate.
     - Row dc_gain, 116.7 to 126.6 dB. Unit tests loop-integrator-pole and
       loop-one-pole.
   * - 10
     - The model bench did not say which unity-gain frequency it compares,
       and the closed-loop bandwidth would read as a 49% error.
     - Minor
     - Both sides are to measure the unity crossing of the open loop.
     - Open. Row model_ugf is pending until the model is written.
   * - 11
     - The reference formula gave 10 uA only with R on the PMOS side.
     - Minor
     - R is on the NMOS side with its bulk at vss. The pair sits in
       moderate inversion, so R was set by simulation (6.8 kohm for 9.5 uA).
     - Row ugf at slow, 9.35 MHz against 8 MHz.
   * - 12
     - The kit draws a 3 nm error in w and l once per instance, which adds
       about 0.16 mV if a folding source is one instance.
     - Minor
     - Pair, mirror bottoms and folding sources are four repeated
       instances a side. No m= is used on a subcircuit of our own.
     - Row offset_sigma, 0.60 to 0.62 mV at typ, slow and fast over 40
       samples.
   * - 13
     - The run-time table left out several runs.
     - Minor
     - The README gives the measured CPU and wall time of the CI run and of
       each bench.
     - README, Verification.
