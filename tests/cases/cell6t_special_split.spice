* Hand-written 6T cell in the kit's special SRAM devices, ports named as in the kit's cells,
* storage nets bit and bit_n, and each pull-down split into two parallel latch nfets, the
* second with source and drain swapped
.subckt sram_cell BL BR WL VPWR VGND VPB VNB
XPD_L1 bit bit_n VGND VNB sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
XPD_L2 VGND bit_n bit VNB sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
XPD_R1 bit_n bit VGND VNB sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
XPD_R2 VGND bit bit_n VNB sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
XPU_L bit bit_n VPWR VPB sky130_fd_pr__special_pfet_latch w=0.14 l=0.15
XPU_R bit_n bit VPWR VPB sky130_fd_pr__special_pfet_latch w=0.14 l=0.15
XPG_L BL WL bit VNB sky130_fd_pr__special_nfet_pass w=0.14 l=0.15
XPG_R BR WL bit_n VNB sky130_fd_pr__special_nfet_pass w=0.14 l=0.15
.ends sram_cell
