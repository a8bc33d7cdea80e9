package require Tcl 8.6
package provide lockin 1.0

namespace eval lockin {
    variable pi [expr {acos(-1.0)}]
}

# RECORDS

# Reads the 'name = number' lines of an ngspice log into a dict. A name that is
# asked for and absent, or whose value is not a number, is an error.
proc lockin::read_log {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set record [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "record $path has no value for $name"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "record $path has a garbled value for $name: $value"
        }
        dict set record $name [expr {double($value)}]
    }
    return $record
}

# Names of the four bucket readings of a pixel, in bucket order 1 to 4
proc lockin::bucket_names {pixel} {
    lmap bucket {1 2 3 4} {format "v%d_%d" $pixel $bucket}
}

proc lockin::readings {record pixel} {
    lmap name [bucket_names $pixel] {dict get $record $name}
}

# DEMODULATION

# I = V4 - V2 and Q = V3 - V1, so V(k) = c + a cos(90 k + phi) gives (2a cos phi, 2a sin phi)
proc lockin::iq {readings} {
    if {[llength $readings] != 4} {
        error "a pixel needs four bucket readings, got [llength $readings]"
    }
    lassign $readings v1 v2 v3 v4
    list [expr {$v4 - $v2}] [expr {$v3 - $v1}]
}

proc lockin::amplitude {vector} {
    lassign $vector i q
    expr {hypot($i, $q)}
}

proc lockin::phase_deg {vector} {
    variable pi
    lassign $vector i q
    if {$i == 0.0 && $q == 0.0} {
        error "phase of a zero vector"
    }
    expr {atan2($q, $i) * 180.0 / $pi}
}

# Wraps an angle into (-180, 180] degrees
proc lockin::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# FIGURES

# Largest |wrap(phase(p) - phase(0) - step p)| over the modulated pixels
proc lockin::phase_error {phases {step 45.0}} {
    if {[llength $phases] < 2} {
        error "phase error needs at least two pixels"
    }
    set reference [lindex $phases 0]
    set worst 0.0
    set pixel 0
    foreach phase $phases {
        set error [expr {abs([wrap [expr {$phase - $reference - $step * $pixel}]])}]
        if {$error > $worst} {
            set worst $error
        }
        incr pixel
    }
    return $worst
}

# (max - min) / mean of the amplitudes, in percent
proc lockin::variation_pct {amplitudes} {
    if {[llength $amplitudes] < 2} {
        error "variation needs at least two amplitudes"
    }
    set mean [expr {[tcl::mathop::+ {*}$amplitudes] / double([llength $amplitudes])}]
    if {$mean <= 0.0} {
        error "variation of amplitudes whose mean is not positive"
    }
    expr {([tcl::mathfunc::max {*}$amplitudes] - [tcl::mathfunc::min {*}$amplitudes]) / $mean * 100.0}
}

# Length of the modulated vector less the unmodulated one, per percent of depth
proc lockin::gain {modulated unmodulated depth_pct} {
    if {$depth_pct <= 0.0} {
        error "gain needs a positive modulation depth"
    }
    lassign $modulated i1 q1
    lassign $unmodulated i0 q0
    expr {hypot($i1 - $i0, $q1 - $q0) / $depth_pct}
}

# Unmodulated amplitude as a share of the modulated one, in percent
proc lockin::residual_pct {modulated unmodulated} {
    set response [amplitude $modulated]
    if {$response <= 0.0} {
        error "residual against a zero response"
    }
    expr {[amplitude $unmodulated] / $response * 100.0}
}

# N_eff = (sum g)^2 / sum g^2
proc lockin::neff {gains} {
    if {[llength $gains] == 0} {
        error "N_eff of no pixels"
    }
    set sum 0.0
    set squares 0.0
    foreach gain $gains {
        set sum [expr {$sum + $gain}]
        set squares [expr {$squares + $gain * $gain}]
    }
    if {$squares == 0.0} {
        error "N_eff of zero gains"
    }
    expr {$sum * $sum / $squares}
}

# Frame-averaged power per pixel in uW, from {current volts} pairs of the supplies
proc lockin::power_uw {supplies pixels} {
    if {$pixels <= 0} {
        error "power per pixel needs a pixel count"
    }
    set total 0.0
    foreach supply $supplies {
        lassign $supply current volts
        set total [expr {$total + abs($current) * $volts}]
    }
    expr {$total / $pixels * 1e6}
}
