magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 0 50 500
rect 72 0 88 500
rect 200 0 216 500
rect 234 0 250 500
<< metal2 >>
rect 0 1000 40 1500
rect 64 1000 84 1500
rect 200 1000 240 1090
rect 261 1000 281 1090
<< metal3 >>
rect 0 2000 1100 3100
rect 1160 2000 1180 3100
<< metal7 >>
rect 0 4000 600 10000
rect 1100 4000 1300 10000
<< end >>
