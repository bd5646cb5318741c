# noise figure at code 10 over the corners
load "doc/plots/style.gp"
set title sprintf("Noise figure at code 10 by corner, %s", view)
set xlabel "Frequency (GHz)"
set ylabel "Noise figure (dB)"
set key top left
set logscale x
set xrange [0.5:20]
set xtics (0.5, 1, 2, 5, 10, 15, 20)
plot data using 1:2 with lines title "tt", \
     "" using 1:3 with lines title "slow_cold", \
     "" using 1:4 with lines title "slow_hot", \
     "" using 1:5 with lines title "fast_cold"
