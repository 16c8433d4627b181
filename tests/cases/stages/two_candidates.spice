* Hand-made cell: A drives two inverters whose outputs gate one NAND output stage

.subckt sky130_fd_sc_hd__twin VNB VPB VGND VPWR A Y
X0 n1.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n2.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n2.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y n1.t2 mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 mid n2.t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 Y n1.t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 Y n2.t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A A.t0 10
R1 A A.t1 10
R2 n1.t0 n1.t1 20
R3 n1.t1 n1.t2 30
R4 n2.t0 n2.t1 20
R5 n2.t1 n2.t2 30
C0 Y VGND 1f
.ends
