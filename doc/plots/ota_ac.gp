set terminal pngcairo size 640,400 font ",10"
set output output
set title title
set logscale x
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set y2label "phase (deg)"
set ytics nomirror
set y2tics
set grid
plot data using 1:(20 * log10(sqrt($2**2 + $3**2))) with lines lw 2 title "gain", \
     data using 1:(atan2($3, $2) * 180 / pi) axes x1y2 with lines lw 1 title "phase"
