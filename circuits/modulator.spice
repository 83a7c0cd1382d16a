*-----------------------------------------------------------------------
* modulator.spice  second-order CT delta-sigma modulator, top level
*-----------------------------------------------------------------------

.include integrator1.spice
.include integrator2.spice
.include quantizer.spice
.include dac_driver.spice
.include bias.spice
.include chop_divider.spice

.subckt modulator vdd vss vref clk chop pd inp inn dout

*-----------------------------------------------------------------------
* Bias and common-mode reference
*-----------------------------------------------------------------------

xbias   vdd vss pd ib1 ib2 vcmo start               bias

*-----------------------------------------------------------------------
* Chopper clock and quantizer clock gate
*-----------------------------------------------------------------------

xchop   vdd vss clk chop pd start clk_quant chop_a chop_b  chop_divider

*-----------------------------------------------------------------------
* Loop filter
*-----------------------------------------------------------------------

xint1   vdd vss pd ib1 vcmo chop_a chop_b inp inn dp dn x1p x1n  integrator1
xint2   vdd vss pd ib2 vcmo x1p x1n dp dn x2p x2n      integrator2

*-----------------------------------------------------------------------
* Quantizer and DAC
*-----------------------------------------------------------------------

xquant  vdd vss clk_quant x2p x2n q qb              quantizer
xdac    vdd vss vref pd q qb dp dn dout             dac_driver

*-----------------------------------------------------------------------
* Wire loads between blocks
*-----------------------------------------------------------------------

cw_inp   inp   vss  10f
cw_inn   inn   vss  10f
cw_ib1   ib1   vss  10f
cw_ib2   ib2   vss  10f
cw_vcmo  vcmo  vss  10f
cw_x1p   x1p   vss  10f
cw_x1n   x1n   vss  10f
cw_x2p   x2p   vss  10f
cw_x2n   x2n   vss  10f
cw_clk   clk   vss  10f
cw_chop  chop  vss  10f
cw_pd    pd    vss  10f
cw_start start vss  10f
cw_clk_quant  clk_quant  vss  10f
cw_chop_a     chop_a     vss  10f
cw_chop_b     chop_b     vss  10f
cw_q     q     vss  10f
cw_qb    qb    vss  10f
cw_dp    dp    vss  10f
cw_dn    dn    vss  10f
cw_dout  dout  vss  10f

.ends modulator
