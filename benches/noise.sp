noise bench
*-----------------------------------------------------------------------
* noise.sp  first integrator with its resistors, input-referred noise
*-----------------------------------------------------------------------

.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/bias.spice
.include ../circuits/quantizer.spice

.param servo = 0.1

*-----------------------------------------------------------------------
* Supplies and bias
*-----------------------------------------------------------------------

vdd1     vdd1   0  {vdd}
vdd2     vdd2   0  {vdd}
vdd3     vdd3   0  {vdd}
vdd4     vdd4   0  {vdd}

* bias cell on its own supply, so the amplifier's current reads alone
xbias    vdd3 0 0 ib1 ib2 vcmo start                        bias
cw_ib1   ib1    0  10f
cw_ib2   ib2    0  10f
cw_vcmo  vcmo   0  10f

*-----------------------------------------------------------------------
* Input and DAC
*-----------------------------------------------------------------------

* vin is the differential input, split evenly about vcm by noiseless
* controlled sources
vincm    incm   0  {vcm}
vin      vdiff  0  dc 0  ac 1
einp     inps   incm  vdiff 0   0.5
einn     inns   incm  vdiff 0  -0.5
rinp     inps   inp   1k
rinn     inns   inn   1k

* DAC ends at vref/2 through the driver's 3 kOhm, with a DC-only servo
* that sets the operating point while C1 is open
bsense1  sense1 0  v = v(x1p) - v(x1n)
rsense1  sense1 servo1  1g  noisy=0
csense1  servo1 0  1
bdp1     dps1   0  v = {vref/2} + {servo/2}*v(servo1)
bdn1     dns1   0  v = {vref/2} - {servo/2}*v(servo1)
rdp1     dps1   dp1   3k
rdn1     dns1   dn1   3k

bsense2  sense2 0  v = v(x2p) - v(x2n)
rsense2  sense2 servo2  1g  noisy=0
csense2  servo2 0  1
bdp2     dps2   0  v = {vref/2} + {servo/2}*v(servo2)
bdn2     dns2   0  v = {vref/2} - {servo/2}*v(servo2)
rdp2     dps2   dp2   3k
rdn2     dns2   dn2   3k

*-----------------------------------------------------------------------
* Device under test and load
*-----------------------------------------------------------------------

xint1    vdd1 0 0 ib1 vcmo chopa chopb inp inn dp1 dn1 x1p x1n  integrator1
xint2    vdd2 0 0 ib2 vcmo x1p x1n dp2 dn2 x2p x2n   integrator2

* static chopper drive, set for each phase by alter
vchopa   chopas 0  {vdd}
vchopb   chopbs 0  0
rchopa   chopas chopa  1k
rchopb   chopbs chopb  1k

cw_x1p   x1p    0  10f
cw_x1n   x1n    0  10f
cw_x2p   x2p    0  10f
cw_x2n   x2n    0  10f
* quantizer input, held in reset with the clock low
vclock   clk    0  0
rclock   clk    clkin  1k
xquant   vdd4 0 clkin x2p x2n q qb                          quantizer

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.control
set num_threads=1

*-----------------------------------------------------------------------
* One pass a phase
*-----------------------------------------------------------------------

* Phase a is straight (chop_a high), phase b crossed (chop_b high). Each
* pass copies its figures into the const plot with the phase's suffix,
* writes its density to noise_density.txt if it is the noisier so far,
* for the model's fit, and destroys its own plots, so that the next pass
* reuses their names. A const vector shadows a plot's own of the same
* name, so every copy carries a suffix.
let density_uvrms = 0
let crossed = 0
foreach phase a b

  let chop_b_level = crossed*@vdd1[dc]
  let chop_a_level = @vdd1[dc] - chop_b_level
  alter vchopa dc = $&chop_a_level
  alter vchopb dc = $&chop_b_level

  op
  noise v(x1p, x1n) vin dec 20 1 4k 1
  setplot noise2

  let in_uvrms = 1e6*inoise_total

  * ota1 contributors, integrated 1 Hz to 4 kHz and referred to the
  * integrator input. ngspice reads a dot as part of a variable name, so each
  * foreach word carries the whole tail of the vector name.
  let ota1_sq = 0
  foreach dev xm1p.msky130_fd_pr__pfet_01v8_lvt xm1n.msky130_fd_pr__pfet_01v8_lvt xmbias.msky130_fd_pr__pfet_01v8_lvt xmfix.msky130_fd_pr__pfet_01v8_lvt xmref.msky130_fd_pr__pfet_01v8_lvt xmx.msky130_fd_pr__nfet_01v8 xmsb.msky130_fd_pr__nfet_01v8 xmdb.msky130_fd_pr__pfet_01v8
    let contrib = 1e6*inoise_total.m.xint1.xota.$dev
    let ota1_sq = ota1_sq + contrib^2
    echo "contributor $phase $dev $&contrib"
  end
  foreach dev xmtail.msky130_fd_pr__pfet_01v8 xmtrim.msky130_fd_pr__pfet_01v8 xmda.msky130_fd_pr__pfet_01v8 xm9a.msky130_fd_pr__nfet_01v8_lvt xm9b.msky130_fd_pr__nfet_01v8_lvt xmt2.msky130_fd_pr__nfet_01v8 xm7p.msky130_fd_pr__nfet_01v8 xm7n.msky130_fd_pr__nfet_01v8
    let contrib = 1e6*inoise_total.m.xint1.xota.$dev
    let ota1_sq = ota1_sq + contrib^2
    echo "contributor $phase $dev $&contrib"
  end
  foreach dev xm8p.msky130_fd_pr__pfet_01v8 xm8n.msky130_fd_pr__pfet_01v8 xmfa.msky130_fd_pr__nfet_01v8 xmfb.msky130_fd_pr__nfet_01v8 xmfc.msky130_fd_pr__nfet_01v8 xmfd.msky130_fd_pr__nfet_01v8 xmfe.msky130_fd_pr__nfet_01v8 xmff.msky130_fd_pr__nfet_01v8
    let contrib = 1e6*inoise_total.m.xint1.xota.$dev
    let ota1_sq = ota1_sq + contrib^2
    echo "contributor $phase $dev $&contrib"
  end
  foreach dev xmfg.msky130_fd_pr__nfet_01v8 xmfh.msky130_fd_pr__nfet_01v8
    let contrib = 1e6*inoise_total.m.xint1.xota.$dev
    let ota1_sq = ota1_sq + contrib^2
    echo "contributor $phase $dev $&contrib"
  end

  * chopper switches
  foreach dev xmcgpa.msky130_fd_pr__nfet_01v8_lvt xmcgna.msky130_fd_pr__nfet_01v8_lvt xmcgpb.msky130_fd_pr__nfet_01v8_lvt xmcgnb.msky130_fd_pr__nfet_01v8_lvt
    let contrib = 1e6*inoise_total.m.xint1.xota.$dev
    let ota1_sq = ota1_sq + contrib^2
    echo "contributor $phase $dev $&contrib"
  end
  foreach dev xmcnpa.msky130_fd_pr__nfet_01v8_lvt xmcnna.msky130_fd_pr__nfet_01v8_lvt xmcnpb.msky130_fd_pr__nfet_01v8_lvt xmcnnb.msky130_fd_pr__nfet_01v8_lvt
    let contrib = 1e6*inoise_total.m.xint1.xota.$dev
    let ota1_sq = ota1_sq + contrib^2
    echo "contributor $phase $dev $&contrib"
  end

  * first-stage loads, one instance a finger, each printed as a whole
  foreach load xm3na xm3nb xm3pa xm3pb
    let load_sq = 0
    foreach finger 1.msky130_fd_pr__nfet_01v8 2.msky130_fd_pr__nfet_01v8 3.msky130_fd_pr__nfet_01v8
      let load_sq = load_sq + (1e6*inoise_total.m.xint1.xota.$load$finger)^2
    end
    let contrib = sqrt(load_sq)
    let ota1_sq = ota1_sq + load_sq
    echo "contributor $phase $load $&contrib"
  end

  foreach res xrzp.x0.rbody xrzp.x0.rhead xrzn.x0.rbody xrzn.x0.rhead xrsp1.x0.rbody xrsp1.x0.rhead xrsp2.x0.rbody xrsp2.x0.rhead xrsp3.x0.rbody xrsp3.x0.rhead
    let contrib = 1e6*inoise_total_r.xint1.xota.$res
    let ota1_sq = ota1_sq + contrib^2
    echo "contributor $phase $res $&contrib"
  end
  foreach res xrsp4.x0.rbody xrsp4.x0.rhead xrsn1.x0.rbody xrsn1.x0.rhead xrsn2.x0.rbody xrsn2.x0.rhead xrsn3.x0.rbody xrsn3.x0.rhead xrsn4.x0.rbody xrsn4.x0.rhead
    let contrib = 1e6*inoise_total_r.xint1.xota.$res
    let ota1_sq = ota1_sq + contrib^2
    echo "contributor $phase $res $&contrib"
  end
  let ota1_uvrms = sqrt(ota1_sq)
  * noise gain from the amplifier input to the integrator input is 2
  let ota1_input_uvrms = ota1_uvrms/2

  * R1 and Rd1, with their thermal part on its own
  let res_sq = 0
  let res_thermal_sq = 0
  foreach res xr1p1.x0.rbody xr1p1.x0.rhead xr1p2.x0.rbody xr1p2.x0.rhead xr1p3.x0.rbody xr1p3.x0.rhead xr1p4.x0.rbody xr1p4.x0.rhead
    let res_sq = res_sq + inoise_total_r.xint1.xrc.$res^2
  end
  foreach res xr1n1.x0.rbody xr1n1.x0.rhead xr1n2.x0.rbody xr1n2.x0.rhead xr1n3.x0.rbody xr1n3.x0.rhead xr1n4.x0.rbody xr1n4.x0.rhead
    let res_sq = res_sq + inoise_total_r.xint1.xrc.$res^2
  end
  foreach res xrdp1.x0.rbody xrdp1.x0.rhead xrdp2.x0.rbody xrdp2.x0.rhead xrdp3.x0.rbody xrdp3.x0.rhead xrdp4.x0.rbody xrdp4.x0.rhead
    let res_sq = res_sq + inoise_total_r.xint1.xrc.$res^2
  end
  foreach res xrdn1.x0.rbody xrdn1.x0.rhead xrdn2.x0.rbody xrdn2.x0.rhead xrdn3.x0.rbody xrdn3.x0.rhead xrdn4.x0.rbody xrdn4.x0.rhead
    let res_sq = res_sq + inoise_total_r.xint1.xrc.$res^2
  end
  foreach res xr1p1.x0.rbody_thermal xr1p1.x0.rhead_thermal xr1p2.x0.rbody_thermal xr1p2.x0.rhead_thermal xr1p3.x0.rbody_thermal xr1p3.x0.rhead_thermal xr1p4.x0.rbody_thermal xr1p4.x0.rhead_thermal
    let res_thermal_sq = res_thermal_sq + inoise_total_r.xint1.xrc.$res^2
  end
  foreach res xr1n1.x0.rbody_thermal xr1n1.x0.rhead_thermal xr1n2.x0.rbody_thermal xr1n2.x0.rhead_thermal xr1n3.x0.rbody_thermal xr1n3.x0.rhead_thermal xr1n4.x0.rbody_thermal xr1n4.x0.rhead_thermal
    let res_thermal_sq = res_thermal_sq + inoise_total_r.xint1.xrc.$res^2
  end
  foreach res xrdp1.x0.rbody_thermal xrdp1.x0.rhead_thermal xrdp2.x0.rbody_thermal xrdp2.x0.rhead_thermal xrdp3.x0.rbody_thermal xrdp3.x0.rhead_thermal xrdp4.x0.rbody_thermal xrdp4.x0.rhead_thermal
    let res_thermal_sq = res_thermal_sq + inoise_total_r.xint1.xrc.$res^2
  end
  foreach res xrdn1.x0.rbody_thermal xrdn1.x0.rhead_thermal xrdn2.x0.rbody_thermal xrdn2.x0.rhead_thermal xrdn3.x0.rbody_thermal xrdn3.x0.rhead_thermal xrdn4.x0.rbody_thermal xrdn4.x0.rhead_thermal
    let res_thermal_sq = res_thermal_sq + inoise_total_r.xint1.xrc.$res^2
  end
  let resistor_uvrms = 1e6*sqrt(res_sq)
  let resistor_thermal_uvrms = 1e6*sqrt(res_thermal_sq)

  * A resistor model that lost its thermal noise would leave the total
  * far too low, so the run fails rather than pass on it.
  if resistor_thermal_uvrms < 10
    echo "Error: the input and DAC resistors show $&resistor_thermal_uvrms uVrms of thermal noise in phase $phase"
  end

  setplot const
  let in_uvrms_$phase               = noise2.in_uvrms
  let ota1_uvrms_$phase             = noise2.ota1_uvrms
  let ota1_input_uvrms_$phase       = noise2.ota1_input_uvrms
  let resistor_uvrms_$phase         = noise2.resistor_uvrms
  let resistor_thermal_uvrms_$phase = noise2.resistor_thermal_uvrms
  if noise2.in_uvrms > density_uvrms
    let density_uvrms = noise2.in_uvrms
    setplot noise1
    set wr_singlescale
    set wr_vecnames
    wrdata noise_density.txt inoise_spectrum
  end
  destroy all
  let crossed = 1
end

*-----------------------------------------------------------------------
* Figures
*-----------------------------------------------------------------------

* the worse phase, and the lower thermal noise for the check's figure
let in_uvrms               = max(in_uvrms_a, in_uvrms_b)
let ota1_uvrms             = max(ota1_uvrms_a, ota1_uvrms_b)
let ota1_input_uvrms       = max(ota1_input_uvrms_a, ota1_input_uvrms_b)
let resistor_uvrms         = max(resistor_uvrms_a, resistor_uvrms_b)
let resistor_thermal_uvrms = min(resistor_thermal_uvrms_a, resistor_thermal_uvrms_b)

echo "in_a_uvrms = $&in_uvrms_a"
echo "in_b_uvrms = $&in_uvrms_b"
echo "in_uvrms = $&in_uvrms"
echo "ota1_uvrms = $&ota1_uvrms"
echo "ota1_input_uvrms = $&ota1_input_uvrms"
echo "resistor_uvrms = $&resistor_uvrms"
echo "resistor_thermal_uvrms = $&resistor_thermal_uvrms"
.endc

.end
