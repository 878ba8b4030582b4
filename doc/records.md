# Records

Written by `make records` (tclsh scripts/records.tcl), outside CI, on 2026-12-25 20:32. Every failure of the run is written here too.

## The model, -40 to 85 C in 1 C steps

Each corner's parameters are those that the bench model fitted from its block simulations at that corner (`signoff sim signoff/bias.toml model --corner CORNER`); the compiled model build/model/eb_bias.osdi sources its current into 0.5 V. Drift is the largest move from the 27 C value. err_pct is the bench's own comparison with the transistors at 27 points.

| Corner | I at 27 C | Drift | Least current at | Greatest current at | Bench err_pct |
|---|---|---|---|---|---|
| tt | 0.9960 uA | 0.935% | -40 C (0.9867 uA) | 30 C (0.9961 uA) | 0.3389% |
| ss_cold | 0.8593 uA | 1.873% | -40 C (0.8432 uA) | 69 C (0.8629 uA) | 0.3313% |
| ff_hot | 1.1806 uA | 1.996% | 85 C (1.1570 uA) | -4 C (1.1832 uA) | 0.3822% |
| ff_cold_rhigh | 0.8644 uA | 1.797% | -40 C (0.8489 uA) | 65 C (0.8675 uA) | 0.4365% |
| fs_hot | 1.0043 uA | 0.923% | 85 C (0.9951 uA) | 28 C (1.0043 uA) | 0.3467% |

## Mismatch populations of the transistors

The model has no mismatch, so the mismatch populations are run on the transistors, with every analog block extracted as signoff/bias.toml lists it and signoff's fixed seeds. Each figure that the bench prints is summarised over the samples that printed it; a sample fails where its run printed none of the bench's figures or signoff's run log of it holds an error.

### tempco at tt

`signoff sim signoff/bias.toml tempco --corner tt --samples 300 -j 5 --out build/records/tempco_tt`: exit 0, 13.2 min.

300 sample runs, 0 failed.

drift_pct: worst 1.587 in sample 296 (build/records/tempco_tt/spec/tempco/tt_sample_296), mean 1.188, sigma 0.1262 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 0.91311 | 1.5867 | 1.1884 | 0.1262 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.1667 | 3.6677 | 1.106 | 0.6355 |

signoff's rows for this run:

```
tempco tt: i0=9.8729e-07..9.982e-07, i1=9.8729e-07..9.982e-07, i2=9.8729e-07..9.982e-07, i3=9.8729e-07..9.982e-07, va=0.50509..0.74948, vref=0.41068..0.70318, vb=0.50562..0.74956, vinj=2.6413e-10..4.0323e-08, vg=1.0992..1.3066, vsupply=1.8..1.8, drift_pct=1.0921, points_off=0, offset_mv=0.5308
tempco tt mismatch: i0=9.5456e-07..1.0273e-06(sigma 9.81e-09), i1=9.555e-07..1.0239e-06(sigma 9.97e-09), i2=9.5641e-07..1.0194e-06(sigma 9.91e-09), i3=9.532e-07..1.0192e-06(sigma 1e-08), va=0.49929..0.75448(sigma 0.0847), vref=0.40856..0.70471(sigma 0.101), vb=0.49625..0.75715(sigma 0.0845), vinj=-5.1576e-07..4.2029e-08(sigma 3.48e-08), vg=1.0976..1.3099(sigma 0.0719), vsupply=1.8..1.8(sigma 6.16e-07), drift_pct=0.91311..1.5867(sigma 0.126), points_off=0, offset_mv=0.1667..3.6677(sigma 0.636)
row drift, met on the schematic: 1.0921 % (at most 3) at tt
row drift_stretch, met on the schematic: 1.0921 % (at most 1.5) at tt
row drift_samples, met on the schematic: 1.58674 % (at most 3) at tt sample 296; 300 values from 0.91311 to 1.5867
```

### tempco at ss_cold

`signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300 -j 5 --out build/records/tempco_ss_cold`: exit 0, 10.2 min.

300 sample runs, 0 failed.

drift_pct: worst 2.559 in sample 79 (build/records/tempco_ss_cold/spec/tempco/ss_cold_sample_79), mean 2.121, sigma 0.1468 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 1.6978 | 2.5587 | 2.1212 | 0.1468 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.1511 | 3.7346 | 1.0933 | 0.6488 |

signoff's rows for this run:

```
tempco ss_cold: i0=8.4385e-07..8.6573e-07, i1=8.4385e-07..8.6573e-07, i2=8.4385e-07..8.6573e-07, i3=8.4385e-07..8.6573e-07, va=0.50584..0.74984, vref=0.40955..0.70178, vb=0.5063..0.74994, vinj=1.4602e-08..3.7081e-08, vg=0.83166..1.0413, vsupply=1.6..1.6, drift_pct=2.0143, points_off=0, offset_mv=0.4886
tempco ss_cold mismatch: i0=8.1476e-07..8.9272e-07(sigma 1.15e-08), i1=8.1497e-07..8.8964e-07(sigma 1.16e-08), i2=8.1651e-07..8.855e-07(sigma 1.15e-08), i3=8.1346e-07..8.8531e-07(sigma 1.16e-08), va=0.49987..0.75503(sigma 0.0846), vref=0.40721..0.70351(sigma 0.101), vb=0.49669..0.75778(sigma 0.0844), vinj=-7.1579e-07..1.5604e-07(sigma 2.49e-08), vg=0.83017..1.0444(sigma 0.0726), vsupply=1.6..1.6(sigma 5.95e-07), drift_pct=1.6978..2.5587(sigma 0.147), points_off=0, offset_mv=0.1511..3.7346(sigma 0.649)
row drift, met on the schematic: 2.01428 % (at most 3) at ss_cold
row drift_stretch, missed on the schematic: 2.01428 % (at most 1.5) at ss_cold
row drift_samples, met on the schematic: 2.55865 % (at most 3) at ss_cold sample 79; 300 values from 1.6978 to 2.5587
```

### tempco at ff_hot

`signoff sim signoff/bias.toml tempco --corner ff_hot --samples 300 -j 5 --out build/records/tempco_ff_hot`: exit 0, 8.7 min.

300 sample runs, 0 failed.

drift_pct: worst 2.148 in sample 172 (build/records/tempco_ff_hot/spec/tempco/ff_hot_sample_172), mean 1.86, sigma 0.1101 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 1.5223 | 2.1481 | 1.8599 | 0.1101 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.2116 | 3.5876 | 1.15 | 0.6277 |

signoff's rows for this run:

```
tempco ff_hot: i0=1.1615e-06..1.1845e-06, i1=1.1615e-06..1.1845e-06, i2=1.1615e-06..1.1845e-06, i3=1.1615e-06..1.1845e-06, va=0.5043..0.74906, vref=0.41142..0.70415, vb=0.50493..0.74912, vinj=-2.7365e-07..4.4877e-08, vg=1.3425..1.5473, vsupply=1.98..1.98, drift_pct=1.8279, points_off=0, offset_mv=0.6326
tempco ff_hot mismatch: i0=1.1222e-06..1.2168e-06(sigma 1.28e-08), i1=1.123e-06..1.2128e-06(sigma 1.3e-08), i2=1.1237e-06..1.2075e-06(sigma 1.29e-08), i3=1.1211e-06..1.2072e-06(sigma 1.3e-08), va=0.49867..0.75386(sigma 0.0848), vref=0.40952..0.7055(sigma 0.102), vb=0.4958..0.75643(sigma 0.0846), vinj=-8.6595e-07..4.8609e-08(sigma 8.14e-08), vg=1.3409..1.5508(sigma 0.071), vsupply=1.98..1.98(sigma 5.38e-07), drift_pct=1.5223..2.1481(sigma 0.11), points_off=0, offset_mv=0.2116..3.5876(sigma 0.628)
row drift, met on the schematic: 1.82792 % (at most 3) at ff_hot
row drift_stretch, missed on the schematic: 1.82792 % (at most 1.5) at ff_hot
row drift_samples, met on the schematic: 2.14813 % (at most 3) at ff_hot sample 172; 300 values from 1.5223 to 2.1481
```

### tempco at fs_hot

`signoff sim signoff/bias.toml tempco --corner fs_hot --samples 100 -j 5 --out build/records/tempco_fs_hot`: exit 0, 3.1 min.

100 sample runs, 0 failed.

drift_pct: worst 1.45 in sample 79 (build/records/tempco_fs_hot/spec/tempco/fs_hot_sample_79), mean 1.135, sigma 0.1102 over 100 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 100 | 0.93004 | 1.45 | 1.1348 | 0.1102 |
| points_off | 100 | 0 | 0 | 0 | 0 |
| offset_mv | 100 | 0.2178 | 2.6655 | 1.0786 | 0.6008 |

signoff's rows for this run:

```
tempco fs_hot: i0=9.9586e-07..1.0065e-06, i1=9.9586e-07..1.0065e-06, i2=9.9586e-07..1.0065e-06, i3=9.9586e-07..1.0065e-06, va=0.50576..0.75031, vref=0.41303..0.70561, vb=0.50632..0.75036, vinj=-5.8478e-08..6.36e-08, vg=1.4104..1.6173, vsupply=1.98..1.98, drift_pct=1.0609, points_off=0, offset_mv=0.5632
tempco fs_hot mismatch: i0=9.7435e-07..1.0211e-06(sigma 8.55e-09), i1=9.7216e-07..1.0228e-06(sigma 8.85e-09), i2=9.7411e-07..1.0183e-06(sigma 9.02e-09), i3=9.7384e-07..1.0207e-06(sigma 8.9e-09), va=0.50206..0.75369(sigma 0.0848), vref=0.41112..0.70676(sigma 0.102), vb=0.50063..0.75468(sigma 0.0846), vinj=-4.2133e-07..6.5423e-08(sigma 4.34e-08), vg=1.4092..1.6195(sigma 0.0718), vsupply=1.98..1.98(sigma 6.19e-07), drift_pct=0.93004..1.45(sigma 0.11), points_off=0, offset_mv=0.2178..2.6655(sigma 0.601)
row drift, met on the schematic: 1.06093 % (at most 3) at fs_hot
row drift_stretch, met on the schematic: 1.06093 % (at most 1.5) at fs_hot
row drift_samples, met on the schematic: 1.45003 % (at most 3) at fs_hot sample 79; 100 values from 0.93004 to 1.45
```

### mc at ss_cold

`signoff sim signoff/bias.toml mc --corner ss_cold --samples 300 -j 5 --out build/records/mc_ss_cold`: exit 0, 2.9 min.

300 sample runs, 0 failed.

iout_min_ua: worst 0.8135 in sample 169 (build/records/mc_ss_cold/spec/mc/ss_cold_sample_169), mean 0.8382, sigma 0.008257 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| t90_us | 300 | 6.6658 | 10.816 | 8.1601 | 0.8032 |
| iout_min_ua | 300 | 0.81348 | 0.86059 | 0.83824 | 0.008257 |
| iout_max_ua | 300 | 0.81652 | 0.87022 | 0.84635 | 0.008215 |
| pair_pct | 300 | -2.1901 | 1.9973 | -0.019753 | 0.6374 |
| diode_na | 300 | 40.581 | 79.182 | 60.542 | 6.528 |
| release_mv | 300 | 40.157 | 53.068 | 47.585 | 2.169 |

signoff's rows for this run:

```
mc ss_cold mismatch: f0=8.1477e-07..8.7022e-07(sigma 8.46e-09), f1=8.1497e-07..8.6683e-07(sigma 8.7e-09), f2=8.1652e-07..8.6173e-07(sigma 8.63e-09), f3=8.1348e-07..8.6481e-07(sigma 8.83e-09), a0=1.6665e-05..2.0815e-05(sigma 8.03e-07), a1=1.6664e-05..2.0816e-05(sigma 8.03e-07), a2=1.6666e-05..2.0815e-05(sigma 8.03e-07), a3=1.6645e-05..2.0814e-05(sigma 8.04e-07), va=0.74126..0.75503(sigma 0.00224), vref=0.69974..0.70351(sigma 0.000647), vb=0.73753..0.75778(sigma 0.003), vq8=0.70281..0.7096(sigma 0.00099), vr1=0.72391..0.73244(sigma 0.0015), vt=0.020091, t90_us=6.6658..10.816(sigma 0.803), iout_min_ua=0.81348..0.86059(sigma 0.00826), iout_max_ua=0.81652..0.87022(sigma 0.00821), pair_pct=-2.1901..1.9973(sigma 0.637), diode_na=40.581..79.182(sigma 6.53), release_mv=40.157..53.068(sigma 2.17)
row mc_start, met on the schematic: 10.81582 us (at most 20) at ss_cold sample 230; 300 values from 6.6658 to 10.816
row mc_iout_min, met on the schematic: 0.8134783 uA (at least 0.6) at ss_cold sample 169; 300 values from 0.81348 to 0.86059
row mc_iout_max, met on the schematic: 0.8702186 uA (at most 1.6) at ss_cold sample 263; 300 values from 0.81652 to 0.87022
row mc_sigma, met on the schematic: 0.6374192 % (at most 2) at ss_cold, sigma of 300 samples
row mc_diode, met on the schematic: 40.58093 nA (at least 10) at ss_cold sample 169; 300 values from 40.581 to 79.182
row mc_release, met on the schematic: 40.1569 mV (at least 10) at ss_cold sample 169; 300 values from 40.157 to 53.068
```

### okthr at tt

`signoff sim signoff/bias.toml okthr --corner tt --samples 30 -j 5 --out build/records/okthr_tt`: exit 0, 1.6 min.

30 sample runs, 0 failed.

rise_pct: worst 78.19 in sample 6 (build/records/okthr_tt/spec/okthr/tt_sample_6), mean 80.23, sigma 1.055 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 29.399 | 31.919 | 30.375 | 0.5858 |
| rise_pct | 30 | 78.194 | 82.19 | 80.226 | 1.055 |
| fall_pct | 30 | 73.446 | 77.488 | 75.523 | 1.051 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr tt: inominal=9.982e-07, tr=0.00024906, tf=0.00037362, ir=8.0375e-07, ifall=7.5667e-07, tp=0.00015452, ip=3.052e-07, present_pct=30.575, rise_pct=80.521, fall_pct=75.804, ok_edges=2
okthr tt mismatch: inominal=9.7529e-07..1.021e-06(sigma 1.19e-08), tr=0.0002438..0.00025301(sigma 2.55e-06), tf=0.00036942..0.00037896(sigma 2.56e-06), ir=7.9239e-07..8.1706e-07(sigma 5.46e-09), ifall=7.4514e-07..7.7133e-07(sigma 5.75e-09), tp=0.00015207..0.00015628(sigma 1.18e-06), ip=2.9588e-07..3.1762e-07(sigma 4.55e-09), present_pct=29.399..31.919(sigma 0.586), rise_pct=78.194..82.19(sigma 1.06), fall_pct=73.446..77.488(sigma 1.05), ok_edges=2
row ok_rise, met on the schematic: 80.52054 % (at least 77, at most 83) at tt
row ok_fall, met on the schematic: 75.80382 % (at least 72, at most 78) at tt
row ok_rise_samples, met on the schematic: 82.19017 % (at least 77, at most 83) at tt sample 20; 30 values from 78.194 to 82.19
row ok_fall_samples, met on the schematic: 77.48819 % (at least 72, at most 78) at tt sample 20; 30 values from 73.446 to 77.488
row ok_edges, met on the schematic: 2 count (at most 2) at tt
row bias_present, met on the schematic: 30.5748 % (at most 60) at tt
```

### okthr at ss_cold

`signoff sim signoff/bias.toml okthr --corner ss_cold --samples 30 -j 5 --out build/records/okthr_ss_cold`: exit 0, 1.6 min.

30 sample runs, 0 failed.

rise_pct: worst 78.04 in sample 6 (build/records/okthr_ss_cold/spec/okthr/ss_cold_sample_6), mean 80.18, sigma 1.108 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 26.362 | 29.939 | 27.893 | 0.8157 |
| rise_pct | 30 | 78.038 | 82.197 | 80.178 | 1.108 |
| fall_pct | 30 | 73.041 | 77.152 | 75.293 | 1.103 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr ss_cold: inominal=8.4385e-07, tr=0.00024965, tf=0.0003705, ir=6.7873e-07, ifall=6.3749e-07, tp=0.00014941, ip=2.3796e-07, present_pct=28.2, rise_pct=80.433, fall_pct=75.545, ok_edges=2
okthr ss_cold mismatch: inominal=8.1976e-07..8.6456e-07(sigma 1.12e-08), tr=0.00024385..0.0002537(sigma 2.85e-06), tf=0.00036612..0.00037635(sigma 2.85e-06), ir=6.6743e-07..6.8805e-07(sigma 4.77e-09), ifall=6.2581e-07..6.4827e-07(sigma 5.09e-09), tp=0.00014574..0.00015172(sigma 1.61e-06), ip=2.2586e-07..2.5202e-07(sigma 5.8e-09), present_pct=26.362..29.939(sigma 0.816), rise_pct=78.038..82.197(sigma 1.11), fall_pct=73.041..77.152(sigma 1.1), ok_edges=2
row ok_rise, met on the schematic: 80.43288 % (at least 77, at most 83) at ss_cold
row ok_fall, met on the schematic: 75.54501 % (at least 72, at most 78) at ss_cold
row ok_rise_samples, met on the schematic: 82.19688 % (at least 77, at most 83) at ss_cold sample 16; 30 values from 78.038 to 82.197
row ok_fall_samples, met on the schematic: 77.15224 % (at least 72, at most 78) at ss_cold sample 20; 30 values from 73.041 to 77.152
row ok_edges, met on the schematic: 2 count (at most 2) at ss_cold
row bias_present, met on the schematic: 28.19978 % (at most 60) at ss_cold
```

### okthr at ff_hot

`signoff sim signoff/bias.toml okthr --corner ff_hot --samples 30 -j 5 --out build/records/okthr_ff_hot`: exit 0, 1.6 min.

30 sample runs, 0 failed.

rise_pct: worst 77.57 in sample 8 (build/records/okthr_ff_hot/spec/okthr/ff_hot_sample_8), mean 79.56, sigma 1.08 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 33.956 | 36.168 | 34.889 | 0.5375 |
| rise_pct | 30 | 77.573 | 81.733 | 79.562 | 1.08 |
| fall_pct | 30 | 73.213 | 77.353 | 75.199 | 1.069 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr ff_hot: inominal=1.1615e-06, tr=0.00024736, tf=0.0003766, ir=9.2793e-07, ifall=8.7715e-07, tp=0.00016305, ip=4.074e-07, present_pct=35.075, rise_pct=79.889, fall_pct=75.518, ok_edges=2
okthr ff_hot mismatch: inominal=1.1372e-06..1.1867e-06(sigma 1.34e-08), tr=0.00024221..0.00025151(sigma 2.48e-06), tf=0.00037235..0.0003818(sigma 2.49e-06), ir=9.1476e-07..9.4648e-07(sigma 6.85e-09), ifall=8.6353e-07..8.9676e-07(sigma 7.09e-09), tp=0.00016047..0.00016466(sigma 1.07e-06), ip=3.9868e-07..4.1884e-07(sigma 4.52e-09), present_pct=33.956..36.168(sigma 0.537), rise_pct=77.573..81.733(sigma 1.08), fall_pct=73.213..77.353(sigma 1.07), ok_edges=2
row ok_rise, met on the schematic: 79.88933 % (at least 77, at most 83) at ff_hot
row ok_fall, met on the schematic: 75.51753 % (at least 72, at most 78) at ff_hot
row ok_rise_samples, met on the schematic: 77.57293 % (at least 77, at most 83) at ff_hot sample 8; 30 values from 77.573 to 81.733
row ok_fall_samples, met on the schematic: 77.35283 % (at least 72, at most 78) at ff_hot sample 20; 30 values from 73.213 to 77.353
row ok_edges, met on the schematic: 2 count (at most 2) at ff_hot
row bias_present, met on the schematic: 35.07512 % (at most 60) at ff_hot
```

### okthr at ff_cold_rhigh

`signoff sim signoff/bias.toml okthr --corner ff_cold_rhigh --samples 30 -j 5 --out build/records/okthr_ff_cold_rhigh`: exit 0, 1.6 min.

30 sample runs, 0 failed.

rise_pct: worst 77.57 in sample 6 (build/records/okthr_ff_cold_rhigh/spec/okthr/ff_cold_rhigh_sample_6), mean 79.62, sigma 1.062 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 29.361 | 32.446 | 30.667 | 0.702 |
| rise_pct | 30 | 77.565 | 81.451 | 79.622 | 1.062 |
| fall_pct | 30 | 72.861 | 76.79 | 74.952 | 1.054 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr ff_cold_rhigh: inominal=8.4937e-07, tr=0.0002475, tf=0.00037397, ir=6.7849e-07, ifall=6.3849e-07, tp=0.00015423, ip=2.623e-07, present_pct=30.881, rise_pct=79.881, fall_pct=75.172, ok_edges=2
okthr ff_cold_rhigh mismatch: inominal=8.2723e-07..8.6953e-07(sigma 1.07e-08), tr=0.00024205..0.00025135(sigma 2.66e-06), tf=0.00036981..0.00037949(sigma 2.66e-06), ir=6.6787e-07..6.8776e-07(sigma 4.56e-09), ifall=6.2805e-07..6.4945e-07(sigma 4.81e-09), tp=0.00015114..0.00015623(sigma 1.4e-06), ip=2.5282e-07..2.7473e-07(sigma 4.83e-09), present_pct=29.361..32.446(sigma 0.702), rise_pct=77.565..81.451(sigma 1.06), fall_pct=72.861..76.79(sigma 1.05), ok_edges=2
row ok_rise, met on the schematic: 79.88098 % (at least 77, at most 83) at ff_cold_rhigh
row ok_fall, met on the schematic: 75.17183 % (at least 72, at most 78) at ff_cold_rhigh
row ok_rise_samples, met on the schematic: 77.56522 % (at least 77, at most 83) at ff_cold_rhigh sample 6; 30 values from 77.565 to 81.451
row ok_fall_samples, met on the schematic: 72.86146 % (at least 72, at most 78) at ff_cold_rhigh sample 6; 30 values from 72.861 to 76.79
row ok_edges, met on the schematic: 2 count (at most 2) at ff_cold_rhigh
row bias_present, met on the schematic: 30.8811 % (at most 60) at ff_cold_rhigh
```

### okthr at fs_hot

`signoff sim signoff/bias.toml okthr --corner fs_hot --samples 30 -j 5 --out build/records/okthr_fs_hot`: exit 0, 1.6 min.

30 sample runs, 0 failed.

rise_pct: worst 77.69 in sample 6 (build/records/okthr_fs_hot/spec/okthr/fs_hot_sample_6), mean 79.69, sigma 1.082 over 30 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| present_pct | 30 | 37.281 | 39.69 | 38.315 | 0.5801 |
| rise_pct | 30 | 77.686 | 81.856 | 79.695 | 1.082 |
| fall_pct | 30 | 73.181 | 77.347 | 75.193 | 1.072 |
| ok_edges | 30 | 2 | 2 | 2 | 0 |

signoff's rows for this run:

```
okthr fs_hot: inominal=9.9845e-07, tr=0.0002483, tf=0.000378, ir=7.9906e-07, ifall=7.5393e-07, tp=0.00017067, ip=3.8456e-07, present_pct=38.516, rise_pct=80.03, fall_pct=75.51, ok_edges=2
okthr fs_hot mismatch: inominal=9.7708e-07..1.0202e-06(sigma 1.16e-08), tr=0.00024316..0.00025241(sigma 2.48e-06), tf=0.00037376..0.00038325(sigma 2.5e-06), ir=7.8782e-07..8.1472e-07(sigma 5.87e-09), ifall=7.4213e-07..7.7037e-07(sigma 6.06e-09), tp=0.00016794..0.00017238(sigma 1.16e-06), ip=3.7652e-07..3.9513e-07(sigma 4.12e-09), present_pct=37.281..39.69(sigma 0.58), rise_pct=77.686..81.856(sigma 1.08), fall_pct=73.181..77.347(sigma 1.07), ok_edges=2
row ok_rise, met on the schematic: 80.03038 % (at least 77, at most 83) at fs_hot
row ok_fall, met on the schematic: 75.50959 % (at least 72, at most 78) at fs_hot
row ok_rise_samples, met on the schematic: 77.68636 % (at least 77, at most 83) at fs_hot sample 6; 30 values from 77.686 to 81.856
row ok_fall_samples, met on the schematic: 77.34709 % (at least 72, at most 78) at fs_hot sample 20; 30 values from 73.181 to 77.347
row ok_edges, met on the schematic: 2 count (at most 2) at fs_hot
row bias_present, met on the schematic: 38.51585 % (at most 60) at fs_hot
```

## Cause of the drift tail

The drift of a mismatch sample is worst at -40 C, and its tail is set by the split between the two sides of the core pair. At ss, -40 C the 1x diode carries about 60 nA of a branch of 0.86 uA, so a split of 1% of the branch moves the diode current by about 14% and the PTAT part with it. The two worst samples of `signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300` on the core of single 12.5/20 fingers (samples 101 and 33, 4.30% and 2.99%) were measured and rerun on the nominal circuit with one error at a time. Their core pairs were split by 1.16% and 1.39%, which alone gave 2.84% and 3.12% against 2.08% nominal. The OTA offset of sample 101 (2.85 mV) alone gave 1.87%, its R2a to R2b error (0.38%) 2.12%, and the pnp mismatch of the kit is under 0.1 mV. The offset compounds the split, so that all three together gave 4.12%. Each finger of the core pair is now a stack of two 25/20 devices, four times the area at the same W/L, which halves the split (doc/failures.md has the runs).

Whole run: 51.1 min.
