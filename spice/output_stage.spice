* ---------------------------------------------------------------
* output_stage.spice: SAE-clocked output latch and pin driver
* ---------------------------------------------------------------
.subckt output_stage SO SAE Q VDD VSS

* Local complements
XSB_P  SOB  SO   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; keeps the sense output load small
XSB_N  SOB  SO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ SOB falls well before SAE rises
XEB_P  SAEB SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; 16 stages share one SAE driver
XEB_N  SAEB SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lowers the trip, so SAEB falls early on a slow SAE edge

* Capture, LAT = SO while SAE is high
XCP_P1 CP_P SOB  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack raises LAT and the long-L pin driver gate inside the 0.6 ns output budget
XCP_P2 LAT  SAEB CP_P VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ same as its stack partner
XCP_N2 LAT  SAE  CP_N VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack lowers LAT inside the same budget; its gate is on the shared SAE
XCP_N1 CP_N SOB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as its stack partner

* Pin driver
XQ_P   Q    LAT  VDD  VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.18 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ 10 fF pin load to 90% in the output budget; L = 0.18 holds its off current to about 50 nA at ff, 125 C
XQ_N   Q    LAT  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

* Hold from Q, on while SAE is low
XHD_P1 HD_P Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds LAT; long L for standby
XHD_P2 LAT  SAE  HD_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
XHD_N2 LAT  SAEB HD_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
XHD_N1 HD_N Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
.ends output_stage
