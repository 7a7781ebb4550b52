# FIGURES FROM THE RECORD
commit = system(sprintf("sed -n '1s/.* at commit \\([0-9a-f]*\\).*/\\1/p' %s", record))
figures = system(sprintf("awk '$1 == \"%s\" {printf \"%%.1f dBFS, SNDR %%.1f dB, SFDR %%.1f dB, ENOB %%.2f\", $5, $2, $3, $4}' %s", run, record))
points = system(sprintf("sed -n 's/.*spectrum, model (\\([0-9]*\\) points.*/\\1/p' %s", record))

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output
set title sprintf("Model at tt, %s-point sine at %s", points, figures)
set xlabel "frequency (MHz)"
set ylabel "power (dBFS)"
set xrange [0:5]
set yrange [-140:5]
set grid
set bmargin 5
set label 1 sprintf("model, tt parameter set of model_agreement; commit %s; plot by model/plot_spectrum.gp", commit) \
    at screen 0.01, screen 0.02 font "sans,7"
plot table using 2:3 with lines lc rgb "#1f5fa0" notitle
