set terminal pngcairo size 640,400 font ",10" noenhanced
set output output
set title title
set xlabel "time after p2 rises (ns)"
set ylabel "|error to the final value| (V)"
set logscale y
set yrange [1e-6:2]
set xrange [-2:45]
set key bottom left box opaque
set format y "%.0e"
set grid
plot transistor using (($1 - start) * 1e9):(abs($2 - $3 - final_transistor)) with lines lw 2 title "transistors, extracted OTA and CMFB", \
     model using (($1 - start) * 1e9):(abs($2 - $3 - final_model)) with lines lw 1 dt 2 title "model", \
     195.3125e-6 with lines lc rgb "black" dt 3 title "1/(5*2^10) band"
