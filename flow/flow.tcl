proc read_report {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {path text} {
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text] || abs($text) > 1e6} {
        error "$path: unreadable number '$text'"
    }
    return $text
}

# one "worst slack max|min X" line, as report_worst_slack prints it
proc read_slack {path side} {
    set lines [regexp -all -inline -line "^worst slack $side (\\S+)\\s*$" [read_report $path]]
    if {[llength $lines] != 2} { error "$path: [expr {[llength $lines] / 2}] worst $side slack lines" }
    return [number $path [lindex $lines 1]]
}

proc worst_slack {paths side} {
    set worst {}
    foreach path $paths {
        set slack [read_slack $path $side]
        if {$worst eq {} || $slack < $worst} { set worst $slack }
    }
    if {$worst eq {}} { error "no report for the worst $side slack" }
    return $worst
}

# detailed routing's metric, checked against the count in its DRC report
proc read_route_violations {metrics drc} {
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*(-?\d+)\s*[,\}]} [read_report $metrics]]
    if {[llength $found] != 2} { error "$metrics: no single detailedroute__route__drc_errors" }
    set errors [lindex $found 1]
    if {$errors < 0} { error "$metrics: negative violation count $errors" }
    set listed [regexp -all -line {^\s*violation type:} [read_report $drc]]
    if {$listed != $errors} { error "$drc lists $listed violations against $errors in $metrics" }
    return $errors
}

# user and system seconds, as /usr/bin/time -f "%U %S" writes them last
proc read_cpu {path} {
    set lines [split [string trim [read_report $path]] \n]
    if {![regexp {^(\S+) (\S+)$} [lindex $lines end] -> user system]} { error "$path: no cpu line" }
    return [expr {[number $path $user] + [number $path $system]}]
}

proc read_area {path} {
    set lines [regexp -all -inline -line {^Design area (\S+) um\^2 } [read_report $path]]
    if {[llength $lines] != 2} { error "$path: no single design area line" }
    return [number $path [lindex $lines 1]]
}

proc timed {seconds_file log args} {
    if {[catch {exec /usr/bin/time -f "%U %S" -o $seconds_file {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see $log"
    }
    return [read_cpu $seconds_file]
}

proc main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[llength $argv] == 1} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        error "usage: tclsh flow/flow.tcl WORK, or set SIGNOFF_DIR"
    }
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set" }
    set flow_home [file normalize $::env(FLOW_HOME)]
    if {[string first $flow_home/ $work/] == 0} { error "the work folder lies inside FLOW_HOME" }

    # a fresh flow each time, so that make repeats every step
    set orfs [file join $work orfs]
    set timing [file join $work timing]
    file delete -force $orfs $timing
    file mkdir $orfs $timing

    # two threads at most
    set cores [expr {min(2, [exec nproc])}]

    set results $orfs/results/ihp-sg13g2/txpll_ctrl/base
    set logs $orfs/logs/ihp-sg13g2/txpll_ctrl/base
    set reports $orfs/reports/ihp-sg13g2/txpll_ctrl/base
    set sdc $root/flow/txpll_ctrl.sdc

    cd $orfs
    set cpu [timed $timing/make.time $work/flow.log make -f $flow_home/Makefile \
        DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$orfs NUM_CORES=$cores]

    set libs [dict create \
        slow $flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        fast $flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
    set corner_reports {}
    # each corner in a session of its own, so that no latency mixes the two
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_SDC) $sdc
    dict for {corner lib} $libs {
        set ::env(FLOW_LIB) $lib
        set report $timing/$corner.rpt
        set cpu [expr {$cpu + [timed $timing/$corner.time $report \
            openroad -no_splash -threads 1 -exit $root/flow/report.tcl]}]
        lappend corner_reports $report
    }

    set setup [worst_slack $corner_reports max]
    set hold [worst_slack $corner_reports min]
    set violations [read_route_violations $logs/5_2_route.json $reports/5_route_drc.rpt]
    set area [read_area $timing/slow.rpt]

    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "route_violations = $violations"
    dict for {corner lib} $libs {
        puts "setup_slack_${corner}_ns = [read_slack $timing/$corner.rpt max]"
        puts "hold_slack_${corner}_ns = [read_slack $timing/$corner.rpt min]"
    }
    puts "design_area_um2 = $area"
    puts "cpu_s = [format %.1f $cpu]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $::argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
