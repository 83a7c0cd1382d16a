*-----------------------------------------------------------------------
* chop_divider.spice  quantizer clock gate and fs/16 chopper phases
*-----------------------------------------------------------------------

.subckt chop_divider vdd vss clk chop pd start clk_quant chop_a chop_b

*-----------------------------------------------------------------------
* Clock gate
*-----------------------------------------------------------------------

* Every PMOS has L = 0.18 um. At 0.15 um a pfet_01v8 of 0.84 um or more
* leaks 37 to 95 nA at ff and 85 C, and power-down must draw only leakage.
xpdbn    pdb        pd       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xpdbp    pdb        pd       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

* The clk device sits at the bottom of the stack, so that in power-down
* the node above it stays at vss and only the pin's driver sees the clock.
xgaten1  clkb       pdb      gate_mid vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58
xgaten2  gate_mid   clk      vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58
xgatep1  clkb       clk      vdd      vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.18  nf=1
+        ad=0.87  as=0.87  pd=6.58  ps=6.58
xgatep2  clkb       pdb      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xquantn  clk_quant  clkb     vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58
xquantp  clk_quant  clkb     vdd      vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.18  nf=1
+        ad=0.58  as=0.58  pd=4.58  ps=4.58

*-----------------------------------------------------------------------
* Reset
*-----------------------------------------------------------------------

* start is the bias cell's start-up node and takes gate load only
xreadyn1 ready      start    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xreadyn2 ready      pd       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xreadyp1 ready_mid  pd       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xreadyp2 ready      start    ready_mid vdd sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xrstn1   rst        ready    rst_mid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xrstn2   rst_mid    chop     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xrstp1   rst        ready    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xrstp2   rst        chop     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

*-----------------------------------------------------------------------
* Stage 1, toggles on the falling clock edge
*-----------------------------------------------------------------------

* The stage runs on clk_quant, so with chop = 0 its clock keeps running.
* The NOR holds mb1 low, which keeps s1 and every later stage still, and
* only m1 follows the clock.

* Every master gate has L = 0.5 um. It slows the path from s back into
* the master, so the lag between a stage's two clock phases can't make it
* toggle twice.
xm1tn    s1         clk_quant m1      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm1tp    s1         clkb     m1       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xm1nn1   mb1        m1       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm1nn2   mb1        rst      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm1np1   nor1_mid   rst      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  nf=1
+        ad=0.24  as=0.24  pd=2.26  ps=2.26
xm1np2   mb1        m1       nor1_mid vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  nf=1
+        ad=0.24  as=0.24  pd=2.26  ps=2.26

xm1fp1   m1fp       mb1      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm1fp2   m1         clk_quant m1fp    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm1fn2   m1         clkb     m1fn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm1fn1   m1fn       mb1      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xs1tn    mb1        clkb     s1       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs1tp    mb1        clk_quant s1      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

* A start pulse shorter than half a clock period can fall while the slave
* is opaque, so s1 also has its own reset device.
xs1rst   s1         rst      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xs1in    sb1        s1       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs1ip    sb1        s1       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  nf=1
+        ad=0.24  as=0.24  pd=2.26  ps=2.26

xs1fp1   s1fp       sb1      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs1fp2   s1         clkb     s1fp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs1fn2   s1         clk_quant s1fn    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs1fn1   s1fn       sb1      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

*-----------------------------------------------------------------------
* Stage 2, clocked by s1, toggles when s1 falls
*-----------------------------------------------------------------------

xm2tn    s2         s1       m2       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm2tp    s2         sb1      m2       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xm2in    mb2        m2       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm2ip    mb2        m2       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm2rst   m2         rst      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xm2fp1   m2fp       mb2      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm2fp2   m2         s1       m2fp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm2fn2   m2         sb1      m2fn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm2fn1   m2fn       mb2      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xs2tn    mb2        sb1      s2       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs2tp    mb2        s1       s2       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xs2in    sb2        s2       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs2ip    sb2        s2       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  nf=1
+        ad=0.24  as=0.24  pd=2.26  ps=2.26

xs2fp1   s2fp       sb2      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs2fp2   s2         sb1      s2fp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs2fn2   s2         s1       s2fn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs2fn1   s2fn       sb2      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

*-----------------------------------------------------------------------
* Stage 3, clocked by sb2, toggles when s2 rises
*-----------------------------------------------------------------------

xm3tn    s3         sb2      m3       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm3tp    s3         s2       m3       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xm3in    mb3        m3       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm3ip    mb3        m3       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm3rst   m3         rst      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xm3fp1   m3fp       mb3      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm3fp2   m3         sb2      m3fp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm3fn2   m3         s2       m3fn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm3fn1   m3fn       mb3      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xs3tn    mb3        s2       s3       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs3tp    mb3        sb2      s3       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xs3in    sb3        s3       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs3ip    sb3        s3       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  nf=1
+        ad=0.24  as=0.24  pd=2.26  ps=2.26

xs3fp1   s3fp       sb3      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs3fp2   s3         s2       s3fp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs3fn2   s3         sb2      s3fn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs3fn1   s3fn       sb3      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

*-----------------------------------------------------------------------
* Stage 4, clocked by sb3, toggles when s3 rises
*-----------------------------------------------------------------------

xm4tn    s4         sb3      m4       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm4tp    s4         s3       m4       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xm4in    mb4        m4       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm4ip    mb4        m4       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  nf=1
+        ad=0.24  as=0.24  pd=2.26  ps=2.26
xm4rst   m4         rst      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xm4fp1   m4fp       mb4      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm4fp2   m4         sb3      m4fp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm4fn2   m4         s3       m4fn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xm4fn1   m4fn       mb4      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xs4tn    mb4        s3       s4       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs4tp    mb4        sb3      s4       vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

xs4in    sb4        s4       vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1
+        ad=0.24  as=0.24  pd=2.26  ps=2.26
xs4ip    sb4        s4       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  nf=1
+        ad=0.49  as=0.49  pd=3.94  ps=3.94

xs4fp1   s4fp       sb4      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs4fp2   s4         s3       s4fp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs4fn2   s4         sb3      s4fn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42
xs4fn1   s4fn       sb4      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+        ad=0.12  as=0.12  pd=1.42  ps=1.42

*-----------------------------------------------------------------------
* Chopper drivers
*-----------------------------------------------------------------------

xchopan  chop_a     sb4      vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1
+        ad=0.24  as=0.24  pd=2.26  ps=2.26
xchopap  chop_a     sb4      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  nf=1
+        ad=0.49  as=0.49  pd=3.94  ps=3.94
xchopbn  chop_b     s4       vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1
+        ad=0.24  as=0.24  pd=2.26  ps=2.26
xchopbp  chop_b     s4       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  nf=1
+        ad=0.49  as=0.49  pd=3.94  ps=3.94

* wire loads
cw_pdb        pdb        vss  2f
cw_gate_mid   gate_mid   vss  2f
cw_clkb       clkb       vss  2f
cw_ready      ready      vss  2f
cw_ready_mid  ready_mid  vss  2f
cw_rst        rst        vss  2f
cw_rst_mid    rst_mid    vss  2f
cw_nor1_mid   nor1_mid   vss  2f
cw_m1         m1         vss  2f
cw_mb1        mb1        vss  2f
cw_m1fp       m1fp       vss  2f
cw_m1fn       m1fn       vss  2f
cw_s1         s1         vss  2f
cw_sb1        sb1        vss  2f
cw_s1fp       s1fp       vss  2f
cw_s1fn       s1fn       vss  2f
cw_m2         m2         vss  2f
cw_mb2        mb2        vss  2f
cw_m2fp       m2fp       vss  2f
cw_m2fn       m2fn       vss  2f
cw_s2         s2         vss  2f
cw_sb2        sb2        vss  2f
cw_s2fp       s2fp       vss  2f
cw_s2fn       s2fn       vss  2f
cw_m3         m3         vss  2f
cw_mb3        mb3        vss  2f
cw_m3fp       m3fp       vss  2f
cw_m3fn       m3fn       vss  2f
cw_s3         s3         vss  2f
cw_sb3        sb3        vss  2f
cw_s3fp       s3fp       vss  2f
cw_s3fn       s3fn       vss  2f
cw_m4         m4         vss  2f
cw_mb4        mb4        vss  2f
cw_m4fp       m4fp       vss  2f
cw_m4fn       m4fn       vss  2f
cw_s4         s4         vss  2f
cw_sb4        sb4        vss  2f
cw_s4fp       s4fp       vss  2f
cw_s4fn       s4fn       vss  2f

.ends chop_divider
