duiquant modulator bench
*-----------------------------------------------------------------------
* modulator.sp  whole modulator, power-down then quarter-scale DC input
*-----------------------------------------------------------------------

.include ../circuits/modulator.spice
.include modulator_numerics.spice

* chop_on = 0 runs ota1 unchopped; input_fs is the differential DC input
* in full scale
.param chop_on    = 1
.param input_fs   = 0.25
.param pd_release = 15u

*-----------------------------------------------------------------------
* Supplies
*-----------------------------------------------------------------------

* Both supplies ramp from 0 V, so the bias and the latches start as in
* silicon and no operating point is needed.
vsupply     vdd_source   0  pwl(0 0 10u {vdd})
rsupply     vdd_source   vdd   2
vrefsource  vref_source  0  pwl(0 0 10u {vref})
rref        vref_source  vref  20
cref        vref         0     1n

*-----------------------------------------------------------------------
* Mode pins
*-----------------------------------------------------------------------

* PD follows the supply up, so the modulator comes out of the ramp powered
* down, and falls at pd_release. Power-down current is read just before.
vpd         pd_source    0  pwl(0 0 10u {vdd} {pd_release} {vdd} {pd_release + 1n} 0)
rpd         pd_source    pd    1k
vchop       chop_source  0  pwl(0 0 10u {vdd*chop_on})
rchop       chop_source  chop  1k

*-----------------------------------------------------------------------
* Clock and input
*-----------------------------------------------------------------------

* 1.024 MHz from a 1 kOhm driver with 1 ns edges, starting after the ramp
vclock      clk_source   0  pulse(0 {vdd} 12u 1n 1n 487.28n 976.5625n)
rclock      clk_source   clk   1k

* +0.3 V differential by default, a quarter of full scale, from 1 kOhm
* a side
vinp        inp_source   0  pwl(0 0 10u {vcm+input_fs*vref/2})
vinn        inn_source   0  pwl(0 0 10u {vcm-input_fs*vref/2})
rinp        inp_source   inp   1k
rinn        inn_source   inn   1k

xdut        vdd 0 vref clk chop pd inp inn dout  modulator

* decimator input
cload       dout         0     20f

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

* 450 periods: ramp, power-down, wake-up, then the 384-period window,
* which starts 50 us after PD falls
.control
set num_threads=1
set columns = ( v(clk) v(dout) v(xdut.q) v(xdut.qb) v(inp) v(inn) v(vdd) v(vref) v(pd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vsupply) i(vrefsource) i(vinp) i(vinn) )
save $columns
tran 1n 440u 0 $&max_step
set wr_singlescale
set wr_vecnames

* Time needs every digit. With the ten that signoff sets, rows 1e-14 s apart
* were written with equal times.
set numdgt=15
wrdata modulator.txt $columns
.endc

.end
