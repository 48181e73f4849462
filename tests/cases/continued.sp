* ----------------------------------------------------------------------------
* continued.sp : subcircuit split over continuation lines
* ----------------------------------------------------------------------------

.subckt continued A VGND VNB
+ VPB VPWR Y
X0 Y A VGND VNB
* comment inside a continued line
+ sky130_fd_pr__nfet_01v8 w=420000u
+ l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
.ends
