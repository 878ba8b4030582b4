# Records

Written by `make records` (tclsh scripts/records.tcl), outside CI, on 2026-12-25 09:16. Every failure of the run is written here too.

## The model, -40 to 85 C in 1 C steps

Each corner's parameters are those that the bench model fitted from its block simulations at that corner (`signoff sim signoff/bias.toml model --corner CORNER`); the compiled model build/model/eb_bias.osdi sources its current into 0.5 V. Drift is the largest move from the 27 C value. err_pct is the bench's own comparison with the transistors at 27 points.

| Corner | I at 27 C | Drift | Least current at | Greatest current at | Bench err_pct |
|---|---|---|---|---|---|
| tt | 1.0055 uA | 1.321% | 85 C (0.9922 uA) | 26 C (1.0055 uA) | 0.2111% |
| ss_cold | 0.8800 uA | 2.144% | -40 C (0.8611 uA) | 51 C (0.8816 uA) | 0.2709% |
| ff_hot | 1.1768 uA | 2.385% | 85 C (1.1487 uA) | 3 C (1.1791 uA) | 0.2149% |
| ff_cold_rhigh | 0.8687 uA | 2.143% | -40 C (0.8501 uA) | 51 C (0.8704 uA) | 0.2264% |

## Mismatch populations of the transistors

The model has no mismatch, so the mismatch populations are run on the transistors (eb_core extracted, the other cells schematics), 300 samples each with signoff's fixed seeds. Each figure that the bench prints is summarised over the samples that printed it; a sample fails where its run printed none of the bench's figures or signoff's run log of it holds an error.

### tempco at tt

`signoff sim signoff/bias.toml tempco --corner tt --samples 300 -j 3 --out build/records/tempco_tt`: exit 0, 10.0 min.

300 sample runs, 0 failed.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| drift_pct | 300 | 1.3464 | 2.8578 | 1.5761 | 0.147 |
| points_off | 300 | 0 | 0 | 0 | 0 |
| offset_mv | 300 | 0.0493 | 3.7858 | 0.98421 | 0.7377 |

signoff's rows for this run:

```
tempco tt: i0=9.9006e-07..1.0041e-06, i1=9.9006e-07..1.0041e-06, i2=9.9006e-07..1.0041e-06, i3=9.9006e-07..1.0041e-06, va=0.50549..0.74999, vref=0.41059..0.70319, vb=0.5052..0.74978, vinj=2.7583e-08..3.0552e-05, vg=1.0991..1.3069, vsupply=1.8, drift_pct=1.3953, points_off=0, offset_mv=0.2848
tempco tt mismatch: i0=9.2814e-07..1.0392e-06(sigma 1.43e-08), i1=9.4347e-07..1.0365e-06(sigma 1.41e-08), i2=9.2195e-07..1.0379e-06(sigma 1.46e-08), i3=9.3655e-07..1.0423e-06(sigma 1.45e-08), va=0.49729..0.75746(sigma 0.0848), vref=0.40828..0.70524(sigma 0.101), vb=0.4942..0.75856(sigma 0.0848), vinj=-3.8419e-07..4.3336e-05(sigma 7.56e-06), vg=1.097..1.3109(sigma 0.072), vsupply=1.8..1.8(sigma 2.01e-07), drift_pct=1.3464..2.8578(sigma 0.147), points_off=0, offset_mv=0.0493..3.7858(sigma 0.738)
row drift, met on the schematic: 1.39529 % (at most 3) at tt
row drift_stretch, met on the schematic: 1.39529 % (at most 1.5) at tt
row drift_samples, met on the schematic: 2.85779 % (at most 3) at tt sample 101; 300 values from 1.3464 to 2.8578
```

### mc at ss_cold

`signoff sim signoff/bias.toml mc --corner ss_cold --samples 300 -j 3 --out build/records/mc_ss_cold`: exit 0, 4.8 min.

300 sample runs, 0 failed.

| Figure | Samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|---|
| t90_us | 300 | 4.9049 | 5.0559 | 4.9949 | 0.02123 |
| iout_min_ua | 300 | 0.79144 | 0.8839 | 0.85405 | 0.01304 |
| iout_max_ua | 300 | 0.81737 | 0.90041 | 0.86778 | 0.01284 |
| pair_pct | 300 | -4.0757 | 3.7957 | -0.069204 | 1.132 |
| diode_na | 300 | 22.046 | 94.1 | 63.874 | 10.84 |
| release_mv | 300 | 28.478 | 56.425 | 48.201 | 3.453 |

signoff's rows for this run:

```
mc ss_cold mismatch: f0=7.9732e-07..8.9914e-07(sigma 1.37e-08), f1=8.1599e-07..8.9516e-07(sigma 1.35e-08), f2=7.9144e-07..8.9442e-07(sigma 1.4e-08), f3=8.0529e-07..9.0041e-07(sigma 1.38e-08), a0=1.4904e-05..1.5053e-05(sigma 2.13e-08), a1=1.4905e-05..1.5056e-05(sigma 2.12e-08), a2=1.4903e-05..1.5055e-05(sigma 2.12e-08), a3=1.4904e-05..1.5056e-05(sigma 2.13e-08), va=0.72886..0.7584(sigma 0.00363), vref=0.69979..0.70442(sigma 0.000663), vb=0.72572..0.75956(sigma 0.00433), vq8=0.69847..0.71064(sigma 0.00146), vr1=0.69666..0.70456(sigma 0.0015), vt=0.020091, t90_us=4.9049..5.0559(sigma 0.0212), iout_min_ua=0.79144..0.8839(sigma 0.013), iout_max_ua=0.81737..0.90041(sigma 0.0128), pair_pct=-4.0757..3.7957(sigma 1.13), diode_na=22.046..94.1(sigma 10.8), release_mv=28.478..56.425(sigma 3.45)
row mc_start, met on the schematic: 5.05587 us (at most 20) at ss_cold sample 36; 300 values from 4.9049 to 5.0559
row mc_iout_min, met on the schematic: 0.7914405 uA (at least 0.6) at ss_cold sample 101; 300 values from 0.79144 to 0.8839
row mc_iout_max, met on the schematic: 0.9004087 uA (at most 1.6) at ss_cold sample 72; 300 values from 0.81737 to 0.90041
row mc_sigma, met on the schematic: 1.131842 % (at most 2) at ss_cold, sigma of 300 samples
row mc_diode, met on the schematic: 22.04596 nA (at least 10) at ss_cold sample 101; 300 values from 22.046 to 94.1
row mc_release, met on the schematic: 28.4781 mV (at least 10) at ss_cold sample 101; 300 values from 28.478 to 56.425
```

Whole run: 16.4 min.
