# Counts the mismatch samples of an mc run that met the error limit:
#   tclsh tools/yield.tcl RUNS SAMPLES
# RUNS is the bench's folder of runs (one CORNER_sample_K folder a sample).

proc meets_of {path} {
    if {![file readable $path]} {
        error "yield: no post-processor output in [file dirname $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^meets = ([01])$} $text -> meets]} {
        error "yield: $path has no meets figure"
    }
    regexp -line {^error_pct = (\S+)$} $text -> error
    foreach name {threshold_misses chop_mv} {
        set $name "-"
        regexp -line "^$name = (\\S+)$" $text -> $name
    }
    list $meets $error $threshold_misses $chop_mv
}

proc count {runs samples} {
    if {![string is integer -strict $samples] || $samples < 1} {
        error "yield: the sample count must be a whole number"
    }
    set met 0
    set lines {}
    set folders [lsort -dictionary [glob -nocomplain -type d -directory $runs *_sample_*]]
    if {[llength $folders] != $samples} {
        error "yield: [llength $folders] sample runs in $runs, $samples expected"
    }
    foreach folder $folders {
        lassign [meets_of [file join $folder post.log]] meets error misses chop
        incr met $meets
        lappend lines [format "%-24s error %s %%  %-6s  threshold misses %s  after a chop pair %s mV" \
                           [file tail $folder] $error [expr {$meets ? "met" : "MISSED"}] $misses $chop]
    }
    list $met $lines
}

if {[info exists argv0] && [file tail $argv0] eq "yield.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/yield.tcl RUNS SAMPLES"
        exit 2
    }
    if {[catch {count {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result met lines
    puts [join $lines \n]
    puts "$met of [lindex $argv 1] samples met the 2 % error limit"
}
