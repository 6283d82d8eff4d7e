# pbuf

pbuf is a precision unity-gain buffer for the analog input of an IHP SG13G2 data-converter chip. It uses only the 3.3 V devices (sg13_hv_nmos and sg13_hv_pmos), runs from 3.0 to 3.6 V and from -40 to 85 C, follows inputs from 1.4 to 2.4 V and drives 5 pF. Its headline figure is the untrimmed random input offset.

The first stage is a folded cascode. An NMOS input pair feeds PMOS folding sources, whose cascodes fold the two branch currents down into a low-voltage NMOS cascode mirror, so out1 carries the full differential gain at a single-ended node. The second stage is an NMOS common-source device with a PMOS current-source load, compensated by a cap_cmim capacitor and an rsil nulling resistor from out1 to out. A beta-multiplier reference with an rppd resistor and a start-up device sets every current, and plain diode stacks give the cascode and load gate lines. The buffer is non-inverting from inp, and pbuf ties out to inn.

pbuf_trimmed is the version for the chip's reference path, where a slow reference must keep a small offset after one trim at 27 C. It adds one block, pbuf_trim, a 7-bit sign-magnitude current DAC that steers up to 63 unit currents of about 58 nA into one folding node and so moves the offset by about 74 uV a step at typ. Its unit current is built from a PMOS Vsg over an rppd plus a fifth from the reference, which keeps the step flat over temperature, as a sample's offset is. The seven pins take static levels from the chip's trim register or fuses.

```
 in ──▶ inp ╔════════════╗ drain_p, drain_n   ╔════════════╗
            ║ pbuf_core  ║◀──────────────────▶║ pbuf_fold  ║
 ┌─S─▶ inn  ║ pair M1 M2 ║ out1, mirror_in    ║ MF1 MF2    ║
 │          ║ mirror MB  ║◀──────────────────▶║ MP1 MP2    ║
 │          ║ and MC     ║                    ╚════════════╝
 │          ╚══╤══════╤══╝
 │        tail │      │ out1   ╔═════════════╗
 │             │      ├───────▶║ pbuf_stage2 ╟────────┬──▶ out (5 pF)
 │             │      │        ║ M6, M7      ║        │
 │             │      │        ╚═════════════╝        │
 │             │      │        ╔═════════════╗        │
 │             │      └─S─────▶║ pbuf_comp   ╟────────┤
 │             │               ║ Cc, Rz      ║        │
 │             │               ╚═════════════╝        │
 └──────────── │ ─────────────────────────────────────┘
               │
 ╔══════════╗  │  ╔═══════════╗
 ║ pbuf_ref ╟──┴──╢ pbuf_bias ║ tail, vbp_casc, vbn_casc, vbp_load
 ╚════╤═════╝     ╚═══════════╝
      │ vbp, vbn  ╔═════════════╗ unit currents into drain_p or drain_n
      └──────────▶║ pbuf_trim   ╟──────────▶ (pbuf_trimmed only)
 trim0 ... trim6 ▶║ pin buffers ║
                  ╚═════════════╝
       ╔═════════════╗
 en ──▶║ pbuf_ctl    ╟── run, run_n ──▶ every block's power-down switches, and the switches S
       ║ pin buffer, ║
       ║ inn switch  ║
       ╚═════════════╝

 ╔═══╗ drawn in layout/NAME.tcl and placed in the macro pbuf_amp (layout/pbuf_amp.tcl),
       which is extracted flat with the routes between the blocks
 S     switch, open while en is low (the Miller switch is drawn in pbuf_comp, the inn
       switch in pbuf_ctl)
```

## Results

The whole buffer is one drawn macro, pbuf_amp, and every row below runs on its flat extraction by Magic, with every block and every route between the blocks in it. Only pbuf, which ties out to inn, is a schematic. The table is the specification table of `signoff run -j 8 signoff/pbuf.toml` (signoff 1.6c) in the CI run of 2026-12-26 on commit 4b10ba3. The corners are typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs passives), fast (ff, 3.6 V, 85 C, bcs passives), slow_lowrc (ss, 3.0 V, -40 C, bcs passives) and fast_highrc (ff, 3.0 V, 85 C, wcs passives). Its ugf and phase_margin are read with a source in series between out and inn, which reads the margin several degrees high, because the pair's gate on inn loads out near the crossing. The [datasheet](doc/datasheet.rst) gives min, typ and max of these and more figures over the five corners, the plots, the pins of both macros and the model's parameters.

| Row | Limit | Typical | Worst | Worst at | Netlist |
|---|---|---|---|---|---|
| dc_gain | at least 80 dB | 126.3 dB | 123.2 dB | fast | extracted macro |
| ugf | at least 8 MHz | 11.01 MHz | 9.23 MHz | fast_highrc | extracted macro |
| phase_margin | at least 60 deg | 77.1 deg | 72.3 deg | fast | extracted macro |
| cmrr | at least 80 dB | 124.9 dB | 122.7 dB | fast | extracted macro |
| offset_sigma | at most 1.5 mV | 0.382 mV | 0.382 mV | typ, 40 samples | extracted macro |
| offset_sigma_goal (stretch) | at most 1.0 mV | 0.382 mV | 0.382 mV | typ, 40 samples | extracted macro |
| sys_offset | at most 0.4 mV | 0.002 mV | 0.003 mV | fast | extracted macro |
| noise (stretch) | at most 20 nV/rtHz | 16.2 nV/rtHz | 17.9 nV/rtHz | fast_highrc | extracted macro |
| power | at most 2.2 mW | 1.71 mW | | typ only | extracted macro |
| startup | at most 5 us | 0.057 us | 0.132 us | slow | extracted macro |
| follow_typ | at most 0.5 us | 0.209 us | | typ only | extracted macro |
| follow | at most 1 us | 0.209 us | 0.293 us | slow | extracted macro |
| model_ugf | at most 15% | 0.60% | 0.72% | fast_highrc | model, against the extracted macro |

The model's parameters come from block runs on each leaf's own extraction, since a block run places a leaf alone, and its crossing is compared with the loop bench on the macro. signoff labels these runs "configured netlists" and the rows plain "met". The run's verdict is SIGNOFF PASS pbuf. Every row, the stretch rows too, is met at every corner, and the four planted faults of this configuration are caught. The 40-sample offset sigma fell from 0.464 to 0.382 mV with the macro's extraction, while the 300-sample run stayed at 0.433 mV (0.434 before), which points to the fixed seeds drawing the devices in another order rather than to a better match. The project's open items (the own kit-rule script, the 100 ns goal for the kick and a listed miss of the model's tests) stand in signoff/pending, and CI prints that list.

### Power-down

signoff/pbuf_powerdown.toml judges the buffer with en low and its wake, on the same macro, against its own limits file with the same five corners. The table is its specification table in the same CI run, which ends in SIGNOFF PASS pbuf_powerdown, with the fault enable_stuck caught.

| Row | Limit | Typical | Worst | Worst at | Netlist |
|---|---|---|---|---|---|
| idd_off | at most 0.1 uA | 0.18 nA | 2.0 nA | fast | extracted macro |
| out_leak | at most 1 nA | 0.002 nA | 0.46 nA | fast | extracted macro |
| out_cap_off | at most 2 pF | 0.28 pF | 0.29 pF | slow | extracted macro |
| wake | at most 5 us | 0.85 us | 1.01 us | fast_highrc | extracted macro |

out_cap_off was 0.18 to 0.19 pF with only the core and the fold drawn, 0.28 to 0.31 pF with every leaf drawn and estimated route loads, and is 0.28 to 0.29 pF on the macro.

With en low the reference, the bias lines, both stages and the start-up chain are off, out1 is held at vss, and switches open the Miller branch and the inn port from the pair's gate, so out is high impedance for small signals (see Power-down in the datasheet). The Miller switch stays in the loop as part of Rz, with its on-resistance following 1/gm6, and 70 squares of rsil make up the rest. That keeps Rz gm6 at 2.1 to 2.3 over the corners, and the settling to 0.1 mV after a converter's 2 pF kick came to 160 ns at worst (slow) with the leaves extracted, against 212 ns before and 161.5 ns for the design before the noise re-size (make datasheet_trimmed of 2026-12-25 and a run of the same kick bench on commit 7975c8b). On the macro it is 169 ns at worst (make datasheet_trimmed of 2026-12-26), since the routes lengthen the doublet's tail. The price is a lower crossing at hot corners with wcs passives (9.23 MHz at fast_highrc on the macro, from 13.1). The 100 ns goal for the kick is not met. The kick budget shows the recovery bound by the loop's bandwidth rather than its slew, so it would need more gm1 or a smaller Cc, and Design failures records the three attempts.

### Trimmed version

signoff/pbuf_trimmed.toml judges pbuf_trimmed on the macro pbuf_amp_trimmed, against its own limits file with the same five corners. The table is its specification table in the same CI run, which ends in SIGNOFF PASS pbuf_trimmed. The trim rows run the search on signoff's 40 mismatch samples at typ, slow and fast, and the buffer's own rows run at code zero, with ugf and phase_margin read with a source in series between out and inn, which reads the margin several degrees high, because the pair's gate on inn loads out near the crossing.

| Row | Limit | Typical | Worst | Worst at | Netlist |
|---|---|---|---|---|---|
| trim_residual | at most 0.06 mV | 0.034 mV (largest of 40 at typ) | 0.036 mV | slow, sample 25 | extracted macro |
| trimmed_offset | at most 0.3 mV | 0.068 mV (largest of 40 at typ) | 0.077 mV | slow, sample 29 | extracted macro |
| trimmed_offset_goal (stretch) | at most 0.1 mV | 0.068 mV | 0.077 mV | slow, sample 29 | extracted macro |
| trim_range | at least 3 mV | 4.59 mV | 4.16 mV | fast_highrc | extracted macro |
| trim_step | 0.5 to 1.5 of the mean step | 1.0012 | | typ only | extracted macro |
| model_trim_step | at most 5% | 0.45% | 0.51% | fast | model, against the extracted macro |
| ugf | at least 8 MHz | 10.99 MHz | 9.22 MHz | fast_highrc | extracted macro |
| phase_margin | at least 60 deg | 76.5 deg | 71.6 deg | fast | extracted macro |
| noise | at most 20 nV/rtHz | 16.2 nV/rtHz | 17.9 nV/rtHz | fast_highrc | extracted macro |
| sys_offset | at most 0.4 mV | 0.002 mV | 0.003 mV | fast | extracted macro |

The fault dac_bit_swap (below) is caught in the same run. `make trim` of 2026-12-26 ran the search on 200 samples at typ on the macro: the untrimmed offset has a sigma of 0.435 mV and reaches 1.38 mV, and with the found code the largest offset over temperature, supply and input is 0.077 mV, with every residual at 0.040 mV or less. Its record is Trim search on 200 mismatch samples at typ, in doc/, and the datasheet gives the step, range and drift at each corner and the kick of both buffers.

The model's crossing error grew from 2.6 to 4.1% before the pair was re-sized to 6.4 to 11.1% after it. With the first stage split as the circuit is and the fit driven at inn it is 0.31 to 0.72% at the five corners on the macro (CI run of 2026-12-26), against the transistors' loop read by the same series source.

A 300-sample mismatch run at typ (`make mismatch` of 2026-12-26, on the macro) gives an offset sigma of 0.433 mV. Its record is in Offset of 300 mismatch samples at typ, in doc/.

### Blocks and macros on their own

Each drawn leaf has its own configuration of kind analog with one row on that block alone in the project's own limits file, at typ, slow and fast: the block extracted and the others from their schematics. Each macro has one too, with the macro extracted flat, its LVS against pbuf_amp's schematic with every leaf's file, its LEF, its rows and its area against the design target. In the same CI run each ends in SIGNOFF PASS, with no DRC marker in the kit's deck, an LVS match, the LEF check passed where there is a LEF, the rows met, and its layout fault caught where it has one. The phase margins and crossings are read with a source in series between out and inn, which reads the margin several degrees high, because the pair's gate on inn loads out near the crossing.

| Configuration | Row | Limit | typ | slow | fast | Fault |
|---|---|---|---|---|---|---|
| signoff/pbuf_core.toml | core_sys_offset | at most 0.4 mV | 0.002 mV | 0.002 mV | 0.003 mV | core_miswire (lvs) |
| signoff/pbuf_fold.toml | fold_sys_offset | at most 0.4 mV | 0.002 mV | 0.002 mV | 0.003 mV | fold_miswire (lvs) |
| signoff/pbuf_stage2.toml | stage2_phase_margin | at least 60 deg | 79.4 deg | 85.7 deg | 74.7 deg | |
| signoff/pbuf_comp.toml | comp_ugf | at least 8 MHz | 11.04 MHz | 9.65 MHz | 13.12 MHz | comp_plates_swapped (lvs) |
| signoff/pbuf_ref.toml | ref_startup | at most 5 us | 0.015 us | 0.071 us | 0.000 us | startup_disabled (ref_startup) |
| signoff/pbuf_bias.toml | bias_sys_offset | at most 0.4 mV | 0.002 mV | 0.002 mV | 0.003 mV | |
| signoff/pbuf_ctl.toml | ctl_out_cap_off | at most 2 pF | 0.149 pF | 0.154 pF | 0.145 pF | |
| signoff/pbuf_trim.toml | trim_dac_step | 0.5 to 1.5 of the mean step | 1.0012 | | | dac_bit_swap (trim_dac_step) |
| signoff/pbuf_amp.toml | ugf | at least 8 MHz | 11.01 MHz | 9.62 MHz | 13.07 MHz | macro_miswire (lvs) |
| | phase_margin | at least 60 deg | 77.1 deg | 83.5 deg | 72.3 deg | |
| | sys_offset | at most 0.4 mV | 0.002 mV | 0.002 mV | 0.003 mV | |
| | area | at most 60,000 um2 | 58,964 um2 | | | |
| signoff/pbuf_amp_trimmed.toml | trim_step | 0.5 to 1.5 of the mean step | 1.0012 | | | |
| | area | at most 100,000 um2 | 88,644 um2 | | | |

The sys_offset rows take the follower's largest abs(out - in) over the input range, ref_startup the settling after the 10 us supply ramp, ctl_out_cap_off the capacitance at out with en low at 1 MHz, and the step rows every step over the 127 levels of pbuf_trimmed as a share of the mean step, at typ only. The leaf rows see no route between the blocks, which only the macros carry, so ctl_out_cap_off is lower than the buffer's out_cap_off.

The short benches also ran once at four crossings outside the locked corners (slow_hot, fast_cold, slow_high and typ_hot_low), and a headroom bench printed VDS - VDSAT of every signal-path device at all nine corners (`make crossings` of 2026-12-26 on the macro, the headroom bench on the schematic netlists). Every row held at every crossing, the noise at slow_hot is 19.1 nV/rtHz, and every device keeps 108 mV or more above VDSAT. Both tables are in Corners and crossings, which `make crossings` writes into doc/.

### Noise and offset

The pair, the folding sources and the mirror bottoms set both the input noise and the random offset. Against the first design, the pair grew to 2.56 times its gate area and the folding sources to three times, each at its W/L, and the mirror bottoms kept their gate area at half their W/L. The larger pair's gate on inn loads out, so Rz grew from 160 to 240 squares to keep the phase margin. The project's own targets for that re-size, each met, follow (design margins of the datasheet). The phase margin, before and now, is read with a source in series between out and inn, which reads the margin several degrees high, because the pair's gate on inn loads out near the crossing.

| Figure | Before | Target | Now | Run |
|---|---|---|---|---|
| noise at 10 kHz, five corners | 19.2 to 24.2 nV/rtHz | 20 or less | 14.1 to 17.9 nV/rtHz | make datasheet |
| noise at 10 kHz, slow_hot | 24.2 nV/rtHz | 20 or less | 19.1 nV/rtHz | make crossings |
| offset sigma, 40 samples at typ, slow and fast | 0.73 to 0.74 mV | 0.6 mV or less, goal 0.5 | 0.380 to 0.382 mV | make datasheet |
| offset sigma, 300 samples at typ | 0.657 mV | recorded | 0.433 mV | make mismatch |
| UGF at slow | 9.40 MHz | no lower | 9.62 MHz | make datasheet |
| phase margin at slow_lowrc | 66.6 deg | no lower | 72.8 deg | make datasheet |
| least VDS - VDSAT, signal path, nine corners | 119 mV | 100 mV or more | 108 mV | make crossings |
| supply power at typ | 1.68 mW | 2.0 mW or less | 1.71 mW | make datasheet |

The figures before the re-size are those of the previous design's sign-off, mismatch and crossing runs, with the core extracted. The runs named for the figures now are of 2026-12-26 on the macro pbuf_amp. The noise shares of each group at every corner, and how they were measured, are in the datasheet. Design failures records the three attempts that the noise at slow_hot took.

## Running

The project needs these tools, all of which are on the design machine:

- `signoff`, the sign-off command. It judges every row of the specification at its corners and runs the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Magic with the kit's magicrc, which draws the eight leaf blocks and the two macros and writes the macros' LEF, and Netgen and KLayout, which signoff uses for LVS and DRC.
- Icarus Verilog (`iverilog` and `vvp`), which runs the real-number model.
- tclsh with tcllib, GNU make and patch.
- For `make datasheet`, `make datasheet_trimmed` and `make datasheet_powerdown` only: gnuplot (Debian's gnuplot-nox), and `$PYTHON_EXE`, a Python with the klayout module, which renders the drawn blocks.

| Command | What it does |
|---|---|
| `make` | draws the blocks and the macros, then runs every bench of pbuf and pbuf_trimmed once at typ with nominal devices (`signoff sim`), the two buffers side by side on the cores, and prints their figures and the time they took |
| `make layout` | draws the eight leaf blocks with layout/NAME.tcl, then both macros with their LEF, into build/layout/ (neither GDS nor LEF is committed) |
| `make pins` | the pin table of both macros from their LEF, doc/pins.rst |
| `make pictures` | the pictures of both macros with their port names, doc/pbuf_amp.png and doc/pbuf_amp_trimmed.png |
| `make test` | the own tests (`tclsh tests/all.tcl`), then the layout, then `signoff run` on every configuration in signoff/, all side by side, each into build/signoff_logs/NAME.log, printed in order once all have ended |
| `make crossings` | the headroom bench at all nine corners and the short benches (noise among them) at the four crossings, outside CI, into doc/corners.rst |
| `make mismatch` | the offset bench with 300 mismatch samples at typ, outside CI, recorded in doc/mismatch.rst |
| `make datasheet` | every bench at the five corners, the sign-off's 40 samples and the noise shares, then the datasheet's tables (doc/characteristics.rst) and plots (doc/*.png), with doc/tables.tcl, doc/plots.tcl and doc/layout_png.py; it needs `make mismatch` and `make crossings` first |
| `make trim` | the trim search of pbuf_trimmed on 200 mismatch samples at typ, outside CI, recorded in doc/trim.rst with doc/trim.tcl |
| `make datasheet_trimmed` | the trimmed version's benches and the kick of both buffers at the five corners, then doc/trimmed.rst (doc/trimmed.tcl) and the plots doc/trim_histogram.png and doc/kick.png; it needs `make trim` first |
| `make model-speed` | the old and the new form of the model on the same Icarus bench, and the ratio of their CPU times |
| `make datasheet_powerdown` | the power-down benches at the five corners and the enable bench, then doc/powerdown.rst, the kick budget (doc/kick_budget.rst, from the model runs of `make datasheet` and the kick runs of `make datasheet_trimmed`) and doc/wake.png; it needs both first |
| `.ci/run` | installs what CI uses, runs `make test`, prints signoff/pending and ends with the totals |

To look at one bench at one corner while designing, run for example `signoff sim signoff/pbuf.toml loop --corner slow --samples 0`. Add `--schematic` to simulate the drawn blocks from their schematics, as the headroom and shares benches must, since the extraction renumbers the devices that they probe. `signoff extract signoff/pbuf_core.toml pbuf_core` (or any block's configuration and name) runs a block's LVS match in seconds while drawing. The run folder under build/signoff keeps the deck, the log and the tables that the deck wrote.

## Cells

| Cell | Contents | Ports | Drawn size |
|---|---|---|---|
| pbuf_core | M1, M2, MB1, MB2, MC1, MC2 and dummies | inp inn tail drain_p drain_n mirror_in out1 vbn_casc vss | 110.9 x 89.9 um |
| pbuf_fold | MF1, MF2, MP1, MP2 and dummies | vdd drain_p drain_n mirror_in out1 vbp vbp_casc vss | 74.2 x 54.9 um |
| pbuf_stage2 | M6, M7, out1's power-down pull-down | out1 out vbp_load vdd vss run_n | 55.4 x 38.9 um |
| pbuf_comp | the Miller switch with its gate bias (a replica of M6), Cc (cap_cmim, 10 pF), rsil (70 squares) | out1 out vdd vss vbp_load run_n | 106.4 x 89.2 um |
| pbuf_ref | beta multiplier (rppd), start-up, power-down switches | vdd vss vbp vbn run run_n | 38.1 x 135.3 um |
| pbuf_bias | tail sink, cascode bias stacks, M7's gate diode, power-down pulls | vdd vss vbp vbn tail vbp_casc vbn_casc vbp_load run run_n | 45.8 x 114.0 um |
| pbuf_ctl | the en buffer (a pbuf_pin), the inn switch and the park device that holds the pair's gate at vss while powered down | vdd vss en run run_n inn inn_gate | 47.5 x 38.1 um |
| pbuf_pin | Schmitt trigger and two inverters for a static control pin (en and the trim pins) | vdd vss pin on off | drawn inside pbuf_trim and pbuf_ctl |
| pbuf_amp | the seven blocks, as a drawn macro with its LEF | inp inn out vdd vss en | 317.3 x 185.8 um (58,964 um2) |
| pbuf | pbuf_amp with out tied to inn | in out vdd vss en | the chip's wiring |
| pbuf_trim | pin buffers (Schmitt trigger and two inverters each), the unit-current source (MV1 over RV with MQ from the reference), 63 unit sources in six binary groups with dummies, steering and sign switches | vdd vss vbp vbn drain_p drain_n trim0 ... trim6 | 131.8 x 161.4 um |
| pbuf_amp_trimmed | pbuf_amp's blocks and pbuf_trim, as a drawn macro with its LEF | inp inn out vdd vss en trim0 ... trim6 | 450.4 x 196.8 um (88,644 um2) |
| pbuf_trimmed | pbuf_amp_trimmed with out tied to inn | in out vdd vss en trim0 ... trim6 | the chip's wiring |

pbuf_fold's vss port only ties its substrate ring, since its devices all sit in one n-well at vdd. The operating point at typ with the input at 1.9 V is given below, from an ngspice op of the follower bench circuit on the schematic netlists.

| Branch | Current | Note |
|---|---|---|
| Reference | 9.4 uA a branch | R of 6.8 kohm on the NMOS side |
| Tail | 77.3 uA | gm1 of 0.78 mS (gm/Id near 20) |
| Folding sources | 100 uA each | 1.29 times the tail |
| Stage 2 | 260 uA | gm6 of 1.73 mS, out1 at 0.90 V |
| Bias stacks | 9.4 to 10.3 uA each, three of them | |
| Start-up pull-up | 1.2 uA | the injection device MS1 leaks 25 fA |
| Miller switch's gate bias | 10.4 uA | a 25th of M7, through a copy of M6 (ngspice op of the follower at typ, core and fold extracted, 2026-12-25) |
| Supply | 519 uA | 1.71 mW at 3.3 V (startup bench, make datasheet) |

The folded cascode with a cascode mirror load follows "FET Cascode Differential Amplifier with Cascode Current Mirror" in Lecture 17, Differential Amplifiers II: Current Mirror Load and Single-Ended Output, and the folded-cascode headroom follows "3. Cascode amplifiers" in Unit 4, Single-ended and differential amplifiers. The numbers here all come from simulation on the kit's models.

## Layout

Each leaf block is drawn by its own script, layout/NAME.tcl. layout/pbuf_core.tcl draws the core with Magic's generator for the kit's sg13_hv_nmos, and layout/pbuf_fold.tcl draws the fold with the one for sg13_hv_pmos. Each places and wires every unit from three tables at its top: the sizes, each unit's drain, gate and source, and the rows. The procedures that both use (the row plan, the unit placement with its straps and gate tracks, the tap rings, the spines and the pins) are in layout/common.tcl. The core has five rows from the bottom up.

| Row | Units, left to right | Dummies |
|---|---|---|
| pair, lower | M1a M2a M2b M1b | 32u/2.4u ng=2 at each end |
| pair, upper | M2c M1c M1d M2d | 32u/2.4u ng=2 at each end |
| mirror bottoms, lower | MB1a MB2a MB2b MB1b | 12u/4.65u at each end |
| mirror bottoms, upper | MB2c MB1c MB1d MB2d | 12u/4.65u at each end |
| cascodes | MC1a MC2a MC2b MC1b | 40u/1u ng=4 at each end |

The fold has three.

| Row | Units, left to right | Dummies |
|---|---|---|
| cascodes | MP1a MP2a MP2b MP1b | 30u/1u ng=4 at each end |
| folding sources, lower | MF1a MF2a MF2b MF1b | 28u/4.4u ng=2 at each end |
| folding sources, upper | MF2c MF1c MF1d MF2d | 28u/4.4u ng=2 at each end |

The pair, the mirror bottoms and the folding sources are thus each a common centroid (ABBA over BAAB), the cascodes are symmetric about the centre line, and every unit has the same orientation. Metal2 straps run along each row, one for each drain and source net, and Metal3 spines join the rows. The drain_p and drain_n spines of each block run the same length, so the two folding nodes see the same wiring. In the core the tail is one strap on each pair row, joined by the spine at the centre, a substrate ring surrounds the block, and a tie row runs between every two device rows, so every N+ area lies well within 20 um of a tie. In the fold every device sits in one n-well with an n+ ring and tie rows at vdd, and the substrate ring lies outside the well. The folding sources carry the whole stage-1 current from vdd, so their vdd straps are 4.15 um wide, reach the well ring at both ends, and run the same length either side of a 3 um vdd spine on the centre line. Pins are on Metal3 at the block edges and vss on each substrate ring. The units are drawn as subcells and then flattened, so that the thick-oxide marker merges into one shape.

The dummies are shorted to vss in the core and to vdd in the fold, and LVS drops them. The schematics list the same dummies.

The other five blocks mix both device types, so each puts its NMOS on the substrate and its PMOS in an n-well with its own n+ ring, all inside one substrate ring. Devices with fingers too short for the row straps (switches, start-up devices, pin buffers) sit in loose rows, with each stripe dropped in Metal1 to a track band below and each gate raised to a band above. pbuf_ref, pbuf_bias and the device column of pbuf_comp are stacks of such sections built by the shared procedures in layout/common.tcl (plan_section, draw_section, stack_sections, loose_mos, loose_res). pbuf_trim and pbuf_ctl share a second set there, the row placer (place_row, place_spines, pack_band, connect_drops, draw_routes and draw_rows) with the pin buffer's devices (pin_devices, pin_group), and pbuf_trim adds its rppd as a row item of its own. The row placer places the Metal3 spines by band before any band has a height, then stretches each Metal2 track out to its spine and lets tracks that keep 0.5 um apart share a level, so the pin buffers side by side in a row need hardly more band height than one. pbuf_stage2 places its M6 and M7 rows with the matched-row procedures of the core and the fold, and its out1 switch by hand on the run_n spine. The block sizes below are over the outer ring, as `make layout` prints them.

| Block | Size | Drawing |
|---|---|---|
| pbuf_core | 110.9 x 89.9 um | as above |
| pbuf_fold | 74.2 x 54.9 um | as above |
| pbuf_stage2 | 55.4 x 38.9 um | M6 as three 20u/1u ng=2 units with dummies, each source finger dropped straight into the substrate ring and a wide source strap into it at both ends; M7 as five 50u/1u ng=5 units with dummies in an n-well of their own; out on a 4 um Metal3 spine |
| pbuf_comp | 106.4 x 89.2 um | Cc as two MIMs of 81.6 x 40.8 um in parallel, since one MIM may not exceed 5625 um2, with the Metal5 bottom plates on comp_mid and the TopMetal1 top plates on cc_top; Rz as one straight rsil of 0.5 x 35 um; the Miller switch with out1 on its middle finger, so out1 sees one drain junction, in one NMOS section with the replica bias's NMOS, and XMG_src in an n-well section above it |
| pbuf_ref | 38.1 x 135.3 um | the K = 4 pair as four rows of five 10u/2u units, one MN1 unit among four of MN2 in each row, placed so that both devices share the array's centre, with dummies; the rppd above it between two dummy bodies, with its EXTBlock marker; the start-up devices in a section of their own; MR1 and MR2 side by side between dummies in the n-well, with the pull-up chain |
| pbuf_bias | 45.8 x 114.0 um | the tail sink as four rows of eight 10u/2u units with dummies; the stacks' NMOS in one row and every PMOS in one n-well above, in the same stack order |
| pbuf_ctl | 47.5 x 38.1 um | the en buffer's NMOS with MD_inn_n and MD_park in one substrate row, its PMOS with MD_inn_p in the n-well row above, tap columns between the groups; en, run, run_n and vss on the bottom edge, vdd, inn and inn_gate on the top |
| pbuf_trim | 131.8 x 161.4 um | the 63 unit sources in an array of 8 columns of 0.5u/10u units, each binary group point-symmetric about the array's centre except the single unit of trim0 beside it, with the unit-gate diode as one row above and one below, dummy rows and row-end dummies, and n-well tie columns between every two columns; the seven pin buffers' NMOS in the three substrate rows along the bottom edge where the trim pins enter and their PMOS in the two well rows below the array, each bit's two steering switches beside its pin buffer; the unit-current source's NMOS and RV (ten 20 um rppd segments in series) beside the last pin buffer, MV1, MV2, CL and MQ in the second well row |

Each drawn block keeps its own short script. Magic writes rppd without its EXTBlock marker, so mark_resistors sets it (and the resistor's pSD) on the flat cell and writes the GDS again. No schematic carries wire loads, since the macros' extraction carries every route.

### The macros

layout/pbuf_amp.tcl reads the leaves' GDS from build/layout, places them as subcells and joins them with straight routes from short tables: the blocks of the lower and upper rows, the channels with their Metal4 tracks, the folding nodes, the straps and the ports. Every coordinate comes from the placed blocks' pins, so a leaf that is redrawn needs no edit here. layout/pbuf_amp_trimmed.tcl runs the same script with pbuf_trim placed at the left. Magic writes each macro's GDS and its LEF (`lef write -hide`: the size, each pin on its own metal with its direction and use, every other piece of metal as one obstruction a layer), and `make layout` builds both with the leaves.

| Part | Drawing |
|---|---|
| lower row | pbuf_ref, pbuf_bias with pbuf_ctl under it (flipped, so inn and inn_gate face the core's channel), pbuf_core, and pbuf_comp turned 180 deg so that out1 and out face the middle channel; pbuf_trim flipped at the left in pbuf_amp_trimmed |
| upper row | pbuf_fold centred over the core, pbuf_stage2 with its out pin straight over pbuf_comp's |
| middle channel | Metal4 tracks from the bottom up: vss, out (4 um) and the folding nodes' turns, out1, mirror_in, vss, then run, run_n and the bias lines (vbn, vbn_casc, vbp, vbp_casc, vbp_load), so the signals run between two vss tracks and apart from the bias lines |
| folding nodes | drain_p and drain_n each rise in Metal5 from a core pin straight over the core, with vss lines 3 um to each side, turn on a track of their own and drop in Metal3 to the fold's pin, so both are of one length and see the same metal |
| out | 4 um, since the kick's peak of about 4 mA needs 2 um at the kit's 2 mA/um on Metal3 to Metal5 |
| supplies | a 2 um vss ring outside a 2 um vdd ring in Metal4 and Metal5, with every block's substrate ring strapped to the vss ring or the middle vss track, and vdd straight from its port onto pbuf_stage2's own 3 um strap |
| ports | every port on Metal3 at the macro's edge, labelled: inp, inn and vss at the bottom, out at the right, en at the left, vdd and trim0 to trim6 at the top |

The pin table of both macros, with each pin's edge, metal and position, is in the datasheet (doc/pins.rst, written from the LEF by doc/pins.tcl). Both macros are within their area targets: pbuf_amp 58,964 um2 against 60,000, and pbuf_amp_trimmed 88,644 um2 against 100,000 (pbuf_trim redrawn from 37,990 to 21,431 um2 for it). Pictures of both are doc/pbuf_amp.png and doc/pbuf_amp_trimmed.png (`make pictures`).

## Model

model/pbuf.sv is a real-number SystemVerilog model for chip simulation, with pbuf (in, en, vdd, vss, out, idd), pbuf_trimmed (the same and trim0 to trim6) and pbuf_amp, the open-loop amplifier. Its nine states follow the circuit: the pair's gate behind the inn switch, the tail with the pair's gate-source charge, the half of the signal that reaches out1 through MP1, the half that goes through MP2 and the mirror (a pole and a zero, so a doublet), out1, Cc with Rz, M7's gate-line branch and out with the load. Large signals are 32 linear modes (the pair linear, bending or steering all of ITAIL; M6 linear, fading or off; out and out1 held at their limits). In every mode the model advances by the exact discrete-time update of its equations at 1 ns, with the follower discretised as one system, and builds each mode's matrices from the parameters and CLOAD. With en low it holds out and gives IDD_OFF; when en rises, out returns T_WAKE later. The datasheet gives the equations, the parameters at each corner and the accuracy checks.

The model bench is one command, `tclsh model/fit.tcl`, which signoff runs at each corner with every leaf and the macro. It simulates blocks through signoff's header and netlist: stage 2 alone (model/stage2.sp) for GM6, R2, the gate-line branch, M7's current from stage 2's own supply source, the headroom (from a sweep of out, where the output conductance reaches ten times its value at 1.9 V) and the out1 level that holds out at 1.9 V; stage 1 driven at inn through the inn switch (model/stage1.sp, out1 and mirror_in split by sense sources) for GM1, GMS, the charges, the poles and the zero by least-squares fits over 1 to 25 MHz, R1, C1, CIN, RSW, the tail current, the supply current and the systematic offset; pbuf_comp alone (model/comp.sp) for Cc and Rz; and the wake bench for T_WAKE. Each parameter's equation stands beside it. It never reads the loop's crossing. model/loop.tcl runs pbuf_amp with those parameters in Icarus (model/loop_tb.sv, the same series injection as the loop bench, ten tones from 4 to 32 MHz, at a 20 ps step) and finds the crossing. The fit then runs benches/loop.sp itself at the same corner, at 1.9 V only, and prints ugf_error_pct and pm_error_deg with both crossings and every parameter. The block runs place each leaf from its own extraction and the loop bench runs on the macro. In make datasheet of 2026-12-26 the model crosses within 0.31 to 0.72% of the transistors (row model_ugf, 15%) with its phase margin within 1.34 deg, against 5.5 to 6.3% with the earlier lumped first stage. It exits non-zero when any simulation fails or prints no result.

`make model-speed` runs a 10 kHz sine for 200 us through the old forward-Euler form at 10 ps, kept as a reference in tests/model_reference, and through the new one, and prints the ratio of their CPU times: 119.7 on 2026-12-25 (81.4 s against 0.68 s; timings vary by about 20% between runs).

tests/model.test checks the crossing measurement on an integrator of known crossing, at twice the gain, with the sign swapped, and on missing, garbled and unfinished logs; runs the model in Icarus tuned as an integrator (10.00 MHz) and with its pair's sign swapped, which must give no crossing; moves the typ model from 5 to 20 pF, which must lose 20 to 26 deg and 10 to 20% of its crossing as the transistors' load bench does (23.1 deg and 15%); checks en off, wake and a mid-level and an unknown en; compares a 1 MHz sine's amplitude with the old form within 1%; and latches the follower with its pair swapped. One case fails today and stays in as a listed miss: the integrator set at 5 and 20 pF against its two-pole equation, where the model keeps about 70 deg of margin at 20 pF against the equation's 85.9 deg. tests/misses lists it with its reason, and tests/all.tcl prints it, does not count it as a failure, and fails once it passes, so that it leaves the list. signoff/pending carries it too.

pbuf_trimmed in the same file adds the seven trim pins, each read by a trigger at the pin buffer's own thresholds (2.03 V rising, 1.17 V falling at 3.3 V) that warns while a pin sits between them. The code moves the offset by its level times TRIM_STEP and adds IDD_TRIM to the supply current. With the trimmed netlist the fit also runs pbuf_trim alone (model/trim.sp) for the unit current, prints the step as that current over GM1, compares it with the mean step of benches/trim_range.sp, whose end codes it runs without the temperature sweeps (row model_trim_step, 5% or less) and takes the transistors' loop from the code-zero deck. model/trim_tb.sv is a self-checking testbench that sets nine codes and checks each shift of out - in against the level times the step, and tests/model.test runs it as it stands and with a step 5% too large or of the wrong sign, which must fail.

## Verification

Every bench is a plain ngspice deck in benches/. The input comes through 1 kohm with 2 pF at the pin and 20 ns edges, out drives 5 pF, and the supply is `{vdd}`. A deck only simulates and writes its tables with `wrdata`. benches/post.tcl reads them and prints the figures, using the procedures in benches/measure.tcl, which tests/measure.test checks against signals with known answers, worst-case picks in both orders, and missing or garbled tables. A follower bench prints no figure when abs(out - in) reaches 10 mV where it measures.

| Bench | Figures | What is measured |
|---|---|---|
| loop | gain_db, ugf_mhz, pm_deg (also ugf_high_mhz, gain_margin_db) | loop gain of the follower by a voltage source in series between out and inn, at 1 mHz for the gain, the lowest of inputs at 1.4, 1.9 and 2.4 V |
| cmrr | cmrr_db | differential over common-mode gain at 1 mHz, with out held at 1.9 V by an integrating servo in the testbench, the lowest of the three inputs |
| offset | vos_mv, vos_max_mv | out - in of the follower at 1.9 V, and the largest abs(out - in) at the three inputs, from one DC sweep of the input |
| noise | en_nv | input-referred noise at 10 kHz from .noise at 1.9 V, with the source resistor made noiseless |
| startup | settle_us, power_mw (also settled_from_ramp_us) | max(0, t - 10 us), t being the last time that the supply current was outside 1% of its final value or abs(out - in) was 10 mV or more, after a 10 us ramp of vdd; power from the mean current over the run's last 5 us |
| follow | settle_us (also settle_rise_us, settle_fall_us, slew and overshoot) | settling of out to 1 mV of its own final value after 1.4 to 2.4 V and 2.4 to 1.4 V steps, the slower edge |
| model | ugf_error_pct (also both crossings and phase margins, and every model parameter) | abs(model crossing / transistor crossing - 1) of the loop gain at 1.9 V, as described under Model |

The offset deck includes every leaf cell from its schematic file, as do the loop, startup, trim_steps and off_out decks. signoff drops the includes of the cells that a configuration supplies: signoff/pbuf.toml supplies the macro pbuf_amp, extracted flat, and each leaf from its own extraction for the model's block runs, while signoff/pbuf_core.toml and signoff/pbuf_fold.toml each supply only their block from its layout, so the same deck gives sys_offset, core_sys_offset and fold_sys_offset. A deck that includes cells/pbuf.spice gets the extracted pbuf_amp, since signoff drops that file's own include of the schematic one.

The datasheet adds benches in doc/datasheet.toml that no row judges.

| Bench | What is measured |
|---|---|
| psrr | out over vdd at 1 mHz, 10 kHz, 100 kHz and 1 MHz |
| range | a DC sweep of the input from 0 V to vdd, for the inputs at which abs(out - in) stays within 1 mV |
| cin | the input admittance at 100 kHz and 1 MHz |
| levels | the loop gain at every 100 mV of input from 0.1 V to vdd - 0.1 V, for the unbroken run of levels about 1.9 V that meets dc_gain, ugf and phase_margin (the limits are read from the locked limits file) |
| load | the loop gain at loads of 1 to 50 pF by the same series source as loop, the lowest of the three inputs, and the largest load that keeps 60 deg by that reading |
| shares | the drain-current noise of one unit of the pair, the folding sources and the mirror bottoms, each copied at its twin's operating point, referred to the input at 10 kHz against the .noise total (run with `--schematic`) |
| startup_device | MS1's residual current at the running follower's operating point, in nA (run with `--schematic`, since it probes a device of pbuf_ref) |
| kick | an empty 2 pF capacitor switched onto out by a kit transmission gate with 3 ns edges, at inputs of 1.4, 1.9 and 2.4 V: out's dip, the time until out - in stays within 1 mV and within 0.1 mV of its value before the connect, and the three phases of that recovery (slew until out - in is back within 0.1 V, linear to 1 mV, tail to 0.1 mV); doc/datasheet_trimmed.toml runs the same bench on pbuf_trimmed at code zero |
| enable | the supply ramped with en low and en raised once it has settled, then en toggled three times while the input ramps from 1.4 to 2.4 V, with each wake time |

signoff/pbuf_trimmed.toml judges the trimmed version on the macro pbuf_amp_trimmed and its own limits file, which copies the five corners.

| Bench | Figures | What is measured |
|---|---|---|
| search | untrimmed_mv, residual_mv, trimmed_mv (also level and code) | trim/search.tcl, one command on each mismatch sample: at 27 C, 3.3 V and 1.9 V a successive approximation over the magnitude bits on the sign of out - in at code zero, then the level above the found one, keeping the smaller abs(out - in); then the code held at -40, 27 and 85 C, 3.0, 3.3 and 3.6 V and inputs of 1.4, 1.9 and 2.4 V in one ngspice run; trim/trim.tcl replays the search from the log and fails where the run tried another code |
| trim_range | range_mv (also each side, the mean step and the step at -40, 27 and 85 C with its drift) | out - in at the end codes against code zero, and a temperature sweep at codes 0, 63 and 127 |
| trim_steps | step_worst (also the lowest and highest step and the split of the two zero codes) | a DC sweep of the follower through all 128 codes, each step as a share of the mean step over the 127 levels |
| loop, offset, noise | as for pbuf | the same decks on pbuf_trimmed with every trim pin at vss |
| model | trim_step_error_pct (also pbuf's model figures and the DAC's unit current) | model/fit.tcl with pbuf_trim's own block run (model/trim.sp), against trim_range's mean step |

The trimmed loop and trim_range decks solve with KLU. With the default solver 5 operating points of the loop deck and 7 of trim_range's, all at slow and slow_lowrc, failed gmin and source stepping on the trim pins' buffers and came only from ngspice's transient fallback, which signoff notes. At slow_lowrc that left in 63 nV short of 1.9 V and the range 0.7 uV off. With KLU the loop deck needs the fallback nowhere and trim_range 3 times (twice at slow and once at fast_highrc), both take half the time, and every other figure stays within its printed digits. The noise deck keeps the default solver and its fallback at slow and slow_lowrc, since KLU stops .noise.

The search starts from two operating points of its own, at code zero and with every pin high, each found from zero. A node that moves by more than 0.5 V between them is switched, and it belongs to one pin buffer: it lies inside the buffer's instance, is one of the buffer's nets, or sits on a device that only that buffer's outputs gate (each unit source behind its switch). The names come from pbuf_trim's schematic and match both the hierarchical names of a schematic run (xtrim.xpin3.p_mid) and the flattened names of an extraction (xtrim_xpin3_p_mid). Every trial code then gets node sets that follow its bits, each switched node at its value for code zero plus its bit times its change, and the search reloads the circuit with alterparam and reset for each code, which keeps the sample's mismatch because the seed stays. Without them a trial code started from the node sets of code zero, and at slow and fast every code whose pin buffers flipped needed gmin stepping. A switched node of no buffer stops the search, since both of the other choices (its value at code zero, or no node set) sent trial codes back into gmin stepping. The hold must come back to the search's own point with the out - in that the search saw there at the same code, to within 1 uV at its nearest visit, or the run fails, which catches a reload that drew a new sample (tests/trim.test runs the search on a stand-in whose offset is drawn from the seed, and the check fails on a log changed by 20 uV). The first visit of each hold agreed within 0.05 nV in all 120 runs of `signoff run -j 3 signoff/pbuf_trimmed.toml`, while the pass through the middle of the grid comes back up to 1 uV off and counts in the residual as before. The search includes pbuf_trimmed and pbuf_amp_trimmed from cells/ only where signoff's netlist does not define them already.

signoff/pbuf_powerdown.toml judges the power-down mode with the same cells and its own limits file, which copies the five corners.

| Bench | Figures | What is measured |
|---|---|---|
| off | idd_off_ua | the mean supply current over the last 10 us of a 40 us run after en falls, the largest of the inputs at 1.4, 1.9 and 2.4 V |
| off_out | out_leak_na, out_cap_off_pf | with en low and out held at 1.4 and 2.4 V by a source: the current into out (op) and the capacitance at out (AC at 1 MHz), the larger of the two levels |
| wake | wake_us | en rises with a 20 ns edge after a powered-down start with out at 0 V: the time until out stays within 1 mV of in, the slower of the inputs at 1.4 and 2.4 V |

One more bench, headroom, prints VDS - VDSAT of one unit of each signal-path device at inputs of 1.4 and 2.4 V, and `make crossings` runs it with `--schematic` at all nine corners. tests/measure.test and tests/shares.test check the procedures of every bench, each on made-up tables with a known answer.

Ten faults are planted by patches in tests/faults, and signoff runs each in a copy of the project. Each is a slip that a designer could make. A fault in a drawn block is a patch to its layout script, since a schematic edit no longer reaches the simulation, and its build draws the block again and then the macro, so the fault reaches the buffer's rows too. The figures are those of the CI run of 2026-12-26.

| Fault | Slip | Caught by |
|---|---|---|
| fold_mismatch | MF1's units drawn 2% wider than MF2's in the fold's layout script | sys_offset, 2.17 to 3.13 mV at the five corners |
| feedback_to_inp | pbuf feeds out back to inp instead of inn | follow_typ, where the latched follower prints no figure |
| startup_disabled | MS1's gate strapped to vss in pbuf_ref's layout script | startup of signoff/pbuf.toml and ref_startup of signoff/pbuf_ref.toml, no figure at any corner (the reference stays dead) |
| core_miswire | one unit of MB2 gated from its own drain in the core's layout script | lvs of signoff/pbuf_core.toml |
| fold_miswire | one unit of MF1 strapped to drain_n in the fold's layout script | lvs of signoff/pbuf_fold.toml |
| miller_to_ground | the macro's route table puts pbuf_comp's out pin on vss, so the Miller branch returns to vss instead of out | model_ugf, 57.1 to 64.1% at the five corners |
| dac_bit_swap | pbuf_trim's two largest groups wired to each other's switch in its layout script, so trim4 steers 32 units and trim5 16 | trim_step of signoff/pbuf_trimmed.toml and trim_dac_step of signoff/pbuf_trim.toml, -31.0 of the mean step at typ |
| enable_stuck | the switch at the vdd end of the start-up chain drawn with its gate on run instead of run_n in pbuf_ref's layout script, so the chain conducts into the held start-up node while powered down | idd_off, 0.87 to 1.29 uA at the five corners |
| comp_plates_swapped | Cc drawn with its plates exchanged in pbuf_comp's layout script, the Metal5 bottom plate on cc_top and the top plate on comp_mid | lvs of signoff/pbuf_comp.toml |
| macro_miswire | drain_p and drain_n exchanged at the fold's pins by the macro's route table, so each folding node reaches the other's cascode | lvs of signoff/pbuf_amp.toml |

Measured times on the design machine (8 cores) follow. A bench at one corner is the `make` run of 2026-12-25 with the core and the fold extracted, which includes signoff's own start-up and the blocks' extraction.

| Run | Wall | CPU |
|---|---|---|
| layout (Magic draws both blocks) | 0.9 s | 0.8 s |
| loop, typ | 6.5 s | 7.1 s |
| cmrr, typ | 6.6 s | 7.3 s |
| offset, typ, nominal | 4.2 s | 5.0 s |
| noise, typ | 5.2 s | 5.9 s |
| startup, typ | 8.1 s | 8.8 s |
| follow, typ | 7.8 s | 8.5 s |
| model, typ (three block runs, Icarus and the loop bench) | 19.9 s | 20.6 s |
| `make crossings`, 2026-12-25 | 2 min 32 s | 2 min 41 s |
| `make mismatch JOBS=4`, 2026-12-25 | 3 min 49 s | 14 min 57 s |
| `make datasheet JOBS=6`, 2026-12-25 | 2 min 40 s | 14 min 10 s |
| CI (.ci/run on a clean clone with an empty HOME, the own tests, then `signoff run -j 2` on the three configurations with the layout, DRC, LVS, the model bench and the six faults), first run of 2026-12-25 (80 own tests) | 423 s (make test), 7 min 4 s in all | 12 min 11 s |
| the same, last run of 2026-12-25 (81 own tests), timed by CI's own line only | 393 s (make test) | not measured |
| `make trim JOBS=4`, 2026-12-25 (200 samples at typ) | 14 min 16 s | 55 min 44 s |
| `make mismatch JOBS=5` then `make crossings`, with power-down, 2026-12-25 | 5 min 40 s | not measured |
| `make datasheet JOBS=7`, with power-down, 2026-12-25 | 2 min 46 s | 16 min 7 s |
| `make trim JOBS=7`, with power-down, 2026-12-25 | 9 min 24 s | 63 min 57 s |
| `make datasheet_trimmed JOBS=7`, 2026-12-25 | 5 min 49 s | 29 min 33 s |
| `make datasheet_powerdown JOBS=7`, 2026-12-25 | 53 s | 3 min 54 s |
| the signoff sim runs of `make datasheet_trimmed JOBS=4`, 2026-12-25 | 7 min 29 s | 25 min 51 s |
| CI with the trimmed version (the four configurations and seven faults), 2026-12-25 (108 own tests and configurations passed) | 484 s (make test), 8 min 4 s in all | 49 min 39 s |
| CI with power-down (the five configurations and eight faults), 2026-12-25 (150 own tests and configurations passed), timed by CI's own line only | 612 s (make test) | not measured |
| CI with the rewritten model, 2026-12-25 (154 own tests and configurations passed) | 707 s (make test and all) | 62 min 34 s user, 42 s system |
| CI with the listed miss, last run of 2026-12-25 (154 passed, one listed miss) | 605 s (make test and all) | 52 min 27 s user, 35 s system |
| CI with every leaf block drawn, 2026-12-25 (163 passed: 153 own tests and ten configurations side by side, one listed miss) | 1144 s (make test), 19 min 4 s in all | 133 min 31 s user, 70 s system |
| the same, last run of 2026-12-25 (163 passed, one listed miss) | 1192 s (make test), 19 min 52 s in all | 140 min 4 s user, 71 s system |
| `signoff run -j 3 signoff/pbuf.toml` before the changes below, 2026-12-26 | 497 s | 17 min 47 s user, 17 s system |
| `signoff sim -j 3 signoff/pbuf_trimmed.toml trim_range trim_steps loop offset noise model` (every bench but the search, their own corners), before the changes below, 2026-12-26 | 370 s | 18 min user, 7 s system |
| the search on 6 mismatch samples at typ, slow and fast (`signoff sim -j 3 ... search --corner C --samples 6`), node sets from code zero only, 2026-12-26 | 62, 157 and 124 s | 155, 356 and 331 s |
| the same with node sets that follow each trial code, 2026-12-26 | 46, 45 and 42 s | 123, 119 and 112 s |
| `signoff run -j 3 signoff/pbuf_trimmed.toml` with node sets that follow each trial code, the offset sweep and the shorter model fit, 2026-12-26 | 1069 s | 51 min 33 s user, 26 s system |
| the same with KLU in the trimmed loop and trim_range decks, 2026-12-26 (search 38 min, model 3.7 min, trim_range 1.9 min, loop 1.4 min, noise 1.1 min, trim_steps and offset 0.7 min, the fault 0.5 min) | 978 s | 47 min user, 26 s system |
| `signoff run -j 3 signoff/pbuf.toml` with the offset sweep and the shorter model fit, 2026-12-26 | 394 s | 13 min 31 s user, 17 s system |
| `make` on a clean clone (the layout, then the benches of pbuf and pbuf_trimmed at typ side by side), 2026-12-26 | 68 s (58 s the benches) | 4 min 6 s |
| `make mismatch JOBS=4`, on the macro, 2026-12-26 | 4 min 13 s | 16 min 26 s |
| `make crossings`, on the macro, 2026-12-26 | 3 min 8 s | 3 min 25 s |
| `make datasheet JOBS=4`, on the macro, 2026-12-26 | 4 min 54 s | 18 min 17 s |
| `make trim JOBS=5`, on the macro, 2026-12-26 (200 samples at typ) | 13 min 2 s | 63 min 40 s |
| CI with both macros, every row on their extraction and the cheaper search, 2026-12-26 on 4b10ba3 (190 passed: 177 own tests and thirteen configurations side by side, one listed miss) | 675 s (make test), 11 min 15 s in all | 75 min 2 s user, 74 s system |
| the same, last run of 2026-12-26 on 6ab8f5d (190 passed, one listed miss, every figure as in the run before) | 666 s (make test), 11 min 7 s in all | 72 min 52 s user, 69 s system |
| the same, run of 2026-12-26 on 9f59871, a change of words and comments only (190 passed, one listed miss) | 752 s (make test), 12 min 33 s in all | 84 min 23 s user, 84 s system |
| the same, last run of 2026-12-26 on 89cd35a, the datasheet generators' sentence in one place (190 passed, one listed miss) | 709 s (make test), 11 min 50 s in all | 78 min 48 s user, 70 s system |

CI ran past its 15-minute target with every block drawn. The extraction keeps every finger and dummy as a device of its own (531 transistors in the leaf cells of pbuf_trimmed against 194 in their schematics), and the trim search of pbuf_trimmed (120 runs) took most of CI's CPU time. Node sets from code zero alone let each trial code flip the pin buffers' Schmitt triggers away from them, so at ss and ff every such code needed gmin stepping, some 1,700 Newton iterations, and a run took 34 to 95 s there against 18 to 36 s at typ (6 samples a corner, three at a time). With node sets that follow each code (see Verification) no analysis of the search needs gmin stepping, a trial code converges in 13 to 19 iterations, and a run takes 17 to 21 s at every corner, with the same codes and figures within 0.05 uV on 6 samples at each of typ, slow and fast, on the extraction and with `--schematic`. The reload for each code costs about 1 s, so the search at typ gained little. In the same step the offset benches sweep their three inputs in one DC sweep (half the CPU time of an offset run) and the model fit runs only the parts of the loop and range benches that it reads (pbuf_trimmed's model bench from 535 to 288 s of CPU over the five corners, with the same figures). With KLU in the trimmed loop and trim_range decks as well (see Verification), `signoff run -j 3 signoff/pbuf_trimmed.toml` now takes 47 min of CPU, of which the search is 38 min, and `signoff run -j 3 signoff/pbuf.toml` 14 min against 18 min before. With both macros added and every row of the buffer on their extraction, CI on 4b10ba3 took 11 min 15 s on the eight cores and 76 min of CPU (75 min user, 1.2 min system), a run on 6ab8f5d 11 min 7 s and 74 min, one on 9f59871 12 min 33 s and 86 min (pbuf_trimmed's spec 653 s), and the last, on 89cd35a, 11 min 50 s and 80 min, within the step's targets of 15 min and 100 min, so by its CPU time alone a two-core machine would need about 38 to 43 min (not run on one). pbuf_trimmed is again the longest configuration (its spec 581 s, its fault 33 s), and the two macros' flat DRC, LVS and extraction take 54 and 65 s, 22 and 37 s, and 21 and 35 s.

## Documents

The documents are in doc/. The [datasheet](doc/datasheet.rst) is written for the engineer who puts pbuf on a chip, with its generated tables and plots and the pin table of both macros from their LEF. Offset of 300 mismatch samples at typ is the record of `make mismatch`. Design review keeps the findings of the plan's review, of the first cut's review, of the extended plan's review, of the later steps' review and of the review of the macro and calibration plan, with the runs that now cover them (or, for steps not built yet, the rows planned for them). Design failures keeps the design and layout failures met so far, with their causes and fixes. Corners and crossings holds the headroom table at all nine corners and the crossing runs.
