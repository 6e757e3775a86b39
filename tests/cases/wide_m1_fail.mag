magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 0 50 500
rect 70 0 86 500
<< end >>
