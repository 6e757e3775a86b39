# the reading after trim against supply at -20, 27 and 105 C, each corner
set terminal pngcairo size 1000,360 font "DejaVu Sans,10"
set output out
set multiplot layout 1,3
set grid
set key left top
set xlabel "supply (V)"
set ylabel "reading (C)"
set xrange [1.07:1.33]
do for [t in "-20 27 105"] {
    set title "at ".t." C"
    plot dir."/supply_typ_".t.".dat" u 1:2 w lp pt 7 t "typ", \
         dir."/supply_slow_".t.".dat" u 1:2 w lp pt 5 t "slow", \
         dir."/supply_fast_".t.".dat" u 1:2 w lp pt 9 t "fast"
}
unset multiplot
