* ob_tspcff_1 written by obrine from its topology
.SUBCKT ob_tspcff_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:B VNB:B VPB:B VPWR:B Q:O
XMP1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 X CLK n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 X D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 Y X n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 QB Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 QB CLK n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 n3 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN11 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS ob_tspcff_1
