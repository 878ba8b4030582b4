# escort-bias

escort-bias is a temperature-stable 1 uA bias current reference in SKY130 for the analog blocks of a low-power radio. A Banba current-sum core sets one current whose PTAT part cancels both the VBE slope and the temperature coefficient of its own res_xhigh_po resistors. A cascoded PMOS mirror copies that current to four outputs and to a replica that a comparator watches to raise BIAS_OK. In tester mode a small sequencer steers each output, and then a PTAT tap, to the ATEST pin, one tester clock period at a time.

```
        VDD
         |
   +-----------+  VG   +------------------+ 4 outputs   +---------+
   |  eb_core  |------>|    eb_mirror     |------------>|         |---> IBIAS0..3
   | OTA, pnp  |       | 4 outputs, rep., |  replica    | eb_mux  |
   | 1:8, R1,  |       | bias copies,     |--+          | 5 steer |---> ATEST
   | R2a, R2b, |       | cascode bias     |  |  +-----+ |  cells  |
   | start-up  |       +------------------+  |  |eb_  |-+         |
   +-----------+             | bias copies   |  |ptat | +---------+
         | PRESENT           v               v  +-----+      ^ SEL[4:0]
         +---------->+----------------------+                |
                     | eb_cmp: replica*Rrep |  BIAS_OK  +--------+
                     | vs. fraction of VBE  |---------->| eb_seq |<-- TCK, RST_N, TEST_EN
                     +----------------------+    |      +--------+---> TEST_OK
                                                  +----------------------> BIAS_OK

   PD (power-down) -> eb_core, eb_mirror, eb_ptat; eb_cmp loses its bias with the mirror
```

## Results

Every figure below is the worst over the corners that its row names. The whole-circuit figures come from `signoff run signoff/bias.toml`, in which every analog block (eb_core, eb_mirror, eb_ptat, eb_cmp and eb_mux) is the extracted netlist of its drawn layout (`signoff extract`, with the restored resistor in eb_core, eb_ptat and eb_cmp). Each drawn block's own row comes from `signoff run` on its configuration (signoff/core.toml, mirror.toml, ptat.toml, cmp.toml and mux.toml), on the same extraction with the kit's resistor. Every run is part of `make check`, its table is build/signoff/NAME/spec/table.md, and the bench that made each figure is named. signoff's tables say "on the schematic" for every row of bias.toml, because a configuration of kind models does not know that its configured netlists are extractions. Its note "run with the configured netlist" names the netlists that were run.

doc/datasheet.md is the reference manual of the IP, with its pins, electrical characteristics, curves, schematics, layouts, model and tester procedure. Its figures come from the same runs as the tables below.

Corners: tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, resistors and capacitors high), ff_hot (1.98 V, 85 C, low) and the project's own ff_cold_rhigh (ff, 1.98 V, -40 C, high), where the start-up's release comparator stood closest to its injector's threshold, and fs_hot (fs, 1.98 V, 85 C), where the release comparator's output stood highest under mismatch.

| Row | Limit | Figure | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Taps read through ATEST | 5 of 5 | 5 | every corner | extracted | top |
| TEST_OK after the sequence | high | high | every corner | extracted | top |
| Least output | 0.6 uA | 0.844 uA | ss_cold | extracted | op |
| Greatest output | 1.6 uA | 1.161 uA | ff_hot | extracted | op |
| Drift from 27 C, -40 to 85 C | 3% | 2.01% | ss_cold | extracted | tempco |
| Drift, stretch | 1.5% | 2.01%, unmet | ss_cold | extracted | tempco |
| Line, 1.6 to 1.98 V | 2% | 0.65% | ss_cold | extracted | line |
| Phase margin, core loop | 45 deg | 82.0 deg | ss_cold | extracted | lstb |
| Phase margin, core loop, core alone | 45 deg | 82.3 deg | ss_cold | extracted, kit resistor | core_loop (core.toml) |
| Phase margin, PTAT loop | 45 deg | 57.8 deg | ff_hot | extracted | lstb |
| Phase margin, PTAT loop, tap alone | 45 deg | 57.5 deg | ff_hot | extracted, kit resistor | ptat_loop (ptat.toml) |
| Start-up at 1.6 V, 90% after the ramp | 20 us | 10.4 us | ss_cold | extracted | startup |
| BIAS_OK at 1.6 V, from the ramp's start | 30 us | 23.4 us | ss_cold | extracted | startup |
| BIAS_OK after outputs at 60% | 0 us or later | 3.17 us | ff_hot | extracted | startup |
| Start-up at 1.5 V, stretch | 20 us | 11.6 us | ss_cold | extracted | startup |
| BIAS_OK at 1.5 V, stretch | 30 us | 24.3 us | ss_cold | extracted | startup |
| Mismatch, every sample starts | 20 us | 12.2 us | ss_cold, 30 samples | extracted | mc |
| Mismatch, least output | 0.6 uA | 0.824 uA | ss_cold, 30 samples | extracted | mc |
| Mismatch, greatest output | 1.6 uA | 0.864 uA | ss_cold, 30 samples | extracted | mc |
| Mismatch, sigma of output pair | 2% | 0.67% | ss_cold, 30 samples | extracted | mc |
| Mismatch, sigma of output pair, 300 samples | 2% | 0.66% | ss_cold, 300 samples | extracted | mc in `make records` |
| Supply current | 24 uA | 13.3 uA | tt | extracted | op |
| DRC (KLayout and Magic), LVS | zero errors, match | zero, match | | every analog block | core.toml, mirror.toml, ptat.toml, cmp.toml, mux.toml |
| Model against the transistors, -40 to 85 C | 1% | 0.44% | ff_cold_rhigh | extracted, and the model | model |
| Sequencer bench, failed checks | 0 | 0 | no corner | none (RTL and gates in Icarus) | seq |
| Sequencer outputs unknown after reset | 0 | 0 | no corner | none (RTL and gates in Icarus) | seq |
| Sequencer flow, routing and DRC violations | 0 | 0 | no corner | none (stock OpenROAD flow) | flow |
| Sequencer setup slack, 5% derate | 0 ns or more | 598.6 ns | ss, 1.6 V, -40 C Liberty | none | flow |
| Sequencer hold slack, 5% derate | 0 ns or more | 0.208 ns | ff, 1.95 V, -40 C Liberty | none | flow |

The project's own rows, from the same runs, on the extracted blocks:

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| VG above the OTA's tail node | 150 mV | 602 mV | ss_cold | op |
| Cascode bias VCAS | 0.1 V | 0.558 V | ss_cold | op |
| Gate of the start-up injector at the operating point | 50 mV | under 0.1 mV | every corner | op |
| Drift in each of 30 mismatch samples | 3% | 2.37% | every corner, 30 samples | tempco |
| Least current in the core's 1x diode | 10 nA | 46.3 nA | ss_cold, 30 samples | mc |
| Least margin of VA over the release level | 10 mV | 41.9 mV | ss_cold, 30 samples | mc |
| From a false state at half of nominal, least output | 0.6 uA | 0.844 uA | ss_cold | false_state |
| From the core gates at ground, greatest and least output | 1.6 and 0.6 uA | 1.161 uA and 0.844 uA | ff_hot, ss_cold | overdrive |
| From the PTAT tap and the core both held off, greatest and least output | 1.6 and 0.6 uA | 1.161 uA and 0.844 uA | ff_hot, ss_cold | ptat_off |
| 10 ms supply ramp, least output | 0.6 uA | 0.844 uA | ss_cold | brownout |
| Dip to 0.8 V for 50 us, 90% after the supply returns | 20 us | 9.81 us | ss_cold | brownout |
| Greatest output over final, 10 us ramp from zero | 125% | 108.2% | ss_cold | ramp |
| Greatest output over final, 1 ms ramp | 125% | 101.3% | ff_cold_rhigh | ramp |
| Greatest output over final, 10 ms ramp | 125% | 101.1% | ff_cold_rhigh | ramp |
| Greatest output over final, 1 ms ramp, each of 30 mismatch samples | 125% | 101.4% | ff_cold_rhigh and ss_cold, 30 samples | ramp |
| Lag of the injector's release behind the release comparator, 1 ms ramp | 2 us | 1.13 us | fs_hot | ramp |
| Greatest output over final, power cycle | 125% | 101.3% | ff_cold_rhigh | ramp |
| BIAS_OK high while an output is over 125%, 1 ms ramp | 0 us | 0 us | every corner | ramp |
| Settling after the 10 us ramp, every output within 1% | 42 us | 28.9 us | fs_hot | settle |
| Settling after the 10 us ramp, every output within 0.1% | 65 us | 52.1 us | fs_hot | settle |
| BIAS_OK high while an output is under 60%, dip for 50 us to each level from 0.9 to 1.2 V in steps of 25 mV | 5 us | 4.40 us | ss_cold, 1.05 V | dip |
| BIAS_OK high while an output is under 60%, dip to 1.0 V for 1 ms | 5 us | 1.20 us | ss_cold | dip |
| BIAS_OK with the core held off, above 0.9 V of supply | 0.2 V | under 0.1 mV | every corner | ok_off |
| BIAS_OK rising threshold | 77 to 83% | 79.5 to 80.5% | every corner | okthr |
| BIAS_OK falling threshold | 72 to 78% | 74.5 to 75.5% | every corner | okthr |
| BIAS_OK rising threshold, each of 30 mismatch samples | 77 to 83% | 77.6 to 82.6% | ss_cold and ff_hot, 30 samples | okthr |
| BIAS_OK falling threshold, each of 30 mismatch samples | 72 to 78% | 72.9 to 77.4% | ss_cold and ff_hot, 30 samples | okthr |
| Edges of BIAS_OK over the threshold sweep | 2 | 2 | every corner | okthr |
| Bias-present level | under 60% | 29 to 39% | every corner | okthr |
| Supply current in power-down, typical | 10 nA | 1.05 nA | tt | pd |
| Supply current in power-down | 1 uA | 74.4 nA | fs_hot | pd |
| Each output's current in power-down | 1 nA | 0.006 nA | ff_hot | pd |
| Internal nodes more than 50 mV from their rail in power-down | 0 | 0 | every corner | pd |
| TEST_OK in tester mode with PD high | low | low | tt | top |
| BIAS_OK under 10% of the supply after PD rises | 1 us | 0.013 us | ss_cold | wake |
| Wake-up after 1 us, 10 us and 1 ms of power-down, every output at 90% | 20 us | 17.5 us | tt, 1 us | wake |
| BIAS_OK on wake-up, after PD falls | 30 us | 15.6 us | ss_cold, 10 us | wake |
| BIAS_OK on wake-up after every output passes 60% | 0 us or later | 5.76 us | ss_cold, 1 ms | wake |
| Greatest output over final on wake-up | 125% | 105.3% | ss_cold, 1 ms | wake |
| From PD held high through the 10 us ramp: 90%, BIAS_OK, BIAS_OK after 60%, greatest output | 20 us, 30 us, 0 us or later, 125% | 12.7 us, 14.5 us, 5.74 us, 106.1% | tt, ss_cold, ss_cold, ss_cold | wake (pd_ramp=1) |
| Mirror outputs and replica against a copy of the core's side | 3% | 1.39% | ss_cold | mirror_ratio (mirror.toml) |
| Comparator's falling threshold over its rising one | 0.91 to 0.97 | 0.953 to 0.955 | every corner | cmp_hyst (cmp.toml) |
| On-resistance of a selected steering gate to ATEST at 0.5 V | 20 kohm | 3.34 kohm | ss_cold | mux_ron (mux.toml) |

These figures come from `signoff sim signoff/bias.toml` runs of every bench but seq and flow, at their rows' corners and samples, on commit 8c72d35, the design of this step; the drawn blocks' own rows and the sequencer's come from signoff run on their configurations in the clean-clone run of .ci/run given under Build and check, which ran every bench again.

The drift of every one of 300 mismatch samples (`make records`, doc/records.md, run on commit 6399a90) is 1.65% at most at tt, 2.65% at ss_cold and 2.15% at ff_hot, and of 100 samples at fs_hot 1.54%. Over 300 samples of mc at ss_cold the sigma of the output pair is 0.66%, the least 1x diode current 37.2 nA, the least output 0.811 uA and the slowest start 13.0 us. Over 30 samples of okthr at each of the five corners the rising threshold stays within 77.4 to 82.6% and the falling one within 72.3 to 77.5%. Over 200 samples of the 1 ms ramp at ff_cold_rhigh the greatest output is 101.4% of final (sample 115), BIAS_OK is never high while an output is over 125%, and the injector releases 0.28 to 0.57 us after the release comparator. No sample of any population failed to run. Before the core pair was stacked, the tempco populations reached 2.86% at tt and 4.30% at ss_cold (the cause is in doc/failures.md and the design review's R11).

The drift stretch row is unmet. With R2/R1 set for equal ends of the bow, the curvature that is left (mostly the product of the VBE slope and the resistors' tc1) takes about 1% at tt, and each resistor corner tilts it by about 1% at one end. Meeting 1.5% at every corner needs a correction of the tilt as well as of the bow, which a trim would give. Three attempts are recorded in doc/failures.md (the ratio for equal ends, a sweep of the ratio off the whole units, a curvature branch), and the design now reaches 2.01% at its worst corner (ss_cold).

### Drawn against schematic

The four drawn leaves other than the core (eb_mirror, eb_ptat, eb_cmp and eb_mux) were run once more as their schematics, with the core still extracted (`make schematics`, outside CI, which writes build/schematics.toml from signoff/bias.toml with those four netlists replaced by build/sim/CELL.spice), at tt, ss_cold, ff_hot and ff_cold_rhigh. The schematics carry no estimated wire loads, which the extraction replaces. The extracted figures are those of the clean-clone run over the same four corners. This table was made on the design before power-down (the README of commit 6df3d8d), and `make schematics` was not rerun on the present design, whose leaves and start-up have changed since; its figures are not those of the present design.

| Row | Schematic | Drawn and extracted | Bench |
|---|---|---|---|
| Drift from 27 C, -40 to 85 C, worst corner | 2.02% (ss_cold) | 2.01% (ss_cold) | tempco |
| Line, 1.6 to 1.98 V | 0.65% (ss_cold) | 0.65% (ss_cold) | line |
| Phase margin, PTAT loop | 59.1 deg (ff_hot) | 58.1 deg (ff_hot) | lstb |
| Start-up at 1.6 V, 90% after the ramp | 6.87 us (ss_cold) | 8.16 us (ss_cold) | startup |
| BIAS_OK at 1.6 V, from the ramp's start | 19.3 us (ss_cold) | 20.6 us (ss_cold) | startup |
| BIAS_OK after outputs at 60% | 3.10 us (ff_hot) | 4.34 us (ff_hot) | startup |
| BIAS_OK rising threshold | 79.5% (ff_hot) to 80.1% | 79.9% (ff_cold_rhigh) to 80.5% | okthr |
| BIAS_OK falling threshold | 75.5% to 76.1% (tt) | 75.2% (ff_cold_rhigh) to 75.8% | okthr |
| Edges of BIAS_OK over the sweep | 2 | 2 | okthr |
| Mismatch, sigma of output pair, 30 samples | 0.65% | 0.57% | mc |
| Mismatch, every sample starts, 30 samples | 8.30 us | 10.6 us | mc |
| Mismatch, least current in the 1x diode, 30 samples | 45.7 nA | 45.7 nA | mc |

The comparator now switches cleanly as its schematic too: one rise and one fall of BIAS_OK at every corner, so its hysteresis no longer leans on the capacitance of its wiring (N6 in doc/design_review.rst, closed).

Each block's shortest bench, with pd and wake, was run at fifteen crossings of process, supply, temperature and passives (`make crossings`, outside CI) on commit 86882e5, whose netlists are those of the present design. doc/crossings.md keeps the tool's output. Every binding row was met at every crossing, and the top bench read every tap and raised TEST_OK at its four crossings. Two rows missed: the drift stretch row at 8 of the 15 (worst 2.01% at ss_cold), and pd_supply_typical, a row of 10 nA at tt, which the sweep judges at every crossing and which reads 74.4 nA at fs_hot and more than 10 nA at three other crossings at 85 C, where pd_supply (1 uA) holds. The signoff sim run therefore exits with status 1, and `make crossings` fails after writing the file. Among the crossings' figures: start-up 10.4 us at worst (ss_cold), wake-up 17.5 us (tt, after 1 us of power-down), wake-up overshoot 105.3% (ss_cold), BIAS_OK on wake-up 3.67 us at least after the outputs (ss_cold_rlow), and the BIAS_OK thresholds 78.3 to 81.8% rising and 73.5 to 76.6% falling.

These runs at the crossings, each with `signoff sim` outside CI, went beyond the rows before the design was called closed. The commit of each is given; 8c72d35 and 86882e5 have the present netlists, and ed044d0 differs from them only in the gentle injector path, which is off at the operating point and in power-down.

| Run | Corners | Commit | Result |
|---|---|---|---|
| `signoff sim signoff/crossings.toml op pd --samples 10` | sf_cold, fs_cold, sf_hot, fs_hot | ed044d0 | every op row met in every sample; in power-down at most 76.0 nA (fs_hot) and every listed node at its rail in every sample |
| `signoff sim signoff/crossings.toml okthr --samples 30` | sf_cold, fs_cold, sf_hot, fs_hot | ed044d0 | BIAS_OK thresholds outside their windows in 3 of 30 samples at sf_hot and 1 of 30 at fs_cold (pending, design review N9) |
| `signoff sim signoff/crossings.toml startup --samples 10 --at vdd=1.6` | sf_cold, fs_cold, sf_hot, fs_hot | 8c72d35 | 90% within 12.4 us and BIAS_OK within 24.9 us in every sample, BIAS_OK 3.0 us at least after the outputs |
| `signoff sim signoff/crossings.toml wake --samples 10 --at pd_us=1` | tt, sf_cold, fs_cold, sf_hot, fs_hot | 8c72d35 | 90% within 17.9 us (tt), overshoot at most 104.9%, BIAS_OK 3.5 us at least after the outputs |
| `signoff sim signoff/crossings.toml ramp --samples 10 --at ramp_us=1000` | sf_cold, fs_cold, sf_hot, fs_hot | 86882e5 | at most 101.2%; injector_release_lag at most 1.13 us (fs_hot) |
| `signoff sim signoff/crossings.toml ramp --at cycle=1 --at ramp_us=1000` | the eleven crossings that crossings.toml adds, 30 samples each | 86882e5 | the reference stays off after the cycle in 27 of 30 samples at sf_cold, 10 of 30 at ss_cold_rlow and 1 of 30 at ss_cold_typ, and in the nominal sf_cold run (pending power_cycle_cold, design review N17); every other run at most 108.1% |
| `signoff sim signoff/crossings.toml dip --at dip_v=0.9,0.925,...,1.2` | the eleven crossings | 6399a90 | BIAS_OK high while an output is under 60% for at most 4.07 us in every 50 us dip but one: 5.41 us at sf_cold and 1.1 V, over the 5 us of ok_in_dip (pending dip_sf_cold, design review N18) |
| `signoff sim signoff/crossings.toml ramp --at ramp_us=10000 --at cycle=0 --samples 0` | the eleven crossings | 6399a90 | at most 100.8% (sf_hot), BIAS_OK never high while an output is over 125%; the run also prints injector_release_lag, a row of the 1 ms ramp, which on this ten times slower ramp reads up to 341 us and is not judged here |

## What sets this design apart

The core cancels the slope of its own resistors as well as that of VBE. In ngspice the kit's res_xhigh_po loses its tc1 and tc2, so a core centred on the kit's model as simulated would drift by about 15% in silicon. models/res_xhigh_po_tc.spice restores the body of the resistor as a linear, noisy resistor with the kit's own equations and coefficients, every simulated netlist uses it, and tests/res_model.test holds it to the kit's element at the card's tnom and to the card's slope at 27, -40 and 85 C at each resistor corner. The ratio of R2 to R1 (four units of 1.41 by 116.25 um against three units and a 14 um piece) was then set in simulation for equal ends of the remaining bow at -40 and 85 C.

The start-up releases on diode conduction, not on a current level. It pulls the core gates down until VA passes the VBE of four pnps fed at 1/50 of the unit current, and the bias-present detector holds the injector on while the core carries under about a quarter of nominal, so a core in a false state can never release it. The injector has two speeds: a strong path of ten times the OTA's tail acts only while a copy of VG shows the core under about a quarter of nominal, and a gentle path of twice the tail takes VG the rest of the way, so the release catches VG before it passes its operating point and the outputs overshoot by under 10% even on a 10 us ramp. The injector is driven through an inverter pair, so it is fully off at the operating point at every corner and mismatch sample. The OTA's tail comes from the PTAT tap, whose current no state of the core can raise, so the core cannot latch at a high current while the supply rises slowly. BIAS_OK is gated by a separate bias-present signal that rises at 29 to 39% of nominal, so the comparator's own 80% threshold and its hysteresis are what the flag shows. The replica reaches the comparator through a copy of an output's steering switch, so when a sagging supply starves the outputs at their switches, the replica loses its current with them and BIAS_OK falls.

## Blocks

| Cell | View | Content |
|---|---|---|
| eb_core | xschem/eb_core.sch, layout/eb_core.tcl | core pair (pfet_01v8_lvt, four fingers a side, each a stack of two 25/20 um devices), Q1 and Q8 (pnp_05v5, 1:8), R2a and R2b of four res_xhigh_po units of 1.41 by 116.25 um, R1 of three units and a 14 um piece, OTA with an nfet_01v8_lvt pair and its tail from eb_ptat, overdrive recovery, two-speed start-up injector (strong path of ten OTA tails, gentle path of two) with its release comparator and an injector drive whose first inverter has an lvt pull-up, bias-present detector, power-down holds gated in series |
| eb_mirror | xschem/eb_mirror.sch, layout/eb_mirror.tcl | four outputs and a replica of two 25/20 um units each, copies for the comparator (0.5 uA) and its VBE branch (0.25 uA), cascodes in weak inversion, cascode bias, VCAS to VDD and the copies' inner nodes to ground in power-down |
| eb_ptat | xschem/eb_ptat.sch, layout/eb_ptat.tcl | PTAT tap: two pfet_01v8_lvt on small 1:8 pnps held by their own OTA (pair 20/8, load 2.5/20), RP of four units, own start-up with a kick of about 1 uA gated by PD in series, D1 joined to GO while the kick runs and held at VDD in power-down, 0.14 to 0.39 uA; two more copies of its device give the core's OTA tail |
| eb_cmp | xschem/eb_cmp.sch, layout/eb_cmp.tcl | two-stage comparator with a 16/8 input pair and an 8/4 cross-quad load, replica through a copy of a steering switch and across a res_xhigh_po against a fixed tap of a divider on a VBE fed about 1.25 uA, hysteresis by a fifth divider resistor that M16 shorts while BIAS_OK is high, reference-free pull-down, gated by PRESENT |
| eb_mux | xschem/eb_mux.sch, layout/eb_mux.tcl | five steering cells of transmission gates with their own inverters |
| eb_seq | rtl/eb_seq.sv | tester sequencer, synthesised by synth/eb_seq.tcl to sky130_fd_sc_hd; testbench benches/eb_seq_tb.sv, reset test benches/eb_seq_reset.sv, stock flow flow/eb_seq |
| eb_bias | models/eb_bias.va | Verilog-A model of one output against temperature, for OpenVAF |
| eb_analog | spice/eb_analog.spice | core, mirror, PTAT tap, comparator and steering cells, wired, with PD to the core, mirror and tap |
| eb_top | spice/eb_top.spice | eb_analog, the gate-level sequencer, the BIAS_OK buffer and the buffers of the tester inputs and of PD |

## Drawn blocks

Each drawn block is one Magic Tcl script in layout/ that places the kit's own devices with Magic's generators (and the kit's pnp cells) and wires them by explicit coordinates over metal2 and metal3 channels with metal4 trunks. layout/draw.tcl holds the drawing procedures that every block script sources. Every net that a bench probes is labelled in the top cell. doc/CELL_layout.png shows each layout and doc/CELL_schematic.png each leaf's schematic (`make pictures`).

| Cell | Size | Matching |
|---|---|---|
| eb_core | 383 by 184 um | resistors in one column of thirteen units at the left (D A B C A B C B A C B A D, C for R1, a dummy at each end), the 14 um piece of R1 below it; the core pair and its copies in two rows of stacked unit fingers in common centroid (D P A B B A S S A B B A P D); Q1 in the centre of the eight Q8 units in a 5x5 array with a ring of dummies; OTA pair and load in common centroid; start-up, injector paths, recovery path and bias-present devices in a row apart |
| eb_mirror | 326 by 74 um | outputs, replica and the comparator's copies in one common-centroid row of the core's 25/20 device (D O0 O1 O2 O3 R V B V R O3 O2 O1 O0 D, the VBE-branch copy a stack of two as the core's fingers are), their cascodes in the same order under them, the cascode bias apart |
| eb_ptat | 134 by 89 um | Q1 in the centre of a 3x3 common centroid of the small pnp with the eight Q8 units, one tap ring; RP's four units in one row between two dummies; the tap row D MT MA MO MB MT D centred on MO; the OTA pair (D M1 M2 M2 M1 D), load (M3 M4 M4 M3) and tail each in common centroid; C1 of the kit's MIM capacitor at 25 by 25 um; the start-up apart, its long pull-downs each in its own well |
| eb_cmp | 130 by 141 um | RREP of four units of the core's R2 between two dummies, the threshold divider beside it, input pair and its load each in common centroid (M7 M8 M8 M7, M10 M11 M11 M10), the small pnp in its own ring, the net B routed beside VSS |
| eb_mux | 94 by 27 um | five steering cells side by side, the tap side on top and the ATEST side below, every device in its own ring, a substrate ring round each side of every cell and one round the whole ATEST side |

Each drawn block has a configuration of kind analog, which checks DRC in KLayout and Magic, LVS in netgen and one row of that block alone on its extraction: the core's OTA loop (core.toml), the mirror's outputs against a copy of the core's side (mirror.toml), the PTAT tap's OTA loop (ptat.toml), the comparator's hysteresis (cmp.toml) and a steering gate's on-resistance (mux.toml). That extraction keeps the kit's res_xhigh_po, which ngspice runs without its temperature coefficient, so each of these rows is one that the resistors' slope hardly moves. signoff/bias.toml runs every whole-circuit bench on the same extractions, with the resistor of eb_core, eb_ptat and eb_cmp renamed to the restored one (build/sim/CELL_extracted.spice, by scripts/simnet.tcl), and tests/extracted.test holds those netlists equal to signoff's extraction except for the resistor. The extraction renumbers devices and ngspice reads a missing device vector as 0 with no warning, so every figure of the core is taken from node voltages. tests/benches.test shows that the bench op fails with no figure when a probed net is missing, and that an OTA offset of 6 mV either way is not taken for a false state.

The leaf schematics are drawn as circuit diagrams, with wires on the signal path and the reasons for sizes as notes beside the devices. Each was typed out once by a placement script from the earlier schematics, whose devices were joined only by labels, and the netlist of each was compared with the earlier one (the same instances, parameters and nets). The script read those earlier files and is not kept, so the .sch files are the sources from now on and are edited in xschem. The drawn leaves carry no estimated wire loads, since their extraction gives the wiring capacitance.

## Ports of eb_top

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.98 V |
| VSS | supply | ground |
| IBIAS0..IBIAS3 | output | sourced bias currents, about 1 uA, into loads at 0.5 V or lower |
| ATEST | analog | in tester mode carries the selected tap; the tester holds it at 0.5 V |
| BIAS_OK | output | high when the replica exceeds 80% of nominal current, falls at 75%, with the supply above 0.9 V; below that it can read high with every output off, as while the supply returns after a power cycle |
| TEST_EN | input | tester mode; low in normal operation, when ATEST is disconnected |
| TCK | input | tester clock, 100 kHz nominal, 1 MHz at most |
| RST_N | input | asynchronous reset of the sequencer, active low |
| TEST_OK | output | high after a completed sequence in which BIAS_OK was high at every step |
| PD | input | power-down, 1.8 V CMOS levels, high for off; low in normal operation |

## Tester mode

With TEST_EN high, the sequencer steps SEL one-hot through IBIAS0 to IBIAS3 and the PTAT tap, one TCK period each, then waits two periods for the last BIAS_OK samples and raises DONE. TEST_OK is cleared when a sequence starts and set when DONE rises if BIAS_OK was high at every sample. While an output is steered to ATEST it is cut from its pin; every other output keeps its pin. TEST_EN low returns SEL to 0 at once. The bench `top` runs this sequence with TCK at 100 kHz and 2 ns edges. A tap passes when its ATEST current in the second half of its step lies in 0.6 to 1.6 uA (0.1 to 0.6 uA for the PTAT tap), an output's reading agrees within 2% with its pin current before tester mode, and the other outputs stay within 2% at their pins. With PD high the analog part is off and BIAS_OK low, so a sequence run in power-down ends with TEST_OK low (top at tt with PD high, row test_ok_pd). The tester procedure, with each tap's window and expected value, is in doc/datasheet.md. It ends with a measurement of the supply current with PD high.

The sequencer has its own testbench, benches/eb_seq_tb.sv, around a behavioural model of the analog part that gives BIAS_OK and a distinct ATEST current for each tap. It checks a whole sequence, BIAS_OK low in each of the five steps alone, TEST_EN dropped and TCK stopped mid-sequence, a second sequence after DONE and a reset during a step, and prints its failed checks (bench seq, row sequencer_bench). benches/eb_seq_reset.sv counts outputs that are unknown after reset (row sequencer_reset). scripts/seq.tcl runs both in Icarus Verilog on the RTL and on the gate-level netlist with the kit's cell models, and sums the counts. scripts/flow.tcl runs the stock OpenROAD flow on the RTL for sky130hd (flow/eb_seq, repaired at both corners with a hold margin of 0.1 ns) into build/flow, then times the final design in OpenROAD one corner at a time with derates of 1.05 late and 0.95 early: setup on the ss, 1.6 V, -40 C Liberty and hold on the ff, 1.95 V, -40 C Liberty. Its violations are the detailed router's last DRC count, the antenna check's nets and the final report's max slew, capacitance and fanout violators (bench flow). TCK is constrained at 1 MHz.

## Model

models/eb_bias.va states one output's current against temperature as I(T) = M(T) (n VT ln 8 / R1(T) + VBE(I_D, T) / R2(T)), with I_D = n VT ln 8 / R1(T), VBE from a saturation current of the SPICE diode's form, each resistor quadratic in temperature, and the mirror's ratio M(T) quadratic in temperature too (the single 25/20 outputs against the stacked core device move by up to 0.9% from 27 to 90 C). The bench model (scripts/model.tcl) fits its parameters at each corner from block simulations at that corner alone (one pnp unit at two currents and three temperatures, R1 and R2 at three temperatures, the mirror against a copy of the core device at three temperatures), runs the compiled model and the transistors at 27 temperatures from -40 to 85 C, and prints the largest difference as a share of the 27 C current (row model_agreement). The build compiles the model with OpenVAF into build/model. `make records` runs what is too long for CI and writes doc/records.md: the model in 1 C steps at every corner, 300 mismatch samples of tempco at tt, ss_cold and ff_hot, and 300 of mc at ss_cold, on the transistors, since the model has no mismatch.

## Build and check

    make
    make check

`make` writes the xschem netlists, the layouts of the drawn blocks and their extractions, the simulated copies with the restored resistor (build/sim), the synthesised sequencer and its SPICE netlist, and runs the whole-circuit bench at typical. `make check` runs the Tcl tests and `signoff run` on each sign-off configuration in signoff/ (bias, core, mirror, ptat, cmp and mux). signoff/crossings.toml is not one of them: it includes signoff/bias.toml and adds ten crossings as corners, and `make crossings` runs each block's shortest bench on it with `signoff sim` and keeps the tool's printed output as doc/crossings.md. The specification places the crossings outside CI, so `make check` leaves that file out. `make records` writes doc/records.md (RECORDS_JOBS cores, 3 by default), `make schematics` runs the benches that drawing can move with the drawn leaves as their schematics, `make plots` draws the datasheet's curves from signoff sim runs and from the records' mismatch samples, `make pictures` redraws the schematics and the layout pictures, and `make flow` runs the sequencer's flow alone. None of them is run by CI. A whole `make check`, run by .ci/run in a fresh clone of commit 100d4e1 with an empty HOME and ../shared beside it, ended with SIGNOFF PASS for bias, cmp, core, mirror, mux and ptat and 114 Tcl tests passed. It took 45 min 17 s of wall time and 140 min of processor time on this machine's 8 cores, while `make records` and a crossing run shared the cores, so the wall time alone is longer than the check needs; on 2 cores it should take about 70 to 80 min (estimated from the processor time, not run). Every figure of bias.toml in that run equals the one of the runs on commit 8c72d35 that the tables above quote. A second clean-clone run of .ci/run on 926fdcd, the commit with the records and these tables, ended the same way in 28 min 4 s of wall time (131 min of processor time) with the machine to itself; the figures of each drawn block's own row above (core.toml, mirror.toml, ptat.toml, cmp.toml and mux.toml) come from it. The sequencer runs in every whole-circuit bench as the kit's sky130_fd_sc_hd cells at transistor level, and no co-simulation stands in for it.

The project needs signoff, the sign-off tool installed on the machine, and its checks are signoff's own. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. It also needs ngspice 45, xschem, Magic, netgen, KLayout, Yosys with read_slang, OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, tclsh 8.6 with tcllib, and the SKY130 kit under $PDK_ROOT. The pictures need Debian's librsvg2-bin and the klayout Python module, and the plots Debian's gnuplot-nox. .ci/run installs the Debian packages it uses and stops with a clear message where a tool of the machine image is missing.

## Open items

Every row, cell and fault of the specification is built, and every analog block is drawn and extracted. signoff/pending holds four entries, all under keys of the project's own: a stretch row, a spread at the crossings and two listed misses. The drift stretch row (1.5%) is unmet at 2.01% at ss_cold (tempco on the extracted blocks), out of reach after the three attempts in doc/failures.md. signoff prints it as a stretch row, which gates nothing, and refuses a pending row bias:spec:drift_stretch because nothing fails under it, so the row has a key without a colon. The BIAS_OK thresholds over 30 mismatch samples at the process skews, which are crossings outside the configured corners, leave their windows in some samples at sf_hot and fs_cold (crossing_ok_thresholds, design review N9). The comparator senses the single-unit replica, whose ratio to the stacked core pair moves by about 2% with the skew. A trial comparator that senses the mirror's stacked copy centred every nominal threshold, but it is not adopted yet.

A power cycle at the cold crossings leaves the reference off in some parts: after the supply has fallen to zero and risen again, the PTAT tap comes up near off, its kick does not fire, and the core has no tail, in 27 of 30 mismatch samples at sf_cold (sf, 1.6 V, -40 C), 10 of 30 at ss_cold_rlow and 1 of 30 at ss_cold_typ (power_cycle_cold, a listed miss, design review N17). At -40 C the restart after a power cycle also fails or comes late at other processes and supplies: the nominal part at sf, 1.98 V had not restarted at the end of the run (IBIAS0 at 6 pA, 0.3 ms after the supply is back), and at tt, 1.6 V the reference restarts only near the end of the supply's rise or after it, in some parts well after it (one of 20 mismatch samples at 39% of its earlier current at the end of the run). These two cases were run on commit 2665dcf (`signoff sim signoff/crossings.toml ramp --corner sf_cold --at vdd=1.98 --at cycle=1 --at ramp_us=1000` and `signoff sim signoff/bias.toml ramp --corner tt --at vdd=1.6 --at temp=-40 --at cycle=1 --at ramp_us=1000 --samples 20`). Three changes of the kick gate were tried; each left samples unrestarted at sf_cold and moved the release on the 1 ms ramp at fs_hot to a supply where it lags by 3.0 to 3.4 us against the 2 us of injector_release_lag, so none was kept (doc/failures.md).

In the dips swept from 0.9 to 1.2 V at the eleven crossings, BIAS_OK stayed high for 5.41 us while an output was under 60% in one case, a 50 us dip to 1.1 V at sf_cold, against the 5 us of ok_in_dip; every other level and crossing gave 4.07 us at most (dip_sf_cold, a listed miss, design review N18). Probed once, the supply's step couples the threshold VTH down under the replica's level and VTH recovers through the divider's megohms over about 5 us; no fix was tried in this step.

The seven planted faults of bias.toml and core.toml are patches in tests/cases that signoff applies to a copy of the project. The start-up injector driven from the wrong inverter of its drive, in the schematic and the layout, is caught by iout_min (bias.toml). Half of the Q8 array cut from its emitter ring, in the schematic and the layout alike so that LVS still matches, is caught by model_agreement (bias.toml). A cut in the metal ring that joins the Q8 emitters in the layout alone is caught by LVS (core.toml). TEST_OK taken without the last synchronised BIAS_OK sample in rtl/eb_seq.sv is caught by sequencer_bench (bias.toml). The replica's steering switch taken out of eb_cmp, in the schematic and the layout, is caught by ok_in_dip (bias.toml). The OTA's tail fed from a copy of VG again, in the schematic and the layout, is caught by ramp_overshoot_10ms (bias.toml): with the present start-up the faulted core no longer latches on the 1 ms ramp, and on the 10 ms ramp it reaches 9.5 times final at tt. The PTAT tap's kick left ungated by PD, in the schematic and the layout, is caught by pd_supply (bias.toml), at 1.07 uA at tt.

Below about 0.8 V of supply the comparator loses its own bias, and only the bias-present gate, which needs no bias from the mirror, pulls BIAS_OK down. After a power cycle PRESENT keeps part of its charge through a short time at zero supply and does not pull BIAS_OK down, so the flag can be high while the supply returns below 0.9 V: in the ramp bench's cycle at tt, 1.6 V, 27 C PRESENT still stood at 0.31 V after the 0.2 ms at zero, and the buffered BIAS_OK then followed the supply for 65 us while it rose from 0.46 to 0.53 V with every output under 0.2% of final (the deck of `signoff sim signoff/bias.toml ramp --corner tt --at vdd=1.6 --at cycle=1 --at ramp_us=1000` on commit 2665dcf, with measurements of PRESENT and BIAS_OK added and run outside the project). In dips of 50 us and 1 ms beyond the rows (`signoff sim signoff/bias.toml dip --corner tt,ss_cold,ff_hot,ff_cold_rhigh,fs_hot --at dip_v=0.6,0.7,0.8 --at dip_us=50,1000`), BIAS_OK stayed high while an output was under 60% for at most 2.6 us at 0.8 V and 10.6 us at 0.7 V (both at ss_cold). At 0.6 V it stayed high for 3.1 us at ff_cold_rhigh and for the whole dip at ss_cold (50.8 and 102.9 us), where no gate of the kit switches. These points are outside the project's rows and are not gated, and they were run on the design before this step's fixed threshold tap and power-down and not repeated on the present one.

The core loop's bench core_loop (core.toml) finds its operating point by a DC solution on the kit's flat res_xhigh_po, which has a false solution (VB at 2.9 V) that a change of device order in the extraction once reached at ff_hot. The bench holds INJ at zero with a nodeset and checks the state it reads, so such a point fails loudly, but a sturdier start would need a transient.

The whole-circuit benches simulate the sequencer as synthesised by synth/eb_seq.tcl, while the flow rows judge the netlist that the stock flow synthesises, buffers and routes from the same RTL. The two netlists are not compared. Design failures met on the way are in doc/failures.md, and the review's findings with the runs that cover them in doc/design_review.rst.
