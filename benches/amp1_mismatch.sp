amp1_mismatch bench
*-----------------------------------------------------------------------
* amp1_mismatch.sp  ota1 gain, margin and output current over mismatch
*-----------------------------------------------------------------------

.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/bias.spice
.include ../circuits/quantizer.spice

.include amp1_network.spice
.include amp1_small_signal.spice

*-----------------------------------------------------------------------
* Figures
*-----------------------------------------------------------------------

* amp1 without its output sweep. The instances expand in amp1's order, so
* a sample here is the same die as amp1's at that seed.
.control
set num_threads=1

let dc_gain_db  = min(dc_gain_db_a, dc_gain_db_b)
let pm_deg      = min(pm_deg_a, pm_deg_b)
let cm_pm_deg   = min(cm_pm_deg_a, cm_pm_deg_b)
let output_p_ua = output_ua_a
let output_n_ua = output_n_ua_a

echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "output_p_ua = $&output_p_ua"
echo "output_n_ua = $&output_n_ua"
.endc

.end
