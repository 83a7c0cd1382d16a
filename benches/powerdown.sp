powerdown bench
*-----------------------------------------------------------------------
* powerdown.sp  settled power-down currents of the whole modulator
*-----------------------------------------------------------------------

.include ../circuits/bias.spice
.include ../circuits/chop_divider.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/quantizer.spice
.include ../circuits/dac_driver.spice
.include modulator_numerics.spice

* KLU loses Newton convergence on the nodes that float in power-down: on
* this deck it stopped with "timestep too small", and on the smaller bench
* before it took over forty iterations a step. This bench solves with
* Sparse, which the option below sets after the include's KLU.
.option sparse

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------

* The modulator bench's ramp and source impedances, with each block on
* its own zero-volt source below the common node
vsupply     vdd_source   0  pwl(0 0 10u {vdd})
rsupply     vdd_source   vdd   2
vrefsource  vref_source  0  pwl(0 0 10u {vref})
rref        vref_source  vref  20
cref        vref         0     1n

vbias       vdd  vdd_bias     0
vdivider    vdd  vdd_divider  0
vota1       vdd  vdd_ota1     0
vota2       vdd  vdd_ota2     0
vquant      vdd  vdd_quant    0
vdriver     vdd  vdd_driver   0

*-----------------------------------------------------------------------
* Mode pins, clock and input
*-----------------------------------------------------------------------

* PD follows the supply up and stays high, chopping on, clock held low
vpd         pd_source    0  pwl(0 0 10u {vdd})
rpd         pd_source    pd    1k
vchop       chop_source  0  pwl(0 0 10u {vdd})
rchop       chop_source  chop  1k
vclock      clk_source   0  0
rclock      clk_source   clk   1k

* +0.3 V differential, a quarter of full scale, from 1 kOhm a side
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

* 160 us of power-down after the ramp. duiquant.powerdown reads the table.
.control
set num_threads=1
set columns = ( v(vdd) v(pd) i(vsupply) i(vrefsource) i(vbias) i(vdivider) i(vota1) i(vota2) i(vquant) i(vdriver) i(vinp) i(vinn) )
save $columns
tran 10n 170u 0 $&max_step
rusage time
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata powerdown.txt $columns
.endc

.end
