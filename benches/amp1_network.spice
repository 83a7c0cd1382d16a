*-----------------------------------------------------------------------
* amp1_network.spice  ota1 in its integrator network, shared by benches
*-----------------------------------------------------------------------

* dac_held = 1 holds the DAC at one bit, which the 10 mV check must reject
.param dac_held = 0
.param servo    = 0.1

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

vincm    incm   0  {vcm}
vinp     inps   incm  dc 0  ac 0.5
vinn     inns   incm  dc 0  ac 0.5 180
rinp     inps   inp   1k
rinn     inns   inn   1k

* The DAC ends sit at vref/2 through the driver's 3 kOhm. The servo adds
* a DC-only correction from the lowpassed output, so the operating point
* exists while C1 is open, and vsweep moves the output for the range run.
vsweep   sweep  0  0
bsense1  sense1 0  v = v(x1p) - v(x1n)
rsense1  sense1 servo1  1g  noisy=0
csense1  servo1 0  1
bdp1     dps1   0  v = {vref/2*(1+dac_held)} + {servo/2}*v(servo1) + v(sweep)/2
bdn1     dns1   0  v = {vref/2*(1-dac_held)} - {servo/2}*v(servo1) - v(sweep)/2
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
* Device under test
*-----------------------------------------------------------------------

xrc1     0 inp inn dp1 dn1 vgp vgn x1p x1n                   integrator1_rc
xota1    vdd1 0 0 ib1 vcmo chopa chopb vgp vgn yp yn cm1y cm1x cm2y cm2x  ota1

* static chopper drive, set for each phase by alter
vchopa   chopas 0  {vdd}
vchopb   chopbs 0  0
rchopa   chopas chopa  1k
rchopb   chopbs chopb  1k

* Loop probes (Tian): a series source from the driving side y to the
* loaded side x, and a current into x, each set by alter
vdmp     yp     x1p   dc 0  ac 0
vdmn     yn     x1n   dc 0  ac 0
idmp     0      x1p   dc 0  ac 0
idmn     0      x1n   dc 0  ac 0
vcm1     cm1y   cm1x  dc 0  ac 0
icm1     0      cm1x  dc 0  ac 0
vcm2     cm2y   cm2x  dc 0  ac 0
icm2     0      cm2x  dc 0  ac 0

cw_vgp   vgp    0  10f
cw_vgn   vgn    0  10f
cw_x1p   x1p    0  10f
cw_x1n   x1n    0  10f

*-----------------------------------------------------------------------
* Load
*-----------------------------------------------------------------------

xint2    vdd2 0 0 ib2 vcmo x1p x1n dp2 dn2 x2p x2n   integrator2

cw_x2p   x2p    0  10f
cw_x2n   x2n    0  10f
* quantizer input, held in reset with the clock low
vclock   clk    0  0
rclock   clk    clkin  1k
xquant   vdd4 0 clkin x2p x2n q qb                          quantizer
