# Case file reader

namespace eval ::lubra::case {}

proc ::lubra::case::read {path} {
    set shown [lubra::Show $path]
    set text [lubra::ReadFile $path "case file"]

    # Drop comment lines
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]

    # Parse as a list, never as a script
    if {![string is list $text] || [llength $text] != 2} {
        lubra::Refuse "case file $shown is not one command of a generator name and a dict"
    }
    lassign $text generator parameters
    if {![dict exists $::lubra::generators $generator]} {
        lubra::Refuse "case file $shown names generator [lubra::Show $generator], which is not known"
    }
    if {![string is list $parameters] || [llength $parameters] % 2} {
        lubra::Refuse "case file $shown has a dict of odd length or a broken list"
    }
    return [list $generator $parameters]
}
