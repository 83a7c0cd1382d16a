amp2 bench
*-----------------------------------------------------------------------
* amp2.sp  ota2 in its integrator network, loaded by the quantizer input
*-----------------------------------------------------------------------

.include ../circuits/integrator2.spice
.include ../circuits/bias.spice
.include ../circuits/quantizer.spice

* dac_held = 1 holds the DAC at one bit, which the 10 mV check must reject
.param dac_held = 0
.param servo    = 0.1

*-----------------------------------------------------------------------
* Supplies and bias
*-----------------------------------------------------------------------

vdd2     vdd2   0  {vdd}
vdd3     vdd3   0  {vdd}
vdd4     vdd4   0  {vdd}

* bias cell on its own supply, so the amplifier's current reads alone
* ib1 is unused here and sinks from the bias supply
xbias    vdd3 0 0 vdd3 ib2 vcmo start                       bias
cw_ib2   ib2    0  10f
cw_vcmo  vcmo   0  10f

*-----------------------------------------------------------------------
* Input and DAC
*-----------------------------------------------------------------------

* x1 sits at vcmo in the loop, so the input does too, through 1 kOhm
vincm    incm   0  {vdd/2}
vinp     inps   incm  dc 0  ac 0.5
vinn     inns   incm  dc 0  ac 0.5 180
rinp     inps   inp   1k
rinn     inns   inn   1k

* The DAC ends sit at vref/2 through the driver's 3 kOhm. The servo adds
* a DC-only correction from the lowpassed output, so the operating point
* exists while C2 is open, and vsweep moves the output for the range run.
vsweep   sweep  0  0
bsense2  sense2 0  v = v(x2p) - v(x2n)
rsense2  sense2 servo2  1g  noisy=0
csense2  servo2 0  1
bdp2     dps2   0  v = {vref/2*(1+dac_held)} + {servo/2}*v(servo2) + v(sweep)/2
bdn2     dns2   0  v = {vref/2*(1-dac_held)} - {servo/2}*v(servo2) - v(sweep)/2
rdp2     dps2   dp2   3k
rdn2     dns2   dn2   3k

*-----------------------------------------------------------------------
* Device under test
*-----------------------------------------------------------------------

xrc2     0 inp inn dp2 dn2 vgp vgn x2p x2n                   integrator2_rc
xota2    vdd2 0 0 ib2 vcmo vgp vgn yp yn cm1y cm1x cm2y cm2x    ota2

* Loop probes (Tian): a series source from the driving side y to the
* loaded side x, and a current into x, each set by alter
vdmp     yp     x2p   dc 0  ac 0
vdmn     yn     x2n   dc 0  ac 0
idmp     0      x2p   dc 0  ac 0
idmn     0      x2n   dc 0  ac 0
vcm1     cm1y   cm1x  dc 0  ac 0
icm1     0      cm1x  dc 0  ac 0
vcm2     cm2y   cm2x  dc 0  ac 0
icm2     0      cm2x  dc 0  ac 0

cw_vgp   vgp    0  10f
cw_vgn   vgn    0  10f
cw_x2p   x2p    0  10f
cw_x2n   x2n    0  10f

*-----------------------------------------------------------------------
* Load
*-----------------------------------------------------------------------

* quantizer input, held in reset with the clock low
vclock   clk    0  0
rclock   clk    clkin  1k
xquant   vdd4 0 clkin x2p x2n q qb                          quantizer

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.control
set num_threads=1

* Operating point
op
let vg_cm_op         = (v(vgp) + v(vgn))/2
let vg_offset_mv     = 1000*abs(v(vgp) - v(vgn))
let tail_vsd         = v(vdd2) - v(xota2.tail)
let tail_vdsat       = abs(@m.xota2.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_headroom_mv = 1000*(tail_vsd - tail_vdsat)
let ota2_ua          = -1e6*i(vdd2)
let out_cm           = (v(x2p) + v(x2n))/2
let n1_offset_mv     = 1000*((v(xota2.n1p) + v(xota2.n1n))/2 - v(xota2.vrep))
let output_ua        = 1e6*@m.xota2.xm7p.msky130_fd_pr__nfet_01v8[id]
let pair_vov_mv      = 1000*(v(xota2.tail) - v(vgp) - abs(@m.xota2.xm1p.msky130_fd_pr__pfet_01v8_lvt[vth]))
let r2_mohm          = 1e-3*(v(inp) - v(vgp))/(v(inps) - v(inp))
echo "vg_offset_mv = $&vg_offset_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "ota2_ua = $&ota2_ua"
echo "output_ua = $&output_ua"
echo "out_cm = $&out_cm"
echo "n1_offset_mv = $&n1_offset_mv"
echo "pair_vov_mv = $&pair_vov_mv"
echo "r2_mohm = $&r2_mohm"
if vg_offset_mv > 10
  echo "Error: virtual grounds $&vg_offset_mv mV apart, the operating point is not balanced"
end

* 1: amplifier gain, input driven
ac dec 40 1 1g
let a_dm = (v(yp) - v(yn))/(v(vgp) - v(vgn))
let a_db = db(a_dm)
let gain_dc = abs(a_dm[0])
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

* 2, 3: differential loop, broken at the amplifier outputs
alter @vdmp[acmag] = 0.5
alter @vdmn[acmag] = 0.5
alter @vdmn[acphase] = 180
ac dec 40 1 1g
let tv = -(v(yp) - v(yn))/(v(x2p) - v(x2n))
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 0.5
alter @idmn[acmag] = 0.5
alter @idmn[acphase] = 180
ac dec 40 1 1g
let iy = i(vdmp) - i(vdmn)
let ti = -iy/(iy + 1)
let t_dm = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
alter @idmp[acmag] = 0
alter @idmn[acmag] = 0

* 4, 5: first-stage common-mode loop
alter @vcm1[acmag] = 1
ac dec 40 1 1g
let tv = -v(cm1y)/v(cm1x)
alter @vcm1[acmag] = 0
alter @icm1[acmag] = 1
ac dec 40 1 1g
let iy = i(vcm1)
let ti = -iy/(iy + 1)
let t_cm1 = (ac4.tv*ti - 1)/(ac4.tv + ti + 2)
alter @icm1[acmag] = 0

* 6, 7: output common-mode loop
alter @vcm2[acmag] = 1
ac dec 40 1 1g
let tv = -v(cm2y)/v(cm2x)
alter @vcm2[acmag] = 0
alter @icm2[acmag] = 1
ac dec 40 1 1g
let iy = i(vcm2)
let ti = -iy/(iy + 1)
let t_cm2 = (ac6.tv*ti - 1)/(ac6.tv + ti + 2)
alter @icm2[acmag] = 0

* Gain and gain-bandwidth
setplot ac1
let dc_gain_db = a_db[0]
* Above a few MHz C2 feeds vg straight through to the output, so the
* gain levels off near 0 dB. The gain-bandwidth product is read where
* the gain falls through 20 dB instead, well inside the single-pole slope.
let f20 = -1
meas ac f20 when a_db=20 fall=1
if f20 < 0
  echo "Error: the amplifier gain never falls through 20 dB"
end
let gbw_mhz = 10*f20/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"

* The unwrapped phase can end a whole turn away, as when the broken loop
* has right-half-plane poles, so each margin is folded into (-180, 180].

* Differential phase margin at the last crossing above 100 kHz
setplot ac3
let t_db = db(t_dm)
let t_ph = 180/pi*cph(t_dm)
let fc_dm = -1
meas ac fc_dm when t_db=0 cross=last from=1e5
if fc_dm < 0
  echo "Error: the differential loop gain has no 0 dB crossing above 100 kHz"
end
let ph_dm = 0
meas ac ph_dm find t_ph at=fc_dm
let pm_deg = 180 + ph_dm
while pm_deg gt 180
  let pm_deg = pm_deg - 360
end
while pm_deg le -180
  let pm_deg = pm_deg + 360
end
let fc_dm_mhz = fc_dm/1e6
echo "pm_deg = $&pm_deg"
echo "fc_dm_mhz = $&fc_dm_mhz"

* Common-mode phase margins
setplot ac5
let t_db = db(t_cm1)
let t_ph = 180/pi*cph(t_cm1)
let fc_cm1 = -1
meas ac fc_cm1 when t_db=0 cross=last
if fc_cm1 < 0
  echo "Error: the first-stage common-mode loop gain has no 0 dB crossing"
end
let ph_cm1 = 0
meas ac ph_cm1 find t_ph at=fc_cm1
let pm_cm1_deg = 180 + ph_cm1
while pm_cm1_deg gt 180
  let pm_cm1_deg = pm_cm1_deg - 360
end
while pm_cm1_deg le -180
  let pm_cm1_deg = pm_cm1_deg + 360
end

setplot ac7
let t_db = db(t_cm2)
let t_ph = 180/pi*cph(t_cm2)
let fc_cm2 = -1
meas ac fc_cm2 when t_db=0 cross=last
if fc_cm2 < 0
  echo "Error: the output common-mode loop gain has no 0 dB crossing"
end
let ph_cm2 = 0
meas ac ph_cm2 find t_ph at=fc_cm2
let pm_cm2_deg = 180 + ph_cm2
while pm_cm2_deg gt 180
  let pm_cm2_deg = pm_cm2_deg - 360
end
while pm_cm2_deg le -180
  let pm_cm2_deg = pm_cm2_deg + 360
end
let cm_pm_deg = min(ac5.pm_cm1_deg, pm_cm2_deg)
echo "pm_cm1_deg = $&ac5.pm_cm1_deg"
echo "pm_cm2_deg = $&pm_cm2_deg"
echo "cm_pm_deg = $&cm_pm_deg"

* Output range: the servo walks the output across the rails, and the
* range ends where the incremental gain is 20 dB below the small-signal
* DC gain, at the first such point on either side of the balanced one.
* The tolerances are tight because vg moves by only microvolts a step.
option reltol=1e-6 vntol=1e-9 abstol=1e-14
dc vsweep -0.25 0.25 0.0025
let out_dm   = v(yp) - v(yn)

* A sweep point that lost convergence can land on a state that is no
* DC solution. The virtual grounds' common mode is fixed by the
* resistors alone, so a point where it moves marks such a state.
let vg_cm_error_mv = 1000*vecmax(abs((v(vgp) + v(vgn))/2 - op1.vg_cm_op))
echo "vg_cm_error_mv = $&vg_cm_error_mv"
if vg_cm_error_mv gt 1
  echo "Error: a point of the output sweep is no DC solution, the virtual grounds moved $&vg_cm_error_mv mV"
end

let gain_inc = abs(deriv(out_dm)/deriv(v(vgp) - v(vgn)))
let gain_rel = gain_inc/ac1.gain_dc
let sweep_lo = 1
let sweep_hi = -1
meas dc sweep_lo when gain_rel=0.1 rise=last to=0
meas dc sweep_hi when gain_rel=0.1 fall=1 from=0
if sweep_lo > 0.5
  echo "Error: the gain does not fall by 20 dB at the lower end of the sweep"
end
if sweep_hi < -0.5
  echo "Error: the gain does not fall by 20 dB at the upper end of the sweep"
end
let out_hi = 0
let out_lo = 0
meas dc out_hi find out_dm at=sweep_lo
meas dc out_lo find out_dm at=sweep_hi
* single-ended peak a side about the output common mode
let out_range_v = min(abs(out_hi), abs(out_lo))/2
echo "out_range_v = $&out_range_v"
.endc

.end
