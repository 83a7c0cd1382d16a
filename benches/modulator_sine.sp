duiquant modulator sine bench
*-----------------------------------------------------------------------
* modulator_sine.sp  whole modulator, -6 dBFS 1 kHz sine
*-----------------------------------------------------------------------

.include ../circuits/modulator.spice
.include modulator_numerics.spice

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------

vsupply     vdd_source   0  pwl(0 0 10u {vdd})
rsupply     vdd_source   vdd   2
vrefsource  vref_source  0  pwl(0 0 10u {vref})
rref        vref_source  vref  20
cref        vref         0     1n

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

* 0.6 V differential peak (-6 dBFS) at 1 kHz, exactly 1024 clock periods a
* cycle, so that the record is coherent; common mode ramps with the supply
vincm       in_cm        0  pwl(0 0 10u {vcm})
vsinp       inp_source   in_cm  sin(0  0.3 1k)
vsinn       inn_source   in_cm  sin(0 -0.3 1k)
rinp        inp_source   inp   1k
rinn        inn_source   inn   1k

xdut        vdd 0 vref clk chop pd inp inn dout  modulator

cload       dout         0     20f

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

* 8.07 ms: ramp, power-down to 20 us, about 50 us of wake-up, then the
* 8192-bit record
.control
set num_threads=1
save v(clk) v(dout) v(xdut.q) v(xdut.qb)
tran 1n 8.07m 0 $&max_step
rusage time
set wr_singlescale
set wr_vecnames

* Time needs every digit. With the ten that signoff sets, rows 1e-14 s apart
* were written with equal times.
set numdgt=15
wrdata modulator_sine.txt v(clk) v(dout) v(xdut.q) v(xdut.qb)
.endc

.end
