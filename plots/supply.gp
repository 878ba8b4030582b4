set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output out
set xlabel "VDD (V)"
set ylabel "IBIAS0 (uA)"
set y2label "BIAS\\_OK, buffered (V)"
set ytics nomirror
set y2tics
set xrange [0:2]
set yrange [-0.1:1.4]
set y2range [-0.2:2.8]
set grid
set key outside right
titles = "tt ss\\_cold ff\\_hot ff\\_cold\\_rhigh"
plot for [i=1:words(files)] word(files, i) using 2:4 with lines linewidth 2 linecolor i title word(titles, i), \
     for [i=1:words(files)] word(files, i) using 2:6 axes x1y2 with lines dashtype 2 linecolor i notitle
