* ----------------------------------------------------------------------------
* garbled.sp : subcircuits with one broken device line each
* ----------------------------------------------------------------------------

.subckt missing_field A VGND VNB VPB VPWR Y
X0 Y A VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt bad_width A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=65o000u l=150000u
.ends

.subckt other_model A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=650000u l=150000u
.ends

.subckt no_length A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u m=1
.ends

.subckt resistor_line A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
R0 Y VGND 1k
.ends

.subckt no_end A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
