*-----------------------------------------------------------------------
* ota1.spice  first integrator amplifier, two-stage Miller
*-----------------------------------------------------------------------

.subckt ota1 vdd vss ibias vcmo inp inn outp outn cmfb1_out cmfb1_in
+ cmfb2_out cmfb2_in

*-----------------------------------------------------------------------
* Bias mirror
*-----------------------------------------------------------------------

* unit finger w=4 l=2 at 0.25 uA
xmbias   ibias  ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=32  l=2  nf=8
+        ad=9.28  as=9.28  pd=68.64  ps=68.64
xmfix    vfix   ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=12  l=2  nf=3
+        ad=3.48  as=3.48  pd=25.74  ps=25.74
xmbn     vbn    ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  nf=2
+        ad=2.32  as=2.32  pd=17.16  ps=17.16
xmrep    vrep   ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=16  l=2  nf=4
+        ad=4.64  as=4.64  pd=34.32  ps=34.32

*-----------------------------------------------------------------------
* Input pair
*-----------------------------------------------------------------------

* 192 um2 a side for flicker noise. The well sits on the tail to keep the
* body effect out of the headroom.
xm1p     n1p    inp    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=96  l=2  nf=12
+        ad=27.84 as=27.84 pd=198.96 ps=198.96
xm1n     n1n    inn    tail   tail  sky130_fd_pr__pfet_01v8_lvt  w=96  l=2  nf=12
+        ad=27.84 as=27.84 pd=198.96 ps=198.96

*-----------------------------------------------------------------------
* First-stage loads
*-----------------------------------------------------------------------

* Each load is eight stacked units of w=1, l=2x20 on a fixed bias. The
* input-referred flicker of a load falls with the square of its length,
* and 20 um is the longest the model covers. Eight units rather than four
* keep the upper device saturated with n1 at the output's VGS, ff and hot.
xm3pa    n1p    vfix   m3p    vss   sky130_fd_pr__nfet_01v8      w=8   l=20  nf=8
+        ad=2.32  as=2.32  pd=20.64  ps=20.64
xm3pb    m3p    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=8   l=20  nf=8
+        ad=2.32  as=2.32  pd=20.64  ps=20.64
xm3na    n1n    vfix   m3n    vss   sky130_fd_pr__nfet_01v8      w=8   l=20  nf=8
+        ad=2.32  as=2.32  pd=20.64  ps=20.64
xm3nb    m3n    vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=8   l=20  nf=8
+        ad=2.32  as=2.32  pd=20.64  ps=20.64

* reference, two units at 0.75 uA
xmfa     vfix   vfix   mf     vss   sky130_fd_pr__nfet_01v8      w=2   l=20  nf=2
+        ad=0.58  as=0.58  pd=5.16   ps=5.16
xmfb     mf     vfix   vss    vss   sky130_fd_pr__nfet_01v8      w=2   l=20  nf=2
+        ad=0.58  as=0.58  pd=5.16   ps=5.16

*-----------------------------------------------------------------------
* First-stage common-mode loop
*-----------------------------------------------------------------------

* The loop sets the whole tail current, so its noise reaches both sides
* alike. The loads and the sense-pair tails both come from ibias units,
* which keeps the correction small and n1 within about 10 mV of vrep.

* replica, one output finger at its own current
xmrn     vrep   vrep   vss    vss   sky130_fd_pr__nfet_01v8      w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58

* pair tails at 0.75 uA; l=4 because they run with 0.2 V across
xmbnd    vbn    vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=2   l=4  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58
xmcta    cta    vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=3   l=4  nf=1
+        ad=0.87  as=0.87  pd=6.58   ps=6.58
xmctb    ctb    vbn    vss    vss   sky130_fd_pr__nfet_01v8      w=3   l=4  nf=1
+        ad=0.87  as=0.87  pd=6.58   ps=6.58

* difference-difference pair, n1p and n1n against vrep
xm5a     sense  n1p    cta    vss   sky130_fd_pr__nfet_01v8_lvt  w=4   l=1  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm6a     cmfb1_out vrep cta   vss   sky130_fd_pr__nfet_01v8_lvt  w=4   l=1  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm5b     sense  n1n    ctb    vss   sky130_fd_pr__nfet_01v8_lvt  w=4   l=1  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58
xm6b     cmfb1_out vrep ctb   vss   sky130_fd_pr__nfet_01v8_lvt  w=4   l=1  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58

xmsd     sense  sense  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8   l=2  nf=1
+        ad=2.32  as=2.32  pd=16.58  ps=16.58
xmyd     cmfb1_out cmfb1_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=2  nf=1
+        ad=2.32  as=2.32  pd=16.58  ps=16.58

* tail, eight times the diode, weak inversion for headroom
xmtail   tail   cmfb1_in vdd  vdd   sky130_fd_pr__pfet_01v8_lvt  w=64  l=2  nf=8
+        ad=18.56 as=18.56 pd=132.64 ps=132.64

*-----------------------------------------------------------------------
* Output stage
*-----------------------------------------------------------------------

* three fingers at 1 uA each
xm7p     outp   n1p    vss    vss   sky130_fd_pr__nfet_01v8      w=6   l=1  nf=3
+        ad=1.74  as=1.74  pd=13.74  ps=13.74
xm7n     outn   n1n    vss    vss   sky130_fd_pr__nfet_01v8      w=6   l=1  nf=3
+        ad=1.74  as=1.74  pd=13.74  ps=13.74
xm8p     outp   cmfb2_in vdd  vdd   sky130_fd_pr__pfet_01v8_lvt  w=9   l=1  nf=6
+        ad=2.61  as=2.61  pd=21.48  ps=21.48
xm8n     outn   cmfb2_in vdd  vdd   sky130_fd_pr__pfet_01v8_lvt  w=9   l=1  nf=6
+        ad=2.61  as=2.61  pd=21.48  ps=21.48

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
xmt2     ct2    vrep   vss    vss   sky130_fd_pr__nfet_01v8      w=2   l=1  nf=1
+        ad=0.58  as=0.58  pd=4.58   ps=4.58

* one output finger each, so 0.5 uA here sets 3 uA in the output
xmda     dump   dump   vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.5 l=1  nf=1
+        ad=0.435 as=0.435 pd=3.58   ps=3.58
xmdb     cmfb2_out cmfb2_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1
+        ad=0.435 as=0.435 pd=3.58   ps=3.58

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
cw_m3p        m3p        vss  2f
cw_m3n        m3n        vss  2f
cw_mf         mf         vss  2f
cw_sp1        sp1        vss  2f
cw_sp2        sp2        vss  2f
cw_sp3        sp3        vss  2f
cw_sn1        sn1        vss  2f
cw_sn2        sn2        vss  2f
cw_sn3        sn3        vss  2f

.ends ota1
