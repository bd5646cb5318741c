# S11 (solid) and S22 (dashed) at code 10 over the corners
load "doc/plots/style.gp"
set title sprintf("S11 (solid) and S22 (dashed) at code 10 by corner, %s", view)
set xlabel "Frequency (GHz)"
set ylabel "Magnitude (dB)"
set xrange [0:20]
set yrange [-40:0]
set key outside right top
set arrow 1 from 0.5, -10 to 10, -10 nohead dt 2 lc rgb "#000000"
plot data using 1:2 with lines lt 1 title "S11 tt", \
     "" using 1:3 with lines lt 2 title "S11 slow_cold", \
     "" using 1:4 with lines lt 3 title "S11 slow_hot", \
     "" using 1:5 with lines lt 4 title "S11 fast_cold", \
     "" using 1:6 with lines lt 1 dt 2 title "S22 tt", \
     "" using 1:7 with lines lt 2 dt 2 title "S22 slow_cold", \
     "" using 1:8 with lines lt 3 dt 2 title "S22 slow_hot", \
     "" using 1:9 with lines lt 4 dt 2 title "S22 fast_cold"
