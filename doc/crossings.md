This file is written by `make crossings` from scripts/crossings.tcl, and edits by hand are lost on its next run.

# Crossings

Each block's shortest testbench is run once at every crossing below with `signoff sim`, on signoff/bias.toml with the crossings added as corners. Every row of a bench is judged at each crossing, including rows that the specification names at fewer corners, which are marked in the notes. Stretch rows gate nothing. The testbench tempco sweeps the temperature from -40 to 85 C and line the supply from 1.6 to 1.98 V, so at those two the crossing's own temperature or supply does not apply. The start-up rows run at the supply that their own `at` sets. Rows with mismatch samples are left out (`--samples 0`), because each run is one simulation of the nominal circuit. A run that could not be read, and a row that was not measured, count as failed. Crossings marked as configured are corners of signoff/bias.toml or of the specification itself.

## Crossings

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors | Testbenches |
|---|---|---|---|---|---|
| tt (configured) | tt | 1.8 | 27 | typical | op, tempco, line, lstb, startup, okthr |
| ss_cold (configured) | ss | 1.6 | -40 | high | op, tempco, line, lstb, startup, okthr |
| ff_hot (configured) | ff | 1.98 | 85 | low | op, tempco, line, lstb, startup, okthr |
| ss_cold_typ | ss | 1.6 | -40 | typical | op, tempco, line, lstb, startup, okthr, top |
| ss_cold_rlow | ss | 1.6 | -40 | low | op, tempco, line, lstb, startup, okthr |
| ff_hot_1v6 | ff | 1.6 | 85 | low | op, tempco, line, lstb, startup, okthr, top |
| ff_hot_1v6_typ | ff | 1.6 | 85 | typical | op, tempco, line, lstb, startup, okthr |
| ff_cold_rhigh (configured) | ff | 1.98 | -40 | high | op, tempco, line, lstb, startup, okthr |
| ff_rhigh_1v6 | ff | 1.6 | -40 | high | op, tempco, line, lstb, startup, okthr |
| tt_rlow | tt | 1.8 | 27 | low | op, tempco, line, lstb, startup, okthr |
| tt_rhigh | tt | 1.8 | 27 | high | op, tempco, line, lstb, startup, okthr |
| sf_cold | sf | 1.6 | -40 | typical | op, tempco, line, lstb, startup, okthr, top |
| fs_cold | fs | 1.6 | -40 | typical | op, tempco, line, lstb, startup, okthr, top |
| sf_hot | sf | 1.98 | 85 | typical | op, tempco, line, lstb, startup, okthr |
| fs_hot | fs | 1.98 | 85 | typical | op, tempco, line, lstb, startup, okthr |

## Summary

| Crossing | Rows met | Rows missed | Rows failed | Runs failed |
|---|---|---|---|---|
| tt | 20 | 0 | 0 | 0 |
| ss_cold | 19 | 1 | 0 | 0 |
| ff_hot | 19 | 1 | 0 | 0 |
| ss_cold_typ | 23 | 0 | 0 | 0 |
| ss_cold_rlow | 19 | 1 | 0 | 0 |
| ff_hot_1v6 | 22 | 1 | 0 | 0 |
| ff_hot_1v6_typ | 20 | 0 | 0 | 0 |
| ff_cold_rhigh | 19 | 1 | 0 | 0 |
| ff_rhigh_1v6 | 19 | 1 | 0 | 0 |
| tt_rlow | 19 | 1 | 0 | 0 |
| tt_rhigh | 19 | 1 | 0 | 0 |
| sf_cold | 23 | 0 | 0 | 0 |
| fs_cold | 22 | 1 | 0 | 0 |
| sf_hot | 20 | 0 | 0 | 0 |
| fs_hot | 20 | 0 | 0 | 0 |

## Failed runs

Every run gave its figures and judged its rows.

## Missed and failed rows

| Crossing | Row | Figure | Limit | Verdict | Note |
|---|---|---|---|---|---|
| ss_cold | drift_stretch | 2.08247 % | at most 1.5 | missed | stretch |
| ff_hot | drift_stretch | 2.43567 % | at most 1.5 | missed | stretch |
| ss_cold_rlow | drift_stretch | 2.53736 % | at most 1.5 | missed | stretch |
| ff_hot_1v6 | drift_stretch | 2.50922 % | at most 1.5 | missed | stretch |
| ff_cold_rhigh | drift_stretch | 2.25771 % | at most 1.5 | missed | stretch |
| ff_rhigh_1v6 | drift_stretch | 2.11149 % | at most 1.5 | missed | stretch |
| tt_rlow | drift_stretch | 2.47438 % | at most 1.5 | missed | stretch |
| tt_rhigh | drift_stretch | 2.18832 % | at most 1.5 | missed | stretch |
| fs_cold | drift_stretch | 1.51304 % | at most 1.5 | missed | stretch |

## Worst of each row

| Row | Testbench | Limit | Worst | At | Verdict | Note |
|---|---|---|---|---|---|---|
| iout_min | op | at least 0.6 | 0.8481345 uA | ff_cold_rhigh | met |  |
| iout_max | op | at most 1.6 | 1.185763 uA | ss_cold_rlow | met |  |
| supply_current | op | at most 24 | 14.384 uA | ff_hot | met | specified at tt only |
| vg_headroom | op | at least 150 | 494.6161 mV | sf_cold | met | specified at ss_cold only |
| vcas_floor | op | at least 0.1 | 0.4882777 V | sf_cold | met | specified at ss_cold only |
| injector_off | op | at most 50 | 6.124447e-05 mV | fs_hot | met |  |
| drift | tempco | at most 3 | 2.53736 % | ss_cold_rlow | met |  |
| drift_stretch | tempco | at most 1.5 | 2.53736 % | ss_cold_rlow | missed | stretch |
| line | line | at most 2 | 0.9622902 % | ss_cold | met |  |
| phase_margin | lstb | at least 45 | 69.9669 deg | sf_cold | met |  |
| phase_margin_ptat | lstb | at least 45 | 79.2699 deg | ff_hot | met |  |
| startup_t90 | startup | at most 20 | 4.99861 us | ss_cold_rlow vdd=1.6 | met |  |
| startup_ok | startup | at most 30 | 15.20524 us | ss_cold_typ vdd=1.6 | met |  |
| ok_after_outputs | startup | at least 0 | 0.1718 us | sf_cold vdd=1.6 | met |  |
| startup_t90_1v5 | startup | at most 20 | 6.70443 us | ss_cold_rlow vdd=1.5 | met | stretch |
| startup_ok_1v5 | startup | at most 30 | 16.93025 us | ss_cold_typ vdd=1.5 | met | stretch |
| ok_rise | okthr | at least 77, at most 83 | 77.96884 % | ff_hot_1v6 | met |  |
| ok_fall | okthr | at least 72, at most 78 | 73.07147 % | sf_hot | met |  |
| ok_edges | okthr | at most 2 | 2 count | tt | met |  |
| bias_present | okthr | at most 60 | 32.71771 % | fs_hot | met |  |
| function_typical | top | at least 5 | 5 taps | ss_cold_typ | met | specified at tt only |
| function | top | at least 5 | 5 taps | ss_cold_typ | met |  |
| test_ok | top | at least 1 | 1 flag | ss_cold_typ | met |  |

## Every row

The point is the crossing's name as signoff printed it, with any supply or temperature that the row's own `at` sets.

| Crossing | Testbench | Row | Point | Figure | Limit | Verdict | Netlist | Note |
|---|---|---|---|---|---|---|---|---|
| tt | op | iout_min |  | 1.004075 uA | at least 0.6 | met | the schematic |  |
| tt | op | iout_max |  | 1.004075 uA | at most 1.6 | met | the schematic |  |
| tt | op | supply_current |  | 11.97719 uA | at most 24 | met | the schematic | specified at tt only |
| tt | op | vg_headroom |  | 1017.024 mV | at least 150 | met | the schematic | specified at ss_cold only |
| tt | op | vcas_floor |  | 0.8622982 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| tt | op | injector_off |  | 2.903444e-05 mV | at most 50 | met | the schematic |  |
| tt | tempco | drift |  | 1.39529 % | at most 3 | met | the schematic |  |
| tt | tempco | drift_stretch |  | 1.39529 % | at most 1.5 | met | the schematic | stretch |
| tt | line | line |  | 0.7020392 % | at most 2 | met | the schematic |  |
| tt | lstb | phase_margin |  | 77.047 deg | at least 45 | met | the schematic |  |
| tt | lstb | phase_margin_ptat |  | 79.857 deg | at least 45 | met | the schematic |  |
| tt | startup | startup_t90 | vdd=1.6 | 1.72199 us | at most 20 | met | the schematic |  |
| tt | startup | startup_ok | vdd=1.6 | 11.93538 us | at most 30 | met | the schematic |  |
| tt | startup | ok_after_outputs | vdd=1.6 | 0.2451 us | at least 0 | met | the schematic |  |
| tt | startup | startup_t90_1v5 | vdd=1.5 | 2.21614 us | at most 20 | met | the schematic | stretch |
| tt | startup | startup_ok_1v5 | vdd=1.5 | 12.42765 us | at most 30 | met | the schematic | stretch |
| tt | okthr | ok_rise |  | 79.46994 % | at least 77, at most 83 | met | the schematic |  |
| tt | okthr | ok_fall |  | 74.4938 % | at least 72, at most 78 | met | the schematic |  |
| tt | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| tt | okthr | bias_present |  | 23.56916 % | at most 60 | met | the schematic |  |
| ss_cold | op | iout_min |  | 0.860371 uA | at least 0.6 | met | the schematic |  |
| ss_cold | op | iout_max |  | 0.860371 uA | at most 1.6 | met | the schematic |  |
| ss_cold | op | supply_current |  | 9.935925 uA | at most 24 | met | the schematic | specified at tt only |
| ss_cold | op | vg_headroom |  | 585.0533 mV | at least 150 | met | the schematic | specified at ss_cold only |
| ss_cold | op | vcas_floor |  | 0.5550257 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| ss_cold | op | injector_off |  | 1.730973e-05 mV | at most 50 | met | the schematic |  |
| ss_cold | tempco | drift |  | 2.08247 % | at most 3 | met | the schematic |  |
| ss_cold | tempco | drift_stretch |  | 2.08247 % | at most 1.5 | missed | the schematic | stretch |
| ss_cold | line | line |  | 0.9622902 % | at most 2 | met | the schematic |  |
| ss_cold | lstb | phase_margin |  | 70.7717 deg | at least 45 | met | the schematic |  |
| ss_cold | lstb | phase_margin_ptat |  | 80.81109 deg | at least 45 | met | the schematic |  |
| ss_cold | startup | startup_t90 | vdd=1.6 | 4.98875 us | at most 20 | met | the schematic |  |
| ss_cold | startup | startup_ok | vdd=1.6 | 15.1942 us | at most 30 | met | the schematic |  |
| ss_cold | startup | ok_after_outputs | vdd=1.6 | 0.2139 us | at least 0 | met | the schematic |  |
| ss_cold | startup | startup_t90_1v5 | vdd=1.5 | 6.69161 us | at most 20 | met | the schematic | stretch |
| ss_cold | startup | startup_ok_1v5 | vdd=1.5 | 16.92967 us | at most 30 | met | the schematic | stretch |
| ss_cold | okthr | ok_rise |  | 79.97364 % | at least 77, at most 83 | met | the schematic |  |
| ss_cold | okthr | ok_fall |  | 74.91594 % | at least 72, at most 78 | met | the schematic |  |
| ss_cold | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| ss_cold | okthr | bias_present |  | 17.99948 % | at most 60 | met | the schematic |  |
| ff_hot | op | iout_min |  | 1.146608 uA | at least 0.6 | met | the schematic |  |
| ff_hot | op | iout_max |  | 1.146608 uA | at most 1.6 | met | the schematic |  |
| ff_hot | op | supply_current |  | 14.384 uA | at most 24 | met | the schematic | specified at tt only |
| ff_hot | op | vg_headroom |  | 1405.005 mV | at least 150 | met | the schematic | specified at ss_cold only |
| ff_hot | op | vcas_floor |  | 1.136241 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| ff_hot | op | injector_off |  | 4.482655e-05 mV | at most 50 | met | the schematic |  |
| ff_hot | tempco | drift |  | 2.43567 % | at most 3 | met | the schematic |  |
| ff_hot | tempco | drift_stretch |  | 2.43567 % | at most 1.5 | missed | the schematic | stretch |
| ff_hot | line | line |  | 0.5523622 % | at most 2 | met | the schematic |  |
| ff_hot | lstb | phase_margin |  | 80.29063 deg | at least 45 | met | the schematic |  |
| ff_hot | lstb | phase_margin_ptat |  | 79.2699 deg | at least 45 | met | the schematic |  |
| ff_hot | startup | startup_t90 | vdd=1.6 | -1.639042 us | at most 20 | met | the schematic |  |
| ff_hot | startup | startup_ok | vdd=1.6 | 8.535521 us | at most 30 | met | the schematic |  |
| ff_hot | startup | ok_after_outputs | vdd=1.6 | 0.417947 us | at least 0 | met | the schematic |  |
| ff_hot | startup | startup_t90_1v5 | vdd=1.5 | -1.214318 us | at most 20 | met | the schematic | stretch |
| ff_hot | startup | startup_ok_1v5 | vdd=1.5 | 8.940038 us | at most 30 | met | the schematic | stretch |
| ff_hot | okthr | ok_rise |  | 78.43312 % | at least 77, at most 83 | met | the schematic |  |
| ff_hot | okthr | ok_fall |  | 73.86339 % | at least 72, at most 78 | met | the schematic |  |
| ff_hot | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| ff_hot | okthr | bias_present |  | 30.20832 % | at most 60 | met | the schematic |  |
| ss_cold_typ | op | iout_min |  | 0.9985817 uA | at least 0.6 | met | the schematic |  |
| ss_cold_typ | op | iout_max |  | 0.9985817 uA | at most 1.6 | met | the schematic |  |
| ss_cold_typ | op | supply_current |  | 11.50271 uA | at most 24 | met | the schematic | specified at tt only |
| ss_cold_typ | op | vg_headroom |  | 579.7237 mV | at least 150 | met | the schematic | specified at ss_cold only |
| ss_cold_typ | op | vcas_floor |  | 0.5291205 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| ss_cold_typ | op | injector_off |  | 1.734569e-05 mV | at most 50 | met | the schematic |  |
| ss_cold_typ | tempco | drift |  | 1.45838 % | at most 3 | met | the schematic |  |
| ss_cold_typ | tempco | drift_stretch |  | 1.45838 % | at most 1.5 | met | the schematic | stretch |
| ss_cold_typ | line | line |  | 0.9110605 % | at most 2 | met | the schematic |  |
| ss_cold_typ | lstb | phase_margin |  | 71.6575 deg | at least 45 | met | the schematic |  |
| ss_cold_typ | lstb | phase_margin_ptat |  | 80.23058 deg | at least 45 | met | the schematic |  |
| ss_cold_typ | startup | startup_t90 | vdd=1.6 | 4.99275 us | at most 20 | met | the schematic |  |
| ss_cold_typ | startup | startup_ok | vdd=1.6 | 15.20524 us | at most 30 | met | the schematic |  |
| ss_cold_typ | startup | ok_after_outputs | vdd=1.6 | 0.22247 us | at least 0 | met | the schematic |  |
| ss_cold_typ | startup | startup_t90_1v5 | vdd=1.5 | 6.69717 us | at most 20 | met | the schematic | stretch |
| ss_cold_typ | startup | startup_ok_1v5 | vdd=1.5 | 16.93025 us | at most 30 | met | the schematic | stretch |
| ss_cold_typ | okthr | ok_rise |  | 79.81213 % | at least 77, at most 83 | met | the schematic |  |
| ss_cold_typ | okthr | ok_fall |  | 74.90196 % | at least 72, at most 78 | met | the schematic |  |
| ss_cold_typ | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| ss_cold_typ | okthr | bias_present |  | 17.91635 % | at most 60 | met | the schematic |  |
| ss_cold_typ | top | function_typical |  | 5 taps | at least 5 | met | the schematic | specified at tt only |
| ss_cold_typ | top | function |  | 5 taps | at least 5 | met | the schematic |  |
| ss_cold_typ | top | test_ok |  | 1 flag | at least 1 | met | the schematic |  |
| ss_cold_rlow | op | iout_min |  | 1.185763 uA | at least 0.6 | met | the schematic |  |
| ss_cold_rlow | op | iout_max |  | 1.185763 uA | at most 1.6 | met | the schematic |  |
| ss_cold_rlow | op | supply_current |  | 13.61451 uA | at most 24 | met | the schematic | specified at tt only |
| ss_cold_rlow | op | vg_headroom |  | 573.1848 mV | at least 150 | met | the schematic | specified at ss_cold only |
| ss_cold_rlow | op | vcas_floor |  | 0.4973197 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| ss_cold_rlow | op | injector_off |  | 1.72361e-05 mV | at most 50 | met | the schematic |  |
| ss_cold_rlow | tempco | drift |  | 2.53736 % | at most 3 | met | the schematic |  |
| ss_cold_rlow | tempco | drift_stretch |  | 2.53736 % | at most 1.5 | missed | the schematic | stretch |
| ss_cold_rlow | line | line |  | 0.8549521 % | at most 2 | met | the schematic |  |
| ss_cold_rlow | lstb | phase_margin |  | 72.5877 deg | at least 45 | met | the schematic |  |
| ss_cold_rlow | lstb | phase_margin_ptat |  | 79.6772 deg | at least 45 | met | the schematic |  |
| ss_cold_rlow | startup | startup_t90 | vdd=1.6 | 4.99861 us | at most 20 | met | the schematic |  |
| ss_cold_rlow | startup | startup_ok | vdd=1.6 | 15.18376 us | at most 30 | met | the schematic |  |
| ss_cold_rlow | startup | ok_after_outputs | vdd=1.6 | 0.19749 us | at least 0 | met | the schematic |  |
| ss_cold_rlow | startup | startup_t90_1v5 | vdd=1.5 | 6.70443 us | at most 20 | met | the schematic | stretch |
| ss_cold_rlow | startup | startup_ok_1v5 | vdd=1.5 | 16.91879 us | at most 30 | met | the schematic | stretch |
| ss_cold_rlow | okthr | ok_rise |  | 79.6133 % | at least 77, at most 83 | met | the schematic |  |
| ss_cold_rlow | okthr | ok_fall |  | 74.86046 % | at least 72, at most 78 | met | the schematic |  |
| ss_cold_rlow | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| ss_cold_rlow | okthr | bias_present |  | 17.83576 % | at most 60 | met | the schematic |  |
| ff_hot_1v6 | op | iout_min |  | 1.152957 uA | at least 0.6 | met | the schematic |  |
| ff_hot_1v6 | op | iout_max |  | 1.152957 uA | at most 1.6 | met | the schematic |  |
| ff_hot_1v6 | op | supply_current |  | 14.19522 uA | at most 24 | met | the schematic | specified at tt only |
| ff_hot_1v6 | op | vg_headroom |  | 1026.583 mV | at least 150 | met | the schematic | specified at ss_cold only |
| ff_hot_1v6 | op | vcas_floor |  | 0.7590161 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| ff_hot_1v6 | op | injector_off |  | 2.600906e-05 mV | at most 50 | met | the schematic |  |
| ff_hot_1v6 | tempco | drift |  | 2.50922 % | at most 3 | met | the schematic |  |
| ff_hot_1v6 | tempco | drift_stretch |  | 2.50922 % | at most 1.5 | missed | the schematic | stretch |
| ff_hot_1v6 | line | line |  | 0.5523622 % | at most 2 | met | the schematic |  |
| ff_hot_1v6 | lstb | phase_margin |  | 80.30773 deg | at least 45 | met | the schematic |  |
| ff_hot_1v6 | lstb | phase_margin_ptat |  | 79.3775 deg | at least 45 | met | the schematic |  |
| ff_hot_1v6 | startup | startup_t90 | vdd=1.6 | -1.639042 us | at most 20 | met | the schematic |  |
| ff_hot_1v6 | startup | startup_ok | vdd=1.6 | 8.535521 us | at most 30 | met | the schematic |  |
| ff_hot_1v6 | startup | ok_after_outputs | vdd=1.6 | 0.417947 us | at least 0 | met | the schematic |  |
| ff_hot_1v6 | startup | startup_t90_1v5 | vdd=1.5 | -1.214318 us | at most 20 | met | the schematic | stretch |
| ff_hot_1v6 | startup | startup_ok_1v5 | vdd=1.5 | 8.940038 us | at most 30 | met | the schematic | stretch |
| ff_hot_1v6 | okthr | ok_rise |  | 77.96884 % | at least 77, at most 83 | met | the schematic |  |
| ff_hot_1v6 | okthr | ok_fall |  | 73.42943 % | at least 72, at most 78 | met | the schematic |  |
| ff_hot_1v6 | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| ff_hot_1v6 | okthr | bias_present |  | 24.78273 % | at most 60 | met | the schematic |  |
| ff_hot_1v6 | top | function_typical |  | 5 taps | at least 5 | met | the schematic | specified at tt only |
| ff_hot_1v6 | top | function |  | 5 taps | at least 5 | met | the schematic |  |
| ff_hot_1v6 | top | test_ok |  | 1 flag | at least 1 | met | the schematic |  |
| ff_hot_1v6_typ | op | iout_min |  | 0.9906225 uA | at least 0.6 | met | the schematic |  |
| ff_hot_1v6_typ | op | iout_max |  | 0.9906225 uA | at most 1.6 | met | the schematic |  |
| ff_hot_1v6_typ | op | supply_current |  | 12.2423 uA | at most 24 | met | the schematic | specified at tt only |
| ff_hot_1v6_typ | op | vg_headroom |  | 1036.044 mV | at least 150 | met | the schematic | specified at ss_cold only |
| ff_hot_1v6_typ | op | vcas_floor |  | 0.7960179 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| ff_hot_1v6_typ | op | injector_off |  | 2.599239e-05 mV | at most 50 | met | the schematic |  |
| ff_hot_1v6_typ | tempco | drift |  | 1.43832 % | at most 3 | met | the schematic |  |
| ff_hot_1v6_typ | tempco | drift_stretch |  | 1.43832 % | at most 1.5 | met | the schematic | stretch |
| ff_hot_1v6_typ | line | line |  | 0.5854833 % | at most 2 | met | the schematic |  |
| ff_hot_1v6_typ | lstb | phase_margin |  | 80.03376 deg | at least 45 | met | the schematic |  |
| ff_hot_1v6_typ | lstb | phase_margin_ptat |  | 79.9634 deg | at least 45 | met | the schematic |  |
| ff_hot_1v6_typ | startup | startup_t90 | vdd=1.6 | -1.734879 us | at most 20 | met | the schematic |  |
| ff_hot_1v6_typ | startup | startup_ok | vdd=1.6 | 8.4798 us | at most 30 | met | the schematic |  |
| ff_hot_1v6_typ | startup | ok_after_outputs | vdd=1.6 | 0.442257 us | at least 0 | met | the schematic |  |
| ff_hot_1v6_typ | startup | startup_t90_1v5 | vdd=1.5 | -1.314206 us | at most 20 | met | the schematic | stretch |
| ff_hot_1v6_typ | startup | startup_ok_1v5 | vdd=1.5 | 8.88093 us | at most 30 | met | the schematic | stretch |
| ff_hot_1v6_typ | okthr | ok_rise |  | 78.1172 % | at least 77, at most 83 | met | the schematic |  |
| ff_hot_1v6_typ | okthr | ok_fall |  | 73.42066 % | at least 72, at most 78 | met | the schematic |  |
| ff_hot_1v6_typ | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| ff_hot_1v6_typ | okthr | bias_present |  | 24.83606 % | at most 60 | met | the schematic |  |
| ff_cold_rhigh | op | iout_min |  | 0.8481345 uA | at least 0.6 | met | the schematic |  |
| ff_cold_rhigh | op | iout_max |  | 0.8481345 uA | at most 1.6 | met | the schematic |  |
| ff_cold_rhigh | op | supply_current |  | 10.1438 uA | at most 24 | met | the schematic | specified at tt only |
| ff_cold_rhigh | op | vg_headroom |  | 1089.757 mV | at least 150 | met | the schematic | specified at ss_cold only |
| ff_cold_rhigh | op | vcas_floor |  | 1.08097 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| ff_cold_rhigh | op | injector_off |  | 4.549209e-05 mV | at most 50 | met | the schematic |  |
| ff_cold_rhigh | tempco | drift |  | 2.25771 % | at most 3 | met | the schematic |  |
| ff_cold_rhigh | tempco | drift_stretch |  | 2.25771 % | at most 1.5 | missed | the schematic | stretch |
| ff_cold_rhigh | line | line |  | 0.8510216 % | at most 2 | met | the schematic |  |
| ff_cold_rhigh | lstb | phase_margin |  | 70.9205 deg | at least 45 | met | the schematic |  |
| ff_cold_rhigh | lstb | phase_margin_ptat |  | 80.62935 deg | at least 45 | met | the schematic |  |
| ff_cold_rhigh | startup | startup_t90 | vdd=1.6 | 2.40866 us | at most 20 | met | the schematic |  |
| ff_cold_rhigh | startup | startup_ok | vdd=1.6 | 12.57353 us | at most 30 | met | the schematic |  |
| ff_cold_rhigh | startup | ok_after_outputs | vdd=1.6 | 0.18071 us | at least 0 | met | the schematic |  |
| ff_cold_rhigh | startup | startup_t90_1v5 | vdd=1.5 | 1.63392 us | at most 20 | met | the schematic | stretch |
| ff_cold_rhigh | startup | startup_ok_1v5 | vdd=1.5 | 11.81624 us | at most 30 | met | the schematic | stretch |
| ff_cold_rhigh | okthr | ok_rise |  | 81.02925 % | at least 77, at most 83 | met | the schematic |  |
| ff_cold_rhigh | okthr | ok_fall |  | 76.07096 % | at least 72, at most 78 | met | the schematic |  |
| ff_cold_rhigh | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| ff_cold_rhigh | okthr | bias_present |  | 21.66683 % | at most 60 | met | the schematic |  |
| ff_rhigh_1v6 | op | iout_min |  | 0.8553811 uA | at least 0.6 | met | the schematic |  |
| ff_rhigh_1v6 | op | iout_max |  | 0.8553811 uA | at most 1.6 | met | the schematic |  |
| ff_rhigh_1v6 | op | supply_current |  | 10.09723 uA | at most 24 | met | the schematic | specified at tt only |
| ff_rhigh_1v6 | op | vg_headroom |  | 711.9174 mV | at least 150 | met | the schematic | specified at ss_cold only |
| ff_rhigh_1v6 | op | vcas_floor |  | 0.7039421 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| ff_rhigh_1v6 | op | injector_off |  | 7.930438e-06 mV | at most 50 | met | the schematic |  |
| ff_rhigh_1v6 | tempco | drift |  | 2.11149 % | at most 3 | met | the schematic |  |
| ff_rhigh_1v6 | tempco | drift_stretch |  | 2.11149 % | at most 1.5 | missed | the schematic | stretch |
| ff_rhigh_1v6 | line | line |  | 0.8510216 % | at most 2 | met | the schematic |  |
| ff_rhigh_1v6 | lstb | phase_margin |  | 70.7901 deg | at least 45 | met | the schematic |  |
| ff_rhigh_1v6 | lstb | phase_margin_ptat |  | 80.76103 deg | at least 45 | met | the schematic |  |
| ff_rhigh_1v6 | startup | startup_t90 | vdd=1.6 | 2.40866 us | at most 20 | met | the schematic |  |
| ff_rhigh_1v6 | startup | startup_ok | vdd=1.6 | 12.57353 us | at most 30 | met | the schematic |  |
| ff_rhigh_1v6 | startup | ok_after_outputs | vdd=1.6 | 0.18071 us | at least 0 | met | the schematic |  |
| ff_rhigh_1v6 | startup | startup_t90_1v5 | vdd=1.5 | 1.63392 us | at most 20 | met | the schematic | stretch |
| ff_rhigh_1v6 | startup | startup_ok_1v5 | vdd=1.5 | 11.81624 us | at most 30 | met | the schematic | stretch |
| ff_rhigh_1v6 | okthr | ok_rise |  | 80.32844 % | at least 77, at most 83 | met | the schematic |  |
| ff_rhigh_1v6 | okthr | ok_fall |  | 75.41754 % | at least 72, at most 78 | met | the schematic |  |
| ff_rhigh_1v6 | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| ff_rhigh_1v6 | okthr | bias_present |  | 17.40193 % | at most 60 | met | the schematic |  |
| tt_rlow | op | iout_min |  | 1.181706 uA | at least 0.6 | met | the schematic |  |
| tt_rlow | op | iout_max |  | 1.181706 uA | at most 1.6 | met | the schematic |  |
| tt_rlow | op | supply_current |  | 14.04845 uA | at most 24 | met | the schematic | specified at tt only |
| tt_rlow | op | vg_headroom |  | 1008.744 mV | at least 150 | met | the schematic | specified at ss_cold only |
| tt_rlow | op | vcas_floor |  | 0.8268315 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| tt_rlow | op | injector_off |  | 3.021261e-05 mV | at most 50 | met | the schematic |  |
| tt_rlow | tempco | drift |  | 2.47438 % | at most 3 | met | the schematic |  |
| tt_rlow | tempco | drift_stretch |  | 2.47438 % | at most 1.5 | missed | the schematic | stretch |
| tt_rlow | line | line |  | 0.6609089 % | at most 2 | met | the schematic |  |
| tt_rlow | lstb | phase_margin |  | 77.5259 deg | at least 45 | met | the schematic |  |
| tt_rlow | lstb | phase_margin_ptat |  | 79.2715 deg | at least 45 | met | the schematic |  |
| tt_rlow | startup | startup_t90 | vdd=1.6 | 1.7499 us | at most 20 | met | the schematic |  |
| tt_rlow | startup | startup_ok | vdd=1.6 | 11.925 us | at most 30 | met | the schematic |  |
| tt_rlow | startup | ok_after_outputs | vdd=1.6 | 0.21242 us | at least 0 | met | the schematic |  |
| tt_rlow | startup | startup_t90_1v5 | vdd=1.5 | 2.25041 us | at most 20 | met | the schematic | stretch |
| tt_rlow | startup | startup_ok_1v5 | vdd=1.5 | 12.44844 us | at most 30 | met | the schematic | stretch |
| tt_rlow | okthr | ok_rise |  | 79.29576 % | at least 77, at most 83 | met | the schematic |  |
| tt_rlow | okthr | ok_fall |  | 74.46653 % | at least 72, at most 78 | met | the schematic |  |
| tt_rlow | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| tt_rlow | okthr | bias_present |  | 23.49318 % | at most 60 | met | the schematic |  |
| tt_rhigh | op | iout_min |  | 0.872776 uA | at least 0.6 | met | the schematic |  |
| tt_rhigh | op | iout_max |  | 0.872776 uA | at most 1.6 | met | the schematic |  |
| tt_rhigh | op | supply_current |  | 10.44268 uA | at most 24 | met | the schematic | specified at tt only |
| tt_rhigh | op | vg_headroom |  | 1023.697 mV | at least 150 | met | the schematic | specified at ss_cold only |
| tt_rhigh | op | vcas_floor |  | 0.8912107 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| tt_rhigh | op | injector_off |  | 2.950062e-05 mV | at most 50 | met | the schematic |  |
| tt_rhigh | tempco | drift |  | 2.18832 % | at most 3 | met | the schematic |  |
| tt_rhigh | tempco | drift_stretch |  | 2.18832 % | at most 1.5 | missed | the schematic | stretch |
| tt_rhigh | line | line |  | 0.7390556 % | at most 2 | met | the schematic |  |
| tt_rhigh | lstb | phase_margin |  | 76.5927 deg | at least 45 | met | the schematic |  |
| tt_rhigh | lstb | phase_margin_ptat |  | 80.4662 deg | at least 45 | met | the schematic |  |
| tt_rhigh | startup | startup_t90 | vdd=1.6 | 1.70035 us | at most 20 | met | the schematic |  |
| tt_rhigh | startup | startup_ok | vdd=1.6 | 11.91659 us | at most 30 | met | the schematic |  |
| tt_rhigh | startup | ok_after_outputs | vdd=1.6 | 0.24208 us | at least 0 | met | the schematic |  |
| tt_rhigh | startup | startup_t90_1v5 | vdd=1.5 | 2.1906 us | at most 20 | met | the schematic | stretch |
| tt_rhigh | startup | startup_ok_1v5 | vdd=1.5 | 12.38883 us | at most 30 | met | the schematic | stretch |
| tt_rhigh | okthr | ok_rise |  | 79.64512 % | at least 77, at most 83 | met | the schematic |  |
| tt_rhigh | okthr | ok_fall |  | 74.538 % | at least 72, at most 78 | met | the schematic |  |
| tt_rhigh | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| tt_rhigh | okthr | bias_present |  | 23.64824 % | at most 60 | met | the schematic |  |
| sf_cold | op | iout_min |  | 0.9940404 uA | at least 0.6 | met | the schematic |  |
| sf_cold | op | iout_max |  | 0.9940404 uA | at most 1.6 | met | the schematic |  |
| sf_cold | op | supply_current |  | 11.59979 uA | at most 24 | met | the schematic | specified at tt only |
| sf_cold | op | vg_headroom |  | 494.6161 mV | at least 150 | met | the schematic | specified at ss_cold only |
| sf_cold | op | vcas_floor |  | 0.4882777 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| sf_cold | op | injector_off |  | 1.80045e-05 mV | at most 50 | met | the schematic |  |
| sf_cold | tempco | drift |  | 1.44315 % | at most 3 | met | the schematic |  |
| sf_cold | tempco | drift_stretch |  | 1.44315 % | at most 1.5 | met | the schematic | stretch |
| sf_cold | line | line |  | 0.9500482 % | at most 2 | met | the schematic |  |
| sf_cold | lstb | phase_margin |  | 69.9669 deg | at least 45 | met | the schematic |  |
| sf_cold | lstb | phase_margin_ptat |  | 80.17792 deg | at least 45 | met | the schematic |  |
| sf_cold | startup | startup_t90 | vdd=1.6 | 4.64672 us | at most 20 | met | the schematic |  |
| sf_cold | startup | startup_ok | vdd=1.6 | 14.80732 us | at most 30 | met | the schematic |  |
| sf_cold | startup | ok_after_outputs | vdd=1.6 | 0.1718 us | at least 0 | met | the schematic |  |
| sf_cold | startup | startup_t90_1v5 | vdd=1.5 | 6.38833 us | at most 20 | met | the schematic | stretch |
| sf_cold | startup | startup_ok_1v5 | vdd=1.5 | 16.57198 us | at most 30 | met | the schematic | stretch |
| sf_cold | okthr | ok_rise |  | 79.88028 % | at least 77, at most 83 | met | the schematic |  |
| sf_cold | okthr | ok_fall |  | 75.0697 % | at least 72, at most 78 | met | the schematic |  |
| sf_cold | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| sf_cold | okthr | bias_present |  | 16.03611 % | at most 60 | met | the schematic |  |
| sf_cold | top | function_typical |  | 5 taps | at least 5 | met | the schematic | specified at tt only |
| sf_cold | top | function |  | 5 taps | at least 5 | met | the schematic |  |
| sf_cold | top | test_ok |  | 1 flag | at least 1 | met | the schematic |  |
| fs_cold | op | iout_min |  | 0.9957873 uA | at least 0.6 | met | the schematic |  |
| fs_cold | op | iout_max |  | 0.9957873 uA | at most 1.6 | met | the schematic |  |
| fs_cold | op | supply_current |  | 11.56937 uA | at most 24 | met | the schematic | specified at tt only |
| fs_cold | op | vg_headroom |  | 795.2611 mV | at least 150 | met | the schematic | specified at ss_cold only |
| fs_cold | op | vcas_floor |  | 0.7146754 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| fs_cold | op | injector_off |  | 1.585345e-05 mV | at most 50 | met | the schematic |  |
| fs_cold | tempco | drift |  | 1.51304 % | at most 3 | met | the schematic |  |
| fs_cold | tempco | drift_stretch |  | 1.51304 % | at most 1.5 | missed | the schematic | stretch |
| fs_cold | line | line |  | 0.765365 % | at most 2 | met | the schematic |  |
| fs_cold | lstb | phase_margin |  | 73.4048 deg | at least 45 | met | the schematic |  |
| fs_cold | lstb | phase_margin_ptat |  | 80.35213 deg | at least 45 | met | the schematic |  |
| fs_cold | startup | startup_t90 | vdd=1.6 | 1.0927 us | at most 20 | met | the schematic |  |
| fs_cold | startup | startup_ok | vdd=1.6 | 11.27788 us | at most 30 | met | the schematic |  |
| fs_cold | startup | ok_after_outputs | vdd=1.6 | 0.21123 us | at least 0 | met | the schematic |  |
| fs_cold | startup | startup_t90_1v5 | vdd=1.5 | 1.54376 us | at most 20 | met | the schematic | stretch |
| fs_cold | startup | startup_ok_1v5 | vdd=1.5 | 11.76682 us | at most 30 | met | the schematic | stretch |
| fs_cold | okthr | ok_rise |  | 80.1045 % | at least 77, at most 83 | met | the schematic |  |
| fs_cold | okthr | ok_fall |  | 75.24107 % | at least 72, at most 78 | met | the schematic |  |
| fs_cold | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| fs_cold | okthr | bias_present |  | 19.18627 % | at most 60 | met | the schematic |  |
| fs_cold | top | function_typical |  | 5 taps | at least 5 | met | the schematic | specified at tt only |
| fs_cold | top | function |  | 5 taps | at least 5 | met | the schematic |  |
| fs_cold | top | test_ok |  | 1 flag | at least 1 | met | the schematic |  |
| sf_hot | op | iout_min |  | 0.9850075 uA | at least 0.6 | met | the schematic |  |
| sf_hot | op | iout_max |  | 0.9850075 uA | at most 1.6 | met | the schematic |  |
| sf_hot | op | supply_current |  | 12.18269 uA | at most 24 | met | the schematic | specified at tt only |
| sf_hot | op | vg_headroom |  | 1204.032 mV | at least 150 | met | the schematic | specified at ss_cold only |
| sf_hot | op | vcas_floor |  | 0.9892974 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| sf_hot | op | injector_off |  | 5.599913e-05 mV | at most 50 | met | the schematic |  |
| sf_hot | tempco | drift |  | 1.37951 % | at most 3 | met | the schematic |  |
| sf_hot | tempco | drift_stretch |  | 1.37951 % | at most 1.5 | met | the schematic | stretch |
| sf_hot | line | line |  | 0.6648039 % | at most 2 | met | the schematic |  |
| sf_hot | lstb | phase_margin |  | 79.6106 deg | at least 45 | met | the schematic |  |
| sf_hot | lstb | phase_margin_ptat |  | 79.7481 deg | at least 45 | met | the schematic |  |
| sf_hot | startup | startup_t90 | vdd=1.6 | 1.12705 us | at most 20 | met | the schematic |  |
| sf_hot | startup | startup_ok | vdd=1.6 | 11.32617 us | at most 30 | met | the schematic |  |
| sf_hot | startup | ok_after_outputs | vdd=1.6 | 0.23401 us | at least 0 | met | the schematic |  |
| sf_hot | startup | startup_t90_1v5 | vdd=1.5 | 1.81961 us | at most 20 | met | the schematic | stretch |
| sf_hot | startup | startup_ok_1v5 | vdd=1.5 | 12.04112 us | at most 30 | met | the schematic | stretch |
| sf_hot | okthr | ok_rise |  | 78.13662 % | at least 77, at most 83 | met | the schematic |  |
| sf_hot | okthr | ok_fall |  | 73.07147 % | at least 72, at most 78 | met | the schematic |  |
| sf_hot | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| sf_hot | okthr | bias_present |  | 28.41159 % | at most 60 | met | the schematic |  |
| fs_hot | op | iout_min |  | 0.9870745 uA | at least 0.6 | met | the schematic |  |
| fs_hot | op | iout_max |  | 0.9870745 uA | at most 1.6 | met | the schematic |  |
| fs_hot | op | supply_current |  | 12.27582 uA | at most 24 | met | the schematic | specified at tt only |
| fs_hot | op | vg_headroom |  | 1501.344 mV | at least 150 | met | the schematic | specified at ss_cold only |
| fs_hot | op | vcas_floor |  | 1.207674 V | at least 0.1 | met | the schematic | specified at ss_cold only |
| fs_hot | op | injector_off |  | 6.124447e-05 mV | at most 50 | met | the schematic |  |
| fs_hot | tempco | drift |  | 1.43878 % | at most 3 | met | the schematic |  |
| fs_hot | tempco | drift_stretch |  | 1.43878 % | at most 1.5 | met | the schematic | stretch |
| fs_hot | line | line |  | 0.5617017 % | at most 2 | met | the schematic |  |
| fs_hot | lstb | phase_margin |  | 80.03101 deg | at least 45 | met | the schematic |  |
| fs_hot | lstb | phase_margin_ptat |  | 80.19866 deg | at least 45 | met | the schematic |  |
| fs_hot | startup | startup_t90 | vdd=1.6 | -1.513936 us | at most 20 | met | the schematic |  |
| fs_hot | startup | startup_ok | vdd=1.6 | 8.679982 us | at most 30 | met | the schematic |  |
| fs_hot | startup | ok_after_outputs | vdd=1.6 | 0.497735 us | at least 0 | met | the schematic |  |
| fs_hot | startup | startup_t90_1v5 | vdd=1.5 | -1.075976 us | at most 20 | met | the schematic | stretch |
| fs_hot | startup | startup_ok_1v5 | vdd=1.5 | 9.135071 us | at most 30 | met | the schematic | stretch |
| fs_hot | okthr | ok_rise |  | 79.98435 % | at least 77, at most 83 | met | the schematic |  |
| fs_hot | okthr | ok_fall |  | 76.14158 % | at least 72, at most 78 | met | the schematic |  |
| fs_hot | okthr | ok_edges |  | 2 count | at most 2 | met | the schematic |  |
| fs_hot | okthr | bias_present |  | 32.71771 % | at most 60 | met | the schematic |  |
