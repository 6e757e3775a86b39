# error after the trim at 27 C against temperature at each corner, one chip, 1.2 V
set terminal pngcairo size 800,420 font "DejaVu Sans,10"
set output out
set grid
set key left bottom
set xlabel "temperature (C)"
set ylabel "reading less temperature (C)"
set xrange [-25:110]
set title "Error after trim at 27 C, 1.2 V (limits: 4 C at typ, 6 C at slow and fast)"
plot dir."/curves_typ.dat" u 1:4 w lp pt 7 t "typ", \
     dir."/curves_slow.dat" u 1:4 w lp pt 5 t "slow", \
     dir."/curves_fast.dat" u 1:4 w lp pt 9 t "fast", \
     4 w l dt 2 lc rgb "gray40" t "+-4 C", -4 w l dt 2 lc rgb "gray40" notitle, \
     6 w l dt 3 lc rgb "gray20" t "+-6 C", -6 w l dt 3 lc rgb "gray20" notitle
