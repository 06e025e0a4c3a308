* ---------------------------------------------------------------
* write_driver.spice: differential bitline driver, gated by WDE
* ---------------------------------------------------------------
.subckt write_driver D WDE BL BLB VDD VSS

* Data complement
XDB_P  DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L for standby; settles while CLK is low
XDB_N  DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; settles while CLK is low

* BL = NAND(WDE, DB)
XBL_PE BL   WDE VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds BL high against the cell and restores it after a write
XBL_PD BL   DB  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds BL high while the other side is written low
XBL_NE BL   WDE BL_N VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ WDE is late, so it sits at the output; stack pulls 16 fF low in 0.25 ns at ss
XBL_ND BL_N DB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as its stack partner

* BLB = NAND(WDE, D)
XBB_PE BLB  WDE VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds BLB high against the cell and restores it after a write
XBB_PD BLB  D   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds BLB high while the other side is written low
XBB_NE BLB  WDE BB_N VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ WDE is late, so it sits at the output; stack pulls 16 fF low in 0.25 ns at ss
XBB_ND BB_N D   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as its stack partner
.ends write_driver
