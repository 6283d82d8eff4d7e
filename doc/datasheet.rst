=====================================
pbuf: precision unity-gain buffer
=====================================

pbuf is a unity-gain voltage buffer for the analog inputs of a data converter on IHP
SG13G2. It takes a signal between 1.4 and 2.4 V from a source of about 1 kohm and copies
it onto a 5 pF load, with a small untrimmed offset. It runs from a single 3.0 to 3.6 V
supply on the 3.3 V devices (sg13_hv_nmos and sg13_hv_pmos) and biases itself, so the chip
supplies neither a reference voltage nor a bias current. It starts on its own as the supply
comes up, and it has no enable pin.

Inside is a two-stage Miller amplifier with out tied to its inverting input. The first stage
is an NMOS pair folded into a PMOS cascode branch and an NMOS cascode mirror, which gives
the whole differential gain at one node (out1). The second stage is an NMOS common-source
device with a PMOS current-source load. A 10 pF cap_cmim capacitor with an rsil nulling
resistor from out1 to out sets the unity-gain frequency near 12 MHz. A beta-multiplier
reference with a start-up device sets every current. The input pair and the cascode mirror
are drawn as a common-centroid core, shown at the end, and every figure here was simulated
with that core extracted from its layout.

Pins
----

====  =========  ==========================================================================
Pin   Type       Function
====  =========  ==========================================================================
in    input      Signal input, the gate of the input pair's M1 side
out   output     Buffered copy of in, for a load of 5 pF
vdd   supply     3.0 to 3.6 V
vss   ground     Ground and substrate
====  =========  ==========================================================================

Operating conditions
--------------------

=========================  ==============  ======================================================
Condition                  Range           Note
=========================  ==============  ======================================================
Supply, vdd to vss         3.0 to 3.6 V    The model warns outside this range
Junction temperature       -40 to 85 C
Input                      1.4 to 2.4 V    The offset holds to 1 mV over a wider range, below
Load on out                5 pF            The only load that was simulated
Source at in               1 kohm, 2 pF    As in every bench
=========================  ==============  ======================================================

Every bench drives in through 1 kohm with 2 pF at the pin and 20 ns edges, loads out with
5 pF, and runs at the five corners of the specification, which are given in the table at
each corner. Other loads and sources were not simulated.

.. include:: characteristics.rst

Notes on the figures
--------------------

The power limit of 2.2 mW applies at typ, where the buffer draws 1.68 mW. At the fast corner
(ff, 3.6 V, 85 C) it draws 2.43 mW, because every branch current rises with the reference's.
The model parameters below show it in the tail, which carries 103 uA there against 77 uA at
typ.

The stretch goal for noise (20 nV/rtHz at 10 kHz) is met at slow and slow_lowrc and missed at
typ, fast and fast_highrc. Flicker noise still dominates at 10 kHz, as the spectrum below
shows.

The offset stays within 1 mV of in from about 0.2 to 0.5 V up to the supply itself at every
corner, so the input range of the specification has wide margins at both ends. In the
follower the output range is the same as the input range, since out follows in.

Falling edges slew 15 to 18% more slowly than rising ones at every corner. The model has one
slew rate for both edges, ITAIL / CC, which lies between the two.

Plots
-----

.. figure:: loop_gain.png
   :width: 90%

   Loop gain and phase of the follower with the input at 1.9 V, by a source in series
   between out and inn, at typ and at slow_lowrc, the corner with the lowest phase margin.
   Extracted core, make datasheet of 2026-12-25.

.. figure:: follow_steps.png
   :width: 90%

   The follower's response to 1 V steps of the source, at typ. Extracted core, make
   datasheet of 2026-12-25.

.. figure:: offset_histogram.png
   :width: 90%

   Offset (out - in at 1.9 V) of 300 mismatch samples at typ, in bins of 0.2 mV.
   Extracted core, make mismatch of 2026-12-25.

.. figure:: noise.png
   :width: 90%

   Input-referred noise of the follower at typ with the source resistor made noiseless.
   Extracted core, make datasheet of 2026-12-25.

.. figure:: startup.png
   :width: 90%

   Start-up at typ. The supply ramps from 0 to 3.3 V in 10 us with the source at 1.9 V.
   Extracted core, make datasheet of 2026-12-25.

.. figure:: pbuf_core.png
   :width: 70%

   The drawn core, 78.5 um by 85.9 um: the pair as two rows of ABBA over BAAB at the
   bottom, the mirror bottoms in the same pattern above, and the cascodes at the top, with
   a substrate ring and tie rows. Drawn by make layout and rendered by make datasheet.

Real-number model
-----------------

model/pbuf.sv holds a real-number SystemVerilog model for chip simulation, in two modules.
pbuf_amp has the amplifier's ports (inp, inn, out, vdd, vss) and an idd output for the supply
current. pbuf wraps it with out tied to inn and has the buffer's ports (in, out, vdd, vss,
idd). All ports are real, so Icarus takes the model with ``iverilog -g2012`` and needs no
wreal.

The model integrates the small-signal node equations of the two stages by forward Euler at a
fixed 10 ps step, about the operating point at which the blocks were characterised (out at
1.9 V). It has:

- the first stage as a transconductance GM1 with one pole FG1 for the folding nodes and the
  mirror, saturating at the tail current ITAIL (so the slew rate is ITAIL / CC), into R1 and
  C1 at out1;
- the Miller branch CC with RZ from out1 to out;
- the second stage as GM6 into R2, with C2, the load CLOAD, the inverting input's own gate
  CIN (which out drives in the buffer), and a branch CB with RB for M7's gate line, which
  couples to out through M7's drain-gate capacitance;
- M6 sinking at most what M7 sources, and out held VSAT6 above vss and VSAT7 below vdd;
- an input offset VOS_SYS plus a random part of sigma VOS_SIGMA, drawn once from SEED;
- a constant supply current IDD;
- a warning each time in leaves 1.4 to 2.4 V or the supply leaves 3.0 to 3.6 V.

The defaults are the typ set. model/fit.tcl derives the set for any corner from three block
runs at that corner: stage 1 alone (with M6's gate on out1) for GM1, FG1, R1, C1, CIN, ITAIL,
IDD and VOS_SYS, stage 2 alone for GM6, R2, C2, CB, RB, I7 and the output headroom, and
pbuf_comp alone for CC and RZ. It never reads the loop's crossing. It then runs the model's
loop gain in Icarus with the same series injection as the loop bench, ten tones from 4 to
32 MHz, and compares the crossing with the transistors' loop at the same corner. The table
of model parameters above gives both crossings, and the row model_ugf holds them within 15%.

The model leaves out noise, supply and common-mode rejection, the input stage's own range,
start-up (out begins at its operating point) and any dependence of the parameters on the
input level. Give each instance its own SEED, or all copies draw the same offset.

Open items
----------

These items are listed in signoff/pending, which CI prints.

- The stretch row for noise is missed at three corners, as noted above.
- The own script that measures the kit's LU.b rule and the wide-metal spacing is not written.
  The sign-off's DRC runs the kit's deck, which holds both rules, and the layout script keeps
  both by construction.
- signoff labels every row of the buffer's configuration 'schematic' in its tables, although
  pbuf_core is simulated from its extraction. This is a fault of the tool, and the tables here
  give the netlist instead.
