* Cell whose definition runs to the end of the file
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
