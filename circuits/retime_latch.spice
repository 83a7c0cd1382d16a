*-----------------------------------------------------------------------
* retime_latch.spice  sense-amplifier flip-flop on the delayed clock
*-----------------------------------------------------------------------

.subckt retime_latch vdd vss clk d db q qb

*-----------------------------------------------------------------------
* Sampling stage
*-----------------------------------------------------------------------

xtail  tail  clk  vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xind   nd    d    tail  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xindb  ndb   db   tail  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58

xlns   sb    rb   nd    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xlnr   rb    sb   ndb   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xlps   sb    rb   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xlpr   rb    sb   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58

xrss   sb    clk  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58  ps=1.58
xrsr   rb    clk  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58  ps=1.58
xrsd   nd    clk  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58  ps=1.58
xrsdb  ndb   clk  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58  ps=1.58

*-----------------------------------------------------------------------
* NAND set-reset latch
*-----------------------------------------------------------------------

xqp1   q     sb   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqp2   q     qb   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqn1   q     sb   sq    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqn2   sq    qb   vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58

xqbp1  qb    rb   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqbp2  qb    q    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqbn1  qb    rb   sqb   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqbn2  sqb   q    vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends retime_latch
