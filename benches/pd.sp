* pd: eb_top in power-down with TEST_EN low and TCK stopped: supply and output currents, and the nodes that must rest at a rail
.include ../spice/eb_top.spice
.param vdd=1.8

* the operating point takes each source's dc value: supply up, PD high, the sequencer held in
* reset; the transient ramps the supply with PD low, raises PD at 100 us and runs on to 1.1 ms
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsrc vdd 1
vpd pdsrc 0 dc {vdd} pwl(0 0 100u 0 100.01u {vdd})
rpd pdsrc pd 1k
vrst rsrc 0 dc 0 pwl(0 0 20u 0 20.1u {vdd})
rrst rsrc rst_n 1k
vtck tsrc 0 0
rtck tsrc tck 1k
ven esrc 0 0
ren esrc test_en 1k

xdut vdd 0 ibias0 ibias1 ibias2 ibias3 atest bias_ok test_en tck rst_n test_ok pd eb_top

.include outputs.spice
cok bias_ok 0 1p
ctok test_ok 0 1p

.control
* nodes that set a current, by the rail where each must rest in power-down
set low = ( xcore.inj xcore.son xcore.detn itail xptat.kick xptat.sense xptat.nb xmirror.nb present )
set high = ( xcore.so xcore.det xptat.d1 xmirror.vcas pg vg )

op
let idd_op = -i(vsup)
let iout = abs(i(vl0))
let next = abs(i(vl1))
let iout = next * (next gt iout) + iout * (next le iout)
let next = abs(i(vl2))
let iout = next * (next gt iout) + iout * (next le iout)
let next = abs(i(vl3))
let iout = next * (next gt iout) + iout * (next le iout)
let off = 0
foreach node $low
  let away = abs(v(xdut.xanalog.$node))
  if away gt 0.05
    let off = off + 1
    echo "operating point: $node stands $&away V above VSS"
  end
end
foreach node $high
  let away = abs(v(vdd) - v(xdut.xanalog.$node))
  if away gt 0.05
    let off = off + 1
    echo "operating point: $node stands $&away V below VDD"
  end
end
set idd_op = "$&idd_op"
set iout_op = "$&iout"
set off_op = "$&off"

tran 0.5u 1.1m
let last = length(time) - 1
let t_end = time[last]
let t_from = t_end - 10u
meas tran idd_tran avg i(vsup) from=t_from to=t_end
meas tran l0 avg i(vl0) from=t_from to=t_end
meas tran l1 avg i(vl1) from=t_from to=t_end
meas tran l2 avg i(vl2) from=t_from to=t_end
meas tran l3 avg i(vl3) from=t_from to=t_end
let iout = abs(l0)
let next = abs(l1)
let iout = next * (next gt iout) + iout * (next le iout)
let next = abs(l2)
let iout = next * (next gt iout) + iout * (next le iout)
let next = abs(l3)
let iout = next * (next gt iout) + iout * (next le iout)
let off = 0
foreach node $low
  let away = abs(v(xdut.xanalog.$node)[last])
  if away gt 0.05
    let off = off + 1
    echo "after 1 ms: $node stands $&away V above VSS"
  end
end
foreach node $high
  let away = abs(v(vdd)[last] - v(xdut.xanalog.$node)[last])
  if away gt 0.05
    let off = off + 1
    echo "after 1 ms: $node stands $&away V below VDD"
  end
end

* each figure is the larger of the two states
let pd_supply_op_na = $idd_op * 1e9
let pd_supply_tran_na = -idd_tran * 1e9
let pd_supply_na = pd_supply_op_na * (pd_supply_op_na ge pd_supply_tran_na) + pd_supply_tran_na * (pd_supply_op_na lt pd_supply_tran_na)
let iout_op = $iout_op
let pd_output_na = 1e9 * (iout_op * (iout_op ge iout) + iout * (iout_op lt iout))
let off_op = $off_op
let pd_nodes = off_op * (off_op ge off) + off * (off_op lt off)
print pd_supply_na pd_supply_op_na pd_supply_tran_na pd_output_na pd_nodes
.endc
.end
