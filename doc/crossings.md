This file is written by `make crossings` from signoff/crossings.toml, and edits by hand are lost on its next run.

# Crossings

`signoff sim signoff/crossings.toml op tempco line lstb startup okthr --corner tt,ss_cold,ff_hot,ff_cold_rhigh,ss_cold_typ,ss_cold_rlow,ff_hot_1v6,ff_hot_1v6_typ,ff_rhigh_1v6,tt_rlow,tt_rhigh,sf_cold,fs_cold,sf_hot,fs_hot --samples 0`, exit status 0:

```
op tt: i0=1.0041e-06, i1=1.0041e-06, i2=1.0041e-06, i3=1.0041e-06, isup=-1.1977e-05, va=0.62072, vb=0.6205, vref=0.54983, vg=1.21, vtail=0.19298, vcas=0.8623, vok=1.8, vinj=2.9039e-08, vso=0.10148, vsupply=1.8, iout_min_ua=1.0041, iout_max_ua=1.0041, idd_ua=11.977, vg_headroom_mv=1017, vcas_v=0.8623, release_mv=70.894, inj_mv=2.9039e-05, so_v=0.10148, core_ok=1, bias_ok=1
op ss_cold: i0=8.6037e-07, i1=8.6037e-07, i2=8.6037e-07, i3=8.6037e-07, isup=-9.9359e-06, va=0.75031, vb=0.75007, vref=0.7021, vg=0.8305, vtail=0.24545, vcas=0.55503, vok=1.6, vinj=1.7317e-08, vso=0.15101, vsupply=1.6, iout_min_ua=0.86037, iout_max_ua=0.86037, idd_ua=9.9359, vg_headroom_mv=585.05, vcas_v=0.55503, release_mv=48.204, inj_mv=1.7317e-05, so_v=0.15101, core_ok=1, bias_ok=1
op ff_hot: i0=1.1466e-06, i1=1.1466e-06, i2=1.1466e-06, i3=1.1466e-06, isup=-1.4384e-05, va=0.5046, vb=0.50433, vref=0.41098, vg=1.549, vtail=0.14398, vcas=1.1362, vok=1.98, vinj=4.4826e-08, vso=0.087382, vsupply=1.98, iout_min_ua=1.1466, iout_max_ua=1.1466, idd_ua=14.384, vg_headroom_mv=1405, vcas_v=1.1362, release_mv=93.618, inj_mv=4.4826e-05, so_v=0.087382, core_ok=1, bias_ok=1
op ff_cold_rhigh: i0=8.4813e-07, i1=8.4813e-07, i2=8.4813e-07, i3=8.4813e-07, isup=-1.0144e-05, va=0.74952, vb=0.74933, vref=0.7045, vg=1.3675, vtail=0.27774, vcas=1.081, vok=1.98, vinj=1.2454e-07, vso=0.22507, vsupply=1.98, iout_min_ua=0.84813, iout_max_ua=0.84813, idd_ua=10.144, vg_headroom_mv=1089.8, vcas_v=1.081, release_mv=45.015, inj_mv=0.00012454, so_v=0.22507, core_ok=1, bias_ok=1
op ss_cold_typ: i0=9.9858e-07, i1=9.9858e-07, i2=9.9858e-07, i3=9.9858e-07, isup=-1.1503e-05, va=0.75038, vb=0.75014, vref=0.70195, vg=0.82057, vtail=0.24084, vcas=0.52912, vok=1.6, vinj=1.739e-08, vso=0.14732, vsupply=1.6, iout_min_ua=0.99858, iout_max_ua=0.99858, idd_ua=11.503, vg_headroom_mv=579.72, vcas_v=0.52912, release_mv=48.424, inj_mv=1.739e-05, so_v=0.14732, core_ok=1, bias_ok=1
op ss_cold_rlow: i0=1.1858e-06, i1=1.1858e-06, i2=1.1858e-06, i3=1.1858e-06, isup=-1.3615e-05, va=0.7504, vb=0.75017, vref=0.7017, vg=0.80859, vtail=0.23541, vcas=0.49732, vok=1.6, vinj=1.7222e-08, vso=0.14338, vsupply=1.6, iout_min_ua=1.1858, iout_max_ua=1.1858, idd_ua=13.615, vg_headroom_mv=573.18, vcas_v=0.49732, release_mv=48.703, inj_mv=1.7222e-05, so_v=0.14338, core_ok=1, bias_ok=1
op ff_hot_1v6: i0=1.153e-06, i1=1.153e-06, i2=1.153e-06, i3=1.153e-06, isup=-1.4195e-05, va=0.50459, vb=0.5043, vref=0.41102, vg=1.1684, vtail=0.14181, vcas=0.75902, vok=1.6, vinj=2.6009e-08, vso=0.057802, vsupply=1.6, iout_min_ua=1.153, iout_max_ua=1.153, idd_ua=14.195, vg_headroom_mv=1026.6, vcas_v=0.75902, release_mv=93.571, inj_mv=2.6009e-05, so_v=0.057802, core_ok=1, bias_ok=1
op ff_hot_1v6_typ: i0=9.9062e-07, i1=9.9062e-07, i2=9.9062e-07, i3=9.9062e-07, isup=-1.2242e-05, va=0.50518, vb=0.50491, vref=0.41215, vg=1.1837, vtail=0.14761, vcas=0.79602, vok=1.6, vinj=2.5992e-08, vso=0.06038, vsupply=1.6, iout_min_ua=0.99062, iout_max_ua=0.99062, idd_ua=12.242, vg_headroom_mv=1036, vcas_v=0.79602, release_mv=93.033, inj_mv=2.5992e-05, so_v=0.06038, core_ok=1, bias_ok=1
op ff_rhigh_1v6: i0=8.5538e-07, i1=8.5538e-07, i2=8.5538e-07, i3=8.5538e-07, isup=-1.0097e-05, va=0.74951, vb=0.74931, vref=0.70454, vg=0.98686, vtail=0.27494, vcas=0.70394, vok=1.6, vinj=7.9318e-09, vso=0.19451, vsupply=1.6, iout_min_ua=0.85538, iout_max_ua=0.85538, idd_ua=10.097, vg_headroom_mv=711.92, vcas_v=0.70394, release_mv=44.967, inj_mv=7.9318e-06, so_v=0.19451, core_ok=1, bias_ok=1
op tt_rlow: i0=1.1817e-06, i1=1.1817e-06, i2=1.1817e-06, i3=1.1817e-06, isup=-1.4048e-05, va=0.62051, vb=0.62028, vref=0.5492, vg=1.1958, vtail=0.18703, vcas=0.82683, vok=1.8, vinj=3.0194e-08, vso=0.097897, vsupply=1.8, iout_min_ua=1.1817, iout_max_ua=1.1817, idd_ua=14.048, vg_headroom_mv=1008.7, vcas_v=0.82683, release_mv=71.31, inj_mv=3.0194e-05, so_v=0.097897, core_ok=1, bias_ok=1
op tt_rhigh: i0=8.7278e-07, i1=8.7278e-07, i2=8.7278e-07, i3=8.7278e-07, isup=-1.0443e-05, va=0.62087, vb=0.62065, vref=0.55032, vg=1.2217, vtail=0.19803, vcas=0.89121, vok=1.8, vinj=3.1134e-08, vso=0.10481, vsupply=1.8, iout_min_ua=0.87278, iout_max_ua=0.87278, idd_ua=10.443, vg_headroom_mv=1023.7, vcas_v=0.89121, release_mv=70.551, inj_mv=3.1134e-05, so_v=0.10481, core_ok=1, bias_ok=1
op sf_cold: i0=9.9404e-07, i1=9.9404e-07, i2=9.9404e-07, i3=9.9404e-07, isup=-1.16e-05, va=0.74781, vb=0.74766, vref=0.6992, vg=0.76927, vtail=0.27466, vcas=0.48828, vok=1.6, vinj=1.8043e-08, vso=0.18539, vsupply=1.6, iout_min_ua=0.99404, iout_max_ua=0.99404, idd_ua=11.6, vg_headroom_mv=494.62, vcas_v=0.48828, release_mv=48.617, inj_mv=1.8043e-05, so_v=0.18539, core_ok=1, bias_ok=1
op fs_cold: i0=9.9579e-07, i1=9.9579e-07, i2=9.9579e-07, i3=9.9579e-07, isup=-1.1569e-05, va=0.75077, vb=0.75049, vref=0.70544, vg=1.0307, vtail=0.23545, vcas=0.71468, vok=1.6, vinj=1.589e-08, vso=0.15065, vsupply=1.6, iout_min_ua=0.99579, iout_max_ua=0.99579, idd_ua=11.569, vg_headroom_mv=795.26, vcas_v=0.71468, release_mv=45.338, inj_mv=1.589e-05, so_v=0.15065, core_ok=1, bias_ok=1
op sf_hot: i0=9.8501e-07, i1=9.8501e-07, i2=9.8501e-07, i3=9.8501e-07, isup=-1.2183e-05, va=0.50388, vb=0.50369, vref=0.40706, vg=1.3588, vtail=0.15474, vcas=0.9893, vok=1.98, vinj=5.5999e-08, vso=0.077882, vsupply=1.98, iout_min_ua=0.98501, iout_max_ua=0.98501, idd_ua=12.183, vg_headroom_mv=1204, vcas_v=0.9893, release_mv=96.82, inj_mv=5.5999e-05, so_v=0.077882, core_ok=1, bias_ok=1
op fs_hot: i0=9.8707e-07, i1=9.8707e-07, i2=9.8707e-07, i3=9.8707e-07, isup=-1.2276e-05, va=0.50592, vb=0.50545, vref=0.41263, vg=1.6188, vtail=0.11749, vcas=1.2077, vok=1.98, vinj=6.1245e-08, vso=0.55683, vsupply=1.98, iout_min_ua=0.98707, iout_max_ua=0.98707, idd_ua=12.276, vg_headroom_mv=1501.3, vcas_v=1.2077, release_mv=93.297, inj_mv=6.1245e-05, so_v=0.55683, core_ok=1, bias_ok=1
tempco tt: i0=9.9006e-07..1.0041e-06, i1=9.9006e-07..1.0041e-06, i2=9.9006e-07..1.0041e-06, i3=9.9006e-07..1.0041e-06, va=0.50549..0.74999, vref=0.41059..0.70319, vb=0.5052..0.74978, vinj=2.7641e-08..3.0544e-05, vg=1.0991..1.3069, vsupply=1.8, drift_pct=1.3953, points_off=0, offset_mv=0.2848
tempco ss_cold: i0=8.6037e-07..8.7999e-07, i1=8.6037e-07..8.7999e-07, i2=8.6037e-07..8.7999e-07, i3=8.6037e-07..8.7999e-07, va=0.50628..0.75031, vref=0.40985..0.7021, vb=0.50597..0.75007, vinj=1.9696e-08..4.5737e-06, vg=0.8305..1.0403, vsupply=1.6..1.6, drift_pct=2.0824, points_off=0, offset_mv=0.3057
tempco ff_hot: i0=1.1466e-06..1.1773e-06, i1=1.1466e-06..1.1773e-06, i2=1.1466e-06..1.1773e-06, i3=1.1466e-06..1.1773e-06, va=0.5046..0.74961, vref=0.41098..0.70393, vb=0.50433..0.74943, vinj=2.5235e-08..1.9321e-05, vg=1.3435..1.549, vsupply=1.98, drift_pct=2.4357, points_off=0, offset_mv=0.2751
tempco ff_cold_rhigh: i0=8.4813e-07..8.6942e-07, i1=8.4813e-07..8.6942e-07, i2=8.4813e-07..8.6942e-07, i3=8.4813e-07..8.6942e-07, va=0.50571..0.74952, vref=0.41308..0.7045, vb=0.50546..0.74933, vinj=2.6289e-08..6.0267e-06, vg=1.3675..1.5767, vsupply=1.98..1.98, drift_pct=2.2577, points_off=0, offset_mv=0.2515
tempco ss_cold_typ: i0=9.9593e-07..1.0107e-06, i1=9.9593e-07..1.0107e-06, i2=9.9593e-07..1.0107e-06, i3=9.9593e-07..1.0107e-06, va=0.50575..0.75038, vref=0.40894..0.70195, vb=0.50542..0.75014, vinj=2.619e-08..1.3807e-05, vg=0.82057..1.0287, vsupply=1.6, drift_pct=1.4584, points_off=0, offset_mv=0.326
tempco ss_cold_rlow: i0=1.1591e-06..1.1919e-06, i1=1.1591e-06..1.1919e-06, i2=1.1591e-06..1.1919e-06, i3=1.1591e-06..1.1919e-06, va=0.50514..0.7504, vref=0.40788..0.7017, vb=0.50479..0.75017, vinj=3.3638e-07..5.0243e-06, vg=0.80859..1.0145, vsupply=1.6, drift_pct=2.5374, points_off=0, offset_mv=0.3543
tempco ff_hot_1v6: i0=1.153e-06..1.1852e-06, i1=1.153e-06..1.1852e-06, i2=1.153e-06..1.1852e-06, i3=1.153e-06..1.1852e-06, va=0.50459..0.7496, vref=0.41102..0.70396, vb=0.5043..0.7494, vinj=1.4014e-08..1.2161e-05, vg=0.96289..1.1684, vsupply=1.6, drift_pct=2.5092, points_off=0, offset_mv=0.2879
tempco ff_hot_1v6_typ: i0=9.9063e-07..1.0051e-06, i1=9.9063e-07..1.0051e-06, i2=9.9063e-07..1.0051e-06, i3=9.9063e-07..1.0051e-06, va=0.50518..0.74957, vref=0.41215..0.7043, vb=0.50491..0.74938, vinj=1.4824e-08..2.0313e-05, vg=0.97602..1.1837, vsupply=1.6, drift_pct=1.4383, points_off=0, offset_mv=0.2714
tempco ff_rhigh_1v6: i0=8.5538e-07..8.7521e-07, i1=8.5538e-07..8.7521e-07, i2=8.5538e-07..8.7521e-07, i3=8.5538e-07..8.7521e-07, va=0.5057..0.74951, vref=0.41312..0.70454, vb=0.50544..0.74931, vinj=1.5712e-08..1.7587e-05, vg=0.98686..1.1961, vsupply=1.6..1.6, drift_pct=2.1115, points_off=0, offset_mv=0.2619
tempco tt_rlow: i0=1.1525e-06..1.184e-06, i1=1.1525e-06..1.184e-06, i2=1.1525e-06..1.184e-06, i3=1.1525e-06..1.184e-06, va=0.50489..0.75002, vref=0.4095..0.70289, vb=0.50459..0.74981, vinj=3.4007e-08..2.9405e-05, vg=1.0866..1.2922, vsupply=1.8, drift_pct=2.4744, points_off=0, offset_mv=0.3061
tempco tt_rhigh: i0=8.5368e-07..8.7433e-07, i1=8.5368e-07..8.7433e-07, i2=8.5368e-07..8.7433e-07, i3=8.5368e-07..8.7433e-07, va=0.50601..0.74992, vref=0.41153..0.70339, vb=0.50574..0.74971, vinj=3.2162e-08..7.3702e-06, vg=1.1095..1.3188, vsupply=1.8..1.8, drift_pct=2.1883, points_off=0, offset_mv=0.2716
tempco sf_cold: i0=9.9158e-07..1.0061e-06, i1=9.9158e-07..1.0061e-06, i2=9.9158e-07..1.0061e-06, i3=9.9158e-07..1.0061e-06, va=0.50387..0.74781, vref=0.40711..0.6992, vb=0.50367..0.74766, vinj=1.0356e-06..2.2647e-05, vg=0.76927..0.97815, vsupply=1.6, drift_pct=1.4431, points_off=0, offset_mv=0.2029
tempco fs_cold: i0=9.9269e-07..1.0079e-06, i1=9.9269e-07..1.0079e-06, i2=9.9269e-07..1.0079e-06, i3=9.9269e-07..1.0079e-06, va=0.50591..0.75077, vref=0.41266..0.70544, vb=0.50543..0.75049, vinj=-2.7196e-08..7.8598e-06, vg=1.0307..1.2382, vsupply=1.6, drift_pct=1.513, points_off=0, offset_mv=0.4829
tempco sf_hot: i0=9.8464e-07..9.9842e-07, i1=9.8464e-07..9.9842e-07, i2=9.8464e-07..9.9842e-07, i3=9.8464e-07..9.9842e-07, va=0.50388..0.74782, vref=0.40706..0.69915, vb=0.50369..0.74768, vinj=-1.606e-09..3.9074e-05, vg=1.1499..1.3588, vsupply=1.98, drift_pct=1.3795, points_off=0, offset_mv=0.1927
tempco fs_hot: i0=9.8713e-07..1.0015e-06, i1=9.8713e-07..1.0015e-06, i2=9.8713e-07..1.0015e-06, i3=9.8713e-07..1.0015e-06, va=0.50593..0.75079, vref=0.41263..0.7054, vb=0.50546..0.75052, vinj=3.6948e-08..1.2189e-05, vg=1.4113..1.6188, vsupply=1.98, drift_pct=1.4388, points_off=0, offset_mv=0.4672
line tt: i0=1.0008e-06..1.0078e-06, i1=1.0008e-06..1.0078e-06, i2=1.0008e-06..1.0078e-06, i3=1.0008e-06..1.0078e-06, va=0.62071..0.62073, vref=0.54981..0.54985, vinj=1.7287e-06..9.0926e-06, vg=1.0097..1.3903, vsupply=1.6..1.98, reg_pct=0.70204, points_off=0
line ss_cold: i0=8.5213e-07..8.6037e-07, i1=8.5213e-07..8.6037e-07, i2=8.5213e-07..8.6037e-07, i3=8.5213e-07..8.6037e-07, va=0.75031..0.75032, vref=0.70205..0.7021, vinj=2.3559e-08..3.1271e-06, vg=0.8305..1.2112, vsupply=1.6..1.98, reg_pct=0.96229, points_off=0
line ff_hot: i0=1.1466e-06..1.153e-06, i1=1.1466e-06..1.153e-06, i2=1.1466e-06..1.153e-06, i3=1.1466e-06..1.153e-06, va=0.50459..0.5046, vref=0.41098..0.41102, vinj=2.6499e-08..4.5219e-08, vg=1.1684..1.549, vsupply=1.6..1.98, reg_pct=0.55236, points_off=0
line ff_cold_rhigh: i0=8.4813e-07..8.5538e-07, i1=8.4813e-07..8.5538e-07, i2=8.4813e-07..8.5538e-07, i3=8.4813e-07..8.5538e-07, va=0.74951..0.74952, vref=0.7045..0.70454, vinj=4.3147e-06..1.4422e-05, vg=0.98686..1.3675, vsupply=1.6..1.98, reg_pct=0.85106, points_off=0
line ss_cold_typ: i0=9.8953e-07..9.9858e-07, i1=9.8953e-07..9.9858e-07, i2=9.8953e-07..9.9858e-07, i3=9.8953e-07..9.9858e-07, va=0.75038..0.75039, vref=0.7019..0.70195, vinj=6.5328e-08..6.4454e-06, vg=0.82057..1.2012, vsupply=1.6..1.98, reg_pct=0.91105, points_off=0
line ss_cold_rlow: i0=1.1757e-06..1.1858e-06, i1=1.1757e-06..1.1858e-06, i2=1.1757e-06..1.1858e-06, i3=1.1757e-06..1.1858e-06, va=0.7504..0.75042, vref=0.70165..0.7017, vinj=2.9068e-07..8.5611e-06, vg=0.80859..1.1892, vsupply=1.6..1.98, reg_pct=0.85487, points_off=0
line ff_hot_1v6: i0=1.1466e-06..1.153e-06, i1=1.1466e-06..1.153e-06, i2=1.1466e-06..1.153e-06, i3=1.1466e-06..1.153e-06, va=0.50459..0.5046, vref=0.41098..0.41102, vinj=2.6499e-08..4.5219e-08, vg=1.1684..1.549, vsupply=1.6..1.98, reg_pct=0.55236, points_off=0
line ff_hot_1v6_typ: i0=9.8485e-07..9.9063e-07, i1=9.8485e-07..9.9063e-07, i2=9.8485e-07..9.9063e-07, i3=9.8485e-07..9.9063e-07, va=0.50518..0.50519, vref=0.41211..0.41215, vinj=2.576e-08..4.521e-08, vg=1.1837..1.5642, vsupply=1.6..1.98, reg_pct=0.58549, points_off=0
line ff_rhigh_1v6: i0=8.4813e-07..8.5538e-07, i1=8.4813e-07..8.5538e-07, i2=8.4813e-07..8.5538e-07, i3=8.4813e-07..8.5538e-07, va=0.74951..0.74952, vref=0.7045..0.70454, vinj=4.3147e-06..1.4422e-05, vg=0.98686..1.3675, vsupply=1.6..1.98, reg_pct=0.85106, points_off=0
line tt_rlow: i0=1.178e-06..1.1858e-06, i1=1.178e-06..1.1858e-06, i2=1.178e-06..1.1858e-06, i3=1.178e-06..1.1858e-06, va=0.6205..0.62051, vref=0.54918..0.54922, vinj=8.6995e-07..7.0903e-06, vg=0.99545..1.3761, vsupply=1.6..1.98, reg_pct=0.66091, points_off=0
line tt_rhigh: i0=8.6974e-07..8.7619e-07, i1=8.6974e-07..8.7619e-07, i2=8.6974e-07..8.7619e-07, i3=8.6974e-07..8.7619e-07, va=0.62087..0.62088, vref=0.5503..0.55035, vinj=1.5435e-06..1.5575e-05, vg=1.0214..1.402, vsupply=1.6..1.98, reg_pct=0.73907, points_off=0
line sf_cold: i0=9.8464e-07..9.9404e-07, i1=9.8464e-07..9.9404e-07, i2=9.8464e-07..9.9404e-07, i3=9.8464e-07..9.9404e-07, va=0.74781..0.74782, vref=0.69915..0.6992, vinj=5.7522e-06..3.9074e-05, vg=0.76927..1.1499, vsupply=1.6..1.98, reg_pct=0.95005, points_off=0
line fs_cold: i0=9.882e-07..9.9579e-07, i1=9.882e-07..9.9579e-07, i2=9.882e-07..9.9579e-07, i3=9.882e-07..9.9579e-07, va=0.75077..0.75079, vref=0.7054..0.70544, vinj=2.8276e-06..1.2189e-05, vg=1.0307..1.4113, vsupply=1.6..1.98, reg_pct=0.76534, points_off=0
line sf_hot: i0=9.8501e-07..9.9158e-07, i1=9.8501e-07..9.9158e-07, i2=9.8501e-07..9.9158e-07, i3=9.8501e-07..9.9158e-07, va=0.50387..0.50388, vref=0.40706..0.40711, vinj=5.0521e-08..5.9098e-06, vg=0.97815..1.3588, vsupply=1.6..1.98, reg_pct=0.6648, points_off=0
line fs_hot: i0=9.8713e-07..9.9269e-07, i1=9.8713e-07..9.9269e-07, i2=9.8713e-07..9.9269e-07, i3=9.8713e-07..9.9269e-07, va=0.50591..0.50593, vref=0.41263..0.41266, vinj=3.289e-08..6.1453e-08, vg=1.2382..1.6188, vsupply=1.6..1.98, reg_pct=0.5617, points_off=0
lstb tt: core_ok=1, ptat_ok=1, ugf=43212, ph=-102.95, ugfp=4.848e+05, php=-100.14, pm_deg=77.047, pm_ptat_deg=79.857, dc_gain_db=47.84, dc_gain_ptat_db=34.17
lstb ss_cold: core_ok=1, ptat_ok=1, ugf=69810, ph=-109.23, ugfp=3.8029e+05, php=-99.189, pm_deg=70.772, pm_ptat_deg=80.811, dc_gain_db=50.169, dc_gain_ptat_db=34.026
lstb ff_hot: core_ok=1, ptat_ok=1, ugf=28299, ph=-99.709, ugfp=5.8671e+05, php=-100.73, pm_deg=80.291, pm_ptat_deg=79.27, dc_gain_db=44.47, dc_gain_ptat_db=32.978
lstb ff_cold_rhigh: core_ok=1, ptat_ok=1, ugf=66702, ph=-109.08, ugfp=3.847e+05, php=-99.371, pm_deg=70.921, pm_ptat_deg=80.629, dc_gain_db=50.284, dc_gain_ptat_db=34.682
lstb ss_cold_typ: core_ok=1, ptat_ok=1, ugf=74135, ph=-108.34, ugfp=4.4445e+05, php=-99.769, pm_deg=71.657, pm_ptat_deg=80.231, dc_gain_db=49.926, dc_gain_ptat_db=33.68
lstb ss_cold_rlow: core_ok=1, ptat_ok=1, ugf=79069, ph=-107.41, ugfp=5.2261e+05, php=-100.32, pm_deg=72.588, pm_ptat_deg=79.677, dc_gain_db=49.64, dc_gain_ptat_db=33.257
lstb ff_hot_1v6: core_ok=1, ptat_ok=1, ugf=28239, ph=-99.692, ugfp=5.8258e+05, php=-100.62, pm_deg=80.308, pm_ptat_deg=79.377, dc_gain_db=44.199, dc_gain_ptat_db=32.516
lstb ff_hot_1v6_typ: core_ok=1, ptat_ok=1, ugf=27110, ph=-99.966, ugfp=5.063e+05, php=-100.04, pm_deg=80.034, pm_ptat_deg=79.963, dc_gain_db=44.453, dc_gain_ptat_db=32.844
lstb ff_rhigh_1v6: core_ok=1, ptat_ok=1, ugf=67022, ph=-109.21, ugfp=3.7883e+05, php=-99.239, pm_deg=70.79, pm_ptat_deg=80.761, dc_gain_db=49.761, dc_gain_ptat_db=33.828
lstb tt_rlow: core_ok=1, ptat_ok=1, ugf=45821, ph=-102.47, ugfp=5.6278e+05, php=-100.73, pm_deg=77.526, pm_ptat_deg=79.272, dc_gain_db=47.531, dc_gain_ptat_db=33.762
lstb tt_rhigh: core_ok=1, ptat_ok=1, ugf=40935, ph=-103.41, ugfp=4.2002e+05, php=-99.534, pm_deg=76.593, pm_ptat_deg=80.466, dc_gain_db=48.098, dc_gain_ptat_db=34.507
lstb sf_cold: core_ok=1, ptat_ok=1, ugf=86814, ph=-110.03, ugfp=4.6943e+05, php=-99.822, pm_deg=69.967, pm_ptat_deg=80.178, dc_gain_db=50.071, dc_gain_ptat_db=33.631
lstb fs_cold: core_ok=1, ptat_ok=1, ugf=58641, ph=-106.6, ugfp=4.0411e+05, php=-99.648, pm_deg=73.405, pm_ptat_deg=80.352, dc_gain_db=49.139, dc_gain_ptat_db=33.279
lstb sf_hot: core_ok=1, ptat_ok=1, ugf=31446, ph=-100.39, ugfp=5.5173e+05, php=-100.25, pm_deg=79.611, pm_ptat_deg=79.748, dc_gain_db=46.35, dc_gain_ptat_db=34.641
lstb fs_hot: core_ok=1, ptat_ok=1, ugf=22130, ph=-99.969, ugfp=4.6749e+05, php=-99.801, pm_deg=80.031, pm_ptat_deg=80.199, dc_gain_db=43.508, dc_gain_ptat_db=32.194
startup tt vdd=1.6: f0=1.0078e-06, f1=1.0078e-06, f2=1.0078e-06, f3=1.0078e-06, a0=1.1723e-05, a1=1.1723e-05, a2=1.1723e-05, a3=1.1723e-05, b0=1.1692e-05, b1=1.1692e-05, b2=1.1692e-05, b3=1.1692e-05, tok=1.1935e-05, t90_us=1.7234, tok_us=11.935, ok_margin_us=0.24304
startup ss_cold vdd=1.6: f0=8.6037e-07, f1=8.6037e-07, f2=8.6037e-07, f3=8.6037e-07, a0=1.4989e-05, a1=1.4989e-05, a2=1.4989e-05, a3=1.4989e-05, b0=1.498e-05, b1=1.498e-05, b2=1.498e-05, b3=1.498e-05, tok=1.5194e-05, t90_us=4.9888, tok_us=15.194, ok_margin_us=0.21386
startup ff_hot vdd=1.6: f0=1.153e-06, f1=1.153e-06, f2=1.153e-06, f3=1.153e-06, a0=8.3604e-06, a1=8.3604e-06, a2=8.3604e-06, a3=8.3604e-06, b0=8.1169e-06, b1=8.1169e-06, b2=8.1169e-06, b3=8.1169e-06, tok=8.5355e-06, t90_us=-1.6396, tok_us=8.5356, ok_margin_us=0.41867
startup ff_cold_rhigh vdd=1.6: f0=8.5538e-07, f1=8.5538e-07, f2=8.5538e-07, f3=8.5538e-07, a0=1.2409e-05, a1=1.2409e-05, a2=1.2409e-05, a3=1.2409e-05, b0=1.2393e-05, b1=1.2393e-05, b2=1.2393e-05, b3=1.2393e-05, tok=1.2574e-05, t90_us=2.4087, tok_us=12.574, ok_margin_us=0.18071
startup ss_cold_typ vdd=1.6: f0=9.9858e-07, f1=9.9858e-07, f2=9.9858e-07, f3=9.9858e-07, a0=1.4993e-05, a1=1.4993e-05, a2=1.4993e-05, a3=1.4993e-05, b0=1.4983e-05, b1=1.4983e-05, b2=1.4983e-05, b3=1.4983e-05, tok=1.5205e-05, t90_us=4.9928, tok_us=15.205, ok_margin_us=0.22244
startup ss_cold_rlow vdd=1.6: f0=1.1858e-06, f1=1.1858e-06, f2=1.1858e-06, f3=1.1858e-06, a0=1.4999e-05, a1=1.4999e-05, a2=1.4999e-05, a3=1.4999e-05, b0=1.4986e-05, b1=1.4986e-05, b2=1.4986e-05, b3=1.4986e-05, tok=1.5184e-05, t90_us=4.9986, tok_us=15.184, ok_margin_us=0.19735
startup ff_hot_1v6 vdd=1.6: f0=1.153e-06, f1=1.153e-06, f2=1.153e-06, f3=1.153e-06, a0=8.3604e-06, a1=8.3604e-06, a2=8.3604e-06, a3=8.3604e-06, b0=8.1169e-06, b1=8.1169e-06, b2=8.1169e-06, b3=8.1169e-06, tok=8.5355e-06, t90_us=-1.6396, tok_us=8.5356, ok_margin_us=0.41867
startup ff_hot_1v6_typ vdd=1.6: f0=9.9062e-07, f1=9.9062e-07, f2=9.9062e-07, f3=9.9062e-07, a0=8.2645e-06, a1=8.2645e-06, a2=8.2645e-06, a3=8.2645e-06, b0=8.0368e-06, b1=8.0368e-06, b2=8.0368e-06, b3=8.0368e-06, tok=8.4798e-06, t90_us=-1.7355, tok_us=8.4798, ok_margin_us=0.44302
startup ff_rhigh_1v6 vdd=1.6: f0=8.5538e-07, f1=8.5538e-07, f2=8.5538e-07, f3=8.5538e-07, a0=1.2409e-05, a1=1.2409e-05, a2=1.2409e-05, a3=1.2409e-05, b0=1.2393e-05, b1=1.2393e-05, b2=1.2393e-05, b3=1.2393e-05, tok=1.2574e-05, t90_us=2.4087, tok_us=12.574, ok_margin_us=0.18071
startup tt_rlow vdd=1.6: f0=1.1858e-06, f1=1.1858e-06, f2=1.1858e-06, f3=1.1858e-06, a0=1.1751e-05, a1=1.1751e-05, a2=1.1751e-05, a3=1.1751e-05, b0=1.1713e-05, b1=1.1713e-05, b2=1.1713e-05, b3=1.1713e-05, tok=1.1925e-05, t90_us=1.7506, tok_us=11.925, ok_margin_us=0.21118
startup tt_rhigh vdd=1.6: f0=8.7619e-07, f1=8.7619e-07, f2=8.7619e-07, f3=8.7619e-07, a0=1.17e-05, a1=1.17e-05, a2=1.17e-05, a3=1.17e-05, b0=1.1674e-05, b1=1.1674e-05, b2=1.1674e-05, b3=1.1674e-05, tok=1.1916e-05, t90_us=1.7003, tok_us=11.916, ok_margin_us=0.24202
startup sf_cold vdd=1.6: f0=9.9404e-07, f1=9.9404e-07, f2=9.9404e-07, f3=9.9404e-07, a0=1.4647e-05, a1=1.4647e-05, a2=1.4647e-05, a3=1.4647e-05, b0=1.4636e-05, b1=1.4636e-05, b2=1.4636e-05, b3=1.4636e-05, tok=1.4807e-05, t90_us=4.6468, tok_us=14.807, ok_margin_us=0.17176
startup fs_cold vdd=1.6: f0=9.9579e-07, f1=9.9579e-07, f2=9.9579e-07, f3=9.9579e-07, a0=1.1094e-05, a1=1.1094e-05, a2=1.1094e-05, a3=1.1094e-05, b0=1.1068e-05, b1=1.1068e-05, b2=1.1068e-05, b3=1.1068e-05, tok=1.1278e-05, t90_us=1.0939, tok_us=11.278, ok_margin_us=0.20962
startup sf_hot vdd=1.6: f0=9.9158e-07, f1=9.9158e-07, f2=9.9158e-07, f3=9.9158e-07, a0=1.1127e-05, a1=1.1127e-05, a2=1.1127e-05, a3=1.1127e-05, b0=1.1092e-05, b1=1.1092e-05, b2=1.1092e-05, b3=1.1092e-05, tok=1.1326e-05, t90_us=1.1271, tok_us=11.326, ok_margin_us=0.23395
startup fs_hot vdd=1.6: f0=9.9261e-07, f1=9.9261e-07, f2=9.9261e-07, f3=9.9261e-07, a0=8.485e-06, a1=8.485e-06, a2=8.485e-06, a3=8.485e-06, b0=8.1804e-06, b1=8.1804e-06, b2=8.1804e-06, b3=8.1804e-06, tok=8.68e-06, t90_us=-1.515, tok_us=8.68, ok_margin_us=0.49957
startup tt vdd=1.5: f0=1.0097e-06, f1=1.0097e-06, f2=1.0097e-06, f3=1.0097e-06, a0=1.2216e-05, a1=1.2216e-05, a2=1.2216e-05, a3=1.2216e-05, b0=1.2179e-05, b1=1.2179e-05, b2=1.2179e-05, b3=1.2179e-05, tok=1.2428e-05, t90_us=2.2163, tok_us=12.428, ok_margin_us=0.24838
startup ss_cold vdd=1.5: f0=8.6259e-07, f1=8.6259e-07, f2=8.6259e-07, f3=8.6259e-07, a0=1.6692e-05, a1=1.6692e-05, a2=1.6692e-05, a3=1.6692e-05, b0=1.6681e-05, b1=1.6681e-05, b2=1.6681e-05, b3=1.6681e-05, tok=1.693e-05, t90_us=6.6917, tok_us=16.93, ok_margin_us=0.24836
startup ff_hot vdd=1.5: f0=1.1547e-06, f1=1.1547e-06, f2=1.1547e-06, f3=1.1547e-06, a0=8.7851e-06, a1=8.7851e-06, a2=8.7851e-06, a3=8.7851e-06, b0=8.5299e-06, b1=8.5299e-06, b2=8.5299e-06, b3=8.5299e-06, tok=8.94e-06, t90_us=-1.2149, tok_us=8.94, ok_margin_us=0.41018
startup ff_cold_rhigh vdd=1.5: f0=8.5734e-07, f1=8.5734e-07, f2=8.5734e-07, f3=8.5734e-07, a0=1.1634e-05, a1=1.1634e-05, a2=1.1634e-05, a3=1.1634e-05, b0=1.1619e-05, b1=1.1619e-05, b2=1.1619e-05, b3=1.1619e-05, tok=1.1816e-05, t90_us=1.634, tok_us=11.816, ok_margin_us=0.1977
startup ss_cold_typ vdd=1.5: f0=1.001e-06, f1=1.001e-06, f2=1.001e-06, f3=1.001e-06, a0=1.6697e-05, a1=1.6697e-05, a2=1.6697e-05, a3=1.6697e-05, b0=1.6686e-05, b1=1.6686e-05, b2=1.6686e-05, b3=1.6686e-05, tok=1.693e-05, t90_us=6.6973, tok_us=16.93, ok_margin_us=0.24462
startup ss_cold_rlow vdd=1.5: f0=1.1885e-06, f1=1.1885e-06, f2=1.1885e-06, f3=1.1885e-06, a0=1.6705e-05, a1=1.6705e-05, a2=1.6705e-05, a3=1.6705e-05, b0=1.669e-05, b1=1.669e-05, b2=1.669e-05, b3=1.669e-05, tok=1.6915e-05, t90_us=6.7046, tok_us=16.915, ok_margin_us=0.22435
startup ff_hot_1v6 vdd=1.5: f0=1.1547e-06, f1=1.1547e-06, f2=1.1547e-06, f3=1.1547e-06, a0=8.7851e-06, a1=8.7851e-06, a2=8.7851e-06, a3=8.7851e-06, b0=8.5299e-06, b1=8.5299e-06, b2=8.5299e-06, b3=8.5299e-06, tok=8.94e-06, t90_us=-1.2149, tok_us=8.94, ok_margin_us=0.41018
startup ff_hot_1v6_typ vdd=1.5: f0=9.9217e-07, f1=9.9217e-07, f2=9.9217e-07, f3=9.9217e-07, a0=8.6852e-06, a1=8.6852e-06, a2=8.6852e-06, a3=8.6852e-06, b0=8.445e-06, b1=8.445e-06, b2=8.445e-06, b3=8.445e-06, tok=8.8809e-06, t90_us=-1.3148, tok_us=8.8809, ok_margin_us=0.43588
startup ff_rhigh_1v6 vdd=1.5: f0=8.5734e-07, f1=8.5734e-07, f2=8.5734e-07, f3=8.5734e-07, a0=1.1634e-05, a1=1.1634e-05, a2=1.1634e-05, a3=1.1634e-05, b0=1.1619e-05, b1=1.1619e-05, b2=1.1619e-05, b3=1.1619e-05, tok=1.1816e-05, t90_us=1.634, tok_us=11.816, ok_margin_us=0.1977
startup tt_rlow vdd=1.5: f0=1.1879e-06, f1=1.1879e-06, f2=1.1879e-06, f3=1.1879e-06, a0=1.225e-05, a1=1.225e-05, a2=1.225e-05, a3=1.225e-05, b0=1.2203e-05, b1=1.2203e-05, b2=1.2203e-05, b3=1.2203e-05, tok=1.2448e-05, t90_us=2.2505, tok_us=12.448, ok_margin_us=0.24581
startup tt_rhigh vdd=1.5: f0=8.7792e-07, f1=8.7792e-07, f2=8.7792e-07, f3=8.7792e-07, a0=1.2191e-05, a1=1.2191e-05, a2=1.2191e-05, a3=1.2191e-05, b0=1.2156e-05, b1=1.2156e-05, b2=1.2156e-05, b3=1.2156e-05, tok=1.2389e-05, t90_us=2.1907, tok_us=12.389, ok_margin_us=0.23324
startup sf_cold vdd=1.5: f0=9.9657e-07, f1=9.9657e-07, f2=9.9657e-07, f3=9.9657e-07, a0=1.6388e-05, a1=1.6388e-05, a2=1.6388e-05, a3=1.6388e-05, b0=1.6377e-05, b1=1.6377e-05, b2=1.6377e-05, b3=1.6377e-05, tok=1.6572e-05, t90_us=6.3883, tok_us=16.572, ok_margin_us=0.19509
startup fs_cold vdd=1.5: f0=9.9785e-07, f1=9.9785e-07, f2=9.9785e-07, f3=9.9785e-07, a0=1.1544e-05, a1=1.1544e-05, a2=1.1544e-05, a3=1.1544e-05, b0=1.1515e-05, b1=1.1515e-05, b2=1.1515e-05, b3=1.1515e-05, tok=1.1767e-05, t90_us=1.544, tok_us=11.767, ok_margin_us=0.2516
startup sf_hot vdd=1.5: f0=9.9333e-07, f1=9.9333e-07, f2=9.9333e-07, f3=9.9333e-07, a0=1.182e-05, a1=1.182e-05, a2=1.182e-05, a3=1.182e-05, b0=1.1777e-05, b1=1.1777e-05, b2=1.1777e-05, b3=1.1777e-05, tok=1.2041e-05, t90_us=1.8197, tok_us=12.041, ok_margin_us=0.26416
startup fs_hot vdd=1.5: f0=9.9408e-07, f1=9.9408e-07, f2=9.9408e-07, f3=9.9408e-07, a0=8.9228e-06, a1=8.9228e-06, a2=8.9228e-06, a3=8.9228e-06, b0=8.6002e-06, b1=8.6002e-06, b2=8.6002e-06, b3=8.6002e-06, tok=9.1351e-06, t90_us=-1.0772, tok_us=9.1351, ok_margin_us=0.53488
okthr tt: tr=0.00024195, tf=0.00037216, ir=7.9794e-07, inr=1.0041e-06, ifall=7.4819e-07, inf=1.0041e-06, tp=0.00013216, ip=2.3665e-07, inp=1.0041e-06, present_pct=23.569, rise_pct=79.47, fall_pct=74.516, ok_edges=2
okthr ss_cold: tr=0.0002449, tf=0.00036856, ir=6.8807e-07, inr=8.6037e-07, ifall=6.4456e-07, inf=8.6037e-07, tp=0.00012192, ip=1.5486e-07, inp=8.6037e-07, present_pct=17.999, rise_pct=79.974, fall_pct=74.916, ok_edges=2
okthr ff_hot: tr=0.00023869, tf=0.0003753, ir=8.9932e-07, inr=1.1466e-06, ifall=8.4692e-07, inf=1.1466e-06, tp=0.00014444, ip=3.4637e-07, inp=1.1466e-06, present_pct=30.208, rise_pct=78.433, fall_pct=73.863, ok_edges=2
okthr ff_cold_rhigh: tr=0.00024498, tf=0.00036879, ir=6.8724e-07, inr=8.4814e-07, ifall=6.4519e-07, inf=8.4814e-07, tp=0.00012835, ip=1.8376e-07, inp=8.4813e-07, present_pct=21.667, rise_pct=81.029, fall_pct=76.071, ok_edges=2
okthr ss_cold_typ: tr=0.00024425, tf=0.00036867, ir=7.9699e-07, inr=9.9858e-07, ifall=7.4796e-07, inf=9.9858e-07, tp=0.00012117, ip=1.7891e-07, inp=9.9858e-07, present_pct=17.916, rise_pct=79.812, fall_pct=74.902, ok_edges=2
okthr ss_cold_rlow: tr=0.0002435, tf=0.00036885, ir=9.4402e-07, inr=1.1858e-06, ifall=8.8767e-07, inf=1.1858e-06, tp=0.00012041, ip=2.1149e-07, inp=1.1858e-06, present_pct=17.836, rise_pct=79.613, fall_pct=74.861, ok_edges=2
okthr ff_hot_1v6: tr=0.0002378, tf=0.00037611, ir=8.9894e-07, inr=1.153e-06, ifall=8.4661e-07, inf=1.153e-06, tp=0.00013431, ip=2.8573e-07, inp=1.153e-06, present_pct=24.783, rise_pct=77.969, fall_pct=73.429, ok_edges=2
okthr ff_hot_1v6_typ: tr=0.0002383, tf=0.0003763, ir=7.7385e-07, inr=9.9062e-07, ifall=7.2732e-07, inf=9.9063e-07, tp=0.00013498, ip=2.4603e-07, inp=9.9062e-07, present_pct=24.836, rise_pct=78.117, fall_pct=73.421, ok_edges=2
okthr ff_rhigh_1v6: tr=0.00024365, tf=0.00037003, ir=6.8711e-07, inr=8.5538e-07, ifall=6.4508e-07, inf=8.5538e-07, tp=0.00012053, ip=1.4885e-07, inp=8.5538e-07, present_pct=17.402, rise_pct=80.328, fall_pct=75.414, ok_edges=2
okthr tt_rlow: tr=0.00024135, tf=0.00037219, ir=9.3704e-07, inr=1.1817e-06, ifall=8.7998e-07, inf=1.1817e-06, tp=0.00013146, ip=2.7762e-07, inp=1.1817e-06, present_pct=23.493, rise_pct=79.296, fall_pct=74.467, ok_edges=2
okthr tt_rhigh: tr=0.00024254, tf=0.0003722, ir=6.9512e-07, inr=8.7278e-07, ifall=6.5055e-07, inf=8.7278e-07, tp=0.00013285, ip=2.064e-07, inp=8.7278e-07, present_pct=23.648, rise_pct=79.645, fall_pct=74.538, ok_edges=2
okthr sf_cold: tr=0.0002449, tf=0.00036769, ir=7.9404e-07, inr=9.9404e-07, ifall=7.4622e-07, inf=9.9404e-07, tp=0.00011774, ip=1.5941e-07, inp=9.9404e-07, present_pct=16.036, rise_pct=79.88, fall_pct=75.07, ok_edges=2
okthr fs_cold: tr=0.0002426, tf=0.00037097, ir=7.9767e-07, inr=9.9579e-07, ifall=7.4924e-07, inf=9.9579e-07, tp=0.0001232, ip=1.9105e-07, inp=9.9579e-07, present_pct=19.186, rise_pct=80.104, fall_pct=75.241, ok_edges=2
okthr sf_hot: tr=0.00023995, tf=0.00037471, ir=7.6965e-07, inr=9.8501e-07, ifall=7.1976e-07, inf=9.8501e-07, tp=0.00014192, ip=2.7986e-07, inp=9.8501e-07, present_pct=28.412, rise_pct=78.137, fall_pct=73.072, ok_edges=2
okthr fs_hot: tr=0.00024159, tf=0.00037154, ir=7.8953e-07, inr=9.8707e-07, ifall=7.5158e-07, inf=9.8708e-07, tp=0.0001495, ip=3.2295e-07, inp=9.8707e-07, present_pct=32.718, rise_pct=79.987, fall_pct=76.142, ok_edges=2
row iout_min, met on the schematic: 0.8481346 uA (at least 0.6) at ff_cold_rhigh; 15 values from 0.84813 to 1.1858
row iout_max, met on the schematic: 1.185763 uA (at most 1.6) at ss_cold_rlow; 15 values from 0.84813 to 1.1858
row drift, met on the schematic: 2.53736 % (at most 3) at ss_cold_rlow; 15 values from 1.3795 to 2.5374
row drift_stretch, missed on the schematic: 2.53736 % (at most 1.5) at ss_cold_rlow; 15 values from 1.3795 to 2.5374, 9 outside
row line, met on the schematic: 0.9622899 % (at most 2) at ss_cold; 15 values from 0.55236 to 0.96229
row phase_margin, met on the schematic: 69.9669 deg (at least 45) at sf_cold; 15 values from 69.967 to 80.308
row phase_margin_ptat, met on the schematic: 79.2699 deg (at least 45) at ff_hot; 15 values from 79.27 to 80.811
row startup_t90, met on the schematic: 4.99865 us (at most 20) at ss_cold_rlow vdd=1.6; 15 values from -1.7355 to 4.9986
row startup_ok, met on the schematic: 15.20525 us (at most 30) at ss_cold_typ vdd=1.6; 15 values from 8.4798 to 15.205
row ok_after_outputs, met on the schematic: 0.17176 us (at least 0) at sf_cold vdd=1.6; 15 values from 0.17176 to 0.49957
row startup_t90_1v5, met on the schematic: 6.70457 us (at most 20) at ss_cold_rlow vdd=1.5; 15 values from -1.3148 to 6.7046
row startup_ok_1v5, met on the schematic: 16.93026 us (at most 30) at ss_cold_typ vdd=1.5; 15 values from 8.8809 to 16.93
row supply_current, met on the schematic: 14.384 uA (at most 24) at ff_hot; 15 values from 9.9359 to 14.384
row vg_headroom, met on the schematic: 494.6161 mV (at least 150) at sf_cold; 15 values from 494.62 to 1501.3
row vcas_floor, met on the schematic: 0.4882777 V (at least 0.1) at sf_cold; 15 values from 0.48828 to 1.2077
row injector_off, met on the schematic: 0.0001245379 mV (at most 50) at ff_cold_rhigh; 15 values from 7.9318e-06 to 0.00012454
row ok_rise, met on the schematic: 77.96875 % (at least 77, at most 83) at ff_hot_1v6; 15 values from 77.969 to 81.029
row ok_fall, met on the schematic: 73.07151 % (at least 72, at most 78) at sf_hot; 15 values from 73.072 to 76.142
row ok_edges, met on the schematic: 2 count (at most 2) at tt; 15 values from 2 to 2
row bias_present, met on the schematic: 32.71768 % (at most 60) at fs_hot; 15 values from 16.036 to 32.718
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2; runs in build/crossings/benches/spec
```

`signoff sim signoff/crossings.toml top --corner ss_cold_typ,ff_hot_1v6,sf_cold,fs_cold --samples 0`, exit status 0:

```
top ss_cold_typ: p0=9.9858e-07, p1=9.9858e-07, p2=9.9858e-07, p3=9.9858e-07, r0=8.5002e-05, f0=9.5002e-05, a0=9.9858e-07, q0=6.1071e-13..9.9858e-07, q1=6.7118e-13..9.9858e-07, q2=6.7676e-13..9.9858e-07, q3=6.7662e-13..9.9858e-07, r1=9.5002e-05, f1=0.000105, a1=9.9858e-07, r2=0.000105, f2=0.000115, a2=9.9858e-07, r3=0.000115, f3=0.000125, a3=9.9858e-07, r4=0.000125, f4=0.000135, a4=1.6232e-07, taps_ok=5, test_ok=1
top ff_hot_1v6: p0=1.153e-06, p1=1.153e-06, p2=1.153e-06, p3=1.153e-06, r0=8.5002e-05, f0=9.5002e-05, a0=1.1529e-06, q0=5.0021e-13..1.153e-06, q1=4.9059e-13..1.153e-06, q2=4.8982e-13..1.153e-06, q3=4.9045e-13..1.153e-06, r1=9.5002e-05, f1=0.000105, a1=1.1529e-06, r2=0.000105, f2=0.000115, a2=1.1529e-06, r3=0.000115, f3=0.000125, a3=1.1529e-06, r4=0.000125, f4=0.000135, a4=3.9086e-07, taps_ok=5, test_ok=1
top sf_cold: p0=9.9404e-07, p1=9.9404e-07, p2=9.9404e-07, p3=9.9404e-07, r0=8.5002e-05, f0=9.5002e-05, a0=9.9404e-07, q0=7.2584e-13..9.9404e-07, q1=7.2431e-13..9.9404e-07, q2=7.1296e-13..9.9404e-07, q3=7.1071e-13..9.9404e-07, r1=9.5002e-05, f1=0.000105, a1=9.9404e-07, r2=0.000105, f2=0.000115, a2=9.9404e-07, r3=0.000115, f3=0.000125, a3=9.9404e-07, r4=0.000125, f4=0.000135, a4=1.6227e-07, taps_ok=5, test_ok=1
top fs_cold: p0=9.9579e-07, p1=9.9579e-07, p2=9.9579e-07, p3=9.9579e-07, r0=8.5002e-05, f0=9.5002e-05, a0=9.9579e-07, q0=5.9502e-13..9.9579e-07, q1=6.021e-13..9.9579e-07, q2=6.0467e-13..9.9579e-07, q3=6.0136e-13..9.9579e-07, r1=9.5002e-05, f1=0.000105, a1=9.9579e-07, r2=0.000105, f2=0.000115, a2=9.9579e-07, r3=0.000115, f3=0.000125, a3=9.9579e-07, r4=0.000125, f4=0.000135, a4=1.6188e-07, taps_ok=5, test_ok=1
row function_typical, met on the schematic: 5 taps (at least 5) at ss_cold_typ; 4 values from 5 to 5
row function, met on the schematic: 5 taps (at least 5) at ss_cold_typ; 4 values from 5 to 5
row test_ok, met on the schematic: 1 flag (at least 1) at ss_cold_typ; 4 values from 1 to 1
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_2, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_1 and 16 more; runs in build/crossings/top/spec
```
