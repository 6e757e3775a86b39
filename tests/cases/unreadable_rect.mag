magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 0 x 5
<< end >>
