# ----------------------------------------------------------------------
# polyfit.tcl   Least-squares polynomial fits for model parameters
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] table.tcl]

namespace eval polyfit {}

# Coefficients c0..cN of y = sum c_k x^k, by the normal equations. A fit
# takes twice as many points as coefficients unless told fewer.
proc polyfit::fit {xs ys order {least ""}} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        table::fail "fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$least eq ""} {
        set least [expr {2 * ($order + 1)}]
    }
    if {$count < max($least, $order + 1)} {
        table::fail "fit: $count points are too few for order $order"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            table::fail "fit: '$value' is not a number"
        }
    }

    set size [expr {$order + 1}]
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        set powers {}
        set power 1.0
        for {set k 0} {$k < 2 * $size} {incr k} {
            lappend powers $power
            set power [expr {$power * $x}]
        }
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + [lindex $powers [expr {$row + $column}]]}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $y * [lindex $powers $row]}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {$matrix($best,$pivot) == 0.0} {
            table::fail "fit: the x values do not span order $order"
        }
        if {$best != $pivot} {
            for {set column 0} {$column <= $size} {incr column} {
                set swap $matrix($pivot,$column)
                set matrix($pivot,$column) $matrix($best,$column)
                set matrix($best,$column) $swap
            }
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $coefficients
}

# OTA input error against output from a DC sweep: the differential input
# needed for each output, fitted as a cubic over the residue swing. The
# constant term is the sweep's own hold point and is dropped, because the
# residue offset is measured apart.
proc polyfit::ota_error {inputs outputs {swing 0.8}} {
    set xs {}
    set ys {}
    foreach input $inputs output $outputs {
        if {![string is double -strict $input] || ![string is double -strict $output]} {
            table::fail "ota sweep: '$input $output' is not a pair of numbers"
        }
        if {abs($output) <= $swing} {
            lappend xs $output
            lappend ys $input
        }
    }
    if {[llength $xs] == 0 || [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]] < 0.9 * $swing} {
        table::fail "ota sweep does not reach +-$swing V at the output"
    }
    lassign [fit $xs $ys 3] offset e1 e2 e3
    if {$e1 <= 0} {
        table::fail "ota sweep: the input does not rise with the output (slope $e1)"
    }
    return [dict create ota_e1 $e1 ota_e2 $e2 ota_e3 $e3 ota_offset $offset]
}
