*-----------------------------------------------------------------------
* ota2.spice  second integrator amplifier, two-stage Miller
*-----------------------------------------------------------------------

.subckt ota2 vdd vss pd ibias vcmo inp inn outp outn cmfb1_out cmfb1_in
+ cmfb2_out cmfb2_in

*-----------------------------------------------------------------------
* Bias mirror
*-----------------------------------------------------------------------

* one unit finger, w=4 l=2 at the 0.25 uA of ib2
xmbias   ibias  ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=4   l=2  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58

* The load and pair-tail references run at half a unit from two units
* in series, which keeps each ratio one of matched fingers.
xmfixa   mfix   ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=4   l=2  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfixb   vfix   ibias  mfix   vdd   sky130_fd_pr__pfet_01v8_lvt  w=4   l=2  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmbna    mbn    ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=4   l=2  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmbnb    vbn    ibias  mbn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=4   l=2  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xmrep    vrep   ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=4   l=2  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58

*-----------------------------------------------------------------------
* Input pair
*-----------------------------------------------------------------------

* well on the tail, as in ota1
xm1p     n1p    inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=48  l=2  nf=6
+        ad=13.92 as=13.92 pd=99.48  ps=99.48
xm1n     n1n    inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=48  l=2  nf=6
+        ad=13.92 as=13.92 pd=99.48  ps=99.48

*-----------------------------------------------------------------------
* First-stage loads
*-----------------------------------------------------------------------

* Three stacked units of w=1, l=2x20 a side at 0.25 uA each, one
* instance a finger.
xm3pa1   n1p    vfix   m3p1   vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3pb1   m3p1   vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3pa2   n1p    vfix   m3p2   vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3pb2   m3p2   vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3pa3   n1p    vfix   m3p3   vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3pb3   m3p3   vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3na1   n1n    vfix   m3n1   vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3nb1   m3n1   vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3na2   n1n    vfix   m3n2   vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3nb2   m3n2   vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3na3   n1n    vfix   m3n3   vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm3nb3   m3n3   vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58

* reference, four units in series at half a unit
xmfa     vfix   vfix   mf1    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xmfb     mf1    vfix   mf2    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xmfc     mf2    vfix   mf3    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xmfd     mf3    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=20  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58

*-----------------------------------------------------------------------
* First-stage common-mode loop
*-----------------------------------------------------------------------

* replica, one output finger at its own current
xmrn     vrep   vrep   vss    vss   sky130_fd_pr__nfet_01v8      w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58

* pair tails at 0.125 uA
xmbnd    vbn    vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=4  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xmcta    cta    vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=4  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xmctb    ctb    vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=1   l=4  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58

xm5a     sense  n1p    cta    vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xm6a     cmfb1_out vrep cta   vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xm5b     sense  n1n    ctb    vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xm6b     cmfb1_out vrep ctb   vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58

xmsd     sense  sense  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=2   l=2  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xmyd     cmfb1_out cmfb1_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=2  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58

* tail, twelve times the diode
xmtail   tail   cmfb1_in vdd  vdd   sky130_fd_pr__pfet_01v8_lvt  w=24  l=2  nf=12
+        ad=6.96  as=6.96  pd=54.96  ps=54.96

*-----------------------------------------------------------------------
* Output stage
*-----------------------------------------------------------------------

* four fingers at 0.25 uA each
xm7p     outp   n1p    vss    vss   sky130_fd_pr__nfet_01v8      w=8   l=1  nf=4
+        ad=2.32  as=2.32  pd=18.32  ps=18.32
xm7n     outn   n1n    vss    vss   sky130_fd_pr__nfet_01v8      w=8   l=1  nf=4
+        ad=2.32  as=2.32  pd=18.32  ps=18.32
xm8p     outp   cmfb2_in vdd  vdd   sky130_fd_pr__pfet_01v8_lvt  w=12  l=1  nf=8
+        ad=3.48  as=3.48  pd=28.64  ps=28.64
xm8n     outn   cmfb2_in vdd  vdd   sky130_fd_pr__pfet_01v8_lvt  w=12  l=1  nf=8
+        ad=3.48  as=3.48  pd=28.64  ps=28.64

* Miller capacitor 0.5 pF, which keeps the gain-bandwidth near 3 MHz at
* ss and -40 C on half the current. At 1.6 MHz the delay it adds to the
* direct DAC path took the model's dynamic range under 82 dB. The 100 kOhm zero
* resistor is two to three times 1/gm of the output device, which keeps
* the zero in the left half-plane.
xrzp     n1p    zp     vss    sky130_fd_pr__res_high_po_0p35  l=98
xrzn     n1n    zn     vss    sky130_fd_pr__res_high_po_0p35  l=98
xccp     zp     outp          sky130_fd_pr__cap_mim_m3_1  w=15.7  l=15.7
xccn     zn     outn          sky130_fd_pr__cap_mim_m3_1  w=15.7  l=15.7

*-----------------------------------------------------------------------
* Output common-mode loop
*-----------------------------------------------------------------------

* 2.4 MOhm a side, four segments each, with 0.1 pF across for speed
xrsp1    outp   sp1    vss    sky130_fd_pr__res_high_po_0p35  l=600
xrsp2    sp1    sp2    vss    sky130_fd_pr__res_high_po_0p35  l=600
xrsp3    sp2    sp3    vss    sky130_fd_pr__res_high_po_0p35  l=600
xrsp4    sp3    vsc    vss    sky130_fd_pr__res_high_po_0p35  l=600
xrsn1    outn   sn1    vss    sky130_fd_pr__res_high_po_0p35  l=600
xrsn2    sn1    sn2    vss    sky130_fd_pr__res_high_po_0p35  l=600
xrsn3    sn2    sn3    vss    sky130_fd_pr__res_high_po_0p35  l=600
xrsn4    sn3    vsc    vss    sky130_fd_pr__res_high_po_0p35  l=600
xcsp     vsc    outp          sky130_fd_pr__cap_mim_m3_1  w=6.9  l=6.9
xcsn     vsc    outn          sky130_fd_pr__cap_mim_m3_1  w=6.9  l=6.9

xm9a     dump   vsc    ct2    vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=3  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xm9b     cmfb2_out vcmo ct2   vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=3  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xmt2     ct2    vrep   vss    vss   sky130_fd_pr__nfet_01v8      w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58

* one output finger each, 0.125 uA here sets 1 uA in the output
xmda     dump   dump   vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.5 l=1  nf=1
+        ad=0.435 as=0.435 pd=3.58   ps=3.58
xmdb     cmfb2_out cmfb2_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1
+        ad=0.435 as=0.435 pd=3.58   ps=3.58

*-----------------------------------------------------------------------
* Power-down
*-----------------------------------------------------------------------

* as in ota1, pd holds the mirror input, the tail and the output PMOS
* gates at vdd and n1 at vss, so that no current-setting node floats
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
cw_n1p        n1p        vss  2f
cw_n1n        n1n        vss  2f
cw_cta        cta        vss  2f
cw_ctb        ctb        vss  2f
cw_vfix       vfix       vss  2f
cw_vrep       vrep       vss  2f
cw_vbn        vbn        vss  2f
cw_mfix       mfix       vss  2f
cw_mbn        mbn        vss  2f
cw_sense      sense      vss  2f
cw_cmfb1_out  cmfb1_out  vss  2f
cw_cmfb1_in   cmfb1_in   vss  2f
cw_zp         zp         vss  2f
cw_zn         zn         vss  2f
cw_vsc        vsc        vss  2f
cw_ct2        ct2        vss  2f
cw_dump       dump       vss  2f
cw_cmfb2_out  cmfb2_out  vss  2f
cw_cmfb2_in   cmfb2_in   vss  2f
cw_m3p1       m3p1       vss  2f
cw_m3p2       m3p2       vss  2f
cw_m3p3       m3p3       vss  2f
cw_m3n1       m3n1       vss  2f
cw_m3n2       m3n2       vss  2f
cw_m3n3       m3n3       vss  2f
cw_mf1        mf1        vss  2f
cw_mf2        mf2        vss  2f
cw_mf3        mf3        vss  2f
cw_sp1        sp1        vss  2f
cw_sp2        sp2        vss  2f
cw_sp3        sp3        vss  2f
cw_sn1        sn1        vss  2f
cw_sn2        sn2        vss  2f
cw_sn3        sn3        vss  2f
cw_pdb        pdb        vss  2f

.ends ota2
