# ----------------------------------------------------------------------
# blocks.tcl   Block runs that give the model its parameters
# ----------------------------------------------------------------------
# Sourced by the model and calib command benches. Each run has its own
# folder and includes the sign-off header and netlist of the bench that
# calls it, so a parameter comes from the same corner and sample.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {table mim polyfit spice} {
    source [file join $root measure $part.tcl]
}

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc blocks::folder {parent name} {
    set folder [file join $parent $name]
    file mkdir $folder
    spice::init $folder
    return $folder
}

# Command bench start: the sign-off variables present, work in the run's
# folder
proc blocks::start {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            table::fail "$name is not set: run this bench through signoff"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    cd $folder
    spice::init $folder
    return $folder
}

# Title and the sign-off header and netlist, the start of every deck
proc blocks::deck {title} {
    return [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
}

# Deck of a bench file whose first line is a title: the title replaced,
# the sign-off header and netlist put in front
proc blocks::from_bench {path title} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set folder [file dirname [file normalize $path]]
    set deck [deck $title]
    foreach line [lrange $lines 1 end] {
        # Relative includes point into the bench folder
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file join $folder $file]"
        }
        lappend deck $line
    }
    return $deck
}

# Unit bits of a code: unit 0 low, unit 7 high, units 1 to code high
proc blocks::unit_high {unit code} {
    return [expr {$unit == 7 || ($unit >= 1 && $unit <= $code)}]
}

# The MDAC units of the simulated netlist, found by their nets
proc blocks::units {} {
    set channel [open $::env(SIGNOFF_NETLIST) r]
    set units [mim::units [read $channel]]
    close $channel
    return $units
}

# Deck written as NAME_run.sp in folder, run, and the table that it
# writes read with its columns
proc blocks::table_run {folder name deck table columns {may_fail {}}} {
    set path [file join $folder ${name}_run.sp]
    table::write_lines $path $deck
    file delete [file join $folder $table]
    spice::run $path $may_fail
    return [table::read [file join $folder $table] $columns]
}

# ----------------------------------------------------------------------
# OTA at the stage feedback factor
# ----------------------------------------------------------------------
# The ota bench itself: its DC sweep gives the static input error over the
# swing, its loop gain the feedback factor and time constant, and its
# second OTA the slew current. With parts "static" the slew and loop-gain
# sections are cut from the deck, which leaves the warm-up, the held
# operating point, the DC sweep and the noise runs.

proc blocks::ota {parent {parts all}} {
    variable root
    if {$parts ni {all static}} {
        table::fail "OTA parts '$parts' are neither all nor static"
    }
    set folder [folder $parent ota]
    set deck [from_bench [file join $root bench ota.sp] "model block: OTA at the stage feedback factor"]
    while {[lindex $deck end] in {"" .end}} {
        set deck [lrange $deck 0 end-1]
    }
    if {$parts eq "static"} {
        set first [lsearch -glob $deck "\* Slew current, second OTA*"]
        set last [lsearch -glob $deck "\* DC gain over the output swing*"]
        if {$first < 1 || $last < $first} {
            table::fail "ota.sp has no slew section ahead of its DC sweep"
        }
        set deck [lreplace $deck $first-1 $last-2]
    }

    # Noise, with the holds open again. In the amplify phase the output
    # noise of the closed loop; in the track phase the sampled voltage,
    # each summing node less the mean of its units' bottom plates, which
    # is the input-referred charge that CK1 fall freezes.
    set plates {}
    foreach side {p n} {
        set terms [lmap unit {0 1 2 3 4 5 6 7} {string cat "v(b$side$unit)"}]
        lappend plates "([join $terms +])/8"
    }
    lappend deck "bsample sample 0 v = v(xinp) - [lindex $plates 0] - v(xinn) + [lindex $plates 1]"
    lappend deck .control "alter rhp = 1e9" "alter rhn = 1e9" "alter rhc = 1e9"
    lappend deck "noise v(outp,outn) vtp dec 20 1meg 10g" "let amplify_noise_v = onoise_total" "print amplify_noise_v"
    lappend deck "op" "let supply = v(vddo)" {set supply = "$&supply"}
    foreach {source level} {vck1 $supply vck1b 0 vcks $supply vck2 0 vck2b $supply vck2d 0 vck2db $supply} {
        lappend deck "alter $source dc = $level"
    }
    lappend deck "noise v(sample) vtp dec 20 1meg 100g" "let sample_noise_v = onoise_total" "print sample_noise_v"
    lappend deck .endc .end

    table::write_lines [file join $folder ota_run.sp] $deck
    set log [spice::run [file join $folder ota_run.sp]]

    lassign [spice::columns [file join $folder ota_sweep.txt] 2] inputs outputs
    set result [polyfit::ota_error $inputs $outputs]
    set names {gain_mid_db gain_min_db amplify_noise_v sample_noise_v}
    if {$parts eq "all"} {
        lappend names beta tau_ns slew_ua
    }
    foreach name $names {
        dict set result $name [spice::value $log $name]
    }
    return $result
}

# ----------------------------------------------------------------------
# Comparator offsets
# ----------------------------------------------------------------------
# The subadc bench's bisection, run in its own folder on this netlist.
# Three halvings find each offset within 8 mV, well inside the 20 mV that
# the model's inputs keep from every threshold.

proc blocks::offsets {parent {steps 3}} {
    variable root
    set folder [folder $parent subadc]
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root bench subadc.tcl] $steps 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    set channel [open [file join $folder subadc.out] w]
    puts $channel $output
    close $channel
    if {$status} {
        table::fail "sub-ADC block run failed: [lindex [split $output \n] end]"
    }
    set offsets {}
    for {set index 0} {$index < 6} {incr index} {
        lappend offsets [expr {1e-3 * [spice::value $output offset${index}_mv]}]
    }
    return $offsets
}

# ----------------------------------------------------------------------
# Sampling network and core with bench-set unit bits
# ----------------------------------------------------------------------
# The core with its input switches and the sub-ADC as their load, whose
# comparators kick the input as they sample. The unit bits are levels from
# the bench, so any input can run with any code. Each conversion is
# {vin code}; the first three warm up. The residue is read 0.2 ns before
# CK2 falls, as the stage bench reads its own.

# Core environment, sub-ADC and sources of a conversion list, after a
# timing file. Each conversion is {vin code}.
proc blocks::drive {conversions} {
    variable root
    set deck {}
    lappend deck ".param ext=0 tstart=1n tedge=200p vcm_v={vdd/2} vref_v=0.4 vcmi_v=1.1"
    lappend deck ".include [file join $root bench core_env.sp]"
    lappend deck ".include [file join $root netlist subadc.sp]"
    lappend deck "xsub vinp vinn vrefp vrefn vcmi ck1 cks ck2 ibias t0 t1 t2 t3 t4 t5 vdd 0 subadc"

    # Input steps 1 ns long, ending 1 ns before CK1 rises
    foreach side {p n} sign {1 -1} {
        set points [list 0 "{vcm_v}"]
        set index 0
        foreach conversion $conversions {
            lassign $conversion vin code
            set level "{vcm_v+$sign*$vin/2}"
            lappend points "{tstart+$index*per-2n}" [lindex $points end] "{tstart+$index*per-1n}" $level
            incr index
        }
        lappend deck "vsrc$side src$side 0 pwl([join $points { }])"
    }

    # Unit bits at CK2 rise through 2 kohm
    for {set unit 0} {$unit < 8} {incr unit} {
        set points {}
        set index 0
        foreach conversion $conversions {
            lassign $conversion vin code
            set level [expr {[unit_high $unit $code] ? "{vdd}" : "0"}]
            if {$index == 0} {
                lappend points 0 $level
            } else {
                lappend points "{tstart+$index*per+t2r-tedge/2}" [lindex $points end] "{tstart+$index*per+t2r+tedge/2}" $level
            }
            incr index
        }
        lappend deck "vbit$unit bit$unit 0 pwl([join $points { }])" "rbit$unit bit$unit d$unit 2k"
    }

    return $deck
}

proc blocks::front {parent conversions reltol} {
    variable root
    set folder [folder $parent front]
    set count [llength $conversions]
    set stop [format %.1f [expr {1 + 100 * $count}]]

    set deck [deck "model block: sampling network and core, bench-set unit bits"]
    lappend deck ".options reltol=$reltol klu"
    lappend deck ".include [file join $root bench timing_10m.sp]"
    lappend deck {*}[drive $conversions]
    lappend deck .control "save vresp vresn vrefp vrefn ck2 vdd" "tran 0.2n ${stop}n 0 2n"
    lappend deck "meas tran vdd_v find v(vdd) at=0.9n" "let half = vdd_v / 2"
    lappend deck {echo "vin code vres vref" > front.dat}
    set index 0
    foreach conversion $conversions {
        lassign $conversion vin code
        incr index
        if {$index <= 3} continue
        lappend deck "unlet t_fall outp outn refp refn" "meas tran t_fall when v(ck2) = \$&half fall=$index"
        lappend deck "let t_read = t_fall - 0.2n"
        foreach {name node} {outp vresp outn vresn refp vrefp refn vrefn} {
            lappend deck "meas tran $name find v($node) at=\$&t_read"
        }
        lappend deck "let vres = outp - outn" "let vref = refp - refn"
        lappend deck "echo \"$vin $code \$&vres \$&vref\" >> front.dat"
    }
    lappend deck .endc .end
    set rows [table_run $folder front $deck front.dat {vin code vres vref}]
    if {[llength $rows] != $count - 3} {
        table::fail "front.dat holds [llength $rows] conversions, not [expr {$count - 3}]"
    }
    return $rows
}

# ----------------------------------------------------------------------
# Core settling at 20 MS/s
# ----------------------------------------------------------------------
# The front block's circuit at 20 MS/s timing: three warm-up conversions
# at zero input, then one conversion a step, each {vin code}. Each step's
# output is returned from CK2D rise (t_start) to CK2 fall (t_end) as
# {time volts} pairs from t_start, every 0.1 ns up to 0.2 ns before CK2
# falls, where the next-stage sampler starts to kick it. The residue vres
# is read at t_end itself, the end of the model's amplify window.

proc blocks::settle {parent steps reltol} {
    variable root
    set folder [folder $parent settle]
    set conversions [concat {{0 3} {0 3} {0 3}} $steps]
    set count [llength $conversions]
    set stop [format %.1f [expr {1 + 50 * $count}]]

    set deck [deck "model block: core settling at 20 MS/s, bench-set unit bits"]
    lappend deck ".options reltol=$reltol klu"
    lappend deck ".include [file join $root bench timing_20m.sp]"
    lappend deck {*}[drive $conversions]
    lappend deck .control "save vresp vresn vrefp vrefn ck2 ck2d vdd" "tran 0.1n ${stop}n 0 0.5n"
    lappend deck "meas tran vdd_v find v(vdd) at=0.9n" "let half = vdd_v / 2"
    lappend deck {echo "vin code t_start t_end vres vref" > settle.dat}
    set index 3
    foreach step $steps {
        lassign $step vin code
        incr index
        lappend deck "unlet t_start t_end outp outn refp refn"
        lappend deck "meas tran t_start when v(ck2d) = \$&half rise=$index"
        lappend deck "meas tran t_end when v(ck2) = \$&half fall=$index"
        foreach {name node} {outp vresp outn vresn refp vrefp refn vrefn} {
            lappend deck "meas tran $name find v($node) at=\$&t_end"
        }
        lappend deck "let vres = outp - outn" "let vref = refp - refn"
        lappend deck "echo \"$vin $code \$&t_start \$&t_end \$&vres \$&vref\" >> settle.dat"
    }
    lappend deck "wrdata settle_wave.txt v(vresp)-v(vresn)" .endc .end
    set rows [table_run $folder settle $deck settle.dat {vin code t_start t_end vres vref}]
    if {[llength $rows] != [llength $steps]} {
        table::fail "settle.dat holds [llength $rows] steps, not [llength $steps]"
    }

    lassign [spice::columns [file join $folder settle_wave.txt] 2] times volts
    set result {}
    foreach row $rows {
        set start [dict get $row t_start]
        set last [expr {[dict get $row t_end] - 0.2e-9}]
        dict set row window [expr {[dict get $row t_end] - $start}]
        dict set row wave [resample $times $volts $start $last 0.1e-9]
        lappend result $row
    }
    return $result
}

# Linear interpolation of a waveform every step from first to last, as
# {time volts} pairs with time counted from first
proc blocks::resample {times volts first last step} {
    set count [expr {int(floor(($last - $first) / $step + 1e-6)) + 1}]
    if {$count < 2 || $first < [lindex $times 0] || $last > [lindex $times end]} {
        table::fail "the waveform does not cover [format %.3g $first] to [format %.3g $last] s"
    }
    set pairs {}
    set index 0
    set size [llength $times]
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$first + $point * $step}]
        while {$index < $size - 2 && [lindex $times $index+1] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $volts $index]
        set v1 [lindex $volts $index+1]
        set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
        lappend pairs [list [expr {$point * $step}] $value]
    }
    return $pairs
}

# ----------------------------------------------------------------------
# Settling parameters from one step
# ----------------------------------------------------------------------
# The model's amplify phase, as amplified() in stage_model.sv: a fraction
# tail of the step settles with tail_tau, the rest slews at slew and then
# settles with tau.

proc blocks::amplified {target window settling} {
    dict with settling {}
    if {$window <= 0.0} {
        return 0.0
    }
    set fast [expr {$target * (1.0 - $tail)}]
    set limit [expr {$slew * $tau}]
    set size [expr {abs($fast)}]
    set sign [expr {$fast < 0.0 ? -1.0 : 1.0}]
    if {$size < $limit} {
        set value [expr {$fast * (1.0 - exp(-$window / $tau))}]
    } elseif {$window <= ($size - $limit) / $slew} {
        set value [expr {$sign * $slew * $window}]
    } else {
        set value [expr {$fast - $sign * $limit * exp(-($window - ($size - $limit) / $slew) / $tau)}]
    }
    return [expr {$value + $target * $tail * (1.0 - exp(-$window / $tail_tau))}]
}

# Weighted squared error of the model against a step's waveform. Each
# point is weighted by the inverse of the step's remaining error there
# (floored at 1 mV), so the late points, which set the residue at the end
# of the window, count as much as the slewing.
proc blocks::settle_cost {target wave settling} {
    set sum 0.0
    foreach pair $wave {
        lassign $pair time volts
        set weight [expr {1.0 / (abs($target - $volts) + 1e-3)}]
        set sum [expr {$sum + pow($weight * ([amplified $target $time $settling] - $volts), 2)}]
    }
    return [expr {$sum / [llength $wave]}]
}

# Nelder-Mead search from start with initial steps scales, for a fixed
# number of iterations. cost is a command that takes a point.
proc blocks::simplex {cost start scales iterations} {
    set size [llength $start]
    set points [list $start]
    for {set axis 0} {$axis < $size} {incr axis} {
        set point $start
        lset point $axis [expr {[lindex $start $axis] + [lindex $scales $axis]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$cost $point}]

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set points [lmap index $order {lindex $points $index}]
        set values [lmap index $order {lindex $values $index}]

        # Centre of all points but the worst
        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap c $centre x $point {expr {$c + $x / $size}}]
        }
        set worst [lindex $points end]
        set reflected [lmap c $centre x $worst {expr {2.0 * $c - $x}}]
        set value [{*}$cost $reflected]

        if {$value < [lindex $values 0]} {
            set expanded [lmap c $centre x $worst {expr {3.0 * $c - 2.0 * $x}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $value
            }
        } elseif {$value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $value
        } else {
            set contracted [lmap c $centre x $worst {expr {0.5 * ($c + $x)}}]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                # Shrink towards the best point
                set best [lindex $points 0]
                for {set index 1} {$index <= $size} {incr index} {
                    set point [lmap b $best x [lindex $points $index] {expr {0.5 * ($b + $x)}}]
                    lset points $index $point
                    lset values $index [{*}$cost $point]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $points $best] [lindex $values $best]]
}

# Settling parameters from their search coordinates: log slew, log tau,
# then the tail fraction and log tail_tau. Out-of-range points cost 1e30.
proc blocks::settling_of {point} {
    lassign $point log_slew log_tau tail log_tail_tau
    set settling [dict create slew [expr {exp($log_slew)}] tau [expr {exp($log_tau)}] tail 0.0 tail_tau [expr {exp($log_tau)}]]
    if {$tail ne ""} {
        dict set settling tail $tail
        dict set settling tail_tau [expr {exp($log_tail_tau)}]
    }
    return $settling
}

# A tail may leave at most a tenth of the model's 1 mV agreement row on a
# full-scale residue at the end of the 10 MS/s amplify window (45.5 ns),
# because the settle bench finds the drawn core within 0.15 mV of its
# settled residue there at every corner. A slower tail fitted at 20 MS/s
# left 0.9 mV at ss and put the 10 MS/s comparison over its limit.
proc blocks::point_cost {target wave point} {
    set settling [settling_of $point]
    if {[llength $point] > 2} {
        set tail [dict get $settling tail]
        set tail_tau [dict get $settling tail_tau]
        if {$tail < 0.0 || $tail > 0.2 || $tail_tau < 2.0 * [dict get $settling tau] || $tail_tau > 100e-9
            || $tail * 0.8 * exp(-45.5e-9 / $tail_tau) > 0.1e-3} {
            return 1e30
        }
    }
    return [settle_cost $target $wave $settling]
}

# Slew rate and time constant that bring the model's amplify phase onto
# one step's waveform, the step ending at target. A tail with its own
# time constant is kept where it halves the weighted error. Returns the
# settling parameters with the two errors (cost_single, cost_tail).
proc blocks::settle_fit {target wave} {
    if {[llength $wave] < 50} {
        table::fail "a step waveform of [llength $wave] points is too short to fit"
    }
    if {abs($target) < 0.1} {
        table::fail "a step to [format %.3f $target] V is too small to fit a slew rate"
    }

    # Start from the steepest 1 ns and the late decay
    set steepest 0.0
    for {set index 10} {$index < [llength $wave]} {incr index} {
        lassign [lindex $wave $index-10] t0 v0
        lassign [lindex $wave $index] t1 v1
        set steepest [expr {max($steepest, abs($v1 - $v0) / ($t1 - $t0))}]
    }
    set count [llength $wave]
    lassign [lindex $wave [expr {int(0.6 * $count)}]] t0 v0
    lassign [lindex $wave end] t1 v1
    set gap0 [expr {abs($target - $v0)}]
    set gap1 [expr {abs($target - $v1)}]
    set tau 2e-9
    if {$gap1 > 0.0 && $gap0 > $gap1} {
        set tau [expr {min(20e-9, max(0.3e-9, ($t1 - $t0) / log($gap0 / $gap1)))}]
    }
    if {$steepest <= 0.0} {
        table::fail "the step waveform does not move"
    }

    set cost [list [namespace current]::point_cost $target $wave]
    lassign [simplex $cost [list [expr {log($steepest)}] [expr {log($tau)}]] {0.2 0.2} 300] single cost_single
    lassign $single log_slew log_tau
    lassign [simplex $cost [list $log_slew $log_tau 0.005 [expr {$log_tau + log(3.0)}]] {0.1 0.1 0.005 0.5} 800] double cost_tail

    if {$cost_tail < 0.5 * $cost_single} {
        set settling [settling_of $double]
    } else {
        set settling [settling_of $single]
    }
    dict set settling cost_single $cost_single
    dict set settling cost_tail $cost_tail
    return $settling
}

# Worst residue difference between the model and the core's steps at the
# end of the window. The model must have reached the bench's code.
proc blocks::settle_error {rows results} {
    if {[llength $rows] == 0 || [llength $rows] != [llength $results]} {
        table::fail "[llength $results] model residues for [llength $rows] steps"
    }
    set worst 0.0
    foreach row $rows result $results {
        if {[dict get $result code] != int([dict get $row code])} {
            table::fail "the model took code [dict get $result code] at [dict get $row vin] V, the bench [dict get $row code]"
        }
        set worst [expr {max($worst, abs([dict get $result vres] - [dict get $row vres]))}]
    }
    return $worst
}

# ----------------------------------------------------------------------
# Whole stage at DC inputs, with its capacitors
# ----------------------------------------------------------------------
# Sixteen inputs on the stage bench's body. The units' capacitances are
# read from the same loaded deck, each MIM found by its nets.

proc blocks::stage {parent inputs reltol} {
    variable root
    if {[llength $inputs] != 16} {
        table::fail "the stage run takes 16 inputs, not [llength $inputs]"
    }
    set folder [folder $parent stage]
    set units [units]
    set deck [deck "model block: whole stage at 16 DC inputs"]
    lappend deck ".options reltol=$reltol klu"
    set params {}
    set index 5
    foreach input $inputs {
        lappend params "a$index=$input"
        incr index
    }
    lappend deck ".param [join $params { }]"
    lappend deck ".include [file join $root bench stage_body.sp]"
    lappend deck .control {echo "unit capacitance" > caps.dat}
    foreach unit {p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 fp fn} {
        lappend deck "let c_$unit = [mim::expression $units $unit]"
        lappend deck "echo \"$unit \$&c_$unit\" >> caps.dat"
    }
    lappend deck .endc .end

    # The DAC timing search finds no edge where a bit does not move
    set rows [table_run $folder stage $deck stage.dat {vin vref code vres} {d_edge}]
    if {[llength $rows] != 16} {
        table::fail "the stage run wrote [llength $rows] conversions, not 16"
    }
    set caps [dict create]
    set channel [open [file join $folder caps.dat] r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 1 end]
    close $channel
    foreach line $lines {
        lassign $line unit value
        if {![string is double -strict $value] || $value <= 0} {
            table::fail "caps.dat: unit $unit reads '$value'"
        }
        dict set caps $unit $value
    }
    if {[dict size $caps] != 18} {
        table::fail "caps.dat holds [dict size $caps] capacitors, not 18"
    }
    return [dict create rows $rows caps $caps]
}

# ----------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------

# Unit gains, the mean of each unit's two sides' Cs / Cf
proc blocks::gains {caps} {
    set gains {}
    for {set unit 0} {$unit < 8} {incr unit} {
        lappend gains [expr {0.5 * ([dict get $caps p$unit] / [dict get $caps fp] + [dict get $caps n$unit] / [dict get $caps fn])}]
    }
    return $gains
}

# Reference term of a code, vref times the signed sum of unit gains
proc blocks::reference_term {gains code vref} {
    set sum 0.0
    for {set unit 0} {$unit < 8} {incr unit} {
        set sum [expr {$sum + ([unit_high $unit $code] ? 1.0 : -1.0) * [lindex $gains $unit]}]
    }
    return [expr {$vref * $sum}]
}

proc blocks::ota_error {ota v} {
    return [expr {$v * ([dict get $ota ota_e1] + $v * ([dict get $ota ota_e2] + $v * [dict get $ota ota_e3]))}]
}

# Offset, feedback factor and sampled-input error from the front block.
# At zero input the residue is offset - reference term - e(vres)/beta, so
# the three codes at zero input give the offset and beta by least
# squares. Every other conversion then gives the input error that makes
# the model's residue equal the block's.
proc blocks::front_fit {caps ota rows} {
    set gains [gains $caps]
    set total [tcl::mathop::+ {*}$gains]

    set zeros {}
    foreach row $rows {
        if {[dict get $row vin] == 0.0} {
            lappend zeros $row
        }
    }
    if {[llength $zeros] < 2} {
        table::fail "the front block has [llength $zeros] conversions at zero input, not 2 or more"
    }
    set xs {}
    set ys {}
    foreach row $zeros {
        set vres [dict get $row vres]
        lappend xs [ota_error $ota $vres]
        lappend ys [expr {$vres + [reference_term $gains [dict get $row code] [dict get $row vref]]}]
    }
    lassign [polyfit::fit $xs $ys 1 3] offset slope
    if {$slope >= 0} {
        table::fail "the front block gives no positive feedback factor (slope $slope)"
    }
    set beta [expr {-1.0 / $slope}]

    set points {}
    foreach row $rows {
        set vin [dict get $row vin]
        if {$vin == 0.0} continue
        set vres [dict get $row vres]
        set sample [expr {($vres + [ota_error $ota $vres] / $beta - $offset
                          + [reference_term $gains [dict get $row code] [dict get $row vref]]) / $total}]
        lappend points [list $vin [expr {$sample - $vin}]]
    }
    lappend points {0.0 0.0}
    set points [lsort -real -index 0 $points]
    if {[llength $points] != 7} {
        table::fail "the front block gives [llength $points] input points, not 7"
    }

    set result [dict create residue_offset $offset beta $beta]
    set index 0
    foreach point $points {
        lassign $point vin error
        dict set result input_point$index $vin
        dict set result input_error$index $error
        incr index
    }
    return $result
}

# Settling comes from a fit of the core's own step (settle_fit). Without
# one, the slew rate takes the OTA bench's slew current into an estimated
# load a side (the next stage's 200 fF, 100 fF of CMFB and OTA output,
# and Cf in series with the rest of the summing node) and tau is the OTA
# bench's. That needs the whole OTA bench, and the drawn core settles
# more slowly than either figure says.
proc blocks::parameters {caps ota offsets front {settling {}}} {
    set parameters [dict create]
    foreach side {p n} {
        for {set unit 0} {$unit < 8} {incr unit} {
            dict set parameters cs_$side$unit [dict get $caps $side$unit]
        }
        dict set parameters cf_$side [dict get $caps f$side]
    }
    foreach name {ota_e1 ota_e2 ota_e3} {
        dict set parameters $name [dict get $ota $name]
    }
    if {[dict size $settling] > 0} {
        foreach name {tau slew tail tail_tau} {
            dict set parameters $name [dict get $settling $name]
        }
    } else {
        foreach name {tau_ns slew_ua beta} {
            if {![dict exists $ota $name]} {
                table::fail "no settling fit and no $name from the OTA bench"
            }
        }
        dict set parameters tau [expr {1e-9 * [dict get $ota tau_ns]}]
        set load [expr {300e-15 + [dict get $caps fp] * (1.0 - [dict get $ota beta])}]
        dict set parameters slew [expr {2.0 * 1e-6 * [dict get $ota slew_ua] / $load}]
    }
    dict for {name value} $front {
        dict set parameters $name $value
    }
    for {set index 0} {$index < 6} {incr index} {
        dict set parameters comp_offset$index [lindex $offsets $index]
    }

    # Input-referred noise from the two .noise runs, the amplify phase's
    # output noise taken back through the stage gain of 4
    set amplify [expr {[dict get $ota amplify_noise_v] / 4.0}]
    dict set parameters noise_rms [expr {hypot([dict get $ota sample_noise_v], $amplify)}]
    return $parameters
}

# ----------------------------------------------------------------------
# Test-mode weights of the whole stage
# ----------------------------------------------------------------------
# Unit s is read in conversions 7+2s (phase a) and 8+2s (phase b) of
# test_pins.sp, on the next-stage samplers' held outputs (vres) and on the
# outputs 0.2 ns before CK2 falls (out). Each unit's capacitance is read
# from the same loaded deck, where the core is the instance at path, and
# Vref is the pin difference at the end of the last amplify phase.

proc blocks::weights {parent {environment weights_env.sp} {path xdut.xmdac}} {
    variable root
    set folder [folder $parent weights]
    set units [units]
    set deck [deck "weights: test-mode weight of every MDAC unit"]
    lappend deck ".include [file join $root bench $environment]"
    lappend deck .control "save holdp holdn vresp vresn phase vdd vrefp vrefn"
    lappend deck "tran 0.5n 2.302u" "meas tran vdd_v find v(vdd) at=1n" "let half = vdd_v / 2"
    lappend deck "meas tran vrefp_v find v(vrefp) at=2297.8n" "meas tran vrefn_v find v(vrefn) at=2297.8n"
    lappend deck "let vref = vrefp_v - vrefn_v"
    lappend deck "let cfp = [mim::expression $units fp $path]" "let cfn = [mim::expression $units fn $path]"
    lappend deck {echo "unit phase_a phase_b vres_a vres_b out_a out_b csp csn cfp cfn vref" > weights.dat}

    for {set unit 0} {$unit < 8} {incr unit} {
        set start [expr {1 + (7 + 2 * $unit) * 100}]
        set phase_a [expr {$start + 50}]
        set held_a [expr {$start + 99}]
        set phase_b [expr {$phase_a + 100}]
        set held_b [expr {$held_a + 100}]
        set out_a [expr {$start + 96.8}]
        set out_b [expr {$out_a + 100}]
        lappend deck "unlet pa pb hpa hna hpb hnb opa ona opb onb"
        lappend deck "meas tran opa find v(vresp) at=${out_a}n" "meas tran ona find v(vresn) at=${out_a}n"
        lappend deck "meas tran opb find v(vresp) at=${out_b}n" "meas tran onb find v(vresn) at=${out_b}n"
        lappend deck "meas tran pa find v(phase) at=${phase_a}n"
        lappend deck "meas tran hpa find v(holdp) at=${held_a}n" "meas tran hna find v(holdn) at=${held_a}n"
        lappend deck "meas tran pb find v(phase) at=${phase_b}n"
        lappend deck "meas tran hpb find v(holdp) at=${held_b}n" "meas tran hnb find v(holdn) at=${held_b}n"
        lappend deck "let phase_a = pa gt half" "let phase_b = pb gt half"
        lappend deck "let vres_a = hpa - hna" "let vres_b = hpb - hnb" "let out_a = opa - ona" "let out_b = opb - onb"
        lappend deck "let csp = [mim::expression $units p$unit $path]" "let csn = [mim::expression $units n$unit $path]"
        lappend deck "echo \"$unit \$&phase_a \$&phase_b \$&vres_a \$&vres_b \$&out_a \$&out_b \$&csp \$&csn \$&cfp \$&cfn \$&vref\" >> weights.dat"
    }
    lappend deck .endc .end
    set rows [table_run $folder weights $deck weights.dat {unit phase_a phase_b vres_a vres_b out_a out_b csp csn cfp cfn vref}]
    if {[llength $rows] != 8} {
        table::fail "weights.dat holds [llength $rows] units, not 8"
    }
    return $rows
}
