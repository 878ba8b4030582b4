# Design failures

Each failure met while the circuit was designed, with its cause and fix. The runs named are `signoff sim signoff/bias.toml BENCH --corner CORNER`.

## Start-up injector left on at the operating point

The first start-up of eb_core pulled its release node up with three series pfet_01v8 of W 0.42 um and L 20 um. At tt they carried about 140 nA, as much as the release comparator's tail, so the node sat at 0.84 V, the injector stayed on and the outputs ran at 1.86 uA. The pull-up became ten such devices in series and the comparator's tail a quarter of the unit current, after which the release node settles at 0.05 to 0.27 V and the outputs at nominal.

## OTA latched with its output low (overdrive)

With the OTA load at W 2 um, L 16 um, the operating point at ss_cold found a second stable state: the core gates at 0.19 V, 22 uA in each output, VB at the rail. The tail of the OTA is a copy of the mirror, so with the gates low the tail current grows beyond what the diode-connected load can carry, the load's gate falls to the tail node, and the OTA can no longer raise its output. A transient from that state stayed there. The load became W 6 um, L 20 um and the tail half of the 0.5 uA copy, so the load's W/L is always above half of the tail copy's and the OTA can raise its output at any overdrive. The bench `overdrive` starts the core with its gates at ground and checks that it returns to nominal at every corner.

## Sequencer stopped after its first tap

In the whole-circuit bench the shift register of eb_seq stopped after the first tap at tt, and at ss_cold the step counter never reached its last step, so TEST_OK stayed low. The kit's flops were driven straight from a tester clock with 100 ns edges, and the simulator took steps of several nanoseconds across the clock edge, so each flop settled from the solver's guess rather than from its own delay. A clock buffer (sky130_fd_sc_hd__clkbuf_2) now drives the sequencer, and buffers take RST_N and TEST_EN. In the bench `top`, the clock has 2 ns edges whose PWL corners through and after each edge are breakpoints, and trtol is 1. All five taps and TEST_OK then pass at tt, ss_cold and ff_hot.

## BIAS_OK threshold at 75% of nominal

With the comparator's divider set on a stand-in core, the rising threshold in the bench `okthr` came out at 74.7% at tt. The core's PTAT share is about 10% of its current, twice the plan's 5%, so the replica voltage stands higher against a diode voltage than the divider assumed. The three small pnps of the threshold branch also left the threshold falling from 83% at ss_cold to 77% at ff_hot. One small pnp now sets VTH at a higher current density, which flattens the spread to about 3%, RREP is made of five units of the core's R2, and the divider was trimmed to 1 + 22.5 units under 6.8, giving 80.4% rising and 75.5% falling at tt.

## PTAT tap stuck at zero on a slow ramp

The first start-up of eb_ptat held its sense node low with a leakage device whose gate sat at ground. On a 10 ms ramp at ss_cold the sense node settled between 0.66 and 0.8 V and the tap stayed at 1 pA. Three long pfet_01v8_lvt in series, each in its own well, replaced it. They hold the sense node low while the cell is off and let it rise above 1.28 V once the cell runs.

## Core relaxing at ff, -40 C, high resistors, once the injector swung to ground

At ff, -40 C, 1.98 V with high resistors the release comparator's output SO stood at 0.57 V, so the injector (gate SO) conducted about 50 nA and held the core loop 5.3 mV off balance. An inverter pair from SO to the injector's gate was added so that the injector is fully off at the operating point. The core then relaxed with a period of about 7.5 us (bench op at that crossing, VB swinging between 0.65 and 1.8 V): as the OTA brought VG back after each kick, the comparator's quarter-unit tail lost to its pull-up chain, SO rose through the inverter's threshold and the injector fired again. The partly-on injector had hidden this. The comparator's tail became a half-unit copy (two unit fingers of the core pair), after which SO settles at 0.09 to 0.22 V at every corner and at that crossing, the injector's gate at under 1 mV, and the core holds still.

## BIAS_OK edges that the threshold bench could not see

The bench okthr took the last rising and falling edges of BIAS_OK and so could not see extra edges. Counted over the whole sweep, BIAS_OK rose for 176 ns at 28% of nominal at ss_cold, and at ff, -40 C with high resistors it fell, rose and fell again within 0.4 us at its falling threshold, so the bench reported 75.7% as the rising threshold. The comparator's second stage (M12, nfet_01v8) is driven by a first stage whose output can only rise to its tail node, under a regular threshold at low current and -40 C, so M12 became nfet_01v8_lvt of the same size. That removed both at the corners of the time, but on the extracted core and at sf and ss with typical passives the pulse came back. Two faults of the bench itself were behind it. The supply ramp couples the swept copy's gates above the rail, and a tenth of nominal took over 100 us to pull them down, so the whole mirror and the comparator's bias woke at once at about 40% of nominal, not along a slow sweep. The bench's 0.2 us time step also let the solver step over the hysteresis switch, which showed as chatter. The sweep now starts at nominal for 50 us, settles at a tenth and only then rises, the time step is 50 ns, and okthr counts the edges from 100 us on (row ok_edges). Every corner of signoff/bias.toml shows one rise and one fall. The real start-up shows one clean rise of BIAS_OK at ss_cold, sf_cold and tt (bench startup at 1.6 V). The abrupt wake-up in the bench's first 50 us still gives a pulse of about 0.1 us at -40 C with slow NMOS, which no real start-up of the core produces.

## Drift stretch, attempt 1: minimax ratio

The ratio R2/R1 was moved from 5:4 units (zero slope near 27 C) to 4:3 units of a shorter unit (1.41 um by 116.25 um), which balances the two ends of the bow at tt (-1.30% at -40 C, -1.40% at 85 C). The drift is 1.39% at tt, 2.08% at ss_cold and 2.44% at ff_hot (schematic, bench tempco), against 2.76% before. The resistor corners still tilt the bow by about 1% at one end, so the 1.5% stretch row stays unmet.

## Drift stretch, attempt 2: ratio swept off the whole units

R1 alone was scaled by 0.96, 0.98 and 1.02 against the 4:3 units on the schematic (bench tempco at tt, ss_cold and ff_hot, nominal circuit). The worst corner came out at 2.27%, 2.32% and 2.55%, against 2.44% for 4:3, so the ratio alone bottoms out near 2.25% with R1 about 3.5% shorter, as the hot end of ff_hot falls and the cold end of ss_cold rises. That ratio would also move the high-resistor corners, whose worst mismatch samples already reach 2.85% (ss_cold) and 2.82% (ff_cold_rhigh) with 4:3, towards the 3% row, so the whole-unit ratio stays. No ratio reaches 1.5%: the tilt of about 1% a resistor corner is a slope that every term of the current shares, and only a trim or a correction that tracks the resistor corner can take it out.

## Drift stretch, attempt 3: curvature branch

A curvature branch of the usual kind was tried on the schematic: at each of VA and VB a pnp unit fed by a unit finger of the core pair (a current flat in temperature), joined to the node through R3, so that a current in VT ln(I3 / I1) bends the core current up at both ends. R3 of about 0.5 and 1 Mohm and R1 scaled by 1.00 to 1.14 were run (bench tempco at tt, ss_cold and ff_hot, nominal circuit). The bow at tt fell from -1.30 and -1.40% at -40 and 85 C to -1.10 and -0.69% at best, but the tilt of each resistor corner grew with the branch, because R3 carries the same corner as R1 and R2. The best worst corner was 2.13% (R3 of 0.5 Mohm, R1 scaled by 1.04: 1.30% at tt, 2.13% at ss_cold, 2.14% at ff_hot), against 2.44% without the branch, so six more devices and their mismatch buy 0.3% and the 1.5% stretch stays out of reach. The branch was not adopted. With three attempts recorded, the analysis stands: the tilt of about 1% at one end for each resistor corner is shared by every term of the current, and only a trim removes it, so the stretch row stays printed as unmet at 2.44% (ff_hot, extracted core).

## Model current 41% off, its area ratio taken from the card

The first models/eb_bias.va held the area ratio N = 8 as a localparam. OpenVAF still puts a localparam on the model card, and ngspice reads card names regardless of case, so the fitted emission coefficient n = 1.015 was written into N as well, and the bench model read 41% at tt. N is now a macro of the equations and not a parameter, and tests/model.test shows that N= on the card sets only n.

## Model bench run at 1.8 V at every corner

The transistor deck of the bench model (benches/model_circuit.sp) first kept the `.param vdd=1.8` of the tempco deck it was taken from. In a deck bench signoff writes the corner's own line after the deck's, so the corner's value holds there, but a command bench includes its own deck as written, so the line overrode the corner's supply and ss and ff ran at 1.8 V, which showed as a 0.56% difference at ss_cold. The deck now takes vdd from the corner's header alone.

## Mirror block bench at a false solution

The block simulation of the mirror ratio first held VG with a feedback loop that set the copy of the core device to the fitted branch current. At ss_cold and -45 C it converged to VG = -514 V. The deck now sweeps VG and interpolates to the point where the copy carries the branch current.

## Sequencer flow stuck on one spacing error

At CORE_UTILIZATION = 35 the stock flow's detailed router spent 20 iterations (60 to 80 s) on one met3 spacing error between VSS and the pin of done. At 30 the router is clean after 3 iterations (7 s), so the flow uses 30.

## Mux layout under metal1's least area

The first layout of eb_mux failed DRC with 30 errors of m1.6 in KLayout and 90 of met1.6 in Magic (`signoff run signoff/mux.toml --only drc,lvs`). The kit's generator gives each device a gate contact at the top and at the bottom, and at L of 0.15 to 0.35 um the metal1 of a contact is 0.29 by 0.23 um (0.067 um2, against 0.083). The bottom contacts lay under a via1 pad and passed, the top ones, which carry no wire, did not. Each top contact now gets a metal1 patch 0.4 um wide, which leaves 0.16 um to the source and drain strips.

## Mux bench with no figure

The first benches/mux_ron.sp measured `avg par('v(in0) - v(atest)')` inside its control block, where ngspice has no par() and reported "no such vector", so every corner gave no value and signoff failed the row as an error. The drop is now a vector of its own (`let vdrop`) that meas averages.

## BIAS_OK held high through a supply dip

After a 1 ms ramp, the bench dip held the supply at 0.9 V for 50 us or at 1.0 V for 1 ms. The outputs fell to 7% (ss_cold, 0.9 V), 34% (ss_cold, 1.0 V), 17% (ff_cold_rhigh, 0.9 V) and 42% (tt, 0.9 V) of their value before the dip, and the buffered BIAS_OK stayed at the rail for the whole dip at each of these points (dip.false_ok_us 50.1 to 50.4 us for the short dip, 1000.4 us for the long one at ss_cold). The mirror and the comparator's bias copies did not collapse: at ss_cold and 1.0 V the replica node stood at 0.75 V against 0.80 V before the dip and the bias diode's gate (IB) at 0.67 V against 0.68 V, while each output's mirror node rose to 0.98 V, 20 mV under the supply, with the pin at 0.50 V. The outputs lost their current in the steering switches of eb_mux, whose gates see only the sagging supply, and the replica, which reached RREP with no switch, kept its current. The comparator's first stage had no headroom either (its tail node at the supply), so A stayed low and the flag high. The replica now reaches RREP through MS1 and MS2, a copy of an output's steering switch with its gates on the rails, so it loses its current with the outputs. The input pair's gate then falls, the pair regains headroom and the flag falls. On the extracted comparator the flag stays high for at most 0.7 us while an output is under 60% (rows ok_in_dip and ok_in_long_dip, `signoff sim signoff/bias.toml dip --corner tt,ss_cold,ff_hot,ff_cold_rhigh`).

## BIAS_OK lifted on a ramp by the drawn B net

The first extraction of eb_cmp failed ok_held_off at ss_cold with 0.34 V on the buffered BIAS_OK just after the supply passed 0.9 V (bench ok_off), against under 0.01 mV on the schematic. With the core held off, B floats, held down only by the leakage of M13. Its tracks lay beside C, PB and TAIL, which follow the supply on a ramp, and coupled 25 fF to them against 16 fF to VSS, so B rose to 0.2 to 0.45 V. The pull-up M4 then lagged, C stayed under the output inverter's threshold until the supply reached about 1.0 V, and BIAS_OK floated at a third of the supply. B's tracks and trunk now lie beside VSS (42 fF to VSS, 8 fF to all other nets together), and ok_held_off reads 0.03 mV at ss_cold on the extraction.

## Metal1 under its minimum area on short devices

The first DRC of eb_cmp (`signoff run signoff/cmp.toml`) found metal1 under 0.083 um2 (m1.6 in KLayout, met1.6 in Magic) at the gate contacts of every device of L 0.15 and 0.25 um that no riser reaches, and at both of M13's, whose gate is strapped in locali. The block script puts a 0.32 um square of metal1 on both gate contacts of every short device.

## Drift tail under mismatch: the split of the core pair

Over 300 mismatch samples of tempco at ss_cold (`signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300 -j 3`, core of single 12.5/20 fingers) the drift spread from 1.66 to 4.30%, mean 2.26% and sigma 0.26%, with sample 101 at 4.30% and sample 33 at 2.99%. Both samples were rerun from signoff's own decks and seeds with zero-volt probes in a copy of the extracted core, which leaves the random draws in place. Sample 101 had its core pair split by 1.16% (MP2 over MP1), an OTA offset of 2.85 mV and R2b 0.38% above R2a, and its 1x diode carried 21 nA at -40 C against 60 nA nominal. Sample 33 had a split of 1.39%, an offset of -0.55 mV and R2b 0.15% under R2a. Each error was then put alone into the nominal circuit, the split as a gate offset on MP2 (0.92 and 1.10 mV, from the pair's gm/ID of 12.7 per V at 27 C and 15.4 per V at -40 C), the offset as a source at the OTA input and the R2 error as a longer R2b. Against 2.08% nominal, the split alone gave 2.84% (sample 101) and 3.12% (sample 33), the offset alone 1.87%, the R2 error alone 2.12% and 2.07%, and all three together 4.12% and 2.99%, which reproduces the common move of the samples' outputs. The kit's pnp mismatch (0.22% of IS a unit) is worth under 0.1 mV. The split dominates, and the offset compounds it once the diode current at -40 C is small: the split of sample 101 halved with its full offset gave 2.49%, the offset halved with the full split 3.35%. The pair works at moderate inversion, and the kit's pfet_01v8_lvt ends at L = 20 um, so only more area at the same W/L halves the split.

## Drift tail, attempt 1: stacked core pair

Each unit finger of the core pair and its copies became a stack of two 25/20 devices, four times the area at the same W/L, drawn as two rows in the same columns. With the OTA tail at 0.25 uA the larger gate took the loop about 30 us longer to settle after the start-up, and the outputs were still 0.7% off their final value in tempco's window at 50 to 60 us, so the tail now takes the whole 0.5 uA copy. With the mirror schematic of that time, 300 samples at ss_cold spread from 1.68 to 2.69%, mean 2.22% and sigma 0.17%, at a nominal drift of 2.07% (`signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300 -j 3`).

## Mirror units of 7.5/12 against the stacked core

The first drawn mirror built every output from four 7.5/12 units, the W/L of the old copies. Its outputs came out 3.8% under a copy of the stacked core's side at ss_cold (bench mirror_ratio), and the nominal drift at ss_cold rose to 2.47% (bench tempco), because the ratio of narrow units to the stack falls by 0.2% at -40 C where a 30/12 device rises by 0.2%. Units of the core's own 25/20 device, two to an output, follow the old 30/12 within 0.01% at ss, -40 C, and gave 1.16%, 2.11% and 1.55% at tt, ss_cold and ff_hot.

## Drift tail, attempt 2: stacked core with the drawn mirror

With the drawn mirror of 25/20 units, 300 samples at ss_cold spread from 1.78 to 2.78%, mean 2.20% and sigma 0.14% (`signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300 -j 3`), so one sample stayed over 2.7%. That sample (24) had its stacked pair split by 1.03% at 27 C, about three sigma of the new pair, an offset of 0.43 mV and no R2 error, and its outputs spread by 0.3% at -40 C. The stacked pair and its copies also lift the hot end of the bow by about 1% at every corner (nominal -2.11% at -40 C and +0.96% at 85 C at ss_cold), so the cold end at ss_cold binds while the hot end has room.

## Model agreement with the stacked core

The bench model misses its 1% row at every corner (1.07% at ff_hot to 1.44% at ss_cold, at 85 C) on the stacked core with the 25/20 mirror units (`signoff sim signoff/bias.toml model -j 3`). The model holds the mirror ratio at its 27 C value, and the ratio of the 25/20 outputs to the stacked core's side now rises by 0.14 to 0.20% at -45 C and by 0.7 to 0.9% at 90 C (bench model_mirror), where single devices on both sides kept it within 0.1%. About a third of the error at ss_cold is the loop still settling at 85 C in the 50 to 60 us window of the transistor deck (0.43% from its value at 200 us). Stacked output units would follow the core within 0.3% but move the nominal drift at ss_cold up by about 0.4%, so the outputs stay single 25/20 devices and the model needs the ratio's own temperature dependence.

## Drift tail, attempt 3: R1 4% longer

R1 became three units and a 14 um piece of the same width, 4% longer, which tilts the bow back by the lift of the stacked pair. The nominal drift is 0.97% at tt, 1.92% at ss_cold and 1.77% at ff_hot (bench tempco), against 1.40%, 2.08% and 2.44% for the core of single fingers. Over 300 samples (`make records`) the worst drift is 1.41% at tt, 2.44% at ss_cold and 2.12% at ff_hot, so every sample is within 2.7%, and sample 24 of ss_cold, the worst of attempt 2, moved from 2.78% to 2.44%.

## Drift and model read before the stacked core had settled

With the stacked core pair on VG, the loop settles slowly at 85 C: at 50 to 60 us after the 10 us ramp, the window of tempco, line and the model's transistor deck, the outputs still stood 0.23% (ff_hot) to 0.49% (ss_cold) over their value at 400 us, with VB 1.1 mV over VA against 0.3 mV settled; by 140 us they were within 0.0001% (a deck reading IBIAS0 in three windows at -40, 27 and 85 C at the four corners). So the 85 C points of tempco read high, and the model, which keeps its mirror ratio fixed, missed its 1% row at 85 C (0.46 to 0.66% once the ratio's slope was in the model). The three benches now run to 150 us and read from 140 us, and the model takes the mirror ratio's own temperature coefficients (m_tc1, m_tc2, fitted through the three block temperatures like the resistors). model_agreement is 0.25 to 0.29% and the nominal drift 0.96%, 1.88%, 1.98% and 1.82% at tt, ss_cold, ff_hot and ff_cold_rhigh (`signoff sim signoff/bias.toml tempco line model --samples 0`).

## Core latched at ten times nominal on slow supply ramps

During a 1 ms ramp at ff_cold_rhigh every output reached 11.5 times its final value (9.8 uA) for 185 us while the supply rose through 1.04 to 1.34 V, and BIAS_OK was high for 135 us of it (`signoff sim signoff/bias.toml ramp --corner ff_cold_rhigh --at ramp_us=1000`, 1151.6%). 10 ms ramps and a power cycle did the same at ss_cold and ff_cold_rhigh. The OTA's tail was a copy of VG, so it grew with the core's current until the L = 20 um load could no longer carry its half at the headroom left, and the OTA pulled VG further down. The tail now comes from eb_ptat, two copies of the PTAT tap's own device, which no state of the core can raise, and the mirror's tail copy is gone. The same ramps then peaked at 100.4 to 110.8% at the four corners of that time. The planted fault tail_copy feeds the tail from a copy of VG again and is caught by ramp_overshoot_1ms.

## Outputs at two to three times nominal after a 10 us ramp

With the PTAT-fed tail the 10 us ramp still peaked at 198% (ss_cold) to 327% (ff_cold_rhigh), and BIAS_OK was high for up to 22 us of it. The injector pulled VG through its operating point at 0.1 to 0.5 V/us, the release, which follows VA, lagged VG by about 0.5 us, so VG undershot by 45 to 100 mV, and the OTA's small tail slewed the large gate back at only 3 to 4 mV/us. The injector now has two speeds. A strong path acts only while a copy of VG against a tenth of the tail shows the core under about a tenth of nominal, and after that a gentle path of 1.5 times the tail brings VG the rest of the way, so the release catches it. The 10 us ramp peaks at 104.1% at worst (ff_cold_rhigh). A gentle path of one tail gave t90 up to 16.4 us, two tails 106%, and a detector copy of W 2 um 124% at ff_cold_rhigh.

## Overdrive and false state slow to recover with a fixed tail

With the tail fixed, a VG started at ground (benches overdrive and false_state) climbed back at about 8 mV/us, so overdrive still read 36.8 uA at tt at the end of its window and false_state 22.7 uA. The second failed no row only because false_state_start has a lower limit alone. A recovery path was added: when VB nears the rail the OTA's tail node rises, MBS drives a diode MBD whose copy MBU (W 8 um) lifts VG at tens of microamperes, and at the operating point, with the tail node under 0.25 V, it is off. Both benches now settle at nominal within 6 to 16 us at every corner.

## Release comparator's output high at fs, 85 C

Over 30 mismatch samples of tempco at fs_hot 4 failed at 85 C, with INJ at up to 0.114 V and the loop off balance for over a millisecond. At fs, 1.98 V, 85 C, VA is only about 0.5 V, and the W 1 L 4 pair with its tail carried about 80 nA, about what the ten-device L = 20 um pull-up chain sourced, so SO stood at up to 0.86 V. The pair became W 4 L 2 and its mirror and tail W 4 L 4, the pull-up chain was removed, and a device on the bias-present inverter's output (MVF) holds the injector on while the core carries under about a quarter of nominal, which the chain used to ensure. Over 100 samples at fs_hot the drift is 0.95 to 1.61% and INJ at most 0.07 mV (`signoff sim signoff/bias.toml tempco --corner fs_hot --samples 100`). A PMOS-input pair was tried first and dropped, because it cannot release below about 1.5 V of supply at cold.

## BIAS_OK thresholds spread by the comparator's offset

Over 30 mismatch samples at tt, ss_cold, ff_hot and ff_cold_rhigh the rising threshold spanned 74.5 to 84.5% and the falling 70.0 to 79.2% (`signoff sim signoff/bias.toml okthr --samples 30`), already with okthr measuring against the same instance's own current. A copy of the bench that split each sample's share into its terms at the edges gave sigmas of 1.1 points for the comparator's offset, 0.9 for the core's current, 0.4 for the replica against the output and under 0.2 for RREP, VBE and the divider, at ff_hot. The worst sample (ff_hot, 74.85% rising) was rerun as the nominal circuit with one of its errors at a time: its offset of -14.5 mV at M8's gate alone gave 74.75%, and every other error moved the threshold by under 0.3 points. The input pair (pfet_01v8_lvt 4/2, about 5.4 mV sigma) became 16/8. The 0.35 um divider weighed under 0.1% and kept its width.

## BIAS_OK threshold falling with temperature after the larger pair

With the 16/8 pair the threshold fell from 81.8% at ss_cold to 76.9% at ff_hot, because Q1's VBE, at the current of the mirror's 0.25 uA copy, fell faster with temperature than RREP's drop. M20, a 2/4 copy of the comparator's bias, adds about 1 uA to Q1, which flattens the slope, and the divider was re-centred (R1 six units of 94.465 um, R2 30.535 um, R3 sixteen units of 92.405 um). The spread of the rising threshold over the corners fell from 4.9 points to about 1.

## BIAS_OK pulses on a fast start-up with a slow comparator bias

With M20 at 4/8 and the first-stage load at 4/8, BIAS_OK rose at 66% of final and fell again during the 10 us ramp at ff_hot and tt at 1.6 V, and on the extraction at tt it rose, fell and rose. The larger gates slowed PB and ND, so the first stage was still starved, its output A low and B high, when PRESENT rose. M20 and the load went back to 2/4.

## Divider ends off the grid

Magic's GDS output reported four problems on the first redrawn comparator: with divider units of 91.64 um the via1 cuts at their ends came out 0.255 um wide, since the end at half the length plus the head fell half-way between grid points. Every unit length is now chosen so that both ends land on the 5 nm grid.

## PTAT tap's OTA offset of several millivolts

Over 30 mismatch samples at ss_cold and at the sf and fs crossings the tap's OTA offset spread from -7.6 to +8.7 mV (sigma 3.8 to 4.5 mV) against a PTAT voltage of 42 to 60 mV, so the tap current moved by up to 19% and reached 0.090 uA at ss_cold, under the tester's 0.1 uA floor (`signoff sim signoff/crossings.toml lstb --corner sf_cold,fs_cold,sf_hot,fs_hot --samples 30`). A fit of the offset against each finger's threshold shift gave 3.8 mV sigma from the load mirror M3/M4 (pfet_01v8_lvt 1/4) and 2.7 mV from the pair (4/2), and the worst sample's load shifts alone gave 6.5 of its 8.7 mV. The load became 2.5/20 and the pair 20/8. A weaker load let the tap latch at about 11 uA under mismatch, since it could not carry half of a tail that grows with the tap's current, so each side of the load keeps at least the W/L of the tail's source M6. The tail was halved and C1 grew to 25 by 25 um to keep the loop's margin (58 to 67 deg). The offset sigma is now 0.8 to 1.0 mV and the tap at ss_cold 0.110 to 0.174 uA over 30 samples. The same runs showed that lstb's check of the tap's state, A and B within 5 mV, took 7 of 30 working samples for a false state, and it now judges the tap by its gate near the supply or its current near zero.

## Core loop's margin read low through the PTAT tap

Once the core's OTA tail came from eb_ptat, lstb read the core loop's margin at 63 deg at ss_cold, and 52 deg after the tap's OTA was resized (46.5 deg in one of 30 samples at sf_cold). lstb injected into both loops in the same AC pass, and the tap's loop, which crosses at 45 to 60 kHz near the core's 26 to 38 kHz, reached the core's OTA through ITAIL. With one injection to a pass the core loop reads 82 to 85 deg at every corner, as it did before the tail moved.

## BIAS_OK pulse at start-up once the core started faster

With the two-speed injector and the larger comparator pair together, the locked row ok_after_outputs read -0.17 us at tt (`signoff sim signoff/bias.toml startup --corner tt --at vdd=1.6`), and BIAS_OK rose twice during the 10 us ramp at tt, ss_cold and ff_cold_rhigh (at tt it rose at 12.35 us with the outputs at 57%, fell at 13.2 us and rose again at 15.7 us). Each change had met the row alone. While the comparator's first stage is still starved its output A stays low and B high, so BIAS_OK follows B as soon as PRESENT rises, and the faster core brought PRESENT up about a microsecond before A. PRESENT's pull-up MB2P is now fed by MB2S, a small copy of VG, and charges a 12 by 12 um MIM capacitor CP, so PRESENT rises 3.7 to 6.9 us after the detector trips and still falls at once through MB2N. BIAS_OK now rises once at every corner, 3.8 us or more after the outputs pass 60%.

## Injector released late on a slow ramp at -40 C

Over 50 mismatch samples of a 1 ms ramp at ff_cold_rhigh the outputs peaked at up to 137% of final (design review R17). The release comparator's output SO fell when VA reached its release level at about 0.93 V of supply, but the injector drive, two inverters of regular-threshold devices, did not switch until 1.01 V, 31 to 41 us later, and the gentle injector kept pulling VG down meanwhile (lag 36.7 us at ff_cold_rhigh and 6.7 us at ss_cold, `signoff sim signoff/bias.toml ramp --at ramp_us=1000`). The first inverter (MV1) now has an lvt pull-up of 0.42/1 over a regular-threshold pull-down of 0.42/4. Its threshold sits high, so it switches within about 1 us at 0.93 V and -40 C, and still reads SO at 0.86 V (fs_hot) as released. The lag is 0.5 to 0.9 us at every corner and the 1 ms ramp stays within 101.4% over 30 samples at ff_cold_rhigh and ss_cold.

## Release lag read as negative, then not at all on the 10 us ramp

The bench ramp first took the release at SO's fall through half of the supply. The new drive trips before SO gets there, so the lag read -0.12 us, which signoff fails against a lone maximum. Taken at 90% of the supply it is positive, but on the 10 us ramp SO never comes within 10% of the supply before the release, the measure found no crossing and voided every 10 us run. The lag is now measured on ramps of 100 us and longer only, and its row reads the 1 ms ramp.

## BIAS_OK held high in a shallow dip by a floating threshold

In a 50 us dip of the supply to 1.05 V at ss_cold every output sat at 50 to 52% while the buffered BIAS_OK stayed high for 20.4 us (design review R18). The replica was not the cause: it fell to 59% with the outputs. The falling threshold reached the gate of M7 through nfet_01v8_lvt pass switches whose gate, OUT at the supply, passes only about 0.6 V, so at 1.05 V they were off and VTH floated. The supply step coupled VTH from 0.61 to 0.40 V, under the replica's voltage, and it crept back on leakage until it passed the replica about 20 us into the dip. VTH is now a fixed tap of the divider with no switch in its path, and the hysteresis is a fifth resistor R5 under R3, shorted to ground by M16 (nfet_01v8 1/0.5) while OUT is high, which has its full gate drive at any supply at which OUT is high. R5's length gives the same two tap ratios as before. Over the sweep from 0.9 to 1.2 V at every corner BIAS_OK now stays high for 3.6 us at most while an output is under 60%.

## Kick units beyond the model's length

The small kick of eb_ptat was first one nfet_01v8 of L = 20 um in series. At ss_cold the operating point failed with it, while a unit of 19 um solved, near the upper end of the kit's binned lengths for that device. The kick is three units of 18 um in series.

## Wake-up after a long power-down took its start from a drifted OTA

The first design with power-down in every block peaked at 169.7% of final on waking after 1 ms of power-down at ff_cold_rhigh, and the 10 us ramp held in power-down at 136% at ss_cold (`signoff sim signoff/bias.toml wake --at pd_us=1000` and `wake --at pd_ramp=1`, on the merged schematics). Two causes were measured. In power-down the tap's OTA mirror node D1 floated, and over a long power-down it leaked up towards the supply, so on waking the mirror started off and the tap's GO, with it the core's OTA tail ITAIL, ran 1.75 to 5.9 times its final value until the OTA caught up; the core then slewed VG past its point. And in the drawn core the detector's node DET, wired across the cell (31.8 fF extracted), held the strong injector path on for longer than the schematic did. The tap now holds D1 at the supply in power-down (M24), ties the tail bias NB to ground (M25) and joins D1 to GO while its kick runs (M23), so that every wake-up starts from the same state; the core's DET and VREF are drawn short. The greatest output on waking is now 100.8% at most after 1 us, 10 us and 1 ms of power-down and 102.3% from the ramp held in power-down (wake at every corner, on commit ed044d0; with the larger gentle path of the next note, 105.3% and 106.1%).

## Lower detector trip slowed the start-up

While the wake-up overshoot was being chased, the detector that ends the strong injector path was moved to trip near a tenth of nominal (MSINK and MCOPY resized). It cut the strong path short on the supply ramp as well, and the gentle path then had to carry VG most of the way: the start-up from the 10 us ramp took about 4 us longer (startup_t90 17.4 us at fs_hot and startup_ok 27.9 us at ss_cold, and one of 30 samples of mc at ss_cold took 20.8 us against the 20 us row). The short DET wire alone held the wake-up overshoot, so the detector went back to MSINK 0.42/16 and MCOPY 4/8 (trip near 0.23 of nominal): startup_t90 15.4 us, startup_ok 24.3 us and mc_start 14.0 us at worst (commit ed044d0), which the next note shortens.

## Start-up slowed by the small tap kick

With power-down in every block the start-up from the 10 us ramp took 15.4 us at fs_hot (`signoff sim signoff/bias.toml startup --at vdd=1.6`, commit ed044d0) against 8.2 us at worst before, and 18.8 us in one of 10 mismatch samples at fs_hot, close to the 20 us row. The tap's kick of about 1 uA (the fix for R21) starts the tap, and the core's OTA tail with it, only near the end of the ramp. The detector, whose sink is a copy of that tail, then trips late, and after the strong path the gentle path of 1.5 tails took 8 us to bring VG the last 110 mV. The gentle path MIW is now twice the tail (W 4 um against 3): the start-up takes 10.4 us at worst and 12.4 us in that sample, and the 10 us ramp peaks at 108.2% against 103.5%. A higher detector trip (MCOPY of 3/8 or 2/8) gained under 1 us and was not kept.

## No restart after a power cycle at the cold crossings

A power cycle (1 ms ramp to 1.6 V, down to zero at 1 V/ms, 0.2 ms at zero, up again) at the sf_cold crossing left every output at about 5 pA (`signoff sim signoff/crossings.toml ramp --corner sf_cold,fs_cold,sf_hot,fs_hot --samples 10 --at ramp_us=1000`, commit 8c72d35; the same at ed044d0), and over 30 mismatch samples of the cycle 27 did not restart at sf_cold, 10 at ss_cold_rlow and 1 at ss_cold_typ (commit 86882e5). The first ramp started normally. After the fall the tap's gate GATE had been coupled to -0.24 V, and on the second ramp the tap came up near off, with GATE 0.45 V under the supply: its sense device M8 still carried about as much as the long pull-down chain, so SENSE stood at 0.64 V, and the kick gate's pull-ups, two regular-threshold pfets in series (M15 for power-down, added in this step, and M12), did not conduct at -40 C, so KICK stayed low. With the tap near off the core's tail, and with it both injector paths, carried almost nothing.

Three changes were tried, and none is kept. With M12 and M15 both pfet_01v8_lvt (commit 687462a) the nominal cycle at sf_cold restarted at 103.9%, but the kick fired at a lower supply at the hot corners, the core's release on the 1 ms ramp at fs_hot came at 0.86 V of supply, where VA nears VREF at the ramp's slow rate and SO falls over a few microseconds, and injector_release_lag read 3.40 us at fs_hot and 2.20 us at ff_hot against its 2 us, while the power-down leakage at fs_hot rose from 74 to 135 nA. With M12 alone lvt (commit 5d866bc) fs_hot read 3.36 us, and 3 of 10 mismatch samples of the cycle at sf_cold still did not restart within the run: SENSE came up at 0.7 V, where M13 conducts as well and KICK stood at mid-rail. A weaker M13 (L 4 um) beside it, on the extracted netlist edited, gave 3.04 us at fs_hot and left that sample unrestarted. SENSE's pull-down chain, three pfets with their gates at ground, cannot take SENSE below about their threshold, so a tap left near off holds SENSE at mid-rail; the cure is a sense that reaches ground, or a kick that does not rely on SENSE's level, together with a release that is fast on a slowly rising supply. The power cycle at the cold crossings stays a listed miss in signoff/pending.

## BIAS_OK high for 5.4 us in a dip to 1.1 V at sf, -40 C

In the dips swept from 0.9 to 1.2 V at the eleven crossings, a 50 us dip to 1.1 V at sf_cold kept BIAS_OK high for 5.41 us while an output was under 60%, over the 5 us of ok_in_dip (`signoff sim signoff/crossings.toml dip --at dip_v=0.9,...,1.2`, commit 6399a90). Probed once with its nodes written: the supply's step down couples the threshold VTH from 0.607 to 0.415 V, under the replica's level, and VTH returns through the divider's megohms over about 5 us; at 1.1 V the outputs fall under 60% at once, so the whole recovery counts. This is what is left of R18's cause, with VTH now held by the divider rather than floating. No fix was tried in this step; it is listed in signoff/pending as dip_sf_cold.
