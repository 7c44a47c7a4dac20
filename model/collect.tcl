# ----------------------------------------------------------------------
# collect.tcl   Model bench results gathered for the datasheet
# ----------------------------------------------------------------------
# Usage: tclsh model/collect.tcl MODEL_RUN CALIB_RUN CORNER FOLDER
# MODEL_RUN and CALIB_RUN are the run folders of one model and one calib
# run (spec/BENCH/CORNER, or its first sample). FOLDER receives the files
# that doc/datasheet.tcl reads.

source [file join [file dirname [info script]] .. measure table.tcl]

proc copy_file {from to} {
    if {![file readable $from]} {
        table::fail "no $from: run the bench first"
    }
    file copy -force $from $to
}

# Figure lines of a command bench's log, under the bench's name
proc figures {log bench} {
    if {![file readable $log]} {
        table::fail "no $log: run the bench first"
    }
    set channel [open $log r]
    set lines {}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend lines "$bench.$name = $value"
        }
    }
    close $channel
    if {[llength $lines] == 0} {
        table::fail "$log holds no figures"
    }
    return $lines
}

table::main {
    if {$argc != 4} {
        table::fail "usage: tclsh model/collect.tcl MODEL_RUN CALIB_RUN CORNER FOLDER"
    }
    lassign $argv model_run calib_run corner folder
    file mkdir $folder

    copy_file [file join $model_run model_parameters.txt] [file join $folder parameters_$corner.txt]
    copy_file [file join $model_run model_residue.dat] [file join $folder residue_$corner.dat]
    copy_file [file join $model_run spectrum_20msps.dat] [file join $folder spectrum_20msps_$corner.dat]
    copy_file [file join $calib_run calib_inl.dat] [file join $folder inl_$corner.dat]

    set lines [concat [figures [file join $model_run command.log] model] [figures [file join $calib_run command.log] calib]]
    set channel [open [file join $folder figures_$corner.txt] w]
    puts $channel [join $lines "\n"]
    close $channel
}
