# pbuf

pbuf is a precision unity-gain buffer for the analog input of an IHP SG13G2 data-converter chip. It uses only the 3.3 V devices (sg13_hv_nmos and sg13_hv_pmos), runs from 3.0 to 3.6 V and from -40 to 85 C, follows inputs from 1.4 to 2.4 V and drives 5 pF. Its headline figure is the untrimmed random input offset.

The first stage is a folded cascode. An NMOS input pair feeds PMOS folding sources, whose cascodes fold the two branch currents down into a low-voltage NMOS cascode mirror, so out1 carries the full differential gain at a single-ended node. The second stage is an NMOS common-source device with a PMOS current-source load, compensated by a cap_cmim capacitor and an rsil nulling resistor from out1 to out. A beta-multiplier reference with an rppd resistor and a start-up device sets every current, and plain diode stacks give the cascode and load gate lines. The buffer is non-inverting from inp, and pbuf ties out to inn.

```
 in ──▶ inp ╔════════════╗ drain_p, drain_n   ┌────────────┐
            ║ pbuf_core  ║◀──────────────────▶│ pbuf_fold  │
 ┌──▶ inn   ║ pair M1 M2 ║ out1, mirror_in    │ MF1 MF2    │
 │          ║ mirror MB  ║◀──────────────────▶│ MP1 MP2    │
 │          ║ and MC     ║                    └────────────┘
 │          ╚══╤══════╤══╝
 │        tail │      │ out1   ┌─────────────┐
 │             │      ├───────▶│ pbuf_stage2 ├────────┬──▶ out (5 pF)
 │             │      │        │ M6, M7      │        │
 │             │      │        └─────────────┘        │
 │             │      └──── pbuf_comp (Rz, Cc) ───────┤
 └──────────── │ ─────────────────────────────────────┘
               │
 pbuf_ref ── vbp, vbn ──▶ pbuf_bias ── tail, vbp_casc, vbn_casc, vbp_load

 ╔═══╗ drawn in layout/pbuf_core.tcl and simulated from its extraction
 ┌───┐ schematic, with the kit's junction areas and estimated wire loads
```

## Results

The input pair and the cascode mirror (pbuf_core) are drawn as a common-centroid core, and every row below runs with that core extracted by Magic and the other five cells from their schematics. The table is the specification table of `signoff run -j 2 signoff/pbuf.toml` (signoff 1.6c) of 2026-12-25, the run of the last CI. The corners are typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs passives), fast (ff, 3.6 V, 85 C, bcs passives), slow_lowrc (ss, 3.0 V, -40 C, bcs passives) and fast_highrc (ff, 3.0 V, 85 C, wcs passives). The [datasheet](doc/datasheet.rst) gives min, typ and max of these and more figures over the five corners, the plots, and the model's parameters.

| Row | Limit | Typical | Worst | Worst at | Netlist |
|---|---|---|---|---|---|
| dc_gain | at least 80 dB | 124.4 dB | 122.1 dB | fast_highrc | extracted core |
| ugf | at least 8 MHz | 11.55 MHz | 9.40 MHz | slow | extracted core |
| phase_margin | at least 60 deg | 81.2 deg | 66.6 deg | slow_lowrc | extracted core |
| cmrr | at least 80 dB | 134.1 dB | 128.2 dB | slow_lowrc | extracted core |
| offset_sigma | at most 1.5 mV | 0.736 mV | 0.737 mV | fast, 40 samples | extracted core |
| offset_sigma_goal (stretch) | at most 1.0 mV | 0.736 mV | 0.737 mV | fast, 40 samples | extracted core |
| sys_offset | at most 0.4 mV | 0.003 mV | 0.005 mV | fast | extracted core |
| noise (stretch) | at most 20 nV/rtHz | 21.9 nV/rtHz | 24.2 nV/rtHz | fast_highrc, missed | extracted core |
| power | at most 2.2 mW | 1.68 mW | | typ only | extracted core |
| startup | at most 5 us | 0.001 us | 0.029 us | slow | extracted core |
| follow_typ | at most 0.5 us | 0.204 us | | typ only | extracted core |
| follow | at most 1 us | 0.204 us | 0.265 us | slow | extracted core |
| model_ugf | at most 15% | 3.32% | 4.09% | fast | model, against the extracted core |
| core_sys_offset | at most 0.4 mV | 0.003 mV | 0.005 mV | fast | extracted core (signoff/pbuf_core.toml) |

"Extracted core" means pbuf_core from its layout and the other cells from their schematics. signoff's own table labels these rows "schematic", since five of the six cells are, and its note names those five. The run's verdict is SIGNOFF PASS pbuf. Every binding row is met at every corner, and the four planted faults of this configuration are caught. The stretch noise row misses at three corners, which signoff prints as a note, since a stretch row gates nothing. It stands in signoff/pending with the project's other open items (the own kit-rule script, and a labelling fault of signoff), and CI prints that list.

A 300-sample mismatch run at typ (`make mismatch`) gives an offset sigma of 0.657 mV. Its record is in Offset of 300 mismatch samples at typ, in doc/.

The core has its own configuration of kind analog, signoff/pbuf_core.toml, with the row core_sys_offset (0.4 mV or less at typ, slow and fast, in the project's own limits file). Its run of 2026-12-25 ends in SIGNOFF PASS pbuf_core: no DRC marker in the kit's deck, an LVS match, the row met, and the layout fault caught. The core measures 78.5 um by 85.9 um over its substrate ring.

Before the corners were closed, the short benches also ran once at four crossings outside the locked corners (slow_hot, fast_cold, slow_high and typ_hot_low), and a headroom bench printed VDS - VDSAT of every signal-path device at all nine corners. Every row held at every crossing, and every device keeps 119 mV or more above VDSAT. Both tables are in Corners and crossings, which `make crossings` writes into doc/.

## Running

The project needs these tools, all of which are on the design machine:

- `signoff`, the sign-off command. It judges every row of the specification at its corners and runs the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Magic with the kit's magicrc, which draws the core, and Netgen and KLayout, which signoff uses for LVS and DRC.
- Icarus Verilog (`iverilog` and `vvp`), which runs the real-number model.
- tclsh with tcllib, GNU make and patch.
- For `make datasheet` only: gnuplot (Debian's gnuplot-nox), and `$PYTHON_EXE`, a Python with the klayout module, which renders the core.

| Command | What it does |
|---|---|
| `make` | draws the core, then runs each bench once at typ with nominal devices (`signoff sim`) and prints its figures and its time |
| `make layout` | draws pbuf_core with layout/pbuf_core.tcl into build/layout/pbuf_core.gds (the GDS is not committed) |
| `make test` | the own tests (`tclsh tests/all.tcl`), then the layout, then `signoff run` on every configuration in signoff/ |
| `make crossings` | the headroom bench at all nine corners and the short benches at the four crossings, outside CI, into doc/corners.rst |
| `make mismatch` | the offset bench with 300 mismatch samples at typ, outside CI, recorded in doc/mismatch.rst |
| `make datasheet` | every bench at the five corners and the sign-off's 40 samples, then the datasheet's tables (doc/characteristics.rst) and plots (doc/*.png), with doc/tables.tcl, doc/plots.tcl and doc/layout_png.py; it needs `make mismatch` first |
| `.ci/run` | installs what CI uses, runs `make test`, prints signoff/pending and ends with the totals |

To look at one bench at one corner while designing, run for example `signoff sim signoff/pbuf.toml loop --corner slow --samples 0`. Add `--schematic` to simulate the core from its schematic, as the headroom bench must, since the extraction renumbers the devices that it probes. `signoff extract signoff/pbuf_core.toml pbuf_core` runs the core's LVS match in seconds while drawing. The run folder under build/signoff keeps the deck, the log and the tables that the deck wrote.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| pbuf_core | M1, M2, MB1, MB2, MC1, MC2 and dummies | inp inn tail drain_p drain_n mirror_in out1 vbn_casc vss |
| pbuf_fold | MF1, MF2, MP1, MP2 | vdd drain_p drain_n mirror_in out1 vbp vbp_casc |
| pbuf_stage2 | M6, M7 | out1 out vbp_load vdd vss |
| pbuf_comp | Cc (cap_cmim, 10 pF), Rz (rsil, 160 squares) | out1 out vss |
| pbuf_ref | beta multiplier (rppd), start-up | vdd vss vbp vbn |
| pbuf_bias | tail sink, cascode bias stacks, M7's gate diode | vdd vss vbp vbn tail vbp_casc vbn_casc vbp_load |
| pbuf_amp | the six blocks and the wire loads between them | inp inn out vdd vss |
| pbuf | pbuf_amp with out tied to inn | in out vdd vss |

The operating point at typ with the input at 1.9 V is given below, from an ngspice op of the follower bench circuit.

| Branch | Current | Note |
|---|---|---|
| Reference | 9.5 uA a branch | R of 6.8 kohm on the NMOS side |
| Tail | 77.5 uA | gm1 of 0.80 mS (gm/Id near 20) |
| Folding sources | 100 uA each | 1.29 times the tail |
| Stage 2 | 261 uA | gm6 of 1.74 mS, out1 at 0.90 V |
| Bias stacks | 10 uA each, three of them | |
| Start-up pull-up | 1.2 uA | the injection device MS1 leaks 25 fA |
| Supply | 510 uA | 1.68 mW at 3.3 V |

The folded cascode with a cascode mirror load follows "FET Cascode Differential Amplifier with Cascode Current Mirror" in Lecture 17, Differential Amplifiers II: Current Mirror Load and Single-Ended Output, and the folded-cascode headroom follows "3. Cascode amplifiers" in Unit 4, Single-ended and differential amplifiers. The numbers here all come from simulation on the kit's models.

## Layout

layout/pbuf_core.tcl draws the core with Magic's generator for the kit's sg13_hv_nmos, and places and wires every unit from two tables at its top: the sizes, and each unit's drain, gate and source. Five rows run from the bottom up.

| Row | Units, left to right | Dummies |
|---|---|---|
| pair, lower | M1a M2a M2b M1b | 20u/1.5u ng=2 at each end |
| pair, upper | M2c M1c M1d M2d | 20u/1.5u ng=2 at each end |
| mirror bottoms, lower | MB1a MB2a MB2b MB1b | 16u/3.5u at each end |
| mirror bottoms, upper | MB2c MB1c MB1d MB2d | 16u/3.5u at each end |
| cascodes | MC1a MC2a MC2b MC1b | 40u/1u ng=4 at each end |

The pair and the mirror bottoms are thus each a common centroid (ABBA over BAAB), the cascodes are symmetric about the centre line, and every unit has the same orientation. Metal2 straps run along each row, one for each drain and source net, and Metal3 spines on the centre line join the rows. The tail is one strap on each pair row, joined by the spine at the centre. A substrate ring surrounds the core and a tie row runs between every two device rows, so every N+ area lies well within 20 um of a tie. The pair's pins are on Metal3 at the bottom edge, mirror_in, out1 and vbn_casc at the top edge, and vss on the ring. The units are drawn as subcells and then flattened, so that the thick-oxide marker merges into one shape.

The dummies are shorted to vss, and LVS drops them. The schematic lists the same dummies.

## Model

model/pbuf.sv is a real-number SystemVerilog model for chip simulation. pbuf_amp integrates the node equations of the two stages by forward Euler at a fixed 10 ps step: the first stage's GM1 with one pole and its saturation at the tail current, R1 and C1 at out1, Cc with Rz, the second stage's GM6 and R2, out's own capacitance, the inverting input's gate that out drives in the buffer, M7's gate-line branch, the load, the output headroom, the offset (systematic plus a random part drawn from SEED) and the supply current. It warns when in leaves 1.4 to 2.4 V or the supply leaves 3.0 to 3.6 V. pbuf wraps it as the buffer. The datasheet lists the parameters at each corner.

The model bench is one command, `tclsh model/fit.tcl`, which signoff runs at each corner with all six cells. It simulates three blocks through signoff's header and netlist: stage 2 alone (model/stage2.sp, out held at 1.9 V) for GM6, R2, the gate-line branch, M7's current and the out1 level that holds out there; stage 1 alone at that level with M6's gate on out1 (model/stage1.sp) for GM1 and its lag, R1, C1, inn's capacitance, the tail current, the supply current and the systematic offset; and pbuf_comp alone (model/comp.sp) for Cc and Rz. It never reads the loop's crossing. model/loop.tcl runs the model with those parameters in Icarus (model/loop_tb.sv, the same series injection as the loop bench, ten tones from 4 to 32 MHz, each a whole number of model steps in its period) and finds the crossing. The fit then runs benches/loop.sp itself at the same corner and prints ugf_error_pct with both crossings and every parameter. It exits non-zero when any simulation fails or prints no result. tests/model.test checks the crossing measurement on an integrator of known crossing, at twice the gain, with the sign swapped, and on missing, garbled and unfinished logs, and runs the model itself in Icarus tuned as an integrator (10.00 MHz) and with its pair's sign swapped, which must give no crossing.

## Verification

Every bench is a plain ngspice deck in benches/. The input comes through 1 kohm with 2 pF at the pin and 20 ns edges, out drives 5 pF, and the supply is `{vdd}`. A deck only simulates and writes its tables with `wrdata`. benches/post.tcl reads them and prints the figures, using the procedures in benches/measure.tcl, which tests/measure.test checks against signals with known answers, worst-case picks in both orders, and missing or garbled tables. A follower bench prints no figure when abs(out - in) reaches 10 mV where it measures.

| Bench | Figures | What is measured |
|---|---|---|
| loop | gain_db, ugf_mhz, pm_deg (also ugf_high_mhz, gain_margin_db) | loop gain of the follower by a voltage source in series between out and inn, at 1 mHz for the gain, the lowest of inputs at 1.4, 1.9 and 2.4 V |
| cmrr | cmrr_db | differential over common-mode gain at 1 mHz, with out held at 1.9 V by an integrating servo in the testbench, the lowest of the three inputs |
| offset | vos_mv, vos_max_mv | out - in of the follower at 1.9 V, and the largest abs(out - in) at the three inputs |
| noise | en_nv | input-referred noise at 10 kHz from .noise at 1.9 V, with the source resistor made noiseless |
| startup | settle_us, power_mw (also settled_from_ramp_us, startup_device_na) | max(0, t - 10 us), t being the last time that the supply current was outside 1% of its final value or abs(out - in) was 10 mV or more, after a 10 us ramp of vdd; power from the mean current over the run's last 5 us |
| follow | settle_us (also settle_rise_us, settle_fall_us, slew and overshoot) | settling of out to 1 mV of its own final value after 1.4 to 2.4 V and 2.4 to 1.4 V steps, the slower edge |
| model | ugf_error_pct (also both crossings and phase margins, and every model parameter) | abs(model crossing / transistor crossing - 1) of the loop gain at 1.9 V, as described under Model |

The offset deck includes the other five cells from their schematic files. signoff/pbuf.toml supplies all six cells and drops those includes, while signoff/pbuf_core.toml supplies only the core from its layout, so the same deck gives core_sys_offset. The datasheet adds three benches in doc/datasheet.toml that no row judges: psrr (out over vdd at 1 mHz, 10 kHz, 100 kHz and 1 MHz), range (a DC sweep of the input from 0 V to vdd, for the inputs at which abs(out - in) stays within 1 mV) and cin (the input admittance at 100 kHz and 1 MHz). One more bench, headroom, runs outside the table above. It prints VDS - VDSAT of one unit of each signal-path device at inputs of 1.4 and 2.4 V, and `make crossings` runs it with `--schematic` at all nine corners.

Five faults are planted by patches in tests/faults, and signoff runs each in a copy of the project. Each is a slip that a designer could make.

| Fault | Slip | Caught by |
|---|---|---|
| fold_mismatch | MF1 drawn 2% wider than MF2 | sys_offset, 2.1 to 3.0 mV |
| feedback_to_inp | out fed back to inp instead of inn | follow_typ, where the latched follower prints no figure |
| startup_disabled | MS1's gate tied to vss | startup, no figure at four corners (the reference stays dead) |
| core_miswire | one unit of MB2 gated from its own drain in the layout script | lvs of signoff/pbuf_core.toml |
| miller_to_ground | pbuf_amp returns the Miller branch from out1 to vss instead of out | model_ugf, 56.0 to 67.9% at the five corners (in a `signoff sim` at typ with the patch applied, the transistors cross at 33.9 MHz and the model at 12.3 MHz) |

Measured times on the design machine (8 cores) follow. A bench at one corner is the `make` run of 2026-12-25 with the extracted core, which includes signoff's own start-up and the core's extraction.

| Run | Wall | CPU |
|---|---|---|
| layout (Magic draws the core) | 0.4 s | 0.3 s |
| loop, typ | 5.8 s | 6.5 s |
| cmrr, typ | 8.7 s | 9.4 s |
| offset, typ, nominal | 4.4 s | 5.1 s |
| noise, typ | 4.1 s | 4.8 s |
| startup, typ | 5.3 s | 6.0 s |
| follow, typ | 5.6 s | 6.4 s |
| model, typ (three block runs, Icarus and the loop bench) | 14.8 s | 15.5 s |
| `make mismatch` then `make datasheet`, 2026-12-25 | 9 min 59 s | 19 min 38 s |
| CI (.ci/run on a clean clone with an empty HOME, the 45 own tests, then `signoff run -j 2` on both configurations with the layout, DRC, LVS, the model bench and the five faults), run of 2026-12-25 | 320 s (make test), 5 min 19 s in all | 9 min 18 s |

## Documents

The documents are in doc/. The [datasheet](doc/datasheet.rst) is written for the engineer who puts pbuf on a chip, with its generated tables and plots. Offset of 300 mismatch samples at typ is the record of `make mismatch`. Design review keeps the findings of the plan's review and of the first cut's review, with the runs that now cover them. Design failures keeps the design and layout failures met so far, with their causes and fixes. Corners and crossings holds the headroom table at all nine corners and the crossing runs.
