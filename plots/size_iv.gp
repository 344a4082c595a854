# plots/size_iv.gp -- the I-V curve of a sized stack, for the sizing report.
#   gnuplot -e "data='build/size/examples/plots/src.dat'; out='build/size/examples/plots/src.png'; name='src'" plots/size_iv.gp
# data: abs(Vds) and abs(Id) at the stack's gate bias at tt, 27 C, written by `danis size`.
set terminal png size 640,420 font ",11"
set grid
set output out
set title sprintf('%s: abs(Id) against abs(Vds) at its gate bias, tt 27 C (predicted)', name)
set xlabel '|Vds| (V)'
set ylabel '|Id| (A)'
set format y '%.1s%c'
plot data using 1:2 with linespoints lw 2 notitle
