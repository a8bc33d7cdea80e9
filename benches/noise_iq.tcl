#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl lockin.tcl]
source [file join $root tcl demod_noise.tcl]

set modulation 500e3
set cycles 32

proc fail {message} {
    puts stderr "noise_iq: $message"
    exit 1
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
    return $env($name)
}

# Drawn size of a demodulator capacitor, from its cell
proc drawn_size {instance} {
    global root
    set channel [open [file join $root cells demodulator.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$instance\\s+\\S+\\s+\\S+\\s+cap_cmim\\s+w=(\\S+)\\s+l=(\\S+)" $text -> width length]} {
        fail "no cap_cmim $instance in cells/demodulator.spice"
    }
    list $width $length
}

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set work [environment SIGNOFF_DIR]
set temperature [environment SIGNOFF_TEMP]

# DECK
# The circuit is the noise bench's own. The corner's parameters are repeated after it,
# because its .param defaults would otherwise override them.
if {[catch {demod_noise::deck_circuit [file join $root benches noise.sp]} circuit]} {
    fail $circuit
}
set channel [open $header r]
set corner_params [lsearch -all -inline -regexp [split [read $channel] \n] {^\s*\.param\s}]
close $channel
lassign [drawn_size XCS1] sample_width sample_length
lassign [drawn_size XCI1] integrate_width integrate_length

# The extraction flattens the sampling node's name, the schematic keeps it hierarchical
set channel [open $netlist r]
set sampling_node [expr {[regexp {\mxdemodulator_s1\M} [read $channel]] ? "xpixel0.xdemodulator_s1" : "xpixel0.xdemodulator.s1"}]
close $channel

set deck [file join $work noise_iq.sp]
set channel [open $deck w]
puts $channel "golockin-column: noise spectrum of bucket 1's sampling node for the demodulated noise estimate"
puts $channel ".include $header"
puts $channel ".include $netlist"
puts $channel $circuit
puts $channel [join $corner_params \n]
puts $channel "
* CAPACITOR PROBES
Vprobe probe 0 dc 0 ac 1
XCprobe_sample probe_sample 0 cap_cmim w=$sample_width l=$sample_length
XCprobe_integrate probe_integrate 0 cap_cmim w=$integrate_width l=$integrate_length
Vprobe_sample probe probe_sample 0
Vprobe_integrate probe probe_integrate 0

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vamp_v = v(xpixel0.vamp)
let vsum_v = v(xpixel0.vsum)
let iph_a = @iph0\[dc\]
echo vcm_v = \$&vcm_v
echo vamp_v = \$&vamp_v
echo vsum_v = \$&vsum_v
echo iph_a = \$&iph_a

let offset = max(abs(vamp_v - vcm_v), abs(vsum_v - vcm_v))
if offset < 0.03
  ac lin 1 500k 500k
  let transimpedance_ohm = mag(v(xpixel0.vamp))
  let sample_f = mag(i(vprobe_sample))/(2*pi*500e3)
  let integrate_f = mag(i(vprobe_integrate))/(2*pi*500e3)
  echo transimpedance_ohm = \$&transimpedance_ohm
  echo sample_f = \$&sample_f
  echo integrate_f = \$&integrate_f

  noise v($sampling_node) Iph0 dec 20 500 5g
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata sampling_noise.txt onoise_spectrum
else
  echo operating point not at the post-reset level, no noise spectrum
end
.endc
.end"
close $channel

# RUN
set log [file join $work noise_iq.log]
file delete -force [file join $work sampling_noise.txt]
cd $work
if {[catch {exec ngspice -b -o $log $deck 2> [file join $work noise_iq.stderr] < /dev/null} message]} {
    fail "ngspice failed ($message), see $log"
}
set channel [open $log r]
set text [read $channel]
close $channel
foreach line [split $text \n] {
    if {[regexp {^\s*Error\M} $line] || [string match "*Simulation interrupted*" $line]} {
        fail "ngspice reported: [string trim $line]"
    }
}
puts [string trim [join [lsearch -all -inline -regexp [split $text \n] {^\w+ = }] \n]]

# FIGURES
if {[catch {
    set record [lockin::read_log $log {vcm_v vamp_v vsum_v iph_a transimpedance_ohm sample_f integrate_f}]
    set spectrum [demod_noise::read_spectrum [file join $work sampling_noise.txt]]
    set result [demod_noise::estimate $spectrum [dict get $record transimpedance_ohm] $modulation \
        [dict get $record sample_f] [dict get $record integrate_f] $cycles $temperature]
} message]} {
    fail $message
}

set per_pct_mv [expr {[dict get $record transimpedance_ohm] * 0.01 * [dict get $record iph_a] * 1e3}]
puts "noise_iq: noise of I and of Q after $cycles cycles, a model estimate folded from the .noise spectrum of the sampling node"
puts [format "enbw_hz = %.6g" [dict get $result enbw_hz]]
puts [format "gain = %.6g" [dict get $result gain]]
puts [format "vamp_mv_per_pct = %.6g" $per_pct_mv]
puts [format "spot_fa_rthz = %.6g" [expr {[dict get $result spot_a_rthz] * 1e15}]]
puts [format "folding = %.6g" [dict get $result folding]]
puts [format "upper_decade_pct = %.6g" [expr {[dict get $result upper_share] * 100.0}]]
puts [format "channel_fa_rthz_model = %.6g" [expr {[dict get $result channel_a_rthz] * 1e15}]]
puts [format "ktc_fa_rthz_model = %.6g" [expr {[dict get $result ktc_a_rthz] * 1e15}]]
puts [format "in_fa_rthz_model = %.6g" [expr {[dict get $result total_a_rthz] * 1e15}]]
puts [format "channel_uv_rms_model = %.6g" [expr {sqrt([dict get $result channel_v2]) * 1e6}]]
puts [format "ktc_uv_rms_model = %.6g" [expr {sqrt([dict get $result ktc_v2]) * 1e6}]]
puts [format "vamp_uv_rms_model = %.6g" [expr {[dict get $result sampled_rms_v] * 1e6}]]
