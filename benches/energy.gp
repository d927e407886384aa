set terminal pngcairo size 800,560
set output output
set title sprintf("Energy per cycle at %s, 100 MHz, 5 fF on Q", corner)
set xlabel "data activity (%)"
set ylabel "energy per cycle (fJ)"
set xrange [0:100]
set yrange [0:*]
set grid
set key top left autotitle columnhead
plot for [column = 2:*] data using 1:column with linespoints pointtype 7
