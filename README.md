# pbuf

pbuf is a precision unity-gain buffer for the analog input of an IHP SG13G2 data-converter chip. It uses only the 3.3 V devices (sg13_hv_nmos and sg13_hv_pmos), runs from 3.0 to 3.6 V and from -40 to 85 C, follows inputs from 1.4 to 2.4 V and drives 5 pF. Its headline figure is the untrimmed random input offset.

The first stage is a folded cascode. An NMOS input pair feeds PMOS folding sources, whose cascodes fold the two branch currents down into a low-voltage NMOS cascode mirror, so out1 carries the full differential gain at a single-ended node. The second stage is an NMOS common-source device with a PMOS current-source load, compensated by a cap_cmim capacitor and an rsil nulling resistor from out1 to out. A beta-multiplier reference with an rppd resistor and a start-up device sets every current, and plain diode stacks give the cascode and load gate lines. The buffer is non-inverting from inp, and pbuf ties out to inn.

```
 in ──▶ inp ┌────────────┐ drain_p, drain_n   ┌────────────┐
            │ pbuf_core  │◀──────────────────▶│ pbuf_fold  │
 ┌──▶ inn   │ pair M1 M2 │ out1, mirror_in    │ MF1 MF2    │
 │          │ mirror MB  │◀──────────────────▶│ MP1 MP2    │
 │          │ and MC     │                    └────────────┘
 │          └──┬──────┬──┘
 │        tail │      │ out1   ┌─────────────┐
 │             │      ├───────▶│ pbuf_stage2 ├────────┬──▶ out (5 pF)
 │             │      │        │ M6, M7      │        │
 │             │      │        └─────────────┘        │
 │             │      └──── pbuf_comp (Rz, Cc) ───────┤
 └──────────── │ ─────────────────────────────────────┘
               │
 pbuf_ref ── vbp, vbn ──▶ pbuf_bias ── tail, vbp_casc, vbn_casc, vbp_load
```

## Results

The table is the specification table of the sign-off run that .ci/run made on 2026-12-25 (`signoff run -j 2 signoff/pbuf.toml`, signoff 1.6c). Every figure comes from ngspice on the schematic netlists of the six cells in cells/, with the kit's junction areas and estimated wire loads. No layout is drawn yet, so nothing here is extracted. The corners are typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs passives), fast (ff, 3.6 V, 85 C, bcs passives), slow_lowrc (ss, 3.0 V, -40 C, bcs passives) and fast_highrc (ff, 3.0 V, 85 C, wcs passives).

| Row | Limit | Typical | Worst | Worst at | Netlist |
|---|---|---|---|---|---|
| dc_gain | at least 80 dB | 124.8 dB | 116.7 dB | fast | schematic |
| ugf | at least 8 MHz | 11.46 MHz | 9.35 MHz | slow | schematic |
| phase_margin | at least 60 deg | 79.8 deg | 65.4 deg | slow_lowrc | schematic |
| cmrr | at least 80 dB | 119.3 dB | 113.7 dB | fast | schematic |
| offset_sigma | at most 1.5 mV | 0.616 mV | 0.624 mV | slow, 40 samples | schematic |
| offset_sigma_goal (stretch) | at most 1.0 mV | 0.616 mV | 0.624 mV | slow, 40 samples | schematic |
| sys_offset | at most 0.4 mV | 0.006 mV | 0.012 mV | fast | schematic |
| noise (stretch) | at most 20 nV/rtHz | 20.5 nV/rtHz | 22.6 nV/rtHz | fast_highrc, missed | schematic |
| power | at most 2.2 mW | 1.68 mW | | typ only | schematic |
| startup | at most 5 us | 0.001 us | 0.029 us | slow | schematic |
| follow_typ | at most 0.5 us | 0.200 us | | typ only | schematic |
| follow | at most 1 us | 0.200 us | 0.258 us | slow | schematic |
| model_ugf | at most 15% | | | not measured | no model yet |

The run's verdict is SIGNOFF OPEN. Every binding row that has a bench is met at every corner on the schematic, and both planted faults are caught. The row model_ugf, the drawn core, the model and the other open items are listed in signoff/pending, which CI prints.

## Running

The project needs these tools, all of which are on the design machine:

- `signoff`, the sign-off command. It judges every row of the specification at its corners and runs the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`.
- tclsh with tcllib, and GNU make.

| Command | What it does |
|---|---|
| `make` | runs each bench once at typ with nominal devices (`signoff sim`) and prints its figures and its time |
| `make test` | the own tests (`tclsh tests/all.tcl`), then `signoff run` on every configuration in signoff/ |
| `.ci/run` | installs what CI uses, runs `make test`, prints signoff/pending and ends with the totals |

To look at one bench at one corner while designing, run for example `signoff sim signoff/pbuf.toml loop --corner slow --samples 0`. The run folder under build/signoff keeps the deck, the log and the tables that the deck wrote.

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
| Folding sources | 100 uA each | 1.29 times the pair's share of the tail |
| Stage 2 | 261 uA | gm6 of 1.74 mS, out1 at 0.90 V |
| Bias stacks | 10 uA each, three of them | |
| Start-up pull-up | 1.2 uA | the injection device MS1 leaks 25 fA |
| Supply | 510 uA | 1.68 mW at 3.3 V |

The folded cascode with a cascode mirror load follows "FET Cascode Differential Amplifier with Cascode Current Mirror" in Lecture 17, Differential Amplifiers II: Current Mirror Load and Single-Ended Output, and the folded-cascode headroom follows "3. Cascode amplifiers" in Unit 4, Single-ended and differential amplifiers. The numbers here all come from simulation on the kit's models.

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

Two faults are planted by patches in tests/faults, and signoff runs them in a copy of the project. fold_mismatch makes MF1 2% wider than MF2 and is caught by sys_offset (2.1 to 3.1 mV). feedback_to_inp feeds out back to inp and is caught by follow_typ, where the latched follower prints no figure.

Measured times on the design machine (8 cores) follow. A bench at one corner is the `make` run of 2026-12-25, which includes signoff's own start-up of about half a second.

| Run | Wall | CPU |
|---|---|---|
| loop, typ | 3.8 s | 4.6 s |
| cmrr, typ | 2.2 s | 2.9 s |
| offset, typ, nominal | 2.4 s | 3.1 s |
| noise, typ | 1.9 s | 2.6 s |
| startup, typ | 3.4 s | 4.1 s |
| follow, typ | 3.4 s | 4.2 s |
| CI (.ci/run on a clean clone with an empty HOME, `signoff run -j 2`), two runs | 90 s and 99 s | 171 s and 188 s |

## Documents

doc/design_review.rst keeps the findings of the plan's review with the runs that now cover them, and doc/failures.rst the design failures met so far with their causes and fixes.
