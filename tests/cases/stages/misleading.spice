* Hand-made buffer whose internal sub-nodes carry names of other nets; only the R cards join nets

.subckt sky130_fd_sc_hd__misleading VNB VPB VGND VPWR A Y
X0 Y.t9 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 A.n7 A.t0 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y.t0 VPWR.q1 VGND.t1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y.t1 VPWR.q1 VPWR.t1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A A.t0 10
R1 Y.t9 A.n7 20
R2 A.n7 VPWR.q1 30
R3 Y Y.t0 5
R4 Y Y.t1 5
R5 VGND VGND.t0 1
R6 VGND VGND.t1 1
R7 VPWR VPWR.t0 1
R8 VPWR VPWR.t1 1
C0 Y.t9 VGND 0.5f
C1 A.n7 VPWR.q1 0.2f
.ends
