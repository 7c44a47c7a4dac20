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
# second OTA the slew current.

proc blocks::ota {parent} {
    variable root
    set folder [folder $parent ota]
    set deck [from_bench [file join $root bench ota.sp] "model block: OTA at the stage feedback factor"]
    while {[lindex $deck end] in {"" .end}} {
        set deck [lrange $deck 0 end-1]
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
    foreach name {beta tau_ns slew_ua gain_mid_db gain_min_db amplify_noise_v sample_noise_v} {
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

proc blocks::front {parent conversions reltol} {
    variable root
    set folder [folder $parent front]
    set count [llength $conversions]
    set stop [format %.1f [expr {1 + 100 * $count}]]

    set deck [deck "model block: sampling network and core, bench-set unit bits"]
    lappend deck ".options reltol=$reltol"
    lappend deck ".include [file join $root bench timing_10m.sp]"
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
    lappend deck ".options reltol=$reltol"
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

# The slew rate takes the slew current into an estimated load a side:
# the next stage's 200 fF, 100 fF of CMFB and OTA output, and Cf in
# series with the rest of the summing node.
proc blocks::parameters {caps ota offsets front} {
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
    set tau [expr {1e-9 * [dict get $ota tau_ns]}]
    dict set parameters tau $tau
    set load [expr {300e-15 + [dict get $caps fp] * (1.0 - [dict get $ota beta])}]
    dict set parameters slew [expr {2.0 * 1e-6 * [dict get $ota slew_ua] / $load}]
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
