* Hand-made cell: an inverter of A whose output never reaches Y; Y only gates a transistor

.subckt sky130_fd_sc_hd__undriven VNB VPB VGND VPWR A Y
X0 n1.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1.t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n2 Y.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 n1.t0 n1.t1 20
R1 Y Y.t0 15
C0 Y VGND 1f
.ends
