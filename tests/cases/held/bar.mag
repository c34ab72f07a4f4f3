magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 80 400
<< metal2 >>
rect 0 600 400 760
<< via1 >>
rect 0 0 40 40
rect 80 0 120 40
rect 160 0 200 40
rect 240 0 280 40
<< properties >>
string FIXED_BBOX 0 0 400 800
<< end >>
