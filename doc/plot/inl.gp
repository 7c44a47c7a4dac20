# ----------------------------------------------------------------------
# inl.gp   INL before and after calibration
# ----------------------------------------------------------------------

load plotdir."/style.gp"
set title heading
set xlabel "Output code"
set ylabel "INL (LSB)"
set autoscale xfix
set offsets 0, 0, graph 0.1, graph 0.1
plot datafile using 1:3 with lines ls 2 title "nominal weights", \
     datafile using 1:2 with lines ls 1 title "calibrated", \
     1 with lines ls 9 title "+-1 LSB", -1 with lines ls 9 notitle
