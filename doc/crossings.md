This file is written by `make crossings` from signoff/crossings.toml, and edits by hand are lost on its next run.

# Crossings

`signoff sim signoff/crossings.toml op tempco line lstb startup okthr pd wake --corner tt,ss_cold,ff_hot,ff_cold_rhigh,ss_cold_typ,ss_cold_rlow,ff_hot_1v6,ff_hot_1v6_typ,ff_rhigh_1v6,tt_rlow,tt_rhigh,sf_cold,fs_cold,sf_hot,fs_hot --samples 0`, exit status 1:

```
op tt: i0=9.9818e-07, i1=9.9818e-07, i2=9.9818e-07, i3=9.9818e-07, isup=-1.328e-05, va=0.62033, vb=0.62072, vref=0.54975, vg=1.2103, vtail=0.16304, vcas=0.86304, vok=1.8, vinj=2.8334e-08, vso=0.12491, vsupply=1.8, iout_min_ua=0.99818, iout_max_ua=0.99818, idd_ua=13.28, vg_headroom_mv=1047.2, vcas_v=0.86304, release_mv=70.575, inj_mv=2.8334e-05, so_v=0.12491, core_ok=1, bias_ok=1
op ss_cold: i0=8.4385e-07, i1=8.4385e-07, i2=8.4385e-07, i3=8.4385e-07, isup=-1.0532e-05, va=0.74984, vb=0.74994, vref=0.70178, vg=0.83166, vtail=0.22992, vcas=0.55805, vok=1.6, vinj=1.8033e-08, vso=0.19254, vsupply=1.6, iout_min_ua=0.84385, iout_max_ua=0.84385, idd_ua=10.532, vg_headroom_mv=601.74, vcas_v=0.55805, release_mv=48.066, inj_mv=1.8033e-05, so_v=0.19254, core_ok=1, bias_ok=1
op ff_hot: i0=1.1615e-06, i1=1.1615e-06, i2=1.1615e-06, i3=1.1615e-06, isup=-1.6413e-05, va=0.50429, vb=0.50492, vref=0.41141, vg=1.5473, vtail=0.10589, vcas=1.1323, vok=1.98, vinj=4.629e-08, vso=0.068359, vsupply=1.98, iout_min_ua=1.1615, iout_max_ua=1.1615, idd_ua=16.413, vg_headroom_mv=1441.4, vcas_v=1.1323, release_mv=92.879, inj_mv=4.629e-05, so_v=0.068359, core_ok=1, bias_ok=1
op ff_cold_rhigh: i0=8.4936e-07, i1=8.4936e-07, i2=8.4936e-07, i3=8.4936e-07, isup=-1.0864e-05, va=0.74895, vb=0.749, vref=0.7046, vg=1.3671, vtail=0.26598, vcas=1.0801, vok=1.98, vinj=2.9989e-08, vso=0.23756, vsupply=1.98, iout_min_ua=0.84936, iout_max_ua=0.84936, idd_ua=10.864, vg_headroom_mv=1101.1, vcas_v=1.0801, release_mv=44.357, inj_mv=2.9989e-05, so_v=0.23756, core_ok=1, bias_ok=1
op ss_cold_typ: i0=9.8452e-07, i1=9.8452e-07, i2=9.8452e-07, i3=9.8452e-07, isup=-1.2242e-05, va=0.74992, vb=0.75002, vref=0.70173, vg=0.82142, vtail=0.22529, vcas=0.53141, vok=1.6, vinj=1.8546e-08, vso=0.18837, vsupply=1.6, iout_min_ua=0.98452, iout_max_ua=0.98452, idd_ua=12.242, vg_headroom_mv=596.13, vcas_v=0.53141, release_mv=48.194, inj_mv=1.8546e-05, so_v=0.18837, core_ok=1, bias_ok=1
op ss_cold_rlow: i0=1.1753e-06, i1=1.1753e-06, i2=1.1753e-06, i3=1.1753e-06, isup=-1.4552e-05, va=0.74995, vb=0.75005, vref=0.70157, vg=0.8091, vtail=0.21981, vcas=0.49875, vok=1.6, vinj=1.8544e-08, vso=0.18346, vsupply=1.6, iout_min_ua=1.1753, iout_max_ua=1.1753, idd_ua=14.552, vg_headroom_mv=589.29, vcas_v=0.49875, release_mv=48.381, inj_mv=1.8544e-05, so_v=0.18346, core_ok=1, bias_ok=1
op ff_hot_1v6: i0=1.1657e-06, i1=1.1657e-06, i2=1.1657e-06, i3=1.1657e-06, isup=-1.6126e-05, va=0.50429, vb=0.5049, vref=0.4114, vg=1.1669, vtail=0.10432, vcas=0.75553, vok=1.6, vinj=2.6439e-08, vso=0.065648, vsupply=1.6, iout_min_ua=1.1657, iout_max_ua=1.1657, idd_ua=16.126, vg_headroom_mv=1062.6, vcas_v=0.75553, release_mv=92.89, inj_mv=2.6439e-05, so_v=0.065648, core_ok=1, bias_ok=1
op ff_hot_1v6_typ: i0=9.9777e-07, i1=9.9777e-07, i2=9.9777e-07, i3=9.9777e-07, isup=-1.3924e-05, va=0.5049, vb=0.50556, vref=0.41243, vg=1.1826, vtail=0.10905, vcas=0.79359, vok=1.6, vinj=2.6119e-08, vso=0.069773, vsupply=1.6, iout_min_ua=0.99777, iout_max_ua=0.99777, idd_ua=13.924, vg_headroom_mv=1073.6, vcas_v=0.79359, release_mv=92.475, inj_mv=2.6119e-05, so_v=0.069773, core_ok=1, bias_ok=1
op ff_rhigh_1v6: i0=8.5419e-07, i1=8.5419e-07, i2=8.5419e-07, i3=8.5419e-07, isup=-1.0797e-05, va=0.74895, vb=0.749, vref=0.70458, vg=0.98667, vtail=0.2635, vcas=0.70354, vok=1.6, vinj=1.5737e-08, vso=0.23274, vsupply=1.6, iout_min_ua=0.85419, iout_max_ua=0.85419, idd_ua=10.797, vg_headroom_mv=723.17, vcas_v=0.70354, release_mv=44.372, inj_mv=1.5737e-05, so_v=0.23274, core_ok=1, bias_ok=1
op tt_rlow: i0=1.1804e-06, i1=1.1804e-06, i2=1.1804e-06, i3=1.1804e-06, isup=-1.5641e-05, va=0.62012, vb=0.62053, vref=0.54923, vg=1.1956, vtail=0.15695, vcas=0.82656, vok=1.8, vinj=2.938e-08, vso=0.11953, vsupply=1.8, iout_min_ua=1.1804, iout_max_ua=1.1804, idd_ua=15.641, vg_headroom_mv=1038.7, vcas_v=0.82656, release_mv=70.894, inj_mv=2.938e-05, so_v=0.11953, core_ok=1, bias_ok=1
op tt_rhigh: i0=8.6368e-07, i1=8.6368e-07, i2=8.6368e-07, i3=8.6368e-07, isup=-1.1531e-05, va=0.62047, vb=0.62085, vref=0.55014, vg=1.2224, vtail=0.16825, vcas=0.89283, vok=1.8, vinj=2.8652e-08, vso=0.12953, vsupply=1.8, iout_min_ua=0.86368, iout_max_ua=0.86368, idd_ua=11.531, vg_headroom_mv=1054.1, vcas_v=0.89283, release_mv=70.326, inj_mv=2.8652e-05, so_v=0.12953, core_ok=1, bias_ok=1
op sf_cold: i0=9.7614e-07, i1=9.7614e-07, i2=9.7614e-07, i3=9.7614e-07, isup=-1.2385e-05, va=0.74729, vb=0.7474, vref=0.69888, vg=0.77042, vtail=0.2623, vcas=0.49134, vok=1.6, vinj=1.4806e-08, vso=0.22693, vsupply=1.6, iout_min_ua=0.97614, iout_max_ua=0.97614, idd_ua=12.385, vg_headroom_mv=508.12, vcas_v=0.49134, release_mv=48.406, inj_mv=1.4806e-05, so_v=0.22693, core_ok=1, bias_ok=1
op fs_cold: i0=1.0009e-06, i1=1.0009e-06, i2=1.0009e-06, i3=1.0009e-06, isup=-1.2365e-05, va=0.75031, vb=0.75035, vref=0.7056, vg=1.03, vtail=0.22071, vcas=0.71291, vok=1.6, vinj=1.6531e-08, vso=0.18845, vsupply=1.6, iout_min_ua=1.0009, iout_max_ua=1.0009, idd_ua=12.365, vg_headroom_mv=809.26, vcas_v=0.71291, release_mv=44.711, inj_mv=1.6531e-05, so_v=0.18845, core_ok=1, bias_ok=1
op sf_hot: i0=9.7696e-07, i1=9.7696e-07, i2=9.7696e-07, i3=9.7696e-07, isup=-1.3858e-05, va=0.50342, vb=0.50398, vref=0.40685, vg=1.3594, vtail=0.11403, vcas=0.99099, vok=1.98, vinj=5.6e-08, vso=0.072133, vsupply=1.98, iout_min_ua=0.97696, iout_max_ua=0.97696, idd_ua=13.858, vg_headroom_mv=1245.4, vcas_v=0.99099, release_mv=96.57, inj_mv=5.6e-05, so_v=0.072133, core_ok=1, bias_ok=1
op fs_hot: i0=9.9817e-07, i1=9.9817e-07, i2=9.9817e-07, i3=9.9817e-07, isup=-1.3693e-05, va=0.50571, vb=0.50623, vref=0.41302, vg=1.6173, vtail=0.080586, vcas=1.2041, vok=1.98, vinj=6.1756e-08, vso=0.044991, vsupply=1.98, iout_min_ua=0.99817, iout_max_ua=0.99817, idd_ua=13.693, vg_headroom_mv=1536.7, vcas_v=1.2041, release_mv=92.692, inj_mv=6.1756e-05, so_v=0.044991, core_ok=1, bias_ok=1
tempco tt: i0=9.8729e-07..9.9818e-07, i1=9.8729e-07..9.9818e-07, i2=9.8729e-07..9.9818e-07, i3=9.8729e-07..9.9818e-07, va=0.50509..0.74948, vref=0.41067..0.70317, vb=0.50561..0.74956, vinj=6.9858e-09..4.2533e-08, vg=1.0992..1.3066, vsupply=1.8..1.8, drift_pct=1.0914, points_off=0, offset_mv=0.5304
tempco ss_cold: i0=8.4385e-07..8.6572e-07, i1=8.4385e-07..8.6572e-07, i2=8.4385e-07..8.6572e-07, i3=8.4385e-07..8.6572e-07, va=0.50584..0.74984, vref=0.40955..0.70178, vb=0.5063..0.74994, vinj=1.8563e-08..3.8727e-08, vg=0.83166..1.0413, vsupply=1.6..1.6, drift_pct=2.0133, points_off=0, offset_mv=0.4871
tempco ff_hot: i0=1.1615e-06..1.1845e-06, i1=1.1615e-06..1.1845e-06, i2=1.1615e-06..1.1845e-06, i3=1.1615e-06..1.1845e-06, va=0.5043..0.74906, vref=0.41141..0.70415, vb=0.50493..0.74912, vinj=-4.3526e-08..5.3668e-08, vg=1.3425..1.5473, vsupply=1.98..1.98, drift_pct=1.8284, points_off=0, offset_mv=0.6325
tempco ff_cold_rhigh: i0=8.4936e-07..8.7097e-07, i1=8.4936e-07..8.7097e-07, i2=8.4936e-07..8.7097e-07, i3=8.4936e-07..8.7097e-07, va=0.50544..0.74895, vref=0.41332..0.7046, vb=0.50613..0.749, vinj=-6.4762e-08..5.1088e-08, vg=1.3671..1.5758, vsupply=1.98..1.98, drift_pct=1.9538, points_off=0, offset_mv=0.6905
tempco ss_cold_typ: i0=9.8452e-07..9.9556e-07, i1=9.8452e-07..9.9556e-07, i2=9.8452e-07..9.9556e-07, i3=9.8452e-07..9.9556e-07, va=0.50529..0.74992, vref=0.40876..0.70173, vb=0.50572..0.75002, vinj=4.1295e-09..3.7096e-08, vg=0.82142..1.0293, vsupply=1.6..1.6, drift_pct=1.1091, points_off=0, offset_mv=0.464
tempco ss_cold_rlow: i0=1.1551e-06..1.179e-06, i1=1.1551e-06..1.179e-06, i2=1.1551e-06..1.179e-06, i3=1.1551e-06..1.179e-06, va=0.50467..0.74995, vref=0.40783..0.70157, vb=0.50505..0.75005, vinj=3.2186e-09..3.8933e-08, vg=0.8091..1.0147, vsupply=1.6, drift_pct=1.9166, points_off=0, offset_mv=0.4495
tempco ff_hot_1v6: i0=1.1658e-06..1.1899e-06, i1=1.1658e-06..1.1899e-06, i2=1.1658e-06..1.1899e-06, i3=1.1658e-06..1.1899e-06, va=0.5043..0.74906, vref=0.4114..0.70414, vb=0.50493..0.74912, vinj=-1.4847e-07..2.9778e-08, vg=0.96209..1.1669, vsupply=1.6..1.6, drift_pct=1.8804, points_off=0, offset_mv=0.632
tempco ff_hot_1v6_typ: i0=9.9531e-07..1.0054e-06, i1=9.9531e-07..1.0054e-06, i2=9.9531e-07..1.0054e-06, i3=9.9531e-07..1.0054e-06, va=0.50491..0.74903, vref=0.41243..0.70441, vb=0.50558..0.74908, vinj=-4.0341e-08..3.3674e-08, vg=0.97554..1.1826, vsupply=1.6..1.6, drift_pct=1.005, points_off=0, offset_mv=0.67
tempco ff_rhigh_1v6: i0=8.5419e-07..8.7474e-07, i1=8.5419e-07..8.7474e-07, i2=8.5419e-07..8.7474e-07, i3=8.5419e-07..8.7474e-07, va=0.50545..0.74895, vref=0.4133..0.70458, vb=0.50614..0.749, vinj=-5.307e-09..3.2372e-08, vg=0.98667..1.1954, vsupply=1.6..1.6, drift_pct=1.867, points_off=0, offset_mv=0.6944
tempco tt_rlow: i0=1.1582e-06..1.1818e-06, i1=1.1582e-06..1.1818e-06, i2=1.1582e-06..1.1818e-06, i3=1.1582e-06..1.1818e-06, va=0.50447..0.74951, vref=0.40969..0.70296, vb=0.50496..0.74959, vinj=-3.2574e-08..3.9254e-08, vg=1.0863..1.2914, vsupply=1.8..1.8, drift_pct=1.8848, points_off=0, offset_mv=0.5066
tempco tt_rhigh: i0=8.466e-07..8.6824e-07, i1=8.466e-07..8.6824e-07, i2=8.466e-07..8.6824e-07, i3=8.466e-07..8.6824e-07, va=0.50563..0.74941, vref=0.4115..0.70329, vb=0.50618..0.74948, vinj=2.0343e-08..4.2088e-08, vg=1.1098..1.3189, vsupply=1.8..1.8, drift_pct=1.9785, points_off=0, offset_mv=0.5534
tempco sf_cold: i0=9.7614e-07..9.881e-07, i1=9.7614e-07..9.881e-07, i2=9.7614e-07..9.881e-07, i3=9.7614e-07..9.881e-07, va=0.50343..0.74729, vref=0.40684..0.69888, vb=0.504..0.7474, vinj=1.3529e-08..3.3412e-08, vg=0.77042..0.97898, vsupply=1.6..1.6, drift_pct=1.1786, points_off=0, offset_mv=0.5662
tempco fs_cold: i0=1.0009e-06..1.0109e-06, i1=1.0009e-06..1.0109e-06, i2=1.0009e-06..1.0109e-06, i3=1.0009e-06..1.0109e-06, va=0.50574..0.75031, vref=0.41302..0.7056, vb=0.50629..0.75035, vinj=-1.3161e-08..3.5239e-08, vg=1.03..1.2369, vsupply=1.6..1.6, drift_pct=0.98723, points_off=0, offset_mv=0.5556
tempco sf_hot: i0=9.6992e-07..9.8321e-07, i1=9.6992e-07..9.8321e-07, i2=9.6992e-07..9.8321e-07, i3=9.6992e-07..9.8321e-07, va=0.50342..0.74728, vref=0.40685..0.69889, vb=0.50398..0.74739, vinj=1.7383e-08..6.0972e-08, vg=1.1509..1.3594, vsupply=1.98..1.98, drift_pct=1.2904, points_off=0, offset_mv=0.5579
tempco fs_hot: i0=9.9586e-07..1.0065e-06, i1=9.9586e-07..1.0065e-06, i2=9.9586e-07..1.0065e-06, i3=9.9586e-07..1.0065e-06, va=0.50576..0.75031, vref=0.41303..0.70561, vb=0.50632..0.75036, vinj=-9.9652e-09..6.1409e-08, vg=1.4104..1.6173, vsupply=1.98..1.98, drift_pct=1.0615, points_off=0, offset_mv=0.5627
line tt: i0=9.9593e-07..1.0007e-06, i1=9.9593e-07..1.0007e-06, i2=9.9593e-07..1.0007e-06, i3=9.9593e-07..1.0007e-06, va=0.62032..0.62033, vref=0.54975..0.54975, vinj=2.5326e-08..3.7627e-08, vg=1.0101..1.3905, vsupply=1.6..1.98, reg_pct=0.4792, points_off=0
line ss_cold: i0=8.384e-07..8.4385e-07, i1=8.384e-07..8.4385e-07, i2=8.384e-07..8.4385e-07, i3=8.384e-07..8.4385e-07, va=0.74984..0.74984, vref=0.70178..0.70178, vinj=1.8563e-08..4.2351e-08, vg=0.83166..1.2121, vsupply=1.6..1.98, reg_pct=0.64837, points_off=0
line ff_hot: i0=1.1615e-06..1.1658e-06, i1=1.1615e-06..1.1658e-06, i2=1.1615e-06..1.1658e-06, i3=1.1615e-06..1.1658e-06, va=0.5043..0.5043, vref=0.4114..0.41141, vinj=2.9778e-08..5.3668e-08, vg=1.1669..1.5473, vsupply=1.6..1.98, reg_pct=0.37128, points_off=0
line ff_cold_rhigh: i0=8.4936e-07..8.5419e-07, i1=8.4936e-07..8.5419e-07, i2=8.4936e-07..8.5419e-07, i3=8.4936e-07..8.5419e-07, va=0.74895..0.74895, vref=0.70458..0.7046, vinj=-6.4762e-08..-5.307e-09, vg=0.98667..1.3671, vsupply=1.6..1.98, reg_pct=0.56691, points_off=0
line ss_cold_typ: i0=9.7851e-07..9.8452e-07, i1=9.7851e-07..9.8452e-07, i2=9.7851e-07..9.8452e-07, i3=9.7851e-07..9.8452e-07, va=0.74992..0.74992, vref=0.70173..0.70173, vinj=4.1295e-09..4.2331e-08, vg=0.82142..1.2019, vsupply=1.6..1.98, reg_pct=0.61236, points_off=0
line ss_cold_rlow: i0=1.1686e-06..1.1753e-06, i1=1.1686e-06..1.1753e-06, i2=1.1686e-06..1.1753e-06, i3=1.1686e-06..1.1753e-06, va=0.74995..0.74995, vref=0.70157..0.70157, vinj=3.2186e-09..2.526e-08, vg=0.8091..1.1895, vsupply=1.6..1.98, reg_pct=0.57272, points_off=0
line ff_hot_1v6: i0=1.1615e-06..1.1658e-06, i1=1.1615e-06..1.1658e-06, i2=1.1615e-06..1.1658e-06, i3=1.1615e-06..1.1658e-06, va=0.5043..0.5043, vref=0.4114..0.41141, vinj=2.9778e-08..5.3668e-08, vg=1.1669..1.5473, vsupply=1.6..1.98, reg_pct=0.37128, points_off=0
line ff_hot_1v6_typ: i0=9.9392e-07..9.9785e-07, i1=9.9392e-07..9.9785e-07, i2=9.9392e-07..9.9785e-07, i3=9.9392e-07..9.9785e-07, va=0.50491..0.50491, vref=0.41243..0.41244, vinj=3.3674e-08..5.2713e-08, vg=1.1826..1.563, vsupply=1.6..1.98, reg_pct=0.3953, points_off=0
line ff_rhigh_1v6: i0=8.4936e-07..8.5419e-07, i1=8.4936e-07..8.5419e-07, i2=8.4936e-07..8.5419e-07, i3=8.4936e-07..8.5419e-07, va=0.74895..0.74895, vref=0.70458..0.7046, vinj=-6.4762e-08..-5.307e-09, vg=0.98667..1.3671, vsupply=1.6..1.98, reg_pct=0.56691, points_off=0
line tt_rlow: i0=1.1779e-06..1.1833e-06, i1=1.1779e-06..1.1833e-06, i2=1.1779e-06..1.1833e-06, i3=1.1779e-06..1.1833e-06, va=0.62012..0.62013, vref=0.54922..0.54923, vinj=2.331e-08..4.4139e-08, vg=0.99541..1.3758, vsupply=1.6..1.98, reg_pct=0.44983, points_off=0
line tt_rhigh: i0=8.6163e-07..8.66e-07, i1=8.6163e-07..8.66e-07, i2=8.6163e-07..8.66e-07, i3=8.6163e-07..8.66e-07, va=0.62046..0.62047, vref=0.55014..0.55015, vinj=2.5067e-08..4.6626e-08, vg=1.0221..1.4026, vsupply=1.6..1.98, reg_pct=0.50565, points_off=0
line sf_cold: i0=9.6992e-07..9.7614e-07, i1=9.6992e-07..9.7614e-07, i2=9.6992e-07..9.7614e-07, i3=9.6992e-07..9.7614e-07, va=0.74728..0.74729, vref=0.69888..0.69889, vinj=-4.6643e-08..3.0603e-08, vg=0.77042..1.1509, vsupply=1.6..1.98, reg_pct=0.63878, points_off=0
line fs_cold: i0=9.9586e-07..1.0009e-06, i1=9.9586e-07..1.0009e-06, i2=9.9586e-07..1.0009e-06, i3=9.9586e-07..1.0009e-06, va=0.75031..0.75031, vref=0.7056..0.70561, vinj=-1.3161e-08..3.3642e-08, vg=1.03..1.4104, vsupply=1.6..1.98, reg_pct=0.50828, points_off=0
line sf_hot: i0=9.7695e-07..9.8141e-07, i1=9.7695e-07..9.8141e-07, i2=9.7695e-07..9.8141e-07, i3=9.7695e-07..9.8141e-07, va=0.50342..0.50343, vref=0.40684..0.40685, vinj=3.3412e-08..6.0972e-08, vg=0.97898..1.3594, vsupply=1.6..1.98, reg_pct=0.45522, points_off=0
line fs_hot: i0=9.9845e-07..1.0022e-06, i1=9.9845e-07..1.0022e-06, i2=9.9845e-07..1.0022e-06, i3=9.9845e-07..1.0022e-06, va=0.50574..0.50576, vref=0.41302..0.41303, vinj=3.5239e-08..6.1409e-08, vg=1.2369..1.6173, vsupply=1.6..1.98, reg_pct=0.37142, points_off=0
lstb tt: core_ok=1, ptat_ok=1, ugf=25952, ph=-96.358, ugfp=53046, php=-118.29, pm_deg=83.642, pm_ptat_deg=61.713, dc_gain_db=48.336, dc_gain_ptat_db=39.402
lstb ss_cold: core_ok=1, ptat_ok=1, ugf=31972, ph=-97.986, ugfp=32079, php=-113.71, pm_deg=82.014, pm_ptat_deg=66.288, dc_gain_db=50.525, dc_gain_ptat_db=39.479
lstb ff_hot: core_ok=1, ptat_ok=1, ugf=18336, ph=-95.276, ugfp=74132, php=-122.16, pm_deg=84.724, pm_ptat_deg=57.844, dc_gain_db=43.758, dc_gain_ptat_db=38.159
lstb ff_cold_rhigh: core_ok=1, ptat_ok=1, ugf=27052, ph=-97.385, ugfp=41373, php=-115.5, pm_deg=82.615, pm_ptat_deg=64.501, dc_gain_db=50.425, dc_gain_ptat_db=39.694
lstb ss_cold_typ: core_ok=1, ptat_ok=1, ugf=33861, ph=-97.601, ugfp=38356, php=-115.55, pm_deg=82.399, pm_ptat_deg=64.455, dc_gain_db=50.339, dc_gain_ptat_db=39.099
lstb ss_cold_rlow: core_ok=1, ptat_ok=1, ugf=35994, ph=-97.196, ugfp=46437, php=-117.51, pm_deg=82.804, pm_ptat_deg=62.488, dc_gain_db=50.115, dc_gain_ptat_db=38.632
lstb ff_hot_1v6: core_ok=1, ptat_ok=1, ugf=18206, ph=-95.232, ugfp=73789, php=-122.04, pm_deg=84.768, pm_ptat_deg=57.959, dc_gain_db=43.623, dc_gain_ptat_db=37.809
lstb ff_hot_1v6_typ: core_ok=1, ptat_ok=1, ugf=18160, ph=-95.504, ugfp=63452, php=-119.89, pm_deg=84.496, pm_ptat_deg=60.111, dc_gain_db=43.795, dc_gain_ptat_db=38.175
lstb ff_rhigh_1v6: core_ok=1, ptat_ok=1, ugf=27098, ph=-97.409, ugfp=41220, php=-115.5, pm_deg=82.591, pm_ptat_deg=64.5, dc_gain_db=49.962, dc_gain_ptat_db=39.072
lstb tt_rlow: core_ok=1, ptat_ok=1, ugf=27176, ph=-96.091, ugfp=62801, php=-120.44, pm_deg=83.909, pm_ptat_deg=59.561, dc_gain_db=48.068, dc_gain_ptat_db=38.953
lstb tt_rhigh: core_ok=1, ptat_ok=1, ugf=24799, ph=-96.613, ugfp=45316, php=-116.29, pm_deg=83.387, pm_ptat_deg=63.71, dc_gain_db=48.552, dc_gain_ptat_db=39.773
lstb sf_cold: core_ok=1, ptat_ok=1, ugf=35941, ph=-97.789, ugfp=41935, php=-116.24, pm_deg=82.211, pm_ptat_deg=63.755, dc_gain_db=50.387, dc_gain_ptat_db=39.073
lstb fs_cold: core_ok=1, ptat_ok=1, ugf=26211, ph=-96.838, ugfp=43926, php=-116.63, pm_deg=83.162, pm_ptat_deg=63.371, dc_gain_db=49.466, dc_gain_ptat_db=38.463
lstb sf_hot: core_ok=1, ptat_ok=1, ugf=21827, ph=-95.91, ugfp=60671, php=-119.05, pm_deg=84.09, pm_ptat_deg=60.955, dc_gain_db=46.965, dc_gain_ptat_db=39.881
lstb fs_hot: core_ok=1, ptat_ok=1, ugf=14401, ph=-95.156, ugfp=57120, php=-119.1, pm_deg=84.844, pm_ptat_deg=60.901, dc_gain_db=41.85, dc_gain_ptat_db=37.324
startup tt vdd=1.6: f0=1.0007e-06, f1=1.0007e-06, f2=1.0007e-06, f3=1.0007e-06, a0=1.9138e-05, a1=1.9139e-05, a2=1.9139e-05, a3=1.9139e-05, b0=1.7645e-05, b1=1.7645e-05, b2=1.7646e-05, b3=1.7643e-05, tok=2.171e-05, t90_us=9.1388, tok_us=21.71, ok_margin_us=4.0643
startup ss_cold vdd=1.6: f0=8.4385e-07, f1=8.4385e-07, f2=8.4385e-07, f3=8.4385e-07, a0=2.0411e-05, a1=2.0412e-05, a2=2.0412e-05, a3=2.0402e-05, b0=1.8816e-05, b1=1.8814e-05, b2=1.8813e-05, b3=1.8813e-05, tok=2.3444e-05, t90_us=10.412, tok_us=23.444, ok_margin_us=4.6271
startup ff_hot vdd=1.6: f0=1.1657e-06, f1=1.1657e-06, f2=1.1657e-06, f3=1.1657e-06, a0=1.8914e-05, a1=1.8913e-05, a2=1.8913e-05, a3=1.8913e-05, b0=1.7572e-05, b1=1.7572e-05, b2=1.7572e-05, b3=1.7572e-05, tok=2.0742e-05, t90_us=8.9136, tok_us=20.742, ok_margin_us=3.1697
startup ff_cold_rhigh vdd=1.6: f0=8.5419e-07, f1=8.5419e-07, f2=8.5419e-07, f3=8.5419e-07, a0=1.9094e-05, a1=1.9094e-05, a2=1.9094e-05, a3=1.9093e-05, b0=1.71e-05, b1=1.71e-05, b2=1.71e-05, b3=1.71e-05, tok=2.1484e-05, t90_us=9.0944, tok_us=21.484, ok_margin_us=4.3837
startup ss_cold_typ vdd=1.6: f0=9.8452e-07, f1=9.8452e-07, f2=9.8452e-07, f3=9.8452e-07, a0=1.9983e-05, a1=1.9984e-05, a2=1.9984e-05, a3=1.9982e-05, b0=1.8446e-05, b1=1.8446e-05, b2=1.8446e-05, b3=1.8445e-05, tok=2.2042e-05, t90_us=9.9843, tok_us=22.042, ok_margin_us=3.5956
startup ss_cold_rlow vdd=1.6: f0=1.1753e-06, f1=1.1753e-06, f2=1.1753e-06, f3=1.1753e-06, a0=1.9052e-05, a1=1.9053e-05, a2=1.9053e-05, a3=1.9051e-05, b0=1.7604e-05, b1=1.7605e-05, b2=1.7605e-05, b3=1.7604e-05, tok=2.0353e-05, t90_us=9.0526, tok_us=20.353, ok_margin_us=2.7481
startup ff_hot_1v6 vdd=1.6: f0=1.1657e-06, f1=1.1657e-06, f2=1.1657e-06, f3=1.1657e-06, a0=1.8914e-05, a1=1.8913e-05, a2=1.8913e-05, a3=1.8913e-05, b0=1.7572e-05, b1=1.7572e-05, b2=1.7572e-05, b3=1.7572e-05, tok=2.0742e-05, t90_us=8.9136, tok_us=20.742, ok_margin_us=3.1697
startup ff_hot_1v6_typ vdd=1.6: f0=9.9775e-07, f1=9.9775e-07, f2=9.9775e-07, f3=9.9775e-07, a0=1.931e-05, a1=1.931e-05, a2=1.931e-05, a3=1.931e-05, b0=1.7812e-05, b1=1.7813e-05, b2=1.7813e-05, b3=1.7812e-05, tok=2.2048e-05, t90_us=9.3104, tok_us=22.048, ok_margin_us=4.235
startup ff_rhigh_1v6 vdd=1.6: f0=8.5419e-07, f1=8.5419e-07, f2=8.5419e-07, f3=8.5419e-07, a0=1.9094e-05, a1=1.9094e-05, a2=1.9094e-05, a3=1.9093e-05, b0=1.71e-05, b1=1.71e-05, b2=1.71e-05, b3=1.71e-05, tok=2.1484e-05, t90_us=9.0944, tok_us=21.484, ok_margin_us=4.3837
startup tt_rlow vdd=1.6: f0=1.1832e-06, f1=1.1832e-06, f2=1.1832e-06, f3=1.1832e-06, a0=1.8705e-05, a1=1.8706e-05, a2=1.8706e-05, a3=1.8705e-05, b0=1.7325e-05, b1=1.7325e-05, b2=1.7325e-05, b3=1.7325e-05, tok=2.0383e-05, t90_us=8.7058, tok_us=20.383, ok_margin_us=3.0572
startup tt_rhigh vdd=1.6: f0=8.6599e-07, f1=8.6599e-07, f2=8.6599e-07, f3=8.6599e-07, a0=1.9692e-05, a1=1.9693e-05, a2=1.9693e-05, a3=1.9694e-05, b0=1.8093e-05, b1=1.8093e-05, b2=1.8093e-05, b3=1.8091e-05, tok=2.3256e-05, t90_us=9.6943, tok_us=23.256, ok_margin_us=5.1626
startup sf_cold vdd=1.6: f0=9.7614e-07, f1=9.7614e-07, f2=9.7614e-07, f3=9.7614e-07, a0=1.9495e-05, a1=1.9496e-05, a2=1.9496e-05, a3=1.9495e-05, b0=1.7984e-05, b1=1.7983e-05, b2=1.7983e-05, b3=1.7982e-05, tok=2.141e-05, t90_us=9.4957, tok_us=21.41, ok_margin_us=3.426
startup fs_cold vdd=1.6: f0=1.0009e-06, f1=1.0009e-06, f2=1.0009e-06, f3=1.0009e-06, a0=1.869e-05, a1=1.8691e-05, a2=1.8691e-05, a3=1.8688e-05, b0=1.6721e-05, b1=1.6721e-05, b2=1.6721e-05, b3=1.672e-05, tok=2.0261e-05, t90_us=8.6909, tok_us=20.261, ok_margin_us=3.5401
startup sf_hot vdd=1.6: f0=9.814e-07, f1=9.814e-07, f2=9.814e-07, f3=9.814e-07, a0=2.023e-05, a1=2.023e-05, a2=2.023e-05, a3=2.0231e-05, b0=1.8914e-05, b1=1.8915e-05, b2=1.8915e-05, b3=1.8915e-05, tok=2.3539e-05, t90_us=10.231, tok_us=23.539, ok_margin_us=4.6242
startup fs_hot vdd=1.6: f0=1.0017e-06, f1=1.0017e-06, f2=1.0017e-06, f3=1.0017e-06, a0=2.023e-05, a1=2.023e-05, a2=2.023e-05, a3=2.0229e-05, b0=1.8599e-05, b1=1.86e-05, b2=1.86e-05, b3=1.8599e-05, tok=2.2968e-05, t90_us=10.23, tok_us=22.968, ok_margin_us=4.3675
startup tt vdd=1.5: f0=1.002e-06, f1=1.002e-06, f2=1.002e-06, f3=1.002e-06, a0=2.023e-05, a1=2.0231e-05, a2=2.0231e-05, a3=2.023e-05, b0=1.8728e-05, b1=1.8728e-05, b2=1.8728e-05, b3=1.8726e-05, tok=2.2382e-05, t90_us=10.231, tok_us=22.382, ok_margin_us=3.6533
startup ss_cold vdd=1.5: f0=8.4531e-07, f1=8.4531e-07, f2=8.4531e-07, f3=8.4531e-07, a0=2.1581e-05, a1=2.1582e-05, a2=2.1582e-05, a3=2.1581e-05, b0=1.9979e-05, b1=1.9977e-05, b2=1.9978e-05, b3=1.9977e-05, tok=2.4338e-05, t90_us=11.582, tok_us=24.338, ok_margin_us=4.3592
startup ff_hot vdd=1.5: f0=1.1669e-06, f1=1.1669e-06, f2=1.1669e-06, f3=1.1669e-06, a0=1.9912e-05, a1=1.9912e-05, a2=1.9912e-05, a3=1.9911e-05, b0=1.857e-05, b1=1.8571e-05, b2=1.8571e-05, b3=1.857e-05, tok=2.135e-05, t90_us=9.912, tok_us=21.35, ok_margin_us=2.7797
startup ff_cold_rhigh vdd=1.5: f0=8.5549e-07, f1=8.5549e-07, f2=8.5549e-07, f3=8.5549e-07, a0=1.9794e-05, a1=1.9795e-05, a2=1.9795e-05, a3=1.9795e-05, b0=1.7798e-05, b1=1.7798e-05, b2=1.7798e-05, b3=1.7798e-05, tok=2.1787e-05, t90_us=9.7947, tok_us=21.787, ok_margin_us=3.9882
startup ss_cold_typ vdd=1.5: f0=9.8613e-07, f1=9.8613e-07, f2=9.8613e-07, f3=9.8613e-07, a0=2.0795e-05, a1=2.0796e-05, a2=2.0796e-05, a3=2.0795e-05, b0=1.9259e-05, b1=1.9259e-05, b2=1.9259e-05, b3=1.9258e-05, tok=2.2636e-05, t90_us=10.796, tok_us=22.636, ok_margin_us=3.3765
startup ss_cold_rlow vdd=1.5: f0=1.1771e-06, f1=1.1771e-06, f2=1.1771e-06, f3=1.1771e-06, a0=1.9917e-05, a1=1.9917e-05, a2=1.9917e-05, a3=1.9917e-05, b0=1.8471e-05, b1=1.8472e-05, b2=1.8472e-05, b3=1.8471e-05, tok=2.1209e-05, t90_us=9.9175, tok_us=21.209, ok_margin_us=2.7373
startup ff_hot_1v6 vdd=1.5: f0=1.1669e-06, f1=1.1669e-06, f2=1.1669e-06, f3=1.1669e-06, a0=1.9912e-05, a1=1.9912e-05, a2=1.9912e-05, a3=1.9911e-05, b0=1.857e-05, b1=1.8571e-05, b2=1.8571e-05, b3=1.857e-05, tok=2.135e-05, t90_us=9.912, tok_us=21.35, ok_margin_us=2.7797
startup ff_hot_1v6_typ vdd=1.5: f0=9.9879e-07, f1=9.9879e-07, f2=9.9879e-07, f3=9.9879e-07, a0=2.0188e-05, a1=2.0188e-05, a2=2.0188e-05, a3=2.0188e-05, b0=1.8692e-05, b1=1.8692e-05, b2=1.8692e-05, b3=1.8692e-05, tok=2.2458e-05, t90_us=10.188, tok_us=22.458, ok_margin_us=3.7659
startup ff_rhigh_1v6 vdd=1.5: f0=8.5549e-07, f1=8.5549e-07, f2=8.5549e-07, f3=8.5549e-07, a0=1.9794e-05, a1=1.9795e-05, a2=1.9795e-05, a3=1.9795e-05, b0=1.7798e-05, b1=1.7798e-05, b2=1.7798e-05, b3=1.7798e-05, tok=2.1787e-05, t90_us=9.7947, tok_us=21.787, ok_margin_us=3.9882
startup tt_rlow vdd=1.5: f0=1.1847e-06, f1=1.1847e-06, f2=1.1847e-06, f3=1.1847e-06, a0=1.975e-05, a1=1.9751e-05, a2=1.9751e-05, a3=1.9749e-05, b0=1.8367e-05, b1=1.8368e-05, b2=1.8368e-05, b3=1.8367e-05, tok=2.1096e-05, t90_us=9.7507, tok_us=21.096, ok_margin_us=2.7283
startup tt_rhigh vdd=1.5: f0=8.6716e-07, f1=8.6716e-07, f2=8.6716e-07, f3=8.6716e-07, a0=2.0535e-05, a1=2.0536e-05, a2=2.0536e-05, a3=2.0538e-05, b0=1.8929e-05, b1=1.8929e-05, b2=1.8929e-05, b3=1.8927e-05, tok=2.3626e-05, t90_us=10.538, tok_us=23.626, ok_margin_us=4.6971
startup sf_cold vdd=1.5: f0=9.7781e-07, f1=9.7781e-07, f2=9.7781e-07, f3=9.7781e-07, a0=2.0114e-05, a1=2.0115e-05, a2=2.0115e-05, a3=2.0114e-05, b0=1.8589e-05, b1=1.8588e-05, b2=1.8588e-05, b3=1.8587e-05, tok=2.1997e-05, t90_us=10.115, tok_us=21.997, ok_margin_us=3.4078
startup fs_cold vdd=1.5: f0=1.0023e-06, f1=1.0023e-06, f2=1.0023e-06, f3=1.0023e-06, a0=1.9608e-05, a1=1.9608e-05, a2=1.9608e-05, a3=1.9599e-05, b0=1.7631e-05, b1=1.7632e-05, b2=1.7632e-05, b3=1.7629e-05, tok=2.0846e-05, t90_us=9.6081, tok_us=20.846, ok_margin_us=3.214
startup sf_hot vdd=1.5: f0=9.8259e-07, f1=9.8259e-07, f2=9.8259e-07, f3=9.8259e-07, a0=2.1299e-05, a1=2.1299e-05, a2=2.1299e-05, a3=2.13e-05, b0=1.9988e-05, b1=1.9988e-05, b2=1.9988e-05, b3=1.9986e-05, tok=2.4146e-05, t90_us=11.3, tok_us=24.146, ok_margin_us=4.158
startup fs_hot vdd=1.5: f0=1.0026e-06, f1=1.0026e-06, f2=1.0026e-06, f3=1.0026e-06, a0=2.1233e-05, a1=2.1232e-05, a2=2.1232e-05, a3=2.1232e-05, b0=1.9617e-05, b1=1.9618e-05, b2=1.9618e-05, b3=1.9617e-05, tok=2.3536e-05, t90_us=11.233, tok_us=23.536, ok_margin_us=3.9181
okthr tt: inominal=9.9818e-07, tr=0.00024882, tf=0.00037421, ir=8.0368e-07, ifall=7.5317e-07, tp=0.00015529, ip=3.0955e-07, present_pct=31.011, rise_pct=80.514, fall_pct=75.454, ok_edges=2
okthr ss_cold: inominal=8.4385e-07, tr=0.0002494, tf=0.0003712, ir=6.7765e-07, ifall=6.3461e-07, tp=0.00015024, ip=2.4194e-07, present_pct=28.671, rise_pct=80.305, fall_pct=75.205, ok_edges=2
okthr ff_hot: inominal=1.1615e-06, tr=0.00024709, tf=0.00037755, ir=9.2647e-07, ifall=8.7174e-07, tp=0.00016372, ip=4.1175e-07, present_pct=35.449, rise_pct=79.764, fall_pct=75.052, ok_edges=2
okthr ff_cold_rhigh: inominal=8.4936e-07, tr=0.00024735, tf=0.00037459, ir=6.778e-07, ifall=6.3598e-07, tp=0.00015509, ip=2.6641e-07, present_pct=31.366, rise_pct=79.801, fall_pct=74.877, ok_edges=2
okthr ss_cold_typ: inominal=9.8452e-07, tr=0.00024745, tf=0.00037165, ir=7.8407e-07, ifall=7.3734e-07, tp=0.00014523, ip=2.6196e-07, present_pct=26.608, rise_pct=79.64, fall_pct=74.894, ok_edges=2
okthr ss_cold_rlow: inominal=1.1753e-06, tr=0.00024545, tf=0.00037221, ir=9.2806e-07, ifall=8.7609e-07, tp=0.00014045, ip=2.9051e-07, present_pct=24.718, rise_pct=78.962, fall_pct=74.54, ok_edges=2
okthr ff_hot_1v6: inominal=1.1658e-06, tr=0.00024636, tf=0.0003783, ir=9.2487e-07, ifall=8.7062e-07, tp=0.0001528, ip=3.4199e-07, present_pct=29.334, rise_pct=79.331, fall_pct=74.678, ok_edges=2
okthr ff_hot_1v6_typ: inominal=9.9785e-07, tr=0.00024799, tf=0.0003785, ir=7.9652e-07, ifall=7.4699e-07, tp=0.0001563, ip=3.047e-07, present_pct=30.536, rise_pct=79.823, fall_pct=74.86, ok_edges=2
okthr ff_rhigh_1v6: inominal=8.5419e-07, tr=0.00024635, tf=0.00037554, ir=6.7702e-07, ifall=6.3555e-07, tp=0.00014477, ip=2.1848e-07, present_pct=25.578, rise_pct=79.258, fall_pct=74.404, ok_edges=2
okthr tt_rlow: inominal=1.1804e-06, tr=0.00024696, tf=0.00037445, ir=9.4185e-07, ifall=8.8712e-07, tp=0.00015095, ip=3.4647e-07, present_pct=29.351, rise_pct=79.788, fall_pct=75.152, ok_edges=2
okthr tt_rhigh: inominal=8.6369e-07, tr=0.00025061, tf=0.00037401, ir=7.005e-07, ifall=6.5412e-07, tp=0.00015981, ip=2.835e-07, present_pct=32.824, rise_pct=81.106, fall_pct=75.736, ok_edges=2
okthr sf_cold: inominal=9.7614e-07, tr=0.0002488, tf=0.00036939, ir=7.8273e-07, ifall=7.3872e-07, tp=0.00014318, ip=2.4837e-07, present_pct=25.444, rise_pct=80.187, fall_pct=75.678, ok_edges=2
okthr fs_cold: inominal=1.0009e-06, tr=0.00024385, tf=0.00037785, ir=7.8346e-07, ifall=7.3578e-07, tp=0.00014361, ip=2.5558e-07, present_pct=25.534, rise_pct=78.273, fall_pct=73.51, ok_edges=2
okthr sf_hot: inominal=9.7695e-07, tr=0.00025224, tf=0.00037215, ir=7.9895e-07, ifall=7.4833e-07, tp=0.0001668, ip=3.5868e-07, present_pct=36.714, rise_pct=81.78, fall_pct=76.598, ok_edges=2
okthr fs_hot: inominal=9.9845e-07, tr=0.00024726, tf=0.00038, ir=7.9393e-07, ifall=7.4413e-07, tp=0.00017136, ip=3.8844e-07, present_pct=38.905, rise_pct=79.517, fall_pct=74.528, ok_edges=2
pd tt: idd_tran=-1.0449e-09, l0=4.9988e-12, l1=4.9988e-12, l2=4.9988e-12, l3=4.9988e-12, pd_supply_na=1.0449, pd_supply_op_na=0.99678, pd_supply_tran_na=1.0449, pd_output_na=0.0050003, pd_nodes=0
pd ss_cold: idd_tran=-7.2286e-10, l0=3.9984e-12, l1=3.9984e-12, l2=3.9984e-12, l3=3.9984e-12, pd_supply_na=0.72286, pd_supply_op_na=0.66975, pd_supply_tran_na=0.72286, pd_output_na=0.004, pd_nodes=0
pd ff_hot: idd_tran=-3.0351e-08, l0=6.1524e-12, l1=6.1524e-12, l2=6.1524e-12, l3=6.1524e-12, pd_supply_na=30.351, pd_supply_op_na=30.163, pd_supply_tran_na=30.351, pd_output_na=0.0061524, pd_nodes=0
pd ff_cold_rhigh: idd_tran=-1.4318e-09, l0=5.8996e-12, l1=5.8996e-12, l2=5.8996e-12, l3=5.8996e-12, pd_supply_na=1.4318, pd_supply_op_na=1.3818, pd_supply_tran_na=1.4318, pd_output_na=0.005901, pd_nodes=0
pd ss_cold_typ: idd_tran=-7.2278e-10, l0=3.9983e-12, l1=3.9984e-12, l2=3.9984e-12, l3=3.9984e-12, pd_supply_na=0.72278, pd_supply_op_na=0.66974, pd_supply_tran_na=0.72278, pd_output_na=0.004, pd_nodes=0
pd ss_cold_rlow: idd_tran=-7.2276e-10, l0=3.9984e-12, l1=3.9984e-12, l2=3.9984e-12, l3=3.9984e-12, pd_supply_na=0.72276, pd_supply_op_na=0.66974, pd_supply_tran_na=0.72276, pd_output_na=0.004, pd_nodes=0
pd ff_hot_1v6: idd_tran=-2.5875e-08, l0=4.2514e-12, l1=4.2514e-12, l2=4.2514e-12, l3=4.2514e-12, pd_supply_na=25.875, pd_supply_op_na=25.74, pd_supply_tran_na=25.875, pd_output_na=0.0042514, pd_nodes=0
pd ff_hot_1v6_typ: idd_tran=-2.5875e-08, l0=4.2514e-12, l1=4.2514e-12, l2=4.2514e-12, l3=4.2514e-12, pd_supply_na=25.875, pd_supply_op_na=25.739, pd_supply_tran_na=25.875, pd_output_na=0.0042514, pd_nodes=0
pd ff_rhigh_1v6: idd_tran=-7.3787e-10, l0=3.9984e-12, l1=3.9985e-12, l2=3.9985e-12, l3=3.9985e-12, pd_supply_na=0.73787, pd_supply_op_na=0.68778, pd_supply_tran_na=0.73787, pd_output_na=0.004, pd_nodes=0
pd tt_rlow: idd_tran=-1.0449e-09, l0=4.9988e-12, l1=4.9988e-12, l2=4.9988e-12, l3=4.9988e-12, pd_supply_na=1.0449, pd_supply_op_na=0.99677, pd_supply_tran_na=1.0449, pd_output_na=0.0050003, pd_nodes=0
pd tt_rhigh: idd_tran=-1.0449e-09, l0=4.9988e-12, l1=4.9988e-12, l2=4.9988e-12, l3=4.9988e-12, pd_supply_na=1.0449, pd_supply_op_na=0.99679, pd_supply_tran_na=1.0449, pd_output_na=0.0050003, pd_nodes=0
pd sf_cold: idd_tran=-7.2951e-10, l0=3.9987e-12, l1=3.9988e-12, l2=3.9988e-12, l3=3.9993e-12, pd_supply_na=0.72951, pd_supply_op_na=0.67317, pd_supply_tran_na=0.72951, pd_output_na=0.004, pd_nodes=0
pd fs_cold: idd_tran=-7.4665e-10, l0=3.9985e-12, l1=3.9985e-12, l2=3.9985e-12, l3=3.9985e-12, pd_supply_na=0.74665, pd_supply_op_na=0.70116, pd_supply_tran_na=0.74665, pd_output_na=0.004, pd_nodes=0
pd sf_hot: idd_tran=-3.6671e-09, l0=6.1519e-12, l1=6.1519e-12, l2=6.1519e-12, l3=6.152e-12, pd_supply_na=3.6671, pd_supply_op_na=3.3327, pd_supply_tran_na=3.6671, pd_output_na=0.0061523, pd_nodes=0
pd fs_hot: idd_tran=-7.437e-08, l0=6.1523e-12, l1=6.1523e-12, l2=6.1523e-12, l3=6.1523e-12, pd_supply_na=74.37, pd_supply_op_na=74.369, pd_supply_tran_na=74.37, pd_output_na=0.0061523, pd_nodes=0
wake tt pd_us=1: b0=9.9819e-07, b1=9.9819e-07, b2=9.9819e-07, b3=9.9819e-07, f0=9.982e-07, f1=9.982e-07, f2=9.982e-07, f3=9.982e-07, t_okfall=0.0012, t90=0.0012185, t60=0.0012066, t_ok=0.0012132, pd_ok_fall_us=0.011, wake_t90_us=17.511, wake_ok_us=12.169, wake_ok_after_outputs_us=6.546, wake_overshoot_pct=100
wake tt pd_us=10: b0=9.9819e-07, b1=9.9819e-07, b2=9.9819e-07, b3=9.9819e-07, f0=9.982e-07, f1=9.982e-07, f2=9.982e-07, f3=9.982e-07, t_okfall=0.0012, t90=0.0012272, t60=0.0012155, t_ok=0.0012221, pd_ok_fall_us=0.011, wake_t90_us=17.215, wake_ok_us=12.105, wake_ok_after_outputs_us=6.569, wake_overshoot_pct=100.01
wake tt pd_us=1000: b0=9.9819e-07, b1=9.9819e-07, b2=9.9819e-07, b3=9.9819e-07, f0=9.982e-07, f1=9.982e-07, f2=9.982e-07, f3=9.982e-07, t_okfall=0.0012, t90=0.0022087, t60=0.002206, t_ok=0.0022121, pd_ok_fall_us=0.011, wake_t90_us=8.737, wake_ok_us=12.11, wake_ok_after_outputs_us=6.079, wake_overshoot_pct=100.01
wake ss_cold pd_us=1: b0=8.4385e-07, b1=8.4385e-07, b2=8.4385e-07, b3=8.4385e-07, f0=8.4385e-07, f1=8.4385e-07, f2=8.4385e-07, f3=8.4385e-07, t_okfall=0.0012, t90=0.0012125, t60=0.0012096, t_ok=0.0012155, pd_ok_fall_us=0.013, wake_t90_us=11.529, wake_ok_us=14.526, wake_ok_after_outputs_us=5.907, wake_overshoot_pct=104.23
wake ss_cold pd_us=10: b0=8.4385e-07, b1=8.4385e-07, b2=8.4385e-07, b3=8.4385e-07, f0=8.4385e-07, f1=8.4385e-07, f2=8.4385e-07, f3=8.4385e-07, t_okfall=0.0012, t90=0.0012227, t60=0.0012198, t_ok=0.0012256, pd_ok_fall_us=0.013, wake_t90_us=12.694, wake_ok_us=15.628, wake_ok_after_outputs_us=5.872, wake_overshoot_pct=104.99
wake ss_cold pd_us=1000: b0=8.4385e-07, b1=8.4385e-07, b2=8.4385e-07, b3=8.4385e-07, f0=8.4385e-07, f1=8.4385e-07, f2=8.4385e-07, f3=8.4385e-07, t_okfall=0.0012, t90=0.0022116, t60=0.0022089, t_ok=0.0022146, pd_ok_fall_us=0.013, wake_t90_us=11.636, wake_ok_us=14.649, wake_ok_after_outputs_us=5.755, wake_overshoot_pct=105.25
wake ff_hot pd_us=1: b0=1.1615e-06, b1=1.1615e-06, b2=1.1615e-06, b3=1.1615e-06, f0=1.1616e-06, f1=1.1616e-06, f2=1.1616e-06, f3=1.1616e-06, t_okfall=0.0012, t90=0.0012151, t60=0.0012044, t_ok=0.0012109, pd_ok_fall_us=0.009, wake_t90_us=14.142, wake_ok_us=9.886, wake_ok_after_outputs_us=6.439, wake_overshoot_pct=100
wake ff_hot pd_us=10: b0=1.1615e-06, b1=1.1615e-06, b2=1.1615e-06, b3=1.1615e-06, f0=1.1616e-06, f1=1.1616e-06, f2=1.1616e-06, f3=1.1616e-06, t_okfall=0.0012, t90=0.0012216, t60=0.0012136, t_ok=0.0012199, pd_ok_fall_us=0.009, wake_t90_us=11.615, wake_ok_us=9.928, wake_ok_after_outputs_us=6.321, wake_overshoot_pct=100.01
wake ff_hot pd_us=1000: b0=1.1615e-06, b1=1.1615e-06, b2=1.1615e-06, b3=1.1615e-06, f0=1.1616e-06, f1=1.1616e-06, f2=1.1616e-06, f3=1.1616e-06, t_okfall=0.0012, t90=0.0022096, t60=0.0022038, t_ok=0.00221, pd_ok_fall_us=0.009, wake_t90_us=9.601, wake_ok_us=10.043, wake_ok_after_outputs_us=6.229, wake_overshoot_pct=100.01
wake ff_cold_rhigh pd_us=1: b0=8.4936e-07, b1=8.4936e-07, b2=8.4936e-07, b3=8.4936e-07, f0=8.4937e-07, f1=8.4937e-07, f2=8.4937e-07, f3=8.4937e-07, t_okfall=0.0012, t90=0.0012081, t60=0.0012052, t_ok=0.0012123, pd_ok_fall_us=0.01, wake_t90_us=7.141, wake_ok_us=11.339, wake_ok_after_outputs_us=7.147, wake_overshoot_pct=103.54
wake ff_cold_rhigh pd_us=10: b0=8.4936e-07, b1=8.4936e-07, b2=8.4936e-07, b3=8.4936e-07, f0=8.4937e-07, f1=8.4937e-07, f2=8.4937e-07, f3=8.4937e-07, t_okfall=0.0012, t90=0.0012172, t60=0.0012144, t_ok=0.0012215, pd_ok_fall_us=0.01, wake_t90_us=7.218, wake_ok_us=11.486, wake_ok_after_outputs_us=7.12, wake_overshoot_pct=103.6
wake ff_cold_rhigh pd_us=1000: b0=8.4936e-07, b1=8.4936e-07, b2=8.4936e-07, b3=8.4936e-07, f0=8.4937e-07, f1=8.4937e-07, f2=8.4937e-07, f3=8.4937e-07, t_okfall=0.0012, t90=0.0022067, t60=0.0022042, t_ok=0.0022111, pd_ok_fall_us=0.01, wake_t90_us=6.717, wake_ok_us=11.093, wake_ok_after_outputs_us=6.901, wake_overshoot_pct=103.03
wake ss_cold_typ pd_us=1: b0=9.8452e-07, b1=9.8452e-07, b2=9.8452e-07, b3=9.8452e-07, f0=9.8452e-07, f1=9.8452e-07, f2=9.8452e-07, f3=9.8452e-07, t_okfall=0.0012, t90=0.0012112, t60=0.0012085, t_ok=0.0012133, pd_ok_fall_us=0.012, wake_t90_us=10.209, wake_ok_us=12.275, wake_ok_after_outputs_us=4.75, wake_overshoot_pct=104.02
wake ss_cold_typ pd_us=10: b0=9.8452e-07, b1=9.8452e-07, b2=9.8452e-07, b3=9.8452e-07, f0=9.8452e-07, f1=9.8452e-07, f2=9.8452e-07, f3=9.8452e-07, t_okfall=0.0012, t90=0.0012206, t60=0.001218, t_ok=0.0012227, pd_ok_fall_us=0.012, wake_t90_us=10.618, wake_ok_us=12.74, wake_ok_after_outputs_us=4.767, wake_overshoot_pct=103.07
wake ss_cold_typ pd_us=1000: b0=9.8452e-07, b1=9.8452e-07, b2=9.8452e-07, b3=9.8452e-07, f0=9.8452e-07, f1=9.8452e-07, f2=9.8452e-07, f3=9.8452e-07, t_okfall=0.0012, t90=0.0022105, t60=0.0022079, t_ok=0.0022127, pd_ok_fall_us=0.012, wake_t90_us=10.465, wake_ok_us=12.68, wake_ok_after_outputs_us=4.732, wake_overshoot_pct=103.72
wake ss_cold_rlow pd_us=1: b0=1.1753e-06, b1=1.1753e-06, b2=1.1753e-06, b3=1.1753e-06, f0=1.1753e-06, f1=1.1753e-06, f2=1.1753e-06, f3=1.1753e-06, t_okfall=0.0012, t90=0.0012109, t60=0.0012085, t_ok=0.0012123, pd_ok_fall_us=0.012, wake_t90_us=9.861, wake_ok_us=11.253, wake_ok_after_outputs_us=3.747, wake_overshoot_pct=101.28
wake ss_cold_rlow pd_us=10: b0=1.1753e-06, b1=1.1753e-06, b2=1.1753e-06, b3=1.1753e-06, f0=1.1753e-06, f1=1.1753e-06, f2=1.1753e-06, f3=1.1753e-06, t_okfall=0.0012, t90=0.0012197, t60=0.0012173, t_ok=0.0012211, pd_ok_fall_us=0.012, wake_t90_us=9.666, wake_ok_us=11.061, wake_ok_after_outputs_us=3.738, wake_overshoot_pct=102.56
wake ss_cold_rlow pd_us=1000: b0=1.1753e-06, b1=1.1753e-06, b2=1.1753e-06, b3=1.1753e-06, f0=1.1753e-06, f1=1.1753e-06, f2=1.1753e-06, f3=1.1753e-06, t_okfall=0.0012, t90=0.0022094, t60=0.0022071, t_ok=0.0022109, pd_ok_fall_us=0.012, wake_t90_us=9.4, wake_ok_us=10.878, wake_ok_after_outputs_us=3.758, wake_overshoot_pct=102.06
wake ff_hot_1v6 pd_us=1: b0=1.1658e-06, b1=1.1658e-06, b2=1.1658e-06, b3=1.1658e-06, f0=1.1659e-06, f1=1.1659e-06, f2=1.1659e-06, f3=1.1659e-06, t_okfall=0.0012, t90=0.001208, t60=0.0012067, t_ok=0.0012108, pd_ok_fall_us=0.011, wake_t90_us=7.001, wake_ok_us=9.791, wake_ok_after_outputs_us=4.127, wake_overshoot_pct=100
wake ff_hot_1v6 pd_us=10: b0=1.1658e-06, b1=1.1658e-06, b2=1.1658e-06, b3=1.1658e-06, f0=1.1659e-06, f1=1.1659e-06, f2=1.1659e-06, f3=1.1659e-06, t_okfall=0.0012, t90=0.0012179, t60=0.0012164, t_ok=0.0012203, pd_ok_fall_us=0.011, wake_t90_us=7.897, wake_ok_us=10.345, wake_ok_after_outputs_us=3.947, wake_overshoot_pct=100
wake ff_hot_1v6 pd_us=1000: b0=1.1658e-06, b1=1.1658e-06, b2=1.1658e-06, b3=1.1658e-06, f0=1.1659e-06, f1=1.1659e-06, f2=1.1659e-06, f3=1.1659e-06, t_okfall=0.0012, t90=0.0022078, t60=0.0022065, t_ok=0.0022104, pd_ok_fall_us=0.011, wake_t90_us=7.846, wake_ok_us=10.43, wake_ok_after_outputs_us=3.897, wake_overshoot_pct=100
wake ff_hot_1v6_typ pd_us=1: b0=9.9785e-07, b1=9.9785e-07, b2=9.9785e-07, b3=9.9785e-07, f0=9.9791e-07, f1=9.9791e-07, f2=9.9791e-07, f3=9.9791e-07, t_okfall=0.0012, t90=0.0012084, t60=0.001207, t_ok=0.0012122, pd_ok_fall_us=0.011, wake_t90_us=7.446, wake_ok_us=11.175, wake_ok_after_outputs_us=5.221, wake_overshoot_pct=100
wake ff_hot_1v6_typ pd_us=10: b0=9.9785e-07, b1=9.9785e-07, b2=9.9785e-07, b3=9.9785e-07, f0=9.9791e-07, f1=9.9791e-07, f2=9.9791e-07, f3=9.9791e-07, t_okfall=0.0012, t90=0.0012179, t60=0.0012158, t_ok=0.0012213, pd_ok_fall_us=0.011, wake_t90_us=7.946, wake_ok_us=11.267, wake_ok_after_outputs_us=5.51, wake_overshoot_pct=100
wake ff_hot_1v6_typ pd_us=1000: b0=9.9785e-07, b1=9.9785e-07, b2=9.9785e-07, b3=9.9785e-07, f0=9.9791e-07, f1=9.9791e-07, f2=9.9791e-07, f3=9.9791e-07, t_okfall=0.0012, t90=0.0022082, t60=0.0022067, t_ok=0.0022118, pd_ok_fall_us=0.011, wake_t90_us=8.178, wake_ok_us=11.791, wake_ok_after_outputs_us=5.062, wake_overshoot_pct=100
wake ff_rhigh_1v6 pd_us=1: b0=8.5419e-07, b1=8.5419e-07, b2=8.5419e-07, b3=8.5419e-07, f0=8.5419e-07, f1=8.5419e-07, f2=8.5419e-07, f3=8.5419e-07, t_okfall=0.0012, t90=0.0012112, t60=0.0012091, t_ok=0.0012138, pd_ok_fall_us=0.011, wake_t90_us=10.23, wake_ok_us=12.769, wake_ok_after_outputs_us=4.707, wake_overshoot_pct=102.77
wake ff_rhigh_1v6 pd_us=10: b0=8.5419e-07, b1=8.5419e-07, b2=8.5419e-07, b3=8.5419e-07, f0=8.5419e-07, f1=8.5419e-07, f2=8.5419e-07, f3=8.5419e-07, t_okfall=0.0012, t90=0.0012195, t60=0.0012171, t_ok=0.0012221, pd_ok_fall_us=0.011, wake_t90_us=9.547, wake_ok_us=12.137, wake_ok_after_outputs_us=5.021, wake_overshoot_pct=100.85
wake ff_rhigh_1v6 pd_us=1000: b0=8.5419e-07, b1=8.5419e-07, b2=8.5419e-07, b3=8.5419e-07, f0=8.5419e-07, f1=8.5419e-07, f2=8.5419e-07, f3=8.5419e-07, t_okfall=0.0012, t90=0.0022095, t60=0.0022068, t_ok=0.002212, pd_ok_fall_us=0.011, wake_t90_us=9.474, wake_ok_us=12.01, wake_ok_after_outputs_us=5.253, wake_overshoot_pct=102.96
wake tt_rlow pd_us=1: b0=1.1804e-06, b1=1.1804e-06, b2=1.1804e-06, b3=1.1804e-06, f0=1.1805e-06, f1=1.1805e-06, f2=1.1805e-06, f3=1.1805e-06, t_okfall=0.0012, t90=0.0012085, t60=0.0012062, t_ok=0.001211, pd_ok_fall_us=0.01, wake_t90_us=7.517, wake_ok_us=9.982, wake_ok_after_outputs_us=4.791, wake_overshoot_pct=100.01
wake tt_rlow pd_us=10: b0=1.1804e-06, b1=1.1804e-06, b2=1.1804e-06, b3=1.1804e-06, f0=1.1805e-06, f1=1.1805e-06, f2=1.1805e-06, f3=1.1805e-06, t_okfall=0.0012, t90=0.0012177, t60=0.0012154, t_ok=0.0012202, pd_ok_fall_us=0.01, wake_t90_us=7.744, wake_ok_us=10.163, wake_ok_after_outputs_us=4.78, wake_overshoot_pct=100
wake tt_rlow pd_us=1000: b0=1.1804e-06, b1=1.1804e-06, b2=1.1804e-06, b3=1.1804e-06, f0=1.1805e-06, f1=1.1805e-06, f2=1.1805e-06, f3=1.1805e-06, t_okfall=0.0012, t90=0.0022142, t60=0.0022053, t_ok=0.0022104, pd_ok_fall_us=0.01, wake_t90_us=14.205, wake_ok_us=10.363, wake_ok_after_outputs_us=5.05, wake_overshoot_pct=100
wake tt_rhigh pd_us=1: b0=8.6369e-07, b1=8.6369e-07, b2=8.6369e-07, b3=8.6369e-07, f0=8.637e-07, f1=8.637e-07, f2=8.637e-07, f3=8.637e-07, t_okfall=0.0012, t90=0.0012149, t60=0.0012068, t_ok=0.0012145, pd_ok_fall_us=0.011, wake_t90_us=13.906, wake_ok_us=13.525, wake_ok_after_outputs_us=7.682, wake_overshoot_pct=100
wake tt_rhigh pd_us=10: b0=8.6369e-07, b1=8.6369e-07, b2=8.6369e-07, b3=8.6369e-07, f0=8.637e-07, f1=8.637e-07, f2=8.637e-07, f3=8.637e-07, t_okfall=0.0012, t90=0.0012238, t60=0.0012158, t_ok=0.0012236, pd_ok_fall_us=0.011, wake_t90_us=13.772, wake_ok_us=13.565, wake_ok_after_outputs_us=7.777, wake_overshoot_pct=100
wake tt_rhigh pd_us=1000: b0=8.6369e-07, b1=8.6369e-07, b2=8.6369e-07, b3=8.6369e-07, f0=8.637e-07, f1=8.637e-07, f2=8.637e-07, f3=8.637e-07, t_okfall=0.0012, t90=0.0022095, t60=0.0022061, t_ok=0.0022135, pd_ok_fall_us=0.011, wake_t90_us=9.526, wake_ok_us=13.523, wake_ok_after_outputs_us=7.402, wake_overshoot_pct=100
wake sf_cold pd_us=1: b0=9.7614e-07, b1=9.7614e-07, b2=9.7614e-07, b3=9.7614e-07, f0=9.7614e-07, f1=9.7614e-07, f2=9.7614e-07, f3=9.7614e-07, t_okfall=0.0012, t90=0.001211, t60=0.0012081, t_ok=0.0012128, pd_ok_fall_us=0.012, wake_t90_us=10.025, wake_ok_us=11.816, wake_ok_after_outputs_us=4.681, wake_overshoot_pct=102.52
wake sf_cold pd_us=10: b0=9.7614e-07, b1=9.7614e-07, b2=9.7614e-07, b3=9.7614e-07, f0=9.7614e-07, f1=9.7614e-07, f2=9.7614e-07, f3=9.7614e-07, t_okfall=0.0012, t90=0.0012209, t60=0.001218, t_ok=0.0012226, pd_ok_fall_us=0.012, wake_t90_us=10.879, wake_ok_us=12.63, wake_ok_after_outputs_us=4.674, wake_overshoot_pct=102.08
wake sf_cold pd_us=1000: b0=9.7614e-07, b1=9.7614e-07, b2=9.7614e-07, b3=9.7614e-07, f0=9.7614e-07, f1=9.7614e-07, f2=9.7614e-07, f3=9.7614e-07, t_okfall=0.0012, t90=0.0022108, t60=0.0022081, t_ok=0.0022126, pd_ok_fall_us=0.012, wake_t90_us=10.812, wake_ok_us=12.602, wake_ok_after_outputs_us=4.541, wake_overshoot_pct=103.33
wake fs_cold pd_us=1: b0=1.0009e-06, b1=1.0009e-06, b2=1.0009e-06, b3=1.0009e-06, f0=1.0009e-06, f1=1.0009e-06, f2=1.0009e-06, f3=1.0009e-06, t_okfall=0.0012, t90=0.0012104, t60=0.0012084, t_ok=0.0012124, pd_ok_fall_us=0.012, wake_t90_us=9.444, wake_ok_us=11.364, wake_ok_after_outputs_us=4.008, wake_overshoot_pct=102.38
wake fs_cold pd_us=10: b0=1.0009e-06, b1=1.0009e-06, b2=1.0009e-06, b3=1.0009e-06, f0=1.0009e-06, f1=1.0009e-06, f2=1.0009e-06, f3=1.0009e-06, t_okfall=0.0012, t90=0.0012189, t60=0.0012169, t_ok=0.001221, pd_ok_fall_us=0.012, wake_t90_us=8.907, wake_ok_us=11.015, wake_ok_after_outputs_us=4.159, wake_overshoot_pct=102
wake fs_cold pd_us=1000: b0=1.0009e-06, b1=1.0009e-06, b2=1.0009e-06, b3=1.0009e-06, f0=1.0009e-06, f1=1.0009e-06, f2=1.0009e-06, f3=1.0009e-06, t_okfall=0.0012, t90=0.0022085, t60=0.0022065, t_ok=0.0022107, pd_ok_fall_us=0.012, wake_t90_us=8.485, wake_ok_us=10.703, wake_ok_after_outputs_us=4.204, wake_overshoot_pct=103.66
wake sf_hot pd_us=1: b0=9.7695e-07, b1=9.7695e-07, b2=9.7695e-07, b3=9.7695e-07, f0=9.7707e-07, f1=9.7707e-07, f2=9.7707e-07, f3=9.7707e-07, t_okfall=0.0012, t90=0.0012069, t60=0.0012065, t_ok=0.0012136, pd_ok_fall_us=0.01, wake_t90_us=5.882, wake_ok_us=12.591, wake_ok_after_outputs_us=7.059, wake_overshoot_pct=100.01
wake sf_hot pd_us=10: b0=9.7695e-07, b1=9.7695e-07, b2=9.7695e-07, b3=9.7695e-07, f0=9.7707e-07, f1=9.7707e-07, f2=9.7707e-07, f3=9.7707e-07, t_okfall=0.0012, t90=0.001216, t60=0.0012157, t_ok=0.0012226, pd_ok_fall_us=0.01, wake_t90_us=5.987, wake_ok_us=12.628, wake_ok_after_outputs_us=6.919, wake_overshoot_pct=100
wake sf_hot pd_us=1000: b0=9.7695e-07, b1=9.7695e-07, b2=9.7695e-07, b3=9.7695e-07, f0=9.7707e-07, f1=9.7707e-07, f2=9.7707e-07, f3=9.7707e-07, t_okfall=0.0012, t90=0.0022071, t60=0.002206, t_ok=0.0022131, pd_ok_fall_us=0.01, wake_t90_us=7.054, wake_ok_us=13.085, wake_ok_after_outputs_us=7.084, wake_overshoot_pct=100
wake fs_hot pd_us=1: b0=9.9845e-07, b1=9.9845e-07, b2=9.9845e-07, b3=9.9845e-07, f0=9.9847e-07, f1=9.9847e-07, f2=9.9847e-07, f3=9.9847e-07, t_okfall=0.0012, t90=0.0012071, t60=0.0012046, t_ok=0.0012124, pd_ok_fall_us=0.01, wake_t90_us=6.12, wake_ok_us=11.421, wake_ok_after_outputs_us=7.8, wake_overshoot_pct=100
wake fs_hot pd_us=10: b0=9.9845e-07, b1=9.9845e-07, b2=9.9845e-07, b3=9.9845e-07, f0=9.9847e-07, f1=9.9847e-07, f2=9.9847e-07, f3=9.9847e-07, t_okfall=0.0012, t90=0.0012159, t60=0.0012144, t_ok=0.0012216, pd_ok_fall_us=0.01, wake_t90_us=5.864, wake_ok_us=11.618, wake_ok_after_outputs_us=7.255, wake_overshoot_pct=100
wake fs_hot pd_us=1000: b0=9.9845e-07, b1=9.9845e-07, b2=9.9845e-07, b3=9.9845e-07, f0=9.9847e-07, f1=9.9847e-07, f2=9.9847e-07, f3=9.9847e-07, t_okfall=0.0012, t90=0.002206, t60=0.0022045, t_ok=0.0022116, pd_ok_fall_us=0.01, wake_t90_us=6.021, wake_ok_us=11.646, wake_ok_after_outputs_us=7.1, wake_overshoot_pct=100
wake tt pd_ramp=1: b0=2.8404e-09, b1=2.3162e-09, b2=2.309e-09, b3=2.3364e-09, f0=9.982e-07, f1=9.982e-07, f2=9.982e-07, f3=9.982e-07, t90=7.2658e-05, t60=6.5725e-05, t_ok=7.2023e-05, pd_ok_fall_us=0, wake_t90_us=12.658, wake_ok_us=12.023, wake_ok_after_outputs_us=6.2985, wake_overshoot_pct=100.01
wake ss_cold pd_ramp=1: b0=2.7971e-09, b1=2.4098e-09, b2=2.407e-09, b3=2.4067e-09, f0=8.4385e-07, f1=8.4385e-07, f2=8.4385e-07, f3=8.4385e-07, t90=7.1422e-05, t60=6.8735e-05, t_ok=7.4475e-05, pd_ok_fall_us=0, wake_t90_us=11.422, wake_ok_us=14.475, wake_ok_after_outputs_us=5.7407, wake_overshoot_pct=106.06
wake ff_hot pd_ramp=1: b0=-1.42e-08, b1=-1.4807e-08, b2=-1.4827e-08, b3=-1.496e-08, f0=1.1616e-06, f1=1.1616e-06, f2=1.1616e-06, f3=1.1616e-06, t90=7.1783e-05, t60=6.378e-05, t_ok=7.0118e-05, pd_ok_fall_us=0, wake_t90_us=11.783, wake_ok_us=10.118, wake_ok_after_outputs_us=6.3381, wake_overshoot_pct=100.01
wake ff_cold_rhigh pd_ramp=1: b0=3.1708e-09, b1=2.7081e-09, b2=2.7039e-09, b3=2.7013e-09, f0=8.4937e-07, f1=8.4937e-07, f2=8.4937e-07, f3=8.4937e-07, t90=6.7321e-05, t60=6.4705e-05, t_ok=7.165e-05, pd_ok_fall_us=0, wake_t90_us=7.3206, wake_ok_us=11.65, wake_ok_after_outputs_us=6.9451, wake_overshoot_pct=104.97
wake ss_cold_typ pd_ramp=1: b0=2.7971e-09, b1=2.4098e-09, b2=2.407e-09, b3=2.4067e-09, f0=9.8452e-07, f1=9.8452e-07, f2=9.8452e-07, f3=9.8452e-07, t90=7.0744e-05, t60=6.8248e-05, t_ok=7.2959e-05, pd_ok_fall_us=0, wake_t90_us=10.744, wake_ok_us=12.959, wake_ok_after_outputs_us=4.7118, wake_overshoot_pct=104.73
wake ss_cold_rlow pd_ramp=1: b0=2.7971e-09, b1=2.4098e-09, b2=2.407e-09, b3=2.4067e-09, f0=1.1753e-06, f1=1.1753e-06, f2=1.1753e-06, f3=1.1753e-06, t90=7.1205e-05, t60=6.9051e-05, t_ok=7.2717e-05, pd_ok_fall_us=0, wake_t90_us=11.205, wake_ok_us=12.717, wake_ok_after_outputs_us=3.666, wake_overshoot_pct=104.96
wake ff_hot_1v6 pd_ramp=1: b0=-2.0328e-08, b1=-2.0836e-08, b2=-2.0854e-08, b3=-2.0981e-08, f0=1.1659e-06, f1=1.1659e-06, f2=1.1659e-06, f3=1.1659e-06, t90=6.7858e-05, t60=6.6541e-05, t_ok=7.0458e-05, pd_ok_fall_us=0, wake_t90_us=7.8582, wake_ok_us=10.458, wake_ok_after_outputs_us=3.9177, wake_overshoot_pct=100
wake ff_hot_1v6_typ pd_ramp=1: b0=-2.0327e-08, b1=-2.0836e-08, b2=-2.0853e-08, b3=-2.098e-08, f0=9.9791e-07, f1=9.9791e-07, f2=9.9791e-07, f3=9.9791e-07, t90=6.8042e-05, t60=6.6548e-05, t_ok=7.1748e-05, pd_ok_fall_us=0, wake_t90_us=8.0423, wake_ok_us=11.748, wake_ok_after_outputs_us=5.1996, wake_overshoot_pct=100
wake ff_rhigh_1v6 pd_ramp=1: b0=2.5082e-09, b1=2.1324e-09, b2=2.1285e-09, b3=2.1275e-09, f0=8.5419e-07, f1=8.5419e-07, f2=8.5419e-07, f3=8.5419e-07, t90=6.9522e-05, t60=6.6741e-05, t_ok=7.2104e-05, pd_ok_fall_us=0, wake_t90_us=9.5221, wake_ok_us=12.104, wake_ok_after_outputs_us=5.3637, wake_overshoot_pct=103.29
wake tt_rlow pd_ramp=1: b0=2.8404e-09, b1=2.3161e-09, b2=2.3089e-09, b3=2.3364e-09, f0=1.1805e-06, f1=1.1805e-06, f2=1.1805e-06, f3=1.1805e-06, t90=6.8013e-05, t60=6.5784e-05, t_ok=7.0586e-05, pd_ok_fall_us=0, wake_t90_us=8.0134, wake_ok_us=10.586, wake_ok_after_outputs_us=4.802, wake_overshoot_pct=100.01
wake tt_rhigh pd_ramp=1: b0=2.8404e-09, b1=2.3162e-09, b2=2.309e-09, b3=2.3364e-09, f0=8.637e-07, f1=8.637e-07, f2=8.637e-07, f3=8.637e-07, t90=7.0631e-05, t60=6.6106e-05, t_ok=7.3641e-05, pd_ok_fall_us=0, wake_t90_us=10.631, wake_ok_us=13.641, wake_ok_after_outputs_us=7.5349, wake_overshoot_pct=100.01
wake sf_cold pd_ramp=1: b0=2.6951e-09, b1=2.3293e-09, b2=2.327e-09, b3=2.3202e-09, f0=9.7614e-07, f1=9.7614e-07, f2=9.7614e-07, f3=9.7614e-07, t90=7.0331e-05, t60=6.764e-05, t_ok=7.2229e-05, pd_ok_fall_us=0, wake_t90_us=10.331, wake_ok_us=12.229, wake_ok_after_outputs_us=4.5891, wake_overshoot_pct=105.88
wake fs_cold pd_ramp=1: b0=2.5244e-09, b1=2.0981e-09, b2=2.0932e-09, b3=2.1052e-09, f0=1.0009e-06, f1=1.0009e-06, f2=1.0009e-06, f3=1.0009e-06, t90=6.8822e-05, t60=6.6877e-05, t_ok=7.1078e-05, pd_ok_fall_us=0, wake_t90_us=8.8215, wake_ok_us=11.078, wake_ok_after_outputs_us=4.2015, wake_overshoot_pct=103.81
wake sf_hot pd_ramp=1: b0=1.7587e-09, b1=1.1865e-09, b2=1.178e-09, b3=1.187e-09, f0=9.7707e-07, f1=9.7707e-07, f2=9.7707e-07, f3=9.7707e-07, t90=6.795e-05, t60=6.5944e-05, t_ok=7.3254e-05, pd_ok_fall_us=0, wake_t90_us=7.9501, wake_ok_us=13.254, wake_ok_after_outputs_us=7.3097, wake_overshoot_pct=100
wake fs_hot pd_ramp=1: b0=-2.7779e-08, b1=-2.8512e-08, b2=-2.8538e-08, b3=-2.8593e-08, f0=9.9847e-07, f1=9.9847e-07, f2=9.9847e-07, f3=9.9847e-07, t90=6.6146e-05, t60=6.396e-05, t_ok=7.1715e-05, pd_ok_fall_us=0, wake_t90_us=6.1465, wake_ok_us=11.715, wake_ok_after_outputs_us=7.7554, wake_overshoot_pct=100
row iout_min, met on the schematic: 0.8438519 uA (at least 0.6) at ss_cold; 15 values from 0.84385 to 1.1804
row iout_max, met on the schematic: 1.180438 uA (at most 1.6) at tt_rlow; 15 values from 0.84385 to 1.1804
row drift, met on the schematic: 2.01333 % (at most 3) at ss_cold; 15 values from 0.98723 to 2.0133
row drift_stretch, missed on the schematic: 2.01333 % (at most 1.5) at ss_cold; 15 values from 0.98723 to 2.0133, 8 outside
row line, met on the schematic: 0.6483737 % (at most 2) at ss_cold; 15 values from 0.37128 to 0.64837
row phase_margin, met on the schematic: 82.01408 deg (at least 45) at ss_cold; 15 values from 82.014 to 84.844
row phase_margin_ptat, met on the schematic: 57.8436 deg (at least 45) at ff_hot; 15 values from 57.844 to 66.288
row startup_t90, met on the schematic: 10.41204 us (at most 20) at ss_cold vdd=1.6; 15 values from 8.6909 to 10.412
row startup_ok, met on the schematic: 23.53909 us (at most 30) at sf_hot vdd=1.6; 15 values from 20.261 to 23.539
row ok_after_outputs, met on the schematic: 2.74811 us (at least 0) at ss_cold_rlow vdd=1.6; 15 values from 2.7481 to 5.1626
row startup_t90_1v5, met on the schematic: 11.58192 us (at most 20) at ss_cold vdd=1.5; 15 values from 9.6081 to 11.582
row startup_ok_1v5, met on the schematic: 24.33797 us (at most 30) at ss_cold vdd=1.5; 15 values from 20.846 to 24.338
row supply_current, met on the schematic: 16.41278 uA (at most 24) at ff_hot; 15 values from 10.532 to 16.413
row vg_headroom, met on the schematic: 508.1168 mV (at least 150) at sf_cold; 15 values from 508.12 to 1536.7
row vcas_floor, met on the schematic: 0.4913411 V (at least 0.1) at sf_cold; 15 values from 0.49134 to 1.2041
row injector_off, met on the schematic: 6.175608e-05 mV (at most 50) at fs_hot; 15 values from 1.4806e-05 to 6.1756e-05
row ok_rise, met on the schematic: 81.78 % (at least 77, at most 83) at sf_hot; 15 values from 78.273 to 81.78
row ok_fall, met on the schematic: 76.59841 % (at least 72, at most 78) at sf_hot; 15 values from 73.51 to 76.598
row ok_edges, met on the schematic: 2 count (at most 2) at tt; 15 values from 2 to 2
row bias_present, met on the schematic: 38.90463 % (at most 60) at fs_hot; 15 values from 24.718 to 38.905
row pd_supply_typical, missed on the schematic: 74.36959 nA (at most 10) at fs_hot; 15 values from 0.72276 to 74.37, 4 outside
row pd_supply, met on the schematic: 74.36959 nA (at most 1000) at fs_hot; 15 values from 0.72276 to 74.37
row pd_output, met on the schematic: 0.006152355 nA (at most 1) at ff_hot; 15 values from 0.004 to 0.0061524
row pd_nodes, met on the schematic: 0 count (at most 0) at tt; 15 values from 0 to 0
row pd_ok_fall, met on the schematic: 0.013 us (at most 1) at ss_cold pd_us=1; 45 values from 0.009 to 0.013
row wake_t90, met on the schematic: 17.511 us (at most 20) at tt pd_us=1; 45 values from 5.864 to 17.511
row wake_ok, met on the schematic: 15.628 us (at most 30) at ss_cold pd_us=10; 45 values from 9.791 to 15.628
row wake_ok_after_outputs, met on the schematic: 3.738 us (at least 0) at ss_cold_rlow pd_us=10; 45 values from 3.738 to 7.8
row wake_overshoot, met on the schematic: 105.2546 % (at most 125) at ss_cold pd_us=1000; 45 values from 100 to 105.25
row wake_ramp_t90, met on the schematic: 12.65791 us (at most 20) at tt pd_ramp=1; 15 values from 6.1465 to 12.658
row wake_ramp_ok, met on the schematic: 14.47525 us (at most 30) at ss_cold pd_ramp=1; 15 values from 10.118 to 14.475
row wake_ramp_ok_after_outputs, met on the schematic: 3.66605 us (at least 0) at ss_cold_rlow pd_ramp=1; 15 values from 3.666 to 7.7554
row wake_ramp_overshoot, met on the schematic: 106.0562 % (at most 125) at ss_cold pd_ramp=1; 15 values from 100 to 106.06
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_2, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_1 and 16 more; runs in build/crossings/benches/spec
```

`signoff sim signoff/crossings.toml top --corner ss_cold_typ,ff_hot_1v6,sf_cold,fs_cold --samples 0`, exit status 0:

```
top ss_cold_typ: p0=9.8458e-07, p1=9.8458e-07, p2=9.8458e-07, p3=9.8458e-07, r0=8.5002e-05, f0=9.5002e-05, a0=9.8452e-07, q0=6.0948e-13..9.8452e-07, q1=6.7588e-13..9.8452e-07, q2=6.8071e-13..9.8452e-07, q3=6.8116e-13..9.8452e-07, r1=9.5002e-05, f1=0.000105, a1=9.8452e-07, r2=0.000105, f2=0.000115, a2=9.8452e-07, r3=0.000115, f3=0.000125, a3=9.8452e-07, r4=0.000125, f4=0.000135, a4=1.6372e-07, taps_ok=5, test_ok=1
top ff_hot_1v6: p0=1.1633e-06, p1=1.1633e-06, p2=1.1633e-06, p3=1.1633e-06, r0=8.5002e-05, f0=9.5002e-05, a0=1.1658e-06, q0=4.964e-13..1.1658e-06, q1=4.8817e-13..1.1658e-06, q2=4.875e-13..1.1658e-06, q3=4.8849e-13..1.1658e-06, r1=9.5002e-05, f1=0.000105, a1=1.1658e-06, r2=0.000105, f2=0.000115, a2=1.1658e-06, r3=0.000115, f3=0.000125, a3=1.1658e-06, r4=0.000125, f4=0.000135, a4=3.9487e-07, taps_ok=5, test_ok=1
top sf_cold: p0=9.7616e-07, p1=9.7616e-07, p2=9.7616e-07, p3=9.7616e-07, r0=8.5002e-05, f0=9.5002e-05, a0=9.7614e-07, q0=7.3534e-13..9.7615e-07, q1=7.3185e-13..9.7615e-07, q2=7.2081e-13..9.7615e-07, q3=7.1791e-13..9.7615e-07, r1=9.5002e-05, f1=0.000105, a1=9.7614e-07, r2=0.000105, f2=0.000115, a2=9.7614e-07, r3=0.000115, f3=0.000125, a3=9.7614e-07, r4=0.000125, f4=0.000135, a4=1.6373e-07, taps_ok=5, test_ok=1
top fs_cold: p0=1.001e-06, p1=1.001e-06, p2=1.001e-06, p3=1.001e-06, r0=8.5002e-05, f0=9.5002e-05, a0=1.0009e-06, q0=5.927e-13..1.0009e-06, q1=5.9836e-13..1.0009e-06, q2=6.0146e-13..1.0009e-06, q3=5.9835e-13..1.0009e-06, r1=9.5002e-05, f1=0.000105, a1=1.0009e-06, r2=0.000105, f2=0.000115, a2=1.0009e-06, r3=0.000115, f3=0.000125, a3=1.0009e-06, r4=0.000125, f4=0.000135, a4=1.6369e-07, taps_ok=5, test_ok=1
top ss_cold_typ pd=1: p0=4.0049e-12, p1=4.0047e-12, p2=4.0047e-12, p3=4.0047e-12, r0=8.5002e-05, f0=9.5002e-05, a0=6.8428e-12, q0=6.1114e-13..4.3004e-12, q1=6.7571e-13..4.4164e-12, q2=6.8049e-13..4.415e-12, q3=6.8073e-13..4.4153e-12, r1=9.5002e-05, f1=0.000105, a1=6.6217e-12, r2=0.000105, f2=0.000115, a2=6.6329e-12, r3=0.000115, f3=0.000125, a3=6.6325e-12, r4=0.000125, f4=0.000135, a4=5.4795e-12, taps_ok=0, test_ok=0
top ff_hot_1v6 pd=1: p0=4.6331e-12, p1=4.6329e-12, p2=4.6326e-12, p3=4.6337e-12, r0=8.5002e-05, f0=9.5002e-05, a0=-2.4658e-12, q0=4.9773e-13..4.5465e-12, q1=4.8902e-13..4.7977e-12, q2=4.8845e-13..4.7957e-12, q3=4.8933e-13..4.7952e-12, r1=9.5002e-05, f1=0.000105, a1=-2.7339e-12, r2=0.000105, f2=0.000115, a2=-2.7189e-12, r3=0.000115, f3=0.000125, a3=-2.7472e-12, r4=0.000125, f4=0.000135, a4=5.1885e-10, taps_ok=0, test_ok=0
top sf_cold pd=1: p0=3.9875e-12, p1=3.9878e-12, p2=3.9879e-12, p3=3.988e-12, r0=8.5002e-05, f0=9.5002e-05, a0=6.868e-12, q0=7.4095e-13..4.5901e-12, q1=7.3142e-13..4.5452e-12, q2=7.2124e-13..4.546e-12, q3=7.1734e-13..4.5413e-12, r1=9.5002e-05, f1=0.000105, a1=6.8326e-12, r2=0.000105, f2=0.000115, a2=6.849e-12, r3=0.000115, f3=0.000125, a3=6.8369e-12, r4=0.000125, f4=0.000135, a4=5.6359e-12, taps_ok=0, test_ok=0
top fs_cold pd=1: p0=3.9853e-12, p1=3.9852e-12, p2=3.9852e-12, p3=3.985e-12, r0=8.5002e-05, f0=9.5002e-05, a0=6.712e-12, q0=5.9336e-13..4.4524e-12, q1=6.0014e-13..4.4084e-12, q2=6.034e-13..4.3711e-12, q3=6.0026e-13..4.4065e-12, r1=9.5002e-05, f1=0.000105, a1=6.7701e-12, r2=0.000105, f2=0.000115, a2=6.8016e-12, r3=0.000115, f3=0.000125, a3=6.7638e-12, r4=0.000125, f4=0.000135, a4=6.1369e-12, taps_ok=0, test_ok=0
row function_typical, met on the schematic: 5 taps (at least 5) at ss_cold_typ; 4 values from 5 to 5
row function, met on the schematic: 5 taps (at least 5) at ss_cold_typ; 4 values from 5 to 5
row test_ok, met on the schematic: 1 flag (at least 1) at ss_cold_typ; 4 values from 1 to 1
row test_ok_pd, met on the schematic: 0 flag (at most 0) at ss_cold_typ pd=1; 4 values from 0 to 0
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_2, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__and2_1 and 16 more; runs in build/crossings/top/spec
```
