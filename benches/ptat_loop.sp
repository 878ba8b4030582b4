* ptat_loop: loop gain of the PTAT tap's OTA loop, opened between GO and GATE, by double injection
* the neighbours as signoff extracts them, with the kit's resistor as in this configuration
.include ../build/extracted/eb_core.spice
.include ../build/extracted/eb_mirror.spice
.include ../build/extracted/eb_mux.spice
.param vdd=1.8

vsup vdd 0 {vdd}

* the tap's next stages: its output into the steering cell, its tail copies into the core's OTA
xptat vdd 0 iptat pg pgo itail pd eb_ptat
xcore vdd 0 vg vg itail present pd eb_core
xmirror vdd 0 vg i0 i1 i2 i3 irep icmpb icmpv pd eb_mirror
.include pd_low.spice
xmux vdd 0 0 0 0 0 0 i0 i1 i2 i3 iptat ibias0 ibias1 ibias2 ibias3 atest eb_mux

.include outputs.spice
vorep irep 0 0.5
vocmpb icmpb 0 0.5
vocmpv icmpv 0 0.5

* expected difference of VBE, kT/q ln 8 at the corner's temperature
bvt vt 0 v = 8.617333e-5 * (temper + 273.15) * ln(8)

* probes: vptat in series from the OTA output to the gates, iptatinj into the OTA output
vptat pg pgo dc 0 ac 1
iptatinj 0 pgo dc 0 ac 0

.control
op
* a false state of the tap shows as its gate at the supply, b - e8 (its current times rp)
* near zero or past 0.2 V, or a - e8 far under vt ln 8 (41.8 mV at -40 C); a - b is left out,
* since the tap's ota offset reaches a few mV
let ptat_ok = (v(vdd) - v(pg) gt 0.2) & (v(xptat.b) - v(xptat.e8) gt 0.01) & (v(xptat.b) - v(xptat.e8) lt 0.2) & (v(xptat.a) - v(xptat.e8) gt 0.02)
let dvbe_mv = (v(xptat.a) - v(xptat.e8)) * 1000
let dvbe_err_pct = (v(xptat.a) - v(xptat.e8)) / v(vt) * 100 - 100
print ptat_ok dvbe_mv dvbe_err_pct v(xptat.a) v(xptat.b) v(pg) i(vl0)

ac dec 40 1 1g
alter vptat acmag = 0
alter iptatinj acmag = 1
ac dec 40 1 1g

* middlebrook: t = (tv ti - 1) / (tv + ti + 2)
let tv = -ac1.v(pgo) / ac1.v(pg)
let ix = -ac2.i(vptat)
let ti = -(ix - 1) / ix
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb = 0 fall = 1
meas ac ph find tph at = ugf
let pm_ptat_deg = 180 + ph
if op1.ptat_ok = 0
  let pm_ptat_deg = 0
end

let dc_gain_db = tdb[0]
let ugf_khz = ugf / 1000
print pm_ptat_deg dc_gain_db ugf_khz
.endc
.end
