# ----------------------------------------------------------------------
# loop.gp   OTA differential loop gain and phase
# ----------------------------------------------------------------------

load plotdir."/style.gp"
set multiplot title heading
set logscale x
set xrange [1e5:1e10]
set xtics ("100k" 1e5, "1M" 1e6, "10M" 1e7, "100M" 1e8, "1G" 1e9, "10G" 1e10)

# Magnitude
set size 1, 0.52
set origin 0, 0.46
set format x ""
set ylabel "|T| (dB)"
plot for [i = 1:words(files)] word(files, i) using 1:2 with lines ls i title word(labels, i), \
     0 with lines ls 9 notitle

# Phase
unset key
set size 1, 0.46
set origin 0, 0
set format x "%g"
set xtics ("100k" 1e5, "1M" 1e6, "10M" 1e7, "100M" 1e8, "1G" 1e9, "10G" 1e10)
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
set ytics 45
plot for [i = 1:words(files)] word(files, i) using 1:3 with lines ls i notitle, \
     -180 with lines ls 9 notitle
unset multiplot
