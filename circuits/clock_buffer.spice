*-----------------------------------------------------------------------
* clock_buffer.spice  clock drivers for comparator and delay chain
*-----------------------------------------------------------------------

.subckt clock_buffer vdd vss clk clk_buf clkd_in

*-----------------------------------------------------------------------
* Input inverter
*-----------------------------------------------------------------------

xn1  clkb     clk   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1
+    ad=0.15  as=0.15  pd=1.58  ps=1.58
xp1  clkb     clk   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58

*-----------------------------------------------------------------------
* Comparator clock
*-----------------------------------------------------------------------

xn2  clk_buf  clkb  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58
xp2  clk_buf  clkb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1
+    ad=0.58  as=0.58  pd=4.58  ps=4.58

*-----------------------------------------------------------------------
* Delay chain clock
*-----------------------------------------------------------------------

xn3  clkd_in  clkb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1
+    ad=0.15  as=0.15  pd=1.58  ps=1.58
xp3  clkd_in  clkb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+    ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends clock_buffer
