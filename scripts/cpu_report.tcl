# Analysis time of the bench runs, as ngspice's rusage reports it in each run's log. ngspice takes it
# from the wall clock: it equals the run's CPU time on a core of its own and exceeds it when runs share
# cores. The CPU time of a whole CI run is the `times` line of .ci/run.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/cpu_report.tcl OUT_FOLDER"
    exit 2
}
set root [lindex $argv 0]
set logs [lsort [glob -nocomplain -type f [file join $root spec * * run.log]]]
set deck_logs [lsort [glob -nocomplain -type f [file join $root spec * * * *.log]]]
if {[llength $logs] + [llength $deck_logs] == 0} {
    puts stderr "cpu_report: no run logs under [file join $root spec]"
    exit 1
}

# Read the analysis times that ngspice's rusage wrote in a log
proc analysis_seconds {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set seconds 0.0
    set found 0
    foreach {whole value} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
        set seconds [expr {$seconds + $value}]
        incr found
    }
    return [list $found $seconds]
}

# Sum them for each run: a deck's run.log, or the decks that a command bench runs in its subfolders
set run_seconds {}
set missing {}
foreach log $logs {
    set run [file dirname $log]
    lassign [analysis_seconds $log] found seconds
    if {!$found} {
        lappend missing "[file tail [file dirname $run]]/[file tail $run]"
        continue
    }
    dict set run_seconds $run $seconds
}
foreach log $deck_logs {
    lassign [analysis_seconds $log] found seconds
    if {!$found} {
        continue
    }
    set run [file dirname [file dirname $log]]
    if {[dict exists $run_seconds $run]} {
        set seconds [expr {[dict get $run_seconds $run] + $seconds}]
    }
    dict set run_seconds $run $seconds
}

set benches {}
dict for {run seconds} $run_seconds {
    set bench [file tail [file dirname $run]]
    set name [file tail $run]
    if {![dict exists $benches $bench]} {
        dict set benches $bench [dict create runs 0 total 0.0 longest 0.0 where ""]
    }
    dict with benches $bench {
        incr runs
        set total [expr {$total + $seconds}]
        if {$seconds > $longest} {
            set longest $seconds
            set where $name
        }
    }
}

# Print a table in minutes
puts [format "%-18s %5s %12s %12s  %s" bench runs "analysis min" "longest" "at"]
set sum 0.0
dict for {bench entry} $benches {
    dict with entry {
        puts [format "%-18s %5d %12.2f %12.2f  %s" $bench $runs [expr {$total / 60}] [expr {$longest / 60}] $where]
        set sum [expr {$sum + $total}]
    }
}
puts [format "%-18s %5s %12.2f" total "" [expr {$sum / 60}]]
if {[llength $missing]} {
    puts "no analysis time in the log of: [join $missing {, }]"
}
