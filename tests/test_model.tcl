source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $here .. benches model.tcl]

# Writes the readings of frames z, u and m into a file of the temporary folder, named as
# the model testbench names them unless a format is given; an empty frame is left out
proc frames_log {first unmodulated modulated {name %s0_%d}} {
    set path [file join [temporaryDirectory] model_frames.log]
    set channel [open $path w]
    foreach prefix {z u m} readings [list $first $unmodulated $modulated] {
        foreach value $readings bucket {1 2 3 4} {
            if {$value eq ""} {
                continue
            }
            puts $channel [format "$name = %.9e" $prefix $bucket $value]
        }
    }
    close $channel
    return $path
}

# NUMBERS
test number-suffixes {SPICE scale suffixes} -body {
    list [near [model::spice_number 2.5f] 2.5e-15] [near [model::spice_number 3meg] 3e6] \
         [near [model::spice_number 500a] 5e-16] [near [model::spice_number 1e-15] 1e-15] \
         [near [model::spice_number 4M] 4e-3]
} -result {1 1 1 1 1}

test number-garbled {a garbled value fails} -body {
    model::spice_number 2.x5f
} -returnCodes error -result {not a SPICE number: '2.x5f'}

# WIRE LOADS
test wire-loads-sums {couplings among the nets stay couplings, the rest goes to ground} -body {
    set loads [model::wire_loads [file join $cases model_caps.spice] pixel {pd vpr vsum vamp}]
    list [near [dict get $loads vpr] 10e-15] [near [dict get $loads {vpr vsum}] 3e-15] \
         [near [dict get $loads vamp] 4.5e-15] [near [dict get $loads {vamp vpr}] 0.5e-15] \
         [near [dict get $loads pd] 0.25e-15] [near [dict get $loads vsum] 0.0]
} -result {1 1 1 1 1 1}

test wire-loads-narrow {a coupling to a net not asked for goes to ground} -body {
    set loads [model::wire_loads [file join $cases model_caps.spice] pixel {vpr vamp}]
    list [near [dict get $loads vpr] 13e-15] [near [dict get $loads {vamp vpr}] 0.5e-15] [dict size $loads]
} -result {1 1 3}

test wire-lines {capacitors with renamed nodes} -body {
    set loads [model::wire_loads [file join $cases model_caps.spice] pixel {vpr vamp}]
    model::wire_lines $loads {vpr vpr_loop vamp vamp_loop} l
} -result "Cl0 vamp_loop 0 4.5e-15\nCl1 vamp_loop vpr_loop 5e-16\nCl2 vpr_loop 0 1.3e-14"

test wire-loads-missing-net {a net that the extraction does not name fails} -body {
    model::wire_loads [file join $cases model_caps.spice] pixel {vpr b1}
} -returnCodes error -match glob -result {*no capacitance on net b1}

test wire-loads-missing-cell {a netlist without the cell fails} -body {
    model::wire_loads [file join $cases model_caps.spice] column {vpr}
} -returnCodes error -match glob -result {*holds no subcircuit column}

test wire-loads-garbled {a garbled capacitor value fails} -body {
    model::wire_loads [file join $cases model_caps_garbled.spice] pixel {vpr vsum}
} -returnCodes error -result {not a SPICE number: '2.x5f'}

test wire-loads-open {a cell with no .ends fails} -body {
    model::wire_loads [file join $cases model_caps_open.spice] pixel {vpr vsum}
} -returnCodes error -match glob -result {*has no .ends}

# FIRST-ORDER FIT
# 2 / (1 + j f / 1 MHz) at 500 kHz reads 1.78885 at -26.565 degrees.
test first-order-known {gain and pole of a known pole} -body {
    set fit [model::first_order [expr {2.0 / sqrt(1.25)}] [expr {-atan(0.5) * 180.0 / $pi}] 5e5]
    list [near [dict get $fit gain] 2.0 1e-9] [near [dict get $fit pole_hz] 1e6 1e-9]
} -result {1 1}

test first-order-inverting {an inverting block is fitted from 180 degrees, on either side of the cut} -body {
    set lag [expr {atan(0.5) * 180.0 / $pi}]
    set below [model::first_order 1.0 [expr {-180.0 - $lag}] 5e5 1]
    set above [model::first_order 1.0 [expr {180.0 - $lag}] 5e5 1]
    list [near [dict get $below pole_hz] 1e6] [near [dict get $above pole_hz] 1e6] \
         [near [dict get $below gain] [expr {sqrt(1.25)}]]
} -result {1 1 1}

test first-order-lead {a phase lead has no first-order fit} -body {
    model::first_order 1.0 26.565 5e5
} -returnCodes error -match glob -result {*no first-order fit}

test first-order-sign {an inverting phase read as non-inverting fails} -body {
    model::first_order 4.6 -199.6 5e5
} -returnCodes error -match glob -result {*no first-order fit}

test first-order-garbled {a magnitude that is not a number fails} -body {
    model::first_order nan -20.0 5e5
} -returnCodes error -match glob -result {magnitude is not a number*}

# BUCKET
# A track that leaves 13% of the step and a switch that adds -1 mV to both buckets
test track-known {settle of a known track, the switch's charge cancelled} -body {
    near [model::track_settle 0.500 0.510 [expr {0.500 + 0.13 * 0.010 - 0.001}] \
                              0.501 0.491 [expr {0.501 - 0.13 * 0.010 - 0.001}]] 0.87 1e-9
} -result 1

test track-order {bucket 2 above and bucket 1 below gives the same settle} -body {
    near [model::track_settle 0.500 0.490 [expr {0.500 - 0.13 * 0.010 - 0.001}] \
                              0.500 0.510 [expr {0.500 + 0.13 * 0.010 - 0.001}]] 0.87 1e-9
} -result 1

test track-no-step {a run with no step between the buckets fails} -body {
    model::track_settle 0.5 0.51 0.5 0.5 0.51 0.5
} -returnCodes error -match glob -result {*no step*}

test track-growing {a step that grows over the track fails} -body {
    model::track_settle 0.5 0.51 0.53 0.5 0.49 0.47
} -returnCodes error -match glob -result {*outside*}

test alpha-known {one share of a known ratio, the switch's charge cancelled} -body {
    set alpha [expr {1.0 / 16.0}]
    near [model::alpha 0.540 0.530 [expr {0.530 + $alpha * 0.010 + 2e-4}] \
                       0.520 0.530 [expr {0.530 - $alpha * 0.010 + 2e-4}]] $alpha 1e-9
} -result 1

test alpha-double {twice the share reads twice the ratio} -body {
    near [model::alpha 0.540 0.530 [expr {0.530 + 0.125 * 0.010}] \
                       0.520 0.530 [expr {0.530 - 0.125 * 0.010}]] 0.125 1e-9
} -result 1

test alpha-garbled {a reading that is not a number fails} -body {
    model::alpha 0.540 0.530 {} 0.520 0.530 0.529
} -returnCodes error -match glob -result {end_3 is not a number*}

# READOUT
test read-known {gain and offset of a known follower} -body {
    set fit [model::read_fit 0.543 0.533 0.523 [expr {0.879 + 0.98 * 0.010}] 0.879 [expr {0.879 - 0.98 * 0.010}]]
    list [near [dict get $fit gain] 0.98] [near [dict get $fit offset] 0.346]
} -result {1 1}

test read-swapped {readings in the wrong order give a negative gain and fail} -body {
    model::read_fit 0.543 0.533 0.523 0.8692 0.879 0.8888
} -returnCodes error -match glob -result {*outside*}

# GAIN AND ERROR
test gain-known {twice the bucket amplitude per percent, in mV} -body {
    near [model::gain_mv [sinusoid 0.879 0.0 0.0] [sinusoid 0.879 1.2e-3 30.0] 1.0] 2.4 1e-9
} -result 1

test gain-subtracts {the unmodulated vector is subtracted, not its length} -body {
    near [model::gain_mv [sinusoid 0.879 0.1e-3 30.0] [sinusoid 0.879 1.3e-3 30.0] 1.0] 2.4 1e-9
} -result 1

test gain-opposite {an unmodulated vector opposite the signal adds} -body {
    near [model::gain_mv [sinusoid 0.879 0.1e-3 210.0] [sinusoid 0.879 1.1e-3 30.0] 1.0] 2.4 1e-9
} -result 1

test gain-short-frame {a frame of three readings fails} -body {
    model::gain_mv {0.879 0.879 0.879} [sinusoid 0.879 1.2e-3 30.0] 1.0
} -returnCodes error -match glob -result {*four bucket readings*}

test error-known {error against the transistors, in both orders} -body {
    list [near [model::error_pct 2.45 2.5] 2.0] [near [model::error_pct 2.5 2.45] [expr {5.0 / 2.45}]] \
         [near [model::error_pct 5.0 2.5] 100.0]
} -result {1 1 1}

test error-zero {no transistor amplitude fails} -body {
    model::error_pct 2.45 0.0
} -returnCodes error -match glob -result {*not positive*}

# RECORDS
test frames-known {readings of the model testbench give the known gain} -body {
    set gains [model::frame_gains [frames_log [sinusoid 0.879 0.0 0.0] [sinusoid 0.879 0.0 0.0] \
                                              [sinusoid 0.8785 1.2e-3 -150.0]] %s0_%d 1.0]
    list [near [dict get $gains gain_mv] 2.4 1e-6] [near [dict get $gains first_gain_mv] 2.4 1e-6] \
         [near [dict get $gains unmodulated_mv] 0.0]
} -result {1 1 1}

test frames-judged {the judged gain is taken against frame u, the first gain against frame z} -body {
    set gains [model::frame_gains [frames_log [sinusoid 0.879 0.3e-3 30.0] [sinusoid 0.879 0.1e-3 30.0] \
                                              [sinusoid 0.8785 1.3e-3 30.0]] %s0_%d 1.0]
    list [near [dict get $gains gain_mv] 2.4 1e-6] [near [dict get $gains first_gain_mv] 2.0 1e-6] \
         [near [dict get $gains unmodulated_mv] 0.2 1e-6] [near [dict get $gains first_unmodulated_mv] 0.6 1e-6]
} -result {1 1 1 1}

test frames-pixel {readings named as the transistor pixel's log names them} -body {
    set gains [model::frame_gains [frames_log [sinusoid 0.879 0.0 0.0] [sinusoid 0.879 0.1e-3 210.0] \
                                              [sinusoid 0.879 1.1e-3 30.0] {%s_%d             }] %s_%d 1.0]
    near [dict get $gains gain_mv] 2.4 1e-6
} -result 1

test frames-garbled {a garbled model reading fails} -body {
    model::frame_gains [file join $cases model_frames_garbled.log] %s0_%d 1.0
} -returnCodes error -match glob -result {*garbled value for m0_3*}

test frames-missing {a missing model reading fails} -body {
    model::frame_gains [file join $cases model_frames_missing.log] %s0_%d 1.0
} -returnCodes error -match glob -result {*no value for m0_2}

test frames-first-missing {a log without the first frame fails} -body {
    model::frame_gains [frames_log {} [sinusoid 0.879 0.0 0.0] [sinusoid 0.8785 1.2e-3 -150.0]] %s0_%d 1.0
} -returnCodes error -match glob -result {*no value for z0_1}

test log-timestep {a transient that stopped fails although a reading was printed} -body {
    model::check_log [file join $cases model_timestep.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-meas-failed {a measurement that failed fails the run} -body {
    model::check_log [file join $cases model_meas_failed.log]
} -returnCodes error -match glob -result {*loop_500k*failed!*}

test log-clean {a log with warnings only passes} -body {
    model::check_log [file join $cases model_clean.log]
} -result {}

test deck-unsubstituted {a template token left without a value fails} -body {
    model::write_deck model_read.sp [file join [temporaryDirectory] read.sp] {@HEADER@ h.spice @NETLIST@ n.spice}
} -returnCodes error -match glob -result {model_read.sp: nothing substituted for @*@}

file delete -force [file join [temporaryDirectory] model_frames.log] [file join [temporaryDirectory] read.sp]
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "tcl model: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
