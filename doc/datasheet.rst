=====================================
pbuf: precision unity-gain buffer
=====================================

pbuf is a unity-gain voltage buffer for the analog inputs of a data converter on IHP
SG13G2. It takes a signal between 1.4 and 2.4 V from a source of about 1 kohm and copies
it onto a 5 pF load, with a small untrimmed offset. It runs from a single 3.0 to 3.6 V
supply on the 3.3 V devices (sg13_hv_nmos and sg13_hv_pmos) and biases itself, so the chip
supplies neither a reference voltage nor a bias current. It starts on its own as the supply
comes up, and an enable pin (en) switches it off, leaving out high impedance for small
signals (see Power-down).

Inside is a two-stage Miller amplifier with out tied to its inverting input. The first stage
is an NMOS pair folded into a PMOS cascode branch and an NMOS cascode mirror, which gives
the whole differential gain at one node (out1). The second stage is an NMOS common-source
device with a PMOS current-source load. A 10 pF cap_cmim capacitor with an rsil nulling
resistor from out1 to out sets the unity-gain frequency near 11 MHz at typ. A beta-multiplier
reference with a start-up device sets every current. The whole buffer is one drawn macro,
pbuf_amp, with its LEF, shown at the end of the electrical part.

Every table and plot here comes from runs on the macro's flat extraction, with every block and
every route between the blocks in it, and each caption names its run.

Pins
----

====  =========  ==========================================================================
Pin   Type       Function
====  =========  ==========================================================================
in    input      Signal input, the gate of the input pair's M1 side
out   output     Buffered copy of in, for a load of 5 pF
vdd   supply     3.0 to 3.6 V
vss   ground     Ground and substrate
en    input      Enable, a CMOS level: high runs the buffer, low powers it down
====  =========  ==========================================================================

The buffer is placed as the macro pbuf_amp, whose pins are inp (in), inn and out. The
follower is made by a wire from out to inn at the level above, as cells/pbuf.spice has it.
The benches make that connection without a wire, so keep it short.

.. include:: pins.rst

Operating conditions
--------------------

=========================  ==============  ======================================================
Condition                  Range           Note
=========================  ==============  ======================================================
Supply, vdd to vss         3.0 to 3.6 V    The model warns outside this range
Junction temperature       -40 to 85 C
Input                      1.4 to 2.4 V    The loop keeps its rows from 0.8 to 2.8 V, see below
Load on out                5 pF            A heavier load is not rated: at 10 pF the phase
                                           margin falls below 60 deg at fast and slow_lowrc
Source at in               1 kohm, 2 pF    As in every bench
=========================  ==============  ======================================================

Every bench drives in through 1 kohm with 2 pF at the pin and 20 ns edges, loads out with
5 pF (the load bench apart), and runs at the five corners of the specification, which are
given in the table at each corner. Other sources were not simulated.

.. include:: characteristics.rst

Notes on the figures
--------------------

The power limit of 2.2 mW applies at typ, where the buffer draws 1.71 mW. At the fast corner
(ff, 3.6 V, 85 C) it draws 2.47 mW, because every branch current rises with the reference's.
The model parameters below show it in the tail, which carries 102 uA there against 77 uA at
typ.

The input range is set by the loop, not by the offset. The range bench sweeps the input
at DC and finds out within 1 mV of in from 0.30 to 0.55 V up to the supply itself. Down there,
though, the tail sink has left saturation and the loop has lost most of its bandwidth, so that
edge only says where the DC offset holds. The levels bench runs the loop gain into 5 pF at
every 100 mV of input and keeps the unbroken run about 1.9 V at which DC gain, unity-gain
frequency and phase margin all still meet the specification's rows (80 dB, 8 MHz, 60 deg).
That run is 0.8 to 2.8 V at every corner and 0.7 to 3.1 V at typ, so the specified 1.4 to
2.4 V keeps 0.6 V at the bottom and 0.4 V at the top. The unity-gain frequency sets nearly
every edge. In the follower the output range is the same as the input range, since out
follows in.

The locked rows hold at 5 pF, the rated load. The load bench repeats the loop gain at 1 to 50
pF with the lowest of the inputs at 1.4, 1.9 and 2.4 V, and its 5 pF figures are those of the
loop bench. At 10 pF it gives 61.9 deg at fast and 62.3 deg at slow_lowrc by its series source;
a reading by double injection, which no bench here makes, puts both below 60 deg. The
unity-gain frequency stays at 8 MHz or more up to 10 pF at every corner and up to 20 pF at all
but fast_highrc (7.92 MHz).

Rz is about 2.2/gm6 at every corner, because part of it is the Miller switch, whose
on-resistance follows 1/gm6 (see Power-down). The Miller zero then sits just above the
crossing at every corner, where it takes back most of the phase that the pair's gate on inn
costs at out, and the loop bench's phase margin stays between 72 and 83 deg, read with a
source in series between out and inn, which reads the margin several degrees high, because the
pair's gate on inn loads out near the crossing. The lowest crossing, 9.23 MHz,
is now at fast_highrc, where gm1 is lowest and Cc highest. Before the switch was added, Rz was
240 squares of rsil alone, and at hot corners with wcs passives its zero sat well below the
crossing. That raised the crossing there (13.1 MHz at fast_highrc) and the phase margin (101
deg), but it left a slow doublet in the closed loop, which showed as a long tail after a
converter's kick.

The input capacitance (1.3 pF at 100 kHz) is mostly the pair's gate, which is large for
the sake of offset and noise.

Power-down
----------

en is buffered inside by a Schmitt trigger of long devices (pbuf_pin), so a slow edge is
harmless and a pin left at mid-supply draws only a few uA. With en low the reference's gate
lines go to their rails, which turns off the tail, the folding sources, the bias stacks and
M7, and out1 is held at vss, which turns off M6. Two paths need switches of their own. The
start-up pull-up chain always conducts about 1.2 uA, so it is opened at its vdd end and the
start-up node is held low; raising en then restarts the reference through MS1 exactly as at
power-on. Out must be high impedance for a shared converter input, but the follower ties it
to inn, whose gate alone is about 2.2 pF, and to Cc. A transmission gate therefore joins the
inn port to the pair's gate and parks the gate at vss while en is low, and a switch opens the
Miller branch at out1. Out is high impedance for small signals about its level when en fell
(out_cap_off). The node between the Miller switch and Cc floats while en is low and leaks
toward vss, fastest when hot. A later fall of out drives that node below vss, the Miller switch
then conducts, and a driver that shares out charges Cc (10 pF) on its falling edges.

Both switches sit in the loop. The inn switch is 280 ohm at most from 1.4 to 2.4 V (an ngspice
op of the switch alone at the five corners, made while it was sized), which puts
its pole with the pair's gate above 250 MHz. The Miller switch is part of Rz. Its gate is held
one replica Vgs above a copy of M6's Vgs, so its on-resistance follows 1/gm6 over process and
temperature, and 70 squares of rsil make up the rest of Rz. Rz gm6 then stays between about
2.1 and 2.3 at the five corners, where 240 squares of rsil alone ran from 2.1 to 3.4 because
rsil rises by 3100 ppm/K while gm6 follows the reference's rppd. That spread had left a slow
tail in the settling after a converter's kick (see Converter kick).

The rows idd_off, wake, out_leak and out_cap_off of signoff/pbuf_powerdown.toml judge this mode
at every corner.

Note that the wake is not clean at the pins. As en rises, M7 turns on before the Miller switch
has closed, so out rises faster than the loop's slew and overshoots in by 0.10 to 0.24 V with
the input at 1.4 V (up to 0.04 V at 2.4 V). The pair's gate charge also kicks in itself, by
0.07 to 0.40 V through the 1 kohm source of the benches. Both are gone well within the wake time
(make datasheet_powerdown of 2026-12-26, from the wake bench's tables at the five corners). A
converter must not sample during the wake.

.. include:: powerdown.rst

.. figure:: wake.png
   :width: 90%

   Wake at typ from a powered-down start: en rises at 2 us with a 20 ns edge, with the input at
   1.4 and at 2.4 V. Extracted macro, make datasheet_powerdown of 2026-12-26.

Noise
-----

At 10 kHz the input noise is mostly flicker from three groups: the input pair, the folding
sources and the mirror bottoms. Each reaches the input as its drain-current noise over gm1,
and flicker current noise goes as gm squared over gate area, so a group's share falls with
its area at a fixed gm and with its gm at a fixed area. ngspice gives no noise per device for
the kit's OSDI models, so the shares bench measures them. It copies one unit of each group
beside the follower, biases the copy from the follower's operating point, and reads the
copy's drain-current noise with .noise. A group then gives sqrt(8) times that over gm1 at the
input, with four units a side. The copies carry their twins' currents within 1%, which the
bench checks, and the three groups leave only 0.5 to 0.8 nV/rtHz of the .noise total
unexplained at every corner (table Noise by device group).

On the first cut's schematics at typ the same method gave 14.0 nV/rtHz from the pair, 12.0
from the folding sources and 11.9 from the mirror bottoms, of 21.9 in all. Scaled by hand
(flicker power over gate area at a fixed gm, the thermal part kept), the pair at 2.56 times
its area and the folding sources at three times predicted about 17.1 nV/rtHz, and the run of
those sizes gave 17.1. At fast_highrc and slow_hot that still left the mirror bottoms with half
the noise power and the total near 20, so they were given half their W/L at the same gate
area (Design failures has the attempts). Now the pair and the mirror bottoms each give 36 to
39% of the noise power and the folding sources 22 to 25%, at every corner.

Falling edges slew 15 to 19% more slowly than rising ones at every corner. The model has one
slew rate for both edges, ITAIL / CC, which lies between the two.

Plots
-----

.. figure:: loop_gain.png
   :width: 90%

   Loop gain and phase of the follower with the input at 1.9 V, at typ and at slow_lowrc, the
   corner with the lowest phase margin at that input, read with a source in series between out
   and inn, which reads the margin several degrees high, because the pair's gate on inn loads
   out near the crossing. Extracted macro, make datasheet of 2026-12-26.

.. figure:: follow_steps.png
   :width: 90%

   The follower's response to 1 V steps of the source, at typ. Extracted macro, make
   datasheet of 2026-12-26.

.. figure:: offset_histogram.png
   :width: 90%

   Offset (out - in at 1.9 V) of 300 mismatch samples at typ, in bins of 0.2 mV.
   Extracted macro, make mismatch of 2026-12-26.

.. figure:: noise.png
   :width: 90%

   Input-referred noise of the follower at typ with the source resistor made noiseless.
   Extracted macro, make datasheet of 2026-12-26.

.. figure:: load_margin.png
   :width: 90%

   Phase margin against the load on out at the five corners, the lowest of the inputs at
   1.4, 1.9 and 2.4 V, read with a source in series between out and inn, which reads the
   margin several degrees high, because the pair's gate on inn loads out near the crossing.
   Extracted macro, make datasheet of 2026-12-26.

.. figure:: startup.png
   :width: 90%

   Start-up at typ. The supply ramps from 0 to 3.3 V in 10 us with the source at 1.9 V.
   Extracted macro, make datasheet of 2026-12-26.

.. figure:: pbuf_amp.png
   :width: 100%

   The macro pbuf_amp, 317.3 um by 185.8 um. The lower row holds, from the left, pbuf_ref,
   pbuf_bias with pbuf_ctl under it, pbuf_core and pbuf_comp (turned), and the upper row
   pbuf_fold over the core and pbuf_stage2 over pbuf_comp's out pin. The routes run in the
   channel between the rows and inside the vdd and vss ring. Drawn by make layout
   (layout/pbuf_amp.tcl) and rendered by make pictures (doc/layout_png.py).

.. figure:: pbuf_amp_trimmed.png
   :width: 100%

   The macro pbuf_amp_trimmed, 450.4 um by 196.8 um: pbuf_amp's blocks with pbuf_trim at the
   left, its seven trim pins on the top edge.

Real-number model
-----------------

model/pbuf.sv holds a real-number SystemVerilog model for chip simulation. pbuf has the
buffer's ports (in, en, vdd, vss, out) and an idd output for the supply current, pbuf_trimmed
adds the seven trim pins, and pbuf_amp is the open-loop amplifier (inp, inn) that the loop-gain
testbench breaks. All ports are real, so Icarus takes the model with ``iverilog -g2012`` and
needs no wreal.

The model follows the circuit. It has nine states: the pair's gate behind the inn switch, the
tail, the currents that reach out1 through MP1 and through MP2, the mirror's output, out1, the
node between Cc and Rz, M7's gate-line branch and out. In the linear mode the pair gives
i1 = GM1 vp - GMS vs and i2 = GM1 vg - GMS vs, where vs is the tail, which also carries the
pair's gate-source charge (CGS, CTAIL). Half of the signal reaches out1 directly through MP1
with the pole FP. The other half goes through MP2 (pole FN, with the gate-drain charge CGD fed
forward from the driven gate) and the mirror, whose output is in (1 - s/wMZ)/(1 + s/wM), so the
mirror adds a doublet. out1 has R1 and C1, Cc with Rz joins it to out, and out has GM6, R2,
C2, the load, and the CB and RB branch of M7's gate line. The inn switch is RSW in series with
the pair's gate CIN, which out drives in the follower.

Large signals are a set of linear modes: the pair linear, bending, or steering all of ITAIL
(so the slew rate is ITAIL/CC), M6 linear, fading or cut off, out held at its headroom (VSAT6
above vss, VSAT7 below vdd), and out1 held at a rail. In every mode the model advances by the
exact discrete-time update of its linear equations, with the inputs held over the step, so the
step is set by how often a mode may change and not by the fastest time constant. The follower
is discretised as one system at 1 ns, because closing the loop through the amplifier's port
would add a step of delay, about 5 deg at the crossing. Against a 10 ps step, the 1 mV settling
of a 1 V step moved by 0.8 ns and the kick's 0.1 mV settling by 2 to 4 ns. The initial block
builds the linear mode from the parameters and CLOAD, and each other mode the first time it is
entered, so a load parameter acts. Each mode runs in the real block-diagonal form of its
eigenvectors, checked against the system matrix, with a scaling-and-squaring matrix
exponential as the fallback. pbuf_amp steps at 20 ps in the loop testbench.

With en low the model holds out where it was, as the pin does for small signals (see
Power-down), and gives IDD_OFF as idd. When en rises, out comes back at its operating point
T_WAKE later. A mid-level or an unknown en (a NaN on the port) is reported with a warning. The
offset is VOS_SYS plus a random part of sigma VOS_SIGMA drawn once from SEED, and the model
warns each time in leaves 1.4 to 2.4 V or the supply leaves 3.0 to 3.6 V. The task
share(capacitance, voltage) shares charge at once between out and a capacitor that CLOAD
already counts, as a converter's kick does.

The defaults are the typ set. model/fit.tcl derives the set for any corner from block runs at
that corner, with each parameter's equation beside it: stage 1 driven at inn through the inn
switch, with out1 and mirror_in split by sense sources, for GM1, GMS, the charges, the poles
and the zero (least-squares fits over 1 to 25 MHz), R1, C1, CIN, RSW, ITAIL, IDD and VOS_SYS;
stage 2 alone for GM6, R2, C2, CB, RB, I7 and the headroom; pbuf_comp alone for CC and RZ; and
the wake bench for T_WAKE. It never reads the loop's crossing. It then runs the model's loop
gain in Icarus with the same series injection as the loop bench and compares it with the
transistors' loop at the same corner. The model crosses within 0.31 to 0.72% of the
transistors' loop read by the same series source, and its phase margin is within 1.20 to 1.34
deg of it (tables above), against 5.5 to 6.3% before the first stage was split. The defaults
are the typ set of make datasheet of 2026-12-26 on the macro. With them, model/settle.tcl
gives the 1 V step's settling to 1 mV as 0.171 us against the follow bench's 0.209 us (18%
faster), and the kick's settling to 0.1 mV as 75, 80 and 86 ns at 1.4, 1.9 and 2.4 V against
the kick bench's 87, 91 and 98 ns (12 to 13% faster). Both are within their 20% targets, the
step close to it, because the model has no slow tail after a falling step.

``make model-speed`` runs a 10 kHz sine for 200 us through the old forward-Euler form, kept in
tests/model_reference, and through this one. On 2026-12-25 the old form took 81.4 s of CPU and
this one 0.68 s, a ratio of 119.7. Timings on the design machine vary by about 20% from run
to run.

pbuf_trimmed adds the seven trim pins. Each pin is a real input read by a trigger at 2.03 V
rising and 1.17 V falling (scaled with the supply), which warns while a pin sits between the
two and then holds its last state. The code moves out - in by its level times TRIM_STEP, the
DAC's unit current over GM1, and adds IDD_TRIM to the supply current. The fit runs pbuf_trim
alone (model/trim.sp) at the same corner, and compares the step with the transistors' mean
step from the trim range bench (row model_trim_step, 5% or less). model/trim_tb.sv sets nine
codes and checks each shift against the level times the step within 0.5 uV.

The model leaves out noise, supply and common-mode rejection, the input stage's own range,
start-up, the slow tail after a falling step, and any dependence of the parameters on the
input level. The stage 1 parameters are effective values that include the benches' 1 kohm
and 2 pF source at inp, so a chip source that differs from it will see a slightly different
phase. Give each instance its own SEED, or all copies draw the same offset.

Trimmed version
---------------

pbuf_trimmed is the buffer for the chip's reference path, where the input is a slow reference
and what counts is the offset left after one trim at 27 C. It is pbuf with one more block,
pbuf_trim, a current DAC that steers up to 63 unit currents into one of the two folding nodes
(drain_p or drain_n). A current there unbalances the first stage exactly as an input offset
does, so the DAC moves the offset by the current over gm1. At code zero every unit runs into
vss, and the buffer's own figures stay as they are (table Trimmed version at code zero).

The seven trim pins take static CMOS levels from the chip's trim register or fuses.

======  ======  =======================================================================
Pin     Type    Function
======  ======  =======================================================================
in      input   As pbuf
out     output  As pbuf
vdd     supply  As pbuf
vss     ground  As pbuf
trim0   input   Magnitude, 1 unit
trim1   input   Magnitude, 2 units
trim2   input   Magnitude, 4 units
trim3   input   Magnitude, 8 units
trim4   input   Magnitude, 16 units
trim5   input   Magnitude, 32 units
trim6   input   Sign: low raises out, high lowers it
======  ======  =======================================================================

The code is sign and magnitude, so it gives the 127 levels from -63 to +63 steps, and level
zero twice.

============  ==================  ==========================================
trim6         trim5 to trim0      out - in moves by
============  ==================  ==========================================
low           magnitude m         +m steps
high          magnitude m         -m steps
low or high   0                   nothing (code zero)
============  ==================  ==========================================

A pin must sit at vdd or vss. Each pin has its own buffer (pbuf_pin, the same cell as en's),
a Schmitt trigger with 0.9 V of hysteresis (it switches at about 2.03 V rising and 1.17 V
falling at 3.3 V), so a slow edge or a pin left at mid-supply never leaves a steering switch
half on. A pin parked at mid-supply draws 5.6 uA at most through its trigger (a DC sweep of
the pin at typ, made while the cell was designed; Design failures has it). The DAC adds
16.7 uA to the supply current at typ (idd_trim_ua of the model bench, make datasheet_trimmed of
2026-12-26).

Step and its temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step is sized at the slow corner, where gm1 over the tail current is highest, so that the
end codes still move the offset by more than 3 mV there (table Trim DAC at each corner).

The step's drift over temperature sets what the trim leaves at -40 and 85 C. gm1 follows
1/R, because the reference is a beta multiplier and the pair runs near weak inversion, so a
unit current taken straight from the reference would give a step proportional to absolute
temperature, about 20% off at the ends of the range. The samples' own offset, on the other
hand, hardly moves. In a 32-sample mismatch run at tt on the schematics, made while the DAC
was designed, the offset at -40 and 85 C stayed within 1% of its value at 27 C on average and
within 39 uV on every sample. We therefore made the step flat. pbuf_trim builds its own unit
from a PMOS Vsg (MV1) across an rppd of the reference's kind, which falls with temperature,
plus a fifth from the reference, which rises, and mirrors the sum down to the unit sources.
The step then moves by 1.2% or less from -40 to 85 C at every corner (the drift column). MV1
and its follower MV2 form a local loop, which a 0.47 pF gate capacitor (XCL) sets at about
5 MHz with 88 deg of margin at the five corners. That figure comes from a loop-gain run of a
scratch copy with the loop broken at MV2's gate, made while the cell was designed, and no
bench of the project repeats it.

Trimming on the chip
~~~~~~~~~~~~~~~~~~~~

Trim once, at 27 C and 3.3 V, with the reference itself (or 1.9 V) at in:

1. Set code zero and note the sign of out - in, for example with the converter that the
   buffer drives. If out is above in, set trim6 high, otherwise low.
2. From trim5 down to trim0, set each bit, and keep it only while out - in keeps the sign
   that it had at code zero.
3. Try the magnitude one above the result and keep whichever of the two leaves the smaller
   abs(out - in), because the search can stop a whole step short.
4. Store the seven bits in the trim register's fuses.

For example, sample 1 of make trim of 2026-12-26 starts at out - in = +0.244 mV, so trim6 goes
high. The search ends between magnitudes 3 and 4, which leave +0.028 and -0.046 mV, so it keeps
3. Over -40 to 85 C, 3.0 to 3.6 V and inputs from 1.4 to 2.4 V the largest offset with that
code is 0.066 mV.

The trim search bench (trim/search.tcl) runs exactly these steps on every mismatch sample of
the sign-off, at typ, slow and fast, and the rows trim_residual and trimmed_offset judge what
it leaves. make trim repeats it on 200 samples at typ, and its record is Trim search on 200
mismatch samples at typ.

Converter kick
~~~~~~~~~~~~~~

In the reference path the buffer drives a converter's capacitor array, which takes charge at
every conversion. The kick bench resets a 2 pF capacitor to 0 V with a kit transmission gate,
then switches it onto out through a second gate with 3 ns edges, and measures how long out
takes to come back to within 1 mV and within 0.1 mV of in. out first dips by a few hundred
millivolts as the array shares the load's charge, far outside the pair's linear range. The loop
slews it back in 9 to 29 ns, overshoots, and then settles linearly (see the plot).
pbuf_trimmed at code zero recovers as pbuf does, within 2 ns.

The budget below takes the slew at ITAIL/CC and the linear part at the crossing's time
constant. The bench recovers faster than that at every corner, because the dip couples
through Cc into out1, so M6 turns off and M7 pulls out back at once, and the slew phase takes
about half its budget. The tail from 1 mV to 0.1 mV is outside the budget. It was what made
the kick slow before the Miller switch was added (Design failures has the runs).

The recovery is set by the loop's bandwidth, not by its slew rate. Of the 80 to 169 ns to
0.1 mV, the slew phase takes only 9 to 29 ns, the linear phase 50 to 96 ns (about seven
closed-loop time constants of 12 to 17 ns) and the doublet's tail 11 to 50 ns. The slowest
recovery is 169 ns at slow with the input at 2.4 V, and even with no slew phase at all it would
take 140 ns there, so a slew boost cannot reach the goal of 100 ns at every corner, which is
met only at typ, at fast with the input at 1.4 V and at slow_lowrc below 2.4 V. Only more gm1 (more power)
or a smaller Cc (less phase margin) would shorten the linear phase. Note that the macro's routes
lengthened the tail: with only the leaves extracted the slowest recovery was 160 ns, within
the 161.5 ns of the design before the noise re-size, and on the macro it is 169 ns.

.. include:: trimmed.rst

.. include:: kick_budget.rst

.. figure:: trim_histogram.png
   :width: 90%

   Offset of the 200 mismatch samples of make trim at typ before the trim (abs(out - in) at
   1.9 V, 27 C, 3.3 V) and after it (the largest abs(out - in) with the found code over
   temperature, supply and input), with the 0.1 mV goal dashed. Extracted macro, make trim of
   2026-12-26.

.. figure:: kick.png
   :width: 90%

   abs(out - in) after an empty 2 pF capacitor is switched onto out at typ with the input at
   1.9 V, for pbuf and for pbuf_trimmed at code zero. Extracted macro, make datasheet_trimmed
   of 2026-12-26.

Open items
----------

These items are listed in signoff/pending, which CI prints.

- The own script that measures the kit's LU.b rule and the wide-metal spacing is not written.
  The sign-off's DRC runs the kit's deck, which holds both rules, and the layout scripts keep
  both by construction.
- The settling to 0.1 mV after a converter's kick misses its 100 ns goal at slow and
  fast_highrc, at fast with the input at 1.9 V or more and at slow_lowrc with it at 2.4 V
  (169 ns at worst). It is bandwidth-bound, as the kick budget shows.
