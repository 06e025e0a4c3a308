* ---------------------------------------------------------------
* replica9t.spice: replica read stacks for the timing column
* ---------------------------------------------------------------
.subckt replica9t RBL RWL VDDA VSS

* Four stacks of the data cell's own devices in parallel, so the current
* spread is half a data stack's and each device tracks the data stack
* across the corners; one stack four times as wide did not
XRD_TOP0  RBL    RWL  TOP_N  VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_PD0   TOP_N  VDDA FOOT_N VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ gate tied high, so every read discharges RRBL
XRD_FOOT0 FOOT_N RWL  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_TOP1  RBL    RWL  TOP_1  VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_PD1   TOP_1  VDDA FOOT_1 VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_FOOT1 FOOT_1 RWL  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_TOP2  RBL    RWL  TOP_2  VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_PD2   TOP_2  VDDA FOOT_2 VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_FOOT2 FOOT_2 RWL  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_TOP3  RBL    RWL  TOP_3  VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_PD3   TOP_3  VDDA FOOT_3 VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD_FOOT3 FOOT_3 RWL  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends replica9t
