* ---------------------------------------------------------------
* read_sense.spice: read bitline precharge, keeper and sense
* ---------------------------------------------------------------
.subckt read_sense RBL PCH_B SO VDD VSS

* Precharge and keeper
XPCH  RBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ restores RBL in 0.7 ns and RRBL, with its dummy stacks, in 2.6 ns at ss, 1.35 V, -40 C
XKEEP RBL SO    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.50 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: under 15% of a 4-sigma-slow cell at fs, 1.35 V, 125 C, and the read port leaks only nanoamps

* Sense header, on only while PCH_B is high
* PCH_B rises at the clock edge, a gate ahead of RE, so the header is on
* long before any RBL can fall. In standby it cuts the strong pfet off.
XPI_P PCH PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; on in standby
XPI_N PCH PCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; keeps the PCH_B load small
XHDR  VSP PCH   VDD VDD sky130_fd_pr__pfet_01v8 w=8.00 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ five times the sense pfet, so the trip hardly moves; off in series with it

* Skewed inverter, high trip point
XSP   SO  RBL   VSP VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.40 as=0.40 pd=3.54 ps=3.54 $ strong side; drives DONE into its wire and the control gates
XSN   SO  RBL   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak side sets the trip; L = 0.3 cuts the trip spread from 35 mV to 15 mV
.ends read_sense
