.SUBCKT ob_plff_1 CLK D VGND VNB VPB VPWR Q
XMP1 c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 c1 CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP3 c2 c1 s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 s1 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 c2 c1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP6 CKD c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 CKD c2 s2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN8 s2 c2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP9 PB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 PB CKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN11 PB CLK x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 x D xa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN13 xa QI y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN14 x DB xb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 xb M y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN16 y CKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP17 P PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN18 P PB VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP19 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN20 DB D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN21 M P D VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP22 M PB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP23 QI M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN24 QI M VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP25 f1 QI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP26 M P f1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN27 M PB f2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN28 f2 QI VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP29 Q QI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN30 Q QI VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS ob_plff_1
