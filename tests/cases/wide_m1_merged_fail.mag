magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 0 16 500
rect 16 0 32 500
rect 52 0 68 500
<< end >>
