Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation. A second reading of the plan added the cases SR1 to SR3, and the first simulations added N1 and N2. The first cut was then read as netlists and run at cases outside its three corners (R1 to R6), and the revised plan was read once more (R7 to R9). Closing those cases added N3 and N4, and the verification of the sequencer added N5. The circuit with its core drawn and its model was then run at cases outside its locked rows (R10 to R12), and running the newly drawn leaves as their schematics added N6. The circuit with eb_core, eb_mirror, eb_cmp and eb_mux drawn was run on slow supply ramps, a power cycle and mismatch at the sf and fs crossings (R13 to R16), and the runs that closed those cases added N7 to N10. The circuit with all five analog blocks drawn was then run on 1 ms ramps over 50 mismatch samples and on shallow dips swept in level (R17 and R18), and the planned power-down was read (R19 to R23, estimates by reading, each confirmed or refuted by a run as its row says). Building and running the power-down added N11 to N18, and the power cycle read beyond its bench's judgement added N19. Each row gives the failing case, its severity, the fix, and the run or test that covers it. A run named BENCH is ``signoff run signoff/bias.toml``, which runs that bench at every corner its rows name; the rows are in signoff/bias.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - In ngspice the kit's res_xhigh_po keeps one value from -40 to 85 C, because its body is written as a voltage-dependent resistor and the model's tc1 and tc2 are dropped. A core centred on that simulation drifts by about 15% in silicon, and the element makes no thermal noise.
     - models/res_xhigh_po_tc.spice restores the body as a linear resistor with the kit's tc1, tc2, head, crowding, end capacitance and mismatch. The build renames the kit's device in every simulated netlist.
     - tests/res_model.test (equal to the kit at its tnom, the card's slope at 27, -40 and 85 C at each resistor corner, 4kTR noise); tempco at every corner
   * - DR2
     - high
     - With pfet_01v8 (threshold about 1.17 V at ss, -40 C) the core gates would need 0.13 V at 1.6 V, under the OTA's output floor, and the cascode bias would need to be negative.
     - Every PMOS current source, copy and cascode is pfet_01v8_lvt, and the cascodes run in weak inversion.
     - op prints vg_headroom_mv and vcas_v (rows vg_headroom and vcas_floor at ss_cold); iout_min, line and startup at ss_cold
   * - DR3
     - high
     - A self-biased MOS-mirror PTAT tap stacks VSG + VDS + VBE, about 2.0 V at ss, -40 C, and reads zero through ATEST at 1.6 V.
     - eb_ptat holds two emitters equal with its own small OTA (one VSD plus one VBE) and has its own start-up.
     - top reads the tap in its window at every corner; lstb prints pm_ptat_deg
   * - DR4
     - high
     - The core has false states up to about 0.8 of nominal in which the OTA sees no error. A start-up that releases too early leaves the core stuck below the 0.6 uA row.
     - The start-up pulls the core gates down and releases only when VA passes the VBE of four pnps fed at 1/50 of the unit current, and only once the mirror carries enough current to bias the release comparator.
     - startup at every corner and at 1.5 V; false_state starts the core at half of nominal by .ic; mc_start over 30 samples
   * - DR5
     - high
     - The core has an operating point only while its split error stays under about a third of the diode current. With the first sizes about 11% of mismatch samples had none.
     - Core pair of 1000 um2 each, R2a and R2b of five 131 um2 units each, OTA pair of 32 um2.
     - mc_start, mc_iout_min and mc_diode (least diode current) over 30 samples at ss_cold
   * - DR6
     - medium
     - The output mismatch budget used one device's sigma at typical gm/ID and missed the 2% row with small lvt devices.
     - Outputs and replica of 360 um2 each, separate instances. In weak inversion at ss, -40 C the pair sigma comes out near 1.2%.
     - mc_sigma
   * - DR7
     - medium
     - The first R2/R1 ratio left 0.29% of the 3% drift row at -40 C with high resistors.
     - The ratio was set in simulation with the restored resistor (R2 of five units, R1 of four). The curvature left is printed against the 1.5% stretch row.
     - tempco at every corner; drift_stretch stays printed
   * - DR8
     - medium
     - BIAS_OK has no defined value while the reference is off, since the comparator's bias and both inputs come from the mirror it watches.
     - A reference-free pull-down holds the comparator's output stage low, and BIAS_OK is gated by the bias-present signal of eb_core.
     - ok_after_outputs at every corner and at 1.5 V; ok_off holds the core off on a supply ramp (row ok_held_off)
   * - DR9
     - medium
     - With a two-flop synchroniser on BIAS_OK, a five-step sequence never samples BIAS_OK in its last two steps, and TEST_OK set at the start stays high after an aborted sequence.
     - The sequence holds two more periods after the last tap, TEST_OK is cleared at the start and set only when DONE rises with no low sample.
     - top prints test_ok at every corner (row test_ok); the sequencer's testbench seq checks BIAS_OK low in each step alone, TEST_EN dropped and TCK stopped mid-sequence, on the RTL and the gate netlist (row sequencer_bench), and the planted fault seq_last_sample shows that it sees a missed last sample
   * - SR1
     - high
     - With one reference pnp at 1/48 of the unit current, VA clears the release level by only 10 mV at ss, -40 C with high resistors, and a core split error of 0.8% removes the margin, so the start-up never releases and BIAS_OK stays low.
     - The release reference is four pnps at 1/50 of the unit current, about 45 mV under VA at ss, -40 C. BIAS_OK no longer waits for the release.
     - mc_release prints the least margin of VA over the release level over 30 samples at ss_cold (38 mV); mc_diode
   * - SR2
     - high
     - With the core off and VG at the rail, a reference pnp fed from the mirror sits near 0 V, so the first injected current into VA meets the release condition and the core stays off.
     - The injector pulls the core gates down directly. The release comparator's tail is a quarter-unit copy of the mirror against a reference-free pull-up, so with no mirror current the injector stays on whatever VA does.
     - brownout: a 10 ms supply ramp and a 50 us dip to 0.8 V at every corner (rows slow_ramp and dip_recover)
   * - SR3
     - medium
     - Gated by the start-up's release at 0.86 to 0.96 of nominal, BIAS_OK would hide the comparator's 80% threshold and a comparator stuck high.
     - BIAS_OK is gated by a bias-present signal (a half-unit copy into 6 Mohm) that rises at 13 to 30% of nominal.
     - okthr sweeps the whole mirror from 0.1 to 1.1 of nominal and back at every corner (rows ok_rise, ok_fall, bias_present)
   * - N1
     - high
     - With the OTA's tail a copy of the mirror, pulling the core gates to ground made the tail larger than its diode-connected load could carry; the OTA could not raise its output and the core stayed at 22 uA an output (found as the operating point at ss_cold).
     - OTA load W/L kept above half of the tail copy's W/L (load 6/20 um, tail at half of the 0.5 uA copy).
     - overdrive starts with the gates at ground (rows overdrive_recover and overdrive_start); lstb checks that its operating point is the real one
   * - N2
     - medium
     - The kit's flops, clocked straight from a tester clock with slow edges, lost the shift register's state in the whole-circuit transient.
     - A clock buffer drives the sequencer and the tester inputs are buffered. The bench clock has 2 ns edges with breakpoints through each edge.
     - top at every corner (rows function_typical, function, test_ok)
   * - R1
     - high
     - At ff, -40 C, 1.98 V with high resistors the release comparator's output only fell to 0.57 V, so the injector conducted about 50 nA and held the core loop 5.3 mV off balance.
     - An inverter pair from SO drives the injector's gate (INJ), so the injector is fully off at the operating point. The comparator's tail became a half-unit copy (N3).
     - corner ff_cold_rhigh in signoff/bias.toml, where every row runs; op prints inj_mv from the labelled net INJ at every corner (row injector_off)
   * - R2
     - high
     - The drift had 0.24% of margin at ff_hot (2.76%) and less at the crossings, and mismatch adds a sigma of about 0.15%.
     - R2/R1 re-centred for equal ends of the bow: R2a and R2b of four and R1 of three units of 1.41 um by 116.25 um. Drift 1.39%, 2.08% and 2.44% at tt, ss_cold and ff_hot on the schematic.
     - tempco at every corner (row drift); tempco over 30 mismatch samples at tt, ss_cold, ff_hot and ff_cold_rhigh (row drift_samples)
   * - R3
     - medium
     - tempco took a few millivolts between VA and VB, within the OTA's own offset, for a false state, and printed such a sample's drift as 100%.
     - Every bench judges the state by what marks a false state: VA at least 5 mV over the release level, the injector's gate under 0.1 V and VG 0.1 V or more inside the rails. VA - VB is only printed (tempco's offset_mv). The OTA pair became two fingers of 4/8 um a side (64 um2).
     - op, tempco, line, lstb, false_state and overdrive; drift_samples over 30 samples at four corners
   * - R4
     - high
     - The drawn core's extraction keeps the kit's res_xhigh_po, which ngspice runs flat, and signoff's analog configuration accepts no renamed resistor.
     - signoff/bias.toml simulates ``signoff extract``'s netlist of the drawn core with the resistor renamed to res_xhigh_po_tc. signoff/core.toml judges the loop's phase margin, which the resistors' slope hardly moves.
     - tests/extracted.test holds the renamed netlist equal to the extraction except for the resistor; tempco and every other whole-circuit bench run on it
   * - R5
     - low
     - Copies of VG with other lengths than the core pair move the output-to-core ratio across process.
     - None needed for the rows. In the core, the comparator's tail and the bias-present copy are unit fingers of the core pair (12.5/20 um).
     - op and mc at every corner their rows name
   * - R6
     - medium
     - The leaf schematics were grids of devices joined only by labels and did not read as circuits.
     - Every leaf cell redrawn as a circuit diagram with wires on the signal path, netlisting to the same instances and nets as before.
     - doc/eb_core_schematic.png and the pictures of the other four leaves, made by ``make pictures`` and shown in doc/datasheet.md
   * - R7
     - high
     - The extraction renumbers devices, and ngspice reads a missing device vector as 0 with no warning, so mc's diode current and an injector current would read 0 whatever flows.
     - Every figure of the core comes from node voltages: the Q8 branch current from VB, Q8 and a copy of R1 in the bench, Q1's from VA - V(Q8) = VT ln(8 I1 / I8), the injector from its gate net INJ. The nets are labelled in the drawn core.
     - mc and op on the extracted core; tests/benches.test shows that op fails with no figure when INJ is missing from the core's netlist
   * - R8
     - medium
     - With R2 of a new unit and RREP left at five old units, BIAS_OK would rise at 64% or never.
     - RREP is four units of 1.41 um by 116.25 um, as R2a.
     - okthr at every corner (rows ok_rise, ok_fall, ok_edges); mc_release and mc_diode
   * - R9
     - medium
     - The model has no mismatch and cannot stand in for a mismatch population.
     - Mismatch populations stay on the transistors, and the model serves the fine temperature sweeps.
     - ``make records`` (doc/records.md): the model in 1 C steps at every corner; tempco at tt over 300 samples (drift 1.35 to 2.86%, none failed) and mc at ss_cold over 300 samples (pair sigma 1.13%, least diode current 22 nA, none failed)
   * - N3
     - high
     - With the injector driven through the inverter pair, the core relaxed at ff, -40 C with high resistors (period about 7.5 us): the quarter-unit release tail lost to the pull-up chain as the OTA brought VG back, and SO rose through the inverter's threshold.
     - The release comparator's tail became a half-unit copy. SO settles at 0.09 to 0.22 V at every corner.
     - op and every bench at ff_cold_rhigh; op's so_v and inj_mv at every corner
   * - N4
     - medium
     - Counted over its whole sweep, okthr showed extra edges of BIAS_OK: a pulse of 176 ns at about 28% of nominal at ss_cold and chatter at the falling threshold at ff, -40 C with high resistors. okthr read only the last edges and could not see them.
     - The comparator's second stage (M12) became nfet_01v8_lvt, since the first stage's output stays under its tail node at low current. The bench's swept copy now starts settled (its gates had been coupled above the rail by the supply ramp) and runs with a 50 ns time step.
     - okthr counts the edges of BIAS_OK over its sweep at every corner (row ok_edges); startup shows one rise of BIAS_OK on the real start-up
   * - N5
     - low
     - The whole-circuit benches simulate the sequencer as synth/eb_seq.tcl synthesises it, with TEST_OK driven by a bare flop into the 1 pF of the bench top, while the rows flow_violations, flow_setup and flow_hold judge the netlist that the stock flow synthesises, buffers and routes from the same RTL. The routed netlist is never simulated, and the two netlists are not compared.
     - None in this step. Both come from rtl/eb_seq.sv, and seq runs the bench and the reset test on the netlist of synth/eb_seq.tcl.
     - seq on the RTL and on the gate netlist of synth/eb_seq.tcl; flow on the stock flow's own netlist
   * - R10
     - high
     - After a 1 ms ramp, a supply dip to 0.9 or 1.0 V took the outputs to 7 to 51% of their final value while the buffered BIAS_OK stayed at the supply rail. The runs of the dip showed that the comparator keeps its bias there (at ss_cold and 1.0 V its bias node sits at 0.67 V against 0.68 V before the dip). The outputs fall at their steering switches in eb_mux, whose gates lose their drive as the supply sags, while the replica reaches RREP through no switch and keeps its full current.
     - The replica passes through a copy of an output's steering switch (MS1 and MS2, the sizes of eb_mux's output gates), so the comparator sees the current that the outputs deliver. Where the bias itself is lost (below about 0.8 V at ss_cold), the bias-present gate, which takes no bias from the mirror, pulls BIAS_OK down.
     - dip at every corner, a dip to 0.9 V for 50 us and to 1.0 V for 1 ms (rows ok_in_dip and ok_in_long_dip, at most 5 us of BIAS_OK high while an output is under 60%); the planted fault replica_switch; okthr, ok_off and startup at every corner
   * - R11
     - high
     - 300 mismatch samples of tempco at ss_cold drifted 1.58 to 3.24%, two over the 3% row, each worst at -40 C. Rerun from signoff's own decks with one error at a time, the two worst samples showed that the split of the core pair dominates (1.16% and 1.39% alone gave 2.84% and 3.12% against 2.08% nominal), and that the OTA offset compounds it once the 1x diode carries little current (21 nA at -40 C in the worst sample, against 60 nA). R2a against R2b and the pnps weigh little.
     - Each finger of the core pair and its copies is a stack of two 25/20 devices, four times the area at the same W/L, and the OTA tail takes the whole 0.5 uA copy so the larger gate still settles. R1 is three units and a 14 um piece, 4% longer, to re-centre the bow that the stacked pair tilts. The mirror's copies are the core's 25/20 device.
     - ``make records``: tempco over 300 samples at tt, ss_cold and ff_hot, each population's worst sample, mean and sigma and the cause (doc/records.md); drift_samples over 30 samples at four corners
   * - R12
     - low
     - scripts/crossings.tcl wrote its own configuration of the crossings, ran ``signoff sim`` and read the printed rows back with its own TOML reader, so it repeated the tool and could misread it.
     - signoff/crossings.toml includes signoff/bias.toml and adds the eleven crossings that it does not hold as corners. ``make crossings`` runs ``signoff sim`` on it and keeps the tool's printed output as doc/crossings.md. The script, its tests and their cases are gone.
     - ``make crossings`` (doc/crossings.md)
   * - N6
     - medium
     - With eb_mirror, eb_cmp and eb_mux simulated as their schematics, which lost their estimated wire loads when they were drawn, okthr at tt shows a glitch of BIAS_OK at the falling threshold (four edges, the last rise read at 74.7%), and at ff_hot BIAS_OK rises at 76.9%. The extracted comparator, whose wiring adds its own capacitance, shows two edges and rises at 78.9 to 81.2% at every corner.
     - Closed with R15. The comparator's larger input pair and its re-centred divider switch cleanly without wiring capacitance: as its schematic it shows one rise and one fall at tt, ss_cold, ff_hot and ff_cold_rhigh, rising at 79.5 to 80.2% and falling at 75.5 to 76.2%.
     - ``make schematics`` (okthr with the drawn leaves as schematics); okthr at every corner on the extraction (rows ok_rise, ok_fall, ok_edges)
   * - R13
     - high
     - The core latched at up to 11.6 times nominal while the supply rose slowly through 1.0 to 1.4 V (1 ms ramp at ff_cold_rhigh for 185 us, 10 ms ramps at ss_cold and ff_cold_rhigh for 1.5 to 2 ms, a power cycle at ss_cold), with BIAS_OK high for most of it. The OTA's tail was a copy of VG and grew with the core's current until its load could not carry its half. A 10 us ramp overshot two to three times for 2 to 22 us, because the injector drove VG through its operating point faster than the release and the OTA's small tail could follow.
     - A change of the plan that ties two blocks: the OTA's tail comes from eb_ptat (two copies of the tap's device, 0.28 to 0.78 uA over the corners), which no state of the core can raise, and the mirror's tail copy is gone. eb_ptat's own start-up needs no current from the core. The injector has two speeds, strong only while a copy of VG shows the core under about a tenth of nominal and then a gentle 1.5 times the tail. A recovery path lifts VG when the tail node rises (VB at the rail), so the overdrive and false-state benches settle at nominal.
     - ramp at every corner (rows ramp_overshoot_10us, ramp_overshoot_1ms, ramp_overshoot_10ms and cycle_overshoot, at most 125%, and ok_over_high, 0 us); ptat_off (the tap and the core both held off by .ic, rows ptat_off_start and ptat_off_recover); false_state, overdrive and every start-up row; the planted fault tail_copy, caught by ramp_overshoot_1ms
   * - R14
     - high
     - At fs, 1.98 V, 85 C, 15 of 100 mismatch samples of tempco failed at 85 C: the release comparator's output SO stood at up to 0.86 V, INJ at 0.06 to 0.12 V, and the injector held the loop off balance for over a millisecond. The comparator's pair carried about as much as its ten-device pull-up chain at VA of 0.5 V.
     - The release comparator's pair became W 4 L 2 with a W 4 L 4 mirror and tail, and the pull-up chain is gone. The bias-present inverter's output holds the injector on while the core carries under about a quarter of nominal, which the chain used to ensure.
     - fs_hot is a corner of signoff/bias.toml; drift_samples at fs_hot (30 samples); tempco counts INJ over 0.05 V as a point off its operating point; ``make records`` (tempco over 100 samples at fs_hot)
   * - R15
     - medium
     - The BIAS_OK thresholds spread under mismatch: 74.9 to 83.4% rising and 69.9 to 77.9% falling over 30 samples at four corners. okthr took its nominal from a second instance, whose own mismatch added to the spread.
     - okthr runs the instance closed-loop first and sweeps the same instance against its own current. Rerunning the worst sample with one error at a time showed the comparator's input pair dominating (its -14.5 mV alone reproduced the sample). The pair became 16/8, M20 adds about 1 uA to the VBE branch so the threshold no longer falls with temperature, and the divider was re-centred.
     - okthr at every corner; rows ok_rise_samples and ok_fall_samples (30 samples at ss_cold and ff_hot); ``make records`` (okthr over 30 samples at all five corners)
   * - R16
     - low
     - After the 10 us ramp the outputs stayed outside 1% of final for 17 to 31 us and outside 0.1% for 28 to 52 us, and no bench recorded it.
     - Recorded. The change for R13 leaves the small-signal loop as it was and moves the settling by the start-up's end.
     - settle at every corner (rows settle_1pct, at most 42 us, and settle_0p1pct, at most 65 us); the datasheet
   * - N7
     - medium
     - The PTAT tap's OTA offset spread from -7.6 to +8.7 mV over 30 samples at the sf and fs crossings, against a PTAT voltage of 42 to 60 mV, so the tap's current moved by up to 19% and reached 0.090 uA at ss_cold, under the tester's 0.1 uA. lstb's check of the tap's state (A and B within 5 mV) took 7 of 30 working samples for a false state.
     - The load mirror, which gave most of the offset, became 2.5/20 and the pair 20/8; the tail was halved and C1 grown to keep the loop's margin. The offset sigma is 0.8 to 1.0 mV. lstb and ptat_loop judge the tap by its gate near the supply or its current near zero.
     - lstb at the crossings with 30 samples (outside CI); lstb and top at every corner; ptat_phase_margin (signoff/ptat.toml)
   * - N8
     - low
     - With the core's OTA tail from eb_ptat, lstb injected into both loops in one AC pass and the tap's loop reached the core's through ITAIL, so the core's margin read 52 deg at ss_cold (46.5 deg in one of 30 samples at sf_cold) against 82 deg with one injection.
     - lstb runs one injection a pass.
     - lstb at every corner (phase_margin, phase_margin_ptat)
   * - N9
     - medium
     - Over 30 mismatch samples at the process skews, okthr put 5 of 30 samples at sf_hot (sf, 1.98 V, 85 C) over the windows (rising up to 83.6%, falling up to 78.9%) and 2 of 30 at fs_cold under them (76.6% and 72.0%). The nominal thresholds there are 81.9% and 78.3% rising. The comparator senses IREP, a single-unit copy, while the core pair is two units in series, and their ratio moves by about 2% with the NMOS against PMOS skew. VTH, a fraction of a VBE, does not follow it. At ss_cold and ff_hot the skew happens to cancel a cold-to-hot tilt of about 2.3%.
     - None in this step. In a trial, the comparator sensed ICMPV, the mirror's one stacked copy, through the switch copy and sixteen units of R2, with Q1 fed from IREP and the divider re-centred. Every nominal then sat at 79.7 to 81.5% rising at the nine corners and crossings, but ff_cold_rhigh needs another 0.6 points of trim, the short dip keeps BIAS_OK high for 2.7 us instead of 1.3 us, and the cell grows by 21%. Listed in signoff/pending.
     - okthr over 30 samples at the crossings (outside CI); signoff/pending
   * - N10
     - high
     - With the two-speed start-up and the comparator's larger pair together, BIAS_OK pulsed during the 10 us ramp to 1.6 V at tt, ss_cold and ff_cold_rhigh, and at tt it first rose 0.17 us before every output had passed 60%, against the locked row ok_after_outputs. PRESENT rose before the comparator's first stage had settled, and its starved output let BIAS_OK follow the second stage.
     - PRESENT rises through a pull-up fed by a copy of VG into a MIM capacitor, 3.7 to 6.9 us after the detector trips, and falls at once.
     - startup at every corner at 1.6 and 1.5 V (ok_after_outputs, startup_ok); startup over 30 samples at tt and ff_hot (outside CI); dip, ok_off and okthr at every corner

   * - R17
     - medium
     - Over 50 mismatch samples of a 1 ms ramp at ff_cold_rhigh the outputs peaked at up to 137% of final, and at sf_cold at up to 120%. The release comparator's output SO fell as VA reached its release level at about 0.93 V of supply, but the injector drive's regular-threshold inverters switched only at 1.01 V, 31 to 41 us later, while the gentle injector kept pulling VG down.
     - The drive's first inverter MV1 is an lvt pull-up of 0.42/1 over a regular-threshold pull-down of 0.42/4, so it switches within about 1 us of the release at 0.93 V and -40 C and still reads SO at its highest level at fs, 85 C as released. The ramp bench prints the lag from SO's fall to INJ's fall on ramps of 100 us and longer.
     - ramp: injector_release_lag on the 1 ms ramp at every corner (at most 2 us; 0.30 to 1.13 us), ramp_overshoot_1ms_samples over 30 samples at ff_cold_rhigh and ss_cold (at most 125%; 101.4%); ``make records``: the 1 ms ramp over 200 samples at ff_cold_rhigh (doc/records.md)
   * - R18
     - medium
     - After a 1 ms ramp at ss_cold a 50 us dip to 1.05 V held every output at 50 to 52% while the buffered BIAS_OK stayed high for 20.4 us of it. The dip rows, at 0.9 and 1.0 V, passed.
     - Run with the comparator's nodes probed: the replica fell to 59% with the outputs, so it was not the cause. The falling threshold VTH reached the input pair through nfet_01v8_lvt pass switches whose gate, OUT at the supply, left them off at 1.05 V, so VTH floated, was coupled down by the supply step under the replica's voltage, and crept back on leakage for about 20 us. VTH is now a fixed tap of the divider, and the hysteresis a fifth resistor R5 under R3 that M16 (nfet_01v8 1/0.5, gate OUT) shorts while BIAS_OK is high, with its full drive at any supply at which OUT is high.
     - dip: ok_in_dip swept from 0.9 to 1.2 V in steps of 0.025 V for 50 us at every corner (at most 5 us; 4.40 us at ss_cold and 1.05 V); ok_in_long_dip; okthr and cmp_hyst (cmp.toml); the planted fault replica_switch, still caught by ok_in_dip
   * - R19
     - high
     - Estimate by reading: holds that clamp a node in power-down fight the drives that power-down itself turns on, the injector's clamp against MV2P and the tap's kick clamp against M12, each at 10 to 20 uA.
     - Every drive is gated in series and no output is clamped: the injector's last stage is a NOR of SON and PD, the tap's kick a NOR of SENSE and PD, and PD turns off the tap's and the core's sources in series. Confirmed by a run for the tap: the planted fault ptat_kick leaves the kick's NOR without its PD inputs, and the tap then draws 0.85 to 2.1 uA in power-down at four of the five corners (1.07 uA at tt). The core's clamp variant was never built and was not run.
     - pd: pd_supply at every corner (at most 1 uA; 74.4 nA at fs_hot) and pd_supply_typical at tt (at most 10 nA; 1.05 nA), each the larger of an operating point with PD high and 1 ms of transient; the planted fault ptat_kick, caught by pd_supply
   * - R20
     - high
     - Estimate by reading: ITAIL and DET float in power-down and drift through mid-rail for milliseconds, and the detector's inverter then conducts up to 5 uA; a bench that reads the current within 10 ms passes.
     - MTI pulls ITAIL and MTT the OTA's tail node to ground, MDU pulls DET to the supply, and every other node that sets a current is held (VG, SO, BOOST, PRESENT, VCAS, the tap's GATE, SENSE, D1 and NB, the mirror's NB and inner nodes). Confirmed by a run in kind: with the ITAIL and DET holds taken out of a copy, the operating point with PD high at tt put DET at mid-rail and ITAIL at 0.18 V and drew 350 nA, while 1 ms of transient from the operating point with PD low read 17 nA. The pd bench therefore reads both and keeps the larger.
     - pd: pd_nodes at every corner (0 of INJ, SON, SO, DET, DETN, ITAIL, KICK, SENSE, VCAS, PRESENT, GATE, VG and the tap's D1 and NB and the mirror's NB more than 50 mV from their rail), pd_supply from an operating point with PD high
   * - R21
     - medium
     - Estimate by reading: a wake-up at full supply overshoots to 125 to 130%, through an unbounded strong injector path and a large tap kick.
     - The strong path is MIS (1/1) over MISC (10/8), ten copies of the OTA's tail, gated by DETN, and the tap's kick is three nfet_01v8 units of 0.42/18 in series (about 1 uA). The design was built with both from the start, so the estimate's own case was not run. The first design with power-down in every block still peaked at 169.7% on waking after 1 ms at ff_cold_rhigh, from two causes that runs found: the tap's OTA mirror node D1 drifted to the supply over a long power-down, so the core's tail started 1.75 to 5.9 times too large, and the drawn core's long DET wire (31.8 fF) held the strong path on. The tap now holds D1 at the supply and NB at ground in power-down and joins D1 to GO while its kick runs, and DET and VREF are drawn short. A lower detector trip (about a tenth of nominal) was tried for the same overshoot and dropped, since it slowed the start-up from the supply ramp by about 4 us.
     - wake: wake_overshoot at every corner after 1 us, 10 us and 1 ms of power-down (at most 125%; 105.3%), wake_ramp_overshoot from a ramp held in power-down (106.1%), wake_t90 (at most 20 us; 17.5 us at tt), wake_ok and wake_ok_after_outputs
   * - R22
     - low
     - Estimate by reading: VCAS keeps a history of the power-down, so the outputs' wake-up moves by about 1.5 us with its length.
     - MP_CAS pulls VCAS to the supply in power-down. Confirmed by a run, with a larger effect than estimated: with MP_CAS taken out of a copy, wake_t90 at tt after 1 us of power-down was 10.8 us against 7.3 us with it. The run without MP_CAS was not repeated after 10 us and 1 ms.
     - wake: wake_t90 after 1 us, 10 us and 1 ms at every corner (at most 20 us); pd_nodes (VCAS within 50 mV of the supply)
   * - R23
     - low
     - Estimate by reading: an inverter drive of the injector cannot meet R14 and R17 together.
     - Refuted by runs. The inverter of R17, with its lvt pull-up over a longer regular-threshold pull-down, meets both: the release lag is 0.30 to 1.13 us at every corner, and over 30 samples of tempco at fs_hot every sample drifts 1.35% at most with INJ under 0.05 V at every point.
     - drift_samples over 30 samples at fs_hot (INJ over 0.05 V counted as off); injector_release_lag; ``make records``: tempco over 100 samples at fs_hot
   * - N11
     - medium
     - The first design with power-down reached 169.7% on waking after 1 ms of power-down at ff_cold_rhigh and 136% on the 10 us ramp held in power-down at ss_cold (R21 has the causes).
     - The tap's D1 and NB held in power-down and D1 joined to GO during the kick; DET and VREF drawn short in the core.
     - wake at every corner, pd_us of 1, 10 and 1000 and the ramp held in power-down
   * - N12
     - low
     - With the lvt release drive and the bounded strong path, the planted fault tail_copy (the OTA's tail from a copy of VG) no longer latches the core on the 1 ms ramp, so the row that caught it, ramp_overshoot_1ms, passed with the fault in place. On the 10 ms ramp the faulted core still reaches 9.5 to 33 times final at tt, ff_hot and ff_cold_rhigh.
     - The fault is judged by ramp_overshoot_10ms. The fault itself is unchanged.
     - the planted fault tail_copy (signoff/bias.toml)
   * - N13
     - medium
     - The rows ok_rise_samples and ok_fall_samples draw their 30 samples from signoff's fixed seed, so any change of a netlist draws a new population. With the sigma of about 0.8 points that the comparator's offset and the core's own current give, one such draw on the way to this design put sample 5 at ss_cold at 83.24% rising, over the 83% window, and the present design's draw reaches 82.61%. The row passes by about three sigma and not by a wide margin.
     - None in this step. The thresholds are centred (79.5 to 80.5% rising at the five corners), and a smaller spread needs a larger comparator pair or a replica that shares the core pair's stack (N9).
     - okthr over 30 samples at ss_cold and ff_hot (rows ok_rise_samples and ok_fall_samples); ``make records``: okthr over 30 samples at all five corners
   * - N14
     - low
     - In power-down the supply current rises with temperature to 74.4 nA at fs_hot and 30.4 nA at ff_hot, against 0.7 to 1.4 nA at tt, ss_cold and ff_cold_rhigh, by the leakage of the off devices at 85 C (not split by device in any run); no row holds it under 10 nA at 85 C.
     - None needed for the rows: pd_supply allows 1 uA at every corner, and the budget of 10 nA is the typical one.
     - pd: pd_supply at every corner, pd_supply_typical at tt
   * - N15
     - medium
     - With power-down in every block the start-up from the 10 us ramp to 1.6 V took 15.4 us at fs_hot (startup_t90, at most 20 us), against 8.16 us at worst before, and 18.8 us in one of 10 mismatch samples at fs_hot. Probed at fs_hot: the tap's kick of about 1 uA starts the tap, and with it the core's OTA tail ITAIL, only near the end of the ramp (ITAIL 0.12 V at 7 us, 0.54 V at 10 us), and the detector, whose sink is a copy of ITAIL, trips only then, at 11 us. The strong path took VG from 1.545 to 1.36 V by 14 us, where the core passed the detector's trip near 0.23 of nominal, and the gentle path of 1.5 tails then took 8 us for the last 110 mV before the release at 22 us.
     - The gentle path MIW is now twice the tail (4/8 against MND's 2/8). Tried on that sample and the nominal at fs_hot with the extracted core edited: a detector copy MCOPY of 3/8 or 2/8 (trip near 0.3 and 0.46 of nominal) gained under 1 us, MIW of 4/8 gained 5.1 and 6.4 us. The start-up now takes 10.4 us at worst (ss_cold) and 12.2 us over 30 samples at ss_cold; the 10 us ramp peaks at 108.2% (ss_cold), against 103.5% with 1.5 tails.
     - startup at every corner at 1.6 and 1.5 V; mc_start over 30 samples at ss_cold; ramp and wake overshoot rows; startup over 10 samples at the sf and fs crossings and fs_hot (outside CI, README)
   * - N16
     - low
     - The wake-up time depends on the length of the power-down: every output reaches 90% 17.5 us after a power-down of 1 us at tt against 8.7 us after 1 ms, and 14.1 against 9.6 us at ff_hot (wake_t90, at most 20 us). Probed at tt: after 1 us of power-down VG stands at 1.792 V of 1.80 V and VA at 0.096 V when PD falls, so the state is not yet the one that a long power-down leaves; the release then comes with VG 19 mV above its operating point (outputs at 79%), against 4 mV after 1 ms, and the loop closes the rest at about 1 mV a microsecond, as in R16.
     - None in this step; wake_t90 is met with 2.5 us to spare. A release that waits for VG near its operating point, or a stronger hold of VG and VA in power-down, would remove the dependence.
     - wake at every corner after 1 us, 10 us and 1 ms of power-down; wake after 1 us over 10 samples at tt and the sf and fs crossings (outside CI, README)
   * - N17
     - high
     - A power cycle at the cold crossings leaves the reference off: after the supply has fallen to zero and risen again every output stays at about 5 pA with BIAS_OK low, in 27 of 30 mismatch samples at sf_cold, 10 of 30 at ss_cold_rlow and 1 of 30 at ss_cold_typ; the configured corners restart. At -40 C other processes and supplies fail or restart late too: the nominal part at sf, 1.98 V had not restarted at the end of the run, and at tt, 1.6 V the reference restarts only near the end of the supply's rise or after it, in one of 20 samples well after it. The tap comes up near off with SENSE at 0.64 V, since its pull-down chain of pfets with their gates at ground cannot take it lower, and the kick gate's two regular-threshold pull-ups in series (M15, added for power-down, and M12) do not raise KICK at -40 C; with the tap near off the core's tail and both injector paths carry almost nothing.
     - Open. An lvt M12, with or without an lvt M15 and a weaker M13, left 3 of 10 samples at sf_cold unrestarted and moved the release on the 1 ms ramp at fs_hot to 0.86 V of supply, where injector_release_lag read 3.0 to 3.4 us against 2 us, so none was kept (doc/failures.md). A sense that reaches ground, or a kick independent of SENSE's level, with a release comparator fast on a slowly rising supply, is needed. Listed in signoff/pending (power_cycle_cold).
     - ramp with cycle=1 at the eleven crossings and over 30 samples there, and at sf, 1.98 V and tt, 1.6 V, -40 C (outside CI, README); cycle_overshoot at every corner; signoff/pending
   * - N18
     - medium
     - In a 50 us dip of the supply to 1.1 V after a 1 ms ramp at the sf_cold crossing (sf, 1.6 V, -40 C), BIAS_OK stays high for 5.41 us while an output is under 60%, against the 5 us of ok_in_dip. Every other level from 0.9 to 1.2 V in steps of 25 mV at the eleven crossings gives 4.07 us at most, and the five configured corners 4.40 us at most.
     - Open. Probed once (the same run with its nodes written): the supply's step down couples the threshold VTH from 0.607 to 0.415 V, under the replica's level, and VTH returns through the divider's megohms over about 5 us while BIAS_OK stays high; at 1.1 V the outputs fall under 60% at once, so the whole recovery counts. No fix was tried. Listed in signoff/pending (dip_sf_cold).
     - dip swept in level at the crossings (outside CI, README); ok_in_dip at every corner
   * - N19
     - low
     - After a power cycle PRESENT holds 0.31 V; BIAS_OK followed the supply for 65 us below 0.53 V, every output off (tt, 1.6 V, 27 C).
     - The pins state BIAS_OK valid above 0.9 V (ok_off).
     - ramp cycle=1, probed (README)
