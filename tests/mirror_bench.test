# Mirror bench measurements

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass skip error} {*}$argv
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Run the bench on the behavioural stand-ins with one parameter line
proc run_bench {parameters {standins {}}} {
    global here root
    set in [open [file join $root benches mirror.sp]]
    set deck [string map {{{vdd}} 3.3} [read $in]]
    close $in
    set include [expr {$standins eq {} ? [file join $here cases mirror_bench standins.sp] : $standins}]
    set deck [string map [list "\n.control" "\n.include $include\n$parameters\n.control"] $deck]
    set path [makeFile $deck mirror_bench.sp]
    set code [catch {exec ngspice -b $path 2>@1} output]
    removeFile mirror_bench.sp
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(ratio_error_pct|sink_drift_pct) = (\S+)$} $line -> name value]} {
            lappend figures $name [format %.3f $value]
        }
    }
    list $code $figures
}

test mirror-bench-1.1 {ratio error just past and just inside 2 % in both signs, at 100 uA and 25 uA} {
    lindex [run_bench {.param slope=0 low=0 high=0}] 1
} {ratio_error_pct 2.100 ratio_error_pct 2.100 ratio_error_pct 1.900 ratio_error_pct 1.900 ratio_error_pct 2.100 ratio_error_pct 2.100 ratio_error_pct 1.900 ratio_error_pct 1.900 ratio_error_pct 0.000 sink_drift_pct 0.000 sink_drift_pct 0.000 sink_drift_pct 0.000 sink_drift_pct 0.000 sink_drift_pct 0.000}

test mirror-bench-1.2 {drift of a linear output, 5.1 % at both ends} {
    lrange [lindex [run_bench {.param slope=0.0408 low=0 high=0}] 1] 18 19
} {sink_drift_pct 5.100}

test mirror-bench-1.3 {drift of a linear output, 4.9 % at both ends} {
    lrange [lindex [run_bench {.param slope=0.0392 low=0 high=0}] 1] 18 19
} {sink_drift_pct 4.900}

# Worst point first, then last, in the sweep
test mirror-bench-1.4 {droop only at the first point of the sweep} {
    lrange [lindex [run_bench {.param slope=0 low=0.085 high=0}] 1] 20 21
} {sink_drift_pct 5.100}

test mirror-bench-1.5 {droop only at the last point of the sweep} {
    lrange [lindex [run_bench {.param slope=0 low=0 high=0.1275}] 1] 22 23
} {sink_drift_pct 5.100}

test mirror-bench-1.6 {drift of both sink-group outputs, 5.1 % and 4.9 % at both ends} {
    list [lrange [lindex [run_bench {.param slope=0.0408 low=0 high=0}] 1] 24 27] \
        [lrange [lindex [run_bench {.param slope=0.0392 low=0 high=0}] 1] 24 27]
} {{sink_drift_pct 5.100 sink_drift_pct 5.100} {sink_drift_pct 4.900 sink_drift_pct 4.900}}

test mirror-bench-2.1 {a missing cell fails the run and prints no figure} {
    set path [makeFile {* no cells here} empty.sp]
    set result [run_bench {} $path]
    removeFile empty.sp
    list [lindex $result 0] [lindex $result 1]
} {1 {}}

cleanupTests
