chop_residual bench
*-----------------------------------------------------------------------
* chop_residual.sp  first integrator's DC error with the chopper running
*-----------------------------------------------------------------------

.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/bias.spice
.include ../circuits/chop_divider.spice
.include ../circuits/dac_driver.spice
.include ../circuits/quantizer.spice
.include modulator_numerics.spice

* level 0.25 drives the DAC with the loop's 16-period pattern at a
* quarter of full scale, level 0 with alternating bits
.param level   = 0.25
.param chop_on = 1

*-----------------------------------------------------------------------
* Supplies and mode pins
*-----------------------------------------------------------------------

vsupply     vdd_source   0  pwl(0 0 10u {vdd})
rsupply     vdd_source   vdd   2
vrefsource  vref_source  0  pwl(0 0 10u {vref})
rref        vref_source  vref  20
cref        vref         0     1n

vpd         pd_source    0  pwl(0 0 10u {vdd} 15u {vdd} 15.001u 0)
rpd         pd_source    pd    1k
vchop       chop_source  0  pwl(0 0 10u {vdd*chop_on})
rchop       chop_source  chop  1k

vclock      clk_source   0  pulse(0 {vdd} 12u 1n 1n 487.28n 976.5625n)
rclock      clk_source   clk   1k

*-----------------------------------------------------------------------
* Input with a proportional servo
*-----------------------------------------------------------------------

* The input takes back x1 less x1_hold, which closes a first-order loop
* with R1 C1 / 1 as its time constant. Over whole chop periods the net
* current into the virtual grounds is then zero, so the mean of x1 less
* x1_hold is the first integrator's DC error referred to its input.
* x1_hold = -0.19 V holds x1 where the loop holds it at a quarter-scale
* input, -(R2 / Rd2) * 0.25 * vref, since x2's integrator balances x1
* against its own DAC.
.param servo   = 1
.param x1_hold = 0
vincm       incm         0  pwl(0 0 10u {vcm})
binp        inp_source   0  v = v(incm) + {level*vref/2} - {servo/2}*(v(x1p) - v(x1n) - {x1_hold})
binn        inn_source   0  v = v(incm) - {level*vref/2} + {servo/2}*(v(x1p) - v(x1n) - {x1_hold})
rinp        inp_source   inp   1k
rinn        inn_source   inn   1k

*-----------------------------------------------------------------------
* DAC bits
*-----------------------------------------------------------------------

* One bit a clock period, 15 ns after the rising edge as the retiming
* latch gives it
vq_quarter q_quarter 0 pwl(
+ 0.0000n {vdd}  15.0000n {vdd}  15.1000n {vdd}  991.5625n {vdd}
+ 991.6625n 0  1968.1250n 0  1968.2250n 0  2944.6875n 0
+ 2944.7875n {vdd}  3921.2500n {vdd}  3921.3500n {vdd}  4897.8125n {vdd}
+ 4897.9125n {vdd}  5874.3750n {vdd}  5874.4750n 0  6850.9375n 0
+ 6851.0375n {vdd}  7827.5000n {vdd}  7827.6000n 0  8804.0625n 0
+ 8804.1625n {vdd}  9780.6250n {vdd}  9780.7250n {vdd}  10757.1875n {vdd}
+ 10757.2875n 0  11733.7500n 0  11733.8500n {vdd}  12710.3125n {vdd}
+ 12710.4125n 0  13686.8750n 0  13686.9750n {vdd}  14663.4375n {vdd}
+ 14663.5375n {vdd}  15640.0000n {vdd}
+ ) r=15n td=12u
vqb_quarter qb_quarter 0 pwl(
+ 0.0000n 0  15.0000n 0  15.1000n 0  991.5625n 0
+ 991.6625n {vdd}  1968.1250n {vdd}  1968.2250n {vdd}  2944.6875n {vdd}
+ 2944.7875n 0  3921.2500n 0  3921.3500n 0  4897.8125n 0
+ 4897.9125n 0  5874.3750n 0  5874.4750n {vdd}  6850.9375n {vdd}
+ 6851.0375n 0  7827.5000n 0  7827.6000n {vdd}  8804.0625n {vdd}
+ 8804.1625n 0  9780.6250n 0  9780.7250n 0  10757.1875n 0
+ 10757.2875n {vdd}  11733.7500n {vdd}  11733.8500n 0  12710.3125n 0
+ 12710.4125n {vdd}  13686.8750n {vdd}  13686.9750n 0  14663.4375n 0
+ 14663.5375n 0  15640.0000n 0
+ ) r=15n td=12u
vq_zero q_zero 0 pwl(
+ 0.0000n 0  15.0000n 0  15.1000n {vdd}  991.5625n {vdd}
+ 991.6625n 0  1968.1250n 0
+ ) r=15n td=12u
vqb_zero qb_zero 0 pwl(
+ 0.0000n {vdd}  15.0000n {vdd}  15.1000n 0  991.5625n 0
+ 991.6625n {vdd}  1968.1250n {vdd}
+ ) r=15n td=12u

bq          q_source     0  v = {level} > 0.1 ? v(q_quarter) : v(q_zero)
bqb         qb_source    0  v = {level} > 0.1 ? v(qb_quarter) : v(qb_zero)
rq          q_source     q     1k
rqb         qb_source    qb    1k

*-----------------------------------------------------------------------
* Circuit
*-----------------------------------------------------------------------

xbias   vdd 0 pd ib1 ib2 vcmo start                         bias
xchop   vdd 0 clk chop pd start clk_quant chop_a chop_b     chop_divider
xint1   vdd 0 pd ib1 vcmo chop_a chop_b inp inn dp dn x1p x1n  integrator1
xdac    vdd 0 vref pd q qb dp dn dout                       dac_driver

* Integrator2 loads x1 with its DAC ends servoed to hold x2 in range,
* and the quantizer, held in reset, loads x2.
bdp2        dps2         0  v = {vref/2} + 0.5*(v(x2p) - v(x2n))
bdn2        dns2         0  v = {vref/2} - 0.5*(v(x2p) - v(x2n))
rdp2        dps2         dp2   3k
rdn2        dns2         dn2   3k
xint2   vdd 0 pd ib2 vcmo x1p x1n dp2 dn2 x2p x2n            integrator2
vqclock     qclk         0  0
rqclock     qclk         qclkin  1k
xquant  vdd 0 qclkin x2p x2n qq qqb                          quantizer

cw_inp    inp    0  10f
cw_inn    inn    0  10f
cw_ib1    ib1    0  10f
cw_ib2    ib2    0  10f
cw_vcmo   vcmo   0  10f
cw_start  start  0  10f
cw_pd     pd     0  10f
cw_chop   chop   0  10f
cw_clk    clk    0  10f
cw_clk_quant  clk_quant  0  10f
cw_chop_a chop_a 0  10f
cw_chop_b chop_b 0  10f
cw_x1p    x1p    0  10f
cw_x1n    x1n    0  10f
cw_x2p    x2p    0  10f
cw_x2n    x2n    0  10f
cw_q      q      0  10f
cw_qb     qb     0  10f
cw_dp     dp     0  10f
cw_dn     dn     0  10f
cload     dout   0  20f

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

* The bits and the chopper both repeat every 16 clock periods, so each
* window holds whole chop periods. Two windows of two chop periods each
* show whether the loop has settled.
.csparam chop_period = 15.625u
.csparam run_end     = 140u
.csparam servo_gain  = {servo}
.csparam full_scale  = {vref}
.csparam x1_hold_v   = {x1_hold}
.control
set num_threads=1
save x1p x1n x2p x2n chop_a
tran 1n $&run_end 0 $&max_step
let x1 = v(x1p) - v(x1n) - x1_hold_v
let early_start = run_end - 4*chop_period
let late_start  = run_end - 2*chop_period
meas tran x1_early avg x1 from=$&early_start to=$&late_start
meas tran x1_late  avg x1 from=$&late_start  to=$&run_end
meas tran x2_late  avg v(x2p) from=$&late_start to=$&run_end
let error_pct       = 100*servo_gain*(x1_early + x1_late)/2/full_scale
let error_drift_pct = 100*servo_gain*(x1_late - x1_early)/full_scale
echo "error_pct = $&error_pct"
echo "error_drift_pct = $&error_drift_pct"
.endc

.end
