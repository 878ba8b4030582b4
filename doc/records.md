# Records

Written by `make records` (tclsh scripts/records.tcl), outside CI, on 2026-12-26 06:15. Every failure of the run is written here too.

## The model, -40 to 85 C in 1 C steps

Each corner's parameters are those that the bench model fitted from its block simulations at that corner (`signoff sim signoff/bias.toml model --corner CORNER`); the compiled model build/model/eb_bias.osdi sources its current into 0.5 V. Drift is the largest move from the 27 C value. err_pct is the bench's own comparison with the transistors at 27 points.

| Corner | I at 27 C | Drift | Least current at | Greatest current at | Bench err_pct |
|---|---|---|---|---|---|
| tt | 0.9960 uA | 0.935% | -40 C (0.9867 uA) | 30 C (0.9961 uA) | 0.3388% |
| ss_cold | 0.8593 uA | 1.873% | -40 C (0.8432 uA) | 69 C (0.8629 uA) | 0.3303% |
| ff_hot | 1.1806 uA | 1.996% | 85 C (1.1570 uA) | -4 C (1.1832 uA) | 0.3822% |
| ff_cold_rhigh | 0.8644 uA | 1.797% | -40 C (0.8489 uA) | 65 C (0.8675 uA) | 0.4366% |
| fs_hot | 1.0043 uA | 0.923% | 85 C (0.9951 uA) | 28 C (1.0043 uA) | 0.3464% |

## Mismatch populations of the transistors

The model has no mismatch, so the mismatch populations are run on the transistors, with every analog block extracted as signoff/bias.toml lists it and signoff's fixed seeds. Each figure that the bench prints is summarised over the samples that printed it; a sample fails where its run printed none of the bench's figures or signoff's run log of it holds an error.

### tempco at tt

`signoff sim signoff/bias.toml tempco --corner tt --samples 300 -j 6 --out build/records/tempco_tt`: exit 0, 22.5 min.

300 sample runs, 0 failed.

drift_pct: worst 1.651 in sample 62 (build/records/tempco_tt/spec/tempco/tt_sample_62), mean 1.173, sigma 0.1211 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 0.9098 | 1.6509 | 1.1729 | 0.1211 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.2031 | 3.4273 | 1.1327 | 0.6926 |

signoff's rows for this run:

```
tempco tt: i0=9.8729e-07..9.9818e-07, i1=9.8729e-07..9.9818e-07, i2=9.8729e-07..9.9818e-07, i3=9.8729e-07..9.9818e-07, va=0.50509..0.74948, vref=0.41067..0.70317, vb=0.50561..0.74956, vinj=6.9858e-09..4.2533e-08, vg=1.0992..1.3066, vsupply=1.8..1.8, drift_pct=1.0914, points_off=0, offset_mv=0.5304
tempco tt mismatch: i0=9.5299e-07..1.0236e-06(sigma 9.64e-09), i1=9.5128e-07..1.0253e-06(sigma 9.83e-09), i2=9.5347e-07..1.0251e-06(sigma 1e-08), i3=9.5094e-07..1.0229e-06(sigma 1e-08), va=0.4997..0.75501(sigma 0.0847), vref=0.40911..0.70481(sigma 0.101), vb=0.49876..0.75784(sigma 0.0846), vinj=-4.3046e-07..5.1674e-08(sigma 2.15e-08), vg=1.0974..1.3094(sigma 0.0719), vsupply=1.8..1.8(sigma 6.4e-07), drift_pct=0.9098..1.6509(sigma 0.121), points_off=0, offset_mv=0.2031..3.4273(sigma 0.693)
row drift, met on the schematic: 1.09137 % (at most 3) at tt
row drift_stretch, met on the schematic: 1.09137 % (at most 1.5) at tt
row drift_samples, met on the schematic: 1.65091 % (at most 3) at tt sample 62; 300 values from 0.9098 to 1.6509
```

### tempco at ss_cold

`signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300 -j 6 --out build/records/tempco_ss_cold`: exit 0, 13.6 min.

300 sample runs, 0 failed.

drift_pct: worst 2.648 in sample 62 (build/records/tempco_ss_cold/spec/tempco/ss_cold_sample_62), mean 2.103, sigma 0.1399 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 1.6776 | 2.6484 | 2.1027 | 0.1399 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.1502 | 3.4753 | 1.115 | 0.707 |

signoff's rows for this run:

```
tempco ss_cold: i0=8.4385e-07..8.6572e-07, i1=8.4385e-07..8.6572e-07, i2=8.4385e-07..8.6572e-07, i3=8.4385e-07..8.6572e-07, va=0.50584..0.74984, vref=0.40955..0.70178, vb=0.5063..0.74994, vinj=1.8563e-08..3.8727e-08, vg=0.83166..1.0413, vsupply=1.6..1.6, drift_pct=2.0133, points_off=0, offset_mv=0.4871
tempco ss_cold mismatch: i0=8.1255e-07..8.8934e-07(sigma 1.13e-08), i1=8.1092e-07..8.9055e-07(sigma 1.14e-08), i2=8.1299e-07..8.9074e-07(sigma 1.15e-08), i3=8.1061e-07..8.8837e-07(sigma 1.16e-08), va=0.50016..0.7556(sigma 0.0846), vref=0.40782..0.70361(sigma 0.101), vb=0.49906..0.75848(sigma 0.0845), vinj=-1.1089e-08..4.0331e-08(sigma 8.51e-09), vg=0.82996..1.0441(sigma 0.0726), vsupply=1.6..1.6(sigma 5.77e-07), drift_pct=1.6776..2.6484(sigma 0.14), points_off=0, offset_mv=0.1502..3.4753(sigma 0.707)
row drift, met on the schematic: 2.01333 % (at most 3) at ss_cold
row drift_stretch, missed on the schematic: 2.01333 % (at most 1.5) at ss_cold
row drift_samples, met on the schematic: 2.64837 % (at most 3) at ss_cold sample 62; 300 values from 1.6776 to 2.6484
```

### tempco at ff_hot

`signoff sim signoff/bias.toml tempco --corner ff_hot --samples 300 -j 6 --out build/records/tempco_ff_hot`: exit 0, 10.0 min.

300 sample runs, 0 failed.

drift_pct: worst 2.151 in sample 86 (build/records/tempco_ff_hot/spec/tempco/ff_hot_sample_86), mean 1.865, sigma 0.1106 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 1.555 | 2.1515 | 1.8652 | 0.1106 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.2421 | 3.4292 | 1.1835 | 0.6816 |

signoff's rows for this run:

```
tempco ff_hot: i0=1.1615e-06..1.1845e-06, i1=1.1615e-06..1.1845e-06, i2=1.1615e-06..1.1845e-06, i3=1.1615e-06..1.1845e-06, va=0.5043..0.74906, vref=0.41141..0.70415, vb=0.50493..0.74912, vinj=-4.3526e-08..5.3668e-08, vg=1.3425..1.5473, vsupply=1.98..1.98, drift_pct=1.8284, points_off=0, offset_mv=0.6325
tempco ff_hot mismatch: i0=1.1299e-06..1.2124e-06(sigma 1.28e-08), i1=1.1285e-06..1.215e-06(sigma 1.29e-08), i2=1.1303e-06..1.2141e-06(sigma 1.31e-08), i3=1.1283e-06..1.2122e-06(sigma 1.31e-08), va=0.49921..0.75433(sigma 0.0848), vref=0.41002..0.7056(sigma 0.102), vb=0.49825..0.75711(sigma 0.0847), vinj=-5.1609e-07..1.7775e-07(sigma 6.7e-08), vg=1.3407..1.5503(sigma 0.071), vsupply=1.98..1.98(sigma 5.9e-07), drift_pct=1.555..2.1515(sigma 0.111), points_off=0, offset_mv=0.2421..3.4292(sigma 0.682)
row drift, met on the schematic: 1.82842 % (at most 3) at ff_hot
row drift_stretch, missed on the schematic: 1.82842 % (at most 1.5) at ff_hot
row drift_samples, met on the schematic: 2.15148 % (at most 3) at ff_hot sample 86; 300 values from 1.555 to 2.1515
```

### tempco at fs_hot

`signoff sim signoff/bias.toml tempco --corner fs_hot --samples 100 -j 6 --out build/records/tempco_fs_hot`: exit 0, 3.2 min.

100 sample runs, 0 failed.

drift_pct: worst 1.537 in sample 62 (build/records/tempco_fs_hot/spec/tempco/fs_hot_sample_62), mean 1.14, sigma 0.09975 over 100 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 100 | 0.96913 | 1.5369 | 1.1395 | 0.09975 |
| points_off | 100 | 0 | 0 | 0 | 0 |
| offset_mv | 100 | 0.2533 | 3.4125 | 1.1722 | 0.6421 |

signoff's rows for this run:

```
tempco fs_hot: i0=9.9586e-07..1.0065e-06, i1=9.9586e-07..1.0065e-06, i2=9.9586e-07..1.0065e-06, i3=9.9586e-07..1.0065e-06, va=0.50576..0.75031, vref=0.41303..0.70561, vb=0.50632..0.75036, vinj=-9.9652e-09..6.1409e-08, vg=1.4104..1.6173, vsupply=1.98..1.98, drift_pct=1.0615, points_off=0, offset_mv=0.5627
tempco fs_hot mismatch: i0=9.6337e-07..1.0243e-06(sigma 9.74e-09), i1=9.6181e-07..1.0282e-06(sigma 1.02e-08), i2=9.6381e-07..1.0316e-06(sigma 1.04e-08), i3=9.6151e-07..1.0295e-06(sigma 1.06e-08), va=0.50051..0.75484(sigma 0.0848), vref=0.41174..0.70705(sigma 0.102), vb=0.49955..0.75731(sigma 0.0847), vinj=-1.6246e-07..7.2582e-08(sigma 3.28e-08), vg=1.4089..1.6203(sigma 0.0717), vsupply=1.98..1.98(sigma 6.18e-07), drift_pct=0.96913..1.5369(sigma 0.0997), points_off=0, offset_mv=0.2533..3.4125(sigma 0.642)
row drift, met on the schematic: 1.06145 % (at most 3) at fs_hot
row drift_stretch, met on the schematic: 1.06145 % (at most 1.5) at fs_hot
row drift_samples, met on the schematic: 1.53686 % (at most 3) at fs_hot sample 62; 100 values from 0.96913 to 1.5369
```

### mc at ss_cold

`signoff sim signoff/bias.toml mc --corner ss_cold --samples 300 -j 6 --out build/records/mc_ss_cold`: exit 0, 2.8 min.

300 sample runs, 0 failed.

iout_min_ua: worst 0.8106 in sample 62 (build/records/mc_ss_cold/spec/mc/ss_cold_sample_62), mean 0.8393, sigma 0.00768 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| t90_us | 300 | 8.3986 | 12.955 | 10.58 | 0.8688 |
| iout_min_ua | 300 | 0.81063 | 0.86382 | 0.83928 | 0.00768 |
| iout_max_ua | 300 | 0.81302 | 0.86917 | 0.84755 | 0.008119 |
| pair_pct | 300 | -1.4524 | 2.1942 | 0.031213 | 0.6644 |
| diode_na | 300 | 37.165 | 81.695 | 61.22 | 6.536 |
| release_mv | 300 | 38.873 | 53.308 | 47.777 | 2.167 |

signoff's rows for this run:

```
mc ss_cold mismatch: f0=8.1257e-07..8.6612e-07(sigma 8.14e-09), f1=8.1095e-07..8.6917e-07(sigma 8.4e-09), f2=8.1302e-07..8.6822e-07(sigma 8.54e-09), f3=8.1063e-07..8.6639e-07(sigma 8.6e-09), a0=1.8397e-05..2.2953e-05(sigma 8.69e-07), a1=1.8398e-05..2.2955e-05(sigma 8.69e-07), a2=1.8399e-05..2.2955e-05(sigma 8.69e-07), a3=1.8395e-05..2.2955e-05(sigma 8.7e-07), va=0.73949..0.7556(sigma 0.00222), vref=0.70025..0.70361(sigma 0.000613), vb=0.73787..0.75848(sigma 0.00307), vq8=0.70291..0.70978(sigma 0.00101), vr1=0.72391..0.73186(sigma 0.00142), vt=0.020091, t90_us=8.3986..12.955(sigma 0.869), iout_min_ua=0.81063..0.86382(sigma 0.00768), iout_max_ua=0.81302..0.86917(sigma 0.00812), pair_pct=-1.4524..2.1942(sigma 0.664), diode_na=37.165..81.695(sigma 6.54), release_mv=38.873..53.308(sigma 2.17)
row mc_start, met on the schematic: 12.95546 us (at most 20) at ss_cold sample 195; 300 values from 8.3986 to 12.955
row mc_iout_min, met on the schematic: 0.810634 uA (at least 0.6) at ss_cold sample 62; 300 values from 0.81063 to 0.86382
row mc_iout_max, met on the schematic: 0.8691729 uA (at most 1.6) at ss_cold sample 292; 300 values from 0.81302 to 0.86917
row mc_sigma, met on the schematic: 0.6643705 % (at most 2) at ss_cold, sigma of 300 samples
row mc_diode, met on the schematic: 37.16541 nA (at least 10) at ss_cold sample 62; 300 values from 37.165 to 81.695
row mc_release, met on the schematic: 38.8734 mV (at least 10) at ss_cold sample 62; 300 values from 38.873 to 53.308
```

### okthr at tt

`signoff sim signoff/bias.toml okthr --corner tt --samples 30 -j 6 --out build/records/okthr_tt`: exit 0, 1.6 min.

30 sample runs, 0 failed.

rise_pct: worst 78.48 in sample 4 (build/records/okthr_tt/spec/okthr/tt_sample_4), mean 80.4, sigma 0.9167 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 29.907 | 32.203 | 30.972 | 0.5147 |
| rise_pct | 30 | 78.477 | 82.594 | 80.404 | 0.9167 |
| fall_pct | 30 | 73.421 | 77.532 | 75.38 | 0.9072 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr tt: inominal=9.9818e-07, tr=0.00024882, tf=0.00037421, ir=8.0368e-07, ifall=7.5317e-07, tp=0.00015529, ip=3.0955e-07, present_pct=31.011, rise_pct=80.514, fall_pct=75.454, ok_edges=2
okthr tt mismatch: inominal=9.7956e-07..1.0211e-06(sigma 9.69e-09), tr=0.0002449..0.00025195(sigma 1.73e-06), tf=0.0003712..0.00037835(sigma 1.77e-06), ir=7.9474e-07..8.1351e-07(sigma 4.75e-09), ifall=7.4345e-07..7.6193e-07(sigma 5.02e-09), tp=0.0001534..0.00015729(sigma 9.67e-07), ip=2.9816e-07..3.1795e-07(sigma 5.08e-09), present_pct=29.907..32.203(sigma 0.515), rise_pct=78.477..82.594(sigma 0.917), fall_pct=73.421..77.532(sigma 0.907), ok_edges=2
row ok_rise, met on the schematic: 80.51365 % (at least 77, at most 83) at tt
row ok_fall, met on the schematic: 75.45434 % (at least 72, at most 78) at tt
row ok_rise_samples, met on the schematic: 82.59428 % (at least 77, at most 83) at tt sample 3; 30 values from 78.477 to 82.594
row ok_fall_samples, met on the schematic: 77.53249 % (at least 72, at most 78) at tt sample 3; 30 values from 73.421 to 77.532
row ok_edges, met on the schematic: 2 count (at most 2) at tt
row bias_present, met on the schematic: 31.01133 % (at most 60) at tt
```

### okthr at ss_cold

`signoff sim signoff/bias.toml okthr --corner ss_cold --samples 30 -j 6 --out build/records/okthr_ss_cold`: exit 0, 1.7 min.

30 sample runs, 0 failed.

rise_pct: worst 78.42 in sample 4 (build/records/okthr_ss_cold/spec/okthr/ss_cold_sample_4), mean 80.24, sigma 0.9399 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 27.001 | 30.557 | 28.633 | 0.8037 |
| rise_pct | 30 | 78.419 | 82.613 | 80.237 | 0.9399 |
| fall_pct | 30 | 73.183 | 77.421 | 75.119 | 0.9364 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr ss_cold: inominal=8.4385e-07, tr=0.0002494, tf=0.0003712, ir=6.7765e-07, ifall=6.3461e-07, tp=0.00015024, ip=2.4194e-07, present_pct=28.671, rise_pct=80.305, fall_pct=75.205, ok_edges=2
okthr ss_cold mismatch: inominal=8.2767e-07..8.6437e-07(sigma 8.81e-09), tr=0.0002456..0.0002534(sigma 1.86e-06), tf=0.00036736..0.00037535(sigma 1.92e-06), ir=6.6882e-07..6.8808e-07(sigma 4.47e-09), ifall=6.25e-07..6.4322e-07(sigma 4.71e-09), tp=0.00014712..0.00015341(sigma 1.48e-06), ip=2.264e-07..2.5502e-07(sigma 6.97e-09), present_pct=27.001..30.557(sigma 0.804), rise_pct=78.419..82.613(sigma 0.94), fall_pct=73.183..77.421(sigma 0.936), ok_edges=2
row ok_rise, met on the schematic: 80.30489 % (at least 77, at most 83) at ss_cold
row ok_fall, met on the schematic: 75.20459 % (at least 72, at most 78) at ss_cold
row ok_rise_samples, met on the schematic: 82.61282 % (at least 77, at most 83) at ss_cold sample 3; 30 values from 78.419 to 82.613
row ok_fall_samples, met on the schematic: 77.42098 % (at least 72, at most 78) at ss_cold sample 3; 30 values from 73.183 to 77.421
row ok_edges, met on the schematic: 2 count (at most 2) at ss_cold
row bias_present, met on the schematic: 28.67095 % (at most 60) at ss_cold
```

### okthr at ff_hot

`signoff sim signoff/bias.toml okthr --corner ff_hot --samples 30 -j 6 --out build/records/okthr_ff_hot`: exit 0, 1.7 min.

30 sample runs, 0 failed.

rise_pct: worst 77.64 in sample 4 (build/records/okthr_ff_hot/spec/okthr/ff_hot_sample_4), mean 79.69, sigma 0.9597 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 34.383 | 36.419 | 35.404 | 0.452 |
| rise_pct | 30 | 77.635 | 81.898 | 79.689 | 0.9597 |
| fall_pct | 30 | 72.912 | 77.14 | 74.986 | 0.953 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr ff_hot: inominal=1.1615e-06, tr=0.00024709, tf=0.00037755, ir=9.2647e-07, ifall=8.7174e-07, tp=0.00016372, ip=4.1175e-07, present_pct=35.449, rise_pct=79.764, fall_pct=75.052, ok_edges=2
okthr ff_hot mismatch: inominal=1.1387e-06..1.1887e-06(sigma 1.15e-08), tr=0.0002429..0.00025039(sigma 1.8e-06), tf=0.0003743..0.00038185(sigma 1.82e-06), ir=9.1516e-07..9.3708e-07(sigma 5.74e-09), ifall=8.5969e-07..8.8154e-07(sigma 5.99e-09), tp=0.00016171..0.00016562(sigma 8.6e-07), ip=3.9993e-07..4.1775e-07(sigma 4.52e-09), present_pct=34.383..36.419(sigma 0.452), rise_pct=77.635..81.898(sigma 0.96), fall_pct=72.912..77.14(sigma 0.953), ok_edges=2
row ok_rise, met on the schematic: 79.76379 % (at least 77, at most 83) at ff_hot
row ok_fall, met on the schematic: 75.05161 % (at least 72, at most 78) at ff_hot
row ok_rise_samples, met on the schematic: 77.63529 % (at least 77, at most 83) at ff_hot sample 4; 30 values from 77.635 to 81.898
row ok_fall_samples, met on the schematic: 77.14022 % (at least 72, at most 78) at ff_hot sample 3; 30 values from 72.912 to 77.14
row ok_edges, met on the schematic: 2 count (at most 2) at ff_hot
row bias_present, met on the schematic: 35.44927 % (at most 60) at ff_hot
```

### okthr at ff_cold_rhigh

`signoff sim signoff/bias.toml okthr --corner ff_cold_rhigh --samples 30 -j 6 --out build/records/okthr_ff_cold_rhigh`: exit 0, 1.8 min.

30 sample runs, 0 failed.

rise_pct: worst 77.94 in sample 4 (build/records/okthr_ff_cold_rhigh/spec/okthr/ff_cold_rhigh_sample_4), mean 79.72, sigma 0.8941 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 30.018 | 32.947 | 31.327 | 0.6593 |
| rise_pct | 30 | 77.943 | 81.945 | 79.716 | 0.8941 |
| fall_pct | 30 | 72.978 | 77.007 | 74.816 | 0.8862 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr ff_cold_rhigh: inominal=8.4936e-07, tr=0.00024735, tf=0.00037459, ir=6.778e-07, ifall=6.3598e-07, tp=0.00015509, ip=2.6641e-07, present_pct=31.366, rise_pct=79.801, fall_pct=74.877, ok_edges=2
okthr ff_cold_rhigh mismatch: inominal=8.3399e-07..8.6891e-07(sigma 8.38e-09), tr=0.00024365..0.00025085(sigma 1.73e-06), tf=0.0003712..0.0003785(sigma 1.77e-06), ir=6.6928e-07..6.8724e-07(sigma 4.24e-09), ifall=6.2737e-07..6.4439e-07(sigma 4.44e-09), tp=0.00015253..0.00015772(sigma 1.22e-06), ip=2.5343e-07..2.7678e-07(sigma 5.72e-09), present_pct=30.018..32.947(sigma 0.659), rise_pct=77.943..81.945(sigma 0.894), fall_pct=72.978..77.007(sigma 0.886), ok_edges=2
row ok_rise, met on the schematic: 79.80066 % (at least 77, at most 83) at ff_cold_rhigh
row ok_fall, met on the schematic: 74.87732 % (at least 72, at most 78) at ff_cold_rhigh
row ok_rise_samples, met on the schematic: 77.94288 % (at least 77, at most 83) at ff_cold_rhigh sample 4; 30 values from 77.943 to 81.945
row ok_fall_samples, met on the schematic: 72.97803 % (at least 72, at most 78) at ff_cold_rhigh sample 4; 30 values from 72.978 to 77.007
row ok_edges, met on the schematic: 2 count (at most 2) at ff_cold_rhigh
row bias_present, met on the schematic: 31.3664 % (at most 60) at ff_cold_rhigh
```

### okthr at fs_hot

`signoff sim signoff/bias.toml okthr --corner fs_hot --samples 30 -j 6 --out build/records/okthr_fs_hot`: exit 0, 1.7 min.

30 sample runs, 0 failed.

rise_pct: worst 77.37 in sample 4 (build/records/okthr_fs_hot/spec/okthr/fs_hot_sample_4), mean 79.44, sigma 0.9682 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 37.793 | 39.927 | 38.855 | 0.4859 |
| rise_pct | 30 | 77.37 | 81.688 | 79.442 | 0.9682 |
| fall_pct | 30 | 72.343 | 76.633 | 74.455 | 0.9614 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr fs_hot: inominal=9.9845e-07, tr=0.00024726, tf=0.00038, ir=7.9393e-07, ifall=7.4413e-07, tp=0.00017136, ip=3.8844e-07, present_pct=38.905, rise_pct=79.517, fall_pct=74.528, ok_edges=2
okthr fs_hot mismatch: inominal=9.7842e-07..1.022e-06(sigma 1e-08), tr=0.00024304..0.0002506(sigma 1.81e-06), tf=0.00037675..0.0003844(sigma 1.84e-06), ir=7.8435e-07..8.0312e-07(sigma 4.95e-09), ifall=7.3354e-07..7.525e-07(sigma 5.21e-09), tp=0.00016918..0.00017337(sigma 9.21e-07), ip=3.7785e-07..3.9397e-07(sigma 4.17e-09), present_pct=37.793..39.927(sigma 0.486), rise_pct=77.37..81.688(sigma 0.968), fall_pct=72.343..76.633(sigma 0.961), ok_edges=2
row ok_rise, met on the schematic: 79.51652 % (at least 77, at most 83) at fs_hot
row ok_fall, met on the schematic: 74.52841 % (at least 72, at most 78) at fs_hot
row ok_rise_samples, met on the schematic: 77.37019 % (at least 77, at most 83) at fs_hot sample 4; 30 values from 77.37 to 81.688
row ok_fall_samples, met on the schematic: 72.34271 % (at least 72, at most 78) at fs_hot sample 4; 30 values from 72.343 to 76.633
row ok_edges, met on the schematic: 2 count (at most 2) at fs_hot
row bias_present, met on the schematic: 38.90463 % (at most 60) at fs_hot
```

### ramp at ff_cold_rhigh

`signoff sim signoff/bias.toml ramp --corner ff_cold_rhigh --samples 200 -j 6 --out build/records/ramp_ff_cold_rhigh --at ramp_us=1000`: exit 0, 4.8 min.

200 sample runs, 0 failed.

overshoot_pct: worst 101.4 in sample 115 (build/records/ramp_ff_cold_rhigh/spec/ramp/ff_cold_rhigh_ramp_us_1000.0_sample_115), mean 101.3, sigma 0.03539 over 200 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| overshoot_pct | 200 | 101.22 | 101.42 | 101.3 | 0.03539 |
| ok_over_high_us | 200 | 0 | 0 | 0 | 0 |
| over_us | 200 | 0 | 0 | 0 | 0 |
| under_us | 200 | 496.52 | 527.62 | 508.77 | 4.939 |
| inj_lag_us | 200 | 0.2805 | 0.5736 | 0.39899 | 0.07156 |

signoff's rows for this run:

```
ramp ff_cold_rhigh ramp_us=1000.0: f0=8.4936e-07, f1=8.4936e-07, f2=8.4936e-07, f3=8.4936e-07, overshoot_pct=101.27, ok_over_high_us=0, over_us=0, under_us=505.29, t_so_fall=0.00050578, t_inj_fall=0.00050613, inj_lag_us=0.3583
ramp ff_cold_rhigh cycle=1 ramp_us=1000.0: f0=8.4936e-07, f1=8.4936e-07, f2=8.4936e-07, f3=8.4936e-07, overshoot_pct=101.29, ok_over_high_us=0, over_us=0, under_us=2899.8, t_so_fall=0.0046908, t_inj_fall=0.0046912, inj_lag_us=0.426
ramp ff_cold_rhigh ramp_us=1000.0 mismatch: f0=8.201e-07..8.7037e-07(sigma 7.9e-09), f1=8.1863e-07..8.7072e-07(sigma 8.24e-09), f2=8.2051e-07..8.7207e-07(sigma 8.3e-09), f3=8.1835e-07..8.6949e-07(sigma 8.74e-09), overshoot_pct=101.22..101.42(sigma 0.0354), ok_over_high_us=0, over_us=0, under_us=496.52..527.62(sigma 4.94), t_so_fall=0.00048813..0.00052946(sigma 7.08e-06), t_inj_fall=0.0004885..0.0005299(sigma 7.08e-06), inj_lag_us=0.2805..0.5736(sigma 0.0716)
row ramp_overshoot_10us, met on the schematic: 101.2657 % (at most 125) at ff_cold_rhigh ramp_us=1000.0
row ramp_overshoot_1ms, met on the schematic: 101.2657 % (at most 125) at ff_cold_rhigh ramp_us=1000.0
row ramp_overshoot_10ms, met on the schematic: 101.2657 % (at most 125) at ff_cold_rhigh ramp_us=1000.0
row cycle_overshoot, met on the schematic: 101.2879 % (at most 125) at ff_cold_rhigh cycle=1 ramp_us=1000.0
row ok_over_high, met on the schematic: 0 us (at most 0) at ff_cold_rhigh ramp_us=1000.0
row injector_release_lag, met on the schematic: 0.3583 us (at most 2) at ff_cold_rhigh ramp_us=1000.0
row ramp_overshoot_1ms_samples, met on the schematic: 101.4223 % (at most 125) at ff_cold_rhigh ramp_us=1000.0 sample 115; 200 values from 101.22 to 101.42
```

## Cause of the drift tail

The drift of a mismatch sample is worst at -40 C, and its tail is set by the split between the two sides of the core pair. At ss, -40 C the 1x diode carries about 60 nA of a branch of 0.86 uA, so a split of 1% of the branch moves the diode current by about 14% and the PTAT part with it. The two worst samples of `signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300` on the core of single 12.5/20 fingers (samples 101 and 33, 4.30% and 2.99%) were measured and rerun on the nominal circuit with one error at a time. Their core pairs were split by 1.16% and 1.39%, which alone gave 2.84% and 3.12% against 2.08% nominal. The OTA offset of sample 101 (2.85 mV) alone gave 1.87%, its R2a to R2b error (0.38%) 2.12%, and the pnp mismatch of the kit is under 0.1 mV. The offset compounds the split, so that all three together gave 4.12%. Each finger of the core pair is now a stack of two 25/20 devices, four times the area at the same W/L, which halves the split (doc/failures.md has the runs).

Whole run: 71.0 min.
