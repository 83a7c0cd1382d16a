*-----------------------------------------------------------------------
* integrator2.spice  second active-RC integrator
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Passives
*-----------------------------------------------------------------------

* R2 and Rd2 are chains of one 171 um segment of res_high_po, so their
* ratio is a ratio of counts. The kit's model puts a segment's capacitance
* to the substrate at its two ends, and the chains spread it along each
* resistor.
.subckt integrator2_rc vss inp inn dp dn vgp vgn outp outn

* R2, nine segments, 1.54 MOhm a side
xr2p1     inp    r2p1   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2p2     r2p1   r2p2   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2p3     r2p2   r2p3   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2p4     r2p3   r2p4   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2p5     r2p4   r2p5   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2p6     r2p5   r2p6   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2p7     r2p6   r2p7   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2p8     r2p7   r2p8   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2p9     r2p8   vgp    vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2n1     inn    r2n1   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2n2     r2n1   r2n2   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2n3     r2n2   r2n3   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2n4     r2n3   r2n4   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2n5     r2n4   r2n5   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2n6     r2n5   r2n6   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2n7     r2n6   r2n7   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2n8     r2n7   r2n8   vss    sky130_fd_pr__res_high_po_0p35  l=171
xr2n9     r2n8   vgn    vss    sky130_fd_pr__res_high_po_0p35  l=171

* Rd2, fourteen segments, 2.40 MOhm a side, crossed so that dp high
* pulls vgn up
xrdp1     dn     rdp1   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp2     rdp1   rdp2   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp3     rdp2   rdp3   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp4     rdp3   rdp4   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp5     rdp4   rdp5   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp6     rdp5   rdp6   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp7     rdp6   rdp7   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp8     rdp7   rdp8   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp9     rdp8   rdp9   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp10    rdp9   rdp10  vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp11    rdp10  rdp11  vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp12    rdp11  rdp12  vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp13    rdp12  rdp13  vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdp14    rdp13  vgp    vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn1     dp     rdn1   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn2     rdn1   rdn2   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn3     rdn2   rdn3   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn4     rdn3   rdn4   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn5     rdn4   rdn5   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn6     rdn5   rdn6   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn7     rdn6   rdn7   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn8     rdn7   rdn8   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn9     rdn8   rdn9   vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn10    rdn9   rdn10  vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn11    rdn10  rdn11  vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn12    rdn11  rdn12  vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn13    rdn12  rdn13  vss    sky130_fd_pr__res_high_po_0p35  l=171
xrdn14    rdn13  vgn    vss    sky130_fd_pr__res_high_po_0p35  l=171

* C2, 1.75 pF a side, bottom plate on the output
xc2p     vgp    outn          sky130_fd_pr__cap_mim_m3_1  w=29.43  l=29.43
xc2n     vgn    outp          sky130_fd_pr__cap_mim_m3_1  w=29.43  l=29.43

* wire loads at the segment joints
cw_r2p1   r2p1   vss  2f
cw_r2p2   r2p2   vss  2f
cw_r2p3   r2p3   vss  2f
cw_r2p4   r2p4   vss  2f
cw_r2p5   r2p5   vss  2f
cw_r2p6   r2p6   vss  2f
cw_r2p7   r2p7   vss  2f
cw_r2p8   r2p8   vss  2f
cw_r2n1   r2n1   vss  2f
cw_r2n2   r2n2   vss  2f
cw_r2n3   r2n3   vss  2f
cw_r2n4   r2n4   vss  2f
cw_r2n5   r2n5   vss  2f
cw_r2n6   r2n6   vss  2f
cw_r2n7   r2n7   vss  2f
cw_r2n8   r2n8   vss  2f
cw_rdp1   rdp1   vss  2f
cw_rdp2   rdp2   vss  2f
cw_rdp3   rdp3   vss  2f
cw_rdp4   rdp4   vss  2f
cw_rdp5   rdp5   vss  2f
cw_rdp6   rdp6   vss  2f
cw_rdp7   rdp7   vss  2f
cw_rdp8   rdp8   vss  2f
cw_rdp9   rdp9   vss  2f
cw_rdp10  rdp10  vss  2f
cw_rdp11  rdp11  vss  2f
cw_rdp12  rdp12  vss  2f
cw_rdp13  rdp13  vss  2f
cw_rdn1   rdn1   vss  2f
cw_rdn2   rdn2   vss  2f
cw_rdn3   rdn3   vss  2f
cw_rdn4   rdn4   vss  2f
cw_rdn5   rdn5   vss  2f
cw_rdn6   rdn6   vss  2f
cw_rdn7   rdn7   vss  2f
cw_rdn8   rdn8   vss  2f
cw_rdn9   rdn9   vss  2f
cw_rdn10  rdn10  vss  2f
cw_rdn11  rdn11  vss  2f
cw_rdn12  rdn12  vss  2f
cw_rdn13  rdn13  vss  2f

.ends integrator2_rc

*-----------------------------------------------------------------------
* Integrator
*-----------------------------------------------------------------------

.subckt integrator2 vdd vss pd ibias vcmo inp inn dp dn outp outn

xrc      vss inp inn dp dn vgp vgn outp outn                integrator2_rc
xota     vdd vss pd ibias vcmo vgp vgn outp outn cmfb1 cmfb1 cmfb2 cmfb2  ota2

cw_vgp    vgp    vss  10f
cw_vgn    vgn    vss  10f
cw_cmfb1  cmfb1  vss  2f
cw_cmfb2  cmfb2  vss  2f

.ends integrator2
