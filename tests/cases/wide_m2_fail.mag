magic
tech ihp-sg13g2
timestamp 0
<< metal2 >>
rect 0 1000 40 1500
rect 63 1000 83 1500
<< end >>
