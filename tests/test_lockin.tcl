source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $here .. tcl lockin.tcl]

# KNOWN SINUSOID
test iq-amplitude {amplitude is twice the bucket amplitude, not once or four times} -body {
    near [lockin::amplitude [lockin::iq [sinusoid 0.45 1.5e-3 30.0]]] 3.0e-3
} -result 1

test iq-phase {phase keeps its sign and I is not swapped with Q} -body {
    near [lockin::phase_deg [lockin::iq [sinusoid 0.45 1.5e-3 30.0]]] 30.0 1e-9
} -result 1

test iq-components {I = V4 - V2 and Q = V3 - V1} -body {
    lassign [lockin::iq {1.0 2.0 4.0 8.0}] i q
    list $i $q
} -result {6.0 3.0}

test iq-offset {a common offset cancels} -body {
    near [lockin::amplitude [lockin::iq [sinusoid 0.9 1e-3 -70.0]]] 2e-3
} -result 1

# WRAP
test wrap-values {wrap into (-180, 180]} -body {
    lmap angle {190 -180 180 540 -190 0 359} {lockin::wrap $angle}
} -result {-170.0 180.0 180.0 180.0 170.0 0.0 -1.0}

test phase-error-straddle {steps across the -180 degree cut read no error} -body {
    near [lockin::phase_error {170.0 -145.0 -100.0 -55.0}] 0.0 1e-9
} -result 1

test phase-error-straddle-miss {a 5 degree miss across the cut reads 5} -body {
    near [lockin::phase_error {170.0 -140.0 -100.0 -55.0}] 5.0 1e-9
} -result 1

# WORST IN BOTH ORDERS
test phase-error-first {the worst pixel early} -body {
    near [lockin::phase_error {0.0 48.0 90.0 135.0}] 3.0
} -result 1

test phase-error-last {the worst pixel last} -body {
    near [lockin::phase_error {0.0 45.0 90.0 131.0}] 4.0
} -result 1

test variation-orders {a high amplitude first or last gives the same spread} -body {
    list [near [lockin::variation_pct {1.1 1.0 1.0 1.0}] [expr {10.0 / 1.025}]] \
         [near [lockin::variation_pct {1.0 1.0 1.0 1.1}] [expr {10.0 / 1.025}]] \
         [near [lockin::variation_pct {0.9 1.0 1.0 1.0}] [expr {10.0 / 0.975}]]
} -result {1 1 1}

test neff-orders {unequal gains in both orders} -body {
    list [near [lockin::neff {1.0 2.0}] 1.8] [near [lockin::neff {2.0 1.0}] 1.8] [near [lockin::neff {1 1 1 1}] 4.0]
} -result {1 1 1}

# GAIN AND RESIDUAL
test gain-subtracts-vector {the unmodulated vector is subtracted before the length} -body {
    list [near [lockin::gain {3.0 4.0} {0.0 0.0} 1.0] 5.0] [near [lockin::gain {3.0 4.0} {1.0 0.0} 1.0] [expr {hypot(2.0, 4.0)}]] \
         [near [lockin::gain {3.0 4.0} {0.0 0.0} 2.0] 2.5]
} -result {1 1 1}

test residual-share {residual is the unmodulated share in percent} -body {
    near [lockin::residual_pct {3.0 4.0} {0.3 0.4}] 10.0
} -result 1

test power-per-pixel {both supplies count, signs aside} -body {
    near [lockin::power_uw {{-9.6e-6 1.2} {-2e-7 1.2}} 8] 1.47
} -result 1

# RECORDS
set names [list i_vdd i_logic supply_v logic_v]
for {set pixel 0} {$pixel < 8} {incr pixel} {
    lappend names {*}[lockin::bucket_names $pixel]
}

test record-good {a whole record reads} -body {
    dict size [lockin::read_log [file join $cases column_sinusoid.log] $names]
} -result 36

test record-missing {a missing reading fails} -body {
    lockin::read_log [file join $cases column_missing.log] $names
} -returnCodes error -match glob -result {*no value for v2_3}

test record-garbled {a garbled number fails} -body {
    lockin::read_log [file join $cases column_garbled.log] $names
} -returnCodes error -match glob -result {*garbled value for v1_2*}

test record-nan {nan fails} -body {
    lockin::read_log [file join $cases column_nan.log] $names
} -returnCodes error -match glob -result {*garbled value for v3_4*}

test record-absent-file {a log that is not there fails} -body {
    lockin::read_log [file join $cases no_such.log] $names
} -returnCodes error -match glob -result {*}

test zero-vector-phase {a zero vector has no phase} -body {
    lockin::phase_deg {0.0 0.0}
} -returnCodes error -result {phase of a zero vector}

# COLUMN POST
proc column_post {log} {
    global here
    set folder [file join [temporaryDirectory] column_post]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $here cases $log] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
    exec tclsh [file join $here .. tcl column_post.tcl] 1
}

test column-post-sinusoid {figures of a known column record} -body {
    set text [column_post column_sinusoid.log]
    regexp -line {^amp_mv_per_pct = (\S+)} $text -> amplitude
    regexp -line {^phase_error_deg = (\S+)} $text -> error
    regexp -line {^phase_var_pct = (\S+)} $text -> spread
    regexp -line {^power_uw_per_pixel = (\S+)} $text -> power
    list [near $amplitude 3.0 1e-5] [near $error 0.0 1e-5] [near $spread 0.0 1e-5] [near $power 1.47 1e-5]
} -result {1 1 1 1}

test column-post-frames {the judged frame and the first frame apart} -body {
    set text [column_post column_sinusoid.log]
    regexp -line {^unmodulated_residual_pct = (\S+)} $text -> residual
    regexp -line {^first_amp_mv_per_pct = (\S+)} $text -> first_amplitude
    regexp -line {^first_phase_error_deg = (\S+)} $text -> first_error
    regexp -line {^first_unmodulated_amp_mv = (\S+)} $text -> first_residual
    regexp -line {^first_power_uw_per_pixel = (\S+)} $text -> first_power
    list [near $residual [expr {100.0 * 0.04 / 3.0}] 1e-4] [near $first_amplitude 2.4 1e-5] \
        [near $first_error 0.0 1e-5] [near $first_residual 0.08 1e-5] [near $first_power 1.404 1e-5]
} -result {1 1 1 1 1}

test column-post-first-missing {the post fails on a missing first-frame reading} -body {
    column_post column_first_missing.log
} -returnCodes error -match glob -result {*no value for f1_2*}

test column-post-missing {the post fails on a missing reading} -body {
    column_post column_missing.log
} -returnCodes error -match glob -result {*no value for v2_3*}

test column-post-settling {largest change over the last 50 ns of a read} -body {
    set text [column_post column_sinusoid.log]
    regexp -line {^read_settling_uv = (\S+)} $text -> settling
    near $settling 12.0 1e-3
} -result 1

test column-post-settling-first {largest read settling when it comes first} -body {
    set text [column_post column_settling_first.log]
    regexp -line {^read_settling_uv = (\S+)} $text -> settling
    near $settling 9.0 1e-3
} -result 1

file delete -force [file join [temporaryDirectory] column_post]
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
