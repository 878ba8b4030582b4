* model_va: the Verilog-A model eb_bias against temperature into a 0.5 V sink
* scripts/model.tcl writes model_params.spice (the .model card ebm of eb_bias, with the
* parameters fitted at the corner) and loads build/model/eb_bias.osdi from .spiceinit.
.include model_params.spice

nbias out 0 ebm
vl out 0 0.5

.control
foreach t 27 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp = $t
  op
  let iout = i(vl)
  echo "model $t"
  print iout
end
.endc
.end
