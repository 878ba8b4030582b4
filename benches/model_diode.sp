* model_diode: VBE of one pnp unit of eb_core, emitter current forced, base and collector at VSS
* scripts/model.tcl includes the corner's header and fits n, Is0, xti and eg from the printed
* values; 12.5 nA and 100 nA bracket the core's Q8 units and Q1 (I_D is about 0.1 uA)

xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
ie 0 e dc 100n

.control
foreach t -45 27 90
  option temp = $t
  foreach i 12.5e-9 100e-9
    alter ie dc = $i
    op
    echo "diode $t $i"
    print v(e)
  end
end
.endc
.end
