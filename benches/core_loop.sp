* core_loop: loop gain of the drawn core's OTA loop, opened between VGO and VG, by double injection
.include ../build/xschem/eb_mirror.spice
.include ../build/xschem/eb_ptat.spice
.param vdd=1.8

vsup vdd 0 {vdd}

* the core with its own output mirror as the load of VG, and its OTA tail from the PTAT tap
xcore vdd 0 vg vgo itail present pd eb_core
xmirror vdd 0 vg i0 i1 i2 i3 irep icmpb icmpv pd eb_mirror
xptat vdd 0 iptat pg pg itail pd eb_ptat
.include pd_low.spice

* the mirror's outputs sunk into 0.5 V
vo0 i0 0 0.5
vo1 i1 0 0.5
vo2 i2 0 0.5
vo3 i3 0 0.5
vorep irep 0 0.5
vocmpb icmpb 0 0.5
vocmpv icmpv 0 0.5
voptat iptat 0 0.5

* the kit's res_xhigh_po, which the extraction keeps, let the operating point at ff_hot settle
* on a false solution with the core off and vb above the supply; the search starts from the
* released injector, and core_ok still rejects a point that is not the real one
.nodeset v(xcore.inj)=0

* probes: vcore in series from the OTA output to the gates, icore into the OTA output
vcore vg vgo dc 0 ac 1
icore 0 vgo dc 0 ac 0

.control
op
* a false state shows as va under the release level, the injector on or the ota at a rail;
* va - vb is left out, since the ota's own offset reaches several mV
let core_ok = (v(xcore.va) - v(xcore.vref) gt 0.005) & (v(xcore.inj) lt 0.1) & (v(vg) gt 0.1) & (v(vdd) - v(vg) gt 0.1) & (i(vo0) gt 0.3u)
print core_ok v(xcore.va) v(xcore.vb) v(xcore.vref) v(xcore.inj) v(vg)

ac dec 40 1 1g
alter vcore acmag = 0
alter icore acmag = 1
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

let dc_gain_db = tdb[0]
print pm_deg dc_gain_db
.endc
.end
