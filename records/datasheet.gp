# Datasheet plots
# Call with -e "data='FOLDER'; out='FOLDER'; label='RUN'".

set terminal pngcairo size 640,420 font ",10"
set grid
set key top left

# Trips against the code, with the trimmed-error band
set output out.'/trip_curve.png'
set title 'Trip points at trim word 32 ('.label.')'
set xlabel 'code'
set ylabel 'V_{STORE} - V_{EH} (mV)'
set xrange [-0.5:15.5]
plot data.'/trips.dat' using 1:6:7 with filledcurves lc rgb '#dde8f4' title 'ideal +-20 mV', \
     '' using 1:5 with lines lc rgb '#5577aa' dt 2 title '20 + 10 code', \
     '' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '#222222' title 'tt', \
     '' using 1:3 with linespoints pt 5 ps 0.6 lc rgb '#2266cc' title 'slow', \
     '' using 1:4 with linespoints pt 9 ps 0.7 lc rgb '#cc3322' title 'fast'

# Trimmed error of every mismatch sample
set output out.'/trim_error.png'
set title 'Trip error after the trim, every mismatch sample ('.label.')'
set ylabel 'trip - (20 + 10 code) (mV)'
set yrange [-22:27]
set key top center horizontal
stats data.'/trim_error.dat' nooutput
blocks = STATS_blocks
plot 20 with lines lc rgb '#aa3333' dt 2 title 'limit', \
     -20 with lines lc rgb '#aa3333' dt 2 notitle, \
     for [i=0:blocks-1] data.'/trim_error.dat' index i using 1:2 with linespoints pt 7 ps 0.4 lc rgb (i < blocks/3 ? '#222222' : (i < 2*blocks/3 ? '#2266cc' : '#cc3322')) notitle, \
     NaN with linespoints pt 7 lc rgb '#222222' title 'tt', \
     NaN with linespoints pt 7 lc rgb '#2266cc' title 'slow', \
     NaN with linespoints pt 7 lc rgb '#cc3322' title 'fast'
unset yrange

# Code-8 trip against the trim word
set output out.'/trim_curve.png'
set title 'Code-8 trip against the trim word ('.label.')'
set xlabel 'trim word'
set ylabel 'V_{STORE} - V_{EH} (mV)'
set xrange [-1:64]
set key top right
plot 100 with lines lc rgb '#5577aa' dt 2 title 'trim target 100 mV', \
     data.'/trim_curve.dat' using 1:2 with linespoints pt 7 ps 0.4 lc rgb '#222222' title 'tt', \
     '' using 1:3 with linespoints pt 5 ps 0.4 lc rgb '#2266cc' title 'slow', \
     '' using 1:4 with linespoints pt 9 ps 0.5 lc rgb '#cc3322' title 'fast'

# Schmitt flag and eh_ok against V_EH
# Points are the ls_en strobes. The flag is in the V_EH domain, so it follows
# V_EH once high.
set output out.'/schmitt_transfer.png'
set title 'Schmitt flag and eh\_ok against V_{EH}, typical ('.label.')'
set xlabel 'V_{EH} (V)'
set ylabel 'level (V)'
set xrange [0:1.85]
set yrange [-0.1:2.0]
set key bottom right
plot data.'/schmitt.dat' index 0 using 1:2 with linespoints pt 7 ps 0.3 lc rgb '#2266cc' title 'flag, V_{EH} rising', \
     '' index 1 using 1:2 with linespoints pt 6 ps 0.3 lc rgb '#88aadd' title 'flag, V_{EH} falling', \
     '' index 0 using 1:3 with linespoints pt 7 ps 0.3 lc rgb '#cc3322' lw 2 title 'eh\_ok, rising', \
     '' index 1 using 1:3 with linespoints pt 6 ps 0.3 lc rgb '#ee9988' lw 2 title 'eh\_ok, falling'
