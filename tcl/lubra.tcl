# lubra package

package require Tcl 8.6

namespace eval ::lubra {
    variable directory [file dirname [file normalize [info script]]]
}

# Throw a refusal
proc ::lubra::Refuse {text} {
    throw {LUBRA REFUSED} "lubra: $text"
}

# Quote a value for a one-line message
proc ::lubra::Show {value} {
    if {[regexp {^[^\s"\\]+$} $value]} {
        return $value
    }
    set map {\\ \\\\ \" \\\" \n \\n \r \\r \t \\t \v \\v \f \\f}
    return "\"[string map $map $value]\""
}

# Read a whole file or refuse
proc ::lubra::ReadFile {path what} {
    if {[catch {open $path r} channel options]} {
        Refuse "$what [Show $path] cannot be read: [lindex [dict get $options -errorcode] end]"
    }
    set code [catch {read $channel} text options]
    close $channel
    if {$code != 0} {
        Refuse "$what [Show $path] cannot be read: [lindex [dict get $options -errorcode] end]"
    }
    return $text
}

# Run the build script of a Magic batch job, print a refusal or failure as one line
# and leave with its status
proc ::lubra::Build {script} {
    if {[catch {uplevel #0 $script} message options]} {
        if {[dict get $options -errorcode] eq {LUBRA REFUSED} || [string match "lubra: *" $message]} {
            puts stderr [lindex [split $message \n] 0]
        } else {
            puts stderr "lubra: build failed: [lindex [split $message \n] 0]"
        }
        exit 1
    }
    quit -noprompt
}

# Source the parts
apply {{directory} {
    foreach part {case validate pattern netlist symbol gencell ring mirror pair cmim rppd channel rows schematic measure check} {
        set path [file join $directory $part.tcl]
        if {[file exists $path]} {
            uplevel #0 [list source $path]
        }
    }
}} $::lubra::directory

package provide lubra 0.1
