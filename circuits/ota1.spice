*-----------------------------------------------------------------------
* ota1.spice  first integrator amplifier, chopped two-stage Miller
*-----------------------------------------------------------------------

.subckt ota1 vdd vss pd ibias vcmo chop_a chop_b inp inn outp outn cmfb1_out cmfb1_in
+ cmfb2_out cmfb2_in

*-----------------------------------------------------------------------
* Bias mirror
*-----------------------------------------------------------------------

* unit finger w=8 l=4 at 38 nA. Every current in the amplifier is a
* ratio to this one, so a finger is 32 um2, where its threshold spreads
* 1.9 mV.
xmbias   ibias  ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=56  l=4  nf=7
+        ad=16.24 as=16.24 pd=116.06 ps=116.06
xmfix    vfix   ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=56  l=4  nf=7
+        ad=16.24 as=16.24 pd=116.06 ps=116.06
xmref    nref   ibias  vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=56  l=4  nf=7
+        ad=16.24 as=16.24 pd=116.06 ps=116.06

* NMOS reference, one finger at L = 8 um for matching
xmx      nref   nref   vss    vss   sky130_fd_pr__nfet_01v8      w=8   l=8  nf=1
+        ad=2.32  as=2.32  pd=16.58  ps=16.58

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

* reference, one finger of the loads eight high at 0.28 uA, so the loads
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
* Output stage
*-----------------------------------------------------------------------

* twenty-eight fingers a side in weak inversion, for gm at the current
xm7p     outp   n1p    vss    vss   sky130_fd_pr__nfet_01v8      w=56  l=1  nf=28
+        ad=16.24 as=16.24 pd=128.24 ps=128.24
xm7n     outn   n1n    vss    vss   sky130_fd_pr__nfet_01v8      w=56  l=1  nf=28
+        ad=16.24 as=16.24 pd=128.24 ps=128.24

* Fixed sources, twelve fingers a side of xmdb's size, 3.5 uA a side at
* tt. No loop sets this current. Regular-VT PMOS, since low-VT fingers
* spread about twice as much at the same area.
xm8p     outp   pbias  vdd    vdd   sky130_fd_pr__pfet_01v8      w=48  l=2  nf=12
+        ad=13.92 as=13.92 pd=102.96 ps=102.96
xm8n     outn   pbias  vdd    vdd   sky130_fd_pr__pfet_01v8      w=48  l=2  nf=12
+        ad=13.92 as=13.92 pd=102.96 ps=102.96

* Miller capacitor 1.3 pF with a 25 kOhm zero resistor, above 1/gm of
* the output device at every corner, which keeps the zero in the left
* half-plane
xrzp     n1p    zp     vss    sky130_fd_pr__res_high_po_0p35  l=24
xrzn     n1n    zn     vss    sky130_fd_pr__res_high_po_0p35  l=24
xccp     zp     outp          sky130_fd_pr__cap_mim_m3_1  w=25.5  l=25.5
xccn     zn     outn          sky130_fd_pr__cap_mim_m3_1  w=25.5  l=25.5

*-----------------------------------------------------------------------
* Output-stage bias
*-----------------------------------------------------------------------

* The sink copies xmx one to one and the diode is one finger of the
* sources, so the output current is a product of mirror ratios.
xmsb     pbias  nref   vss    vss   sky130_fd_pr__nfet_01v8      w=8   l=8  nf=1
+        ad=2.32  as=2.32  pd=16.58  ps=16.58
xmdb     pbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8      w=4   l=2  nf=1
+        ad=1.16  as=1.16  pd=8.58   ps=8.58

*-----------------------------------------------------------------------
* Common-mode loop
*-----------------------------------------------------------------------

* One loop holds the output common mode. It compares the outputs' mean
* with vcmo and trims the first-stage tail, which moves n1 and with it
* the output NMOS against the fixed sources. cmfb2 breaks the loop after
* the sense resistors and cmfb1 at the trim's gate, so both probes read
* this one loop.

* 1.2 MOhm a side, four segments each, with 0.1 pF across for speed
xrsp1    outp   sp1    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsp2    sp1    sp2    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsp3    sp2    sp3    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsp4    sp3    cmfb2_out vss sky130_fd_pr__res_high_po_0p35  l=300
xrsn1    outn   sn1    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsn2    sn1    sn2    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsn3    sn2    sn3    vss    sky130_fd_pr__res_high_po_0p35  l=300
xrsn4    sn3    cmfb2_out vss sky130_fd_pr__res_high_po_0p35  l=300
xcsp     cmfb2_out outp       sky130_fd_pr__cap_mim_m3_1  w=6.9  l=6.9
xcsn     cmfb2_out outn       sky130_fd_pr__cap_mim_m3_1  w=6.9  l=6.9

* small gates on the sense node, in moderate inversion, which keeps the
* loop's gain down
xm9a     cmfb1_out cmfb2_in ct2 vss sky130_fd_pr__nfet_01v8_lvt  w=1   l=4  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xm9b     vdd    vcmo   ct2    vss   sky130_fd_pr__nfet_01v8_lvt  w=1   l=4  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
* pair tail at twice the reference
xmt2     ct2    nref   vss    vss   sky130_fd_pr__nfet_01v8      w=16  l=8  nf=2
+        ad=4.64  as=4.64  pd=33.16  ps=33.16

* The tail is split. xmtail copies xmdb and carries about 70 % of the
* loads' current, and xmtrim carries the rest from the loop's diode
* xmda, so the loop trims a difference instead of setting the whole
* tail. Its range then covers xmtail's mismatch against the loads with
* the pair near balance, and the trim's small gate keeps the diode's
* pole clear of the crossover. Neither ratio needs to be exact.
xmda     cmfb1_out cmfb1_out vdd vdd sky130_fd_pr__pfet_01v8     w=1   l=1  nf=1
+        ad=0.29  as=0.29  pd=2.58   ps=2.58
xmtrim   tail   cmfb1_in vdd  vdd   sky130_fd_pr__pfet_01v8      w=14  l=1  nf=7
+        ad=4.06  as=4.06  pd=32.06  ps=32.06
xmtail   tail   pbias  vdd    vdd   sky130_fd_pr__pfet_01v8      w=88  l=2  nf=11
+        ad=25.52 as=25.52 pd=182.38 ps=182.38

*-----------------------------------------------------------------------
* Power-down
*-----------------------------------------------------------------------

* With the bias stopped, the tail leaks into the first stage, n1 floats up
* to about 1 V and the output NMOS conducts, so each input pin sinks about
* 120 nA through the loop's resistors. pd therefore holds the mirror
* input, the trim's gate and pbias, which feeds the output sources and
* xmtail, at vdd and n1 at vss. Every PMOS that is off with the full
* supply across it has L = 0.25 um, and the n1 pull-downs have L = 0.5 um,
* since their leakage reaches the second stage as an offset that chopping
* does not remove.
xpdb_p   pdb    pd     vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xpdb_n   pdb    pd     vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xoff_ib  ibias  pdb    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xoff_tail cmfb1_out pdb vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 nf=1
+        ad=0.12  as=0.12  pd=1.42   ps=1.42
xoff_top pbias  pdb    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.25 nf=1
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
cw_cmfb1_out  cmfb1_out  vss  2f
cw_cmfb1_in   cmfb1_in   vss  2f
cw_zp         zp         vss  2f
cw_zn         zn         vss  2f
cw_ct2        ct2        vss  2f
cw_nref       nref       vss  2f
cw_pbias      pbias      vss  2f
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
