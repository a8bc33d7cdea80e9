package require Tcl 8.6
package provide demod_noise 1.0

namespace eval demod_noise {
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable exact_periods 32 ;# comb integrated point by point up to 64 harmonics
}

# SPECTRUM RECORD

# wrdata output in Hz and V/rtHz, with wr_singlescale and wr_vecnames
proc demod_noise::read_spectrum {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set spectrum {}
    set number 0
    set header_seen 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {!$header_seen && [llength $spectrum] == 0 && ![string is double -strict [lindex $fields 0]]} {
            if {[llength $fields] != 2} {
                error "spectrum $path: header on line $number does not name two columns"
            }
            set header_seen 1
            continue
        }
        if {[llength $fields] != 2} {
            error "spectrum $path: line $number has [llength $fields] fields, not 2"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "spectrum $path: garbled value on line $number: $value"
            }
        }
        lassign $fields frequency density
        if {$frequency <= 0.0 || $density <= 0.0} {
            error "spectrum $path: line $number is not positive"
        }
        if {[llength $spectrum] > 0 && $frequency <= [lindex $spectrum end 0]} {
            error "spectrum $path: frequency on line $number does not increase"
        }
        lappend spectrum [list [expr {double($frequency)}] [expr {double($density)}]]
    }
    if {[llength $spectrum] < 2} {
        error "spectrum $path has [llength $spectrum] points, at least 2 are needed"
    }
    return $spectrum
}

# INTERPOLATION
# Straight on log-log axes, so each segment is a power law.

proc demod_noise::segment {spectrum frequency} {
    set first [lindex $spectrum 0 0]
    set last [lindex $spectrum end 0]
    if {$frequency < $first || $frequency > $last} {
        error "frequency $frequency Hz lies outside the spectrum ($first to $last Hz)"
    }
    set low 0
    set high [expr {[llength $spectrum] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $spectrum $middle 0] <= $frequency} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Power density in V^2/Hz
proc demod_noise::power_at {spectrum frequency} {
    set index [segment $spectrum $frequency]
    lassign [lindex $spectrum $index] f1 d1
    lassign [lindex $spectrum [expr {$index + 1}]] f2 d2
    set share [expr {log($frequency / $f1) / log($f2 / $f1)}]
    expr {exp(2.0 * (log($d1) + $share * (log($d2) - log($d1))))}
}

# Band power in V^2
proc demod_noise::band_power {spectrum low high} {
    if {$high < $low} {
        error "band from $low to $high Hz is reversed"
    }
    set total 0.0
    set index [segment $spectrum $low]
    set start $low
    while {$start < $high} {
        lassign [lindex $spectrum $index] f1 d1
        lassign [lindex $spectrum [expr {$index + 1}]] f2 d2
        set stop [expr {min($f2, $high)}]
        set slope [expr {2.0 * log($d2 / $d1) / log($f2 / $f1)}]
        set power [expr {$d1 * $d1}]
        if {abs($slope + 1.0) < 1e-9} {
            set part [expr {$power * $f1 * log($stop / $start)}]
        } else {
            set part [expr {$power * $f1 / ($slope + 1.0) * (pow($stop / $f1, $slope + 1.0) - pow($start / $f1, $slope + 1.0))}]
        }
        set total [expr {$total + $part}]
        set start $stop
        incr index
    }
    return $total
}

# SAMPLER
# After the last of N shares, the sample of cycle n carries alpha (1 - alpha)^(N - n).

proc demod_noise::check_sampler {alpha cycles} {
    if {!([string is double -strict $alpha] && $alpha > 0.0 && $alpha < 1.0)} {
        error "charge-sharing ratio must lie between 0 and 1, got $alpha"
    }
    if {!([string is integer -strict $cycles] && $cycles >= 1)} {
        error "cycle count must be a positive integer, got $cycles"
    }
}

proc demod_noise::weights {alpha cycles} {
    check_sampler $alpha $cycles
    set sum 0.0
    set squares 0.0
    for {set age 0} {$age < $cycles} {incr age} {
        set weight [expr {pow(1.0 - $alpha, $age)}]
        set sum [expr {$sum + $weight}]
        set squares [expr {$squares + $weight * $weight}]
    }
    dict create sum $sum squares $squares
}

# I per volt of an in-phase sinusoid at f0
proc demod_noise::gain {alpha cycles} {
    expr {2.0 * $alpha * [dict get [weights $alpha $cycles] sum]}
}

# Noise bandwidth, both sidebands
proc demod_noise::enbw {modulation alpha cycles} {
    set weights [weights $alpha $cycles]
    expr {$modulation * [dict get $weights squares] / pow([dict get $weights sum], 2)}
}

# |H(f)|^2 of I = b4 - b2. The two buckets sample half a modulation period apart, so
# the difference blocks even harmonics, and the average over the cycles is a comb.
proc demod_noise::response {frequency modulation alpha cycles} {
    variable pi
    set ratio [expr {1.0 - $alpha}]
    set angle [expr {2.0 * $pi * $frequency / $modulation}]
    set comb [expr {(1.0 - 2.0 * pow($ratio, $cycles) * cos($cycles * $angle) + pow($ratio, 2 * $cycles))
                    / (1.0 - 2.0 * $ratio * cos($angle) + $ratio * $ratio)}]
    expr {$alpha * $alpha * (2.0 - 2.0 * cos($angle / 2.0)) * $comb}
}

# FOLDING

# Variance of I in V^2, and the part of it from the top decade of the spectrum.
# Above 64 harmonics the density is taken as straight over each period of 2 f0, where
# |H|^2 averages 2 alpha^2 sum(w^2), so that a spectrum reaching GHz needs no fine grid.
proc demod_noise::fold {spectrum modulation alpha cycles} {
    variable exact_periods
    check_sampler $alpha $cycles
    if {[llength $spectrum] < 2} {
        error "folding needs a spectrum of at least 2 points"
    }
    set first [lindex $spectrum 0 0]
    set last [lindex $spectrum end 0]
    set split [expr {min($last, 2.0 * $modulation * $exact_periods)}]
    set top_decade [expr {$last / 10.0}]

    set steps [expr {max(1, int(ceil(($split - $first) * 8.0 * $cycles / $modulation)))}]
    set step [expr {($split - $first) / $steps}]
    set variance 0.0
    set upper 0.0
    set previous {}
    for {set point 0} {$point <= $steps} {incr point} {
        set frequency [expr {$point == $steps ? $split : $first + $point * $step}]
        set value [expr {[power_at $spectrum $frequency] * [response $frequency $modulation $alpha $cycles]}]
        if {$previous ne ""} {
            set slice [expr {0.5 * ($previous + $value) * $step}]
            set variance [expr {$variance + $slice}]
            if {$frequency > $top_decade} {
                set upper [expr {$upper + $slice}]
            }
        }
        set previous $value
    }

    set average [expr {2.0 * $alpha * $alpha * [dict get [weights $alpha $cycles] squares]}]
    set variance [expr {$variance + $average * [band_power $spectrum $split $last]}]
    set upper [expr {$upper + $average * [band_power $spectrum [expr {max($split, $top_decade)}] $last]}]
    dict create variance $variance upper $upper
}

# KT/C
# Reset leaves kT/Ci on each Ci, every track leaves kT/Cs on Cs and every share adds
# alpha kT/Ci to Ci, which sums to kT/Ci for any cycle count. I takes two buckets.
proc demod_noise::ktc {sample integrate cycles temperature_c} {
    variable boltzmann
    if {!($sample > 0.0 && $integrate > 0.0)} {
        error "capacitances must be positive, got $sample and $integrate"
    }
    if {$temperature_c <= -273.15} {
        error "temperature at or below absolute zero: $temperature_c C"
    }
    set alpha [expr {$sample / ($sample + $integrate)}]
    set squares [dict get [weights $alpha $cycles] squares]
    set energy [expr {$boltzmann * ($temperature_c + 273.15)}]
    dict create \
        track [expr {2.0 * $alpha * $alpha * $squares * $energy / $sample}] \
        share [expr {2.0 * $alpha * $squares * $energy / $integrate}] \
        reset [expr {2.0 * pow(1.0 - $alpha, 2 * $cycles) * $energy / $integrate}]
}

# ESTIMATE

# The spectrum of the sampling node already holds the track switch's kT/Cs, so only
# the share and reset parts are added. A variance of I is referred to the photodiode as
# the white density that demodulates to it, variance / (gain^2 enbw), over the
# transimpedance at f0 in V/A.
proc demod_noise::estimate {spectrum transimpedance modulation sample integrate cycles temperature_c} {
    if {!($transimpedance > 0.0)} {
        error "transimpedance must be positive, got $transimpedance"
    }
    if {!($sample > 0.0 && $integrate > 0.0)} {
        error "capacitances must be positive, got $sample and $integrate"
    }
    set alpha [expr {$sample / ($sample + $integrate)}]
    set gain [gain $alpha $cycles]
    set bandwidth [enbw $modulation $alpha $cycles]
    set folded [fold $spectrum $modulation $alpha $cycles]
    set channel [dict get $folded variance]
    set parts [ktc $sample $integrate $cycles $temperature_c]
    set thermal [expr {[dict get $parts share] + [dict get $parts reset]}]
    set spot [power_at $spectrum $modulation]
    set scale [expr {$gain * $gain * $bandwidth}]

    dict create \
        alpha $alpha \
        gain $gain \
        enbw_hz $bandwidth \
        channel_v2 $channel \
        ktc_v2 $thermal \
        upper_share [expr {[dict get $folded upper] / $channel}] \
        folding [expr {$channel / $scale / $spot}] \
        sampled_rms_v [expr {sqrt($channel + $thermal) / $gain}] \
        spot_a_rthz [expr {sqrt($spot) / $transimpedance}] \
        channel_a_rthz [expr {sqrt($channel / $scale) / $transimpedance}] \
        ktc_a_rthz [expr {sqrt($thermal / $scale) / $transimpedance}] \
        total_a_rthz [expr {sqrt(($channel + $thermal) / $scale) / $transimpedance}]
}

# NOISE DECK

# Circuit of a plain deck, to be wrapped in the sign-off header and netlist
proc demod_noise::deck_circuit {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file dirname [file normalize $path]]

    set circuit {}
    set controls 0
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$inside} {
            if {$word eq ".endc"} {
                set inside 0
            }
        } elseif {$word eq ".control"} {
            set inside 1
            incr controls
        } elseif {$word eq ".endc"} {
            error "deck $path: .endc without .control"
        } elseif {$word eq ".include"} {
            set target [string trim [lindex [regexp -inline {^\s*\S+\s+(.*)$} $line] 1] " \"'"]
            if {[string match ../cells/* $target]} {
                continue
            }
            if {[file pathtype $target] ne "absolute"} {
                set target [file join $folder $target]
            }
            if {![file readable $target]} {
                error "deck $path: included file $target is not there"
            }
            lappend circuit ".include $target"
        } elseif {$word ne ".end"} {
            lappend circuit $line
        }
    }
    if {$inside} {
        error "deck $path: .control without .endc"
    }
    if {$controls != 1} {
        error "deck $path has $controls control blocks, 1 is expected"
    }
    join $circuit \n
}
