# output power against available input power at 10 GHz, with the 1 dB line
load "doc/plots/style.gp"
set title sprintf("Output power at 10 GHz, code 10, %s, %s", corner, view)
set xlabel "Available input power (dBm)"
set ylabel "Output power (dBm)"
set key top left
set xrange [-14:1]
set yrange [-6:10]
set object 1 circle at p1db_in, p1db_out size screen 0.012 fs empty border lc rgb "#000000" lw 1.5 front
set label 1 sprintf("P1dB %.1f dBm out", p1db_out) at p1db_in + 0.5, p1db_out - 0.8 font ",8"
plot x + gain with lines lt 3 dt 2 title "small-signal gain", \
     x + gain - 1 with lines lt 2 dt 3 title "1 dB below", \
     data using 1:2 with linespoints lt 1 pt 7 ps 0.6 title "transient"
