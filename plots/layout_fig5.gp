# plots/layout_fig5.gp -- area and output slope against N (after the reference document's Fig. 5).
#   gnuplot -e "data='build/tables/fig5.dat'; out='docs/plots/layout_fig5.png'" plots/layout_fig5.gp
set terminal png size 760,480 font ",11"
set grid
set output out
set title 'nfet\_01v8, topology A, 6 x Wmin a device (after the reference Fig. 5)'
set xlabel 'N'
set ylabel 'area / area(min)'
set y2label 'slope / slope(min)'
set ytics nomirror
set y2tics
set xtics 1
set key outside right
plot for [i=2:4] data using 1:i with linespoints lw 2 title sprintf('area, F = %d', i-1), \
     for [i=5:7] data using 1:i axes x1y2 with linespoints lw 2 dt 2 title sprintf('slope, F = %d', i-4)
