*-----------------------------------------------------------------------
* dac_driver.spice  reference-powered DAC switches and DOUT buffer
*-----------------------------------------------------------------------

.subckt dac_driver vdd vss vref q qb dp dn dout

*-----------------------------------------------------------------------
* DAC switches on vref
*-----------------------------------------------------------------------

* W = 8 um holds the PMOS near 1 kOhm at 1.2 V of gate drive, under 0.2%
* of the 0.6 MOhm that each DAC node drives
xpdp  dp  qb  vref  vref  sky130_fd_pr__pfet_01v8  w=8  l=0.15  nf=2
+     ad=2.32  as=2.32  pd=17.16  ps=17.16
xndp  dp  qb  vss   vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58
xpdn  dn  q   vref  vref  sky130_fd_pr__pfet_01v8  w=8  l=0.15  nf=2
+     ad=2.32  as=2.32  pd=17.16  ps=17.16
xndn  dn  q   vss   vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58

*-----------------------------------------------------------------------
* DOUT buffer on vdd
*-----------------------------------------------------------------------

xpo   dout  qb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+     ad=0.58  as=0.58  pd=4.58   ps=4.58
xno   dout  qb  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58

* Dummy inverter on q matches the DOUT buffer's load on qb, so that the
* Q and QB crossing is not pulled to one side
xpx   doutb q   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1
+     ad=0.58  as=0.58  pd=4.58   ps=4.58
xnx   doutb q   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1
+     ad=0.29  as=0.29  pd=2.58   ps=2.58

* wire loads
cw_doutb  doutb  vss  2f

.ends dac_driver
