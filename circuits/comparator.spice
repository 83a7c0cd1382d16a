*-----------------------------------------------------------------------
* comparator.spice  StrongARM comparator, reset with clk low
*-----------------------------------------------------------------------

.subckt comparator vdd vss clk inp inn outp outn

*-----------------------------------------------------------------------
* Tail and input pair
*-----------------------------------------------------------------------

* Every 1 um finger of the tail and the pair is its own device, as drawn,
* because the kit's mismatch model applies its narrow-width factor to the
* instance's total width.
xtail1  tail  clk  vss   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58
xtail2  tail  clk  vss   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58

* Four 1 um fingers a side for the ABBA split. W = 4 um keeps the 2 mV
* decision near 2 ns with only 0.81 V of common mode, slow and cold.
xinp1   dip   inp  tail  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.3   nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58
xinp2   dip   inp  tail  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.3   nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58
xinp3   dip   inp  tail  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.3   nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58
xinp4   dip   inp  tail  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.3   nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58
xinn1   din   inn  tail  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.3   nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58
xinn2   din   inn  tail  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.3   nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58
xinn3   din   inn  tail  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.3   nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58
xinn4   din   inn  tail  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.3   nf=1
+       ad=0.29  as=0.29  pd=2.58  ps=2.58

*-----------------------------------------------------------------------
* Regeneration
*-----------------------------------------------------------------------

xlnp   rn    rp   dip   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58
xlnn   rp    rn   din   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58
xlpp   rn    rp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58
xlpn   rp    rn   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58

*-----------------------------------------------------------------------
* Reset
*-----------------------------------------------------------------------

xrsn   rn    clk  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58   ps=1.58
xrsp   rp    clk  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58   ps=1.58
xrsdp  dip   clk  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58   ps=1.58
xrsdn  din   clk  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58   ps=1.58

*-----------------------------------------------------------------------
* Output inverters
*-----------------------------------------------------------------------

xonp   outp  rn   vss   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58   ps=1.58
xopp   outp  rn   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58
xonn   outn  rp   vss   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1
+      ad=0.15  as=0.15  pd=1.58   ps=1.58
xopn   outn  rp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1
+      ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends comparator
