startup bench
*-----------------------------------------------------------------------
* startup.sp  bias start-up from a supply ramp
*-----------------------------------------------------------------------

.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/ota2.spice

*-----------------------------------------------------------------------
* Supply
*-----------------------------------------------------------------------

vdd  vdd  0  pwl(0 0 100u {vdd})

*-----------------------------------------------------------------------
* Circuit
*-----------------------------------------------------------------------

xdut  vdd 0 0 ib1 ib2 vcmo start  bias

* Both amplifiers load the sinks through their input mirrors, with their
* inputs at the virtual-ground level and their common-mode loops closed.
vsense1  load1  ib1  0
vsense2  load2  ib2  0
vvg      vg     0    pwl(0 0 100u 0.75)
xota1    vdd 0 0 load1 vcmo vdd 0 vg vg out1p out1n cm11 cm11 cm12 cm12  ota1
xota2    vdd 0 0 load2 vcmo vg vg out2p out2n cm21 cm21 cm22 cm22  ota2
cout1p   out1p  0  1p
cout1n   out1n  0  1p
cout2p   out2p  0  1p
cout2n   out2n  0  1p

* wires between blocks, and the chop divider's reset input on start
cw_ib1   ib1   0  10f
cw_ib2   ib2   0  10f
cw_vcmo  vcmo  0  10f
cw_start start 0  10f

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.control
set num_threads=1
save vdd ib1 ib2 vcmo start i(vdd) i(vsense1) i(vsense2)
tran 20n 160u 0 100n

let ib1_ua = i(vsense1)*1e6
let ib2_ua = i(vsense2)*1e6
let idd_ua = -i(vdd)*1e6
let last   = length(time) - 1

* final values
let ib1_end   = ib1_ua[last]
let ib2_end   = ib2_ua[last]
let vcmo_end  = v(vcmo)[last]
let idd_end   = idd_ua[last]
let start_end = v(start)[last]

* idd_ua includes both amplifiers, which hang on the same supply.
* start_v near 0 V shows that the start-up kick is off and that the chop
* divider's reset, which start drives, is released.
echo "ib1_ua = $&ib1_end"
echo "ib2_ua = $&ib2_end"
echo "vcmo_v = $&vcmo_end"
echo "idd_ua = $&idd_end"
echo "start_v = $&start_end"

* Anything under a quarter of the nominal sink current is taken as a
* reference that never started. Such a reference fails the row rather
* than voiding the run, with the 60 us left after the ramp as a lower
* bound on its settling time.
if ib1_end lt 0.0625 or ib2_end lt 0.0625 or vcmo_end lt 0.4*v(vdd)[last]
  echo "The bias did not start"
  let settle = (time[last] - 100u)*1e6
  echo "settle_us = $&settle"
  quit
end

* settling to 1 %
* Each time is the last saved point still outside 1 %, so it reads late by
* at most one 100 ns step. The run starts from 0 V, so every output is
* outside at t = 0 and the search can't come back empty.
let outside = abs(ib1_ua/ib1_end - 1) gt 0.01
let outside = outside or abs(ib2_ua/ib2_end - 1) gt 0.01
let outside = outside or abs(v(vcmo)/vcmo_end - 1) gt 0.01
let t_settled = vecmax(outside*time)
if t_settled le 0
  echo "Error: no output was ever outside 1 % of its final value"
  quit
end

* Settling must end 20 us before the run does, so that the final values
* above are settled ones. A later end still fails the row, since the
* time it gives is then a lower bound of at least 40 us.
if t_settled gt 140u
  echo "The bias has not settled by 140 us"
end
let settle = (t_settled - 100u)*1e6
if settle lt 0
  let settle = 0
end
echo "settle_us = $&settle"

* supply at which ib1 first reaches half its final value
let below = ib1_ua lt 0.5*ib1_end
let start_vdd = vecmin(v(vdd) + 10*below)
echo "start_vdd_v = $&start_vdd"
.endc
.end
