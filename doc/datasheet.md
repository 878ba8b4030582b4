# escort-bias: 1 uA temperature-stable bias reference

escort-bias is a bias current reference for the analog blocks of a low-power radio, in SKY130 (sky130A) at transistor level. It sources four cascoded currents of about 1 uA that stay within 3% of their 27 C value from -40 to 85 C, over supplies of 1.6 to 1.98 V. The core is a Banba current-sum reference whose PTAT part cancels both the VBE slope and the temperature coefficient of its own res_xhigh_po resistors. The IP also has a start-up circuit, a bias-good flag (BIAS_OK), a power-down input (PD) that takes the supply current to about 1 nA, and a tester mode in which a small sequencer steers each output, and then a PTAT tap, to an analog test pin (ATEST). No trim is needed for the specification's rows.

## Block diagram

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

| Block | Function |
|---|---|
| eb_core | Banba core: OTA with an nfet_01v8_lvt pair, pnp_05v5 diodes of area ratio 8, R1 in series with the 8x diode, R2a and R2b across the two branches, two-speed start-up that releases on diode conduction, bias-present detector (PRESENT), power-down holds |
| eb_mirror | cascoded pfet_01v8_lvt mirror from VG: four outputs, a replica for the comparator, bias copies for the comparator, cascode bias, held off in power-down |
| eb_ptat | PTAT tap of 0.14 to 0.39 uA for the tester, with its own OTA and a small start-up kick gated by PD; two more copies of its device give the core's OTA tail |
| eb_cmp | two-stage comparator with hysteresis: the replica current, through a copy of an output's steering switch, across RREP against a fraction of a VBE, gated by PRESENT, with a reference-free pull-down |
| eb_mux | five steering cells of transmission gates |
| eb_seq | tester sequencer in sky130_fd_sc_hd cells |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.98 V |
| VSS | supply | ground |
| IBIAS0 to IBIAS3 | output | sourced bias currents, about 1 uA, into loads from 0 to 1.0 V at 1.6 V supply |
| ATEST | analog | carries the selected tap in tester mode; the tester holds it at 0.5 V |
| BIAS_OK | output | high once the replica exceeds 80% of nominal current, low again below 75%, with the supply above 0.9 V; below that it can read high with every output off, as while the supply returns after a power cycle |
| TEST_EN | input | tester mode; low in normal operation, when ATEST is disconnected |
| TCK | input | tester clock, 100 kHz nominal, 1 MHz at most |
| RST_N | input | asynchronous reset of the sequencer, active low |
| TEST_OK | output | high after a completed sequence in which BIAS_OK was high at every step |
| PD | input | power-down, 1.8 V CMOS levels, high for off; low in normal operation |

## Electrical characteristics

Every output is sunk into 0.5 V through 10 kohm, and no trim is applied. The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, resistors and capacitors high), ff_hot (1.98 V, 85 C, low), ff_cold_rhigh (ff, 1.98 V, -40 C, high) and fs_hot (fs, 1.98 V, 85 C). Minimum and maximum are over those corners unless the conditions say otherwise, and typical is tt. The source column says which netlists the figure comes from: "extracted" is the extraction of every analog block (eb_core, eb_mirror, eb_ptat, eb_cmp and eb_mux), "model" is models/eb_bias.va. The run column names the testbench of `signoff run signoff/bias.toml` (make check; the figures here come from `signoff sim signoff/bias.toml` runs of its analog benches at their rows' corners on commit 8c72d35, the same decks, netlists and seeds that signoff run uses), or of the make target given.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Output current, each output | 27 C at tt, corner temperature elsewhere | 0.844 | 0.998 | 1.161 | uA | extracted | op |
| Drift from the 27 C value | -40 to 85 C, largest move of any output | | 1.09 | 2.01 | % | extracted | tempco |
| Drift, each of 30 mismatch samples | -40 to 85 C, at every corner | | | 2.37 | % | extracted | tempco |
| Drift, each of 300 mismatch samples | -40 to 85 C, at tt, ss_cold and ff_hot (100 samples at fs_hot) | | | 2.65 | % | extracted | make records (tempco) |
| Line regulation | 1.6 to 1.98 V, largest move of any output | | 0.48 | 0.65 | % | extracted | line |
| Output compliance | IBIAS0 from 0.5 to 1.0 V | | 0.03 | 0.07 | % | extracted | make plots (compliance) |
| Output-to-output mismatch, sigma | IBIAS0 against IBIAS1, 1.6 V, ss, -40 C, 30 samples | | | 0.67 | % | extracted | mc |
| Output-to-output mismatch, sigma | as above, 300 samples | | | 0.66 | % | extracted | make records (mc) |
| Supply current | outputs at 0.5 V, TEST_EN low, PD low | 10.5 | 13.3 | 16.4 | uA | extracted | op |
| Start-up, last output at 90% | after a 10 us ramp from 0 to 1.6 V | | 9.14 | 10.4 | us | extracted | startup |
| Start-up, 30 mismatch samples | as above, ss, -40 C | | | 12.2 | us | extracted | mc |
| Settling, every output within 1% | after a 10 us ramp to the corner's supply | | 14.2 | 28.9 | us | extracted | settle |
| Settling, every output within 0.1% | as above | | 26.0 | 52.1 | us | extracted | settle |
| Greatest output over final | supply ramped from zero in 10 us, 1 ms or 10 ms, or cycled through zero | | | 108.2 | % | extracted | ramp |
| BIAS_OK asserted | from the start of the 10 us ramp to 1.6 V | 20.7 | 21.7 | 23.4 | us | extracted | startup |
| BIAS_OK after every output passes 60% | same ramp | 3.17 | 4.06 | 4.63 | us | extracted | startup |
| BIAS_OK high while an output is under 60% | after a 1 ms ramp, a dip for 50 us to any level from 0.9 to 1.2 V in steps of 25 mV, or to 1.0 V for 1 ms | | | 4.40 | us | extracted | dip |
| BIAS_OK rising threshold | mirror swept up, share of the instance's own current | 79.5 | 80.5 | 80.5 | % | extracted | okthr |
| BIAS_OK rising threshold, 30 mismatch samples | ss_cold and ff_hot | 77.6 | | 82.6 | % | extracted | okthr |
| BIAS_OK falling threshold | mirror swept down | 74.5 | 75.5 | 75.5 | % | extracted | okthr |
| BIAS_OK falling threshold, 30 mismatch samples | ss_cold and ff_hot | 72.9 | | 77.4 | % | extracted | okthr |
| Bias-present level | mirror swept up | 28.7 | 31.0 | 38.9 | % | extracted | okthr |
| Phase margin, core loop | | 82.0 | 83.6 | 84.8 | deg | extracted | lstb |
| Phase margin, PTAT tap loop | | 57.8 | 61.7 | 66.3 | deg | extracted | lstb |
| Supply current in power-down | PD high, TEST_EN low, TCK stopped; the larger of an operating point and 1 ms of transient | 0.72 | 1.05 | 74.4 | nA | extracted | pd |
| Output current in power-down | each output into 0.5 V, PD high | | 0.005 | 0.006 | nA | extracted | pd |
| BIAS_OK low after PD rises | under 10% of the supply, after 1 ms ramp and settling | 0.009 | 0.011 | 0.013 | us | extracted | wake |
| Wake-up, every output at 90% of its value before power-down | after PD falls, power-down of 1 us, 10 us or 1 ms | 5.86 | 8.7 to 17.5 | 17.5 | us | extracted | wake |
| Wake-up, every output at 90% | PD high through the 10 us ramp and 50 us after it | 6.15 | 12.7 | 12.7 | us | extracted | wake (pd_ramp=1) |
| BIAS_OK asserted on wake-up | after PD falls, power-down of 1 us, 10 us or 1 ms | 9.89 | 12.1 to 12.2 | 15.6 | us | extracted | wake |
| BIAS_OK on wake-up after every output passes 60% | same | 5.76 | 6.1 to 6.6 | 7.80 | us | extracted | wake |
| Greatest output over final on wake-up | power-down of 1 us, 10 us or 1 ms, or held through the ramp | | 100.0 | 106.1 | % | extracted | wake |
| PTAT tap through ATEST | tester mode, ATEST at 0.5 V | 0.141 | 0.247 | 0.395 | uA | extracted | top |
| Model against the transistors | -40 to 85 C, largest difference as a share of the 27 C current | | 0.34 | 0.44 | % | model and extracted | model |

The start-up rows run at 1.6 V at every corner, so the typical start-up is tt at 1.6 V. Start-up at 1.5 V, a stretch row, takes 11.6 us at most, and BIAS_OK then asserts within 24.3 us (startup). The drift of 1.5% that the specification gives as a stretch is not met: the worst corner reaches 2.01%, and meeting 1.5% would need a trim of the tilt that each resistor corner gives the bow. At the process skews sf and fs, outside the corners above, the BIAS_OK thresholds move by about 1.8 points and leave their windows in some mismatch samples (design review N9). After a power cycle at -40 C (the supply back from zero after about 0.2 ms and rising over about 1 ms) the reference can stay off, or restart long after the supply has settled, at the slow, sf and typical processes; with the supply above 0.9 V BIAS_OK stays low until it does (ramp with cycle=1, power_cycle_cold among the open items of the README).

In power-down the supply current is leakage: about 1 nA at 27 C and at -40 C, 30.4 nA at ff_hot and 74.4 nA at fs_hot (pd). The wake-up time depends on the length of the power-down at some corners (17.5 us after 1 us against 8.7 us after 1 ms at tt, 14.1 against 9.6 us at ff_hot), and every figure is within the 20 us of its row (wake, design review N16). The gentle start-up path is twice the OTA's tail, which brings the start-up from the supply ramp to 10.4 us at worst; with 1.5 tails it had taken 15.4 us, since the PTAT tap's small kick starts the core's OTA tail late in the ramp (design review N15).

## Typical characteristics

Output current against temperature at each corner (`make plots`). The points are the testbench tempco on the extracted core, and the lines the model in 1 C steps with the card fitted at that corner (`make records`):

![IBIAS0 against temperature](plot_temperature.png)

Start-up on the 10 us supply ramp at each corner, with the supply at the corner's own value (1.6 V at ss_cold, 1.8 V at tt, 1.98 V at ff_hot and ff_cold_rhigh). Solid lines are IBIAS0 and dashed lines the buffered BIAS_OK:

![start-up on the 10 us ramp](plot_startup.png)

Output against a supply ramped from 0 to 1.98 V over 2 ms:

![IBIAS0 against supply](plot_supply.png)

Output against the voltage of its own pin, the other outputs at 0.5 V, at each corner's supply:

![IBIAS0 against its voltage](plot_compliance.png)

Spread of the output-to-output difference over 300 mismatch samples at 1.6 V, ss, -40 C (the testbench mc, `make records`):

![mismatch spread](plot_mismatch.png)

## Circuit

### Core

The core pair (MP1 and MP2, four pfet_01v8_lvt fingers a side, each a stack of two 25/20 um devices) feeds the two diode nodes VA and VB. The stack gives each side four times the area of a single 12.5/20 finger at the same W/L, which halves the split between the sides, the error that sets the drift of a mismatch sample at cold. Q1 is one pnp_05v5 unit at VA, and Q8 is eight units in series with R1 (three res_xhigh_po units of 1.41 by 116.25 um and a 14 um piece) at VB. R2a and R2b, four units each, lie across the two branches. The OTA holds VA and VB equal, so R1 carries VT ln 8 and each branch carries VT ln 8 / R1 + VBE / R2. The ratio of R2 to R1 is set so that the PTAT part cancels both the VBE slope and the positive temperature coefficient of the resistors, with equal ends of the remaining bow at -40 and 85 C.

The OTA's tail comes from the PTAT tap (two copies of its device, 0.28 to 0.78 uA over the corners). No state of the core can raise it, so the OTA's load always carries its half and the core cannot latch at a high current while the supply rises slowly.

The start-up pulls VG down through an injector until VA passes VREF, the VBE of four pnps fed at 1/50 of the unit current. The injector has two paths. A strong one, ten times the tail current, acts only while a copy of VG against a copy of the tail (DET) shows the core under about a quarter of nominal, and a gentle one of twice the tail then brings VG the rest of the way, slowly enough for the release to catch it before VG passes its operating point. Both are bounded currents, so a wake-up at full supply slews VG no faster than a supply ramp does. DET and VREF are drawn on short tracks away from VG, because their wiring capacitance delayed the strong path's end and the release. The bias-present detector holds the injector on while the core carries under about a quarter of nominal. The injector is driven through an inverter pair so that it is fully off at the operating point. The first inverter has an lvt pull-up over a long regular-threshold pull-down, which switches within about 1 us of the release at 0.93 V and -40 C and still reads the release comparator's highest output at fs, 85 C as released. When the OTA's output is driven to the rail (VB at the supply), its tail node rises and a recovery path lifts VG, so the core returns from an overdriven or false state within about 16 us.

PRESENT gates BIAS_OK. Its last inverter charges a MIM capacitor through a pull-up fed by a small copy of VG, so PRESENT rises 3.7 to 6.9 us after the detector trips, once the comparator has settled, and falls at once when the bias is lost.

![eb_core schematic](eb_core_schematic.png)

### Output mirror

Each output and the replica is two units of the core's 25/20 device, so the mirror follows the core over temperature and process, and the copies for the comparator are units of the same device. Every copy has a cascode in weak inversion from VCAS. In power-down VCAS is pulled to VDD and the bias node NB to ground, and the inner node of each output and of the replica is pulled to ground, so that each cascode blocks the off current of its copy under a reverse gate bias.

![eb_mirror schematic](eb_mirror_schematic.png)

### PTAT tap

The tap holds a small 1:8 pnp pair at equal emitter voltages with its own OTA, so RP (four res_xhigh_po units) carries VT ln 8 and the tap current rises with temperature. The OTA's pair is 20/8 and its load 2.5/20, which keeps its offset near 1 mV sigma against a PTAT voltage of 42 to 60 mV. A start-up with its own sense and kick needs no current from the core. The kick is a current of about 1 uA (three 0.42/18 um devices in series), and while it runs the OTA's mirror node D1 is joined to GO, so the OTA starts balanced at the gate's level. Two more copies of the tap's device feed the core's OTA tail.

![eb_ptat schematic](eb_ptat_schematic.png)

### Comparator

The replica current flows through MS1 and MS2, a copy of an output's steering switch with the sizes of eb_mux's output gates, before it reaches RREP. When a sagging supply starves the outputs at their switches, the replica loses its current with them, and BIAS_OK falls at the comparator's falling threshold. The sizes of MS1 and MS2 must follow those of eb_mux's output gates. The input pair is 16/8 and its load 8/4 in a cross-quad, since their offset set much of the thresholds' spread under mismatch, and M20 adds about 1 uA to the VBE branch so that the fraction of VBE falls with temperature as RREP's drop does. The threshold VTH is a fixed tap of the divider with no switch in its path. The hysteresis is a fifth divider resistor, R5, which M16 shorts to ground while OUT is high. A switch on ground keeps its full gate drive at any supply at which OUT is high, so the threshold stays defined in a shallow brown-out.

![eb_cmp schematic](eb_cmp_schematic.png)

### Power-down

PD high turns every branch off and holds every node that sets a current at a rail, so that each wake-up starts from one state whatever the length of the power-down. In eb_core VG is pulled to VDD, which turns off the core pair and every copy of it, the injector's last stage is a NOR of its drive and PD, ITAIL is pulled to VSS and DET to VDD, and PRESENT is pulled to ground at once, so BIAS_OK falls within about 15 ns. In eb_ptat GATE is pulled to VDD, the kick's inverter is gated by PD in series, SENSE and NB are pulled to ground and D1 to VDD. eb_mirror pulls VCAS to VDD and its copies' inner nodes to ground, as above. The comparator is unbiased with the mirror and its output is held low by PRESENT. Every hold is gated in series or acts on a node whose driver is off, so no hold fights a driver.

On PD's fall the circuit starts as on a power-up with the supply already at its value: the PTAT tap wakes through its own kick, the core's injector acts until VA passes the release level, and PRESENT and BIAS_OK follow. The sequencer and the steering cells are unchanged, so in tester mode with PD high every step reads BIAS_OK low and TEST_OK stays low.

### Steering cells

![eb_mux schematic](eb_mux_schematic.png)

## Layout

Every analog block is drawn in Magic by its own script in layout/, with the kit's device generators and pnp cells. Each shows zero DRC errors in KLayout and Magic and an LVS match in netgen in its configuration (signoff/core.toml, mirror.toml, ptat.toml, cmp.toml, mux.toml), and the whole-circuit figures above are taken on their extractions.

| Block | Size (um) | Matching |
|---|---|---|
| eb_core | 383 by 184 | Q1 in the centre of the eight Q8 units in a 5x5 array with a ring of dummies; thirteen resistor units in one interdigitated column with a dummy at each end; the core pair and its copies in two common-centroid rows of stacked unit fingers; OTA pair and load in common centroid; start-up and bias-present devices apart |
| eb_mirror | 326 by 74 | outputs, replica and the comparator's copies in one common-centroid row with a dummy at each end, their cascodes in the same order |
| eb_ptat | 134 by 89 | Q1 in the centre of a 3x3 common centroid with the eight Q8 units; RP's four units between two dummies; the tap's devices and the two tail copies in one row centred on the output device; OTA pair, load and tail each in common centroid; the kit's MIM capacitor for compensation |
| eb_cmp | 130 by 141 | RREP between two dummies with the divider beside it, input pair and load each in common centroid, the small pnp in its own ring |
| eb_mux | 94 by 27 | every device in its own ring, a substrate ring round each side of every steering cell and one round the whole ATEST side |

![eb_core layout](eb_core_layout.png)

![eb_mirror layout](eb_mirror_layout.png)

![eb_ptat layout](eb_ptat_layout.png)

![eb_cmp layout](eb_cmp_layout.png)

![eb_mux layout](eb_mux_layout.png)

## Model

models/eb_bias.va is a Verilog-A model of one output for OpenVAF, in continuous time. It states the current of the core from its own equations, with T from the simulator's temperature:

| Quantity | Equation |
|---|---|
| diode current | I_D(T) = n VT ln N / R1(T), with N = 8 |
| branch current | I(T) = I_D(T) + VBE(I_D, T) / R2(T) |
| diode voltage | VBE(I, T) = n VT ln(I / Is(T) + 1) |
| saturation current | Is(T) = Is0 (T/T0)^(xti/n) exp(eg / (n VT) (T/T0 - 1)) |
| resistors | R(T) = R0 (1 + tc1 dT + tc2 dT^2), dT = T - T0 |
| mirror ratio | M(T) = m (1 + m_tc1 dT + m_tc2 dT^2) |
| output | Iout(T) = M(T) I(T) |

N is the design's area ratio of Q8 to Q1 and is not a parameter. The model sources Iout out of its pin out, through the load, into its pin ref. It has no mismatch, supply or load dependence, and no start-up.

| Parameter | Meaning | Fitted at tt | Unit |
|---|---|---|---|
| tnom | T0 of every fit | 27 | C |
| is0 | saturation current of one pnp_05v5 unit at T0 | 5.74e-18 | A |
| n | emission coefficient | 1.015 | |
| xti | temperature exponent of the saturation current | 5.67 | |
| eg | energy gap | 1.108 | eV |
| r1, r1_tc1, r1_tc2 | R1 (three resistor units and a 14 um piece) at T0 and its coefficients | 533.4 k, -2.469e-3, 2.70e-6 | ohm, 1/K, 1/K^2 |
| r2, r2_tc1, r2_tc2 | R2 (four units) at T0 and its coefficients | 683.7 k, -2.470e-3, 2.70e-6 | ohm, 1/K, 1/K^2 |
| m, m_tc1, m_tc2 | output current over the current of the core device at T0, and its coefficients | 0.9870, 5.44e-5, 1.15e-6 | , 1/K, 1/K^2 |

At each corner the testbench model (scripts/model.tcl) takes the parameters from block simulations at that corner: the VBE of one pnp unit at 12.5 and 100 nA and at -45, 27 and 90 C (a least-squares fit of is0, n, xti and eg), R1 and R2 at the same three temperatures (r, tc1 and tc2 exactly), and the mirror's outputs at 0.5 V against a copy of the core device held at the core's VA and branch current, at the same three temperatures (m, m_tc1 and m_tc2 exactly). It then runs the model and the transistors (every drawn block extracted, every output into 0.5 V, read 140 to 150 us after the ramp so that the loop has settled) at 27 temperatures from -40 to 85 C and prints the largest difference over temperature and the four outputs as a share of the 27 C current. The fitted card of each corner is left in the run's folder as model_params.spice.

To use the model in ngspice, compile it with `openvaf models/eb_bias.va -o eb_bias.osdi`, load it with `osdi eb_bias.osdi` in .spiceinit or a .control block, and instantiate it with a card such as

```
.model ebm eb_bias tnom=27 is0=5.740e-18 n=1.0154 xti=5.674 eg=1.1084 r1=533375 r1_tc1=-2.4694e-3 r1_tc2=2.6973e-6 r2=683664 r2_tc1=-2.4698e-3 r2_tc2=2.7009e-6 m=0.98699 m_tc1=5.4416e-5 m_tc2=1.1461e-6
nbias0 ibias0 vss ebm
```

`make records` runs the model in 1 C steps at every corner with each corner's fitted card (doc/records.md). Mismatch populations are run on the transistors there, because the model has none.

## Tester procedure

The tester powers the part at 1.6 to 1.98 V, holds RST_N low while the supply ramps and for at least one TCK period after it, then raises RST_N. ATEST must be held at 0.5 V by the tester's current meter throughout. BIAS_OK can be read once the supply has settled for 30 us, and must be high.

Tester mode is entered by raising TEST_EN while TCK runs at 100 kHz (at most 1 MHz). TEST_EN passes a two-flop synchroniser, so the first tap is selected on the third rising edge of TCK after TEST_EN rises. SEL then moves on every rising edge, one period a tap, in this order:

| Step | Rising edge of TCK after TEST_EN | Tap on ATEST | Window | Expected over the corners |
|---|---|---|---|---|
| 1 | 3rd | IBIAS0 | 0.6 to 1.6 uA | 0.844 to 1.161 uA |
| 2 | 4th | IBIAS1 | 0.6 to 1.6 uA | 0.844 to 1.161 uA |
| 3 | 5th | IBIAS2 | 0.6 to 1.6 uA | 0.844 to 1.161 uA |
| 4 | 6th | IBIAS3 | 0.6 to 1.6 uA | 0.844 to 1.161 uA |
| 5 | 7th | PTAT tap | 0.1 to 0.6 uA | 0.141 to 0.395 uA |
| 6, 7 | 8th, 9th | none | | |

Each tap is read as the mean ATEST current over the second half of its period. While an output is on ATEST it is cut from its own pin and every other output keeps its pin. The four output readings of a part should agree within 2.0% of each other, three sigma of the output-to-output difference at 1.6 V, ss, -40 C over 300 mismatch samples (make records). When the PTAT tap is not selected its current goes to VSS.

BIAS_OK is sampled on every rising edge of TCK from the first tap to the end of step 7, through a second two-flop synchroniser, so the two steps after the last tap take the last samples. DONE rises on the 10th rising edge after TEST_EN, and TEST_OK is set on that edge only if no sample of BIAS_OK was low. TEST_OK is cleared when a sequence starts, and keeps its value when TEST_EN falls until the next sequence or a reset. A second sequence needs TEST_EN low for at least one TCK period and then high again.

Dropping TEST_EN returns SEL to 0 at once, without a clock, and an aborted sequence (TEST_EN dropped, TCK stopped or RST_N asserted before DONE) leaves TEST_OK low. A part fails the test when a reading lies outside its window, when TEST_OK is low after DONE (BIAS_OK fell below about 75% of nominal current during the sequence, or the core never started), or when BIAS_OK is low before tester mode is entered.

Power-down is tested after the sequence, with TEST_EN low and TCK stopped. The tester raises PD, checks that BIAS_OK is low (it falls within 0.013 us at every corner), waits at least 1 ms so that the supply current reads the leakage that remains, and measures the supply current: about 1 nA at 27 C, at most 1 uA at any corner (74.4 nA at fs_hot, 85 C), and each output under 1 nA (pd). It then lowers PD and reads BIAS_OK high after 30 us; the outputs are back at 90% of their earlier value within 20 us (17.5 us at most, wake). With PD high in tester mode TEST_OK stays low, since BIAS_OK is low at every sample (top at tt with PD high).

The testbench `top` runs this procedure on the whole circuit at every corner with TCK at 100 kHz and 2 ns edges, reads the five taps in their windows and checks that each output's reading agrees within 2% with its pin current before tester mode. The sequencer's own testbench (`seq`) covers a whole sequence, BIAS_OK low in each step alone, TEST_EN dropped and TCK stopped mid-sequence, a second sequence after DONE and a reset during a step.
