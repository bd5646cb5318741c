# eye at the load, 25 Gb/s PRBS7, folded over two unit intervals
load "doc/plots/style.gp"
# Without antialiasing the overlaid traces compress to half the size.
set terminal png noenhanced size 640,400 font "DejaVu Sans,9"
set output output
set title sprintf("Eye at 25 Gb/s PRBS7, 50 mV incident, code 10, %s, %s", corner, view)
set xlabel "Time (ps)"
set ylabel "Load voltage (mV)"
set xrange [0:80]
unset key
set arrow 1 from 40, graph 0 to 40, graph 1 nohead dt 2 lc rgb "#000000"
set label 1 sprintf("best sampling instant, opening %.0f mV", opening) at 41, graph 0.05 font ",8"
plot data using 1:2 with lines lt 1 lw 1
