* top: the whole circuit in tester mode, every tap read through ATEST
.include ../spice/eb_top.spice
.param vdd=1.8
.param pd=0

* supply, then reset, then tester mode on a 100 kHz clock with 2 ns edges
vsup vsrc 0 pwl 0 0 10u {vdd}
rsup vsrc vdd 1
vrst rsrc 0 pwl 0 0 20u 0 20.1u {vdd}
rrst rsrc rst_n 1k
* 2 ns edges; the collinear corners through and after each edge are breakpoints,
* which keep the time step short while the flops switch
vtck tsrc 0 pwl(0n 0 5000n 0 5000.5n {vdd*0.25} 5001n {vdd*0.5} 5001.5n {vdd*0.75} 5002n {vdd}
+ 5003n {vdd} 5004n {vdd} 5006n {vdd} 5010n {vdd} 5020n {vdd} 10000n {vdd}
+ 10000.5n {vdd*0.75} 10001n {vdd*0.5} 10001.5n {vdd*0.25} 10002n 0
+ 10003n 0 10004n 0 10006n 0 10010n 0 10020n 0 15000n 0) r=5000n
rtck tsrc tck 1k
ven esrc 0 pwl 0 0 60u 0 60.1u {vdd}
ren esrc test_en 1k
* power-down, held for the whole run where pd is 1
vpd pdsrc 0 {pd * vdd}
rpd pdsrc pd 1k

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest bias_ok test_en tck rst_n test_ok pd eb_top

.include outputs.spice
cok bias_ok 0 1p
ctok test_ok 0 1p

* with the default trtol a step can jump a whole clock edge, and the flops of the
* shift register then settle from the solver's guess rather than their own delays
.option trtol=1
.tran 0.1u 175u

.control
run
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2

* pin currents before tester mode
meas tran p0 avg i(vl0) from=45u to=55u
meas tran p1 avg i(vl1) from=45u to=55u
meas tran p2 avg i(vl2) from=45u to=55u
meas tran p3 avg i(vl3) from=45u to=55u

set taps = 0
foreach k 0 1 2 3 4
  meas tran r$k when v(xdut.sel$k) = vhalf rise = 1
  meas tran f$k when v(xdut.sel$k) = vhalf fall = 1
  let from = (r$k + f$k) / 2
  let to = f$k - 0.2u
  meas tran a$k avg i(vat) from = $&from to = $&to
  meas tran q0 avg i(vl0) from = $&from to = $&to
  meas tran q1 avg i(vl1) from = $&from to = $&to
  meas tran q2 avg i(vl2) from = $&from to = $&to
  meas tran q3 avg i(vl3) from = $&from to = $&to
  if $k = 4
    let good = (a$k gt 0.1u) & (a$k lt 0.6u)
  else
    let good = (a$k gt 0.6u) & (a$k lt 1.6u) & (abs(a$k - p$k) lt 0.02 * p$k)
  end
  foreach j 0 1 2 3
    if $j ne $k
      let good = good & (abs(q$j - p$j) lt 0.02 * p$j)
    end
  end
  let atap = a$k
  echo "tap $k: atest $&atap A, good $&good"
  if good
    let count = $taps + 1
    set taps = "$&count"
  end
end
let taps_ok = $taps
let test_ok = v(test_ok)[length(v(test_ok)) - 1] gt vhalf
print taps_ok test_ok
.endc
.end
