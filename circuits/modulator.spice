*-----------------------------------------------------------------------
* modulator.spice  second-order CT delta-sigma modulator, top level
*-----------------------------------------------------------------------

.include integrator1.spice
.include integrator2.spice
.include quantizer.spice
.include dac_driver.spice
.include bias.spice

.subckt modulator vdd vss vref clk inp inn dout

*-----------------------------------------------------------------------
* Bias and common-mode reference
*-----------------------------------------------------------------------

xbias   vdd vss ib1 ib2 vcmo                        bias

*-----------------------------------------------------------------------
* Loop filter
*-----------------------------------------------------------------------

xint1   vdd vss ib1 vcmo inp inn dp dn x1p x1n      integrator1
xint2   vdd vss ib2 vcmo x1p x1n dp dn x2p x2n      integrator2

*-----------------------------------------------------------------------
* Quantizer and DAC
*-----------------------------------------------------------------------

xquant  vdd vss clk x2p x2n q qb                    quantizer
xdac    vdd vss vref q qb dp dn dout                dac_driver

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
cw_q     q     vss  10f
cw_qb    qb    vss  10f
cw_dp    dp    vss  10f
cw_dn    dn    vss  10f
cw_dout  dout  vss  10f

.ends modulator
