* ---------------------------------------------------------------
* bitcell9t.spice: read-decoupled 9T SRAM cell
* ---------------------------------------------------------------
* Junctions take 0.29 um of diffusion at a contact and 0.21 um between
* two gates. The BL, BLB, RBL, VDDA and VSS contacts are shared with the
* mirrored neighbour, so each cell carries half of them.
.subckt bitcell9t BL BLB WL RBL RWL Q QB VDDA VSS

* Storage core
XPU_Q    Q      QB  VDDA   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ long L holds the off pull-up to picoamps at ff, 125 C and lets the access device win a write
XPU_QB   QB     Q   VDDA   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ mirror of XPU_Q
XPD_Q    Q      QB  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.139 as=0.139 pd=1.25 ps=1.25 $ 1.5 times the access device, so the cell holds with WL and both bitlines high
XPD_QB   QB     Q   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.139 as=0.139 pd=1.25 ps=1.25 $ mirror of XPD_Q

* Write access
XAX_Q    BL     WL  Q      VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.093 as=0.093 pd=0.93 ps=0.93 $ wider than minimum to cut its mismatch, which sets the write margin at fs, 1.35 V, -40 C
XAX_QB   BLB    WL  QB     VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.093 as=0.093 pd=0.93 ps=0.93 $ mirror of XAX_Q

* Read stack
XRD_TOP  RBL    RWL TOP_N  VSS  sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.087 as=0.126 pd=0.89 ps=1.62 $ moves a 16-cell RBL by 0.3 V in 0.15 ns at ss, 1.35 V, -40 C
XRD_PD   TOP_N  QB  FOOT_N VSS  sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.126 as=0.126 pd=1.62 ps=1.62 $ same width as the rest of the stack
XRD_FOOT FOOT_N RWL VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.126 as=0.087 pd=1.62 ps=0.89 $ second off device on the read port in standby
.ends bitcell9t
