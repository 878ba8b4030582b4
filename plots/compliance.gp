set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output out
set xlabel "IBIAS0 voltage (V)"
set ylabel "IBIAS0 (uA)"
set xrange [0:1.2]
set grid
set key outside right
titles = "tt ss\\_cold ff\\_hot ff\\_cold\\_rhigh"
# the sweep starts at 100 us, once the core runs
plot for [i=1:words(files)] word(files, i) using ($1 > 100e-6 ? $2 : NaN):4 with lines linewidth 2 title word(titles, i)
