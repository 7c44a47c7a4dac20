# ----------------------------------------------------------------------
# settling.gp   Residue settling after full-scale steps
# ----------------------------------------------------------------------

load plotdir."/style.gp"
set multiplot title heading
set xrange [-1:amplify + 1]
set arrow 1 from ck2d + 0, graph 0 to ck2d + 0, graph 1 nohead dt 3 lc rgb "#808080"
set arrow 2 from amplify + 0, graph 0 to amplify + 0, graph 1 nohead dt 3 lc rgb "#808080"

# Differential residue
set size 1, 0.52
set origin 0, 0.46
set format x ""
set ylabel "Residue (V)"
set yrange [-1:1]
set key right center
set label 1 "CK2D rise" at ck2d + 0.5, 0.85
set label 2 "CK2 fall" at amplify + 0 - 0.5, 0.85 right
plot for [i = 1:words(files)] word(files, i) using 1:2 with lines ls i dt 1 + (i == 3) \
     title sprintf("conversion %s (%s)", word(conversions, i), word(steps, i))

# Distance from the settled output
unset label
set size 1, 0.46
set origin 0, 0
set format x "%g"
set xlabel "Time from CK2 rise (ns)"
set ylabel "Error (mV)"
set logscale y
set yrange [1e-3:3000]
set format y "%g"
set key top right
plot for [i = 1:words(files)] word(files, i) using 1:3 with lines ls i dt 1 + (i == 3) notitle, \
     limit + 0 with lines ls 9 title sprintf("%s mV", limit)
unset multiplot
