# Netlist checks

namespace eval ::lubra::netlist {}

proc ::lubra::netlist::require_subckt {path cell} {
    set text [lubra::ReadFile $path netlist]

    # Match the keyword in any case and the cell name exactly
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
            return
        }
    }
    lubra::Refuse "netlist [lubra::Show $path] has no .subckt $cell line"
}
