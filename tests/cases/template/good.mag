magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ptapdiff >>
rect 37 -44 155 44
<< ppolyres >>
rect 67 500 125 1300
<< metal1 >>
rect 0 -80 192 80
rect 0 1432 192 1592
<< metal2 >>
rect 0 -80 192 80
rect 28 600 68 1200
rect 0 1432 192 1592
<< metal3 >>
rect 0 -80 192 80
rect 0 1352 192 1672
rect 0 148 192 188
<< labels >>
rlabel metal2 28 600 68 1200 0 A
port 1 nsew signal input
rlabel metal3 0 148 192 188 0 VBN
port 2 nsew signal input
rlabel metal1 0 1432 192 1592 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -80 192 80 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 1512
<< end >>
