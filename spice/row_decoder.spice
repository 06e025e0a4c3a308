* ---------------------------------------------------------------
* row_decoder.spice: 4-to-16 decoder with WL and RWL drivers
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* 2-to-4 predecoder, active-high outputs
* ---------------------------------------------------------------
.subckt row_predecode A0 A1 P0 P1 P2 P3 VDD VSS

* Complements
XA0B_P A0B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ two NOR inputs; L = 0.18 for standby, W keeps the drive
XA0B_N A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfet
XA1B_P A1B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ two NOR inputs; L = 0.18 for standby, W keeps the drive
XA1B_N A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfet

* P0 = NOR(A1, A0)
XP0_P1 P0_M A1 VDD  VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.46 as=1.46 pd=10.10 ps=10.10 $ series pair into eight row gates, about 60 fF; sets the address setup
XP0_P0 P0   A0 P0_M VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.46 as=1.46 pd=10.10 ps=10.10 $ same as its stack partner
XP0_N1 P0   A1 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down
XP0_N0 P0   A0 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down

* P1 = NOR(A1, A0B)
XP1_P1 P1_M A1  VDD  VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.46 as=1.46 pd=10.10 ps=10.10 $ series pair into eight row gates
XP1_P0 P1   A0B P1_M VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.46 as=1.46 pd=10.10 ps=10.10 $ same as its stack partner
XP1_N1 P1   A1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down
XP1_N0 P1   A0B VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down

* P2 = NOR(A1B, A0)
XP2_P1 P2_M A1B VDD  VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.46 as=1.46 pd=10.10 ps=10.10 $ series pair into eight row gates
XP2_P0 P2   A0  P2_M VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.46 as=1.46 pd=10.10 ps=10.10 $ same as its stack partner
XP2_N1 P2   A1B VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down
XP2_N0 P2   A0  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down

* P3 = NOR(A1B, A0B)
XP3_P1 P3_M A1B VDD  VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.46 as=1.46 pd=10.10 ps=10.10 $ series pair into eight row gates
XP3_P0 P3   A0B P3_M VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.46 as=1.46 pd=10.10 ps=10.10 $ same as its stack partner
XP3_N1 P3   A1B VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down
XP3_N0 P3   A0B VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down
.ends row_predecode

* ---------------------------------------------------------------
* One row: write and read wordline gates and drivers
* ---------------------------------------------------------------
.subckt row_driver PL PH WE RE WL RWL VRWL VDD VSS

* Write gate, WE nearest the output
XWG_PE WLB  WE VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one of three parallel pull-ups into the WL driver
XWG_PL WLB  PL VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one of three parallel pull-ups into the WL driver
XWG_PH WLB  PH VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one of three parallel pull-ups into the WL driver
XWG_NE WLB  WE WG_1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three into 4.5 um of driver gate
XWG_NL WG_1 PL WG_2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ same as its stack partners
XWG_NH WG_2 PH VSS  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ same as its stack partners

* WL driver
XWL_P  WL WLB VDD VDD sky130_fd_pr__pfet_01v8 w=3.00 l=0.30 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 32 fF of row; long L for standby, the write has time
XWL_N  WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ WL must fall well inside the WDE tail

* Read gate, RE nearest the output
XRG_PE RWLB RE VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one of three parallel pull-ups into the RWL driver
XRG_PL RWLB PL VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one of three parallel pull-ups into the RWL driver
XRG_PH RWLB PH VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one of three parallel pull-ups into the RWL driver
XRG_NE RWLB RE RG_1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three into 6 um of driver gate
XRG_NL RG_1 PL RG_2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ same as its stack partners
XRG_NH RG_2 PH VSS  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ same as its stack partners

* RWL driver, from the gated rail
XRWL_P RWL RWLB VRWL VDD sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 32 stack gates, the replica stack and 27 fF of drawn wire, about 65 fF
XRWL_N RWL RWLB VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ RWL must fall well inside the RE tail
.ends row_driver

* ---------------------------------------------------------------
* Decoder
* ---------------------------------------------------------------
.subckt row_decoder AL0 AL1 AL2 AL3 WE RE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS

* RWL rail header, on while RE is high
* The rail sags between reads at the hot corners. REB turns the header
* on in the same gate delay as the row NAND turns the driver on.
XREB_P REB  RE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ turns the header off, not timed
XREB_N REB  RE  VSS VSS sky130_fd_pr__nfet_01v8 w=6.00 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ header gate, about 70 fF, low within one row gate delay
XHDR   VRWL REB VDD VDD sky130_fd_pr__pfet_01v8 w=48.00 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one RWL driver at a time, eight times its W; off in series with the off drivers

* Predecoders
XPRE_LOW  AL0 AL1 PL0 PL1 PL2 PL3 VDD VSS row_predecode
XPRE_HIGH AL2 AL3 PH0 PH1 PH2 PH3 VDD VSS row_predecode

* Rows
XROW0  PL0 PH0 WE RE WL0  RWL0  VRWL VDD VSS row_driver
XROW1  PL1 PH0 WE RE WL1  RWL1  VRWL VDD VSS row_driver
XROW2  PL2 PH0 WE RE WL2  RWL2  VRWL VDD VSS row_driver
XROW3  PL3 PH0 WE RE WL3  RWL3  VRWL VDD VSS row_driver
XROW4  PL0 PH1 WE RE WL4  RWL4  VRWL VDD VSS row_driver
XROW5  PL1 PH1 WE RE WL5  RWL5  VRWL VDD VSS row_driver
XROW6  PL2 PH1 WE RE WL6  RWL6  VRWL VDD VSS row_driver
XROW7  PL3 PH1 WE RE WL7  RWL7  VRWL VDD VSS row_driver
XROW8  PL0 PH2 WE RE WL8  RWL8  VRWL VDD VSS row_driver
XROW9  PL1 PH2 WE RE WL9  RWL9  VRWL VDD VSS row_driver
XROW10 PL2 PH2 WE RE WL10 RWL10 VRWL VDD VSS row_driver
XROW11 PL3 PH2 WE RE WL11 RWL11 VRWL VDD VSS row_driver
XROW12 PL0 PH3 WE RE WL12 RWL12 VRWL VDD VSS row_driver
XROW13 PL1 PH3 WE RE WL13 RWL13 VRWL VDD VSS row_driver
XROW14 PL2 PH3 WE RE WL14 RWL14 VRWL VDD VSS row_driver
XROW15 PL3 PH3 WE RE WL15 RWL15 VRWL VDD VSS row_driver
.ends row_decoder
