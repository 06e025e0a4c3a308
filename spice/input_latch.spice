* ---------------------------------------------------------------
* input_latch.spice: latch with test select, open while CLK is low
* ---------------------------------------------------------------
.subckt input_latch D T TM CLK Q VDD VSS

* Local clock complement
XCK_P  CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L for standby at no extra LEN load; opening the latch is not timed
XCK_N  CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; drives two gates

* Local select complement
* TM is static, so each latch makes its own complement rather than taking
* a second select line across the column stacks.
XTM_P  TMB  TM  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; its edge leaves test mode, which is not timed
XTM_N  TMB  TM  VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ enables the engine's pull-up, part of the TM setup

* ---------------------------------------------------------------
* Input stages, on while CLK is low
* ---------------------------------------------------------------
* The pin and the engine each reach gates only, so no pin is ever joined
* to another or to its T net, even with TM's complement at 0 when the
* supply is off. Both stages share the clocked pair next to X, so LEN
* sees one latch load.
*
* The engine's select devices sit next to UP and DN, so in normal use X
* never carries the engine stage's inner nodes and the pin's timing does
* not depend on the engine's levels. The pin's data devices sit there too,
* so the edge that turns one off also cuts its inner node away.

* Clocked pair
XCKI_P X     CLK  UP    VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ next to X, so closing cuts X at once; LEN load as before the select
XCKI_N X     CLKB DN    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfet

* Pin stage, selected by TM low
XPS_P  PIN_P TM   VDD   VDD sky130_fd_pr__pfet_01v8 w=10.00 l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ static select at the rail, wide so that the CEN setup pays almost nothing for it
XPD_P  UP    D    PIN_P VDD sky130_fd_pr__pfet_01v8 w=5.04  l=0.18 ad=1.46 as=1.46 pd=10.66 ps=10.66 $ L = 0.18 for standby; W makes up the third device of the stack
XPD_N  DN    D    PIN_N VSS sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.37 as=0.37 pd=3.10  ps=3.10  $ makes up the third device of the stack
XPS_N  PIN_N TMB  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94  $ static select; kept narrow because X takes its drain along when TM rises with D high

* Engine stage, selected by TM high
XTS_P  UP    TMB  ENG_P VDD sky130_fd_pr__pfet_01v8 w=10.00 l=0.18 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ off in normal use with the full swing across it when T and X are low, so L = 0.18; W for the TM setup
XTD_P  ENG_P T    VDD   VDD sky130_fd_pr__pfet_01v8 w=6.72  l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 $ in series with the off select in normal use, so L = 0.15; W for the TM setup, with T_D carrying 16
XTS_N  DN    TM   ENG_N VSS sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.37 as=0.37 pd=3.10  ps=3.10  $ as the pin's data device
XTD_N  ENG_N T    VSS   VSS sky130_fd_pr__nfet_01v8 w=1.26  l=0.15 ad=0.37 as=0.37 pd=3.10  ps=3.10  $ as the pin's data device

* ---------------------------------------------------------------
* Output and hold
* ---------------------------------------------------------------

* Forward inverter, drives the output
XQ_P   Q X VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ about 30 fF of predecode or driver gates; L = 0.18 as for the input
XQ_N   Q X VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ a falling CENL or WENL is the edge of the CEN and WEN setup

* Feedback stage, on while CLK is high
XFB_P1 FB_P Q    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only holds X; long L for standby
XFB_P2 X    CLKB FB_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds X
XFB_N2 X    CLK  FB_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds X
XFB_N1 FB_N Q    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; only holds X
.ends input_latch
