* ----------------------------------------------------------------------------
* far_classes.sp : a pass device whose far terminal follows its gate
* ----------------------------------------------------------------------------
.subckt follower A Y VGND VNB VPB VPWR
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y A n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
