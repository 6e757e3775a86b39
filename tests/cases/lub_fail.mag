magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect 400 -100 800 300
<< ndiff >>
rect 0 0 100 100
<< psubdiffcont >>
rect 500 0 600 100
rect 2600 0 2700 100
<< end >>
