set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output out

# stats before any range, which would drop the negative values
stats data using 1 nooutput
set yrange [0:*]

set xlabel "IBIAS0 - IBIAS1, share of the mean of the four outputs (%)"
set ylabel "samples"
set grid
set style fill solid 0.5 border
width = 0.25
bin(x) = width * floor(x / width) + width / 2
set boxwidth width * 0.9
set title sprintf("%d mismatch samples, ss\\_cold: mean %.2f%%, sigma %.2f%%", samples, STATS_mean, STATS_stddev)
plot data using (bin($1)):(1) smooth frequency with boxes notitle
