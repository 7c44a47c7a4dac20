# ----------------------------------------------------------------------
# residue.gp   Residue transfer curve, model against transistors
# ----------------------------------------------------------------------

load plotdir."/style.gp"
set multiplot title heading
set xrange [-0.85:0.85]

# Transfer curve
set size 1, 0.64
set origin 0, 0.34
set format x ""
set ylabel "Residue (V)"
set yrange [-1:1]
plot datafile using 1:2 with lines ls 1 title "model", \
     datafile using 1:3 with points ls 2 pt 7 ps 0.8 title "transistors"

# Model less transistors
set size 1, 0.36
set origin 0, 0
set format x "%g"
set xlabel "Differential input (V)"
set ylabel "Difference (mV)"
set autoscale y
plot datafile using 1:4 with linespoints ls 3 pt 7 ps 0.6 notitle, \
     1 with lines ls 9 title "1 mV", -1 with lines ls 9 notitle
unset multiplot
