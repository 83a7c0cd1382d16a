power_split bench
*-----------------------------------------------------------------------
* power_split.sp  supply current of each block in the running loop
*-----------------------------------------------------------------------

.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/quantizer.spice
.include ../circuits/dac_driver.spice
.include ../circuits/bias.spice
.include ../circuits/chop_divider.spice
.include modulator_numerics.spice

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------

* The modulator bench's ramp and source impedances. Each block hangs on
* its own zero-volt source below the common node, so the split adds up
* to the modulator's supply power.
vsupply     vdd_source   0  pwl(0 0 10u {vdd})
rsupply     vdd_source   vdd   2
vrefsource  vref_source  0  pwl(0 0 10u {vref})
rref        vref_source  vref  20
cref        vref         0     1n

vbias       vdd  vdd_bias   0
vota1       vdd  vdd_ota1   0
vota2       vdd  vdd_ota2   0
vquant      vdd  vdd_quant  0
vdriver     vdd  vdd_driver 0
vdivider    vdd  vdd_divider 0

*-----------------------------------------------------------------------
* Mode pins
*-----------------------------------------------------------------------

* powered down through the ramp as in the modulator bench, chopping on
vpd         pd_source    0  pwl(0 0 10u {vdd} 15u {vdd} 15.001u 0)
rpd         pd_source    pd    1k
vchop       chop_source  0  pwl(0 0 10u {vdd})
rchop       chop_source  chop  1k

*-----------------------------------------------------------------------
* Clock and input
*-----------------------------------------------------------------------

vclock      clk_source   0  pulse(0 {vdd} 12u 1n 1n 487.28n 976.5625n)
rclock      clk_source   clk   1k

vinp        inp_source   0  pwl(0 0 10u {vcm+0.15})
vinn        inn_source   0  pwl(0 0 10u {vcm-0.15})
rinp        inp_source   inp   1k
rinn        inn_source   inn   1k

*-----------------------------------------------------------------------
* Modulator, blocks wired as in the top level
*-----------------------------------------------------------------------

xbias   vdd_bias    0 pd ib1 ib2 vcmo start                       bias
xchop   vdd_divider 0 clk chop pd start clk_quant chop_a chop_b  chop_divider
xint1   vdd_ota1    0 pd ib1 vcmo chop_a chop_b inp inn dp dn x1p x1n  integrator1
xint2   vdd_ota2    0 pd ib2 vcmo x1p x1n dp dn x2p x2n             integrator2
xquant  vdd_quant   0 clk_quant x2p x2n q qb                      quantizer
xdac    vdd_driver  0 vref pd q qb dp dn dout                     dac_driver

cw_inp   inp   0  10f
cw_inn   inn   0  10f
cw_ib1   ib1   0  10f
cw_ib2   ib2   0  10f
cw_vcmo  vcmo  0  10f
cw_x1p   x1p   0  10f
cw_x1n   x1n   0  10f
cw_x2p   x2p   0  10f
cw_x2n   x2n   0  10f
cw_clk   clk   0  10f
cw_chop  chop  0  10f
cw_pd    pd    0  10f
cw_start start 0  10f
cw_clk_quant  clk_quant  0  10f
cw_chop_a     chop_a     0  10f
cw_chop_b     chop_b     0  10f
cw_q     q     0  10f
cw_qb    qb    0  10f
cw_dp    dp    0  10f
cw_dn    dn    0  10f
cw_dout  dout  0  10f
cload    dout  0  20f

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.csparam supply_v    = {vdd}
.csparam reference_v = {vref}

* 128 settled periods after 75 us, which wake-up from power-down needs
.control
set num_threads=1
save i(vsupply) i(vrefsource) i(vbias) i(vota1) i(vota2) i(vquant) i(vdriver) i(vdivider)
+    @m.xint1.xota.xmtail.msky130_fd_pr__pfet_01v8[id]
+    @m.xint1.xota.xmtrim.msky130_fd_pr__pfet_01v8[id]
+    @m.xint1.xota.xm8p.msky130_fd_pr__pfet_01v8[id]
+    @m.xint1.xota.xm8n.msky130_fd_pr__pfet_01v8[id]
tran 1n 200u 0 $&max_step

meas tran supply_a   avg i(vsupply)    from=75u to=200u
meas tran vref_a     avg i(vrefsource) from=75u to=200u
meas tran bias_a     avg i(vbias)      from=75u to=200u
meas tran ota1_a     avg i(vota1)      from=75u to=200u
meas tran ota2_a     avg i(vota2)      from=75u to=200u
meas tran quant_a    avg i(vquant)     from=75u to=200u
meas tran driver_a   avg i(vdriver)    from=75u to=200u
meas tran divider_a  avg i(vdivider)   from=75u to=200u
meas tran tail_a     avg @m.xint1.xota.xmtail.msky130_fd_pr__pfet_01v8[id] from=75u to=200u
meas tran trim_a     avg @m.xint1.xota.xmtrim.msky130_fd_pr__pfet_01v8[id] from=75u to=200u
meas tran outp_a     avg @m.xint1.xota.xm8p.msky130_fd_pr__pfet_01v8[id]   from=75u to=200u
meas tran outn_a     avg @m.xint1.xota.xm8n.msky130_fd_pr__pfet_01v8[id]   from=75u to=200u

* A source's current flows into its + node, so the supplies read negative.
let bias_ua        = 1e6*bias_a
let ota1_ua        = 1e6*ota1_a
let ota1_tail_ua   = 1e6*(tail_a + trim_a)
let ota1_output_ua = 1e6*(outp_a + outn_a)
let ota1_other_ua  = ota1_ua - ota1_tail_ua - ota1_output_ua
let ota2_ua        = 1e6*ota2_a
let quant_ua       = 1e6*quant_a
let driver_ua      = 1e6*driver_a
let divider_ua     = 1e6*divider_a
let vref_ua        = -1e6*vref_a
let power_uw       = -1e6*(supply_v*supply_a + reference_v*vref_a)
echo "bias_ua = $&bias_ua"
echo "ota1_ua = $&ota1_ua"
echo "ota1_tail_ua = $&ota1_tail_ua"
echo "ota1_output_ua = $&ota1_output_ua"
echo "ota1_other_ua = $&ota1_other_ua"
echo "ota2_ua = $&ota2_ua"
echo "quant_ua = $&quant_ua"
echo "driver_ua = $&driver_ua"
echo "divider_ua = $&divider_ua"
echo "vref_ua = $&vref_ua"
echo "power_uw = $&power_uw"
.endc

.end
