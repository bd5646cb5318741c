# common look of the datasheet plots
set terminal pngcairo noenhanced size 640,400 font "DejaVu Sans,9" linewidth 1.2
set output output
set grid lc rgb "#d0d0d0"
set key top right box opaque samplen 2 spacing 1.1
set border lc rgb "#404040"
set linetype 1 lc rgb "#1f77b4" lw 1.5
set linetype 2 lc rgb "#d62728" lw 1.5
set linetype 3 lc rgb "#2ca02c" lw 1.5
set linetype 4 lc rgb "#9467bd" lw 1.5
set linetype 5 lc rgb "#ff7f0e" lw 1.5
set linetype 6 lc rgb "#8c564b" lw 1.5
set bmargin 5
# the run and view each plot came from, under the x axis label
set label 99 run at screen 0.01, screen 0.025 left font ",7" tc rgb "#606060"
