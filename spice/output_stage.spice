* ---------------------------------------------------------------
* output_stage.spice: SAE-clocked output latch and pin driver
* ---------------------------------------------------------------
.subckt output_stage SO SAE Q VDD VSS

* Local complements
XSB_P  SOB  SO   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; keeps the sense output load small
XSB_N  SOB  SO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ SOB falls well before SAE rises
XEB_P  SAEB SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; 16 stages share one SAE driver
XEB_N  SAEB SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ lowers the trip, so SAEB falls early on a slow SAE edge
XEN_P  SAEN SAEB VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ raises the capture and hold enables, about 2 fF
XEN_N  SAEN SAEB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; the falling edge is not timed

* Capture, LAT = SO while SAE is high
XCP_P1 CP_P SOB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stack raises LAT and 3 um of driver gate inside the 0.6 ns output budget
XCP_P2 LAT  SAEB CP_P VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as its stack partner
XCP_N2 LAT  SAEN CP_N VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack lowers LAT inside the same budget
XCP_N1 CP_N SOB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its stack partner

* Pin driver
XQ_P   Q    LAT  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF pin load to 90% in about 0.2 ns at ss, 1.35 V, -40 C
XQ_N   Q    LAT  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

* Hold from Q, on while SAE is low
XHD_P1 HD_P Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
XHD_P2 LAT  SAEN HD_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
XHD_N2 LAT  SAEB HD_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
XHD_N1 HD_N Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
.ends output_stage
