* eb_analog: core, mirror, ptat tap, comparator and steering cells

.subckt eb_analog VDD VSS IBIAS0 IBIAS1 IBIAS2 IBIAS3 ATEST SEL0 SEL1 SEL2 SEL3 SEL4 OK PD
xcore VDD VSS VG VG ITAIL PRESENT PD eb_core
xmirror VDD VSS VG I0 I1 I2 I3 IREP ICMPB ICMPV PD eb_mirror
xptat VDD VSS IPTAT PG PG ITAIL PD eb_ptat
xcmp VDD VSS ICMPB ICMPV IREP PRESENT OK eb_cmp
xmux VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 I0 I1 I2 I3 IPTAT IBIAS0 IBIAS1 IBIAS2 IBIAS3 ATEST eb_mux
.ends eb_analog
