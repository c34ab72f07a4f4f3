magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 100 0 126 100
rect 202 0 228 100
rect 700 0 726 100
rect 802 0 828 100
<< ndiff >>
rect 0 0 100 100
rect 126 0 202 100
rect 228 0 330 100
rect 600 0 700 100
rect 726 0 802 100
rect 828 0 930 100
<< poly >>
rect 100 -40 126 0
rect 202 -40 228 0
rect 700 -40 726 0
rect 802 -40 828 0
rect 100 100 126 160
rect 202 100 228 160
rect 700 100 726 160
rect 802 100 828 160
<< polycont >>
rect 97 160 129 192
rect 199 160 231 192
rect 699 160 731 192
rect 801 160 833 192
<< metal1 >>
rect -80 155 240 160
rect -80 160 -40 192
rect -40 160 97 192
rect 129 160 199 192
rect 231 160 240 192
rect -80 192 240 197
rect 690 155 1010 160
rect 690 160 699 192
rect 731 160 801 192
rect 833 160 970 192
rect 970 160 1010 192
rect 690 192 1010 197
<< via1 >>
rect -80 156 -40 196
rect 970 156 1010 196
<< metal2 >>
rect -80 100 -40 250
rect 970 100 1010 250
<< labels >>
rlabel metal2 -80 100 -40 250 0 A
port 1 nsew signal input
rlabel metal2 970 100 1010 250 0 A_N
port 2 nsew signal input
<< end >>
