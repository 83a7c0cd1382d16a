quant_delay bench
*-----------------------------------------------------------------------
* quant_delay.sp  latch edge against comparator overdrive
*-----------------------------------------------------------------------

.include ../circuits/quantizer.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/comparator.spice
.include ../circuits/delay_chain.spice
.include ../circuits/retime_latch.spice
.include ../circuits/dac_driver.spice

* Tight step control holds the slow delay-chain edges to a few ps. With
* the defaults the delayed clock wanders by up to 2 ns between edges.
.option noinit trtol=1 reltol=1e-4

* vd is the differential input, sweep switches the overdrive sequence in,
* and oneoff_uv >= 0 selects the zero-input check instead of the sweep
.param vd        = 0
.param sweep     = 0
.param oneoff_uv = -1

*-----------------------------------------------------------------------
* Supplies, ramped from 0 V
*-----------------------------------------------------------------------

vsupply  vdd     0     pwl(0 0 0.5u {vdd})
vdout    vdd_dout 0    pwl(0 0 0.5u {vdd})
vrefsrc  vref_s  0     pwl(0 0 0.5u {vref})
rref     vref_s  vref  50

*-----------------------------------------------------------------------
* Clock and inputs
*-----------------------------------------------------------------------

* first rising edge at 1 us, 1.024 MHz, 50% duty
vclk     clk_s   0     pulse(0 {vdd} 1u 0.5n 0.5n 487.78n 976.5625n)
rclk     clk_s   clk   100

* Overdrive steps fall 250 ns before each rising edge, while the
* comparator is in reset, and alternate in sign so that Q toggles
voverdrive  overdrive  0  pwl(0            -0.3
+                             1726.5625n   -0.3     1736.5625n    0.002
+                             2703.125n     0.002   2713.125n    -0.002
+                             3679.6875n   -0.002   3689.6875n    0.005
+                             4656.25n      0.005   4666.25n     -0.005
+                             5632.8125n   -0.005   5642.8125n    0.01
+                             6609.375n     0.01    6619.375n    -0.01
+                             7585.9375n   -0.01    7595.9375n    0.03
+                             8562.5n       0.03    8572.5n      -0.03
+                             9539.0625n   -0.03    9549.0625n    0.1
+                             10515.625n    0.1     10525.625n   -0.1
+                             11492.1875n  -0.1     11502.1875n   0.3
+                             12468.75n     0.3     12478.75n    -0.3)
voneoff     oneoff     0  {oneoff_uv}

binp     inp_s   0     v = {vdd/2} + ({vd} + {sweep}*v(overdrive))/2
binn     inn_s   0     v = {vdd/2} - ({vd} + {sweep}*v(overdrive))/2
rinp     inp_s   inp   1k
rinn     inn_s   inn   1k

*-----------------------------------------------------------------------
* Quantizer and its loads
*-----------------------------------------------------------------------

xdut     vdd 0 clk inp inn q qb  quantizer
xdac     vdd_dout 0 vref 0 q qb dp dn dout  dac_driver

* DAC resistors into the virtual grounds of both integrators
rdp      dp      vground  0.6meg
rdn      dn      vground  0.6meg
vground  vground 0        0.75
cdout    dout    0        20f

* wire loads
cw_clk   clk     0     10f
cw_inp   inp     0     10f
cw_inn   inn     0     10f
cw_q     q       0     10f
cw_qb    qb      0     10f
cw_dp    dp      0     10f
cw_dn    dn      0     10f

.control
set num_threads=1

let period = 976.5625n
let lo     = -0.1
let hi     = 0.1
let steps  = 24
let failed = 0
let trip   = 0
let vdd_v  = 0
let oneoff_uv = -1
let complementary = 0

*-----------------------------------------------------------------------
* Trip point by bisection, one clock edge a run
*-----------------------------------------------------------------------

let trial = lo
let k = -2
while k lt steps
  if k eq -2
    let trial = lo
  end
  if k eq -1
    let trial = hi
  end
  if k ge 0
    let trial = (lo + hi)/2
  end
  alterparam vd = $&trial
  reset
  tran 0.1n 1.45u 0 2n
  let q_at = -1e3
  let qb_at = -1e3
  meas tran q_at find v(q) at=1.44u
  meas tran qb_at find v(qb) at=1.44u
  let vdd_v = v(vdd)[length(v(vdd)) - 1]
  if q_at lt -1 or qb_at lt -1
    echo "Error: latch outputs not found"
    let failed = 1
    break
  end
  if abs(q_at - qb_at) lt 0.5*vdd_v
    echo "Error: latch outputs not complementary at vd = $&trial"
    let failed = 1
    break
  end
  let decision = q_at gt qb_at
  if k eq -2 and decision
    echo "Error: trip point below the search range"
    let failed = 1
    break
  end
  if k eq -1 and not decision
    echo "Error: trip point above the search range"
    let failed = 1
    break
  end
  if k ge 0
    if decision
      let hi = trial
    else
      let lo = trial
    end
  end
  let k = k + 1
end
let trip = (lo + hi)/2
let oneoff_uv = v(oneoff)[0]

*-----------------------------------------------------------------------
* Zero-input check, three clock edges at trip + oneoff_uv
*-----------------------------------------------------------------------

if failed eq 0 and oneoff_uv ge 0
  let trial = trip + oneoff_uv*1e-6
  alterparam vd = $&trial
  reset
  tran 0.1n 3.50u 0 2n
  let complementary = 1
  let j = 0
  while j lt 3
    let t_read = 1u + j*period + 480n
    let q_at = -1e3
    let qb_at = -1e3
    meas tran q_at find v(q) at=$&t_read
    meas tran qb_at find v(qb) at=$&t_read
    if q_at lt -1 or qb_at lt -1
      echo "Error: latch outputs not found"
      let failed = 1
      break
    end
    if abs(q_at - qb_at) lt 0.9*vdd_v
      let complementary = 0
    end

    * comparator outputs just before the latch samples them
    let t_edge = 1u + j*period
    let vhalf = vdd_v/2
    meas tran t_late when v(xdut.clk_late)=$&vhalf rise=1 td=$&t_edge
    let t_before = t_late - 0.1n
    meas tran comp_p_at find v(xdut.comp_p) at=$&t_before
    meas tran comp_n_at find v(xdut.comp_n) at=$&t_before
    echo "edge $&j: comp_p $&comp_p_at V, comp_n $&comp_n_at V at the delayed edge, q $&q_at V, qb $&qb_at V before CLK falls"
    let j = j + 1
  end
  let trip_mv = 1000*trip
  echo "trip_mv = $&trip_mv"
  echo "complementary = $&complementary"
end

*-----------------------------------------------------------------------
* Overdrive sweep, twelve clock edges
*-----------------------------------------------------------------------

if failed eq 0 and oneoff_uv lt 0
  alterparam vd = $&trip
  alterparam sweep = 1
  reset
  tran 0.1n 13.2u 0 2n

  let vhalf = vdd_v/2
  let q_diff = v(q) - v(qb)
  let comp_diff = abs(v(xdut.comp_p) - v(xdut.comp_n))

  let latch_min = 1
  let latch_max = -1
  let comp_min = 1
  let comp_max = -1
  let latch_sum = 0
  let k = 1
  while k le 12
    let t_from = 1u + k*period - 20n
    let t_clk = -1
    let t_q = -1
    let t_comp = -1
    meas tran t_clk when v(clk)=$&vhalf rise=1 td=$&t_from
    meas tran t_q when q_diff=0 cross=1 td=$&t_clk
    meas tran t_comp when comp_diff=$&vhalf rise=1 td=$&t_clk
    let latch_delay = t_q - t_clk
    let comp_delay = t_comp - t_clk
    if t_clk lt 0 or t_q lt 0 or t_comp lt 0 or latch_delay gt 400n or comp_delay gt latch_delay
      echo "Error: edge $&k not found"
      let failed = 1
      break
    end

    * sign check: odd edges are positive overdrives
    let t_read = t_clk + 400n
    let q_at = 0
    meas tran q_at find q_diff at=$&t_read
    let expect = 2*(k - 2*floor(k/2)) - 1
    if q_at*expect lt 0.5*vdd_v
      echo "Error: edge $&k decided the wrong way"
      let failed = 1
      break
    end

    let latch_min = latch_min*(latch_min lt latch_delay) + latch_delay*(latch_min ge latch_delay)
    let latch_max = latch_max*(latch_max gt latch_delay) + latch_delay*(latch_max le latch_delay)
    let comp_min = comp_min*(comp_min lt comp_delay) + comp_delay*(comp_min ge comp_delay)
    let comp_max = comp_max*(comp_max gt comp_delay) + comp_delay*(comp_max le comp_delay)
    let latch_sum = latch_sum + latch_delay
    let latch_ns = 1e9*latch_delay
    let comp_ns = 1e9*comp_delay
    echo "edge $&k: comparator $&comp_ns ns, latch $&latch_ns ns"
    let k = k + 1
  end

  if failed eq 0
    let t_from = 1u + period - 20n
    meas tran t_clk when v(clk)=$&vhalf rise=1 td=$&t_from
    meas tran t_late when v(xdut.clk_late)=$&vhalf rise=1 td=$&t_clk
    meas tran vinp_at find v(inp) at=$&t_from
    meas tran vinn_at find v(inn) at=$&t_from

    * DAC edge after the latch edge, first edge (dp rises)
    let vref_half = v(vref)[length(v(vref)) - 1]/2
    meas tran t_q1 when q_diff=0 cross=1 td=$&t_clk
    meas tran t_dp when v(dp)=$&vref_half rise=1 td=$&t_clk
    let dac_delay_ns = 1e9*(t_dp - t_q1)

    * supply currents over twelve whole periods
    let t_start = 1u + 0.2*period
    let t_stop = t_start + 12*period
    meas tran i_quantizer avg i(vsupply) from=$&t_start to=$&t_stop
    meas tran i_dout avg i(vdout) from=$&t_start to=$&t_stop
    meas tran i_ref avg i(vrefsrc) from=$&t_start to=$&t_stop

    let spread_ps            = 1e12*(latch_max - latch_min)
    let comparator_spread_ps = 1e12*(comp_max - comp_min)
    let delay_ns             = 1e9*latch_sum/12
    let clk_late_ns          = 1e9*(t_late - t_clk)
    let decision_max_ns      = 1e9*comp_max
    let margin               = clk_late_ns/decision_max_ns
    let quantizer_ua         = -1e6*i_quantizer
    let dout_ua              = -1e6*i_dout
    let vref_ua              = -1e6*i_ref
    let trip_mv              = 1000*trip
    let vcm_v                = (vinp_at + vinn_at)/2

    echo "spread_ps = $&spread_ps"
    echo "comparator_spread_ps = $&comparator_spread_ps"
    echo "delay_ns = $&delay_ns"
    echo "clk_late_ns = $&clk_late_ns"
    echo "decision_max_ns = $&decision_max_ns"
    echo "margin = $&margin"
    echo "dac_delay_ns = $&dac_delay_ns"
    echo "quantizer_ua = $&quantizer_ua"
    echo "dout_ua = $&dout_ua"
    echo "vref_ua = $&vref_ua"
    echo "trip_mv = $&trip_mv"
    echo "vcm_v = $&vcm_v"
  end
end
.endc
.end
