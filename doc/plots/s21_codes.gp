# S21 for the four trim codes at one corner
load "doc/plots/style.gp"
set title sprintf("S21 by trim code, %s, %s", corner, view)
set xlabel "Frequency (GHz)"
set ylabel "S21 (dB)"
set xrange [0:40]
set yrange [-10:15]
plot data using 1:2 with lines title "code 00", \
     "" using 1:3 with lines title "code 01", \
     "" using 1:4 with lines title "code 10", \
     "" using 1:5 with lines title "code 11"
