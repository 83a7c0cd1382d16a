*-----------------------------------------------------------------------
* integrator1.spice  first active-RC integrator
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Passives
*-----------------------------------------------------------------------

* Every resistor is four 300 kOhm segments of res_high_po, so its
* distributed capacitance to the substrate shows up in simulation.
.subckt integrator1_rc vss inp inn dp dn vgp vgn outp outn

* R1, 1.2 MOhm a side
xr1p1    inp    r1p1   vss    sky130_fd_pr__res_high_po_0p35  l=300
xr1p2    r1p1   r1p2   vss    sky130_fd_pr__res_high_po_0p35  l=300
xr1p3    r1p2   r1p3   vss    sky130_fd_pr__res_high_po_0p35  l=300
xr1p4    r1p3   vgp    vss    sky130_fd_pr__res_high_po_0p35  l=300
xr1n1    inn    r1n1   vss    sky130_fd_pr__res_high_po_0p35  l=300
xr1n2    r1n1   r1n2   vss    sky130_fd_pr__res_high_po_0p35  l=300
xr1n3    r1n2   r1n3   vss    sky130_fd_pr__res_high_po_0p35  l=300
xr1n4    r1n3   vgn    vss    sky130_fd_pr__res_high_po_0p35  l=300

* Rd1, 1.2 MOhm a side, crossed so that dp high pulls vgn up
xrdp1    dn     rdp1   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdp2    rdp1   rdp2   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdp3    rdp2   rdp3   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdp4    rdp3   vgp    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdn1    dp     rdn1   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdn2    rdn1   rdn2   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdn3    rdn2   rdn3   vss    sky130_fd_pr__res_high_po_0p35  l=300
xrdn4    rdn3   vgn    vss    sky130_fd_pr__res_high_po_0p35  l=300

* C1, 3.3 pF a side, bottom plate on the output
xc1p     vgp    outn          sky130_fd_pr__cap_mim_m3_1  w=40.47  l=40.47
xc1n     vgn    outp          sky130_fd_pr__cap_mim_m3_1  w=40.47  l=40.47

* wire loads at the segment joints
cw_r1p1   r1p1   vss  2f
cw_r1p2   r1p2   vss  2f
cw_r1p3   r1p3   vss  2f
cw_r1n1   r1n1   vss  2f
cw_r1n2   r1n2   vss  2f
cw_r1n3   r1n3   vss  2f
cw_rdp1   rdp1   vss  2f
cw_rdp2   rdp2   vss  2f
cw_rdp3   rdp3   vss  2f
cw_rdn1   rdn1   vss  2f
cw_rdn2   rdn2   vss  2f
cw_rdn3   rdn3   vss  2f

.ends integrator1_rc

*-----------------------------------------------------------------------
* Integrator
*-----------------------------------------------------------------------

.subckt integrator1 vdd vss pd ibias vcmo chop_a chop_b inp inn dp dn outp outn

xrc      vss inp inn dp dn vgp vgn outp outn                integrator1_rc
xota     vdd vss pd ibias vcmo chop_a chop_b vgp vgn outp outn cmfb1 cmfb1 cmfb2 cmfb2  ota1

cw_vgp    vgp    vss  10f
cw_vgn    vgn    vss  10f
cw_cmfb1  cmfb1  vss  2f
cw_cmfb2  cmfb2  vss  2f

.ends integrator1
