quant_offset bench
*-----------------------------------------------------------------------
* quant_offset.sp  quantizer trip point by bisection
*-----------------------------------------------------------------------

.include ../circuits/quantizer.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/comparator.spice
.include ../circuits/delay_chain.spice
.include ../circuits/retime_latch.spice
.include ../circuits/dac_driver.spice

.option noinit

.param vd = 0

*-----------------------------------------------------------------------
* Supplies, ramped from 0 V
*-----------------------------------------------------------------------

vsupply  vdd     0     pwl(0 0 0.5u {vdd})
vrefsrc  vref_s  0     pwl(0 0 0.5u {vref})
rref     vref_s  vref  50

*-----------------------------------------------------------------------
* Clock and inputs
*-----------------------------------------------------------------------

* first rising edge at 1 us, 1.024 MHz, 50% duty
vclk     clk_s   0     pulse(0 {vdd} 1u 0.5n 0.5n 487.78n 976.5625n)
rclk     clk_s   clk   100

vinp     inp_s   0     {vdd/2 + vd/2}
vinn     inn_s   0     {vdd/2 - vd/2}
rinp     inp_s   inp   1k
rinn     inn_s   inn   1k

*-----------------------------------------------------------------------
* Quantizer and its loads
*-----------------------------------------------------------------------

xdut     vdd 0 clk inp inn q qb  quantizer
xdac     vdd 0 vref 0 q qb dp dn dout  dac_driver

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

*-----------------------------------------------------------------------
* Bisection
*-----------------------------------------------------------------------

.control
set num_threads=1

let lo     = -0.1
let hi     = 0.1
let steps  = 20
let failed = 0
let vdd_v  = 0

* one clock edge a run, q read before the clock falls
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

*-----------------------------------------------------------------------
* Figures
*-----------------------------------------------------------------------

if failed eq 0
  meas tran vinp_at find v(inp) at=1.44u
  meas tran vinn_at find v(inn) at=1.44u
  let offset_mv = 1000*(lo + hi)/2
  let vcm_v     = (vinp_at + vinn_at)/2
  echo "offset_mv = $&offset_mv"
  echo "vcm_v = $&vcm_v"
end
.endc
.end
