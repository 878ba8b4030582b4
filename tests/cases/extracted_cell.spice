* a flat extraction of a two-resistor cell, in the form signoff extract writes
.subckt pair A B VSS
X0 A N1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=116.25
X1 N1 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=203
X2 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
C0 N1 VSS 1.2f
.ends
