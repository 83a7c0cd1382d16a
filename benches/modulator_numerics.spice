*-----------------------------------------------------------------------
* modulator_numerics.spice  transient settings of the modulator benches
*-----------------------------------------------------------------------

.option method=trap reltol=3e-4 trtol=1
.csparam max_step = 20n
