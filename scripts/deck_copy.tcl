# Subcircuit copies in benches

namespace eval deck_copy {}

# Join continuation lines and drop comments and inline $ comments
proc deck_copy::statements {text} {
    set statements {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "a continuation line opens the text"
            }
            lset statements end "[lindex $statements end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend statements $line
    }
    return $statements
}

# Element lines of one subcircuit, with its ground port renamed to 0
proc deck_copy::subcircuit {text name ground} {
    set body {}
    set inside 0
    foreach statement [statements $text] {
        set words [regexp -all -inline {\S+} [string tolower $statement]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return $body
        }
        if {$inside} {
            lappend body [lmap word $words {expr {$word eq $ground ? "0" : $word}}]
        }
    }
    error "no complete subcircuit $name"
}

# Compare a subcircuit with its copy in a deck
# Each element of the subcircuit must stand in the deck with the same nodes
# and values, except the renames given, which apply to that element alone.
proc deck_copy::compare {cell_text name ground deck_text renames} {
    set deck [dict create]
    foreach statement [statements $deck_text] {
        set words [regexp -all -inline {\S+} [string tolower $statement]]
        dict set deck [lindex $words 0] $words
    }
    set body [subcircuit $cell_text $name $ground]
    if {![llength $body]} {
        error "subcircuit $name is empty"
    }
    set differences {}
    foreach element $body {
        set label [lindex $element 0]
        if {[dict exists $renames $label]} {
            set element [lmap word $element {
                expr {[dict exists $renames $label $word] ? [dict get $renames $label $word] : $word}
            }]
        }
        if {![dict exists $deck $label]} {
            lappend differences "$label is missing from the deck"
        } elseif {[dict get $deck $label] ne $element} {
            lappend differences "$label reads \"[dict get $deck $label]\" in the deck against \"$element\""
        }
    }
    return $differences
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/deck_copy.tcl cells/integrator.spice benches/loop.sp"
        exit 1
    }
    if {[catch {
        lassign $argv cell_path deck_path
        foreach path $argv {
            set channel [open $path]
            set text($path) [read $channel]
            close $channel
        }
        set renames [dict create xota [dict create outp amp_outp outn amp_outn]]
        set differences [deck_copy::compare $text($cell_path) integrator vss $text($deck_path) $renames]
    } message]} {
        puts stderr "deck_copy: $message"
        exit 1
    }
    foreach difference $differences {
        puts "deck_copy: $difference"
    }
    if {[llength $differences]} {
        exit 1
    }
    puts "deck_copy: $deck_path holds every element of the integrator cell"
}
