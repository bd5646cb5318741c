# least Rollett K over the four trim codes, at tt and the corner with the lowest K
load "doc/plots/style.gp"
set title sprintf("Least K over trim codes 00 to 11, %s", view)
set xlabel "Frequency (GHz)"
set ylabel "K"
set xrange [0:60]
set logscale y
set yrange [0.8:1000]
set arrow 1 from 0, 1 to 60, 1 nohead dt 2 lc rgb "#000000"
plot data using 1:2 with lines title "tt", \
     "" using 1:3 with lines title worst_title
