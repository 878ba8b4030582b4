# Records

Written by `make records` (tclsh scripts/records.tcl), outside CI, on 2026-12-25 14:36. Every failure of the run is written here too.

## The model, -40 to 85 C in 1 C steps

Each corner's parameters are those that the bench model fitted from its block simulations at that corner (`signoff sim signoff/bias.toml model --corner CORNER`); the compiled model build/model/eb_bias.osdi sources its current into 0.5 V. Drift is the largest move from the 27 C value. err_pct is the bench's own comparison with the transistors at 27 points.

| Corner | I at 27 C | Drift | Least current at | Greatest current at | Bench err_pct |
|---|---|---|---|---|---|
| tt | 0.9960 uA | 0.935% | -40 C (0.9867 uA) | 30 C (0.9961 uA) | 0.2548% |
| ss_cold | 0.8593 uA | 1.873% | -40 C (0.8432 uA) | 69 C (0.8629 uA) | 0.2564% |
| ff_hot | 1.1806 uA | 1.996% | 85 C (1.1570 uA) | -4 C (1.1832 uA) | 0.2704% |
| ff_cold_rhigh | 0.8644 uA | 1.797% | -40 C (0.8489 uA) | 65 C (0.8675 uA) | 0.2923% |

## Mismatch populations of the transistors

The model has no mismatch, so the mismatch populations are run on the transistors (eb_core, eb_mirror, eb_cmp and eb_mux extracted, eb_ptat as its schematic), 300 samples each with signoff's fixed seeds. Each figure that the bench prints is summarised over the samples that printed it; a sample fails where its run printed none of the bench's figures or signoff's run log of it holds an error.

### tempco at tt

`signoff sim signoff/bias.toml tempco --corner tt --samples 300 -j 5 --out build/records/tempco_tt`: exit 0, 10.9 min.

300 sample runs, 0 failed.

drift_pct: worst 1.384 in sample 24 (build/records/tempco_tt/spec/tempco/tt_sample_24), mean 1.082, sigma 0.08963 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 0.88992 | 1.3843 | 1.0822 | 0.08963 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.0259 | 2.9979 | 0.93643 | 0.6723 |

signoff's rows for this run:

```
tempco tt: i0=9.8869e-07..9.9825e-07, i1=9.8869e-07..9.9825e-07, i2=9.8869e-07..9.9825e-07, i3=9.8869e-07..9.9825e-07, va=0.5049..0.74978, vref=0.41064..0.7032, vb=0.50524..0.75014, vinj=-1.1697e-06..3.555e-08, vg=1.0991..1.3067, vsupply=1.8, drift_pct=0.95761, points_off=0, offset_mv=0.4092
tempco tt mismatch: i0=9.6326e-07..1.0241e-06(sigma 9.42e-09), i1=9.6516e-07..1.023e-06(sigma 9.69e-09), i2=9.6441e-07..1.0268e-06(sigma 9.55e-09), i3=9.6334e-07..1.0235e-06(sigma 9.61e-09), va=0.50059..0.75512(sigma 0.0849), vref=0.40909..0.70455(sigma 0.101), vb=0.49875..0.75725(sigma 0.0849), vinj=-1.3031e-06..2.5039e-06(sigma 3.91e-07), vg=1.0974..1.3088(sigma 0.0719), vsupply=1.8..1.8(sigma 1.84e-07), drift_pct=0.88992..1.3843(sigma 0.0896), points_off=0, offset_mv=0.0259..2.9979(sigma 0.672)
row drift, met on the schematic: 0.957613 % (at most 3) at tt
row drift_stretch, met on the schematic: 0.957613 % (at most 1.5) at tt
row drift_samples, met on the schematic: 1.38434 % (at most 3) at tt sample 24; 300 values from 0.88992 to 1.3843
```

### tempco at ss_cold

`signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300 -j 5 --out build/records/tempco_ss_cold`: exit 0, 11.2 min.

300 sample runs, 0 failed.

drift_pct: worst 2.37 in sample 24 (build/records/tempco_ss_cold/spec/tempco/ss_cold_sample_24), mean 1.964, sigma 0.1405 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 1.5729 | 2.3698 | 1.9645 | 0.1405 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.0622 | 3.0347 | 0.96064 | 0.6841 |

signoff's rows for this run:

```
tempco ss_cold: i0=8.4495e-07..8.6495e-07, i1=8.4495e-07..8.6495e-07, i2=8.4495e-07..8.6495e-07, i3=8.4495e-07..8.6495e-07, va=0.50567..0.75011, vref=0.40952..0.7018, vb=0.50597..0.75047, vinj=-2.0163e-07..3.7354e-08, vg=0.83157..1.0414, vsupply=1.6..1.6, drift_pct=1.8848, points_off=0, offset_mv=0.3927
tempco ss_cold mismatch: i0=8.2555e-07..8.8904e-07(sigma 1.07e-08), i1=8.2406e-07..8.8768e-07(sigma 1.09e-08), i2=8.254e-07..8.9142e-07(sigma 1.08e-08), i3=8.2279e-07..8.885e-07(sigma 1.08e-08), va=0.50147..0.75567(sigma 0.0848), vref=0.4078..0.70336(sigma 0.101), vb=0.49941..0.75766(sigma 0.0848), vinj=-5.7971e-07..1.9592e-07(sigma 8.81e-08), vg=0.82998..1.0434(sigma 0.0727), vsupply=1.6..1.6(sigma 4.72e-07), drift_pct=1.5729..2.3698(sigma 0.141), points_off=0, offset_mv=0.0622..3.0347(sigma 0.684)
row drift, met on the schematic: 1.88481 % (at most 3) at ss_cold
row drift_stretch, missed on the schematic: 1.88481 % (at most 1.5) at ss_cold
row drift_samples, met on the schematic: 2.36984 % (at most 3) at ss_cold sample 24; 300 values from 1.5729 to 2.3698
```

### tempco at ff_hot

`signoff sim signoff/bias.toml tempco --corner ff_hot --samples 300 -j 5 --out build/records/tempco_ff_hot`: exit 0, 10.9 min.

300 sample runs, 0 failed.

drift_pct: worst 2.401 in sample 157 (build/records/tempco_ff_hot/spec/tempco/ff_hot_sample_157), mean 2.024, sigma 0.1241 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 1.7309 | 2.4007 | 2.0244 | 0.1241 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.0493 | 3.0222 | 0.93017 | 0.665 |

signoff's rows for this run:

```
tempco ff_hot: i0=1.1598e-06..1.1855e-06, i1=1.1598e-06..1.1855e-06, i2=1.1598e-06..1.1855e-06, i3=1.1598e-06..1.1855e-06, va=0.50408..0.74939, vref=0.41138..0.70418, vb=0.50449..0.74977, vinj=-4.7331e-07..3.4358e-07, vg=1.3424..1.5475, vsupply=1.98..1.98, drift_pct=1.9846, points_off=0, offset_mv=0.4531
tempco ff_hot mismatch: i0=1.1298e-06..1.2146e-06(sigma 1.33e-08), i1=1.1333e-06..1.2135e-06(sigma 1.36e-08), i2=1.1318e-06..1.2177e-06(sigma 1.35e-08), i3=1.1321e-06..1.2139e-06(sigma 1.35e-08), va=0.49965..0.75453(sigma 0.0851), vref=0.40997..0.70533(sigma 0.102), vb=0.49806..0.75679(sigma 0.0851), vinj=-1.2087e-06..3.5927e-06(sigma 4.11e-07), vg=1.3406..1.5498(sigma 0.0711), vsupply=1.98..1.98(sigma 4.96e-07), drift_pct=1.7309..2.4007(sigma 0.124), points_off=0, offset_mv=0.0493..3.0222(sigma 0.665)
row drift, met on the schematic: 1.98457 % (at most 3) at ff_hot
row drift_stretch, missed on the schematic: 1.98457 % (at most 1.5) at ff_hot
row drift_samples, met on the schematic: 2.40069 % (at most 3) at ff_hot sample 157; 300 values from 1.7309 to 2.4007
```

### mc at ss_cold

`signoff sim signoff/bias.toml mc --corner ss_cold --samples 300 -j 5 --out build/records/mc_ss_cold`: exit 0, 3.5 min.

300 sample runs, 0 failed.

iout_min_ua: worst 0.8228 in sample 23 (build/records/mc_ss_cold/spec/mc/ss_cold_sample_23), mean 0.8408, sigma 0.007588 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| t90_us | 300 | 8.824 | 9.0462 | 8.9406 | 0.04402 |
| iout_min_ua | 300 | 0.82279 | 0.86145 | 0.8408 | 0.007588 |
| iout_max_ua | 300 | 0.8302 | 0.86949 | 0.84905 | 0.007598 |
| pair_pct | 300 | -2.3079 | 1.8276 | -0.042308 | 0.654 |
| diode_na | 300 | 47.552 | 82.255 | 62.369 | 6.359 |
| release_mv | 300 | 42.705 | 53.959 | 48.244 | 2.06 |

signoff's rows for this run:

```
mc ss_cold mismatch: f0=8.2555e-07..8.6757e-07(sigma 7.91e-09), f1=8.2406e-07..8.6898e-07(sigma 8.28e-09), f2=8.254e-07..8.6949e-07(sigma 8.01e-09), f3=8.2279e-07..8.6587e-07(sigma 8.16e-09), a0=1.8824e-05..1.9046e-05(sigma 4.38e-08), a1=1.8821e-05..1.9046e-05(sigma 4.4e-08), a2=1.8822e-05..1.9045e-05(sigma 4.42e-08), a3=1.8822e-05..1.9042e-05(sigma 4.4e-08), va=0.74462..0.75567(sigma 0.00207), vref=0.70026..0.70336(sigma 0.000602), vb=0.74318..0.75766(sigma 0.0028), vq8=0.70487..0.70959(sigma 0.000908), vr1=0.72379..0.73333(sigma 0.00155), vt=0.020091, t90_us=8.824..9.0462(sigma 0.044), iout_min_ua=0.82279..0.86145(sigma 0.00759), iout_max_ua=0.8302..0.86949(sigma 0.0076), pair_pct=-2.3079..1.8276(sigma 0.654), diode_na=47.552..82.255(sigma 6.36), release_mv=42.705..53.959(sigma 2.06)
row mc_start, met on the schematic: 9.0462 us (at most 20) at ss_cold sample 220; 300 values from 8.824 to 9.0462
row mc_iout_min, met on the schematic: 0.8227864 uA (at least 0.6) at ss_cold sample 23; 300 values from 0.82279 to 0.86145
row mc_iout_max, met on the schematic: 0.8694885 uA (at most 1.6) at ss_cold sample 207; 300 values from 0.8302 to 0.86949
row mc_sigma, met on the schematic: 0.6540114 % (at most 2) at ss_cold, sigma of 300 samples
row mc_diode, met on the schematic: 47.55182 nA (at least 10) at ss_cold sample 24; 300 values from 47.552 to 82.255
row mc_release, met on the schematic: 42.7049 mV (at least 10) at ss_cold sample 249; 300 values from 42.705 to 53.959
```

## Cause of the drift tail

The drift of a mismatch sample is worst at -40 C, and its tail is set by the split between the two sides of the core pair. At ss, -40 C the 1x diode carries about 60 nA of a branch of 0.86 uA, so a split of 1% of the branch moves the diode current by about 14% and the PTAT part with it. The two worst samples of `signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300` on the core of single 12.5/20 fingers (samples 101 and 33, 4.30% and 2.99%) were measured and rerun on the nominal circuit with one error at a time. Their core pairs were split by 1.16% and 1.39%, which alone gave 2.84% and 3.12% against 2.08% nominal. The OTA offset of sample 101 (2.85 mV) alone gave 1.87%, its R2a to R2b error (0.38%) 2.12%, and the pnp mismatch of the kit is under 0.1 mV. The offset compounds the split, so that all three together gave 4.12%. Each finger of the core pair is now a stack of two 25/20 devices, four times the area at the same W/L, which halves the split (doc/failures.md has the runs).

Whole run: 40.1 min.
