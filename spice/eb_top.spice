* eb_top: the analog blocks, the tester sequencer and the BIAS_OK buffer

.include eb_analog.spice
.include ../build/seq/eb_seq.spice

.subckt eb_top VDD VSS IBIAS0 IBIAS1 IBIAS2 IBIAS3 ATEST BIAS_OK TEST_EN TCK RST_N TEST_OK PD
xanalog VDD VSS IBIAS0 IBIAS1 IBIAS2 IBIAS3 ATEST SEL0 SEL1 SEL2 SEL3 SEL4 OK PDB eb_analog
xseq VDD VSS TCKB RSTB ENB BIAS_OK SEL0 SEL1 SEL2 SEL3 SEL4 DONE TEST_OK eb_seq
xbuf OK VSS VSS VDD VDD BIAS_OK sky130_fd_sc_hd__buf_2

* tester inputs: a slow tck edge reaches the flops as clock skew, so every pin is buffered
xtck TCK VSS VSS VDD VDD TCKB sky130_fd_sc_hd__clkbuf_2
xrst RST_N VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1
xen TEST_EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__buf_1
xpd PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__buf_1
.ends eb_top
