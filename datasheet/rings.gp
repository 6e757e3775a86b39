# f_T and f_Z against temperature at each corner, 1.2 V (datasheet/make.tcl gives dir and out)
set terminal pngcairo size 800,560 font "DejaVu Sans,10"
set output out
set datafile commentschars "#"
set multiplot layout 2,1
set grid
set key right top
set xlabel "temperature (C)"
set xrange [-25:110]
set ylabel "f_T (MHz)"
set title "Temperature ring, f_T at 1.2 V"
plot dir."/curves_typ.dat" u 1:2 w lp pt 7 t "typ", \
     dir."/curves_slow.dat" u 1:2 w lp pt 5 t "slow", \
     dir."/curves_fast.dat" u 1:2 w lp pt 9 t "fast"
set ylabel "f_Z (MHz)"
set title "ZTC ring, f_Z at 1.2 V"
set key right center
plot dir."/curves_typ.dat" u 1:3 w lp pt 7 t "typ", \
     dir."/curves_slow.dat" u 1:3 w lp pt 5 t "slow", \
     dir."/curves_fast.dat" u 1:3 w lp pt 9 t "fast"
unset multiplot
