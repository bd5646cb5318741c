# group delay of S21 at code 10 over the corners, with its spread from 1 to 15 GHz
load "doc/plots/style.gp"
set title sprintf("Group delay of S21 at code 10 by corner, %s", view)
set xlabel "Frequency (GHz)"
set ylabel "Group delay (ps)"
set xrange [0:20]
set yrange [0:100]
set key bottom right
set object 1 rect from 1, graph 0 to 15, graph 1 fc rgb "#f0f0f0" fs solid noborder behind
plot data using 1:2 with lines title title1, \
     "" using 1:3 with lines title title2, \
     "" using 1:4 with lines title title3, \
     "" using 1:5 with lines title title4
