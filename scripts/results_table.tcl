# Datasheet results table
#
# Usage: tclsh scripts/results_table.tcl OUTPUT CONFIG RUN ?CONFIG RUN ...?
# CONFIG is a configuration (signoff/ardivo.toml) and RUN its folder from
# signoff run (build/signoff/ardivo), whose spec/values.csv is read.

namespace eval results {}

# Rows of a configuration and its includes, as a dict by row name
proc results::read_rows {path {seen {}}} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set current {}
    set includes {}
    set section {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> section]} {
            if {[dict size $current]} {
                lappend rows $current
            }
            set current {}
            if {$section eq "spec"} {
                set current {kind spec}
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$section eq {} && $key eq "include"} {
            set includes [regexp -all -inline {[^\s\[\]",]+} $value]
        }
        if {$section ne "spec"} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {$key in {min max samples} && ![string is double -strict $value]} {
            error "$path line $number gives $key the value $value"
        }
        dict set current $key $value
    }
    if {[dict size $current]} {
        lappend rows $current
    }

    set result {}
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "$path has a row without a name or figure"
        }
        dict set result [dict get $row name] $row
    }
    foreach include $includes {
        if {$include in $seen} {
            continue
        }
        lappend seen $include
        set result [dict merge $result [read_rows $include $seen]]
    }
    return $result
}

# Split one CSV line of plain or quoted fields
proc results::csv_fields {line} {
    set fields {}
    while {1} {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field separator rest]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $line -> field separator rest]} {
            lappend fields $field
        } else {
            error "unreadable field in '$line'"
        }
        if {$separator eq {}} {
            break
        }
        set line $rest
    }
    return $fields
}

# Values of a run as a list of row, where, value, unit and netlist
proc results::read_values {path} {
    if {![file readable $path]} {
        error "no values file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path line $number is not a row, place, number, unit and netlist"
        }
        lappend values $fields
    }
    return $values
}

# Margin of a value to the row's limits, negative when it fails
proc results::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {$margins eq {}} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Worst, mean and sigma of a row's samples
proc results::statistics {row values} {
    set count [llength $values]
    set worst [lindex $values 0]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {[margin $row $value] < [margin $row $worst]} {
            set worst $value
        }
    }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + pow($value - $mean, 2)}]
    }
    set sigma [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]
    return [list $worst $mean $sigma]
}

# Source of a figure as the datasheet names it
# signoff calls a run with any schematic cell a schematic one, so the
# bench's own netlist says whether the drawn array was extracted.
proc results::source {row netlist run} {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {[string match model* $bench]} {
        return model
    }
    set found [glob -nocomplain [file join $run spec $bench * cells.spice]]
    foreach cells $found {
        set channel [open $cells r]
        set text [read $channel]
        close $channel
        if {[string match "*extracted by Magic*" $text]} {
            return "schematic, extracted array"
        }
    }
    if {$netlist eq "layout" && $found eq {}} {
        return "extracted layout"
    }
    return schematic
}

# Limits of a row in words
proc results::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "≥ [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "≤ [dict get $row max]"
    }
    return [join $parts ", "]
}

# Table lines of one configuration's run
proc results::table {config run} {
    set rows [read_rows $config]
    set values [read_values [file join $run spec values.csv]]

    # Group each row's values by corner, samples apart from plain runs
    foreach entry $values {
        lassign $entry name where value unit netlist
        if {![dict exists $rows $name]} {
            error "$run gives a value for $name, which $config has no row for"
        }
        set corner [lindex [split $where " ,"] 0]
        if {[regexp {sample} $where] && ![regexp {of \d+ samples} $where]} {
            set numbers {}
            if {[info exists samples] && [dict exists $samples $name $corner]} {
                set numbers [dict get $samples $name $corner]
            }
            dict set samples $name $corner [linsert $numbers end $value]
        } elseif {[regexp {, (mean|sigma|3sigma|sigma/mean) of (\d+) samples} $where -> statistic]} {
            dict lappend plain $name [list $corner "$statistic of samples" $value $netlist]
        } else {
            dict lappend plain $name [list $corner {} $value $netlist]
        }
        dict set netlists $name $netlist
    }

    set lines {}
    foreach name [dict keys $rows] {
        set row [dict get $rows $name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : {}}]
        set label $name
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            append label " (stretch)"
        }
        if {![info exists netlists] || ![dict exists $netlists $name]} {
            lappend lines [list $label [limit $row] $unit "" "not run" "" "" "" ""]
            continue
        }
        set from [source $row [dict get $netlists $name] $run]
        if {[info exists plain] && [dict exists $plain $name]} {
            foreach entry [dict get $plain $name] {
                lassign $entry corner note value
                lappend lines [list $label [limit $row] $unit $corner $from [format %.5g $value] "" "" $note]
            }
        }
        if {[info exists samples] && [dict exists $samples $name]} {
            foreach {corner numbers} [dict get $samples $name] {
                lassign [statistics $row $numbers] worst mean sigma
                lappend lines [list $label [limit $row] $unit $corner $from [format %.5g $worst] \
                    [format %.5g $mean] [format %.3g $sigma] "[llength $numbers] samples"]
            }
        }
    }
    return $lines
}

# Write the tables as reStructuredText
proc results::write {path sections} {
    set channel [open $path w]
    puts $channel ".. Generated by scripts/results_table.tcl from signoff's values.csv files. Do not edit."
    puts $channel ""
    puts $channel "Results"
    puts $channel "======="
    foreach {title lines} $sections {
        puts $channel ""
        puts $channel ".. list-table:: $title"
        puts $channel "   :header-rows: 1"
        puts $channel ""
        set header {Row Limit Unit Corner Source "Value or worst" Mean Sigma Note}
        foreach line [linsert $lines 0 $header] {
            set first 1
            foreach cell $line {
                puts $channel [string trimright [format "   %s %s" [expr {$first ? "* -" : "  -"}] $cell]]
                set first 0
            }
        }
    }
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] % 2 == 0} {
        puts stderr "usage: tclsh scripts/results_table.tcl OUTPUT CONFIG RUN ?CONFIG RUN ...?"
        exit 2
    }
    set output [lindex $argv 0]
    if {[catch {
        set sections {}
        foreach {config run} [lrange $argv 1 end] {
            puts "results_table: reading $run against $config"
            set lines [results::table $config $run]
            lappend sections "[file rootname [file tail $config]], run [file normalize $run]" $lines
        }
        file mkdir [file dirname $output]
        results::write $output $sections
    } message]} {
        puts stderr "results_table: $message"
        exit 1
    }
    puts "results_table: wrote $output"
}
