* ---------------------------------------------------------------
* input_latch.spice: static latch, transparent while CLK is low
* ---------------------------------------------------------------
.subckt input_latch D CLK Q VDD VSS

* Local clock complement
XCK_P  CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for standby at no extra LEN load; opening the latch is not timed
XCK_N  CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; drives two gates

* Input stage, on while CLK is low
XIN_P1 IN_P D    VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of two; L = 0.18 for standby, W keeps the slow-corner drive for setup
XIN_P2 X    CLK  IN_P VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as its stack partner
XIN_N2 X    CLKB IN_N VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfets
XIN_N1 IN_N D    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfets

* Forward inverter, drives the output
XQ_P   Q X VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ about 30 fF of predecode or driver gates; L = 0.18 as for the input
XQ_N   Q X VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfet

* Feedback stage, on while CLK is high
XFB_P1 FB_P Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds X; long L for standby
XFB_P2 X    CLKB FB_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds X
XFB_N2 X    CLK  FB_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds X
XFB_N1 FB_N Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds X
.ends input_latch
