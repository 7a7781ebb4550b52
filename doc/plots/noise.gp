set terminal pngcairo size 640,400 font ",10" noenhanced
set output output
set title title
set logscale xy
set xlabel "frequency (Hz)"
set ylabel "output noise density (V/sqrt(Hz))"
set grid
plot data using 1:2 with lines lw 2 notitle
