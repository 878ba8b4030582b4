This file is written by `make crossings` from signoff/crossings.toml, and edits by hand are lost on its next run.

# Crossings

`signoff sim signoff/crossings.toml op tempco line lstb startup okthr --corner tt,ss_cold,ff_hot,ff_cold_rhigh,ss_cold_typ,ss_cold_rlow,ff_hot_1v6,ff_hot_1v6_typ,ff_rhigh_1v6,tt_rlow,tt_rhigh,sf_cold,fs_cold,sf_hot,fs_hot --samples 0`, exit status 0:

```
op tt: i0=9.9826e-07, i1=9.9826e-07, i2=9.9826e-07, i3=9.9826e-07, isup=-1.2187e-05, va=0.62034, vb=0.62075, vref=0.54975, vg=1.2103, vtail=0.16262, vcas=0.86303, vok=1.8, vinj=2.9375e-08, vso=0.10163, vsupply=1.8, iout_min_ua=0.99826, iout_max_ua=0.99826, idd_ua=12.187, vg_headroom_mv=1047.7, vcas_v=0.86303, release_mv=70.586, inj_mv=2.9375e-05, so_v=0.10163, core_ok=1, bias_ok=1
op ss_cold: i0=8.4495e-07, i1=8.4495e-07, i2=8.4495e-07, i3=8.4495e-07, isup=-1.0058e-05, va=0.75011, vb=0.75047, vref=0.7018, vg=0.83157, vtail=0.21758, vcas=0.55784, vok=1.6, vinj=1.6473e-08, vso=0.15075, vsupply=1.6, iout_min_ua=0.84495, iout_max_ua=0.84495, idd_ua=10.058, vg_headroom_mv=613.99, vcas_v=0.55784, release_mv=48.311, inj_mv=1.6473e-05, so_v=0.15075, core_ok=1, bias_ok=1
op ff_hot: i0=1.1601e-06, i1=1.1601e-06, i2=1.1601e-06, i3=1.1601e-06, isup=-1.4702e-05, va=0.50412, vb=0.50457, vref=0.41139, vg=1.5475, vtail=0.11441, vcas=1.1326, vok=1.98, vinj=4.6973e-08, vso=0.088262, vsupply=1.98, iout_min_ua=1.1601, iout_max_ua=1.1601, idd_ua=14.702, vg_headroom_mv=1433, vcas_v=1.1326, release_mv=92.733, inj_mv=4.6973e-05, so_v=0.088262, core_ok=1, bias_ok=1
op ff_cold_rhigh: i0=8.5058e-07, i1=8.5058e-07, i2=8.5058e-07, i3=8.5058e-07, isup=-1.036e-05, va=0.74925, vb=0.7496, vref=0.70462, vg=1.367, vtail=0.25262, vcas=1.0798, vok=1.98, vinj=-1.8444e-07, vso=0.22596, vsupply=1.98, iout_min_ua=0.85058, iout_max_ua=0.85058, idd_ua=10.36, vg_headroom_mv=1114.4, vcas_v=1.0798, release_mv=44.631, inj_mv=-0.00018444, so_v=0.22596, core_ok=1, bias_ok=1
op ss_cold_typ: i0=9.8586e-07, i1=9.8586e-07, i2=9.8586e-07, i3=9.8586e-07, isup=-1.1685e-05, va=0.7502, vb=0.75058, vref=0.70175, vg=0.82133, vtail=0.2125, vcas=0.53116, vok=1.6, vinj=1.508e-08, vso=0.14717, vsupply=1.6, iout_min_ua=0.98586, iout_max_ua=0.98586, idd_ua=11.685, vg_headroom_mv=608.82, vcas_v=0.53116, release_mv=48.451, inj_mv=1.508e-05, so_v=0.14717, core_ok=1, bias_ok=1
op ss_cold_rlow: i0=1.177e-06, i1=1.177e-06, i2=1.177e-06, i3=1.177e-06, isup=-1.388e-05, va=0.75025, vb=0.75064, vref=0.70159, vg=0.809, vtail=0.20653, vcas=0.49848, vok=1.6, vinj=1.8156e-08, vso=0.14334, vsupply=1.6, iout_min_ua=1.177, iout_max_ua=1.177, idd_ua=13.88, vg_headroom_mv=602.48, vcas_v=0.49848, release_mv=48.653, inj_mv=1.8156e-05, so_v=0.14334, core_ok=1, bias_ok=1
op ff_hot_1v6: i0=1.1645e-06, i1=1.1645e-06, i2=1.1645e-06, i3=1.1645e-06, isup=-1.4496e-05, va=0.50412, vb=0.50457, vref=0.41137, vg=1.167, vtail=0.11259, vcas=0.7558, vok=1.6, vinj=2.6813e-08, vso=0.058226, vsupply=1.6, iout_min_ua=1.1645, iout_max_ua=1.1645, idd_ua=14.496, vg_headroom_mv=1054.5, vcas_v=0.7558, release_mv=92.748, inj_mv=2.6813e-05, so_v=0.058226, core_ok=1, bias_ok=1
op ff_hot_1v6_typ: i0=9.9662e-07, i1=9.9662e-07, i2=9.9662e-07, i3=9.9662e-07, isup=-1.2484e-05, va=0.50473, vb=0.50521, vref=0.4124, vg=1.1827, vtail=0.11793, vcas=0.79386, vok=1.6, vinj=2.68e-08, vso=0.060741, vsupply=1.6, iout_min_ua=0.99662, iout_max_ua=0.99662, idd_ua=12.484, vg_headroom_mv=1064.8, vcas_v=0.79386, release_mv=92.326, inj_mv=2.68e-05, so_v=0.060741, core_ok=1, bias_ok=1
op ff_rhigh_1v6: i0=8.5548e-07, i1=8.5548e-07, i2=8.5548e-07, i3=8.5548e-07, isup=-1.0297e-05, va=0.74927, vb=0.74963, vref=0.70461, vg=0.98657, vtail=0.25007, vcas=0.70328, vok=1.6, vinj=-2.9627e-09, vso=0.19482, vsupply=1.6, iout_min_ua=0.85548, iout_max_ua=0.85548, idd_ua=10.297, vg_headroom_mv=736.5, vcas_v=0.70328, release_mv=44.661, inj_mv=-2.9627e-06, so_v=0.19482, core_ok=1, bias_ok=1
op tt_rlow: i0=1.1806e-06, i1=1.1806e-06, i2=1.1806e-06, i3=1.1806e-06, isup=-1.4336e-05, va=0.62014, vb=0.62057, vref=0.54923, vg=1.1956, vtail=0.1563, vcas=0.82654, vok=1.8, vinj=2.9258e-08, vso=0.098139, vsupply=1.8, iout_min_ua=1.1806, iout_max_ua=1.1806, idd_ua=14.336, vg_headroom_mv=1039.3, vcas_v=0.82654, release_mv=70.909, inj_mv=2.9258e-05, so_v=0.098139, core_ok=1, bias_ok=1
op tt_rhigh: i0=8.6373e-07, i1=8.6373e-07, i2=8.6373e-07, i3=8.6373e-07, isup=-1.0595e-05, va=0.62048, vb=0.62087, vref=0.55014, vg=1.2224, vtail=0.16805, vcas=0.89282, vok=1.8, vinj=3.1435e-08, vso=0.10486, vsupply=1.8, iout_min_ua=0.86373, iout_max_ua=0.86373, idd_ua=10.595, vg_headroom_mv=1054.3, vcas_v=0.89282, release_mv=70.333, inj_mv=3.1435e-05, so_v=0.10486, core_ok=1, bias_ok=1
op sf_cold: i0=9.7741e-07, i1=9.7741e-07, i2=9.7741e-07, i3=9.7741e-07, isup=-1.173e-05, va=0.74756, vb=0.74793, vref=0.6989, vg=0.77033, vtail=0.24993, vcas=0.49111, vok=1.6, vinj=1.6146e-09, vso=0.18518, vsupply=1.6, iout_min_ua=0.97741, iout_max_ua=0.97741, idd_ua=11.73, vg_headroom_mv=520.4, vcas_v=0.49111, release_mv=48.651, inj_mv=1.6146e-06, so_v=0.18518, core_ok=1, bias_ok=1
op fs_cold: i0=1.0026e-06, i1=1.0026e-06, i2=1.0026e-06, i3=1.0026e-06, isup=-1.188e-05, va=0.75066, vb=0.75105, vref=0.70563, vg=1.0298, vtail=0.2066, vcas=0.71259, vok=1.6, vinj=2.0702e-08, vso=0.15101, vsupply=1.6, iout_min_ua=1.0026, iout_max_ua=1.0026, idd_ua=11.88, vg_headroom_mv=823.24, vcas_v=0.71259, release_mv=45.033, inj_mv=2.0702e-05, so_v=0.15101, core_ok=1, bias_ok=1
op sf_hot: i0=9.7589e-07, i1=9.7589e-07, i2=9.7589e-07, i3=9.7589e-07, isup=-1.2333e-05, va=0.50326, vb=0.50365, vref=0.40683, vg=1.3595, vtail=0.12451, vcas=0.99123, vok=1.98, vinj=5.6488e-08, vso=0.078132, vsupply=1.98, iout_min_ua=0.97589, iout_max_ua=0.97589, idd_ua=12.333, vg_headroom_mv=1235, vcas_v=0.99123, release_mv=96.425, inj_mv=5.6488e-05, so_v=0.078132, core_ok=1, bias_ok=1
op fs_hot: i0=9.9797e-07, i1=9.9797e-07, i2=9.9797e-07, i3=9.9797e-07, isup=-1.2556e-05, va=0.50569, vb=0.50618, vref=0.41303, vg=1.6174, vtail=0.087713, vcas=1.2041, vok=1.98, vinj=5.8469e-08, vso=0.59164, vsupply=1.98, iout_min_ua=0.99797, iout_max_ua=0.99797, idd_ua=12.556, vg_headroom_mv=1529.6, vcas_v=1.2041, release_mv=92.662, inj_mv=5.8469e-05, so_v=0.59164, core_ok=1, bias_ok=1
tempco tt: i0=9.8869e-07..9.9825e-07, i1=9.8869e-07..9.9825e-07, i2=9.8869e-07..9.9825e-07, i3=9.8869e-07..9.9825e-07, va=0.5049..0.74978, vref=0.41064..0.7032, vb=0.50524..0.75014, vinj=-1.1697e-06..3.555e-08, vg=1.0991..1.3067, vsupply=1.8, drift_pct=0.95761, points_off=0, offset_mv=0.4092
tempco ss_cold: i0=8.4495e-07..8.6495e-07, i1=8.4495e-07..8.6495e-07, i2=8.4495e-07..8.6495e-07, i3=8.4495e-07..8.6495e-07, va=0.50567..0.75011, vref=0.40952..0.7018, vb=0.50597..0.75047, vinj=-2.0163e-07..3.7354e-08, vg=0.83157..1.0414, vsupply=1.6..1.6, drift_pct=1.8848, points_off=0, offset_mv=0.3927
tempco ff_hot: i0=1.1598e-06..1.1855e-06, i1=1.1598e-06..1.1855e-06, i2=1.1598e-06..1.1855e-06, i3=1.1598e-06..1.1855e-06, va=0.50408..0.74939, vref=0.41138..0.70418, vb=0.50449..0.74977, vinj=-4.7331e-07..3.4358e-07, vg=1.3424..1.5475, vsupply=1.98..1.98, drift_pct=1.9846, points_off=0, offset_mv=0.4531
tempco ff_cold_rhigh: i0=8.5058e-07..8.6997e-07, i1=8.5058e-07..8.6997e-07, i2=8.5058e-07..8.6997e-07, i3=8.5058e-07..8.6997e-07, va=0.5052..0.74925, vref=0.41328..0.70462, vb=0.50564..0.7496, vinj=-1.1166e-06..4.6843e-07, vg=1.367..1.576, vsupply=1.98..1.98, drift_pct=1.8237, points_off=0, offset_mv=0.4465
tempco ss_cold_typ: i0=9.8586e-07..9.9557e-07, i1=9.8586e-07..9.9557e-07, i2=9.8586e-07..9.9557e-07, i3=9.8586e-07..9.9557e-07, va=0.50513..0.7502, vref=0.40873..0.70175, vb=0.50541..0.75058, vinj=-3.5406e-07..3.8431e-08, vg=0.82133..1.0294, vsupply=1.6, drift_pct=0.97618, points_off=0, offset_mv=0.4035
tempco ss_cold_rlow: i0=1.154e-06..1.1798e-06, i1=1.154e-06..1.1798e-06, i2=1.154e-06..1.1798e-06, i3=1.154e-06..1.1798e-06, va=0.50452..0.75025, vref=0.4078..0.70159, vb=0.50475..0.75064, vinj=-2.9307e-07..3.5019e-08, vg=0.809..1.0148, vsupply=1.6, drift_pct=2.0172, points_off=0, offset_mv=0.4191
tempco ff_hot_1v6: i0=1.1642e-06..1.1909e-06, i1=1.1642e-06..1.1909e-06, i2=1.1642e-06..1.1909e-06, i3=1.1642e-06..1.1909e-06, va=0.50408..0.74941, vref=0.41136..0.70417, vb=0.5045..0.74981, vinj=-4.2126e-07..2.8949e-08, vg=0.96196..1.1671, vsupply=1.6..1.6, drift_pct=2.0385, points_off=0, offset_mv=0.4633
tempco ff_hot_1v6_typ: i0=9.9634e-07..1.0056e-06, i1=9.9634e-07..1.0056e-06, i2=9.9634e-07..1.0056e-06, i3=9.9634e-07..1.0056e-06, va=0.50468..0.74936, vref=0.41239..0.70444, vb=0.50512..0.74974, vinj=-3.7803e-07..1.6603e-08, vg=0.97542..1.1828, vsupply=1.6, drift_pct=0.91829, points_off=0, offset_mv=0.454
tempco ff_rhigh_1v6: i0=8.5548e-07..8.7374e-07, i1=8.5548e-07..8.7374e-07, i2=8.5548e-07..8.7374e-07, i3=8.5548e-07..8.7374e-07, va=0.5052..0.74927, vref=0.41326..0.70461, vb=0.50565..0.74963, vinj=-2.8552e-07..2.2274e-08, vg=0.98657..1.1956, vsupply=1.6..1.6, drift_pct=1.7315, points_off=0, offset_mv=0.4532
tempco tt_rlow: i0=1.1569e-06..1.1827e-06, i1=1.1569e-06..1.1827e-06, i2=1.1569e-06..1.1827e-06, i3=1.1569e-06..1.1827e-06, va=0.5043..0.74982, vref=0.40966..0.70298, vb=0.50461..0.75021, vinj=-4.5496e-07..3.7004e-08, vg=1.0862..1.2915, vsupply=1.8, drift_pct=2.0069, points_off=0, offset_mv=0.4248
tempco tt_rhigh: i0=8.4775e-07..8.6738e-07, i1=8.4775e-07..8.6738e-07, i2=8.4775e-07..8.6738e-07, i3=8.4775e-07..8.6738e-07, va=0.50543..0.74969, vref=0.41147..0.70331, vb=0.50579..0.75004, vinj=-7.2104e-07..3.8656e-08, vg=1.1097..1.319, vsupply=1.8..1.8, drift_pct=1.8496, points_off=0, offset_mv=0.3999
tempco sf_cold: i0=9.7741e-07..9.8778e-07, i1=9.7741e-07..9.8778e-07, i2=9.7741e-07..9.8778e-07, i3=9.7741e-07..9.8778e-07, va=0.50324..0.74756, vref=0.40682..0.6989, vb=0.50362..0.74793, vinj=-4.9207e-07..2.061e-08, vg=0.77033..0.97909, vsupply=1.6, drift_pct=1.0495, points_off=0, offset_mv=0.4167
tempco fs_cold: i0=1.0007e-06..1.0111e-06, i1=1.0007e-06..1.0111e-06, i2=1.0007e-06..1.0111e-06, i3=1.0007e-06..1.0111e-06, va=0.50552..0.75066, vref=0.41298..0.70563, vb=0.50586..0.75105, vinj=-6.88e-08..5.9726e-08, vg=1.0298..1.237, vsupply=1.6, drift_pct=1.0259, points_off=0, offset_mv=0.4452
tempco sf_hot: i0=9.7112e-07..9.8267e-07, i1=9.7112e-07..9.8267e-07, i2=9.7112e-07..9.8267e-07, i3=9.7112e-07..9.8267e-07, va=0.50323..0.74754, vref=0.40683..0.69891, vb=0.50361..0.7479, vinj=-7.5803e-07..2.3246e-08, vg=1.1508..1.3595, vsupply=1.98, drift_pct=1.1665, points_off=0, offset_mv=0.4037
tempco fs_hot: i0=9.9699e-07..1.0067e-06, i1=9.9699e-07..1.0067e-06, i2=9.9699e-07..1.0067e-06, i3=9.9699e-07..1.0067e-06, va=0.50553..0.75065, vref=0.41299..0.70564, vb=0.50587..0.75102, vinj=-5.6361e-07..3.5688e-08, vg=1.4103..1.6175, vsupply=1.98..1.98, drift_pct=0.9646, points_off=0, offset_mv=0.4341
line tt: i0=9.9599e-07..1.0008e-06, i1=9.9599e-07..1.0008e-06, i2=9.9599e-07..1.0008e-06, i3=9.9599e-07..1.0008e-06, va=0.62033..0.62035, vref=0.54975..0.54976, vinj=-1.3271e-07..-1.4949e-08, vg=1.01..1.3905, vsupply=1.6..1.98, reg_pct=0.48147, points_off=0
line ss_cold: i0=8.3943e-07..8.4495e-07, i1=8.3943e-07..8.4495e-07, i2=8.3943e-07..8.4495e-07, i3=8.3943e-07..8.4495e-07, va=0.7501..0.75011, vref=0.7018..0.70181, vinj=-1.7216e-07..-1.0448e-07, vg=0.83157..1.212, vsupply=1.6..1.98, reg_pct=0.65563, points_off=0
line ff_hot: i0=1.1598e-06..1.1642e-06, i1=1.1598e-06..1.1642e-06, i2=1.1598e-06..1.1642e-06, i3=1.1598e-06..1.1642e-06, va=0.50408..0.50408, vref=0.41136..0.41138, vinj=-2.8045e-08..2.8949e-08, vg=1.1671..1.5475, vsupply=1.6..1.98, reg_pct=0.3725, points_off=0
line ff_cold_rhigh: i0=8.5058e-07..8.5548e-07, i1=8.5058e-07..8.5548e-07, i2=8.5058e-07..8.5548e-07, i3=8.5058e-07..8.5548e-07, va=0.74925..0.74927, vref=0.70461..0.70462, vinj=-1.1166e-06..-2.0463e-08, vg=0.98657..1.367, vsupply=1.6..1.98, reg_pct=0.57434, points_off=0
line ss_cold_typ: i0=9.7977e-07..9.8586e-07, i1=9.7977e-07..9.8586e-07, i2=9.7977e-07..9.8586e-07, i3=9.7977e-07..9.8586e-07, va=0.75018..0.7502, vref=0.70175..0.70175, vinj=-3.5406e-07..-1.7719e-07, vg=0.82133..1.2018, vsupply=1.6..1.98, reg_pct=0.61963, points_off=0
line ss_cold_rlow: i0=1.1702e-06..1.177e-06, i1=1.1702e-06..1.177e-06, i2=1.1702e-06..1.177e-06, i3=1.1702e-06..1.177e-06, va=0.75023..0.75025, vref=0.70159..0.7016, vinj=-9.7783e-07..-2.9307e-07, vg=0.809..1.1894, vsupply=1.6..1.98, reg_pct=0.57994, points_off=0
line ff_hot_1v6: i0=1.1598e-06..1.1642e-06, i1=1.1598e-06..1.1642e-06, i2=1.1598e-06..1.1642e-06, i3=1.1598e-06..1.1642e-06, va=0.50408..0.50408, vref=0.41136..0.41138, vinj=-2.8045e-08..2.8949e-08, vg=1.1671..1.5475, vsupply=1.6..1.98, reg_pct=0.3725, points_off=0
line ff_hot_1v6_typ: i0=9.9239e-07..9.9634e-07, i1=9.9239e-07..9.9634e-07, i2=9.9239e-07..9.9634e-07, i3=9.9239e-07..9.9634e-07, va=0.50468..0.50468, vref=0.41239..0.41241, vinj=-2.6181e-07..4.489e-08, vg=1.1828..1.5632, vsupply=1.6..1.98, reg_pct=0.39657, points_off=0
line ff_rhigh_1v6: i0=8.5058e-07..8.5548e-07, i1=8.5058e-07..8.5548e-07, i2=8.5058e-07..8.5548e-07, i3=8.5058e-07..8.5548e-07, va=0.74925..0.74927, vref=0.70461..0.70462, vinj=-1.1166e-06..-2.0463e-08, vg=0.98657..1.367, vsupply=1.6..1.98, reg_pct=0.57434, points_off=0
line tt_rlow: i0=1.178e-06..1.1834e-06, i1=1.178e-06..1.1834e-06, i2=1.178e-06..1.1834e-06, i3=1.178e-06..1.1834e-06, va=0.62014..0.62015, vref=0.54923..0.54924, vinj=-9.8683e-08..-2.1555e-08, vg=0.99541..1.3758, vsupply=1.6..1.98, reg_pct=0.45199, points_off=0
line tt_rhigh: i0=8.6166e-07..8.6604e-07, i1=8.6166e-07..8.6604e-07, i2=8.6166e-07..8.6604e-07, i3=8.6166e-07..8.6604e-07, va=0.62047..0.62048, vref=0.55014..0.55015, vinj=-1.516e-07..-2.2203e-08, vg=1.0221..1.4026, vsupply=1.6..1.98, reg_pct=0.50787, points_off=0
line sf_cold: i0=9.7112e-07..9.7741e-07, i1=9.7112e-07..9.7741e-07, i2=9.7112e-07..9.7741e-07, i3=9.7112e-07..9.7741e-07, va=0.74754..0.74756, vref=0.6989..0.69891, vinj=-4.9207e-07..-6.5935e-08, vg=0.77033..1.1508, vsupply=1.6..1.98, reg_pct=0.64554, points_off=0
line fs_cold: i0=9.9744e-07..1.0026e-06, i1=9.9744e-07..1.0026e-06, i2=9.9744e-07..1.0026e-06, i3=9.9744e-07..1.0026e-06, va=0.75065..0.75066, vref=0.70563..0.70564, vinj=-5.6361e-07..5.9726e-08, vg=1.0298..1.4103, vsupply=1.6..1.98, reg_pct=0.51631, points_off=0
line sf_hot: i0=9.7575e-07..9.8019e-07, i1=9.7575e-07..9.8019e-07, i2=9.7575e-07..9.8019e-07, i3=9.7575e-07..9.8019e-07, va=0.50323..0.50324, vref=0.40682..0.40683, vinj=2.0422e-08..2.3246e-08, vg=0.97909..1.3595, vsupply=1.6..1.98, reg_pct=0.45449, points_off=0
line fs_hot: i0=9.9699e-07..1.0007e-06, i1=9.9699e-07..1.0007e-06, i2=9.9699e-07..1.0007e-06, i3=9.9699e-07..1.0007e-06, va=0.50552..0.50553, vref=0.41298..0.41299, vinj=1.0634e-08..4.0147e-08, vg=1.237..1.6175, vsupply=1.6..1.98, reg_pct=0.37423, points_off=0
lstb tt: core_ok=1, ptat_ok=1, ugf=26107, ph=-97.713, ugfp=4.848e+05, php=-100.14, pm_deg=82.287, pm_ptat_deg=79.857, dc_gain_db=48.308, dc_gain_ptat_db=34.17
lstb ss_cold: core_ok=1, ptat_ok=1, ugf=45731, ph=-102.44, ugfp=3.8029e+05, php=-99.189, pm_deg=77.557, pm_ptat_deg=80.811, dc_gain_db=50.991, dc_gain_ptat_db=34.026
lstb ff_hot: core_ok=1, ptat_ok=1, ugf=15268, ph=-95.191, ugfp=5.8671e+05, php=-100.73, pm_deg=84.809, pm_ptat_deg=79.27, dc_gain_db=43.994, dc_gain_ptat_db=32.978
lstb ff_cold_rhigh: core_ok=1, ptat_ok=1, ugf=39610, ph=-101.75, ugfp=3.847e+05, php=-99.371, pm_deg=78.253, pm_ptat_deg=80.629, dc_gain_db=50.793, dc_gain_ptat_db=34.682
lstb ss_cold_typ: core_ok=1, ptat_ok=1, ugf=48721, ph=-101.98, ugfp=4.4445e+05, php=-99.769, pm_deg=78.02, pm_ptat_deg=80.231, dc_gain_db=50.841, dc_gain_ptat_db=33.68
lstb ss_cold_rlow: core_ok=1, ptat_ok=1, ugf=52036, ph=-101.46, ugfp=5.2261e+05, php=-100.32, pm_deg=78.537, pm_ptat_deg=79.677, dc_gain_db=50.652, dc_gain_ptat_db=33.257
lstb ff_hot_1v6: core_ok=1, ptat_ok=1, ugf=15219, ph=-95.162, ugfp=5.8258e+05, php=-100.62, pm_deg=84.838, pm_ptat_deg=79.377, dc_gain_db=43.821, dc_gain_ptat_db=32.516
lstb ff_hot_1v6_typ: core_ok=1, ptat_ok=1, ugf=14922, ph=-95.389, ugfp=5.063e+05, php=-100.04, pm_deg=84.611, pm_ptat_deg=79.963, dc_gain_db=44.021, dc_gain_ptat_db=32.844
lstb ff_rhigh_1v6: core_ok=1, ptat_ok=1, ugf=39964, ph=-101.89, ugfp=3.7883e+05, php=-99.239, pm_deg=78.11, pm_ptat_deg=80.761, dc_gain_db=50.411, dc_gain_ptat_db=33.828
lstb tt_rlow: core_ok=1, ptat_ok=1, ugf=27471, ph=-97.43, ugfp=5.6278e+05, php=-100.73, pm_deg=82.57, pm_ptat_deg=79.272, dc_gain_db=48.044, dc_gain_ptat_db=33.762
lstb tt_rhigh: core_ok=1, ptat_ok=1, ugf=24823, ph=-97.961, ugfp=4.2002e+05, php=-99.534, pm_deg=82.039, pm_ptat_deg=80.466, dc_gain_db=48.52, dc_gain_ptat_db=34.507
lstb sf_cold: core_ok=1, ptat_ok=1, ugf=51149, ph=-102.15, ugfp=4.6943e+05, php=-99.822, pm_deg=77.855, pm_ptat_deg=80.178, dc_gain_db=50.892, dc_gain_ptat_db=33.631
lstb fs_cold: core_ok=1, ptat_ok=1, ugf=39122, ph=-101.15, ugfp=4.0411e+05, php=-99.648, pm_deg=78.85, pm_ptat_deg=80.352, dc_gain_db=49.907, dc_gain_ptat_db=33.279
lstb sf_hot: core_ok=1, ptat_ok=1, ugf=17394, ph=-95.623, ugfp=5.5173e+05, php=-100.25, pm_deg=84.377, pm_ptat_deg=79.748, dc_gain_db=46.733, dc_gain_ptat_db=34.641
lstb fs_hot: core_ok=1, ptat_ok=1, ugf=12311, ph=-95.145, ugfp=4.6749e+05, php=-99.801, pm_deg=84.855, pm_ptat_deg=80.199, dc_gain_db=42.295, dc_gain_ptat_db=32.194
startup tt vdd=1.6: f0=1.0008e-06, f1=1.0008e-06, f2=1.0008e-06, f3=1.0008e-06, a0=1.3708e-05, a1=1.3716e-05, a2=1.3716e-05, a3=1.3716e-05, b0=1.3362e-05, b1=1.3368e-05, b2=1.3369e-05, b3=1.3368e-05, tok=1.383e-05, t90_us=3.7161, tok_us=13.83, ok_margin_us=0.46087
startup ss_cold vdd=1.6: f0=8.4495e-07, f1=8.4495e-07, f2=8.4495e-07, f3=8.4495e-07, a0=1.8941e-05, a1=1.8941e-05, a2=1.8941e-05, a3=1.8941e-05, b0=1.8903e-05, b1=1.8902e-05, b2=1.8902e-05, b3=1.8902e-05, tok=1.941e-05, t90_us=8.9413, tok_us=19.41, ok_margin_us=0.50759
startup ff_hot vdd=1.6: f0=1.1645e-06, f1=1.1645e-06, f2=1.1645e-06, f3=1.1645e-06, a0=1.1414e-05, a1=1.1416e-05, a2=1.1416e-05, a3=1.1415e-05, b0=1.0917e-05, b1=1.092e-05, b2=1.092e-05, b3=1.092e-05, tok=1.1723e-05, t90_us=1.4161, tok_us=11.723, ok_margin_us=0.80231
startup ff_cold_rhigh vdd=1.6: f0=8.5548e-07, f1=8.5548e-07, f2=8.5548e-07, f3=8.5548e-07, a0=1.2599e-05, a1=1.2601e-05, a2=1.2601e-05, a3=1.26e-05, b0=1.2548e-05, b1=1.2548e-05, b2=1.2548e-05, b3=1.2547e-05, tok=1.2955e-05, t90_us=2.6007, tok_us=12.955, ok_margin_us=0.40751
startup ss_cold_typ vdd=1.6: f0=9.8586e-07, f1=9.8586e-07, f2=9.8586e-07, f3=9.8586e-07, a0=1.896e-05, a1=1.8961e-05, a2=1.8961e-05, a3=1.896e-05, b0=1.8915e-05, b1=1.8915e-05, b2=1.8915e-05, b3=1.8914e-05, tok=1.9403e-05, t90_us=8.961, tok_us=19.403, ok_margin_us=0.48746
startup ss_cold_rlow vdd=1.6: f0=1.177e-06, f1=1.177e-06, f2=1.177e-06, f3=1.177e-06, a0=1.9005e-05, a1=1.9009e-05, a2=1.901e-05, a3=1.9008e-05, b0=1.8931e-05, b1=1.8931e-05, b2=1.8931e-05, b3=1.893e-05, tok=1.9384e-05, t90_us=9.0095, tok_us=19.384, ok_margin_us=0.45305
startup ff_hot_1v6 vdd=1.6: f0=1.1645e-06, f1=1.1645e-06, f2=1.1645e-06, f3=1.1645e-06, a0=1.1414e-05, a1=1.1416e-05, a2=1.1416e-05, a3=1.1415e-05, b0=1.0917e-05, b1=1.092e-05, b2=1.092e-05, b3=1.092e-05, tok=1.1723e-05, t90_us=1.4161, tok_us=11.723, ok_margin_us=0.80231
startup ff_hot_1v6_typ vdd=1.6: f0=9.9663e-07, f1=9.9663e-07, f2=9.9663e-07, f3=9.9663e-07, a0=1.1212e-05, a1=1.1214e-05, a2=1.1214e-05, a3=1.1213e-05, b0=1.075e-05, b1=1.0755e-05, b2=1.0755e-05, b3=1.0754e-05, tok=1.146e-05, t90_us=1.2142, tok_us=11.46, ok_margin_us=0.70473
startup ff_rhigh_1v6 vdd=1.6: f0=8.5548e-07, f1=8.5548e-07, f2=8.5548e-07, f3=8.5548e-07, a0=1.2599e-05, a1=1.2601e-05, a2=1.2601e-05, a3=1.26e-05, b0=1.2548e-05, b1=1.2548e-05, b2=1.2548e-05, b3=1.2547e-05, tok=1.2955e-05, t90_us=2.6007, tok_us=12.955, ok_margin_us=0.40751
startup tt_rlow vdd=1.6: f0=1.1834e-06, f1=1.1834e-06, f2=1.1834e-06, f3=1.1834e-06, a0=1.3911e-05, a1=1.3916e-05, a2=1.3916e-05, a3=1.3915e-05, b0=1.3503e-05, b1=1.3513e-05, b2=1.3513e-05, b3=1.3512e-05, tok=1.4273e-05, t90_us=3.9157, tok_us=14.273, ok_margin_us=0.75958
startup tt_rhigh vdd=1.6: f0=8.6605e-07, f1=8.6605e-07, f2=8.6605e-07, f3=8.6605e-07, a0=1.3545e-05, a1=1.3555e-05, a2=1.3555e-05, a3=1.3553e-05, b0=1.3269e-05, b1=1.3273e-05, b2=1.3273e-05, b3=1.3272e-05, tok=1.3806e-05, t90_us=3.5548, tok_us=13.806, ok_margin_us=0.53286
startup sf_cold vdd=1.6: f0=9.7741e-07, f1=9.7741e-07, f2=9.7741e-07, f3=9.7741e-07, a0=1.7978e-05, a1=1.7978e-05, a2=1.7978e-05, a3=1.7977e-05, b0=1.795e-05, b1=1.795e-05, b2=1.795e-05, b3=1.7949e-05, tok=1.8315e-05, t90_us=7.978, tok_us=18.315, ok_margin_us=0.36488
startup fs_cold vdd=1.6: f0=1.0026e-06, f1=1.0026e-06, f2=1.0026e-06, f3=1.0026e-06, a0=1.3118e-05, a1=1.3127e-05, a2=1.3127e-05, a3=1.3125e-05, b0=1.2921e-05, b1=1.2924e-05, b2=1.2924e-05, b3=1.2923e-05, tok=1.3405e-05, t90_us=3.1272, tok_us=13.405, ok_margin_us=0.48152
startup sf_hot vdd=1.6: f0=9.8035e-07, f1=9.8035e-07, f2=9.8035e-07, f3=9.8035e-07, a0=1.4315e-05, a1=1.4322e-05, a2=1.4322e-05, a3=1.4321e-05, b0=1.389e-05, b1=1.39e-05, b2=1.39e-05, b3=1.3899e-05, tok=1.4671e-05, t90_us=4.3218, tok_us=14.671, ok_margin_us=0.77121
startup fs_hot vdd=1.6: f0=1.0017e-06, f1=1.0017e-06, f2=1.0017e-06, f3=1.0017e-06, a0=1.1643e-05, a1=1.1645e-05, a2=1.1645e-05, a3=1.1644e-05, b0=1.1033e-05, b1=1.1036e-05, b2=1.1036e-05, b3=1.1035e-05, tok=1.2061e-05, t90_us=1.6446, tok_us=12.061, ok_margin_us=1.0253
startup tt vdd=1.5: f0=1.0021e-06, f1=1.0021e-06, f2=1.0021e-06, f3=1.0021e-06, a0=1.4995e-05, a1=1.5e-05, a2=1.5001e-05, a3=1.5e-05, b0=1.4545e-05, b1=1.4556e-05, b2=1.4556e-05, b3=1.4555e-05, tok=1.5402e-05, t90_us=5.0006, tok_us=15.402, ok_margin_us=0.84604
startup ss_cold vdd=1.5: f0=8.4644e-07, f1=8.4644e-07, f2=8.4644e-07, f3=8.4644e-07, a0=2.1474e-05, a1=2.1475e-05, a2=2.1475e-05, a3=2.1475e-05, b0=2.1424e-05, b1=2.1424e-05, b2=2.1424e-05, b3=2.1423e-05, tok=2.1987e-05, t90_us=11.475, tok_us=21.987, ok_margin_us=0.56274
startup ff_hot vdd=1.5: f0=1.1656e-06, f1=1.1656e-06, f2=1.1656e-06, f3=1.1656e-06, a0=1.2203e-05, a1=1.2204e-05, a2=1.2204e-05, a3=1.2204e-05, b0=1.1614e-05, b1=1.1617e-05, b2=1.1617e-05, b3=1.1617e-05, tok=1.2507e-05, t90_us=2.2044, tok_us=12.507, ok_margin_us=0.88998
startup ff_cold_rhigh vdd=1.5: f0=8.568e-07, f1=8.568e-07, f2=8.568e-07, f3=8.568e-07, a0=1.3702e-05, a1=1.3705e-05, a2=1.3705e-05, a3=1.3704e-05, b0=1.3629e-05, b1=1.3628e-05, b2=1.3629e-05, b3=1.3628e-05, tok=1.4088e-05, t90_us=3.7054, tok_us=14.088, ok_margin_us=0.45957
startup ss_cold_typ vdd=1.5: f0=9.875e-07, f1=9.875e-07, f2=9.875e-07, f3=9.875e-07, a0=2.1514e-05, a1=2.1518e-05, a2=2.1519e-05, a3=2.1517e-05, b0=2.1441e-05, b1=2.1441e-05, b2=2.1441e-05, b3=2.144e-05, tok=2.1983e-05, t90_us=11.519, tok_us=21.983, ok_margin_us=0.54202
startup ss_cold_rlow vdd=1.5: f0=1.1788e-06, f1=1.1788e-06, f2=1.1788e-06, f3=1.1788e-06, a0=2.1588e-05, a1=2.1597e-05, a2=2.1597e-05, a3=2.1595e-05, b0=2.1463e-05, b1=2.1464e-05, b2=2.1464e-05, b3=2.1464e-05, tok=2.1984e-05, t90_us=11.597, tok_us=21.984, ok_margin_us=0.51964
startup ff_hot_1v6 vdd=1.5: f0=1.1656e-06, f1=1.1656e-06, f2=1.1656e-06, f3=1.1656e-06, a0=1.2203e-05, a1=1.2204e-05, a2=1.2204e-05, a3=1.2204e-05, b0=1.1614e-05, b1=1.1617e-05, b2=1.1617e-05, b3=1.1617e-05, tok=1.2507e-05, t90_us=2.2044, tok_us=12.507, ok_margin_us=0.88998
startup ff_hot_1v6_typ vdd=1.5: f0=9.9768e-07, f1=9.9768e-07, f2=9.9768e-07, f3=9.9768e-07, a0=1.1964e-05, a1=1.1966e-05, a2=1.1966e-05, a3=1.1965e-05, b0=1.1417e-05, b1=1.1421e-05, b2=1.1421e-05, b3=1.142e-05, tok=1.2314e-05, t90_us=1.966, tok_us=12.314, ok_margin_us=0.89287
startup ff_rhigh_1v6 vdd=1.5: f0=8.568e-07, f1=8.568e-07, f2=8.568e-07, f3=8.568e-07, a0=1.3702e-05, a1=1.3705e-05, a2=1.3705e-05, a3=1.3704e-05, b0=1.3629e-05, b1=1.3628e-05, b2=1.3629e-05, b3=1.3628e-05, tok=1.4088e-05, t90_us=3.7054, tok_us=14.088, ok_margin_us=0.45957
startup tt_rlow vdd=1.5: f0=1.1848e-06, f1=1.1848e-06, f2=1.1848e-06, f3=1.1848e-06, a0=1.5231e-05, a1=1.5234e-05, a2=1.5234e-05, a3=1.5233e-05, b0=1.4735e-05, b1=1.4745e-05, b2=1.4745e-05, b3=1.4745e-05, tok=1.5646e-05, t90_us=5.234, tok_us=15.646, ok_margin_us=0.90122
startup tt_rhigh vdd=1.5: f0=8.6722e-07, f1=8.6722e-07, f2=8.6722e-07, f3=8.6722e-07, a0=1.48e-05, a1=1.4809e-05, a2=1.4809e-05, a3=1.4808e-05, b0=1.4413e-05, b1=1.442e-05, b2=1.442e-05, b3=1.4419e-05, tok=1.4927e-05, t90_us=4.8087, tok_us=14.927, ok_margin_us=0.50664
startup sf_cold vdd=1.5: f0=9.7911e-07, f1=9.7911e-07, f2=9.7911e-07, f3=9.7911e-07, a0=2.0369e-05, a1=2.0369e-05, a2=2.0369e-05, a3=2.0369e-05, b0=2.0338e-05, b1=2.0338e-05, b2=2.0338e-05, b3=2.0338e-05, tok=2.0746e-05, t90_us=10.369, tok_us=20.746, ok_margin_us=0.40752
startup fs_cold vdd=1.5: f0=1.004e-06, f1=1.004e-06, f2=1.004e-06, f3=1.004e-06, a0=1.4447e-05, a1=1.4455e-05, a2=1.4455e-05, a3=1.4451e-05, b0=1.4144e-05, b1=1.415e-05, b2=1.415e-05, b3=1.4149e-05, tok=1.465e-05, t90_us=4.455, tok_us=14.65, ok_margin_us=0.4995
startup sf_hot vdd=1.5: f0=9.8154e-07, f1=9.8154e-07, f2=9.8154e-07, f3=9.8154e-07, a0=1.5622e-05, a1=1.5626e-05, a2=1.5626e-05, a3=1.5626e-05, b0=1.5103e-05, b1=1.5115e-05, b2=1.5115e-05, b3=1.5115e-05, tok=1.6046e-05, t90_us=5.6263, tok_us=16.046, ok_margin_us=0.93039
startup fs_hot vdd=1.5: f0=1.0027e-06, f1=1.0027e-06, f2=1.0027e-06, f3=1.0027e-06, a0=1.2504e-05, a1=1.2506e-05, a2=1.2506e-05, a3=1.2505e-05, b0=1.1774e-05, b1=1.1777e-05, b2=1.1777e-05, b3=1.1776e-05, tok=1.291e-05, t90_us=2.5059, tok_us=12.91, ok_margin_us=1.1332
okthr tt: tr=0.00024776, tf=0.00037631, ir=7.9709e-07, inr=9.9826e-07, ifall=7.4366e-07, inf=9.9824e-07, tp=0.00014079, ip=2.2379e-07, inp=9.9825e-07, present_pct=22.418, rise_pct=79.849, fall_pct=74.498, ok_edges=2
okthr ss_cold: tr=0.00025163, tf=0.00036957, ir=6.8777e-07, inr=8.4495e-07, ifall=6.4212e-07, inf=8.4495e-07, tp=0.00020903, ip=1.7991e-07, inp=8.4495e-07, present_pct=21.293, rise_pct=81.398, fall_pct=75.995, ok_edges=2
okthr ff_hot: tr=0.00024266, tf=0.0003825, ir=8.9851e-07, inr=1.1598e-06, ifall=8.4241e-07, inf=1.1598e-06, tp=0.00015266, ip=3.3897e-07, inp=1.1598e-06, present_pct=29.226, rise_pct=77.469, fall_pct=72.631, ok_edges=2
okthr ff_cold_rhigh: tr=0.00024901, tf=0.00037347, ir=6.8588e-07, inr=8.5058e-07, ifall=6.4177e-07, inf=8.5058e-07, tp=0.00015606, ip=1.8372e-07, inp=8.5058e-07, present_pct=21.6, rise_pct=80.636, fall_pct=75.451, ok_edges=2
okthr ss_cold_typ: tr=0.00024968, tf=0.00037026, ir=7.9616e-07, inr=9.8585e-07, ifall=7.45e-07, inf=9.8585e-07, tp=0.00019109, ip=2.0096e-07, inp=9.8586e-07, present_pct=20.384, rise_pct=80.758, fall_pct=75.569, ok_edges=2
okthr ss_cold_rlow: tr=0.0002478, tf=0.00037101, ir=9.4319e-07, inr=1.177e-06, ifall=8.8424e-07, inf=1.177e-06, tp=0.0001698, ip=2.2742e-07, inp=1.177e-06, present_pct=19.322, rise_pct=80.135, fall_pct=75.127, ok_edges=2
okthr ff_hot_1v6: tr=0.00024214, tf=0.00038311, ir=8.9805e-07, inr=1.1642e-06, ifall=8.4202e-07, inf=1.1642e-06, tp=0.00014243, ip=2.7642e-07, inp=1.1642e-06, present_pct=23.744, rise_pct=77.14, fall_pct=72.328, ok_edges=2
okthr ff_hot_1v6_typ: tr=0.00024365, tf=0.00038321, ir=7.7278e-07, inr=9.9633e-07, ifall=7.2304e-07, inf=9.9634e-07, tp=0.00014356, ip=2.362e-07, inp=9.9634e-07, present_pct=23.707, rise_pct=77.562, fall_pct=72.569, ok_edges=2
okthr ff_rhigh_1v6: tr=0.00024815, tf=0.0003743, ir=6.8579e-07, inr=8.5548e-07, ifall=6.4169e-07, inf=8.5548e-07, tp=0.00016897, ip=1.5634e-07, inp=8.5548e-07, present_pct=18.275, rise_pct=80.164, fall_pct=75.009, ok_edges=2
okthr tt_rlow: tr=0.00024591, tf=0.00037674, ir=9.3555e-07, inr=1.1806e-06, ifall=8.7459e-07, inf=1.1806e-06, tp=0.00013835, ip=2.6391e-07, inp=1.1806e-06, present_pct=22.355, rise_pct=79.247, fall_pct=74.082, ok_edges=2
okthr tt_rhigh: tr=0.00024947, tf=0.00037595, ir=6.9446e-07, inr=8.6372e-07, ifall=6.4665e-07, inf=8.6372e-07, tp=0.00014814, ip=1.9649e-07, inp=8.6372e-07, present_pct=22.749, rise_pct=80.404, fall_pct=74.867, ok_edges=2
okthr sf_cold: tr=0.00025064, tf=0.00036858, ir=7.9275e-07, inr=9.7741e-07, ifall=7.4355e-07, inf=9.7741e-07, tp=0.00019361, ip=1.8097e-07, inp=9.7741e-07, present_pct=18.515, rise_pct=81.107, fall_pct=76.073, ok_edges=2
okthr fs_cold: tr=0.00024615, tf=0.0003762, ir=7.9642e-07, inr=1.0026e-06, ifall=7.4517e-07, inf=1.0026e-06, tp=0.0001416, ip=1.8819e-07, inp=1.0026e-06, present_pct=18.771, rise_pct=79.436, fall_pct=74.324, ok_edges=2
okthr sf_hot: tr=0.00024642, tf=0.00037901, ir=7.6898e-07, inr=9.7574e-07, ifall=7.1488e-07, inf=9.7576e-07, tp=0.00015028, ip=2.6595e-07, inp=9.7575e-07, present_pct=27.255, rise_pct=78.81, fall_pct=73.264, ok_edges=2
okthr fs_hot: tr=0.00024939, tf=0.00037549, ir=8.0334e-07, inr=9.9699e-07, ifall=7.652e-07, inf=9.9698e-07, tp=0.00015862, ip=3.1607e-07, inp=9.9699e-07, present_pct=31.702, rise_pct=80.577, fall_pct=76.752, ok_edges=2
row iout_min, met on the schematic: 0.8449494 uA (at least 0.6) at ss_cold; 15 values from 0.84495 to 1.1806
row iout_max, met on the schematic: 1.180558 uA (at most 1.6) at tt_rlow; 15 values from 0.84495 to 1.1806
row drift, met on the schematic: 2.03854 % (at most 3) at ff_hot_1v6; 15 values from 0.91829 to 2.0385
row drift_stretch, missed on the schematic: 2.03854 % (at most 1.5) at ff_hot_1v6; 15 values from 0.91829 to 2.0385, 8 outside
row line, met on the schematic: 0.655633 % (at most 2) at ss_cold; 15 values from 0.3725 to 0.65563
row phase_margin, met on the schematic: 77.5568 deg (at least 45) at ss_cold; 15 values from 77.557 to 84.855
row phase_margin_ptat, met on the schematic: 79.2699 deg (at least 45) at ff_hot; 15 values from 79.27 to 80.811
row startup_t90, met on the schematic: 9.00952 us (at most 20) at ss_cold_rlow vdd=1.6; 15 values from 1.2142 to 9.0095
row startup_ok, met on the schematic: 19.41039 us (at most 30) at ss_cold vdd=1.6; 15 values from 11.46 to 19.41
row ok_after_outputs, met on the schematic: 0.36488 us (at least 0) at sf_cold vdd=1.6; 15 values from 0.36488 to 1.0253
row startup_t90_1v5, met on the schematic: 11.59729 us (at most 20) at ss_cold_rlow vdd=1.5; 15 values from 1.966 to 11.597
row startup_ok_1v5, met on the schematic: 21.98697 us (at most 30) at ss_cold vdd=1.5; 15 values from 12.314 to 21.987
row supply_current, met on the schematic: 14.70209 uA (at most 24) at ff_hot; 15 values from 10.058 to 14.702
row vg_headroom, met on the schematic: 520.404 mV (at least 150) at sf_cold; 15 values from 520.4 to 1529.6
row vcas_floor, met on the schematic: 0.4911139 V (at least 0.1) at sf_cold; 15 values from 0.49111 to 1.2041
row injector_off, met on the schematic: 5.846888e-05 mV (at most 50) at fs_hot; 15 values from -0.00018444 to 5.8469e-05
row ok_rise, met on the schematic: 77.14041 % (at least 77, at most 83) at ff_hot_1v6; 15 values from 77.14 to 81.398
row ok_fall, met on the schematic: 72.32776 % (at least 72, at most 78) at ff_hot_1v6; 15 values from 72.328 to 76.752
row ok_edges, met on the schematic: 2 count (at most 2) at tt; 15 values from 2 to 2
row bias_present, met on the schematic: 31.70229 % (at most 60) at fs_hot; 15 values from 18.275 to 31.702
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2; runs in build/crossings/benches/spec
```

`signoff sim signoff/crossings.toml top --corner ss_cold_typ,ff_hot_1v6,sf_cold,fs_cold --samples 0`, exit status 0:

```
top ss_cold_typ: p0=9.8586e-07, p1=9.8586e-07, p2=9.8586e-07, p3=9.8586e-07, r0=8.5002e-05, f0=9.5002e-05, a0=9.8586e-07, q0=6.0968e-13..9.8586e-07, q1=6.7604e-13..9.8586e-07, q2=6.8089e-13..9.8586e-07, q3=6.8133e-13..9.8586e-07, r1=9.5002e-05, f1=0.000105, a1=9.8586e-07, r2=0.000105, f2=0.000115, a2=9.8586e-07, r3=0.000115, f3=0.000125, a3=9.8586e-07, r4=0.000125, f4=0.000135, a4=1.6232e-07, taps_ok=5, test_ok=1
top ff_hot_1v6: p0=1.1685e-06, p1=1.1685e-06, p2=1.1685e-06, p3=1.1685e-06, r0=8.5002e-05, f0=9.5002e-05, a0=1.1642e-06, q0=4.9655e-13..1.1642e-06, q1=4.8828e-13..1.1642e-06, q2=4.8764e-13..1.1642e-06, q3=4.8857e-13..1.1642e-06, r1=9.5002e-05, f1=0.000105, a1=1.1642e-06, r2=0.000105, f2=0.000115, a2=1.1642e-06, r3=0.000115, f3=0.000125, a3=1.1642e-06, r4=0.000125, f4=0.000135, a4=3.9086e-07, taps_ok=5, test_ok=1
top sf_cold: p0=9.7741e-07, p1=9.7741e-07, p2=9.7741e-07, p3=9.7741e-07, r0=8.5002e-05, f0=9.5002e-05, a0=9.7741e-07, q0=7.3556e-13..9.7741e-07, q1=7.3207e-13..9.7741e-07, q2=7.2106e-13..9.7741e-07, q3=7.1814e-13..9.7741e-07, r1=9.5002e-05, f1=0.000105, a1=9.7741e-07, r2=0.000105, f2=0.000115, a2=9.7741e-07, r3=0.000115, f3=0.000125, a3=9.7741e-07, r4=0.000125, f4=0.000135, a4=1.6227e-07, taps_ok=5, test_ok=1
top fs_cold: p0=1.0026e-06, p1=1.0026e-06, p2=1.0026e-06, p3=1.0026e-06, r0=8.5002e-05, f0=9.5002e-05, a0=1.0026e-06, q0=5.9286e-13..1.0026e-06, q1=5.9865e-13..1.0026e-06, q2=6.0176e-13..1.0026e-06, q3=5.9864e-13..1.0026e-06, r1=9.5002e-05, f1=0.000105, a1=1.0026e-06, r2=0.000105, f2=0.000115, a2=1.0026e-06, r3=0.000115, f3=0.000125, a3=1.0026e-06, r4=0.000125, f4=0.000135, a4=1.6188e-07, taps_ok=5, test_ok=1
row function_typical, met on the schematic: 5 taps (at least 5) at ss_cold_typ; 4 values from 5 to 5
row function, met on the schematic: 5 taps (at least 5) at ss_cold_typ; 4 values from 5 to 5
row test_ok, met on the schematic: 1 flag (at least 1) at ss_cold_typ; 4 values from 1 to 1
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_2, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_1 and 16 more; runs in build/crossings/top/spec
```
