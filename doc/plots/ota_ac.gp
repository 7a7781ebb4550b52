set terminal pngcairo size 640,400 font ",10" noenhanced
set output output
set title title
set logscale x
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set y2label "phase (deg)"
set ytics nomirror
set y2tics
set grid
phase(re, im) = atan2(im, re) * 180 / pi > 10 ? atan2(im, re) * 180 / pi - 360 : atan2(im, re) * 180 / pi
plot data using 1:(20 * log10(sqrt($2**2 + $3**2))) with lines lw 2 title "gain", \
     data using 1:(phase($2, $3)) axes x1y2 with lines lw 1 title "phase"
