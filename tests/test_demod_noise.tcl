source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $here .. tcl demod_noise.tcl]

set modulation 500e3
set alpha 0.0625
set cycles 32
set ratio [expr {1.0 - $alpha}]

# Replaces the harness's near: the tolerance stays relative however small the expected
# value, since the noise figures here lie far below one
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-300, abs($expected))}
}

# Closed forms of the geometric sums for alpha = 1/16 and 32 cycles
set sum [expr {(1.0 - pow($ratio, 32)) / $alpha}]
set squares [expr {(1.0 - pow($ratio, 64)) / (1.0 - $ratio * $ratio)}]
set gain [expr {2.0 * $alpha * $sum}]
set bandwidth [expr {$modulation * $squares / ($sum * $sum)}]

proc white {density low high} {
    list [list $low $density] [list $high $density]
}

# Folded white density over the density at f0
proc folding {spectrum} {
    global modulation alpha cycles gain bandwidth
    set variance [dict get [demod_noise::fold $spectrum $modulation $alpha $cycles] variance]
    set density [lindex $spectrum 0 1]
    expr {$variance / ($gain * $gain * $bandwidth) / ($density * $density)}
}

# SAMPLER WEIGHTS
test weights-closed-form {sum and sum of squares of the exponential weights} -body {
    set weights [demod_noise::weights $alpha $cycles]
    list [near [dict get $weights sum] $sum] [near [dict get $weights squares] $squares]
} -result {1 1}

test enbw-value {noise bandwidth of 32 cycles at alpha 1/16, about 20.8 kHz} -body {
    list [near [demod_noise::enbw $modulation $alpha $cycles] $bandwidth] [expr {abs($bandwidth - 20.8e3) < 0.1e3}]
} -result {1 1}

test enbw-boxcar {a plain average of N cycles gives f0 / N} -body {
    near [demod_noise::enbw $modulation 1e-9 $cycles] [expr {$modulation / $cycles}] 1e-6
} -result 1

# KNOWN SINUSOID THROUGH THE SAMPLER
# Bucket k samples at the end of quadrant k and shares alpha of the sample every cycle.
proc sampled_iq {amplitude phase_deg frequency} {
    global pi alpha cycles modulation
    set period [expr {1.0 / $modulation}]
    set buckets {0.0 0.0 0.0 0.0}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        for {set bucket 1} {$bucket <= 4} {incr bucket} {
            set time [expr {$cycle * $period + $bucket * $period / 4.0}]
            set sample [expr {$amplitude * cos(2.0 * $pi * $frequency * $time + $phase_deg * $pi / 180.0)}]
            lset buckets [expr {$bucket - 1}] [expr {(1.0 - $alpha) * [lindex $buckets [expr {$bucket - 1}]] + $alpha * $sample}]
        }
    }
    lassign $buckets b1 b2 b3 b4
    list [expr {$b4 - $b2}] [expr {$b3 - $b1}]
}

test gain-sinusoid {I and Q of a sinusoid at f0 are gain times its amplitude, not half or twice} -body {
    lassign [sampled_iq 1e-3 30.0 $modulation] i q
    set expected [demod_noise::gain $alpha $cycles]
    list [near $i [expr {$expected * 1e-3 * cos($pi / 6.0)}] 1e-9] [near $q [expr {$expected * 1e-3 * sin($pi / 6.0)}] 1e-9] \
         [near $expected $gain]
} -result {1 1 1}

test response-at-f0 {|H(f0)|^2 is the gain squared} -body {
    near [demod_noise::response $modulation $modulation $alpha $cycles] [expr {$gain * $gain}] 1e-9
} -result 1

test response-direct-sum {closed form against the sum over the sampling instants} -body {
    set misses {}
    foreach frequency {10e3 500e3 730e3 1e6 1.5e6 1.51e6 3.21e6 20.5e6} {
        set real 0.0
        set imaginary 0.0
        set period [expr {1.0 / $modulation}]
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set weight [expr {$alpha * pow(1.0 - $alpha, $cycles - 1 - $cycle)}]
            foreach {bucket sign} {4 1.0 2 -1.0} {
                set angle [expr {2.0 * $pi * $frequency * ($cycle * $period + $bucket * $period / 4.0)}]
                set real [expr {$real + $sign * $weight * cos($angle)}]
                set imaginary [expr {$imaginary - $sign * $weight * sin($angle)}]
            }
        }
        set direct [expr {$real * $real + $imaginary * $imaginary}]
        set closed [demod_noise::response $frequency $modulation $alpha $cycles]
        if {abs($closed - $direct) > 1e-9 * $gain * $gain} {
            lappend misses $frequency
        }
    }
    set misses
} -result {}

test response-even-harmonic {an even harmonic does not pass} -body {
    expr {[demod_noise::response 1e6 $modulation $alpha $cycles] < 1e-12}
} -result 1

# WHITE SPECTRA FOLDED BY HAND
# Over any band of length 2 f0 the comb integrates to gain^2 enbw, and 1 kHz to 10 MHz
# holds the ten odd harmonics 0.5 to 9.5 MHz.
test white-ten-harmonics {white to 10 MHz folds ten odd harmonics, not five or twenty} -body {
    near [folding [white 100e-9 1e3 10e6]] 10.0 1e-4
} -result 1

test white-one-period {1 to 2 MHz holds one odd harmonic} -body {
    near [folding [white 100e-9 1e6 2e6]] 1.0 1e-4
} -result 1

test white-even-band {the band around the even harmonic 1 MHz holds 1%, and with the band around 0.5 MHz one harmonic} -body {
    set even [folding [white 100e-9 0.75e6 1.25e6]]
    set odd [folding [white 100e-9 0.25e6 0.75e6]]
    list [expr {$even < 0.02}] [expr {$odd > 0.98}] [near [expr {$even + $odd}] 1.0 1e-4]
} -result {1 1 1}

test white-above-split {white to 100 MHz folds a hundred odd harmonics past the averaged band} -body {
    near [folding [white 100e-9 1e3 100e6]] 100.0 1e-4
} -result 1

test white-scale {twice the density folds to the same ten harmonics} -body {
    near [folding [white 200e-9 1e3 10e6]] 10.0 1e-4
} -result 1

test fold-upper-decade {the part from the top decade of a white spectrum} -body {
    set folded [demod_noise::fold [white 100e-9 1e3 100e6] $modulation $alpha $cycles]
    near [expr {[dict get $folded upper] / [dict get $folded variance]}] 0.9 1e-3
} -result 1

# BAND POWER
test band-power-slopes {power laws f^-2 and f^-1 integrate exactly} -body {
    set falling [list {1e3 1e-6} {1e6 1e-9}]
    set flicker [list [list 1e3 1e-6] [list 1e6 [expr {1e-6 / sqrt(1e3)}]]]
    list [near [demod_noise::band_power $falling 1e3 1e6] [expr {1e-12 * 1e6 * (1.0 / 1e3 - 1.0 / 1e6)}] 1e-9] \
         [near [demod_noise::band_power $flicker 1e3 1e6] [expr {1e-12 * 1e3 * log(1e3)}] 1e-9]
} -result {1 1}

test power-at-between {log-log interpolation halfway in a decade of f^-2} -body {
    near [demod_noise::power_at [list {1e3 1e-6} {1e4 1e-7}] [expr {sqrt(10.0) * 1e3}]] 1e-13 1e-9
} -result 1

# KT/C
test ktc-sums-to-kt-over-ci {reset, track and share add to kT/Ci a bucket for any cycle count} -body {
    set energy [expr {1.380649e-23 * 300.15}]
    lmap count {1 32 1000} {
        set parts [demod_noise::ktc 100e-15 1.5e-12 $count 27.0]
        near [tcl::mathop::+ {*}[dict values $parts]] [expr {2.0 * $energy / 1.5e-12}] 1e-9
    }
} -result {1 1 1}

test ktc-one-cycle {one cycle by hand: 2 alpha^2 kT/Cs, 2 alpha kT/Ci, 2 (1 - alpha)^2 kT/Ci} -body {
    set energy [expr {1.380649e-23 * 300.15}]
    set parts [demod_noise::ktc 100e-15 1.5e-12 1 27.0]
    list [near [dict get $parts track] [expr {2.0 * $alpha * $alpha * $energy / 100e-15}]] \
         [near [dict get $parts share] [expr {2.0 * $alpha * $energy / 1.5e-12}]] \
         [near [dict get $parts reset] [expr {2.0 * $ratio * $ratio * $energy / 1.5e-12}]]
} -result {1 1 1}

# ESTIMATE
test estimate-white {100 nV/rtHz to 10 MHz over 1 MOhm: sqrt(10) x 100 fA/rtHz of channel noise} -body {
    set result [demod_noise::estimate [white 100e-9 1e3 10e6] 1e6 $modulation 100e-15 1.5e-12 $cycles 27.0]
    set energy [expr {1.380649e-23 * 300.15}]
    set thermal [expr {2.0 * $energy / 1.5e-12 * ($alpha * $squares + pow($ratio, 64))}]
    set ktc [expr {sqrt($thermal / ($gain * $gain * $bandwidth)) / 1e6}]
    list [near [dict get $result channel_a_rthz] [expr {sqrt(10.0) * 100e-15}] 1e-4] \
         [near [dict get $result spot_a_rthz] 100e-15 1e-9] \
         [near [dict get $result ktc_a_rthz] $ktc 1e-9] \
         [near [dict get $result total_a_rthz] [expr {hypot(sqrt(10.0) * 100e-15, $ktc)}] 1e-4]
} -result {1 1 1 1}

test estimate-outside {a spectrum that stops short of f0 fails} -body {
    demod_noise::estimate [white 100e-9 1e3 400e3] 1e6 $modulation 100e-15 1.5e-12 $cycles 27.0
} -returnCodes error -match glob -result {*outside the spectrum*}

test estimate-zero-transimpedance {a zero transimpedance fails} -body {
    demod_noise::estimate [white 100e-9 1e3 10e6] 0.0 $modulation 100e-15 1.5e-12 $cycles 27.0
} -returnCodes error -match glob -result {*transimpedance*}

test estimate-bad-alpha {a negative capacitance fails} -body {
    demod_noise::estimate [white 100e-9 1e3 10e6] 1e6 $modulation -100e-15 1.5e-12 $cycles 27.0
} -returnCodes error -match glob -result {*positive*}

# SPECTRUM RECORDS
test spectrum-good {a record as wrdata writes it} -body {
    set spectrum [demod_noise::read_spectrum [file join $cases noise_spectrum.txt]]
    list [llength $spectrum] [lindex $spectrum 3]
} -result {6 {500000.0 5.7e-7}}

test spectrum-missing-file {a record that is not there fails} -body {
    demod_noise::read_spectrum [file join $cases no_such_spectrum.txt]
} -returnCodes error -match glob -result {*no such file*}

test spectrum-garbled {a garbled number fails} -body {
    demod_noise::read_spectrum [file join $cases noise_spectrum_garbled.txt]
} -returnCodes error -match glob -result {*garbled value on line 3*}

test spectrum-short-line {a line with one column fails} -body {
    demod_noise::read_spectrum [file join $cases noise_spectrum_short.txt]
} -returnCodes error -match glob -result {*line 3 has 1 fields*}

test spectrum-nan {nan fails} -body {
    demod_noise::read_spectrum [file join $cases noise_spectrum_nan.txt]
} -returnCodes error -match glob -result {*garbled value on line 3: nan}

test spectrum-unordered {frequencies that do not increase fail} -body {
    demod_noise::read_spectrum [file join $cases noise_spectrum_unordered.txt]
} -returnCodes error -match glob -result {*does not increase}

test spectrum-empty {a header without points fails} -body {
    demod_noise::read_spectrum [file join $cases noise_spectrum_empty.txt]
} -returnCodes error -match glob -result {*0 points*}

# NOISE DECK
test deck-noise-bench {the noise bench's circuit without its control block and cell includes} -body {
    set circuit [demod_noise::deck_circuit [file join $here .. benches noise.sp]]
    list [string match -nocase *.control* $circuit] [string match *../cells/* $circuit] \
         [regexp -line {^\.include /\S+/idle_level\.inc$} $circuit] [regexp -line {^Xpixel0 } $circuit]
} -result {0 0 1 1}

proc write_deck {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test deck-no-control {a deck without a control block fails} -body {
    demod_noise::deck_circuit [write_deck plain.sp "title\nR1 a 0 1k\n.end\n"]
} -returnCodes error -result "deck [file join [temporaryDirectory] plain.sp] has 0 control blocks, 1 is expected"

test deck-open-control {a control block that is not closed fails} -body {
    demod_noise::deck_circuit [write_deck open.sp "title\nR1 a 0 1k\n.control\nop\n"]
} -returnCodes error -match glob -result {*.control without .endc}

test deck-missing-include {an include that is not there fails} -body {
    demod_noise::deck_circuit [write_deck include.sp "title\n.include no_such.inc\n.control\nop\n.endc\n"]
} -returnCodes error -match glob -result {*no_such.inc is not there}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] plain.sp open.sp include.sp]
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
