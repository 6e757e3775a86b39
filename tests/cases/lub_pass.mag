magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -4200 -200 -3800 300
<< ndiff >>
rect 0 0 100 100
<< nsubdiff >>
rect -4100 0 -3900 100
<< psubdiffcont >>
rect 1500 0 1600 100
<< end >>
