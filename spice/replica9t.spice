* ---------------------------------------------------------------
* replica9t.spice: replica read stack for the timing column
* ---------------------------------------------------------------
.subckt replica9t RBL RWL VDDA VSS
XRD_TOP  RBL    RWL  TOP_N  VSS sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.174 as=0.252 pd=1.49 ps=1.62 $ twice a data stack, so its current spread is half
XRD_PD   TOP_N  VDDA FOOT_N VSS sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.252 as=0.252 pd=1.62 ps=1.62 $ gate tied high, so every read discharges RRBL
XRD_FOOT FOOT_N RWL  VSS    VSS sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.252 as=0.174 pd=1.62 ps=1.49 $ same width as the rest of the stack
.ends replica9t
