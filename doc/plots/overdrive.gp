# peak device voltages of the last gain cell against input power at 10 GHz
load "doc/plots/style.gp"
set title sprintf("Gain cell 5 peak voltages at 10 GHz, code 10, %s, %s", corner, view)
set xlabel "Available input power (dBm)"
set ylabel "Peak voltage (V)"
set key top left
set xrange [-15:11]
set yrange [0:2.5]
set arrow 1 from graph 0, first rating to graph 1, first rating nohead lc rgb "#000000"
set label 1 sprintf("rating %.2f V", rating) at graph 0.02, first rating + 0.07 font ",8"
set arrow 2 from p1db_in, graph 0 to p1db_in, graph 1 nohead dt 3 lc rgb "#606060"
set label 2 "input P1dB" at p1db_in + 0.3, graph 0.05 font ",8"
set arrow 3 from pin_max, graph 0 to pin_max, graph 1 nohead dt 2 lc rgb "#000000"
set label 3 sprintf("%+.0f dBm, last step within the rating", pin_max) right at pin_max - 0.3, graph 0.12 font ",8"
plot data using 1:2 with linespoints pt 7 ps 0.5 title "M2 drain-source", \
     "" using 1:3 with linespoints pt 7 ps 0.5 title "M2 drain-gate", \
     "" using 1:4 with linespoints pt 7 ps 0.5 title "M2 gate-source", \
     "" using 1:5 with linespoints pt 7 ps 0.5 title "M1 drain-source", \
     "" using 1:6 with linespoints pt 7 ps 0.5 title "M1 drain-gate", \
     "" using 1:7 with linespoints pt 7 ps 0.5 title "M1 gate-source"
