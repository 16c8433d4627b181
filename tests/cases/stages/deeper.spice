* Hand-made cell: three inverters in a row, so the output stage sees A only through two nets

.subckt sky130_fd_sc_hd__chain VNB VPB VGND VPWR A Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
