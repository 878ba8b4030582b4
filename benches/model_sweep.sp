* model_sweep: the Verilog-A model eb_bias from -40 to 85 C in 1 C steps into a 0.5 V sink
* scripts/records.tcl copies in model_params.spice, the card that the bench model fitted at a
* corner, and loads build/model/eb_bias.osdi from .spiceinit.
.include model_params.spice

nbias out 0 ebm
vl out 0 0.5

.control
let t = -40
while t le 85
  option temp = $&t
  op
  let iout = i(vl)
  echo "sweep $&t"
  print iout
  let t = t + 1
end
.endc
.end
