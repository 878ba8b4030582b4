# Records

Written by `make records` (tclsh scripts/records.tcl), outside CI, on 2026-12-25 14:14. Every failure of the run is written here too.

## The model, -40 to 85 C in 1 C steps

Each corner's parameters are those that the bench model fitted from its block simulations at that corner (`signoff sim signoff/bias.toml model --corner CORNER`); the compiled model build/model/eb_bias.osdi sources its current into 0.5 V. Drift is the largest move from the 27 C value. err_pct is the bench's own comparison with the transistors at 27 points.

| Corner | I at 27 C | Drift | Least current at | Greatest current at | Bench err_pct |
|---|---|---|---|---|---|
| tt | 0.9960 uA | 1.540% | 85 C (0.9807 uA) | 21 C (0.9962 uA) | 1.1601% |
| ss_cold | 0.8593 uA | 1.963% | -40 C (0.8424 uA) | 46 C (0.8603 uA) | 1.4447% |
| ff_hot | 1.1806 uA | 2.602% | 85 C (1.1499 uA) | -1 C (1.1838 uA) | 1.0655% |
| ff_cold_rhigh | 0.8644 uA | 1.961% | -40 C (0.8474 uA) | 46 C (0.8654 uA) | 1.2947% |

- tt: signoff sim exited 1: row model_agreement, missed: 1.1601 % (at most 1) at tt
- ss_cold: signoff sim exited 1: row model_agreement, missed: 1.4447 % (at most 1) at ss_cold
- ff_hot: signoff sim exited 1: row model_agreement, missed: 1.0655 % (at most 1) at ff_hot
- ff_cold_rhigh: signoff sim exited 1: row model_agreement, missed: 1.2947 % (at most 1) at ff_cold_rhigh

## Mismatch populations of the transistors

The model has no mismatch, so the mismatch populations are run on the transistors (eb_core and eb_mirror extracted, the other cells schematics), 300 samples each with signoff's fixed seeds. Each figure that the bench prints is summarised over the samples that printed it; a sample fails where its run printed none of the bench's figures or signoff's run log of it holds an error.

### tempco at tt

`signoff sim signoff/bias.toml tempco --corner tt --samples 300 -j 3 --out build/records/tempco_tt`: exit 0, 11.0 min.

300 sample runs, 0 failed.

drift_pct: worst 1.407 in sample 24 (build/records/tempco_tt/spec/tempco/tt_sample_24), mean 1.044, sigma 0.1221 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 0.78808 | 1.407 | 1.0441 | 0.1221 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.243 | 3.314 | 1.1623 | 0.6848 |

signoff's rows for this run:

```
tempco tt: i0=9.8869e-07..9.9836e-07, i1=9.8869e-07..9.9836e-07, i2=9.8869e-07..9.9836e-07, i3=9.8869e-07..9.9836e-07, va=0.50534..0.74978, vref=0.41072..0.7032, vb=0.50611..0.75014, vinj=1.1462e-06..1.088e-05, vg=1.0991..1.3064, vsupply=1.8, drift_pct=0.9685, points_off=0, offset_mv=0.7777
tempco tt mismatch: i0=9.6673e-07..1.0243e-06(sigma 9.21e-09), i1=9.6516e-07..1.0231e-06(sigma 9.48e-09), i2=9.6697e-07..1.0269e-06(sigma 9.35e-09), i3=9.6334e-07..1.0237e-06(sigma 9.41e-09), va=0.5014..0.75512(sigma 0.0848), vref=0.40917..0.70455(sigma 0.101), vb=0.49999..0.75725(sigma 0.0847), vinj=-6.6882e-08..2.0803e-05(sigma 3.73e-06), vg=1.0974..1.3084(sigma 0.0719), vsupply=1.8..1.8(sigma 2.04e-07), drift_pct=0.78808..1.407(sigma 0.122), points_off=0, offset_mv=0.243..3.314(sigma 0.685)
row drift, met on the schematic: 0.968505 % (at most 3) at tt
row drift_stretch, met on the schematic: 0.968505 % (at most 1.5) at tt
row drift_samples, met on the schematic: 1.40702 % (at most 3) at tt sample 24; 300 values from 0.78808 to 1.407
```

### tempco at ss_cold

`signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300 -j 3 --out build/records/tempco_ss_cold`: exit 0, 11.8 min.

300 sample runs, 0 failed.

drift_pct: worst 2.441 in sample 24 (build/records/tempco_ss_cold/spec/tempco/ss_cold_sample_24), mean 2, sigma 0.1413 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 1.6183 | 2.4414 | 1.9996 | 0.1413 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.3302 | 3.567 | 1.3944 | 0.7231 |

signoff's rows for this run:

```
tempco ss_cold: i0=8.4495e-07..8.6776e-07, i1=8.4495e-07..8.6777e-07, i2=8.4495e-07..8.6777e-07, i3=8.4495e-07..8.6776e-07, va=0.5064..0.75011, vref=0.40965..0.7018, vb=0.50744..0.75047, vinj=6.8484e-07..5.1032e-06, vg=0.83157..1.041, vsupply=1.6..1.6, drift_pct=1.9188, points_off=0, offset_mv=1.0391
tempco ss_cold mismatch: i0=8.2556e-07..8.9115e-07(sigma 1.13e-08), i1=8.2407e-07..8.9021e-07(sigma 1.15e-08), i2=8.2541e-07..8.9348e-07(sigma 1.14e-08), i3=8.2279e-07..8.9063e-07(sigma 1.14e-08), va=0.50271..0.75567(sigma 0.0845), vref=0.40797..0.70336(sigma 0.101), vb=0.50136..0.75766(sigma 0.0843), vinj=-3.603e-07..1.3178e-05(sigma 2.12e-06), vg=0.82998..1.0428(sigma 0.0726), vsupply=1.6..1.6(sigma 4.79e-07), drift_pct=1.6183..2.4414(sigma 0.141), points_off=0, offset_mv=0.3302..3.567(sigma 0.723)
row drift, met on the schematic: 1.9188 % (at most 3) at ss_cold
row drift_stretch, missed on the schematic: 1.9188 % (at most 1.5) at ss_cold
row drift_samples, met on the schematic: 2.4414 % (at most 3) at ss_cold sample 24; 300 values from 1.6183 to 2.4414
```

### tempco at ff_hot

`signoff sim signoff/bias.toml tempco --corner ff_hot --samples 300 -j 3 --out build/records/tempco_ff_hot`: exit 0, 10.8 min.

300 sample runs, 0 failed.

drift_pct: worst 2.119 in sample 237 (build/records/tempco_ff_hot/spec/tempco/ff_hot_sample_237), mean 1.808, sigma 0.1102 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 1.5313 | 2.1186 | 1.808 | 0.1102 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.2134 | 3.2688 | 1.1371 | 0.678 |

signoff's rows for this run:

```
tempco ff_hot: i0=1.1625e-06..1.1855e-06, i1=1.1625e-06..1.1855e-06, i2=1.1625e-06..1.1855e-06, i3=1.1625e-06..1.1855e-06, va=0.50444..0.74939, vref=0.41144..0.70418, vb=0.50521..0.74977, vinj=4.5231e-06..1.5278e-05, vg=1.3424..1.5473, vsupply=1.98..1.98, drift_pct=1.7713, points_off=0, offset_mv=0.7721
tempco ff_hot mismatch: i0=1.1335e-06..1.2146e-06(sigma 1.27e-08), i1=1.1368e-06..1.2135e-06(sigma 1.29e-08), i2=1.1355e-06..1.2177e-06(sigma 1.28e-08), i3=1.1359e-06..1.214e-06(sigma 1.29e-08), va=0.50035..0.75453(sigma 0.085), vref=0.41004..0.70533(sigma 0.102), vb=0.49909..0.75679(sigma 0.0849), vinj=-8.1652e-07..2.8333e-05(sigma 4.28e-06), vg=1.3406..1.5494(sigma 0.071), vsupply=1.98..1.98(sigma 4.93e-07), drift_pct=1.5313..2.1186(sigma 0.11), points_off=0, offset_mv=0.2134..3.2688(sigma 0.678)
row drift, met on the schematic: 1.77129 % (at most 3) at ff_hot
row drift_stretch, missed on the schematic: 1.77129 % (at most 1.5) at ff_hot
row drift_samples, met on the schematic: 2.11858 % (at most 3) at ff_hot sample 237; 300 values from 1.5313 to 2.1186
```

### mc at ss_cold

`signoff sim signoff/bias.toml mc --corner ss_cold --samples 300 -j 3 --out build/records/mc_ss_cold`: exit 0, 4.7 min.

300 sample runs, 0 failed.

iout_min_ua: worst 0.8228 in sample 23 (build/records/mc_ss_cold/spec/mc/ss_cold_sample_23), mean 0.8408, sigma 0.007588 over 300 samples.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| t90_us | 300 | 8.8252 | 9.0471 | 8.941 | 0.04405 |
| iout_min_ua | 300 | 0.82279 | 0.86145 | 0.8408 | 0.007588 |
| iout_max_ua | 300 | 0.8302 | 0.86949 | 0.84905 | 0.007598 |
| pair_pct | 300 | -2.308 | 1.8276 | -0.042306 | 0.654 |
| diode_na | 300 | 47.461 | 82.062 | 62.373 | 6.361 |
| release_mv | 300 | 42.705 | 53.959 | 48.244 | 2.06 |

signoff's rows for this run:

```
mc ss_cold mismatch: f0=8.2555e-07..8.6757e-07(sigma 7.91e-09), f1=8.2406e-07..8.6898e-07(sigma 8.28e-09), f2=8.254e-07..8.6949e-07(sigma 8.01e-09), f3=8.2279e-07..8.6587e-07(sigma 8.16e-09), a0=1.8825e-05..1.9047e-05(sigma 4.39e-08), a1=1.8823e-05..1.9047e-05(sigma 4.4e-08), a2=1.8824e-05..1.9046e-05(sigma 4.42e-08), a3=1.8824e-05..1.9042e-05(sigma 4.41e-08), va=0.74462..0.75567(sigma 0.00207), vref=0.70026..0.70336(sigma 0.000602), vb=0.74318..0.75766(sigma 0.0028), vq8=0.70487..0.70959(sigma 0.000908), vr1=0.72334..0.73256(sigma 0.0015), vt=0.020091, t90_us=8.8252..9.0471(sigma 0.0441), iout_min_ua=0.82279..0.86145(sigma 0.00759), iout_max_ua=0.8302..0.86949(sigma 0.0076), pair_pct=-2.308..1.8276(sigma 0.654), diode_na=47.461..82.062(sigma 6.36), release_mv=42.705..53.959(sigma 2.06)
row mc_start, met on the schematic: 9.04714 us (at most 20) at ss_cold sample 220; 300 values from 8.8252 to 9.0471
row mc_iout_min, met on the schematic: 0.8227856 uA (at least 0.6) at ss_cold sample 23; 300 values from 0.82279 to 0.86145
row mc_iout_max, met on the schematic: 0.869489 uA (at most 1.6) at ss_cold sample 207; 300 values from 0.8302 to 0.86949
row mc_sigma, met on the schematic: 0.6540107 % (at most 2) at ss_cold, sigma of 300 samples
row mc_diode, met on the schematic: 47.46132 nA (at least 10) at ss_cold sample 24; 300 values from 47.461 to 82.062
row mc_release, met on the schematic: 42.7049 mV (at least 10) at ss_cold sample 249; 300 values from 42.705 to 53.959
```

## Cause of the drift tail

The drift of a mismatch sample is worst at -40 C, and its tail is set by the split between the two sides of the core pair. At ss, -40 C the 1x diode carries about 60 nA of a branch of 0.86 uA, so a split of 1% of the branch moves the diode current by about 14% and the PTAT part with it. The two worst samples of `signoff sim signoff/bias.toml tempco --corner ss_cold --samples 300` on the core of single 12.5/20 fingers (samples 101 and 33, 4.30% and 2.99%) were measured and rerun on the nominal circuit with one error at a time. Their core pairs were split by 1.16% and 1.39%, which alone gave 2.84% and 3.12% against 2.08% nominal. The OTA offset of sample 101 (2.85 mV) alone gave 1.87%, its R2a to R2b error (0.38%) 2.12%, and the pnp mismatch of the kit is under 0.1 mV. The offset compounds the split, so that all three together gave 4.12%. Each finger of the core pair is now a stack of two 25/20 devices, four times the area at the same W/L, which halves the split (doc/failures.md has the runs).

Whole run: 40.3 min.
