set terminal pngcairo size 640,400 font ",10" noenhanced
set output output
set title title
set xlabel "time after p2 rises (ns)"
set ylabel "differential output (V)"
set key bottom right
set grid
plot transistor using (($1 - start) * 1e9):($2 - $3) with lines lw 2 title "transistors, extracted OTA and CMFB", \
     model using (($1 - start) * 1e9):($2 - $3) with lines lw 1 dt 2 title "model"
