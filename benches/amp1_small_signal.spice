*-----------------------------------------------------------------------
* amp1_small_signal.spice  ota1 operating point and loops, both phases
*-----------------------------------------------------------------------

* Included after amp1_network.spice. Its control block runs ahead of the
* including deck's own and leaves each figure in the const plot with the
* phase's suffix.
.control
set num_threads=1

*-----------------------------------------------------------------------
* Small-signal pass a phase
*-----------------------------------------------------------------------

* Phase a is straight (chop_a high), phase b crossed (chop_b high). Each
* pass copies its figures into the const plot with the phase's suffix,
* then destroys its own plots, so that the next pass reuses their names.
* A const vector shadows a plot's own of the same name, so every copy
* carries a suffix.
let crossed = 0
foreach phase a b

  let chop_b_level = crossed*@vdd1[dc]
  let chop_a_level = @vdd1[dc] - chop_b_level
  alter vchopa dc = $&chop_a_level
  alter vchopb dc = $&chop_b_level

  * Operating point
  op
  let vg_cm_op         = (v(vgp) + v(vgn))/2
  let vg_offset_mv     = 1000*abs(v(vgp) - v(vgn))
  let input_offset_mv  = 1000*(v(vgp) - v(vgn))
  let tail_vsd         = v(vdd1) - v(xota1.tail)
  let tail_vdsat       = max(abs(@m.xota1.xmtail.msky130_fd_pr__pfet_01v8[vdsat]), abs(@m.xota1.xmtrim.msky130_fd_pr__pfet_01v8[vdsat]))
  let tail_headroom_mv = 1000*(tail_vsd - tail_vdsat)
  let ota1_ua          = -1e6*i(vdd1)
  let out_cm           = (v(x1p) + v(x1n))/2
  * n1_offset_mv is the second stage's differential input, its own offset
  let n1_offset_mv     = 1000*(v(xota1.n1p) - v(xota1.n1n))
  let output_ua        = 1e6*@m.xota1.xm7p.msky130_fd_pr__nfet_01v8[id]
  let output_n_ua      = 1e6*@m.xota1.xm7n.msky130_fd_pr__nfet_01v8[id]
  let pair_vov_mv      = 1000*(v(xota1.tail) - v(xota1.gp) - abs(@m.xota1.xm1p.msky130_fd_pr__pfet_01v8_lvt[vth]))
  let r1_mohm          = 1e-3*(v(inp) - v(vgp))/(v(inps) - v(inp))
  * on-resistance of the switches that join inp to the pair's gate and
  * d1p to the second stage in this phase
  let switch_in_kohm   = 1e-3/(@m.xota1.xmcgpa.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xota1.xmcgnb.msky130_fd_pr__nfet_01v8_lvt[gds])
  let switch_out_kohm  = 1e-3/(@m.xota1.xmcnpa.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xota1.xmcnnb.msky130_fd_pr__nfet_01v8_lvt[gds])
  if vg_offset_mv > 10
    echo "Error: virtual grounds $&vg_offset_mv mV apart in phase $phase, the operating point is not balanced"
  end

  * 1: amplifier gain, input driven
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  ac dec 40 1 1g
  let a_dm = (v(yp) - v(yn))/(v(vgp) - v(vgn))
  let a_db = db(a_dm)
  let gain_dc = abs(a_dm[0])
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0

  * 2, 3: differential loop, broken at the amplifier outputs
  alter @vdmp[acmag] = 0.5
  alter @vdmn[acmag] = 0.5
  alter @vdmn[acphase] = 180
  ac dec 40 1 1g
  let tv = -(v(yp) - v(yn))/(v(x1p) - v(x1n))
  alter @vdmp[acmag] = 0
  alter @vdmn[acmag] = 0
  alter @idmp[acmag] = 0.5
  alter @idmn[acmag] = 0.5
  alter @idmn[acphase] = 180
  ac dec 40 1 1g
  let iy = i(vdmp) - i(vdmn)
  let ti = -iy/(iy + 1)
  let t_dm = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
  alter @idmp[acmag] = 0
  alter @idmn[acmag] = 0

  * 4, 5: common-mode loop, broken at the tail trim's gate
  alter @vcm1[acmag] = 1
  ac dec 40 1 1g
  let tv = -v(cm1y)/v(cm1x)
  alter @vcm1[acmag] = 0
  alter @icm1[acmag] = 1
  ac dec 40 1 1g
  let iy = i(vcm1)
  let ti = -iy/(iy + 1)
  let t_cm1 = (ac4.tv*ti - 1)/(ac4.tv + ti + 2)
  alter @icm1[acmag] = 0

  * 6, 7: the same loop, broken after the output sense
  alter @vcm2[acmag] = 1
  ac dec 40 1 1g
  let tv = -v(cm2y)/v(cm2x)
  alter @vcm2[acmag] = 0
  alter @icm2[acmag] = 1
  ac dec 40 1 1g
  let iy = i(vcm2)
  let ti = -iy/(iy + 1)
  let t_cm2 = (ac6.tv*ti - 1)/(ac6.tv + ti + 2)
  alter @icm2[acmag] = 0

  * Gain and gain-bandwidth
  setplot ac1
  let dc_gain_db = a_db[0]
  * Above a few MHz C1 feeds vg straight through to the output, so the
  * gain levels off near 0 dB. The gain-bandwidth product is read where
  * the gain falls through 20 dB instead, well inside the single-pole slope.
  let f20 = -1
  meas ac f20 when a_db=20 fall=1
  if f20 < 0
    echo "Error: the amplifier gain never falls through 20 dB in phase $phase"
  end
  let gbw_mhz = 10*f20/1e6

  * The unwrapped phase can end a whole turn away, as when the broken loop
  * has right-half-plane poles, so each margin is folded into (-180, 180].

  * Differential phase margin at the last crossing above 100 kHz
  setplot ac3
  let t_db = db(t_dm)
  let t_ph = 180/pi*cph(t_dm)
  let fc_dm = -1
  meas ac fc_dm when t_db=0 cross=last from=1e5
  if fc_dm < 0
    echo "Error: the differential loop gain has no 0 dB crossing above 100 kHz in phase $phase"
  end
  let ph_dm = 0
  meas ac ph_dm find t_ph at=fc_dm
  let pm_deg = 180 + ph_dm
  while pm_deg gt 180
    let pm_deg = pm_deg - 360
  end
  while pm_deg le -180
    let pm_deg = pm_deg + 360
  end
  let fc_dm_mhz = fc_dm/1e6

  * phase a's differential return ratio for the datasheet plot
  if crossed eq 0
    set wr_singlescale
    set wr_vecnames
    wrdata amp1_loop.txt t_dm
  end

  * Common-mode phase margins
  setplot ac5
  let t_db = db(t_cm1)
  let t_ph = 180/pi*cph(t_cm1)
  let fc_cm1 = -1
  meas ac fc_cm1 when t_db=0 cross=last
  if fc_cm1 < 0
    echo "Error: the common-mode loop gain at cmfb1 has no 0 dB crossing in phase $phase"
  end
  let ph_cm1 = 0
  meas ac ph_cm1 find t_ph at=fc_cm1
  let pm_cm1_deg = 180 + ph_cm1
  while pm_cm1_deg gt 180
    let pm_cm1_deg = pm_cm1_deg - 360
  end
  while pm_cm1_deg le -180
    let pm_cm1_deg = pm_cm1_deg + 360
  end

  setplot ac7
  let t_db = db(t_cm2)
  let t_ph = 180/pi*cph(t_cm2)
  let fc_cm2 = -1
  meas ac fc_cm2 when t_db=0 cross=last
  if fc_cm2 < 0
    echo "Error: the common-mode loop gain at cmfb2 has no 0 dB crossing in phase $phase"
  end
  let ph_cm2 = 0
  meas ac ph_cm2 find t_ph at=fc_cm2
  let pm_cm2_deg = 180 + ph_cm2
  while pm_cm2_deg gt 180
    let pm_cm2_deg = pm_cm2_deg - 360
  end
  while pm_cm2_deg le -180
    let pm_cm2_deg = pm_cm2_deg + 360
  end

  setplot const
  let vg_cm_op_$phase         = op1.vg_cm_op
  let vg_offset_mv_$phase     = op1.vg_offset_mv
  let input_offset_mv_$phase  = op1.input_offset_mv
  let tail_headroom_mv_$phase = op1.tail_headroom_mv
  let ota1_ua_$phase          = op1.ota1_ua
  let out_cm_$phase           = op1.out_cm
  let n1_offset_mv_$phase     = op1.n1_offset_mv
  let output_ua_$phase        = op1.output_ua
  let output_n_ua_$phase      = op1.output_n_ua
  let pair_vov_mv_$phase      = op1.pair_vov_mv
  let r1_mohm_$phase          = op1.r1_mohm
  let switch_in_kohm_$phase   = op1.switch_in_kohm
  let switch_out_kohm_$phase  = op1.switch_out_kohm
  let gain_dc_$phase          = ac1.gain_dc
  let dc_gain_db_$phase       = ac1.dc_gain_db
  let gbw_mhz_$phase          = ac1.gbw_mhz
  let pm_deg_$phase           = ac3.pm_deg
  let fc_dm_mhz_$phase        = ac3.fc_dm_mhz
  let pm_cm1_deg_$phase       = ac5.pm_cm1_deg
  let pm_cm2_deg_$phase       = ac7.pm_cm2_deg
  let cm_pm_deg_$phase        = min(ac5.pm_cm1_deg, ac7.pm_cm2_deg)
  destroy all
  let crossed = 1
end
.endc
