*-----------------------------------------------------------------------
* dac_driver.spice  reference-powered DAC switches and DOUT buffer
*-----------------------------------------------------------------------

.subckt dac_driver vdd vss vref pd q qb dp dn dout

*-----------------------------------------------------------------------
* Power-down inverter
*-----------------------------------------------------------------------

* At ff and 85 C a minimum-length pfet_01v8 leaks about 50 nA/um, and at
* L = 0.25 um a few pA/um. Every PMOS that is off with the full supply
* across it in power-down is therefore drawn at L = 0.25 um.

xpdb_p     pdb        pd    vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  nf=1
+          ad=0.12   as=0.12   pd=1.42  ps=1.42
xpdb_n     pdb        pd    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+          ad=0.12   as=0.12   pd=1.42  ps=1.42

*-----------------------------------------------------------------------
* Gate drives
*-----------------------------------------------------------------------

* Each DAC switch has its own gate, so that pd can turn both off and leave
* dp and dn floating. Grounding them instead would pull 375 nA out of each
* input pin. On each edge exactly one NAND falls and one NOR rises, so the
* two NANDs share their pdb footer and the two NORs their pd header.

* NAND2 footer and NOR2 header. The header's width sets how fast dp and
* dn fall, and 2.5 um keeps that within about 25 ps of their rise.
xfoot      foot       pdb   vss        vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1
+          ad=0.435  as=0.435  pd=3.58  ps=3.58
xhead      head       pd    vdd        vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.25  nf=1
+          ad=0.725  as=0.725  pd=5.58  ps=5.58

* dp switch gates, NAND2(q, pdb) and NOR2(q, pd)
xpg_dp_p   pgate_dp   q     vdd        vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1
+          ad=0.29   as=0.29   pd=2.58  ps=2.58
xpg_dp_pd  pgate_dp   pdb   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+          ad=0.12   as=0.12   pd=1.42  ps=1.42
xpg_dp_n   pgate_dp   q     foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1
+          ad=0.435  as=0.435  pd=3.58  ps=3.58

xng_dp_p   ngate_dp   q     head       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1
+          ad=0.29   as=0.29   pd=2.58  ps=2.58
xng_dp_n   ngate_dp   q     vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+          ad=0.12   as=0.12   pd=1.42  ps=1.42
xng_dp_nd  ngate_dp   pd    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+          ad=0.12   as=0.12   pd=1.42  ps=1.42

* dn switch gates, NAND2(qb, pdb) and NOR2(qb, pd)
xpg_dn_p   pgate_dn   qb    vdd        vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1
+          ad=0.29   as=0.29   pd=2.58  ps=2.58
xpg_dn_pd  pgate_dn   pdb   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+          ad=0.12   as=0.12   pd=1.42  ps=1.42
xpg_dn_n   pgate_dn   qb    foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1
+          ad=0.435  as=0.435  pd=3.58  ps=3.58

xng_dn_p   ngate_dn   qb    head       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1
+          ad=0.29   as=0.29   pd=2.58  ps=2.58
xng_dn_n   ngate_dn   qb    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+          ad=0.12   as=0.12   pd=1.42  ps=1.42
xng_dn_nd  ngate_dn   pd    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+          ad=0.12   as=0.12   pd=1.42  ps=1.42

*-----------------------------------------------------------------------
* DAC switches on vref
*-----------------------------------------------------------------------

* W = 8 um holds the PMOS near 1 kOhm at 1.2 V of gate drive, under 0.2%
* of the 0.6 MOhm that each DAC node drives
xpdp       dp         pgate_dp  vref   vref  sky130_fd_pr__pfet_01v8  w=8  l=0.15  nf=2
+          ad=2.32   as=2.32   pd=17.16  ps=17.16
xndp       dp         ngate_dp  vss    vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+          ad=0.29   as=0.29   pd=2.58   ps=2.58
xpdn       dn         pgate_dn  vref   vref  sky130_fd_pr__pfet_01v8  w=8  l=0.15  nf=2
+          ad=2.32   as=2.32   pd=17.16  ps=17.16
xndn       dn         ngate_dn  vss    vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+          ad=0.29   as=0.29   pd=2.58   ps=2.58

*-----------------------------------------------------------------------
* DOUT buffer on vdd
*-----------------------------------------------------------------------

* pgate_dp is high in power-down, so DOUT is held low there
xpo        dout       pgate_dp  vdd    vdd   sky130_fd_pr__pfet_01v8  w=2  l=0.25  nf=1
+          ad=0.58   as=0.58   pd=4.58   ps=4.58
xno        dout       pgate_dp  vss    vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+          ad=0.29   as=0.29   pd=2.58   ps=2.58

* Dummy inverter on pgate_dn matches the DOUT buffer's load on pgate_dp,
* so that dp and dn switch with the same delay
xpx        doutb      pgate_dn  vdd    vdd   sky130_fd_pr__pfet_01v8  w=2  l=0.25  nf=1
+          ad=0.58   as=0.58   pd=4.58   ps=4.58
xnx        doutb      pgate_dn  vss    vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+          ad=0.29   as=0.29   pd=2.58   ps=2.58

* wire loads
cw_pdb       pdb       vss  2f
cw_foot      foot      vss  2f
cw_head      head      vss  2f
cw_pgate_dp  pgate_dp  vss  2f
cw_ngate_dp  ngate_dp  vss  2f
cw_pgate_dn  pgate_dn  vss  2f
cw_ngate_dn  ngate_dn  vss  2f
cw_doutb     doutb     vss  2f

.ends dac_driver
