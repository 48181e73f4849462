* aged_energy_cell.sp : stand-in ebufn_2 with the site nets, not the kit's cell
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
R1 A a_27_47# 10k
R2 a_27_47# Z 10k
R3 TE_B a_214_47# 10k
R4 a_214_47# a_392_47# 10k
R5 a_392_47# VGND 10k
R6 VPWR VPB 1
R7 VGND VNB 1
.ends
