* lstb: loop gain of the core's OTA loop and of the PTAT tap's loop, by double injection
.include ../spice/eb_analog.spice
.param vdd=1.8

vsup vdd 0 {vdd}

* the blocks of eb_analog, each loop opened between its OTA output and the gates it drives
xcore vdd 0 vg vgo itail present pd eb_core
xmirror vdd 0 vg i0 i1 i2 i3 irep icmpb icmpv pd eb_mirror
xptat vdd 0 iptat pg pgo itail pd eb_ptat
.include pd_low.spice
xcmp vdd 0 icmpb icmpv irep present ok eb_cmp
xmux vdd 0 0 0 0 0 0 i0 i1 i2 i3 iptat ibias0 ibias1 ibias2 ibias3 atest eb_mux
xload ok 0 0 vdd vdd okb sky130_fd_sc_hd__buf_2

.include outputs.spice

* probes: vcore and vptat in series, icore and iptatinj into the driver side
vcore vg vgo dc 0 ac 1
icore 0 vgo dc 0 ac 0
vptat pg pgo dc 0 ac 0
iptatinj 0 pgo dc 0 ac 0

.control
op
* a false state shows as va under the release level, the injector on or the ota at a rail;
* va - vb is left out, since the ota's own offset reaches several mV
let core_ok = (v(xcore.va) - v(xcore.vref) gt 0.005) & (v(xcore.inj) lt 0.1) & (v(vg) gt 0.1) & (v(vdd) - v(vg) gt 0.1) & (i(vl0) gt 0.3u)
* a false state of the tap shows as its gate at the supply, b - e8 (its current times rp)
* near zero or past 0.2 V, or a - e8 far under vt ln 8 (41.8 mV at -40 C); a - b is left out,
* since the tap's ota offset reaches a few mV
let ptat_ok = (v(vdd) - v(pg) gt 0.2) & (v(xptat.b) - v(xptat.e8) gt 0.01) & (v(xptat.b) - v(xptat.e8) lt 0.2) & (v(xptat.a) - v(xptat.e8) gt 0.02)
if op1.ptat_ok = 0
  echo "ptat tap not at its operating point"
end
print core_ok ptat_ok

* one injection a pass: the tap's loop crosses near the core's and reaches the core's
* ota through itail, so a shared pass would read the core's margin some 10 deg low
ac dec 40 1 1g
alter vcore acmag = 0
alter icore acmag = 1
ac dec 40 1 1g
alter icore acmag = 0
alter vptat acmag = 1
ac dec 40 1 1g
alter vptat acmag = 0
alter iptatinj acmag = 1
ac dec 40 1 1g

* middlebrook: t = (tv ti - 1) / (tv + ti + 2)
let tv = -ac1.v(vgo) / ac1.v(vg)
let ix = -ac2.i(vcore)
let ti = -(ix - 1) / ix
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb = 0 fall = 1
meas ac ph find tph at = ugf
let pm_deg = 180 + ph
if op1.core_ok = 0
  let pm_deg = 0
end

let tvp = -ac3.v(pgo) / ac3.v(pg)
let ixp = -ac4.i(vptat)
let tip = -(ixp - 1) / ixp
let tp = (tvp * tip - 1) / (tvp + tip + 2)
let tpdb = db(tp)
let tpph = 180 / pi * cph(tp)
meas ac ugfp when tpdb = 0 fall = 1
meas ac php find tpph at = ugfp
let pm_ptat_deg = 180 + php
if op1.ptat_ok = 0
  let pm_ptat_deg = 0
end

let dc_gain_db = tdb[0]
let dc_gain_ptat_db = tpdb[0]
print pm_deg pm_ptat_deg dc_gain_db dc_gain_ptat_db
.endc
.end
