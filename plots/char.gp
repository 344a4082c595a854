# plots/char.gp -- the characterisation's plots for docs/characterisation.md.
#   gnuplot -e "data='build/char/plots'; out='docs/plots'" plots/char.gp
# data holds fig2.dat, fig3.dat and slope.dat, written by `danis char-report`.
set terminal png size 760,480 font ",11"
set grid
set key outside right

set output out.'/char_fig2.png'
set title 'nfet\_01v8 stacks, 0.15 um units, tt 27 C, |Vgs| = 0.9 V (after the reference Fig. 2)'
set xlabel '|Vds| (V)'
set ylabel 'Id / Idmin'
plot for [i=2:10] data.'/fig2.dat' using 1:i with lines lw 2 title word("W16,N2 W8,N1 W16,N4 W8,N2 W4,N1 W16,N8 W8,N4 W4,N2 W2,N1", i-1)

set output out.'/char_fig3.png'
set title 'simple mirror of two 1 x Wmin stacks, 0.15 um units, tt 27 C (after the reference Fig. 3b)'
set xlabel '|Vout| (V)'
set ylabel 'Iout / Iin'
plot for [i=2:9] data.'/fig3.dat' using 1:i with linespoints lw 2 title sprintf("N = %d", i-1)

set output out.'/char_slope.png'
set title 'output slope against N, 1 x Wmin, tt 27 C, over the N = 1 device'
set xlabel 'N'
set ylabel 'slope / slope(N = 1)'
set logscale y
set key inside top right
plot data.'/slope.dat' using 1:2 with linespoints lw 2 title 'SKY130 nfet\_01v8, 0.15 um', \
     data.'/slope.dat' using 1:3 with linespoints lw 2 title 'SKY130 nfet\_01v8, 1 um', \
     data.'/slope.dat' using 1:4 with linespoints lw 2 title 'reference document'
