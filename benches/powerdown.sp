powerdown bench
*-----------------------------------------------------------------------
* powerdown.sp  power-down currents, wake-up and DAC edges
*-----------------------------------------------------------------------

.include ../circuits/bias.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/dac_driver.spice
.include modulator_numerics.spice

* KLU loses Newton convergence on the nodes that float in power-down and
* takes over forty iterations a step there, so this bench solves with Sparse.
.option sparse

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------

* The modulator bench's ramp and source impedances, with each block on
* its own zero-volt source below the common node
vsupply     vdd_source   0  pwl(0 0 10u {vdd})
rsupply     vdd_source   vdd   2
vrefsource  vref_source  0  pwl(0 0 10u {vref})
rref        vref_source  vref  20

vbias       vdd  vdd_bias    0
vota1       vdd  vdd_ota1    0
vota2       vdd  vdd_ota2    0
vdriver     vdd  vdd_driver  0

*-----------------------------------------------------------------------
* Power-down, latch outputs and inputs
*-----------------------------------------------------------------------

* pd follows the supply up and falls at 40 us
vpd         pd_source    0  pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0)
rpd         pd_source    pd    1k

* The latch holds q high through power-down, which would leave dp at
* vref. After the wake-up q and qb toggle twice for the DAC edges.
vq          q_source     0  pwl(0 0 10u {vdd} 50u {vdd} 50.0002u 0
+                               51u 0 51.0002u {vdd})
vqb         qb_source    0  pwl(0 0 50u 0 50.0002u {vdd}
+                               51u {vdd} 51.0002u 0)
rq          q_source     q     1k
rqb         qb_source    qb    1k

vinp        inp_source   0  pwl(0 0 10u {vcm+0.15})
vinn        inn_source   0  pwl(0 0 10u {vcm-0.15})
rinp        inp_source   inp   1k
rinn        inn_source   inn   1k

*-----------------------------------------------------------------------
* Blocks, wired as in the top level
*-----------------------------------------------------------------------

xbias   vdd_bias    0 pd ib1 ib2 vcmo start                    bias
vib1    ibias1      ib1 0
xint1   vdd_ota1    0 pd ibias1 vcmo vdd 0 inp inn dp dn x1p x1n  integrator1
xint2   vdd_ota2    0 pd ib2 vcmo x1p x1n dp dn x2p x2n           integrator2
xdac    vdd_driver  0 vref pd q qb dp dn dout                  dac_driver

cw_inp    inp    0  10f
cw_inn    inn    0  10f
cw_ib1    ib1    0  10f
cw_ib2    ib2    0  10f
cw_vcmo   vcmo   0  10f
cw_start  start  0  10f
cw_pd     pd     0  10f
cw_x1p    x1p    0  10f
cw_x1n    x1n    0  10f
cw_x2p    x2p    0  10f
cw_x2n    x2n    0  10f
cw_q      q      0  10f
cw_qb     qb     0  10f
cw_dp     dp     0  10f
cw_dn     dn     0  10f
cw_dout   dout   0  10f
cload     dout   0  20f

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.csparam supply_v = {vdd}

.control
set num_threads=1
save pd q qb dp dn dout start vref i(vsupply) i(vrefsource) i(vbias)
+    i(vota1) i(vota2) i(vdriver) i(vinp) i(vinn) i(vib1)
tran 1n 52u 0 $&max_step

*-----------------------------------------------------------------------
* Power-down, 30 to 39 us
*-----------------------------------------------------------------------

meas tran supply_a  avg i(vsupply)    from=30u to=39u
meas tran vref_a    avg i(vrefsource) from=30u to=39u
meas tran bias_a    avg i(vbias)      from=30u to=39u
meas tran ota1_a    avg i(vota1)      from=30u to=39u
meas tran ota2_a    avg i(vota2)      from=30u to=39u
meas tran driver_a  avg i(vdriver)    from=30u to=39u
meas tran inp_a     avg i(vinp)       from=30u to=39u
meas tran inn_a     avg i(vinn)       from=30u to=39u
meas tran dp_off    avg v(dp)         from=30u to=39u
meas tran dn_off    avg v(dn)         from=30u to=39u
meas tran dout_off  avg v(dout)       from=30u to=39u
meas tran start_off avg v(start)      from=30u to=39u

* A source's current flows into its + node, so the supplies and the
* input sources read negative for a current into the circuit.
let pd_supply_na = -1e9*(supply_a + vref_a)
let pd_vref_na   = -1e9*vref_a
let pd_bias_na   = 1e9*bias_a
let pd_ota1_na   = 1e9*ota1_a
let pd_ota2_na   = 1e9*ota2_a
let pd_driver_na = 1e9*driver_a
let pd_inp_na    = -1e9*inp_a
let pd_inn_na    = -1e9*inn_a
let pd_dp_v      = dp_off
let pd_dn_v      = dn_off
let pd_dout_v    = dout_off
let pd_start_v   = start_off
echo "pd_supply_na = $&pd_supply_na"
echo "pd_vref_na = $&pd_vref_na"
echo "pd_bias_na = $&pd_bias_na"
echo "pd_ota1_na = $&pd_ota1_na"
echo "pd_ota2_na = $&pd_ota2_na"
echo "pd_driver_na = $&pd_driver_na"
echo "pd_inp_na = $&pd_inp_na"
echo "pd_inn_na = $&pd_inn_na"
echo "pd_dp_v = $&pd_dp_v"
echo "pd_dn_v = $&pd_dn_v"
echo "pd_dout_v = $&pd_dout_v"
echo "pd_start_v = $&pd_start_v"

*-----------------------------------------------------------------------
* Wake-up from pd falling at 40 us
*-----------------------------------------------------------------------

* ib1 is taken as settled 8 to 10 us after the edge, about ten times the
* slowest wake-up. start_high_ns is the reset pulse that the chop divider
* sees on start, 0 if start never rises past half the supply.
let half       = supply_v/2
let t_pd       = -1
let t_ib1      = -1
let start_peak = -1
let start_high = -1
meas tran t_pd when v(pd)=$&half fall=1
meas tran start_high trig v(start) val=$&half rise=1 td=$&t_pd targ v(start) val=$&half fall=1 td=$&t_pd
meas tran ib1_a avg i(vib1) from=48u to=50u
let ib1_90 = 0.9*ib1_a
meas tran t_ib1 when i(vib1)=$&ib1_90 rise=1 td=$&t_pd
meas tran start_peak max v(start) from=$&t_pd to=48u
meas tran start_on find v(start) at=50u
meas tran on_a avg i(vsupply) from=48u to=50u
meas tran dp_on find v(dp) at=50u
meas tran dn_on find v(dn) at=50u
if t_pd lt 0 or t_ib1 lt 0
  echo "Error: pd edge or ib1 rise not found"
  quit
end
let wake_ib1_us   = 1e6*(t_ib1 - t_pd)
let ib1_ua        = 1e6*ib1_a
let start_peak_v  = start_peak
let start_high_ns = 1e9*start_high*(start_high gt 0)
let start_on_v    = start_on
let on_supply_ua  = -1e6*on_a
let on_dp_v       = dp_on
let on_dn_v       = dn_on
echo "wake_ib1_us = $&wake_ib1_us"
echo "ib1_ua = $&ib1_ua"
echo "start_peak_v = $&start_peak_v"
echo "start_high_ns = $&start_high_ns"
echo "start_on_v = $&start_on_v"
echo "on_supply_ua = $&on_supply_ua"
echo "on_dp_v = $&on_dp_v"
echo "on_dn_v = $&on_dn_v"

*-----------------------------------------------------------------------
* DAC edges from the q and qb crossing
*-----------------------------------------------------------------------

* each delay from trig and targ, since a time near 50 us read back alone
* keeps only about 10 ps of resolution
let dp_fall = -1
let dn_rise = -1
let dp_rise = -1
let dn_fall = -1
meas tran vref_at find v(vref) at=50u
let vref_half = vref_at/2
let q_diff = v(q) - v(qb)
meas tran dp_fall trig q_diff val=0 cross=1 td=49.9u targ v(dp) val=$&vref_half fall=1 td=49.9u
meas tran dn_rise trig q_diff val=0 cross=1 td=49.9u targ v(dn) val=$&vref_half rise=1 td=49.9u
meas tran dp_rise trig q_diff val=0 cross=1 td=50.9u targ v(dp) val=$&vref_half rise=1 td=50.9u
meas tran dn_fall trig q_diff val=0 cross=1 td=50.9u targ v(dn) val=$&vref_half fall=1 td=50.9u
if dp_fall lt 0 or dn_rise lt 0 or dp_rise lt 0 or dn_fall lt 0
  echo "Error: DAC edge not found"
  quit
end
let dp_rise_ps = 1e12*dp_rise
let dp_fall_ps = 1e12*dp_fall
let dn_rise_ps = 1e12*dn_rise
let dn_fall_ps = 1e12*dn_fall
echo "dp_rise_ps = $&dp_rise_ps"
echo "dp_fall_ps = $&dp_fall_ps"
echo "dn_rise_ps = $&dn_rise_ps"
echo "dn_fall_ps = $&dn_fall_ps"
.endc

.end
