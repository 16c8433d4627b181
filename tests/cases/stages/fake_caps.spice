* Plain capacitors and resistors of known value in the place of a cell

* Two nodes: input_output 1.5 fF, output 1.5 + 4 = 5.5 fF
.subckt fake_inverter VNB VPB VGND VPWR A Y
C1 A Y 1.5f
C2 Y VGND 4f
C3 A VNB 6f
R1 Y VGND 10k
.ends

* Three nodes: input_output 2 fF, input_internal 3 fF, internal_output 5 fF,
* output 2 + 5 + 7 + 11 = 25 fF, internal 3 + 5 + 13 = 21 fF
.subckt fake_driver VNB VPB VGND VPWR A Y STAGE_INT
C1 A Y 2f
C2 A STAGE_INT 3f
C3 STAGE_INT Y 5f
C4 Y VGND 7f
C5 Y VPWR 11f
C6 STAGE_INT VGND 13f
C7 A VNB 17f
R1 Y VGND 10k
R2 STAGE_INT VPWR 20k
R3 A Y 50k
.ends
