package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc sinusoid {offset amplitude phase} {
    global pi
    lmap bucket {1 2 3 4} {expr {$offset + $amplitude * cos(($phase + 90.0 * $bucket) * $pi / 180.0)}}
}
