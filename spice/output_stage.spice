* ---------------------------------------------------------------
* output_stage.spice: SAE-clocked output latch and pin driver
* ---------------------------------------------------------------
.subckt output_stage SO SAE Q VDD VSS

* Local complement
XSB_P  SOB  SO   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; keeps the sense output load small
XSB_N  SOB  SO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ SOB falls well before SAE rises

* Capture enable for a read of 1, NGB = not (SAE and SO), SAE nearest the output
XNG_PE NGB  SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only ends the capture
XNG_PS NGB  SO   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only ends the capture
XNG_NE NGB  SAE  NG_N VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ SAE to the LAT pull-up, one gate
XNG_NS NG_N SO   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ smaller than its partner, since it loads the sense output

* Capture, LAT = SO while SAE is high
XCP_P  LAT  NGB  VDD  VDD sky130_fd_pr__pfet_01v8 w=5.00 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one device in place of a stack; L = 0.18 since it sits off in standby
XCP_N2 LAT  SAE  CP_N VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ stack lowers LAT inside the output budget; its gate is on the shared SAE
XCP_N1 CP_N SOB  VSS  VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider than its partner, since SOB settles before SAE and loads no shared line

* Pin driver
XQ_P   Q    LAT  VDD  VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.18 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ 10 fF pin load to 90% in the output budget; L = 0.18 holds its off current to about 50 nA at ff, 125 C
XQ_N   Q    LAT  VSS  VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet

* Hold from Q, each half off while the capture drives LAT the other way
XHD_P1 HD_P Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds LAT; long L for standby
XHD_P2 LAT  SAE  HD_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
XHD_N2 LAT  NGB  HD_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
XHD_N1 HD_N Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds LAT
.ends output_stage
