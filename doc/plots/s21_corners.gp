# S21 at code 10 over the corners
load "doc/plots/style.gp"
set title sprintf("S21 at code 10 by corner, %s", view)
set xlabel "Frequency (GHz)"
set ylabel "S21 (dB)"
set xrange [0:40]
set yrange [-10:15]
plot data using 1:2 with lines title "tt", \
     "" using 1:3 with lines title "slow_cold", \
     "" using 1:4 with lines title "slow_hot", \
     "" using 1:5 with lines title "fast_cold"
