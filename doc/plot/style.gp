# ----------------------------------------------------------------------
# style.gp   Terminal and line styles of the datasheet plots
# ----------------------------------------------------------------------

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output outfile
set grid lc rgb "#d8d8d8"
set key top right box opaque
set lmargin 10

set style line 1 lw 1.5 lc rgb "#1f60b4"
set style line 2 lw 1.5 lc rgb "#d95f02"
set style line 3 lw 1.5 lc rgb "#1b9e77"
set style line 4 lw 1.5 lc rgb "#7570b3"
set style line 9 lw 1   lc rgb "#c00000" dt 2
