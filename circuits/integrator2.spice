*-----------------------------------------------------------------------
* integrator2.spice  second active-RC integrator
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Passives
*-----------------------------------------------------------------------

* Every resistor is four segments of res_high_po, so its
* distributed capacitance to the substrate shows up in simulation.
.subckt integrator2_rc vss inp inn dp dn vgp vgn outp outn

* R2, 0.77 MOhm a side
xr2p1    inp    r2p1   vss    sky130_fd_pr__res_high_po_0p35  l=192
xr2p2    r2p1   r2p2   vss    sky130_fd_pr__res_high_po_0p35  l=192
xr2p3    r2p2   r2p3   vss    sky130_fd_pr__res_high_po_0p35  l=192
xr2p4    r2p3   vgp    vss    sky130_fd_pr__res_high_po_0p35  l=192
xr2n1    inn    r2n1   vss    sky130_fd_pr__res_high_po_0p35  l=192
xr2n2    r2n1   r2n2   vss    sky130_fd_pr__res_high_po_0p35  l=192
xr2n3    r2n2   r2n3   vss    sky130_fd_pr__res_high_po_0p35  l=192
xr2n4    r2n3   vgn    vss    sky130_fd_pr__res_high_po_0p35  l=192

* Rd2, 1.2 MOhm a side, crossed so that dp high pulls vgn up
xrdp1    dn     rdp1   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdp2    rdp1   rdp2   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdp3    rdp2   rdp3   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdp4    rdp3   vgp    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdn1    dp     rdn1   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdn2    rdn1   rdn2   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdn3    rdn2   rdn3   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdn4    rdn3   vgn    vss    sky130_fd_pr__res_high_po_0p35  l=300

* C2, 3.5 pF a side, bottom plate on the output
xc2p     vgp    outn          sky130_fd_pr__cap_mim_m3_1  w=41.68  l=41.68
xc2n     vgn    outp          sky130_fd_pr__cap_mim_m3_1  w=41.68  l=41.68

* wire loads at the segment joints
cw_r2p1   r2p1   vss  2f
cw_r2p2   r2p2   vss  2f
cw_r2p3   r2p3   vss  2f
cw_r2n1   r2n1   vss  2f
cw_r2n2   r2n2   vss  2f
cw_r2n3   r2n3   vss  2f
cw_rdp1   rdp1   vss  2f
cw_rdp2   rdp2   vss  2f
cw_rdp3   rdp3   vss  2f
cw_rdn1   rdn1   vss  2f
cw_rdn2   rdn2   vss  2f
cw_rdn3   rdn3   vss  2f

.ends integrator2_rc

*-----------------------------------------------------------------------
* Integrator
*-----------------------------------------------------------------------

.subckt integrator2 vdd vss ibias vcmo inp inn dp dn outp outn

xrc      vss inp inn dp dn vgp vgn outp outn                integrator2_rc
xota     vdd vss ibias vcmo vgp vgn outp outn cmfb1 cmfb1 cmfb2 cmfb2  ota2

cw_vgp    vgp    vss  10f
cw_vgn    vgn    vss  10f
cw_cmfb1  cmfb1  vss  2f
cw_cmfb2  cmfb2  vss  2f

.ends integrator2
