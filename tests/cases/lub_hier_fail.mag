magic
tech ihp-sg13g2
timestamp 0
use lub_sub  lub_sub_0
timestamp 0
transform 0 1 -1000 -1 0 0
box 0 0 100 200
<< psubdiffcont >>
rect 2900 -100 3000 0
<< end >>
