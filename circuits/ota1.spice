*-----------------------------------------------------------------------
* ota1.spice  first integrator amplifier, chopped two-stage Miller
*-----------------------------------------------------------------------

.subckt ota1 vdd vss pd ibias vcmo chop_a chop_b inp inn outp outn cmfb1_out cmfb1_in
+ cmfb2_out cmfb2_in

*-----------------------------------------------------------------------
* Bias mirror
*-----------------------------------------------------------------------

* unit finger w=4 l=2 at 36 nA
xmbias   ibias  ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=28  l=2  nf=7
+        ad=8.12  as=8.12  pd=60.06  ps=60.06
xmfix    vfix   ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=28  l=2  nf=7
+        ad=8.12  as=8.12  pd=60.06  ps=60.06
xmref    csense ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=44  l=2  nf=11
+        ad=12.76 as=12.76 pd=94.38  ps=94.38

*-----------------------------------------------------------------------
* Input chopper
*-----------------------------------------------------------------------

* Straight with chop_a high, crossed with chop_b high. The switches sit
* at the virtual grounds' fixed 0.75 V, so the charge that they inject
* does not follow the signal. At 2 um a switch is 3.9 kOhm slow and cold
* and costs at most 3.3 degrees of phase margin against the pair's
* 0.4 pF. A wider switch would inject more charge at each swap.
xmcgpa   gp     chop_a inp    vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xmcgna   gn     chop_a inn    vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xmcgpb   gp     chop_b inn    vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xmcgnb   gn     chop_b inp    vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58

*-----------------------------------------------------------------------
* Input pair
*-----------------------------------------------------------------------

* 192 um2 a side for flicker noise. The well sits on the tail to keep the
* body effect out of the headroom.
xm1p     d1p    gp     tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=96  l=2  nf=12
+        ad=27.84 as=27.84 pd=198.96 ps=198.96
xm1n     d1n    gn     tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=96  l=2  nf=12
+        ad=27.84 as=27.84 pd=198.96 ps=198.96

*-----------------------------------------------------------------------
* First-stage loads
*-----------------------------------------------------------------------

* Each load is three fingers of w=4 um, stacked two high at l=20 um, on a
* fixed bias, one instance a finger. The input-referred flicker of a load
* falls with the square of its length, and 20 um is the longest the model
* covers. The 12 um of width keeps the upper device saturated, ff and hot,
* with n1 at the VGS of an output stage in weak inversion. Fingers of 4 um
* rather than 1 um keep the device count, and the loop's transient, down.
xm3pa1   d1p    vfix   m3p    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3pa2   d1p    vfix   m3p    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3pa3   d1p    vfix   m3p    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3pb1   m3p    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3pb2   m3p    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3pb3   m3p    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3na1   d1n    vfix   m3n    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3na2   d1n    vfix   m3n    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3na3   d1n    vfix   m3n    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3nb1   m3n    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3nb2   m3n    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm3nb3   m3n    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58

* reference, one finger of the loads eight high at 0.3 uA, so the loads
* run at twelve times its current
xmfa     vfix   vfix   mf1    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfb     mf1    vfix   mf2    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfc     mf2    vfix   mf3    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfd     mf3    vfix   mf4    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfe     mf4    vfix   mf5    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmff     mf5    vfix   mf6    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfg     mf6    vfix   mf7    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfh     mf7    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=4   l=20  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58

*-----------------------------------------------------------------------
* Output chopper
*-----------------------------------------------------------------------

* Swaps the first stage's drains d1p and d1n onto the second stage's
* inputs n1p and n1n in step with the input chopper, so the signal
* passes straight and the first stage's offset moves to the chop rate.
* No DC flows here, and at n1's 0.57 V a 1 um switch is 2.1 kOhm slow
* and cold.
xmcnpa   n1p    chop_a d1p    vss   sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xmcnna   n1n    chop_a d1n    vss   sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xmcnpb   n1p    chop_b d1n    vss   sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xmcnnb   n1n    chop_b d1p    vss   sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58

*-----------------------------------------------------------------------
* First-stage common-mode loop
*-----------------------------------------------------------------------

* The loop sets the whole tail so that the two output devices together
* draw a fixed current. A loop that held the first stage's mean voltage
* would let that current rise as the outputs swing, because both devices
* are near-exponential. Its noise reaches both sides alike.

* one output finger a side, summed at csense against xmref
xmsp     csense n1p    vss    vss   sky130_fd_pr__nfet_01v8      w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xmsn     csense n1n    vss    vss   sky130_fd_pr__nfet_01v8      w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58

* the rest of xmref, about 0.3 uA, sets the tail's diode at 0.44 uA
xmx      csense csense vss    vss   sky130_fd_pr__nfet_01v8      w=4   l=1  nf=2
+        ad=1.16  as=1.16  pd=9.16   ps=9.16
xmc      cmfb1_out csense vss vss   sky130_fd_pr__nfet_01v8      w=6   l=1  nf=3
+        ad=1.74  as=1.74  pd=13.74  ps=13.74
xmyd     cmfb1_out cmfb1_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58

* tail, seventeen times the diode, weak inversion for headroom. The
* sense current is xmref less the tail's share, so the ratio sets the
* output stage's current, and 17 holds it at 7.3 uA with the load
* reference's eight-high stack.
xmtail   tail   cmfb1_in vdd  vdd   sky130_fd_pr__pfet_01v8_lvt  w=34  l=1  nf=17
+        ad=9.86  as=9.86  pd=77.86  ps=77.86

*-----------------------------------------------------------------------
* Output stage
*-----------------------------------------------------------------------

* twenty-eight fingers a side at 0.13 uA each, many and small so that
* the sense fingers draw little
xm7p     outp   n1p    vss    vss   sky130_fd_pr__nfet_01v8      w=56  l=1  nf=28
+        ad=16.24 as=16.24 pd=128.24 ps=128.24
xm7n     outn   n1n    vss    vss   sky130_fd_pr__nfet_01v8      w=56  l=1  nf=28
+        ad=16.24 as=16.24 pd=128.24 ps=128.24
xm8p     outp   cmfb2_in vdd  vdd   sky130_fd_pr__pfet_01v8_lvt  w=25.5 l=1  nf=17
+        ad=7.395 as=7.395 pd=60.86  ps=60.86
xm8n     outn   cmfb2_in vdd  vdd   sky130_fd_pr__pfet_01v8_lvt  w=25.5 l=1  nf=17
+        ad=7.395 as=7.395 pd=60.86  ps=60.86

* Miller capacitor 1.3 pF with a 25 kOhm zero resistor, above 1/gm of
* the output device at every corner, which keeps the zero in the left
* half-plane
xrzp     n1p    zp     vss    sky130_fd_pr__res_high_po_0p35  l=24
xrzn     n1n    zn     vss    sky130_fd_pr__res_high_po_0p35  l=24
xccp     zp     outp          sky130_fd_pr__cap_mim_m3_1  w=25.5  l=25.5
xccn     zn     outn          sky130_fd_pr__cap_mim_m3_1  w=25.5  l=25.5

*-----------------------------------------------------------------------
* Output common-mode loop
*-----------------------------------------------------------------------

* 1.2 MOhm a side, four segments each, with 0.1 pF across for speed
xrsp1    outp   sp1    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsp2    sp1    sp2    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsp3    sp2    sp3    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsp4    sp3    vsc    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsn1    outn   sn1    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsn2    sn1    sn2    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsn3    sn2    sn3    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsn4    sn3    vsc    vss    sky130_fd_pr__res_high_po_0p35  l=300
xcsp     vsc    outp          sky130_fd_pr__cap_mim_m3_1  w=6.9  l=6.9
xcsn     vsc    outn          sky130_fd_pr__cap_mim_m3_1  w=6.9  l=6.9

xm9a     dump   vsc    ct2    vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=3  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xm9b     cmfb2_out vcmo ct2   vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=3  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
* pair tail from the sense node
xmt2     ct2    csense vss    vss   sky130_fd_pr__nfet_01v8      w=6   l=1  nf=3
+        ad=1.74  as=1.74  pd=13.74  ps=13.74

* one output finger each, 0.2 uA against 3.7 uA in the output
xmda     dump   dump   vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.5 l=1  nf=1
+        ad=0.435 as=0.435 pd=3.58   ps=3.58
xmdb     cmfb2_out cmfb2_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1
+        ad=0.435 as=0.435 pd=3.58   ps=3.58

*-----------------------------------------------------------------------
* Power-down
*-----------------------------------------------------------------------

* With the bias stopped, the tail leaks into the first stage, n1 floats up
* to about 1 V and the output NMOS conducts, so each input pin sinks about
* 120 nA through the loop's resistors. pd therefore holds the mirror
* input, the tail and the output PMOS gates at vdd and n1 at vss. Every
* PMOS that is off with the full supply across it has L = 0.25 um, and the
* n1 pull-downs have L = 0.5 um, since their leakage reaches the second
* stage as an offset that chopping does not remove.
xpdb_p   pdb    pd     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xpdb_n   pdb    pd     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xoff_ib  ibias  pdb    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xoff_tail cmfb1_out pdb vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xoff_top cmfb2_out pdb vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xoff_n1p n1p    pd     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xoff_n1n n1n    pd     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42

*-----------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------

cw_tail       tail       vss  2f
cw_gp         gp         vss  2f
cw_gn         gn         vss  2f
cw_d1p        d1p        vss  2f
cw_d1n        d1n        vss  2f
cw_n1p        n1p        vss  2f
cw_n1n        n1n        vss  2f
cw_vfix       vfix       vss  2f
cw_csense     csense     vss  2f
cw_cmfb1_out  cmfb1_out  vss  2f
cw_cmfb1_in   cmfb1_in   vss  2f
cw_zp         zp         vss  2f
cw_zn         zn         vss  2f
cw_vsc        vsc        vss  2f
cw_ct2        ct2        vss  2f
cw_dump       dump       vss  2f
cw_cmfb2_out  cmfb2_out  vss  2f
cw_cmfb2_in   cmfb2_in   vss  2f
cw_m3p        m3p        vss  2f
cw_m3n        m3n        vss  2f
cw_mf1        mf1        vss  2f
cw_mf2        mf2        vss  2f
cw_mf3        mf3        vss  2f
cw_mf4        mf4        vss  2f
cw_mf5        mf5        vss  2f
cw_mf6        mf6        vss  2f
cw_mf7        mf7        vss  2f
cw_sp1        sp1        vss  2f
cw_sp2        sp2        vss  2f
cw_sp3        sp3        vss  2f
cw_sn1        sn1        vss  2f
cw_sn2        sn2        vss  2f
cw_sn3        sn3        vss  2f
cw_pdb        pdb        vss  2f

.ends ota1
