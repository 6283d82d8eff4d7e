Design failures
===============

These are the failures met while pbuf was brought up, first at the typical
corner and then over corners and crossings, each with its cause and its fix.

Reference at 3.6 times its current
----------------------------------

The first beta multiplier drew 37 uA a branch instead of 10 uA, and every
mirrored current followed, for 1.84 mA from the supply. The NMOS pair of
pbuf_ref had W/L of 8 and 32, which puts it in strong inversion at 10 uA. There
the current goes as 1/(beta R^2) and not as UT ln(K)/R, so the resistor sized
for weak inversion was far too small. We widened the pair to W/L of 20 and 80,
built from the 10u/2u unit that the tail and the bias sinks share, and set
the rppd to 26 squares (6.8 kohm). The reference now runs at 9.5 uA a branch
(op at typ, 1.9 V input).

Cascode bias line collapsed
---------------------------

In the same run vbp_casc sat at 0.05 V. Its two PMOS diodes (4u/2u) could not
carry the sink's 3.6-fold current within the supply, so the sink fell into
triode and pulled the line to ground. With the reference mended and the diodes
widened to 20u/2u, vbp_casc sits 2.2 V below vdd.

Mirror bottoms in triode
------------------------

With vbn_casc at 1.26 V, MB1 and MB2 had 0.33 V across them against a Vdsat
of 0.37 V, so the mirror lost its output resistance and its balance. The
stack devices were made longer and narrower (1.75u/3u), which lifts vbn_casc
to 1.40 V and leaves the bottoms 0.15 V above Vdsat at typ. That margin held at
typ only, as the next notes show.

out1 too close to the mirror's edge
-----------------------------------

Raising vbn_casc raises the edge below which MC2 leaves saturation. In a
trial with a 1.5u/3u stack, out1 (the gate voltage of M6, 0.83 V) came within
0.11 V of that edge, against the 0.15 V that the systematic offset needs.
M6 was narrowed from 100u to 60u, which raises its gate voltage to 0.90 V at
260 uA, and MC1 and MC2 were widened from 28u to 40u to lower their Vdsat.
At typ out1 then kept 0.23 V above MC2's Vdsat. gm6 falls from 2.3 to 1.7 mS,
and the loop still has 80 deg of phase margin at typ (loop bench).

Mirror headroom lost at the corners
-----------------------------------

The two figures above were taken at typ. The headroom bench, which prints
VDS - VDSAT of every signal-path device, found 40 mV on MC2 at fast with in at
2.4 V, 84 mV at fast_highrc, and 98 mV on MB2 at slow. out1 itself moves
little (0.82 to 0.94 V over the corners), but the drains of the mirror
bottoms moved from 0.39 V at slow to 0.61 V at fast. The narrow 1.75u/3u stack
devices ran at a high overdrive, so vbn_casc rose with temperature much faster
than the cascodes' Vgs did. The long mirror bottoms (9.5u/5.3u) also had a
Vdsat of 0.41 V at fast, which left only 0.25 V between MB2 and MC2 there.

Three changes re-centred the mirror. The mirror bottoms became 16u/3.5u, for
a Vdsat about 0.1 V lower. The cascodes doubled to 80u/1u a side. The top
stack device widened to 8u/3u, so it sits near weak inversion like the
cascodes and vbn_casc follows their Vgs. Every signal-path device now keeps
119 mV or more over all nine corners, inputs at 1.4 and 2.4 V (Corners and
crossings, section Headroom, run of 2026-12-25). The shorter bottoms cost offset and noise. Offset sigma at
typ rose from 0.60 to 0.69 mV over 40 samples, and the noise at fast_highrc
from 22.6 to 24.2 nV/rtHz. The phase margin at slow_lowrc rose from 65.4 to
67.4 deg, since the bottoms' gate area fell.

Metal1 notch beside the substrate ring
--------------------------------------

The first complete drawing of the core failed the kit's DRC deck with eight
M1.b markers (Metal1 space of 0.18 um). They sat on the inner edge of the
substrate ring, level with the Metal1 bars that tie each dummy's gate and
fingers to vss, where a bar ended short of the ring and left a notch. The bars
now overlap the ring's Metal1, and the deck finds no marker (signoff run of
signoff/pbuf_core.toml, 2026-12-25).

A failed layout script still built
----------------------------------

Magic leaves with status 0 even when its script stops on an error, so
``make layout`` succeeded without writing a GDS, and an old GDS could have
stood in for a broken script. The recipe now deletes the GDS first and checks
that Magic wrote a new one.

Model crossing 9% high
----------------------

The first form of the model had the two stages, the Miller branch and the 5 pF load with
stage 2's own capacitance, each value taken from the block runs at typ. Its loop gain,
worked out from those values in the frequency domain, crossed unity at 13.0 MHz against
11.9 MHz for the transistors at 1.9 V, and its phase margin was 96 deg against 82. Three
things were missing. In the buffer, out also drives the gate of the inverting input (0.92 pF
at typ). The output admittance of stage 2 falls from 1.17 pF to 0.11 pF between 1 kHz and
100 MHz while its conductance rises, because M7's drain-gate capacitance couples out into
its own gate line. Stage 1 lags by 10.6 deg at 10 MHz through the folding nodes and the
mirror. The model now carries CIN on out, a branch CB with RB for the gate line, and one pole
FG1 in the first stage, each taken from the same block runs. In Icarus it crosses 2.6 to
4.1% above the transistors at the five corners, and its phase margin lies within 0.6 deg of
theirs (make datasheet of 2026-12-25).

Phase margin lost to the larger pair
------------------------------------

The re-size for noise and offset first took the plan's sizes alone: the pair
at 2.56 times its area and the same W/L (512u/2.4u a side), and the folding
sources at three times (112u/4.4u a side). The pair's gate on inn grew from
0.9 to 2.0 pF, and out drives it in the follower, so the second pole fell from
about 45 to 38 MHz. The phase margin at slow_lowrc fell from 67.4 to 61.5 deg
and the unity-gain frequency at slow from 9.44 to 8.84 MHz, both below the
figures that the re-size had to keep (loop bench, core and fold from their
schematics, on a scratch copy of the project). The folding sources alone
cost 0.7 deg. Rz went from 160 to 240 squares of rsil (1.63 kohm at typ), so
its zero sits near 15 MHz and gives the phase back. The same runs then gave
76.7 deg at slow_lowrc and 9.76 MHz at slow. The zero costs some settling,
since it leaves a slow doublet in the closed loop, and the 1 mV settling at
typ rose from 0.205 to 0.220 us in the final design. A larger stage 2 (80u M6
with 330u M7) with the first Rz gave 69.9 deg but only 9.16 MHz, and was not
taken.

Folding current short with the longer sources
---------------------------------------------

With the folding sources at 4.4 um and the reference's PMOS mirror still at
2.5 um, each folding source carried 95.5 uA instead of 100 uA, 1.23 times the
tail, and the mirror bottoms 57 uA. The two lengths set different threshold
roll-off. MR1, MR2 and the vbn_casc stack's source became 10.5u/4.4u, the
same length and W/L, and the folding sources carry 100 uA again (op at typ,
1.9 V input).

Noise at slow_hot after the planned re-size
-------------------------------------------

The stretch noise row and the noise at slow_hot had to reach 20 nV/rtHz or
less. Three attempts were needed. The figures are from the noise bench with
the core and the fold from their schematics, on scratch copies of the
project. The last one is the design now in cells/.

1. The plan's sizes with Rz at 240 squares gave 17.55 nV/rtHz at typ, 19.43
   at fast_highrc and 20.77 at slow_hot. The shares bench showed that the
   mirror bottoms, left as they were, now gave 48% of the noise power.
2. More current and more area elsewhere. Every current 13% higher (26 to 23
   squares in the reference) gave 20.39 at slow_hot for 1.98 mW at typ. The
   pair at 3.5 times its first area gave 20.24, and the folding sources at 4.5
   times gave 20.41. None reached 20.
3. The mirror bottoms at their first gate area and half their W/L (11.2u/5u),
   which cuts their gm and their flicker at the input while mirror_in keeps its
   capacitance. slow_hot fell to 18.55, but the bottoms then kept only 56 mV
   above Vdsat at slow. Narrowing the vbn_casc stack's bottom device to
   1.35u lifted them to 100 mV, and left MC2 115 mV at fast. The bottoms became
   12u/4.65u (the same area, W/L 2.6) with the stack's bottom device at
   1.4u. That gives 16.07 at typ, 17.83 at fast_highrc and 19.00 at slow_hot,
   with every mirror device 108 mV or more above Vdsat at the nine corners,
   phase margin 74.7 deg at slow_lowrc and 9.67 MHz at slow.

Trim unit current with no CTAT part
-----------------------------------

In the first draft of pbuf_trim the follower MV2 had its gate on a net of its
own instead of MV1's drain, so the loop that puts MV1's Vsg across RV never
closed. MV2 carried 0.1 pA, and the whole unit current came from the reference
share MQ, which rose by 14% from 27 to 85 C like the reference itself. With
MV2's gate on ctat_drive, RV carries 8.0 uA at typ and the unit current moves
by +3.3% at -40 C and -2.9% at 85 C, which is what the flat step needs (DAC
block with pbuf_ref on the schematics, typ, three temperatures).

Unit-current loop at 25 deg of phase margin
-------------------------------------------

The MOS capacitor that compensates the MV1 and MV2 loop was first written with
its gate on vdd and its drain on ctat_drive, so it was only a drain junction.
Opened at MV2's gate in a design-time copy of the cell, the loop crossed at
130 to 180 MHz with 22 to 27 deg of phase margin at the five corners. With the
capacitor's gate on ctat_drive (0.47 pF of inverted PMOS gate) it crosses at
4.5 to 6.0 MHz with 88 deg.

Trim pins drawing 94 uA at mid-supply
-------------------------------------

The first pin buffer was a Schmitt trigger of 0.5 um devices, which drew up to
94 uA from the supply while its pin sat between the thresholds (DC sweep of the
pin at typ). A fuse that is read before it has settled can leave a pin there,
and there are seven pins. The trigger's devices are now 4 and 8 um long, which
holds the current to 5.6 uA at worst and keeps 0.9 V of hysteresis (thresholds
2.03 and 1.17 V at 3.3 V).

128 operating points in three minutes
-------------------------------------

The first DAC bench set each of the 128 codes with alter and ran op, and took
2 min 56 s at typ with the core and the fold extracted. Every op starts from
zero and needs dynamic gmin stepping, about 1.4 s each. The code is now the
swept source of one DC sweep, decoded into the seven pins, so each code starts
from the last one's solution, and the bench takes 62 s. The trim search keeps
separate operating points for its eight search steps, since each depends on the
last, and holds the found code with three DC sweeps of input and supply, one at
each temperature.

Kick settling slower than before the re-size
--------------------------------------------

With Rz as 240 squares of rsil, Rz gm6 ran from 2.1 at slow_lowrc to 3.4 at
fast_highrc, because rsil rises by 3100 ppm/K and is high at wcs while gm6
follows the reference's rppd. At fast_highrc the Miller zero then sat well
below the crossing and left a slow doublet in the closed loop. After a 2 pF
kick at 2.4 V, out took 212 ns to settle to 0.1 mV there, against 161.5 ns for
the design before the noise re-size (commit 7975c8b on the same kick bench,
worst corner fast_highrc). The runs below are scratch runs of the kick and
loop decks with the core and the fold extracted, made while the Miller branch
was chosen. Each gives the slowest of the inputs at 1.4, 1.9 and 2.4 V.

1. rsil alone, in series with an NMOS Miller switch gated from vdd (180 to
   250 ohm): 200, 180 and 160 squares settled in 202, 188 and 172 ns at
   fast_highrc, with 70.5, 67.2 and 63.8 deg of phase margin at slow_lowrc.
   The unity-gain frequency at slow fell to 9.36 and 9.09 MHz at 200 and 180
   squares, under its 9.4 MHz target.
2. The switch's gate biased one replica Vgs above a copy of M6's Vgs, so that
   its on-resistance follows 1/gm6 (1.2 at fast to 1.6 at slow), with 80
   squares of rsil: 152 ns at fast_highrc, but 167 ns at slow, now the worst
   corner. Phase margin 74.2 deg at slow_lowrc, 9.72 MHz at slow. A tail sink
   16% larger moved slow only to 166 ns, so slew is not what limits there.
3. The same with 60 squares: 150 ns at slow and 116 ns at fast_highrc, 71.0
   deg at slow_lowrc, but 9.37 MHz at slow, under its target.

The design keeps the tracking switch with 70 squares: 160.0 ns at slow, 137 ns
at fast_highrc, 107 ns at typ, 112 ns at fast and 103 ns at slow_lowrc, with
72.6 deg at slow_lowrc and 9.54 MHz at slow. That meets the target of the
design before the re-size, but not the goal of 100 ns at every corner. The
kick budget shows why: the slew phase is at most 29 ns of the recovery, and the
linear phase and the doublet's tail take the rest, so the goal needs more
bandwidth (gm1, so power, or a smaller Cc, so phase margin), not more slew. On
the macro, whose routes lengthen the tail, slow takes 169 ns (make
datasheet_trimmed of 2026-12-26).

Model step and kick too fast
----------------------------

The first cut of the rewritten model, with the pair in two linear pieces and M6 linear down to
cut-off, settled the 1 V step to 1 mV in 0.154 us at typ against the follow bench's 0.200 us
(23% fast), and the kick to 0.1 mV in 66 ns at 1.4 V against 84 ns (21% fast), both outside
their 20% targets (model/settle.tcl, typ defaults). A bent piece between the pair's linear
range and full steering gave 0.156 us and 66, 97 and 115 ns. Taking the tail's charge out of
the device that is on at full current gave 0.163 us, but left the kick at 1.4 V at 66 ns. The
fix was a fading piece for M6, the lower part of its square law, between linear and cut-off:
0.163 us for the step (18.5% fast) and 91, 105 and 118 ns for the kick at 1.4, 1.9 and 2.4 V
(8 to 19% slow). Both now meet their targets, with little room.


Miller capacitor larger than one MIM
------------------------------------

Cc was planned as one cap_cmim of 81.6 um by 81.6 um, but the kit's DRC deck
refuses a single MIM above 5625 um2 (MIM.g). pbuf_comp now draws it as two
MIMs of 81.6 um by 40.8 um side by side, with both plates joined, the bottom
plates on comp_mid and the top plates on cc_top. LVS compares the total area,
so the schematic keeps one device. The longer edge adds about 0.3% to the
extracted capacitance.

Resistor ends shorted to their dummies
--------------------------------------

The kit's resistor generator puts Metal2 on every contact head unless it is
told otherwise. In the first drawing of pbuf_ref that Metal2 joined the rppd's
active end to the dummy body beside it, and LVS found the resistor shorted. The
shared procedure now draws resistors with vias 0 and wires each end in Metal1.

rppd marker lost by flattening
------------------------------

Magic writes rppd without its EXTBlock marker (111/0), and the marker given as
a mask hint on the drawn cell vanished when write_block flattened it. The hint
is now set on the flat cell after the first write and the GDS written again
(mark_resistors in layout/common.tcl). With only the EXTBlock hint Magic left
out the resistor's own pSD, so the pSD boxes are hinted too. pbuf_ref and
pbuf_trim both use it, and the GDS then differs from an unmarked one only on
111/0.

Fingers too short for the row straps
------------------------------------

place_units runs a Metal2 strap for each source and drain net across the
fingers, which needs fingers of about 1.6 um or more, and it stops with
"fingers too short" below that. The switches, the start-up devices and the pin
buffers have fingers of 0.5 to 1 um. Such devices are now placed in
loose rows, with each stripe dropped in Metal1 to a track band below the row
and each gate raised to a band above it.

N-well ties in the unit array
-----------------------------

The kit's DRC deck checks LU.a as well as LU.b: every PMOS must lie within
20 um of an n-well tie. The unit array of pbuf_trim is 8 columns of 10 um
devices, and with ties only in its ring the middle columns would lie farther
than that from one. Tie columns run between every two columns of units.

Pin buffers missing from the trim DAC's match
---------------------------------------------

pbuf_trim contains seven pbuf_pin buffers. Its first configuration listed only
pbuf_trim, and the match stopped with "no .subckt pbuf_pin". Listing pbuf_pin
as a second cell without a layout made the row report it as undrawn. The
configuration now gives pbuf_trim both schematic files, since the buffers are
drawn inside it.

CI over its time target
-----------------------

With every leaf block extracted, the first CI run was stopped after 10 minutes
with the trim search of pbuf_trimmed less than half done. One search run took
64 s at typ, against 19 s with only the core and the fold drawn. Each operating
point started from zero and needed about 1,600 iterations of gmin stepping on
3,930 equations, where the extraction keeps every finger and dummy as a device
of its own (531 transistors in the leaf cells against 194 in their schematics).
These were tried, each on the nominal sample at typ, slow and fast:

1. Node sets from a first operating point at code zero, written by a run of
   its own. The code-zero point then took 13 iterations, and every trial code
   at typ about 55, but at ss and ff each trial still needed gmin stepping
   (about 1,700 iterations), because the Schmitt triggers of the pin buffers
   flip. The run took 31 s at typ.
2. The held code swept along one path per temperature, which leaves the
   search's own point, moves supply or input one at a time and comes back, so
   each point follows from the last. The hold fell from 17 s to under 2 s at
   typ with the same figures (within 0.02 uV), and the run to 15 s at typ, 37 s
   at fast and 48 s at slow. This form is kept.
3. Trial codes ramped onto the pins in quarter steps or stepped onto them in
   one DC step, standard gmin stepping in 2 to 20 steps, and a larger gmin
   factor. Each helped at one corner and cost more at another, and summed over
   typ, slow and fast the search's iterations stayed within 10% of the kept
   form or rose. Standard gmin stepping, four times faster at slow on the
   nominal sample, was slower on one of two mismatch samples there. Transient operating
   points took ten times as long and moved the result by 1 uV. The KLU solver
   cut the first operating point at typ from 1,610 to 1,209 iterations and was
   not tried further.

CI then took 19 min 4 s (133.5 min of CPU) against its 15-minute target, with
pbuf_trimmed's search half of it. The fourth attempt, node sets that follow
each trial code (Trim search at slow and fast, below), met it: with both macros
added, the CI run of 2026-12-26 took 11 min 15 s and 76 min of CPU.

The whole macro
---------------

These were met while pbuf_ctl was drawn, pbuf_trim redrawn denser and the two
macros assembled.

- The model fit copied the inn switch's lines out of pbuf_amp's schematic into
  its stage 1 deck. Once the switch moved into pbuf_ctl the fit stopped with
  "pbuf_amp has no XMD_inn_n". model/stage1.sp now places a pbuf_ctl of its own
  with en at vdd.
- The miller_to_ground patch still applied to the new pbuf_amp.spice, but only
  with a fuzz of 2. It was regenerated, and then moved into the macro's route
  table, since an edit of pbuf_amp's schematic no longer reaches a run once the
  macro is extracted.
- Packing pbuf_trim's tracks alone brought it to 146.6 x 158.4 um, no narrower,
  because the row of four pin buffers set the width. With each bit's two
  steering switches beside its pin buffer and three buffers to a row, the unit
  array sets the width, and the block is 131.8 x 161.4 um.
- Magic's setlabel returns each label's text and box twice but its layer once,
  so the macro script read the layers off by one. It keeps one entry per
  label name.
- The macro's vss port label sat on the via stack of the core's strap, and the
  LEF pin came out 0.18 um wide. The port moved beside the strap, and port vias
  are placed beside the pin area.
- Magic's plain lef write listed whole nets, down to poly, as pin shapes. The
  macros' LEF is written with -hide, so the inside is one obstruction on each
  layer and each pin keeps only its own shape at the edge.
- The first port routing ran inn's stub up through the core and the fold. A
  port now leaves only through the edge that its pin faces, and the script stops
  if a block lies in the way.
- The folding nodes' risers, if exchanged while turning in Metal4 at one
  height, would have shorted drain_p to drain_n instead of crossing them, so
  macro_miswire would have tested a short. Each riser has its own track, and an
  exchanged entry wires the nodes crossed with no short.
- The first miller_to_ground patch shorted out through pbuf_comp's out stub,
  which lay right under pbuf_stage2's. A second vss track below the signals in
  the middle channel separates them and shields the signals.
- The macros' LVS refused the schematic's wire loads as ideal elements, so they
  went as soon as the macros were signed off, and the model's block decks no
  longer copy them.
- A procedure named join hid Tcl's own command and broke the script in places
  far from it. It was renamed. The macro's LEF check failed until pbuf_ctl's
  file was in the macro's schematic list.
- Once the macro had its layout key in pbuf.toml and the leaves lost theirs, the
  model's block runs, which place a leaf alone, took the leaves' schematics, and
  signoff labelled model_ugf "met on the schematic". The leaves keep their own
  layout keys beside the macro's, so the block runs place extracted leaves while
  every bench runs on the macro.

Trim search at slow and fast
----------------------------

The search gives each trial code node sets that follow its bits, from two
operating points of its own (code zero and every pin high) and a reload of the
circuit with alterparam and reset for each code. These were tried on the way:

1. No node sets at all for the pin buffers' nodes converged at slow but needed
   gmin stepping on every trial code at typ and fast. Leaving every switched
   node free failed on one sample at fast.
2. Leaving the unit sources' nodes free worked on the extraction, but on the
   schematic at typ code zero took 690 iterations of gmin stepping, and giving
   them their code-zero value sent every extracted trial into gmin stepping.
   Each unit source's node now follows the bit of the buffer that gates its
   switch, and a switched node that belongs to no buffer stops the search with
   its name.
3. The all-high point reached by a DC sweep from code zero still needed gmin
   stepping at three of four jumps, so both points start from zero.
4. KLU in the search's first deck was faster on five of six samples but 1.7
   times slower on one at slow, and with node sets it printed no value for the
   first operating point and led to a wrong code. It is not used there.
5. The first check that the hold agrees with the search compared against the
   reported residual, but the hold's pass through the middle of the grid comes
   back up to 1 uV off (0.97 uV at slow, sample 14), so it could fail by
   chance. It now compares the nearest visit of the search's own point.

The trimmed loop and trim_range decks now solve with KLU, which reaches their
operating points at slow and slow_lowrc by gmin stepping where the default
solver needed ngspice's transient fallback. The trimmed noise deck keeps the
default solver and its fallback at those two corners, since KLU stops .noise.
