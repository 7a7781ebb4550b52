# FIGURES FROM THE RECORD
commit = system(sprintf("sed -n '1s/.* at commit \\([0-9a-f]*\\).*/\\1/p' %s", record))
figures = system(sprintf("awk '$1 == \"%s\" {printf \"DNL %%+.2f / %%+.2f LSB, INL %%+.2f / %%+.2f LSB\", $2, $3, $4, $5}' %s", run, record))
conversions = system(sprintf("sed -n 's/.*ramp of \\([0-9]*\\) conversions.*/\\1/p' %s", record))

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output
set multiplot layout 2,1 title sprintf("Model at tt, %s-conversion ramp: %s", conversions, figures)
set xrange [0:1023]
set grid ytics
set ylabel "DNL (LSB)"
set format x ""
set tmargin 1
set bmargin 1
set lmargin 9
plot table using 1:3 with impulses lc rgb "#1f5fa0" notitle
set ylabel "INL (LSB)"
set format x "%g"
set xlabel "code"
set bmargin 4
set label 1 sprintf("model, tt parameter set of model_agreement; commit %s; plot by model/plot_linearity.gp", commit) \
    at screen 0.01, screen 0.02 font "sans,7"
plot table using 1:4 with lines lc rgb "#a0301f" notitle
unset multiplot
