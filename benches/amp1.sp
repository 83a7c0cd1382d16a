amp1 bench
*-----------------------------------------------------------------------
* amp1.sp  ota1 in its integrator network, loaded by integrator2
*-----------------------------------------------------------------------

.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/bias.spice
.include ../circuits/quantizer.spice

.include amp1_network.spice
.include amp1_small_signal.spice

*-----------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------

.control
set num_threads=1

*-----------------------------------------------------------------------
* Output range a phase
*-----------------------------------------------------------------------

* The servo walks the output across the rails, and the range ends where
* the incremental gain is 20 dB below the small-signal DC gain, at the
* first such point on either side of the balanced one. The tolerances are
* tight because vg moves by only microvolts a step.
option reltol=1e-6 vntol=1e-9 abstol=1e-14

let crossed = 0
foreach phase a b
  let chop_b_level = crossed*@vdd1[dc]
  let chop_a_level = @vdd1[dc] - chop_b_level
  alter vchopa dc = $&chop_a_level
  alter vchopb dc = $&chop_b_level

  dc vsweep -0.25 0.25 0.0025
  let out_dm = v(yp) - v(yn)

  * A sweep point that lost convergence can land on a state that is no
  * DC solution. The virtual grounds' common mode is fixed by the
  * resistors alone, so a point where it moves marks such a state.
  let vg_cm_error_mv = 1000*vecmax(abs((v(vgp) + v(vgn))/2 - const.vg_cm_op_$phase))
  if vg_cm_error_mv gt 1
    echo "Error: a point of the output sweep is no DC solution in phase $phase, the virtual grounds moved $&vg_cm_error_mv mV"
  end

  let gain_inc = abs(deriv(out_dm)/deriv(v(vgp) - v(vgn)))
  let gain_rel = gain_inc/const.gain_dc_$phase
  let sweep_lo = 1
  let sweep_hi = -1
  meas dc sweep_lo when gain_rel=0.1 rise=last to=0
  meas dc sweep_hi when gain_rel=0.1 fall=1 from=0
  if sweep_lo > 0.5
    echo "Error: the gain does not fall by 20 dB at the lower end of the sweep in phase $phase"
  end
  if sweep_hi < -0.5
    echo "Error: the gain does not fall by 20 dB at the upper end of the sweep in phase $phase"
  end
  let out_hi = 0
  let out_lo = 0
  meas dc out_hi find out_dm at=sweep_lo
  meas dc out_lo find out_dm at=sweep_hi
  * single-ended peak a side about the output common mode
  let out_range_v = min(abs(out_hi), abs(out_lo))/2

  setplot const
  let vg_cm_error_mv_$phase = dc1.vg_cm_error_mv
  let out_range_v_$phase    = dc1.out_range_v
  destroy all
  let crossed = 1
end

*-----------------------------------------------------------------------
* Figures
*-----------------------------------------------------------------------

* Each judged figure, and each check's, is the worse phase's. The other
* operating-point figures are phase a's, the unchopped mode.
let dc_gain_db       = min(dc_gain_db_a, dc_gain_db_b)
let gbw_mhz          = min(gbw_mhz_a, gbw_mhz_b)
let pm_deg           = min(pm_deg_a, pm_deg_b)
let pm_cm1_deg       = min(pm_cm1_deg_a, pm_cm1_deg_b)
let pm_cm2_deg       = min(pm_cm2_deg_a, pm_cm2_deg_b)
let cm_pm_deg        = min(cm_pm_deg_a, cm_pm_deg_b)
let out_range_v      = min(out_range_v_a, out_range_v_b)
let vg_offset_mv     = max(vg_offset_mv_a, vg_offset_mv_b)
let vg_cm_error_mv   = max(vg_cm_error_mv_a, vg_cm_error_mv_b)
let tail_headroom_mv = min(tail_headroom_mv_a, tail_headroom_mv_b)
let switch_in_kohm   = max(switch_in_kohm_a, switch_in_kohm_b)
let switch_out_kohm  = max(switch_out_kohm_a, switch_out_kohm_b)

* Phase b crosses the input, so the mean of the two signed offsets
* cancels the first stage's own. What is left is the second stage's
* offset over the first stage's gain alone: the switches carry no DC
* here, so their charge injection, which sets the real residual, does
* not show.
let input_offset_mv    = input_offset_mv_a
let input_offset_b_mv  = input_offset_mv_b
let residual_offset_mv = (input_offset_mv_a + input_offset_mv_b)/2

echo "dc_gain_db_a = $&dc_gain_db_a"
echo "dc_gain_db_b = $&dc_gain_db_b"
echo "gbw_mhz_a = $&gbw_mhz_a"
echo "gbw_mhz_b = $&gbw_mhz_b"
echo "pm_deg_a = $&pm_deg_a"
echo "pm_deg_b = $&pm_deg_b"
echo "cm_pm_deg_a = $&cm_pm_deg_a"
echo "cm_pm_deg_b = $&cm_pm_deg_b"
echo "out_range_v_a = $&out_range_v_a"
echo "out_range_v_b = $&out_range_v_b"
echo "vg_offset_mv = $&vg_offset_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "input_offset_b_mv = $&input_offset_b_mv"
echo "residual_offset_mv = $&residual_offset_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "ota1_ua = $&ota1_ua_a"
echo "output_ua = $&output_ua_a"
echo "out_cm = $&out_cm_a"
echo "n1_offset_mv = $&n1_offset_mv_a"
echo "pair_vov_mv = $&pair_vov_mv_a"
echo "r1_mohm = $&r1_mohm_a"
echo "switch_in_kohm = $&switch_in_kohm"
echo "switch_out_kohm = $&switch_out_kohm"
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
echo "fc_dm_mhz = $&fc_dm_mhz_a"
echo "pm_cm1_deg = $&pm_cm1_deg"
echo "pm_cm2_deg = $&pm_cm2_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "vg_cm_error_mv = $&vg_cm_error_mv"
echo "out_range_v = $&out_range_v"
.endc

.end
