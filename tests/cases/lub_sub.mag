magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 0 0 100 200
<< end >>
