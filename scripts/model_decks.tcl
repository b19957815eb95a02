# Block decks of the model benches

namespace eval decks {
    variable period 325.52e-9
    variable half 162.76e-9
}

# Title and includes of a deck run in the bench's own folder
proc decks::head {title root} {
    set text "* $title\n\n"
    append text ".include $::env(SIGNOFF_HEADER)\n"
    append text ".include $::env(SIGNOFF_NETLIST)\n"
    foreach cell {damping cmfb integrator} {
        append text ".include [file join $root cells $cell.spice]\n"
    }
    return $text
}

# Supply, references and the phases as plain pulses, as in the noise bench
proc decks::sources {} {
    return {
.param period=325.52n half=162.76n

* supply and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_source 0 1.3
vrefn_source vrefn_source 0 0.5
vcm_source vcm_source 0 0.9
rrefp vrefp_source vrefp 2
rrefn vrefn_source vrefn 2
rcm vcm_source vcm 2

* phases, clock high is phi2, starting in phi1
vphase_p2 p2_source 0 pulse(0 {vdd} {half+2n} 0.3n 0.3n {half-2.3n} {period})
vphase_p2b p2b_source 0 pulse({vdd} 0 {half+2n} 0.3n 0.3n {half-2.3n} {period})
vphase_p2d p2d_source 0 pulse(0 {vdd} {half+3.5n} 0.3n 0.3n {half-2.3n} {period})
vphase_p2db p2db_source 0 pulse({vdd} 0 {half+3.5n} 0.3n 0.3n {half-2.3n} {period})
vphase_p1 p1_source 0 pulse({vdd} 0 {half-1.5n} 0.3n 0.3n {half+4.7n} {period})
vphase_p1b p1b_source 0 pulse(0 {vdd} {half-1.5n} 0.3n 0.3n {half+4.7n} {period})
vphase_p1d p1d_source 0 pulse({vdd} 0 {half} 0.3n 0.3n {half+4.7n} {period})
vphase_p1db p1db_source 0 pulse(0 {vdd} {half} 0.3n 0.3n {half+4.7n} {period})
rphase_p1 p1_source p1 50
cphase_p1 p1 0 60f
rphase_p1b p1b_source p1b 50
cphase_p1b p1b 0 60f
rphase_p1d p1d_source p1d 50
cphase_p1d p1d 0 60f
rphase_p1db p1db_source p1db 50
cphase_p1db p1db 0 60f
rphase_p2 p2_source p2 50
cphase_p2 p2 0 60f
rphase_p2b p2b_source p2b 50
cphase_p2b p2b 0 60f
rphase_p2d p2d_source p2d 50
cphase_p2d p2d 0 60f
rphase_p2db p2db_source p2db 50
cphase_p2db p2db 0 60f
}
}

# PWL of one element's bit, one value a cycle
# A bit for cycle j is set in the gap after the delayed sample phase falls in
# cycle j - 1, when every bottom-plate switch is off, so the change makes no
# glitch and the sample phase of cycle j holds it.
proc decks::bit_pwl {bits} {
    variable period
    variable half
    set points [list 0 [lindex $bits 0]]
    set previous [lindex $bits 0]
    for {set cycle 1} {$cycle < [llength $bits]} {incr cycle} {
        set bit [lindex $bits $cycle]
        if {$bit != $previous} {
            set edge [expr {($cycle - 1) * $period + $half + 1.8e-9}]
            lappend points [format %.5e $edge] $previous [format %.5e [expr {$edge + 0.2e-9}]] $bit
            set previous $bit
        }
    }
    lappend points 1 $previous
    return "pwl([join $points { }])"
}

# Element gates from bit sources, each through 50 Ohm and its wire load
proc decks::element_gates {patterns} {
    set text "\n* element gates\n"
    append text "bgate_or gate_or_source 0 v=max(v(p1d_source), v(p2d_source))\n"
    for {set k 0} {$k < 8} {incr k} {
        set bit "bit$k"
        append text "vbit$k $bit 0 [bit_pwl [lindex $patterns $k]]\n"
        append text "brefp_p_b$k refp_p_b${k}_source 0 v=v($bit)*v(p1db_source) + (1-v($bit))*v(vdd)\n"
        append text "brefn_p$k refn_p${k}_source 0 v=v($bit)*v(p2d_source) + (1-v($bit))*v(gate_or_source)\n"
        append text "brefp_n_b$k refp_n_b${k}_source 0 v=v($bit)*v(vdd) + (1-v($bit))*v(p1db_source)\n"
        append text "brefn_n$k refn_n${k}_source 0 v=v($bit)*v(gate_or_source) + (1-v($bit))*v(p2d_source)\n"
        foreach gate [list refp_p_b$k refn_p$k refp_n_b$k refn_n$k] {
            append text "r$gate ${gate}_source $gate 50\n"
            append text "c$gate $gate 0 60f\n"
        }
    }
    return $text
}

# Array instance on given summing nodes
proc decks::array {name sump sumn} {
    set ports {}
    for {set k 0} {$k < 8} {incr k} {
        lappend ports refp_p_b$k refn_p$k refp_n_b$k refn_n$k
    }
    return "$name [join $ports { }] p1 p2 vrefp vrefn $sump $sumn vdd 0 dac_array\n"
}

# Element gates from bit sources, each with a source in series for AC stimulus
proc decks::stimulus_gates {} {
    set text "\n* element gates\n"
    append text "bgate_or gate_or_source 0 v=max(v(p1d_source), v(p2d_source))\n"
    for {set k 0} {$k < 8} {incr k} {
        set bit "bit$k"
        append text "vbit$k $bit 0 pwl(0 0 1 0)\n"
        append text "brefp_p_b$k refp_p_b${k}_logic 0 v=v($bit)*v(p1db_source) + (1-v($bit))*v(vdd)\n"
        append text "brefn_p$k refn_p${k}_logic 0 v=v($bit)*v(p2d_source) + (1-v($bit))*v(gate_or_source)\n"
        append text "brefp_n_b$k refp_n_b${k}_logic 0 v=v($bit)*v(vdd) + (1-v($bit))*v(p1db_source)\n"
        append text "brefn_n$k refn_n${k}_logic 0 v=v($bit)*v(gate_or_source) + (1-v($bit))*v(p2d_source)\n"
        foreach gate [list refp_p_b$k refn_p$k refp_n_b$k refn_n$k] {
            append text "vstimulus_$gate ${gate}_source ${gate}_logic dc 0 ac 0\n"
            append text "r$gate ${gate}_source $gate 50\n"
            append text "c$gate $gate 0 60f\n"
        }
    }
    return $text
}

# Frozen phase levels for the AC runs
# The transfer configuration closes the summing switches, and the sample
# configuration is the same with the top-plate phases swapped, so the
# difference of the two is what reaches the summing node through the top
# plates. A set element's bottom plate stays on VREFP because the delayed
# sample phase is held high.
proc decks::frozen_phases {top} {
    set levels [expr {$top eq "transfer" ? {p1 0 p2 1} : {p1 1 p2 0}}]
    lappend levels p1d 1 p2d 0
    set text ""
    foreach {phase high} $levels {
        set level [expr {$high ? "\$supply" : 0}]
        set inverse [expr {$high ? 0 : "\$supply"}]
        append text "alter vphase_$phase dc = $level\nalter vphase_${phase}b dc = $inverse\n"
    }
    return $text
}

# Element weights with the summing nodes held
# An element's weight is the charge that its top plates deliver when its bit
# is set. The linear part comes from AC runs of the frozen array: the summing
# current with element k set less that with every bit at 0, VREFP and the
# element's own gate lines stepped as the bit steps them, in the transfer
# configuration less the sample configuration. That keeps each top plate's
# coupling to its own gate lines (0.045 to 0.087 fF a unit) and drops what
# the bottom plates and gate lines couple straight into the summing tracks,
# which the next cycle takes back.
# The rest is the reset switch's charge, which splits differently when the
# PMOS holds the bottom plate on VREFP and leaves every unit 0.17 fF (tt) to
# 0.34 fF (ff_hot) smaller. Single-transfer transients from their own
# operating points, every bit at 0 and then at 1, give the charge of all
# eight elements, and each unit takes an eighth of its difference from the AC
# sum. Each window ends with the gates and bottom plates back at their start.
# CD comes from the integrator decks' own instances, not from here.
proc decks::capacitance {root} {
    variable period
    set stop [expr {1.25 * $period}]
    set frequency 10e3
    set text [head "Element weights" $root]
    append text [sources]
    append text [stimulus_gates]
    append text "\n* summing nodes held by the bench\n"
    append text "vsump sump 0 0.3\nvsumn sumn 0 0.3\n"
    append text [array xarray sump sumn]
    append text "\n* The bench's reltol scatters the transfer charges by 0.05 to 0.1 %, and 1e-6 leaves\n"
    append text "* the eight-element charge within 0.01 fC of 1e-7.\n"
    append text ".options reltol=1e-6\n"
    append text "\n.control\nset num_threads=1\nset numdgt=12\nsave i(vsump) i(vsumn) vdd\n"

    # Transfer charges of every element at once
    foreach {run bit} {0 0 1 1} {
        append text "\n* every bit at $bit\n"
        for {set k 0} {$k < 8} {incr k} {
            append text "alter @vbit$k\[pwl\] = \[ 0 $bit 1 $bit \]\n"
        }
        append text [format "tran 0.1n %.5e 0 0.5n\n" [expr {$stop + 1e-9}]]
        foreach side {p n} {
            append text "let charge = 1e30\n"
            append text [format "meas tran charge integ i(vsum%s) from=0 to=%.5e\n" $side $stop]
            append text "if charge < 1e29\n  let charge_${side}_$run = charge\n  print charge_${side}_$run\nend\n"
        }
    }

    # AC runs of the frozen array
    append text "\n* frozen runs, stimulus as the bit steps\n"
    append text "op\nlet supply_level = v(vdd)\nset supply = \"\$&supply_level\"\nalter vrefp_source ac = 0.8\n"
    set runs {}
    lappend runs none {}
    for {set k 0} {$k < 8} {incr k} {
        lappend runs $k $k
    }
    foreach {name element} $runs {
        append text "\n* element $name\n"
        for {set k 0} {$k < 8} {incr k} {
            set bit [expr {$k eq $element ? 1 : 0}]
            append text "alter @vbit$k\[pwl\] = \[ 0 $bit 1 $bit \]\n"
        }
        if {$element ne {}} {
            append text "alter vstimulus_refp_p_b$element ac = -\$supply\n"
            append text "alter vstimulus_refn_p$element ac = -\$supply\n"
            append text "alter vstimulus_refp_n_b$element ac = \$supply\n"
            append text "alter vstimulus_refn_n$element ac = \$supply\n"
        }
        foreach top {transfer sample} {
            append text [frozen_phases $top]
            append text [format "ac lin 1 %g %g\n" $frequency $frequency]
            foreach side {p n} {
                append text [format "let element_%s_%s_%s = imag(i(vsum%s)) / (2 * pi * %g)\n" \
                    $side $name $top $side $frequency]
                append text "print element_${side}_${name}_$top\n"
            }
        }
        if {$element ne {}} {
            foreach gate [list refp_p_b$element refn_p$element refp_n_b$element refn_n$element] {
                append text "alter vstimulus_$gate ac = 0\n"
            }
        }
    }

    append text [draws xarray]
    append text ".endc\n.end\n"
    return $text
}

# Frozen-phase noise, the noise bench's own sections inside an integrator deck
# The noise bench reads its levels at the end of a code 4 transient and then
# freezes each phase. Here its level reads are moved onto the integrator
# deck's own transient, so that they end at the time given, which must close
# a phase 1 in which the bits still hold code 4. Returns the transient's save
# line, the level reads with their checks, and the frozen runs.
proc decks::noise_sections {path end} {
    variable period
    if {![file readable $path]} {
        error "no noise deck $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set state before
    set save {}
    set stop {}
    set measure {}
    set frozen {}
    foreach line $lines {
        switch $state {
            before {
                if {[string match "* clocked transient*" $line]} {
                    set state transient
                }
            }
            transient {
                if {[regexp {^save\s} $line]} {
                    set save $line
                } elseif {[regexp {^tran\s+\S+\s+(\S+)n\s} $line -> stop]} {
                    set state measure
                }
            }
            measure {
                if {$line eq "alter vpath_on dc = 1"} {
                    set state frozen
                    append frozen $line\n
                } else {
                    append measure $line\n
                }
            }
            frozen {
                if {$line eq ".endc"} {
                    set state after
                } else {
                    append frozen $line\n
                }
            }
        }
    }
    if {$state ne "after" || $save eq {} || ![string is double -strict $stop]} {
        error "$path no longer has the sections that the integrator deck reuses"
    }

    # Move every level read by the same interval
    set shift [expr {$stop * 1e-9 - $end}]
    set moved 0
    set text {}
    foreach line [split $measure \n] {
        if {[regexp {^(meas tran \S+ find \S+ at=)(\S+)n$} $line -> head time]} {
            set time [expr {$time * 1e-9 - $shift}]
            if {$time <= 0 || $time <= $end - $period || $time >= $end} {
                error "a level read of the noise deck falls outside the last code 4 cycle of the transient"
            }
            set line [format "%s%.5e" $head $time]
            incr moved
        }
        append text $line\n
    }
    if {$moved == 0} {
        error "$path reads no levels from its transient"
    }
    return [list $save $text $frozen]
}

# Bench holds opened again after the capacitance figures
proc decks::reopen_holds {} {
    set text "\n* open the bench holds for the frozen noise runs\n"
    foreach node {sump sumn outp outn} {
        append text "alter rhold_$node = 1e16\nalter vhold_$node ac = 0\n"
    }
    return $text
}

# Integrator and array on a code sequence, from the noise bench's operating point
# The noise deck's fixture is reused up to its clocked transient, with its
# fixed code 4 gates replaced by bit sources. The held output goes to a data
# file in the bench's folder. The same deck then runs the noise bench's frozen
# phases from the code 4 part of its transient, so that the walk is made once
# and the noise comes from the same mismatch draw.
proc decks::integrator {root patterns data levels {tail {}}} {
    variable period
    set path [file join $root benches noise.sp]
    if {![file readable $path]} {
        error "no noise deck $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set text [head "Integrator and array on a code sequence" $root]
    set state copy
    set marks 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.(lib|include)\s} $line]} {
            continue
        }
        if {[string match "* element gates for code 4*" $line]} {
            append text [element_gates $patterns]
            set state skip
            incr marks
            continue
        }
        if {[string match "* integrator cell with its own array*" $line]} {
            append text "\n$line\n" [array xcheck_array check_sump check_sumn]
            set state array
            incr marks
            continue
        }
        if {$state eq "array"} {
            if {[regexp {^(xcheck_array|\+)} $line]} {
                continue
            }
            set state copy
        }
        if {[string match "* clocked transient*" $line]} {
            incr marks
            break
        }
        if {$line eq ".control"} {
            append text [holds]
            incr marks
        }
        if {$state eq "copy"} {
            append text $line\n
        }
    }
    if {$marks != 4} {
        error "$path no longer has the sections that the integrator deck replaces"
    }
    if {$tail ne {}} {
        append text $tail ".endc\n.end\n"
        return $text
    }
    set cycles [llength [lindex $patterns 0]]
    lassign [noise_sections [file join $root benches noise.sp] [code4_end $patterns]] save measure frozen
    append text [walk]
    append text [gains $levels]
    append text "* clocked transient on the bit sequence\n"
    append text "alter vpath_on dc = 0\n"
    append text $save\n
    append text [format "tran 0.1n %.5e 0 2n\n" [expr {($cycles - 0.5) * $period + 1e-9}]]
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata $data v(check_outp) v(check_outn)\n"
    append text $measure [feedback_figures] [reopen_holds] $frozen [draws xcheck_array]
    append text ".endc\n.end\n"
    return $text
}

# End of the last phase 1 before the bits leave code 4
proc decks::code4_end {patterns} {
    variable period
    variable half
    set first [lmap bits $patterns {lindex $bits 0}]
    if {$first ne {1 0 1 0 1 0 1 0}} {
        error "the bit sequence does not start at code 4 with alternate elements set"
    }
    set cycles [llength [lindex $patterns 0]]
    for {set cycle 1} {$cycle < $cycles} {incr cycle} {
        if {[lmap bits $patterns {lindex $bits $cycle}] ne $first} {
            break
        }
    }
    return [expr {($cycle - 1) * $period + $half}]
}

# Walk the summing difference and vcmfb until the outputs start at a
# differential level and at vcm. The noise bench's own start walk has put the
# common mode at vcm with the summing nodes at 0.3 V, and a mismatch sample's
# OTA offset can leave the outputs clipped there, so the summing level is
# walked first, then vcmfb, and both together finish the walk, because near
# full scale a vcmfb step moves the differential output by a fifth of its
# own size.
proc decks::walk {{target 0}} {
    set text "\n* start the outputs at the differential level\n"
    append text [walk_steps sump check_outp check_outn $target 0.9 0.02 0.05 48]
    append text [walk_steps vcmfb check_outp check_outn $target 0.9 0.02 0.05 48]
    append text [walk_steps both check_outp check_outn $target 0.9 0.02 0.05 48]
    return $text[walk_end $target]
}

# Safeguarded Newton steps on the summing level, on vcmfb, or on both
# The walk plot holds each level (sump_middle, vcmfb_middle), and the outputs
# fall as either level rises. Each step takes the Jacobian from nudges of
# 1 uV. The outputs clip within millivolts of their level and a Newton step
# from there can throw vcmfb far off, so a clipped output (a common-mode
# error over 0.5 V or a differential output over 1.2 V) bisects its level in
# a bracket instead, and so does a Newton step that would leave the bracket.
# A bracket holds only while the other level stays put, and with a mismatch
# sample's offset the vcmfb that centres a clipped output lies tens of
# millivolts from the one that centres a linear one. A walk from far off
# therefore moves one level at a time, and only a walk of both from near
# their levels (the frozen phases, and the last steps of a start) moves both.
# There the summing level still moves the root of vcmfb a little, so a
# Newton step that points past an end of the vcmfb bracket opens that end to
# its full width again.
# The walk stops when the differential error is under 10 nV and the
# common-mode error under 100 nV, and the caller checks the residual. A
# vector of the walk plot takes another plot's node voltages at full
# precision only if it is there already, so the errors are made first.
proc decks::walk_steps {levels outp outn dm cm sump_width vcmfb_width count} {
    if {$levels ni {both sump vcmfb}} {
        error "walk levels '$levels' are not both, sump or vcmfb"
    }
    foreach {name value} [list outp $outp outn $outn] {
        if {![regexp {^[a-z_.]+$} $value]} {
            error "walk output $name '$value' is not a node name"
        }
    }
    foreach {name value} [list dm $dm cm $cm] {
        if {![string is double -strict $value] && ![regexp {^\$[a-z_0-9]+$} $value]} {
            error "walk target $name '$value' is neither a number nor a variable"
        }
    }
    foreach {name value} [list summing $sump_width vcmfb $vcmfb_width] {
        if {![string is double -strict $value] || $value <= 0} {
            error "walk bracket of $name '$value' is not a positive width"
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "walk step count '$count' is not a positive integer"
    }
    set done [dict get {both {abs(walk_dm) < 10n and abs(walk_cm) < 100n} sump {abs(walk_dm) < 10n}
        vcmfb {abs(walk_cm) < 100n}} $levels]
    set text {setplot $walk_plot
let walk_steps = 0
let walk_done = 0
let walk_dm = 0
let walk_cm = 0
let sump_dm = 0
let sump_cm = 0
let vcmfb_dm = 0
let vcmfb_cm = 0
let sump_low = sump_middle - @SUMP_WIDTH@
let sump_high = sump_middle + @SUMP_WIDTH@
let vcmfb_low = vcmfb_middle - @VCMFB_WIDTH@
let vcmfb_high = vcmfb_middle + @VCMFB_WIDTH@
repeat @COUNT@
  alter vlevel_sump dc = {$walk_plot}.sump_middle
  alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
  op
  let {$walk_plot}.walk_dm = v(@OUTP@) - v(@OUTN@) - @DM@
  let {$walk_plot}.walk_cm = (v(@OUTP@) + v(@OUTN@))/2 - @CM@
  destroy $curplot
  setplot $walk_plot
  let walk_steps = walk_steps + 1
  echo "walk step $&walk_steps dm $&walk_dm cm $&walk_cm"
  if @DONE@
    let walk_done = 1
    break
  end
}
    if {$levels ne "both"} {

        # Bisect one level while clipped, else take its Newton step inside the bracket
        set one [dict get {
            sump {@ERROR@ walk_dm @CLIPPED@ {abs(walk_dm + (@DM@)) > 1.2}
                @READ@ {sump_dm = v(@OUTP@) - v(@OUTN@) - @DM@} @SLOPE@ slope_dm_sum @READING@ sump_dm}
            vcmfb {@ERROR@ walk_cm @CLIPPED@ {abs(walk_cm) > 0.5}
                @READ@ {vcmfb_cm = (v(@OUTP@) + v(@OUTN@))/2 - @CM@} @SLOPE@ slope_cm_cm @READING@ vcmfb_cm}
        } $levels]
        append text [string map [concat [list @LEVEL@ $levels] $one] {  if @ERROR@ > 0
    let @LEVEL@_low = @LEVEL@_middle
  else
    let @LEVEL@_high = @LEVEL@_middle
  end
  if @CLIPPED@
    let @LEVEL@_middle = (@LEVEL@_low + @LEVEL@_high)/2
  else
    let @LEVEL@_nudge = @LEVEL@_middle + 1u
    alter vlevel_@LEVEL@ dc = {$walk_plot}.@LEVEL@_nudge
    op
    let {$walk_plot}.@READ@
    destroy $curplot
    setplot $walk_plot
    let @SLOPE@ = (@READING@ - @ERROR@) / 1u
    let newton_@LEVEL@ = @LEVEL@_middle
    if abs(@SLOPE@) > 0
      let newton_@LEVEL@ = @LEVEL@_middle - @ERROR@ / @SLOPE@
    end
    let @LEVEL@_middle = (@LEVEL@_low + @LEVEL@_high)/2
    if newton_@LEVEL@ > @LEVEL@_low and newton_@LEVEL@ < @LEVEL@_high
      let @LEVEL@_middle = newton_@LEVEL@
    end
  end
end
}]
    } else {
        append text {  if walk_cm > 0
    let vcmfb_low = vcmfb_middle
  else
    let vcmfb_high = vcmfb_middle
  end
  if abs(walk_cm) > 0.5
    let vcmfb_middle = (vcmfb_low + vcmfb_high)/2
  else
    if walk_dm > 0
      let sump_low = sump_middle
    else
      let sump_high = sump_middle
    end
    if abs(walk_dm + (@DM@)) > 1.2
      let sump_middle = (sump_low + sump_high)/2
    else
      let sump_nudge = sump_middle + 1u
      let vcmfb_nudge = vcmfb_middle + 1u
      alter vlevel_sump dc = {$walk_plot}.sump_nudge
      op
      let {$walk_plot}.sump_dm = v(@OUTP@) - v(@OUTN@) - @DM@
      let {$walk_plot}.sump_cm = (v(@OUTP@) + v(@OUTN@))/2 - @CM@
      destroy $curplot
      alter vlevel_sump dc = {$walk_plot}.sump_middle
      alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_nudge
      op
      let {$walk_plot}.vcmfb_dm = v(@OUTP@) - v(@OUTN@) - @DM@
      let {$walk_plot}.vcmfb_cm = (v(@OUTP@) + v(@OUTN@))/2 - @CM@
      destroy $curplot
      setplot $walk_plot
      let slope_dm_sum = (sump_dm - walk_dm) / 1u
      let slope_cm_sum = (sump_cm - walk_cm) / 1u
      let slope_dm_cm = (vcmfb_dm - walk_dm) / 1u
      let slope_cm_cm = (vcmfb_cm - walk_cm) / 1u
      let determinant = slope_dm_sum * slope_cm_cm - slope_dm_cm * slope_cm_sum
      let newton_vcmfb = vcmfb_middle
      if abs(determinant) > 0
        let newton_vcmfb = vcmfb_middle - (slope_dm_sum * walk_cm - slope_cm_sum * walk_dm) / determinant
      end
      if newton_vcmfb > vcmfb_high
        let vcmfb_high = vcmfb_middle + @VCMFB_WIDTH@
      end
      if newton_vcmfb < vcmfb_low
        let vcmfb_low = vcmfb_middle - @VCMFB_WIDTH@
      end
      let vcmfb_next = (vcmfb_low + vcmfb_high)/2
      if newton_vcmfb > vcmfb_low and newton_vcmfb < vcmfb_high
        let vcmfb_next = newton_vcmfb
      end
      if abs(slope_dm_sum) > 0
        let sump_middle = sump_middle - (walk_dm + slope_dm_cm * (vcmfb_next - vcmfb_middle)) / slope_dm_sum
      end
      let vcmfb_middle = vcmfb_next
    end
  end
end
}
    }
    return [string map [list @DONE@ $done @OUTP@ $outp @OUTN@ $outn @DM@ $dm @CM@ $cm @SUMP_WIDTH@ $sump_width \
        @VCMFB_WIDTH@ $vcmfb_width @COUNT@ $count] $text]
}

# Operating point at the walked levels, and the start that the bench checks
# The walk fails if either output is more than 1 uV off its level.
proc decks::walk_end {target} {
    return [string map [list @TARGET@ $target] {alter vlevel_sump dc = {$walk_plot}.sump_middle
alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
op
let start_dm = v(check_outp) - v(check_outn) - @TARGET@
let start_cm = (v(check_outp) + v(check_outn))/2
echo "walk start $&start_dm $&start_cm"
if abs(start_dm) > 1u or abs(start_cm - 0.9) > 1u
  echo "walk failed: the outputs start $&start_dm V off their level and at $&start_cm V"
end
}]
}

# Newton steps on the summing level and vcmfb toward a differential level at vcm
# Each step takes the Jacobian from two nudges, 1 uV on the summing node and
# 0.1 mV on vcmfb, and leaves its entries in the walk plot. The OTA's gain at
# the step's own level is minus the first entry. Errors pass through
# variables, which keep six digits, because a vector of one plot cannot be
# set from another plot's node voltages.
proc decks::newton {target count} {
    return [string map [list @TARGET@ $target @COUNT@ $count] {setplot $walk_plot
let sump_nudge = sump_middle + 1u
let vcmfb_nudge = vcmfb_middle + 0.1m
repeat @COUNT@
  alter vlevel_sump dc = {$walk_plot}.sump_middle
  alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
  op
  let newton_dm = v(check_outp) - v(check_outn) - @TARGET@
  let newton_cm = (v(check_outp) + v(check_outn))/2 - 0.9
  set newton_dm = "$&newton_dm"
  set newton_cm = "$&newton_cm"
  destroy $curplot
  alter vlevel_sump dc = {$walk_plot}.sump_nudge
  op
  let sum_dm = v(check_outp) - v(check_outn) - @TARGET@
  let sum_cm = (v(check_outp) + v(check_outn))/2 - 0.9
  set sum_dm = "$&sum_dm"
  set sum_cm = "$&sum_cm"
  destroy $curplot
  alter vlevel_sump dc = {$walk_plot}.sump_middle
  alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_nudge
  op
  let cm_dm = v(check_outp) - v(check_outn) - @TARGET@
  let cm_cm = (v(check_outp) + v(check_outn))/2 - 0.9
  set cm_dm = "$&cm_dm"
  set cm_cm = "$&cm_cm"
  destroy $curplot
  setplot $walk_plot
  let newton_dm = $newton_dm
  let slope_dm_sum = ($sum_dm - $newton_dm) / 1u
  let slope_cm_sum = ($sum_cm - $newton_cm) / 1u
  let slope_dm_cm = ($cm_dm - $newton_dm) / 0.1m
  let slope_cm_cm = ($cm_cm - $newton_cm) / 0.1m
  let determinant = slope_dm_sum * slope_cm_cm - slope_dm_cm * slope_cm_sum
  let sump_middle = sump_middle - (slope_cm_cm * $newton_dm - slope_dm_cm * $newton_cm) / determinant
  let vcmfb_middle = vcmfb_middle - (slope_dm_sum * $newton_cm - slope_cm_sum * $newton_dm) / determinant
  let sump_nudge = sump_middle + 1u
  let vcmfb_nudge = vcmfb_middle + 0.1m
end
}]
}

# Step from one differential level to the next on the Jacobian in the walk plot
# The Newton step for a differential error of the old level less the new one
# and no common-mode error.
proc decks::predict {from to} {
    return [string map [list @FROM@ $from @TO@ $to] {setplot $walk_plot
let predict_dm = (@FROM@) - (@TO@)
let determinant = slope_dm_sum * slope_cm_cm - slope_dm_cm * slope_cm_sum
let sump_middle = sump_middle - slope_cm_cm * predict_dm / determinant
let vcmfb_middle = vcmfb_middle + slope_cm_sum * predict_dm / determinant
}]
}

# OTA gain at each output level, from the OTA of this deck's own integrator
# The walked start is kept and restored afterwards. Each gain is printed with
# the level that it was taken at, and the fit uses that level. The first may
# lie 0.8 V from the start and takes three Newton steps. Each level after it
# starts from a step that the last Jacobian predicts, which costs no
# operating point, and then takes one Newton step, whose own Jacobian gives
# the gain.
proc decks::gains {levels} {
    set text "\n* OTA gain against output level\nsetplot \$walk_plot\n"
    append text "let keep_sump = sump_middle\nlet keep_vcmfb = vcmfb_middle\n"
    set last {}
    foreach level $levels {
        if {$last eq {}} {
            append text [newton $level 3]
        } else {
            append text [predict $last $level] [newton $level 1]
        }
        set last $level
        append text [string map [list @LEVEL@ $level] {setplot $walk_plot
let gain_level = newton_dm + @LEVEL@
let gain_value = -slope_dm_sum
echo "gain @LEVEL@ $&gain_level $&gain_value"
}]
    }
    append text "setplot \$walk_plot\nlet sump_middle = keep_sump\nlet vcmfb_middle = keep_vcmfb\n"
    append text "alter vlevel_sump dc = {\$walk_plot}.sump_middle\nalter vlevel_vcmfb dc = {\$walk_plot}.vcmfb_middle\n"
    return $text
}

# AC charge that each output moves into its held summing node, per volt
proc decks::ac_charges {name} {
    set text ""
    foreach side {p n} {
        append text "alter vhold_out$side ac = 1\nac lin 1 100k 100k\n"
        append text "let ${name}_$side = mag(i(vhold_sum$side)) / (2 * pi * 100k)\nprint ${name}_$side\n"
        append text "alter vhold_out$side ac = 0\n"
    }
    return $text
}

# CF and CF + CD of this deck's own integrator, with the summing nodes and outputs held
# The bench holds close onto the summing nodes and outputs, and an AC output
# moves charge through CF alone in phi1 and through CF and CD in phi2.
proc decks::feedback_figures {} {
    set text {
* feedback and damping capacitors
delete all
save all
set numdgt=12
alter vpath_on dc = 1
alter rhold_sump = 1
alter rhold_sumn = 1
alter rhold_outp = 1
alter rhold_outn = 1
alter @vstart_strength[pwl] = [ 0 0 1n 0 ]
op
}
    append text [ac_charges feedback] {
alter @vphase_p1[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p1b[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p1d[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p1db[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p2[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p2b[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p2d[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p2db[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter vlevel_xdamping_xcommon_p dc = 0
alter vlevel_xdamping_xcommon_n dc = 0
alter vlevel_xcmfb_xoutp dc = 0
alter vlevel_xcmfb_xoutn dc = 0
let boot_level = 0.9 + $vdd_level
alter vlevel_xdamping_xoutput_p dc = boot_level
alter vlevel_xdamping_xoutput_n dc = boot_level
alter vlevel_xcmfb_xvcmp dc = boot_level
alter vlevel_xcmfb_xvcmn dc = boot_level
op
}
    append text [ac_charges transfer]
    return $text
}

# Drawn values of a few instances, to show which mismatch draw a deck reads
proc decks::draws {array} {
    set text "\n* drawn values of this deck's instances\n"
    set names [list unit "@c.$array.x6.c1\[capacitance\]"]
    if {$array eq "xcheck_array"} {
        lappend names feedback {@c.xcheck.xfeedp0.c1[capacitance]} \
            damping {@c.xcheck.xdamping.xcap_p0.c1[capacitance]} \
            input_pair {@m.xcheck.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[delvto]}
    }
    foreach {name vector} $names {
        append text "let draw_$name = $vector\necho \"draw $name \$&draw_$name\"\n"
    }
    return $text
}

# Bench holds for the capacitance figures, open in every transient
# Each is a resistor that the control sets from 1e16 Ohm to 1 Ohm, because a
# bench switch closed after a transient keeps its open state in the next
# operating point.
proc decks::holds {} {
    set text "\n* bench holds for the capacitance figures, open unless the control closes them\n"
    foreach {node level} {sump 0.3 sumn 0.3 outp 0.9 outn 0.9} {
        append text "vhold_$node hold_$node 0 dc $level ac 0\n"
        append text "rhold_$node check_$node hold_$node 1e16\n"
    }
    return "$text\n"
}

# Each code held from its own settled level, for the averaged output
# The bits are held for the whole run of a code, and the operating point is
# walked to the code's nominal level, so a few cycles settle it. Each code
# after the first walks by Newton steps alone from the last code's levels,
# whose Jacobian holds within a decibel of gain over the whole range, which
# saves the bisections that a walk from nothing needs. The noise
# bench's level reads follow the code 4 run, and its frozen phases come last.
proc decks::averaged {root directory cycles levels} {
    variable period
    variable half
    lassign [noise_sections [file join $root benches noise.sp] [expr {($cycles - 1) * $period + $half}]] \
        save measure frozen
    set tail ""
    set first 1
    for {set code 0} {$code <= 8} {incr code} {
        append tail "\n* code $code\n"
        for {set k 0} {$k < 8} {incr k} {
            set bit [expr {$code == 4 ? $k % 2 == 0 : $k < $code}]
            append tail "alter @vbit$k\[pwl\] = \[ 0 $bit 1 $bit \]\n"
        }
        set target [expr {($code - 4) * 0.2}]
        if {$first} {
            append tail [walk $target] [gains $levels]
        } else {
            append tail "alter vpath_on dc = 1\n" [newton $target 4] [walk_end $target]
        }
        append tail "alter vpath_on dc = 0\n"
        append tail [expr {$code == 4 ? $save : "save v(check_outp) v(check_outn)"}]\n

        # Keep the 0.5 ns step limit, unlike the step deck. Limits of 0.25 and 1 ns moved the
        # averaged SNDR by 0.03 and 0.05 dB at ss_cold, more than a tenth of its margin.
        append tail [format "tran 0.1n %.5e 0 0.5n\n" [expr {($cycles - 0.5) * $period + 1e-9}]]
        append tail "set wr_singlescale\nset wr_vecnames\n"
        append tail "wrdata [file join $directory averaged_$code.dat] v(check_outp) v(check_outn)\n"
        if {$code == 4} {
            append tail $measure
        }
        set first 0
    }
    append tail [feedback_figures] [reopen_holds] $frozen [draws xcheck_array]
    return $tail
}
