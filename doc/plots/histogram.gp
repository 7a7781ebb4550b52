set terminal pngcairo size 640,400 font ",10" noenhanced
set output output
set title title
set xlabel xlabel
set ylabel "samples"
set style fill solid 0.5
set boxwidth width
bin(x) = width * floor(x / width) + width / 2.0
set grid
plot data using (bin($1)):(1.0) smooth frequency with boxes notitle
