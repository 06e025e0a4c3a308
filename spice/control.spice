* ---------------------------------------------------------------
* control.spice: self-timed read and write pulse sequencing
* ---------------------------------------------------------------
.subckt control CLK CENL WENL DONE PCH_B RE WE WDE SAE LEN VDD VSS

* ---------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------
XCKB_P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L: only the falling clock edge, which is not timed
XCKB_N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage behind the 50 ohm pin, drives CK
XCK_P  CK  CKB VDD VDD sky130_fd_pr__pfet_01v8 w=6.00 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 18 um of gate; L = 0.18 leaks a sixteenth as much, W keeps the ss drive
XCK_N  CK  CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CK falls with the untimed clock edge

* ---------------------------------------------------------------
* Standby header
* ---------------------------------------------------------------

* The pulse drivers below pull up from VDDH, which is cut while CENL is
* high. Each of their outputs is low in standby and rises only in an
* access, and CENL has settled before the clock edge.
XSLB_P SLEEP_B CENL    VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ off in standby; L = 0.18, since the header turn-on is part of the CEN setup
XSLB_N SLEEP_B CENL    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; keeps the CENL load small
XSLP_P SLEEP   SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the header off
XSLP_N SLEEP   SLEEP_B VSS VSS sky130_fd_pr__nfet_01v8 w=5.00 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ header gate, about 110 fF, low in 0.3 ns at ss
XHDR   VDDH    SLEEP   VDD VDD sky130_fd_pr__pfet_01v8 w=80.00 l=0.15 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ WDE, WE or RE, SAE and PCH_B at once; off in series with the off drivers

* Latched write enable complement
XWNB_P WENLB WENL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the RD_EN stack; part of the WEN setup
XWNB_N WENLB WENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pfet

* ---------------------------------------------------------------
* Read
* ---------------------------------------------------------------

* RDONE = DONE or (RDONE and CK)
XRDA_PD RDA_M  DONE  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum AOI21; DONE is seen within one gate
XRDA_PR RDONEB RDONE RDA_M  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum AOI21
XRDA_PC RDONEB CK    RDA_M  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum AOI21
XRDA_ND RDONEB DONE  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum AOI21
XRDA_NR RDONEB RDONE RDA_N  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum AOI21; hold path only
XRDA_NC RDA_N  CK    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum AOI21; hold path only
XRDI_P  RDONE  RDONEB VDDH  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XRDI_N  RDONE  RDONEB VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* RD_EN = not CENL and WENL and not RDONE
XREN_PC REN_1 CENL  VDD   VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three; its rising edge is part of the CEN and WEN setup
XREN_PW REN_2 WENLB REN_1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three
XREN_PR RD_EN RDONE REN_2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three
XREN_NC RD_EN CENL  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down
XREN_NW RD_EN WENLB VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down
XREN_NR RD_EN RDONE VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ DONE ends the read through this device

* RD_B = NAND(CK, LEN, RD_EN), LEN nearest the output
* RE waits for LEN, so an address that moves after the edge can't reach a
* RWL once the read has started. RD_EN settles while CLK is low.
XRDB_PC RD_B CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the rising edge only ends a read
XRDB_PL RD_B LEN   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the rising edge only ends a read
XRDB_PE RD_B RD_EN VDD   VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the rising edge only ends a read
XRDB_NL RD_B  LEN   RDB_N VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ clock path: 23 um of RE and PCH_B gates through a stack of three
XRDB_NC RDB_N CK    RDB_M VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ same as its stack partners
XRDB_NE RDB_M RD_EN VSS   VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ same as its stack partners

* RE buffer
XRE_P RE RD_B VDDH VDD sky130_fd_pr__pfet_01v8 w=12.00 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 16 row gates, SAE and the tail, about 65 fF
XRE_N RE RD_B VSS VSS sky130_fd_pr__nfet_01v8 w=6.00 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the pfet

* RE tail, five inverters
* PCH_B must stay high until every RWL is low. Five stages keep it high
* for at least 130 ps after the RWL is below 10% at the fast corners.
XRT1_P RT1 RE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L: the tail must outlast the RWL fall
XRT1_N RT1 RE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: the tail must outlast the RWL fall
XRT2_P RT2 RT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L: the tail must outlast the RWL fall
XRT2_N RT2 RT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: the tail must outlast the RWL fall
XRT3_P RT3 RT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L: the tail must outlast the RWL fall
XRT3_N RT3 RT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: the tail must outlast the RWL fall
XRT4_P RT4 RT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L: the tail must outlast the RWL fall
XRT4_N RT4 RT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: the tail must outlast the RWL fall
XRT5_P RTAIL_B RT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L: the tail must outlast the RWL fall
XRT5_N RTAIL_B RT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: the tail must outlast the RWL fall

* PCH_B = RD or RE tail
XPCH_PR PCH_B RD_B    VDDH  VDD sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock path: 17 precharge gates and wire, about 40 fF
XPCH_PT PCH_B RTAIL_B VDDH  VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds PCH_B through the tail
XPCH_NR PCH_B RD_B    PCH_N VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ restores the precharge once the tail ends
XPCH_NT PCH_N RTAIL_B VSS   VSS sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same as its stack partner

* SAE = DONE and RE, DONE nearest the output
XSAB_PD SAE_B DONE VDD   VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends SAE once RE falls
XSAB_PR SAE_B RE   VDD   VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends SAE once RE falls, into 28 um of driver
XSAB_ND SAE_B DONE SAB_N VSS sky130_fd_pr__nfet_01v8 w=6.00 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ DONE to SAE path into 28 um of driver
XSAB_NR SAB_N RE   VSS   VSS sky130_fd_pr__nfet_01v8 w=6.00 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as its stack partner
XSAE_P  SAE   SAE_B VDDH VDD sky130_fd_pr__pfet_01v8 w=20.00 l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ 16 output stages with their capture gates and wire, about 70 fF; its edge is part of SAE to Q
XSAE_N  SAE   SAE_B VSS  VSS sky130_fd_pr__nfet_01v8 w=8.00 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ SAE falls with RE, ahead of the precharge

* ---------------------------------------------------------------
* Write
* ---------------------------------------------------------------

* WTDONE = TIMER or (WTDONE and CK)
XWDA_PT WDA_M  TIMER  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum AOI21
XWDA_PW WTDONEB WTDONE WDA_M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum AOI21
XWDA_PC WTDONEB CK     WDA_M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum AOI21
XWDA_NT WTDONEB TIMER  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum AOI21
XWDA_NW WTDONEB WTDONE WDA_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum AOI21; hold path only
XWDA_NC WDA_N   CK     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum AOI21; hold path only
XWDI_P  WTDONE  WTDONEB VDDH VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XWDI_N  WTDONE  WTDONEB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* WR_EN = not CENL and not WENL and not WTDONE
XWEN_PC WEN_1 CENL   VDD   VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three; its rising edge is part of the CEN and WEN setup
XWEN_PW WEN_2 WENL   WEN_1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three
XWEN_PT WR_EN WTDONE WEN_2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ stack of three
XWEN_NC WR_EN CENL   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down
XWEN_NW WR_EN WENL   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; parallel pull-down
XWEN_NT WR_EN WTDONE VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the timer ends the write through this device

* WR_B = NAND(CK, LEN, WR_EN), LEN nearest the output
* WE and WDE wait for LEN, so the address and data are held by the
* latches before any WL or bitline moves.
XWRB_PC WR_B CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the rising edge only ends a write
XWRB_PL WR_B LEN   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the rising edge only ends a write
XWRB_PE WR_B WR_EN VDD   VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the rising edge only ends a write
XWRB_NL WR_B  LEN   WRB_N VSS sky130_fd_pr__nfet_01v8 w=4.50 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ clock path: 20 um of WE and WDE gates through a stack of three
XWRB_NC WRB_N CK    WRB_M VSS sky130_fd_pr__nfet_01v8 w=4.50 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ same as its stack partners
XWRB_NE WRB_M WR_EN VSS   VSS sky130_fd_pr__nfet_01v8 w=4.50 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ same as its stack partners

* WE buffer
XWE_P WE WR_B VDDH VDD sky130_fd_pr__pfet_01v8 w=5.00 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 row gates and the tail, about 60 fF
XWE_N WE WR_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ half the pfet

* WE tail, three inverters
XWT1_P WT1 WE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L: the tail must outlast the WL fall
XWT1_N WT1 WE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: the tail must outlast the WL fall
XWT2_P WT2 WT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L: the tail must outlast the WL fall
XWT2_N WT2 WT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: the tail must outlast the WL fall
XWT3_P WTAIL_B WT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long L: the tail must outlast the WL fall
XWT3_N WTAIL_B WT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: the tail must outlast the WL fall

* WDE = WR or WE tail
XWDE_PR WDE WR_B    VDDH  VDD sky130_fd_pr__pfet_01v8 w=10.00 l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ clock path: 16 write drivers and wire, about 120 fF
XWDE_PT WDE WTAIL_B VDDH  VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds WDE through the tail
XWDE_NR WDE WR_B    WDE_N VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the bitlines once the tail ends
XWDE_NT WDE_N WTAIL_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its stack partner

* Write timer, three long-channel inverters behind the tail
* The timer runs on from the WE tail, so the WL pulse comes to about 20
* times the cell flip time at every corner (1.3 ns at tt, 3.8 ns at ss).
XTM1_P TM1   WTAIL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the write length and tracks the cell
XTM1_N TM1   WTAIL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the write length and tracks the cell
XTM2_P TM2   TM1     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the write length and tracks the cell
XTM2_N TM2   TM1     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the write length and tracks the cell
XTM3_P TIMER TM2     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the write length and tracks the cell
XTM3_N TIMER TM2     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L sets the write length and tracks the cell

* ---------------------------------------------------------------
* Latch enable
* ---------------------------------------------------------------

* LEN = CK or PCH_B or WDE
XLNB_PC LNB_1 CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.30 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stack of three; opening the latches is not timed, so long L
XLNB_PP LNB_2 PCH_B LNB_1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stack of three
XLNB_PW LEN_B WDE   LNB_2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stack of three
XLNB_NC LEN_B CK    VSS   VSS sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes the latches from the clock edge; RE and WE wait for it
XLNB_NP LEN_B PCH_B VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; follows CK
XLNB_NW LEN_B WDE   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; follows CK
XLEN_P  LEN   LEN_B VDD   VDD sky130_fd_pr__pfet_01v8 w=22.00 l=0.18 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 22 latch clock pins, two NAND3 and wire, about 150 fF; L = 0.18 as for CK
XLEN_N  LEN   LEN_B VSS   VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the latches, which is not timed
.ends control
