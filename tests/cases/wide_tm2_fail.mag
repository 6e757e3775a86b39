magic
tech ihp-sg13g2
timestamp 0
<< metal7 >>
rect 0 4000 600 10000
rect 1000 4000 1200 10000
<< end >>
