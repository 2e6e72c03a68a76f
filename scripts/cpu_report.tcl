# CPU time of the bench runs

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/cpu_report.tcl OUT_FOLDER"
    exit 2
}
set root [lindex $argv 0]
set logs [lsort [glob -nocomplain -type f [file join $root spec * * run.log]]]
if {[llength $logs] == 0} {
    puts stderr "cpu_report: no run logs under [file join $root spec]"
    exit 1
}

# Sum the analysis times that ngspice's rusage wrote in each run's log
set benches {}
set missing {}
foreach log $logs {
    set bench [file tail [file dirname [file dirname $log]]]
    set run [file tail [file dirname $log]]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set seconds 0.0
    set found 0
    foreach {whole value} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
        set seconds [expr {$seconds + $value}]
        incr found
    }
    if {!$found} {
        lappend missing "$bench/$run"
        continue
    }
    if {![dict exists $benches $bench]} {
        dict set benches $bench [dict create runs 0 total 0.0 longest 0.0 where ""]
    }
    dict with benches $bench {
        incr runs
        set total [expr {$total + $seconds}]
        if {$seconds > $longest} {
            set longest $seconds
            set where $run
        }
    }
}

# Print a table in minutes
puts [format "%-18s %5s %12s %12s  %s" bench runs "CPU min" "longest" "at"]
set sum 0.0
dict for {bench entry} $benches {
    dict with entry {
        puts [format "%-18s %5d %12.2f %12.2f  %s" $bench $runs [expr {$total / 60}] [expr {$longest / 60}] $where]
        set sum [expr {$sum + $total}]
    }
}
puts [format "%-18s %5s %12.2f" total "" [expr {$sum / 60}]]
if {[llength $missing]} {
    puts "no CPU time in the log of: [join $missing {, }]"
}
