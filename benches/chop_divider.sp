chop_divider bench
*-----------------------------------------------------------------------
* chop_divider.sp  chopper phases, quantizer clock and power-down
*-----------------------------------------------------------------------

.include ../circuits/chop_divider.spice

* Tight step control keeps the crossing times to a few ps, which the skew
* figure needs.
.option method=trap reltol=1e-4 trtol=1

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------

* The load inverter has its own supply, so idd is the cell's alone.
vsupply  vdd      0  pwl(0 0 10u {vdd})
vload    vdd_load 0  pwl(0 0 10u {vdd})

*-----------------------------------------------------------------------
* Pins
*-----------------------------------------------------------------------

* 1.024 MHz from a 1 kOhm driver with 1 ns edges, starting after the ramp
vclock   clk_source   0  pulse(0 {vdd} 12u 1n 1n 487.28125n 976.5625n)
rclock   clk_source   clk    1k

* The bias start node follows the supply up, and falls at 15 us through
* 10 MOhm onto 10 fF, slower than the bias cell's 0.25 uA sink pulls it.
vstart   start_source 0  pwl(0 0 10u {vdd} 15u {vdd} 15.001u 0)
rstart   start_source start  10meg
cstart   start        0      10f

* chop = 1 to 72 us and chop = 0 to 79 us. PD is tied low through the
* ramp and asserted at 78 us, before chop returns to 1, so that it holds
* the reset alone.
vchop    chop_source  0  pwl(0 0 10u {vdd} 72u {vdd} 72.001u 0 79u 0 79.001u {vdd})
rchop    chop_source  chop   1k
vpd      pd_source    0  pwl(0 0 78u 0 78.001u {vdd})
rpd      pd_source    pd     1k

*-----------------------------------------------------------------------
* Circuit and loads
*-----------------------------------------------------------------------

xdut     vdd 0 clk chop pd start clk_quant chop_a chop_b  chop_divider

* the quantizer clock buffer's input inverter
xloadn   clk_load  clk_quant  0         0         sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1
+        ad=0.15  as=0.15  pd=1.58  ps=1.58
xloadp   clk_load  clk_quant  vdd_load  vdd_load  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58
cload    clk_load  0  2f

* four switch gates on each chopper phase, the quantizer's wire and the pin's
cquant   clk_quant  0  10f
cchopa   chop_a     0  10f
cchopb   chop_b     0  10f
cw_clk   clk        0  10f

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.control
set num_threads=1
save vdd clk clk_quant chop_a chop_b xdut.rst i(vsupply)
tran 0.1n 86u 0 20n

let period   = 976.5625n
let chop_off = 72u
let pd_on    = 78u
let last     = length(v(vdd)) - 1
let vdd_v    = v(vdd)[last]
let vhalf    = vdd_v/2
let idd      = -i(vsupply)
let failed   = 0

*-----------------------------------------------------------------------
* Reset release and first swap
*-----------------------------------------------------------------------

let t_release = -1
let t_first   = -1
let t_swap1   = -1
meas tran t_release when v(xdut.rst)=$&vhalf fall=1 td=12u
meas tran t_first when v(clk)=$&vhalf fall=1 td=$&t_release
meas tran t_swap1 when v(chop_a)=$&vhalf fall=1 td=$&t_release
if t_release lt 15u or t_release gt 16u or t_first lt 0 or t_swap1 lt t_first
  echo "Error: reset release or first swap not found"
  let failed = 1
end
let first_swap_clocks = (t_swap1 - t_first)/period + 1

*-----------------------------------------------------------------------
* Swaps while chop = 1
*-----------------------------------------------------------------------

let swaps      = 0
let delay_max  = 0
let skew_max   = 0
let period_dev = 0
let period_at  = 0
let half_dev   = 0
let half_at    = 0
let t_older    = -1
let t_prev     = -1
let k = 1
while failed eq 0
  let t_a = -1
  meas tran t_a when v(chop_a)=$&vhalf cross=$&k td=$&t_release
  if t_a lt 0 or t_a gt chop_off
    break
  end

  * Delays come from trig and targ, because meas returns times to seven
  * digits and an absolute time near 50 us is then rounded to 10 ps.
  let t_from = t_a - period/2
  let t_clk = -1
  let delay_a = -1
  let delay_b = -1
  meas tran t_clk when v(clk)=$&vhalf fall=1 td=$&t_from
  meas tran delay_a trig v(clk) val=$&vhalf fall=1 td=$&t_from targ v(chop_a) val=$&vhalf cross=1 td=$&t_from
  meas tran delay_b trig v(clk) val=$&vhalf fall=1 td=$&t_from targ v(chop_b) val=$&vhalf cross=1 td=$&t_from
  if t_clk lt 0 or t_clk gt t_a or delay_a lt 0 or delay_b lt 0 or delay_a gt 20n or delay_b gt 20n
    echo "Error: swap $&k not found on both phases"
    let failed = 1
    break
  end

  * both phases settled and opposite 20 ns after the swap
  let t_after = t_a + 20n
  let a_after = -1e3
  let b_after = -1e3
  meas tran a_after find v(chop_a) at=$&t_after
  meas tran b_after find v(chop_b) at=$&t_after
  let opposite = (a_after gt 0.9*vdd_v and b_after lt 0.1*vdd_v) or (b_after gt 0.9*vdd_v and a_after lt 0.1*vdd_v)
  if not opposite
    echo "Error: chop_a and chop_b not complementary after swap $&k"
    let failed = 1
    break
  end

  let skew = abs(delay_a - delay_b)
  let delay_max = delay_max*(delay_max ge delay_a) + delay_a*(delay_max lt delay_a)
  let delay_max = delay_max*(delay_max ge delay_b) + delay_b*(delay_max lt delay_b)
  let skew_max  = skew_max*(skew_max ge skew) + skew*(skew_max lt skew)

  * whole periods from every other swap, half periods from every swap
  if t_prev gt 0
    let half = (t_a - t_prev)/period
    if abs(half - 8) ge half_dev
      let half_dev = abs(half - 8)
      let half_at  = half
    end
  end
  if t_older gt 0
    let full = (t_a - t_older)/period
    if abs(full - 16) ge period_dev
      let period_dev = abs(full - 16)
      let period_at  = full
    end
  end

  let delay_a_ns = 1e9*delay_a
  let delay_b_ns = 1e9*delay_b
  echo "swap $&k: chop_a $&delay_a_ns ns, chop_b $&delay_b_ns ns after CLK falls"
  let t_older = t_prev
  let t_prev  = t_a
  let swaps   = swaps + 1
  let k = k + 1
end
if failed eq 0 and swaps lt 5
  echo "Error: only $&swaps swaps while chop = 1"
  let failed = 1
end

*-----------------------------------------------------------------------
* Quantizer clock delay, eight edges of each sign
*-----------------------------------------------------------------------

let rise_max = 0
let fall_max = 0
let j = 0
while failed eq 0 and j lt 8
  let t_from = 20u + j*period
  let rise = -1
  let fall = -1
  meas tran rise trig v(clk) val=$&vhalf rise=1 td=$&t_from targ v(clk_quant) val=$&vhalf rise=1 td=$&t_from
  meas tran fall trig v(clk) val=$&vhalf fall=1 td=$&t_from targ v(clk_quant) val=$&vhalf fall=1 td=$&t_from
  if rise lt 0 or fall lt 0 or rise gt 20n or fall gt 20n
    echo "Error: clk_quant edge $&j not found"
    let failed = 1
    break
  end
  let rise_max = rise_max*(rise_max ge rise) + rise*(rise_max lt rise)
  let fall_max = fall_max*(fall_max ge fall) + fall*(fall_max lt fall)
  let j = j + 1
end

*-----------------------------------------------------------------------
* Reset state and supply current
*-----------------------------------------------------------------------

if failed eq 0
  let a_reset     = -1e3
  let b_reset     = -1e3
  let a_static    = -1e3
  let b_static    = -1e3
  let a_pd        = -1e3
  let b_pd        = -1e3
  let q_pd        = -1e3
  let i_run       = -1e3
  let i_unchopped = -1e3
  let i_pd        = -1e3

  * held in reset before start falls, after chop falls and in power-down
  meas tran a_reset min v(chop_a) from=11u to=15u
  meas tran b_reset max v(chop_b) from=11u to=15u
  meas tran a_static min v(chop_a) from=72.05u to=$&pd_on
  meas tran b_static max v(chop_b) from=72.05u to=$&pd_on
  meas tran a_pd min v(chop_a) from=78.05u to=86u
  meas tran b_pd max v(chop_b) from=78.05u to=86u
  meas tran q_pd max v(clk_quant) from=78.05u to=86u

  * two whole chop periods running, five clock periods with chop = 0,
  * six in power-down after the pins have settled
  let t_to = t_swap1 + 32*period
  meas tran i_run avg idd from=$&t_swap1 to=$&t_to
  let t_to = 73u + 5*period
  meas tran i_unchopped avg idd from=73u to=$&t_to
  let t_to = 80u + 6*period
  meas tran i_pd avg idd from=80u to=$&t_to

  let found = a_reset gt -1 and b_reset gt -1 and a_static gt -1 and b_static gt -1
  let found = found and a_pd gt -1 and b_pd gt -1 and q_pd gt -1
  let found = found and i_run gt -1 and i_unchopped gt -1 and i_pd gt -1
  if not found
    echo "Error: reset state or supply current not measured"
    let failed = 1
  end
end

if failed eq 0
  let high = 0.9*vdd_v
  let low  = 0.1*vdd_v
  let reset_state_ok = a_reset gt high and b_reset lt low
  let reset_state_ok = reset_state_ok and a_static gt high and b_static lt low
  let reset_state_ok = reset_state_ok and a_pd gt high and b_pd lt low
  let reset_state_ok = reset_state_ok and abs(first_swap_clocks - 8) lt 0.1
  let clk_quant_held = q_pd lt low

  let chop_period_clocks = period_at
  let chop_half_clocks   = half_at
  let chop_delay_ns      = 1e9*delay_max
  let chop_skew_ns       = 1e9*skew_max
  let clk_quant_rise_ns  = 1e9*rise_max
  let clk_quant_fall_ns  = 1e9*fall_max
  let clk_quant_delay_ns = clk_quant_rise_ns*(rise_max ge fall_max) + clk_quant_fall_ns*(rise_max lt fall_max)
  let idd_run_na         = 1e9*i_run
  let idd_unchopped_na   = 1e9*i_unchopped
  let idd_pd_na          = 1e9*i_pd

  echo "chop_swaps = $&swaps"
  echo "chop_period_clocks = $&chop_period_clocks"
  echo "chop_half_clocks = $&chop_half_clocks"
  echo "first_swap_clocks = $&first_swap_clocks"
  echo "chop_delay_ns = $&chop_delay_ns"
  echo "chop_skew_ns = $&chop_skew_ns"
  echo "clk_quant_rise_ns = $&clk_quant_rise_ns"
  echo "clk_quant_fall_ns = $&clk_quant_fall_ns"
  echo "clk_quant_delay_ns = $&clk_quant_delay_ns"
  echo "clk_quant_held = $&clk_quant_held"
  echo "reset_state_ok = $&reset_state_ok"
  echo "idd_run_na = $&idd_run_na"
  echo "idd_unchopped_na = $&idd_unchopped_na"
  echo "idd_pd_na = $&idd_pd_na"
end
.endc
.end
