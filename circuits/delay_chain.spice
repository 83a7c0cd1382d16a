*-----------------------------------------------------------------------
* delay_chain.spice  long-channel inverter chain for the delayed clock
*-----------------------------------------------------------------------

.subckt delay_chain vdd vss in out

*-----------------------------------------------------------------------
* Slow stages
*-----------------------------------------------------------------------

* L = 2.3 um puts the delayed clock about 15 ns behind CLK at tt
xn1  n1   in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2.3  nf=1
+    ad=0.12  as=0.12  pd=1.42  ps=1.42
xp1  n1   in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2.3  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58
xn2  n2   n1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2.3  nf=1
+    ad=0.12  as=0.12  pd=1.42  ps=1.42
xp2  n2   n1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2.3  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58
xn3  n3   n2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2.3  nf=1
+    ad=0.12  as=0.12  pd=1.42  ps=1.42
xp3  n3   n2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2.3  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58
xn4  n4   n3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2.3  nf=1
+    ad=0.12  as=0.12  pd=1.42  ps=1.42
xp4  n4   n3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2.3  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58
xn5  n5   n4   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2.3  nf=1
+    ad=0.12  as=0.12  pd=1.42  ps=1.42
xp5  n5   n4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2.3  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58
xn6  n6   n5   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2.3  nf=1
+    ad=0.12  as=0.12  pd=1.42  ps=1.42
xp6  n6   n5   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2.3  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58

*-----------------------------------------------------------------------
* Edge restoring stages
*-----------------------------------------------------------------------

xn7  n7   n6   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+    ad=0.12  as=0.12  pd=1.42  ps=1.42
xp7  n7   n6   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1
+    ad=0.24  as=0.24  pd=2.26  ps=2.26
xn8  out  n7   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58
xp8  out  n7   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1
+    ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends delay_chain
