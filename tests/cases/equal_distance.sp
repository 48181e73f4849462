* ----------------------------------------------------------------------------
* equal_distance.sp : NMOS whose terminals cannot be told apart
* ----------------------------------------------------------------------------

* X2 joins two nets that both lie one channel from VGND
.subckt equal_distance A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_10_10# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y B a_10_10# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* X1 joins two nets that no channel links to VGND
.subckt unreachable A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B a_10_10# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* one channel apart, the smallest difference that still resolves
.subckt one_apart A B VGND VNB VPB VPWR Y
X0 a_10_10# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND B a_10_10# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* no VGND port
.subckt no_ground A B VSS VNB VPB VPWR Y
X0 Y A VSS VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
