#!/usr/bin/env tclsh

package require Tcl 8.6

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable modulation_hz 5.0e5
    variable period 500e-9
    variable start 50e-6
    variable frame_periods 202
}

source [file join $model::root tcl lockin.tcl]

# NUMBERS

# A SPICE value with an optional scale suffix (2.5f, 1e-15, 3meg)
proc model::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])$} $lower -> mantissa suffix]
        && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    error "not a SPICE number: '$text'"
}

proc model::require_number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# EXTRACTION

# Capacitance of the extracted cell on the given nets, from its C lines: a coupling between
# two of the nets stays a coupling ("a b"), every other capacitor of a net goes to ground
# ("a"). A net with no capacitor at all is an error, since the extraction then did not
# name it.
proc model::wire_loads {netlist cell nets} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel

    set inside 0
    set seen 0
    set loads [dict create]
    foreach net $nets {
        dict set loads $net 0.0
    }
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            set seen 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {![string match c* $first]} {
            continue
        }
        if {[llength $fields] < 4} {
            error "capacitor line of $cell has too few fields: $line"
        }
        lassign [lrange $fields 1 3] a b value
        set farads [spice_number $value]
        set a_listed [expr {$a in $nets}]
        set b_listed [expr {$b in $nets}]
        if {$a_listed && $b_listed && $a ne $b} {
            set key [lsort [list $a $b]]
            dict set loads $key [expr {([dict exists $loads $key] ? [dict get $loads $key] : 0.0) + $farads}]
        } elseif {$a_listed && $a ne $b} {
            dict set loads $a [expr {[dict get $loads $a] + $farads}]
        } elseif {$b_listed && $a ne $b} {
            dict set loads $b [expr {[dict get $loads $b] + $farads}]
        }
    }
    if {!$seen} {
        error "$netlist holds no subcircuit $cell"
    }
    if {$inside} {
        error "subcircuit $cell in $netlist has no .ends"
    }
    foreach net $nets {
        set total 0.0
        dict for {key farads} $loads {
            if {$net in $key} {
                set total [expr {$total + $farads}]
            }
        }
        if {$total == 0.0} {
            error "extraction of $cell has no capacitance on net $net"
        }
    }
    return $loads
}

# SPICE capacitors for the loads, with nodes renamed from the extraction's nets
proc model::wire_lines {loads nodes prefix} {
    set lines {}
    set index 0
    foreach key [lsort [dict keys $loads]] {
        set farads [dict get $loads $key]
        if {$farads <= 0.0} {
            continue
        }
        set ends [lmap net $key {dict get $nodes $net}]
        if {[llength $ends] == 1} {
            lappend ends 0
        }
        lappend lines [format "C%s%d %s %s %.6g" $prefix $index {*}$ends $farads]
        incr index
    }
    join $lines \n
}

# FITS

# One pole that has the measured magnitude and phase at the given frequency. An inverting
# block's phase is taken from 180 degrees. Returns the low-frequency gain, the pole and
# the phase lag.
proc model::first_order {magnitude phase_deg frequency {inverting 0}} {
    require_number magnitude $magnitude
    require_number phase $phase_deg
    if {$magnitude <= 0.0} {
        error "first-order fit of a magnitude that is not positive: $magnitude"
    }
    set lag [expr {-[lockin::wrap [expr {$inverting ? $phase_deg - 180.0 : $phase_deg}]]}]
    if {$lag <= 0.0 || $lag >= 90.0} {
        error "a phase lag of $lag degrees has no first-order fit"
    }
    set ratio [expr {tan($lag * acos(-1.0) / 180.0)}]
    dict create gain [expr {$magnitude * sqrt(1.0 + $ratio * $ratio)}] \
        pole_hz [expr {$frequency / $ratio}] lag_deg $lag
}

# Each named variable of the caller must hold a number
proc model::require_numbers {args} {
    foreach name $args {
        upvar 1 $name value
        require_number $name $value
    }
}

# Change over a run of the step between two buckets, against the step at its start. Each
# reading is taken from its own bucket's reference, so the switch's own charge cancels in
# the difference.
proc model::step_ratio {reference_1 start_1 end_1 reference_2 start_2 end_2 no_step} {
    set before [expr {($start_1 - $reference_1) - ($start_2 - $reference_2)}]
    if {abs($before) < 1e-6} {
        error $no_step
    }
    expr {(($end_1 - $reference_1) - ($end_2 - $reference_2)) / $before}
}

# Share of a step on Cs that one track removes, from two buckets whose Cs start a step apart
proc model::track_settle {vamp_1 start_1 end_1 vamp_2 start_2 end_2} {
    require_numbers vamp_1 start_1 end_1 vamp_2 start_2 end_2
    set settle [expr {1.0 - [step_ratio $vamp_1 $start_1 $end_1 $vamp_2 $start_2 $end_2 \
                                 "tracking run started with no step between the two buckets"]}]
    if {$settle <= 0.0 || $settle > 1.05} {
        error "tracking settled by [format %.4g $settle] of its step, outside (0, 1.05]"
    }
    expr {min($settle, 1.0)}
}

# Charge-sharing ratio of one share, from two buckets whose Cs start a step above and
# below their Ci
proc model::alpha {sample_3 bucket_3 end_3 sample_4 bucket_4 end_4} {
    require_numbers sample_3 bucket_3 end_3 sample_4 bucket_4 end_4
    set ratio [step_ratio $bucket_3 $sample_3 $end_3 $bucket_4 $sample_4 $end_4 \
                   "share run started with no step between Cs and Ci"]
    if {$ratio <= 0.0 || $ratio >= 1.0} {
        error "alpha of [format %.4g $ratio] is outside (0, 1)"
    }
    return $ratio
}

# Gain from bucket to column output over buckets 1 and 3, and the output less the bucket
# for bucket 2
proc model::read_fit {bucket_1 bucket_2 bucket_3 read_1 read_2 read_3} {
    require_numbers bucket_1 bucket_2 bucket_3 read_1 read_2 read_3
    if {abs($bucket_1 - $bucket_3) < 1e-6} {
        error "read run has no step between buckets 1 and 3"
    }
    set gain [expr {($read_1 - $read_3) / ($bucket_1 - $bucket_3)}]
    if {$gain <= 0.0 || $gain > 1.5} {
        error "follower gain of [format %.4g $gain] is outside (0, 1.5]"
    }
    dict create gain $gain offset [expr {$read_2 - $bucket_2}]
}

# Gain per percent of depth in mV: the (I, Q) vector of the modulated frame less that of
# the unmodulated one, each from four bucket readings in volts
proc model::gain_mv {unmodulated modulated depth_pct} {
    set vectors {}
    foreach readings [list $unmodulated $modulated] {
        if {[llength $readings] != 4} {
            error "a frame needs four bucket readings, got [llength $readings]"
        }
        foreach value $readings {
            require_number reading $value
        }
        lappend vectors [lmap volts [lockin::iq $readings] {expr {$volts * 1e3}}]
    }
    lockin::gain [lindex $vectors 1] [lindex $vectors 0] $depth_pct
}

proc model::error_pct {model transistor} {
    require_number model $model
    require_number transistor $transistor
    if {$transistor <= 0.0} {
        error "model error against a transistor amplitude that is not positive: $transistor"
    }
    expr {100.0 * abs($model - $transistor) / $transistor}
}

# Figures of three frames from a log of readings, each name made by the format from the
# frame (z, u, m) and the bucket: the amplitude per 1% of the modulated frame m against
# the unmodulated frame u, which is the judged pair, and against the first frame z after
# the held reset, and the length in mV of the (I, Q) vector of u and of z
proc model::frame_gains {log name depth_pct} {
    set names {}
    foreach frame {z u m} {
        foreach bucket {1 2 3 4} {
            lappend names [format $name $frame $bucket]
        }
    }
    set record [lockin::read_log $log $names]
    foreach frame {z u m} {
        set $frame [lmap bucket {1 2 3 4} {dict get $record [format $name $frame $bucket]}]
    }
    dict create gain_mv [gain_mv $u $m $depth_pct] first_gain_mv [gain_mv $z $m $depth_pct] \
        unmodulated_mv [expr {1e3 * [lockin::amplitude [lockin::iq $u]]}] \
        first_unmodulated_mv [expr {1e3 * [lockin::amplitude [lockin::iq $z]]}]
}

# RUNS

proc model::write_deck {template path substitutions} {
    variable root
    set channel [open [file join $root benches $template] r]
    set text [read $channel]
    close $channel
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z_]+@} $text token]} {
        error "$template: nothing substituted for $token"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A log that ran to its end can still hold a failed analysis or measurement
proc model::check_log {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{timestep too small} {simulation\(s\) aborted} {simulation interrupted}
                     {^\s*error\M} {no such vector} {unable to open} {^\s*meas.* failed!}} {
        if {[regexp -nocase -line -- $pattern $text match]} {
            error "$log: '$match'"
        }
    }
}

proc model::simulate {deck log names} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck (see $log): $message"
    }
    check_log $log
    lockin::read_log $log $names
}

proc model::figure {name value {digits 6}} {
    puts [format "%s = %.${digits}g" $name $value]
}

proc model::main {} {
    global env
    variable root
    variable modulation_hz
    variable period
    variable start
    variable frame_periods

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set work $env(SIGNOFF_DIR)
    set iref [expr {[info exists env(SIGNOFF_IREF)] && $env(SIGNOFF_IREF) ne "" ? [spice_number $env(SIGNOFF_IREF)] : 50e-9}]
    set vdd [spice_number $env(SIGNOFF_VDD)]
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set image [file join $root build rtl sequencer_cosim.vvp]
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stdcells $image] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    file mkdir $work
    cd $work
    file delete sequencer_cosim.vvp
    file link -symbolic sequencer_cosim.vvp $image

    # WIRE LOADS
    set front {pd vpr vsum vamp}
    set buckets {b1 b2 b3 b4}
    set front_loads [wire_loads $env(SIGNOFF_NETLIST) pixel $front]
    set bucket_loads [wire_loads $env(SIGNOFF_NETLIST) pixel [concat $front $buckets]]
    set read_loads [wire_loads $env(SIGNOFF_NETLIST) pixel [concat $buckets col]]
    set same [dict create]
    set loop [dict create]
    foreach net [concat $front $buckets col] {
        dict set same $net $net
        dict set loop $net ${net}_loop
    }

    set common [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @STDCELLS@ $stdcells \
                    @IDLE_LEVEL@ [file join $root benches idle_level.inc] @IREF@ [format %.6g $iref]]

    # TRANSISTOR PIXEL
    # It is the long run, so it starts first and the block runs share the time.
    set frame [expr {$frame_periods * $period}]
    set tstop [expr {$start + 2 * $frame + 148 * $period + 50e-9}]
    set times [list @TSTOP@ [format %.6g $tstop]]
    foreach bucket {1 2 3 4} {
        set end [expr {$start + (138 + 2 * $bucket) * $period - 10e-9}]
        foreach name {Z U M} {
            lappend times @${name}_$bucket@ [format %.9g $end]
            set end [expr {$end + $frame}]
        }
    }
    write_deck model_pixel.sp pixel.sp [concat $common $times]
    set pixel_run [open [list | ngspice -b pixel.sp >& pixel.log] w]
    set pixel_ids [pid $pixel_run]

    if {[catch {
        # PHOTORECEPTOR AND GAIN STAGE
        write_deck model_stage.sp stage.sp [concat $common \
            [list @WIRES@ [wire_lines $front_loads $same w] @LOOP_WIRES@ [wire_lines $front_loads $loop l]]]
        set stage_run [simulate stage.sp stage.log {vamp_dc vsum_dc vcm_dc vpr_dc pr_1k pr_500k pr_500k_deg stage_500k stage_500k_deg loop_500k}]
        foreach node {vamp vsum} {
            set drift [expr {[dict get $stage_run ${node}_dc] - [dict get $stage_run vcm_dc]}]
            if {abs($drift) > 0.03} {
                error "stage run: $node sits [format %.1f [expr {$drift * 1e3}]] mV from vcm, not the DC point of a reset"
            }
        }
        set photoreceptor [first_order [dict get $stage_run pr_500k] [dict get $stage_run pr_500k_deg] $modulation_hz]
        set stage [first_order [dict get $stage_run stage_500k] [dict get $stage_run stage_500k_deg] $modulation_hz 1]

        # BUCKET
        write_deck model_bucket.sp bucket.sp [concat $common [list @WIRES@ [wire_lines $bucket_loads $same w]]]
        set bucket_run [simulate bucket.sp bucket.log {vamp_1 s1_start s1_end vamp_2 s2_start s2_end s3_start b3_start b3_end s4_start b4_start b4_end}]
        set settle [track_settle {*}[lmap name {vamp_1 s1_start s1_end vamp_2 s2_start s2_end} {dict get $bucket_run $name}]]
        set alpha [alpha {*}[lmap name {s3_start b3_start b3_end s4_start b4_start b4_end} {dict get $bucket_run $name}]]

        # FOLLOWER AND READOUT
        write_deck model_read.sp read.sp [concat $common [list @WIRES@ [wire_lines $read_loads $same w]]]
        set read_run [simulate read.sp read.log {bucket_1 bucket_2 bucket_3 read_1 read_2 read_3 read_4}]
        set follower [read_fit {*}[lmap name {bucket_1 bucket_2 bucket_3 read_1 read_2 read_3} {dict get $read_run $name}]]

        # MODEL
        # A 10 ns step reads the same gain as the model's default 2 ns to within 0.01%, in
        # a sixth of the time.
        set parameters [dict create \
            REFERENCE_A $iref \
            PR_LEVEL_V [dict get $stage_run vpr_dc] \
            PR_CONVERSION_V [dict get $photoreceptor gain] \
            PR_POLE_HZ [dict get $photoreceptor pole_hz] \
            STAGE_GAIN [dict get $stage gain] \
            STAGE_POLE_HZ [dict get $stage pole_hz] \
            VCM_V [dict get $stage_run vcm_dc] \
            ALPHA $alpha \
            TRACK_SETTLE $settle \
            FOLLOWER_GAIN [dict get $follower gain] \
            FOLLOWER_OFFSET_V [dict get $follower offset] \
            IDLE_V $vdd \
            DEPTH 0.01 \
            STEP_NS 10.0]
        set command [list iverilog -g2012 -Wall -I [file join $root model] -o model.vvp]
        dict for {name value} $parameters {
            lappend command [format "-Pcolumn_tb.%s=%.9g" $name $value]
        }
        lappend command {*}[lmap file {model/pixel.sv model/column.sv model/column_tb.sv rtl/sequencer.sv} {file join $root $file}]
        set channel [open model.cmd w]
        puts $channel $command
        close $channel
        if {[catch {exec {*}$command >& model_build.log} message]} {
            error "iverilog failed on the model (see model_build.log): $message"
        }
        if {[file size model_build.log] > 0} {
            error "iverilog warned on the model (see model_build.log)"
        }
        if {[catch {exec vvp -n model.vvp >& model.log} message]} {
            error "the model's simulation failed (see model.log): $message"
        }
        set model_gains [frame_gains model.log %s0_%d 1.0]
    } message options]} {
        catch {exec kill {*}$pixel_ids}
        catch {close $pixel_run}
        return -options $options $message
    }

    # TRANSISTOR PIXEL, RESULT
    if {[catch {close $pixel_run} message]} {
        error "ngspice failed on pixel.sp (see pixel.log): $message"
    }
    check_log pixel.log
    set transistor_gains [frame_gains pixel.log %s_%d 1.0]

    # FIGURES
    foreach prefix {"" first_} {
        set model_mv [dict get $model_gains ${prefix}gain_mv]
        set transistor_mv [dict get $transistor_gains ${prefix}gain_mv]
        figure ${prefix}error_pct [error_pct $model_mv $transistor_mv]
        figure ${prefix}model_mv_per_pct $model_mv
        figure ${prefix}transistor_mv_per_pct $transistor_mv
        figure ${prefix}transistor_unmodulated_mv [dict get $transistor_gains ${prefix}unmodulated_mv]
    }
    figure pr_conversion_mv [expr {1e3 * [dict get $photoreceptor gain]}]
    figure pr_pole_mhz [expr {1e-6 * [dict get $photoreceptor pole_hz]}]
    figure pr_500k_mv [expr {1e3 * [dict get $stage_run pr_500k]}]
    figure pr_1k_mv [expr {1e3 * [dict get $stage_run pr_1k]}]
    figure stage_gain [dict get $stage gain]
    figure stage_pole_mhz [expr {1e-6 * [dict get $stage pole_hz]}]
    figure stage_500k [dict get $stage_run stage_500k]
    figure loop_gain_500k [dict get $stage_run loop_500k]
    figure alpha $alpha
    figure track_settle $settle
    figure follower_gain [dict get $follower gain]
    figure follower_offset_mv [expr {1e3 * [dict get $follower offset]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
