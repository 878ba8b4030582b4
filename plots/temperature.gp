set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output out
set xlabel "temperature (C)"
set ylabel "IBIAS0 (uA)"
set xrange [-45:90]
set grid
set key outside right
titles = "tt ss\\_cold ff\\_hot ff\\_cold\\_rhigh"
# points: the transistors (tempco); lines: the model with the corner's fitted card
plot for [i=1:words(files)] word(files, i) using 1:2 with points pointtype 7 pointsize 1 linecolor i title word(titles, i), \
     for [i=1:words(curves)] word(curves, i) using 1:2 with lines linecolor i notitle
