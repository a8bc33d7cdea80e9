#!/usr/bin/env tclsh
proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A figure must be a finite number, never a timer's INF for an unconstrained design.
proc figure_from {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]
            || abs($value) > 1e6} {
        fail "no finite $name in the OpenSTA log"
    }
    return $value
}

# SETUP
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
    file delete -force $work
    file mkdir $work
} else {
    set work [exec mktemp -d -t sequencer_flow.XXXXXX]
}
set cores [expr {min([exec nproc], 3)}]
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 sequencer base]
set logs [file join $work logs ihp-sg13g2 sequencer base]
set reports [file join $work reports ihp-sg13g2 sequencer base]
puts "flow: building in $work on $cores cores"

# STOCK FLOW
set start [clock seconds]
if {[catch {
    exec make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores \
        >& [file join $work flow.log]
}]} {
    puts stderr [exec tail -n 40 [file join $work flow.log]]
    fail "the ORFS flow stopped, see [file join $work flow.log]"
}
puts "flow: ORFS took [expr {[clock seconds] - $start}] s"

# ROUTING VIOLATIONS
# The final count is the metric without an iteration suffix.
set metrics [read_text [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $metrics -> violations]} {
    fail "the detailed router reported no final violation count"
}
set listed [regexp -all -line {^violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
if {$listed != $violations} {
    fail "the router's metric gives $violations violations and its report lists $listed"
}

# DERATED TIMING, ONE CORNER A SESSION
set liberty [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
set env(SEQUENCER_NETLIST) [file join $results 6_final.v]
set env(SEQUENCER_SPEF) [file join $results 6_final.spef]
set env(SEQUENCER_SDC) [file join $root flow sequencer.sdc]
set setup {}
set hold {}
dict for {corner library} $liberty {
    set env(SEQUENCER_LIBERTY) $library
    set env(SEQUENCER_ELECTRICAL) [file join $work electrical_$corner.rpt]
    set log_file [file join $work sta_$corner.log]
    if {[catch {exec sta -no_splash -exit [file join $root flow sta.tcl] >& $log_file}]} {
        puts stderr [exec tail -n 20 $log_file]
        fail "OpenSTA stopped at the $corner corner, see $log_file"
    }
    set log [read_text $log_file]
    if {[file size $env(SEQUENCER_ELECTRICAL)] > 0} {
        puts stderr [read_text $env(SEQUENCER_ELECTRICAL)]
        fail "slew, capacitance or fanout violated at the $corner corner"
    }
    set corner_setup [figure_from $log setup_slack]
    set corner_hold [figure_from $log hold_slack]
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" \
        $corner $corner_setup $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
}

# POWER
# The flow's final report at the fast corner (1.32 V, -40 C), which draws the most,
# with OpenSTA's default activity.
set watts {}
set in_power 0
set in_fast 0
foreach line [split [read_text [file join $reports 6_finish.rpt]] \n] {
    if {[string match "*report_power" $line]} {
        set in_power 1
    } elseif {$in_power && [regexp {^Corner: (\S+)} $line -> corner]} {
        set in_fast [expr {$corner eq "fast"}]
    } elseif {$in_fast && [regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> watts]} {
        break
    }
}
if {![string is double -strict $watts] || $watts <= 0} {
    fail "no total power for the fast corner in 6_finish.rpt"
}

# TYPICAL POWER
# The column's power row is at the typical corner, so the sequencer's share is given
# there too, from the routed netlist with the typical Liberty (1.2 V, 25 C).
set env(SEQUENCER_LIBERTY) [file join $platform lib sg13g2_stdcell_typ_1p20V_25C.lib]
set log_file [file join $work power_typ.log]
if {[catch {exec sta -no_splash -exit [file join $root flow power.tcl] >& $log_file}]} {
    puts stderr [exec tail -n 20 $log_file]
    fail "OpenSTA's power report stopped at the typical corner, see $log_file"
}
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} [read_text $log_file] -> typical]
        || ![string is double -strict $typical] || $typical <= 0} {
    fail "no total power in $log_file"
}

# FIGURES
puts "drc_violations = $violations"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts [format "power_uw = %.3f" [expr {$watts * 1e6}]]
puts [format "power_typ_uw = %.3f" [expr {$typical * 1e6}]]
puts "flow: done in [expr {[clock seconds] - $start}] s"
