vref bench
*-----------------------------------------------------------------------
* vref.sp  reference current, held and toggling DAC
*-----------------------------------------------------------------------

.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/quantizer.spice
.include ../circuits/dac_driver.spice

.option trtol=1 reltol=1e-4

.param period = 976.5625n

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------

* Two copies of the quantizer and DAC, each with its own reference
* source, so the held copy gives the DC current and the difference per
* period gives the charge of one DAC transition.
vsupply    vdd        0  pwl(0 0 0.5u {vdd})
vrefheld   vref_held  0  pwl(0 0 0.5u {vref})
vreftoggle vref_tog   0  pwl(0 0 0.5u {vref})
rrefheld   vref_held  vrefh  20
rreftoggle vref_tog   vreft  20
crefheld   vrefh      0      1n
creftoggle vreft      0      1n

*-----------------------------------------------------------------------
* Clock and comparator inputs
*-----------------------------------------------------------------------

vclk     clk_s   0     pulse(0 {vdd} 1u 1n 1n 487.28n {period})
rclk     clk_s   clk   1k

* The toggling input changes sign in the middle of each reset phase.
vtoggle  toggle  0     pulse(-0.05 0.05 {1u+0.75*period} 1n 1n {period-1n} {2*period})
btogp    togp_s  0     v = {vdd/2} + v(toggle)/2
btogn    togn_s  0     v = {vdd/2} - v(toggle)/2
rtogp    togp_s  togp  1k
rtogn    togn_s  togn  1k
vheldp   heldp_s 0     {vdd/2 + 0.025}
vheldn   heldn_s 0     {vdd/2 - 0.025}
rheldp   heldp_s heldp 1k
rheldn   heldn_s heldn 1k

*-----------------------------------------------------------------------
* Quantizers and DAC drivers
*-----------------------------------------------------------------------

xqheld   vdd 0 clk heldp heldn qh qbh                quantizer
xdheld   vdd 0 vrefh 0 qh qbh dph dnh douth          dac_driver
xqtog    vdd 0 clk togp togn qt qbt                  quantizer
xdtog    vdd 0 vreft 0 qt qbt dpt dnt doutt          dac_driver

cw_qh    qh     0  10f
cw_qbh   qbh    0  10f
cw_dph   dph    0  10f
cw_dnh   dnh    0  10f
cw_qt    qt     0  10f
cw_qbt   qbt    0  10f
cw_dpt   dpt    0  10f
cw_dnt   dnt    0  10f
cw_clk   clk    0  10f
cdouth   douth  0  20f
cdoutt   doutt  0  20f

*-----------------------------------------------------------------------
* Integrator networks
*-----------------------------------------------------------------------

* Inputs, virtual grounds and outputs are held where the running loop
* keeps them, so the DAC resistors carry their loop currents.
vin1     in1    0  {vcm}
vin2     in2    0  {vdd/2}
vvg      vg     0  0.75
vout     out    0  {vdd/2}

xrc1h    0 in1 in1 dph dnh vg vg out out  integrator1_rc
xrc2h    0 in2 in2 dph dnh vg vg out out  integrator2_rc
xrc1t    0 in1 in1 dpt dnt vg vg out out  integrator1_rc
xrc2t    0 in2 in2 dpt dnt vg vg out out  integrator2_rc

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.csparam period_s = {period}

* 16 whole periods after the first eight decisions
.control
set num_threads=1
save i(vrefheld) i(vreftoggle) v(qt) v(qbt) v(qh) v(qbh)
tran 1n 26u 0 20n

meas tran held_a    avg i(vrefheld)   from=9.5u to=25.125u
meas tran toggle_a  avg i(vreftoggle) from=9.5u to=25.125u
meas tran toggles   when v(qt)=v(qbt) cross=last
let held_q = v(qh) - v(qbh)
meas tran held_low  min held_q  from=9.5u to=25.125u
meas tran held_high max held_q  from=9.5u to=25.125u

* The held copy must keep one decision over the window, and the toggling
* one must still toggle at its end.
if held_low*held_high le 0
  echo "Error: the held quantizer changed its decision in the window"
  quit
end
if toggles lt 24u
  echo "Error: the toggling quantizer stopped at $&toggles s"
  quit
end

let vref_dc_ua     = -1e6*held_a
let vref_toggle_ua = -1e6*toggle_a
let vref_charge_fc = 1e15*(held_a - toggle_a)*period_s
echo "vref_dc_ua = $&vref_dc_ua"
echo "vref_toggle_ua = $&vref_toggle_ua"
echo "vref_charge_fc = $&vref_charge_fc"
.endc

.end
