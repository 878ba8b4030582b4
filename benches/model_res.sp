* model_res: R1 (three units and a 14 um piece) and R2 (four units) of eb_core, res_xhigh_po_tc W=1.41 L=116.25
* with its body at VSS, each at about its voltage in the core; scripts/model.tcl fits R0,
* tc1 and tc2 of each from the printed values

vr1 r1top 0 0.054
xr11 rc1 r1top 0 res_xhigh_po_tc W=1.41 L=116.25 mult=1 m=1
xr12 rc2 rc1 0 res_xhigh_po_tc W=1.41 L=116.25 mult=1 m=1
xr13 rc3 rc2 0 res_xhigh_po_tc W=1.41 L=116.25 mult=1 m=1
xr14 0 rc3 0 res_xhigh_po_tc W=1.41 L=14 mult=1 m=1

vr2 r2top 0 0.6
xr2a1 ra1 r2top 0 res_xhigh_po_tc W=1.41 L=116.25 mult=1 m=1
xr2a2 ra2 ra1 0 res_xhigh_po_tc W=1.41 L=116.25 mult=1 m=1
xr2a3 ra3 ra2 0 res_xhigh_po_tc W=1.41 L=116.25 mult=1 m=1
xr2a4 0 ra3 0 res_xhigh_po_tc W=1.41 L=116.25 mult=1 m=1

.control
foreach t -45 27 90
  option temp = $t
  op
  let r1 = -v(r1top) / i(vr1)
  let r2 = -v(r2top) / i(vr2)
  echo "res $t"
  print r1 r2
end
.endc
.end
