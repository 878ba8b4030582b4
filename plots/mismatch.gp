set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output out
set xlabel "IBIAS0 - IBIAS1, share of the mean of the four outputs (%)"
set ylabel "samples"
set grid
set yrange [0:*]
set style fill solid 0.5 border
width = 0.25
bin(x) = width * floor(x / width) + width / 2
set boxwidth width * 0.9
stats data using 1 nooutput
set title sprintf("%d mismatch samples, ss\\_cold: mean %.2f%%, sigma %.2f%%", samples, STATS_mean, STATS_stddev)
plot data using (bin($1)):(1) smooth frequency with boxes notitle
