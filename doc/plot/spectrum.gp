# ----------------------------------------------------------------------
# spectrum.gp   Spectrum as lines from the floor
# ----------------------------------------------------------------------

load plotdir."/style.gp"
if (!exists("xlabel")) xlabel = "Frequency (MHz)"
set title heading
set xlabel xlabel
set ylabel ylabel
set yrange [bottom + 0:10]
set autoscale xfix
set offsets graph 0.01, graph 0.01, 0, 0
set key off
plot datafile using 1:(bottom + 0):(0):($2 - bottom) with vectors nohead ls 1
