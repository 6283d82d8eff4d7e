Design review
=============

The plan of pbuf was reviewed before design started, by reviewers who had
only the requirements and the plan. Findings 1 to 13 come from that review.
The first cut was reviewed again once it ran at every corner, and findings 14
to 16 come from that second review, which ran the benches. Each finding gives
the case that failed, how serious it is, what changed, and what covers it now.
Figures come from the sign-off run ``signoff run -j 8 signoff/pbuf.toml`` of
2026-12-25 in CI, with pbuf_core and pbuf_fold extracted from their layouts and
the other cells from their schematics, unless a row names another run. Findings
25 to 27 name the CI run of 2026-12-25 with all seven leaf blocks extracted, and
findings 32 and 34 the CI run of 2026-12-26 on the macros. Open items are in
signoff/pending.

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
     - Row phase_margin at all five corners. Lowest 72.1 deg at fast and
       72.6 deg at slow_lowrc, highest 83.1 deg at slow. Rz is now 140
       squares of rsil with the Miller switch of finding 19.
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
     - Row startup at all five corners, 0 to 0.010 us. Unit test
       startup-early.
   * - 4
     - The core's own row (0.7 mV sigma) sat within 10% of the core's
       budget, and its bench put ideal currents in place of pbuf_fold.
     - Serious
     - The core's row is core_sys_offset, on the follower with the
       extracted core and the other blocks from their schematics.
     - Row core_sys_offset in signoff/pbuf_core.toml, 0.0018 to 0.0029 mV
       at typ, slow and fast (CI run of 2026-12-25, SIGNOFF PASS
       pbuf_core), and fold_sys_offset in signoff/pbuf_fold.toml, the same.
   * - 5
     - Flicker noise was left out of the noise budget, which put the
       buffer near 25 nV/rtHz at 10 kHz against the plan's 10.
     - Serious
     - The pair runs at gm/Id near 20 with 1230 um2 a side, the folding
       sources have 493 um2 a side, and the mirror bottoms half their first
       W/L at the same gate area (finding 21).
     - Stretch row noise at all five corners, 14.1 to 17.9 nV/rtHz, met.
       19.0 nV/rtHz at slow_hot (make crossings of 2026-12-25).
   * - 6
     - M7 shared vbp with the folding sources and went into triode with
       out at 2.4 V and vdd at 3.0 V.
     - Minor
     - M7 has its own gate line vbp_load from a diode in pbuf_bias, at
       0.22 V of overdrive.
     - Row dc_gain at 2.4 V input, 123.2 dB at fast.
   * - 7
     - With the folding current equal to the tail, a 1 V step starved a
       cascode branch.
     - Minor
     - Each folding source carries 100 uA against a 77.3 uA tail at typ
       (op, 1.9 V input), 1.29 times its share.
     - Rows follow and follow_typ, 0.16 to 0.28 us. Overshoot is printed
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
       inn (see finding 35).
     - Row dc_gain, 123.2 to 127.0 dB. Unit tests loop-integrator-pole and
       loop-one-pole.
   * - 10
     - The model bench did not say which unity-gain frequency it compares,
       and the closed-loop bandwidth would read as a 49% error.
     - Minor
     - Both sides measure the unity crossing of the open loop at 1.9 V,
       the model by the same series injection in Icarus.
     - Row model_ugf at all five corners, 0.41 to 0.76%, and the fault
       miller_to_ground.
   * - 11
     - The reference formula gave 10 uA only with R on the PMOS side.
     - Minor
     - R is on the NMOS side with its bulk at vss. The pair sits in
       moderate inversion, so R was set by simulation (6.8 kohm for 9.4 uA).
     - Row ugf, 9.54 MHz at slow and 9.15 MHz at fast_highrc against 8 MHz.
   * - 12
     - The kit draws a 3 nm error in w and l once per instance, which adds
       about 0.16 mV if a folding source is one instance.
     - Minor
     - Pair, mirror bottoms and folding sources are four repeated
       instances a side. No m= is used on a subcircuit of our own.
     - Row offset_sigma, 0.457 to 0.470 mV at typ, slow and fast over 40
       samples.
   * - 13
     - The run-time table left out several runs.
     - Minor
     - The README gives the measured CPU and wall time of the CI run and of
       each bench.
     - README, Verification.
   * - 14
     - The mirror's headroom held at typ only. With the follower's inputs
       at 1.4 and 2.4 V, MC2 kept 40 mV of VDS above VDSAT at fast and
       84 mV at fast_highrc, and MB2 98 mV at slow. The vbn_casc stack did
       not track out1, so the split between MB and MC moved by about 0.2 V
       from slow to fast.
     - Serious
     - Mirror bottoms 16u/3.5u (Vdsat about 0.1 V lower), cascodes 80u/1u
       a side, and a wider top device (8u/3u) in the vbn_casc stack, so the
       line follows the cascodes' Vgs over temperature.
     - The headroom bench at all nine corners (make crossings, schematic
       netlists, outside CI). The mirror bottoms are now 12u/4.65u with the
       stack's bottom device at 1.4u (finding 21), least 108 mV on MB2 at
       slow (run of 2026-12-25).
   * - 15
     - The drawn core adds capacitance at drain_p, drain_n and mirror_in,
       the non-dominant poles, where phase margin (65.4 deg at slow_lowrc)
       and the unity-gain frequency (9.35 MHz at slow) had the thinnest
       margins.
     - Minor
     - None beyond finding 14, whose shorter mirror bottoms raised the
       doublet on mirror_in. Every row now runs on the extracted core.
     - Rows phase_margin (72.6 deg at slow_lowrc) and ugf (9.54 MHz at
       slow), now with pbuf_fold extracted as well.
   * - 16
     - Nothing showed that the start-up circuit is needed. With MS1's gate
       tied to vss the reference stays dead at typ and slow.
     - Minor
     - Fault startup_disabled plants that slip in pbuf_ref.
     - Fault startup_disabled, caught by row startup. In the CI run of
       2026-12-25 none of the five corners printed a figure. An earlier run
       of the first design had fast settle after 12.2 us, where leakage
       starts the reference late.

Review of the extended plan
---------------------------

Once the specification stood built, the plan gained three steps: the
re-size for noise and offset with pbuf_fold drawn, the trimmed version for the
chip's reference path, and a power-down mode. That plan was reviewed by hand
calculation against the datasheet's model parameters and the cell netlists,
and findings 17 to 21 come from it. The re-size, the trimmed version and
power-down have been built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A trim unit taken from the reference gives a step of about 101 uV at
       typ but 82 uV at slow, so five bits reach only 2.5 mV there. A plain
       successive approximation can stop a whole step away, and sign and
       magnitude hold zero twice.
     - Serious
     - Six magnitude bits and a sign, a step of about 70 uV at typ sized at
       slow, a search that compares the found level with its neighbour, and
       step rows over the 127 distinct levels.
     - Rows of signoff/pbuf_trimmed.toml: trim_range at every corner (4.19
       to 4.99 mV, the least at fast_highrc, with a step of 66.6 to 79.2 uV),
       trim_step at typ (the step farthest from the mean at 1.001 of it), and
       trim_residual on 40 samples at typ, slow and fast (largest 0.038 mV,
       slow sample 22, CI run of 2026-12-25). On
       200 samples at typ (make trim) the largest residual is 0.039 mV.
       Range and steps are from make datasheet_trimmed.
   * - 18
     - With en low the start-up pull-up chain still draws about 1.2 uA, 12
       times the power-down limit, and clamping the start-up node only moves
       that current.
     - Serious
     - A PMOS switch at the chain's vdd end and an NMOS from the start-up
       node to vss, both off while en is high. Raising en restarts the
       reference as at power-on.
     - Rows idd_off (0.09 to 2.6 nA, the most at fast) and wake (0.68 to
       0.93 us) of signoff/pbuf_powerdown.toml at every corner, and fault
       enable_stuck, which drives the chain's switch from the wrong phase
       (caught by idd_off, 0.87 to 1.29 uA at the
       five corners, CI run of 2026-12-25).
   * - 19
     - With en low and out1 held at vss, Cc and Rz tie out to ground through
       about 10 pF, twice the rated load on a shared converter input.
     - Serious
     - A switch disconnects Cc from out1 while en is low, and its
       on-resistance counts into Rz.
     - Row out_cap_off at every corner (0.18 to 0.20 pF), and phase_margin
       at slow_lowrc with the switch in the Miller branch (72.6 deg,
       CI run of 2026-12-25).
       The switch's on-resistance follows 1/gm6, which also answers
       finding 23.
   * - 20
     - gm1 follows 1/R, so a trim step from the reference is proportional
       to absolute temperature and 19 to 22% off at -40 and 85 C, while the
       pair's threshold mismatch is flat. Trimmed samples keep 0.27 to
       0.37 mV over temperature.
     - Serious
     - The trim cell builds its own unit current with a temperature
       coefficient set from the sample population.
     - Row trimmed_offset on 40 samples at typ, slow and fast (largest
       0.087 mV, typ sample 14, CI run of 2026-12-25),
       and the step's drift from -40 to 85 C in the datasheet (-1.14 to
       +0.53% at the five corners, make datasheet_trimmed). On 200 samples
       at typ (make trim) the largest trimmed offset is 0.087 mV.
   * - 21
     - Reaching 0.6 mV of offset sigma through the mirror bottoms' area
       alone needs about 2.7 times that area, which drags the mirror doublet
       from 30 to 11 MHz, the unity-gain frequency at slow to about 8.2 MHz
       and the phase margin at slow_lowrc to about 61 deg.
     - Serious
     - The pair grew to 2.56 times its area and the folding sources to three
       times, both at their W/L. The mirror bottoms kept their gate area, so
       mirror_in keeps its capacitance, and only their W/L halved (12u/4.65u)
       to cut their noise. Rz rose to 240 squares for the pair's gate on inn.
     - Rows offset_sigma (0.457 to 0.470 mV), ugf (9.54 MHz at slow),
       phase_margin (72.6 deg at slow_lowrc) and noise (14.1 to 17.9
       nV/rtHz), and the design-margin table of the datasheet. Design
       failures has the three attempts at the noise.

Review of the later steps
-------------------------

The plan for the steps after the re-size was reviewed once more against the
extracted runs, and findings 22 to 27 come from that review. The first two
concern power-down and the Miller branch, the third the model's rewrite, and
the last three the drawing of the remaining blocks. All six are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - out_cap_off cannot hold 2 pF. pbuf ties out to inn, and inn's gate
       alone is 2.15 to 2.25 pF since the pair grew.
     - Serious
     - A transmission gate in pbuf_amp joins the inn port to the pair's gate
       and opens while en is low, with the gate parked at vss. It is 280 ohm
       at most from 1.4 to 2.4 V (slow, 1.9 V), so its pole with the gate
       stays above 250 MHz, and its noise counts in the noise row.
     - Row out_cap_off at every corner (0.18 to 0.20 pF, make
       datasheet_powerdown), and phase_margin and noise at every corner with
       the switch in (noise 14.1 to 17.9
       nV/rtHz, CI run of 2026-12-25).
   * - 23
     - The kick-settling goal of 100 ns cannot be reached by re-choosing Rz.
       The kick drops out by 0.25 to 0.47 V, far outside the pair's linear
       range, and rsil's spread against gm6 left a slow doublet tail at hot
       corners with wcs passives (212 ns at fast_highrc).
     - Serious
     - The kick was budgeted first. The Miller switch's on-resistance now
       follows 1/gm6 and 70 squares of rsil make up the rest of Rz, so Rz
       gm6 stays at 2.1 to 2.3. The 100 ns goal stays open in
       signoff/pending. The kick budget shows the recovery bound by the
       loop's bandwidth, not by its slew.
     - The kick bench at the five corners in the datasheet (worst 160 ns at
       slow with the leaves extracted, against 161.5 ns for the design
       before the re-size at its worst corner, and 169 ns on the macro, make
       datasheet_trimmed of 2026-12-26), and the kick budget table. Design
       failures has the three attempts.
   * - 24
     - An exact discrete-time model at a 1 ns step that closes the follower
       through the pbuf_amp instance adds a step of delay, about 4.7 deg at
       the crossing. A transition matrix computed by the fit for 5 pF would
       leave CLOAD dead, and the slew and cut-off clamps change the system.
     - Serious
     - The model builds its matrices from the fitted parameters and CLOAD,
       one set for each mode, and discretises the follower as one system.
       pbuf_amp keeps a 20 ps step for the loop-gain testbench.
     - Row model_ugf and the model's phase margin at every corner (within
       0.41 to 0.76% and 0.69 to 0.85 deg, make datasheet of 2026-12-25), and
       the test that moves the typ model from 5 to 20 pF in tests/model.test.
   * - 25
     - Drawing pbuf_ref, pbuf_bias and pbuf_stage2 would break rows met
       today. The start-up deck wrote MS1's current through its device path,
       and the model fit read out's headroom from M6's and M7's device
       probes. Extraction renumbers devices and a sign-off run has no
       --schematic, so those decks would print nothing.
     - Serious
     - Every row bench measures at nets and ports only. The fit reads the
       tail current from a 0 V source between pbuf_bias and pbuf_core, M7's
       current from stage 2's own supply source, and out's headroom from a
       sweep of out, where the output conductance reaches ten times its
       value at 1.9 V. MS1's residual moved to startup_device, a datasheet
       bench run with --schematic. Run one at a time at typ before any
       layout key, the loop, start-up, model and trim-step benches printed
       the same figures as before, except the headroom in its new form
       (VSAT6 0.249 to 0.244 V, VSAT7 0.206 to 0.212 V).
     - Rows startup (0.009 to 0.158 us), power (1.71 mW) and model_ugf
       (0.43 to 0.81%) at every corner with all seven blocks extracted, and
       startup_disabled caught from pbuf_ref's layout script by startup and
       ref_startup (CI run of 2026-12-25).
   * - 26
     - The later steps add configurations, flat DRC and LVS and slow
       benches. Run one after another, CI would pass 30 minutes.
     - Minor
     - make signoff runs every configuration side by side on the eight
       cores, each into its own log. The trim search, the heaviest bench,
       gives each trial code node sets that follow its bits, from operating
       points at code zero and with every pin high, and holds the code
       along one path per temperature.
     - CI's time in the README: 19 min 4 s with every block drawn, over the
       15-minute target then, and 11 min 15 s with both macros (CI run of
       2026-12-26, finding 32).
   * - 27
     - Step 7 put Cc's bottom plate on the out1 side. The MIM's Metal5
       bottom plate carries about 47 fF to the substrate, which would load
       the high-impedance out1, and LVS compares the MIM's plates in order.
     - Minor
     - pbuf_comp draws the bottom plates on comp_mid and the top plates on
       cc_top, which the Miller switch joins to out1, as the schematic has
       it. Cc is two MIMs in parallel, since one MIM may not exceed
       5625 um2.
     - lvs of signoff/pbuf_comp.toml, with comp_plates_swapped caught there,
       and comp_ugf (9.63 to 13.10 MHz) and phase_margin (72.1 deg or more)
       at every corner (CI run of 2026-12-25).

Review of the macro and calibration plan
----------------------------------------

Once every leaf block was drawn, the plan for the whole macro and for
self-calibration was reviewed by reading and hand calculation against the
model's fitted parameters, the cells, the README's results and CI's times.
Findings 28 to 34 come from that review. Finding 32 belongs to the macro step
and is closed here. The others concern the calibration, which is not built
yet, so their last column names the row or bench that is planned for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A calibration decision remembers the last one. With Cc switched out,
       out1 runs to its limits on every decision (about 1.26 V above its
       balance level and 0.30 V below it at typ), and from there a
       half-step residual of 37 uV brings it back across only after about
       8.5 us, so a search can end 2 to 3 steps off.
     - Serious
     - A reset switch ties out1 to a replica of its balance level after
       each code change, and the decision's count starts when it opens.
     - Planned: row cal_decision at the five corners, each decision started
       from the opposite decision's settled state. Not built yet.
   * - 29
     - The open Miller switch closes again from its Cc side. With out low,
       cc_top follows it below vss and turns the switch back on, so Cc
       returns to out1 during calibration.
     - Serious
     - A park switch holds cc_top at vss while cal and run are both high.
     - Planned: a decision at fast_highrc with the input at 2.4 V that reads
       out low and must then flip. Not built yet.
   * - 30
     - Calibration is not tied to en, and the level shifters have no state
       without the core supply, so cal can come up high on a part of the
       dice and leave the buffer open-loop.
     - Serious
     - Every element that cal drives is gated by run too, and a detector
       forces every shifter output low while the core supply is absent.
     - Planned: benches with en falling during a calibration and a supply
       ramp with the core supply late or absent. Not built yet.
   * - 31
     - The logic's routing and slack would be judged by command benches,
       and OpenROAD's multi-corner report differs from one-corner timing.
     - Serious
     - The flow script's figures come from OpenSTA on the routed design,
       one corner loaded at a time, with its extracted parasitics and a 5%
       derate on both edges.
     - Planned: the flow's rows (violations, setup and hold slack at slow
       and fast). Not built yet.
   * - 32
     - CI's budget did not close: 129 to 140 min of CPU with every leaf
       drawn, over an hour on a two-core machine, before two flat macro
       configurations and the calibration's runs were added.
     - Serious
     - A run-time budget for each step (100, 110 and 135 min of CPU and 15,
       15 and 20 min of wall on eight cores), a cheaper trim search in the
       macro step, one whole calibration on the transistors at each corner
       in CI and more samples under a make target.
     - CI's time in the README. The CI run of 2026-12-26 on 4b10ba3, with
       both macros and every row of the buffer on their extraction, took
       11 min 15 s on eight cores and 76 min of CPU, from 19 to 20 min and
       133 to 140 min, chiefly because the trim search starts every trial
       code from node sets that follow it.
   * - 33
     - A ratioed level shifter is weakest at ss, -40 C, vdd 3.6 V and a
       core supply of 1.08 V, which no corner holds.
     - Minor
     - The shifter's row runs at vdd 3.0 and 3.6 V and core supplies of
       1.08 and 1.32 V at each corner.
     - Planned: row shifter_delay. Not built yet.
   * - 34
     - idd_off from both supplies cannot include the logic, which runs as
       RTL and is never powered down in simulation.
     - Minor
     - idd_off stays 0.1 uA from vdd, and the logic's leakage from the core
       supply is given apart, from the kit's Liberty.
     - Row idd_off (2.0 nA at fast, from vdd, CI run of
       2026-12-26); the logic's leakage is planned for the
       datasheet.
   * - 35
     - The series source reads the margin high, since inn's gate loads out;
       off, out is high impedance only for small signals.
     - Minor
     - The documents say so and rate only 5 pF.
     - No bench; the documents' words.

The review also checked three points of the macro step, which hold: pbuf_amp
fits its 60,000 um2 (58,964 um2), pbuf_amp_trimmed needed pbuf_trim drawn
denser to fit its 100,000 um2 (88,644 um2 with pbuf_trim at 21,431 um2, from
37,990), and macro_miswire fails the macro's LVS.
