* ob_plff_1 at commit 8692191, with MP9 a keeper on PB (gate P, L 1.0 um), extracted by Magic
.subckt ob_plff_1 CLK D VGND VNB VPB VPWR Q
X0 s3 VPWR VGND VNB sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.066 ps=0.745 w=0.42 l=3
X1 x db xb VNB sky130_fd_pr__nfet_01v8 ad=0.14575 pd=1.63 as=0.09075 ps=0.88 w=0.55 l=0.15
X2 Q qi VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2226 pd=2.21 as=0.1344 ps=1.23 w=0.84 l=0.15
X3 f1 p m VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.1785 ps=1.27 w=0.42 l=0.15
X4 VPWR qi f1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0693 ps=0.75 w=0.42 l=0.15
X5 s2 c2 VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0378 pd=0.57 as=0.09395 ps=0.94 w=0.36 l=0.15
X6 VGND c1 c2 VNB sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0954 ps=1.25 w=0.36 l=0.15
X7 x CLK pb VNB sky130_fd_pr__nfet_01v8 ad=0.077 pd=0.83 as=0.14575 ps=1.63 w=0.55 l=0.15
X8 xb m y VNB sky130_fd_pr__nfet_01v8 ad=0.09075 pd=0.88 as=0.077 ps=0.83 w=0.55 l=0.15
X9 c1 CLK s3 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.066 ps=0.745 w=0.36 l=0.15
X10 qi m VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X11 xa D x VNB sky130_fd_pr__nfet_01v8 ad=0.07837 pd=0.835 as=0.077 ps=0.83 w=0.55 l=0.15
X12 m p D VNB sky130_fd_pr__special_nfet_01v8 ad=0.153 pd=1.21 as=0.0954 ps=1.25 w=0.36 l=0.15
X13 ckd c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0819 ps=0.81 w=0.42 l=0.15
X14 p pb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2268 pd=2.22 as=0.1344 ps=1.23 w=0.84 l=0.15
X15 qi m VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X16 VGND ckd y VNB sky130_fd_pr__nfet_01v8 ad=0.09395 pd=0.94 as=0.14575 ps=1.63 w=0.55 l=0.15
X17 c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X18 VPWR D db VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1344 pd=1.23 as=0.1113 ps=1.37 w=0.42 l=0.15
X19 VPWR ckd pb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0819 pd=0.81 as=0.1113 ps=1.37 w=0.42 l=0.15
X20 p pb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1485 pd=1.64 as=0.09395 ps=0.94 w=0.55 l=0.15
X21 m pb D VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1785 pd=1.27 as=0.1113 ps=1.37 w=0.42 l=0.15
X22 VGND qi f2 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0594 ps=0.69 w=0.36 l=0.15
X23 ckd c2 s2 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0378 ps=0.57 w=0.36 l=0.15
X24 VGND D db VNB sky130_fd_pr__special_nfet_01v8 ad=0.09395 pd=0.94 as=0.0954 ps=1.25 w=0.36 l=0.15
X25 VPWR c1 s1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0441 ps=0.63 w=0.42 l=0.15
X26 f2 pb m VNB sky130_fd_pr__special_nfet_01v8 ad=0.0594 pd=0.69 as=0.153 ps=1.21 w=0.36 l=0.15
X27 VPWR p pb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1344 pd=1.23 as=0.1113 ps=1.37 w=0.42 l=1
X28 y qi xa VNB sky130_fd_pr__nfet_01v8 ad=0.077 pd=0.83 as=0.07837 ps=0.835 w=0.55 l=0.15
X29 Q qi VGND VNB sky130_fd_pr__nfet_01v8 ad=0.14575 pd=1.63 as=0.14575 ps=1.63 w=0.55 l=0.15
X30 s1 c1 c2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0441 pd=0.63 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 CLK D 3.501e-17
Cw1 CLK VGND 3.378e-17
Cw2 CLK VNB 2.2298e-16
Cw3 CLK VPB 1.3767e-16
Cw4 CLK VPWR 4.346e-17
Cw5 CLK c1 1.0951e-16
Cw6 CLK c2 2.67e-18
Cw7 CLK pb 3.779e-17
Cw8 CLK qi 4.56e-18
Cw9 CLK s3 2.73e-18
Cw10 CLK x 7.76e-18
Cw11 CLK y 1.581e-17
Cw12 D VGND 6.893e-17
Cw13 D VNB 1.6791e-16
Cw14 D VPB 2.3167e-16
Cw15 D VPWR 3.469e-16
Cw16 D c1 2.324e-17
Cw17 D db 2.2526e-16
Cw18 D m 1.2394e-16
Cw19 D p 2.3953e-16
Cw20 D pb 2.3668e-16
Cw21 D qi 4.8422e-16
Cw22 D x 1.418e-17
Cw23 D xa 1.16e-18
Cw24 D y 5.4e-18
Cw25 Q VGND 5.063e-17
Cw26 Q VNB 8.602e-17
Cw27 Q VPB 1.618e-17
Cw28 Q VPWR 4.846e-17
Cw29 Q p 1.154e-17
Cw30 Q pb 3.17e-18
Cw31 Q qi 9.128e-17
Cw32 VGND VNB 1.76503e-15
Cw33 VGND VPB 4.438e-17
Cw34 VGND VPWR 2.1381e-16
Cw35 VGND c1 9.87e-17
Cw36 VGND c2 6.653e-17
Cw37 VGND ckd 8.954e-17
Cw38 VGND db 6.178e-17
Cw39 VGND f2 8.28e-18
Cw40 VGND m 4.4372e-16
Cw41 VGND p 2.4402e-16
Cw42 VGND pb 7.052e-17
Cw43 VGND qi 1.6239e-16
Cw44 VGND s2 4.53e-18
Cw45 VGND s3 4.89e-18
Cw46 VGND x 4.626e-17
Cw47 VGND xa 5.1e-18
Cw48 VGND xb 4.28e-18
Cw49 VGND y 9.3751e-16
Cw50 VNB VPB 3.17405e-15
Cw51 VNB VPWR 1.78673e-15
Cw52 VNB c1 1.5609e-16
Cw53 VNB c2 1.7915e-16
Cw54 VNB ckd 1.7491e-16
Cw55 VNB db 9.808e-17
Cw56 VNB m 1.7848e-16
Cw57 VNB p 2.8977e-16
Cw58 VNB pb 2.9703e-16
Cw59 VNB qi 2.9651e-16
Cw60 VNB x 1.764e-17
Cw61 VNB y 6.328e-17
Cw62 VPB VPWR 7.3122e-16
Cw63 VPB c1 2.814e-16
Cw64 VPB c2 1.4676e-16
Cw65 VPB ckd 1.0254e-16
Cw66 VPB db 1.6987e-16
Cw67 VPB m 1.4051e-16
Cw68 VPB p 3.0267e-16
Cw69 VPB pb 2.9165e-16
Cw70 VPB qi 2.7499e-16
Cw71 VPB x 2.86e-18
Cw72 VPB y 2.657e-17
Cw73 VPWR c1 2.8871e-16
Cw74 VPWR c2 6.641e-17
Cw75 VPWR ckd 8.431e-17
Cw76 VPWR db 1.2037e-16
Cw77 VPWR f1 3.58e-18
Cw78 VPWR m 1.9625e-16
Cw79 VPWR p 1.3864e-16
Cw80 VPWR pb 6.283e-16
Cw81 VPWR qi 3.0627e-16
Cw82 VPWR s1 6.24e-18
Cw83 VPWR x 2.96e-18
Cw84 VPWR y 5.714e-17
Cw85 c1 c2 8.623e-17
Cw86 c1 ckd 1.53e-18
Cw87 c1 db 3.68e-18
Cw88 c1 m 2.39e-18
Cw89 c1 pb 1.8596e-16
Cw90 c1 s3 2.97e-18
Cw91 c1 y 3.984e-17
Cw92 c2 ckd 2.6202e-16
Cw93 c2 pb 4.206e-17
Cw94 c2 s1 3.09e-18
Cw95 c2 y 3.095e-17
Cw96 ckd pb 5.657e-17
Cw97 ckd s2 4.08e-18
Cw98 ckd y 4.408e-17
Cw99 db m 6.627e-17
Cw100 db p 1.347e-17
Cw101 db pb 6.2e-17
Cw102 db qi 3.97e-17
Cw103 db x 5.816e-17
Cw104 f1 m 7.7e-18
Cw105 f1 qi 1.01e-18
Cw106 f2 m 3.58e-18
Cw107 f2 p 2.09e-18
Cw108 m p 2.9171e-16
Cw109 m pb 1.871e-16
Cw110 m qi 3.3531e-16
Cw111 m x 1.5519e-16
Cw112 m xb 1.009e-17
Cw113 m y 5.161e-17
Cw114 p pb 6.3519e-16
Cw115 p qi 2.3554e-16
Cw116 p x 6.96e-18
Cw117 pb qi 8.412e-16
Cw118 pb s1 1.6e-18
Cw119 pb x 2.6637e-16
Cw120 pb y 2.3571e-16
Cw121 qi x 7.33e-18
Cw122 qi y 6.42e-18
Cw123 s2 y 2.18e-18
Cw124 s3 y 3.31e-18
Cw125 x xa 5.21e-18
Cw126 x xb 2.61e-18
Cw127 x y 1.4082e-16
Cw128 xa y 6.47e-18
Cw129 xb y 1.08e-18
.ends ob_plff_1
