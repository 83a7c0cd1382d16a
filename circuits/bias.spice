*-----------------------------------------------------------------------
* bias.spice  constant-gm reference, sink currents and VCMO
*-----------------------------------------------------------------------

.subckt bias vdd vss pd ib1 ib2 vcmo start

*-----------------------------------------------------------------------
* Constant-gm core
*-----------------------------------------------------------------------

* Cascodes don't fit at 1.62 V slow and cold, so the mirrors rely on
* L = 4 um alone, and ib1 moves by about 7 % from 1.62 to 1.98 V.
xmn1  nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=4   l=4  nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight units against one put about 75 mV across xrdegen, well above the
* pair's offset
xmn2  pbias  nbias  degen  vss  sky130_fd_pr__nfet_01v8  w=32  l=4  nf=8
+     ad=9.28 as=9.28 pd=68.64 ps=68.64

xmp1  nbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4  nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2  pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4  nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* about 300 kOhm for 0.25 uA a branch, the core in weak inversion
xrdegen  degen  vss  vss  sky130_fd_pr__res_high_po_0p35  w=0.35  l=292

*-----------------------------------------------------------------------
* Start-up
*-----------------------------------------------------------------------

* start sits high while nbias is low and turns xmkick on, which pulls
* pbias down until the core runs. The pull-up is gated by nbias, so once
* the core runs it passes only a few tens of nA, and the 60 um stack keeps
* that well below what xmsense sinks.
xmpull1  pull1  nbias  pull0  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=20  nf=1
+        ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpull2  pull2  nbias  pull1  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=20  nf=1
+        ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpull3  start  nbias  pull2  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=20  nf=1
+        ad=0.12 as=0.12 pd=1.42 ps=1.42
* one unit of xmn1, so it sinks the core current against the pull-up
xmsense  start  nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=4   nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* source on vss, not on nbias: tied across the two diodes it would hold
* them in a low-current state at 1.62 V
xmkick   pbias  start  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2   nf=1
+        ad=0.12 as=0.12 pd=1.42 ps=1.42

*-----------------------------------------------------------------------
* Sink outputs
*-----------------------------------------------------------------------

* one unit of xmn1 each
xmout1  ib1  nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=4   l=4  nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout2  ib2  nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=4   l=4  nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58

*-----------------------------------------------------------------------
* Power-down
*-----------------------------------------------------------------------

* The start-up fires whenever nbias is low, so pd must hold start low and
* open the pull-up stack as well as stop the core. Otherwise the kick
* keeps pbias low and the cell draws about 14 uA.
xmstop     nbias    pd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     nf=1
+          ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhold     start    pd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     nf=1
+          ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpull0    pull0    pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     nf=1
+          ad=0.12 as=0.12 pd=1.42 ps=1.42

* L = 0.25 um, because at minimum length the switch leaks about 50 nA/um
* into the divider at ff and 85 C. W = 4 um keeps it near 1.5 kOhm, which
* lowers vcmo by about 0.15 mV.
xmdivider  divider  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.25  nf=1
+          ad=1.16 as=1.16 pd=8.58 ps=8.58

*-----------------------------------------------------------------------
* VCMO divider
*-----------------------------------------------------------------------

* about 4.5 MOhm each, 0.2 uA at 1.8 V
xrtop     divider  vcmo  vss  sky130_fd_pr__res_high_po_0p35  w=0.35  l=4500
xrbottom  vcmo     vss   vss  sky130_fd_pr__res_high_po_0p35  w=0.35  l=4500

* wire loads
cw_nbias    nbias    vss  2f
cw_pbias    pbias    vss  2f
cw_degen    degen    vss  2f
cw_start    start    vss  2f
cw_pull1    pull1    vss  2f
cw_pull2    pull2    vss  2f
cw_pull0    pull0    vss  2f
cw_divider  divider  vss  2f

.ends bias
