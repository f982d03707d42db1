* The cell of cell6t_special_split.spice with each pull-down written once, with m=2 on the
* unit latch nfet
.subckt sram_cell BL BR WL VPWR VGND VPB VNB
XPD_L bit bit_n VGND VNB sky130_fd_pr__special_nfet_latch w=0.21 l=0.15 m=2
XPD_R bit_n bit VGND VNB sky130_fd_pr__special_nfet_latch w=0.21 l=0.15 m=2
XPU_L bit bit_n VPWR VPB sky130_fd_pr__special_pfet_latch w=0.14 l=0.15
XPU_R bit_n bit VPWR VPB sky130_fd_pr__special_pfet_latch w=0.14 l=0.15
XPG_L BL WL bit VNB sky130_fd_pr__special_nfet_pass w=0.14 l=0.15
XPG_R BR WL bit_n VNB sky130_fd_pr__special_nfet_pass w=0.14 l=0.15
.ends sram_cell
