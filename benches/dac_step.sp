dac_step bench
*-----------------------------------------------------------------------
* dac_step.sp  DAC step into both integrators' resistors
*-----------------------------------------------------------------------

.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/dac_driver.spice

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------

vsupply  vdd     0     {vdd}
vrefsrc  vref_s  0     {vref}
rref     vref_s  vref  50

*-----------------------------------------------------------------------
* Bit
*-----------------------------------------------------------------------

* q rises at 1 us
vq       q_s     0     pulse(0 {vdd} 1u 100p 100p 2u 4u)
vqb      qb_s    0     pulse({vdd} 0 1u 100p 100p 2u 4u)
rq       q_s     q     100
rqb      qb_s    qb    100

xdac     vdd 0 vref 0 q qb dp dn dout  dac_driver
cdout    dout    0     20f

cw_q     q       0     10f
cw_qb    qb      0     10f
cw_dp    dp      0     10f
cw_dn    dn      0     10f

*-----------------------------------------------------------------------
* Integrator networks
*-----------------------------------------------------------------------

* Every port is held by a source that also reads its current. With the
* virtual grounds and outputs fixed the capacitors carry no current in
* the step, so a virtual ground's current moves with its DAC resistor
* alone. The outputs carry the AC drive for the capacitance.
vin1p    in1p    0  {vcm}
vin1n    in1n    0  {vcm}
vvg1p    vg1p    0  0.75
vvg1n    vg1n    0  0.75
vout1p   out1p   0  dc {vdd/2}  ac 1
vout1n   out1n   0  dc {vdd/2}

vin2p    in2p    0  {vdd/2}
vin2n    in2n    0  {vdd/2}
vvg2p    vg2p    0  0.75
vvg2n    vg2n    0  0.75
vout2p   out2p   0  dc {vdd/2}  ac 1
vout2n   out2n   0  dc {vdd/2}

xrc1     0 in1p in1n dp dn vg1p vg1n out1p out1n  integrator1_rc
xrc2     0 in2p in2n dp dn vg2p vg2n out2p out2n  integrator2_rc

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.control
set num_threads=1

* Resistances, q low
op
let i_r1p  = -i(vin1p)
let i_r1n  = -i(vin1n)
let i_rd1p = i(vvg1p) - i_r1p
let i_rd1n = i(vvg1n) - i_r1n
let i_r2p  = -i(vin2p)
let i_r2n  = -i(vin2n)
let i_rd2p = i(vvg2p) - i_r2p
let i_rd2n = i(vvg2n) - i_r2n

* Rd is crossed, so dn feeds vgp and dp feeds vgn
let r1_mohm  = 0.5e-6*((v(in1p) - v(vg1p))/i_r1p + (v(in1n) - v(vg1n))/i_r1n)
let rd1_mohm = 0.5e-6*((v(dn) - v(vg1p))/i_rd1p + (v(dp) - v(vg1n))/i_rd1n)
let r2_mohm  = 0.5e-6*((v(in2p) - v(vg2p))/i_r2p + (v(in2n) - v(vg2n))/i_r2n)
let rd2_mohm = 0.5e-6*((v(dn) - v(vg2p))/i_rd2p + (v(dp) - v(vg2n))/i_rd2n)
echo "r1_mohm = $&r1_mohm"
echo "rd1_mohm = $&rd1_mohm"
echo "r2_mohm = $&r2_mohm"
echo "rd2_mohm = $&rd2_mohm"
if r1_mohm le 0 or rd1_mohm le 0 or r2_mohm le 0 or rd2_mohm le 0
  echo "Error: a resistance is not positive"
end

* Capacitors, from the current of the held virtual ground
ac lin 1 100k 100k
let c1_pf = 1e12*abs(imag(i(vvg1n)))/(2*pi*100e3)
let c2_pf = 1e12*abs(imag(i(vvg2n)))/(2*pi*100e3)
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
if c1_pf le 0 or c2_pf le 0
  echo "Error: a capacitance is not positive"
end

* Step, dp rising
save v(dp) v(vref) i(vin1p) i(vin1n) i(vvg1p) i(vvg1n) i(vin2p) i(vin2n) i(vvg2p) i(vvg2n)
tran 0.1n 2u 0 0.1n
let id1 = (i(vvg1n) + i(vin1n)) - (i(vvg1p) + i(vin1p))
let id2 = (i(vvg2n) + i(vin2n)) - (i(vvg2p) + i(vin2p))
let vref_half = v(vref)[length(v(vref)) - 1]/2

let id1_before = 0
let id1_after  = 0
let id2_before = 0
let id2_after  = 0
meas tran id1_before find id1 at=0.95u
meas tran id1_after  find id1 at=1.95u
meas tran id2_before find id2 at=0.95u
meas tran id2_after  find id2 at=1.95u
let id1_half = (id1_before + id1_after)/2
let id2_half = (id2_before + id2_after)/2

let t_dp = -1
let t_id1 = -1
let t_id2 = -1
meas tran t_dp  when v(dp)=$&vref_half rise=1 td=0.5u
meas tran t_id1 when id1=$&id1_half cross=1 td=0.5u
meas tran t_id2 when id2=$&id2_half cross=1 td=0.5u
if t_dp lt 0 or t_id1 lt 0 or t_id2 lt 0
  echo "Error: the DAC step or a resistor current step was not found"
end
if id1_after le id1_before or id2_after le id2_before
  echo "Error: a resistor current steps the wrong way"
end

let rd1_delay_ns = 1e9*(t_id1 - t_dp)
let rd2_delay_ns = 1e9*(t_id2 - t_dp)
echo "rd1_delay_ns = $&rd1_delay_ns"
echo "rd2_delay_ns = $&rd2_delay_ns"
.endc

.end
