magic
tech ihp-sg13g2
timestamp 0
<< metal3 >>
rect 0 2000 1100 3100
rect 1150 2000 1170 3100
<< end >>
