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

# Element weights and CD with the summing nodes and outputs held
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
# sum. A third transient with the outputs 0.4 V apart gives CD. Each window
# ends with the gates and bottom plates back at their start, and the damping
# block's first cycle is the same in every run, so it cancels.
proc decks::capacitance {root} {
    variable period
    set stop [expr {1.25 * $period}]
    set frequency 10e3
    set text [head "Element weights and damping capacitors" $root]
    append text [sources]
    append text [stimulus_gates]
    append text "\n* summing nodes and outputs held by the bench\n"
    append text "vsump sump 0 0.3\nvsumn sumn 0 0.3\n"
    append text "voutp outp 0 dc 0.9 ac 0\nvoutn outn 0 dc 0.9 ac 0\n"
    append text [array xarray sump sumn]
    append text "xdamping sump sumn outp outn vrefn vcm p1 p1d p1db p2 p2d p2db vdd 0 damping\n"
    append text "\n* The bench's reltol scatters the transfer charges by 0.05 to 0.1 %, and 1e-6 leaves\n"
    append text "* the eight-element charge within 0.01 fC of 1e-7.\n"
    append text ".options reltol=1e-6\n"
    append text "\n.control\nset num_threads=1\nset numdgt=12\nsave i(vsump) i(vsumn) vdd\n"

    # Transfer charges of every element at once and of CD
    foreach {run bit outp outn} {apart 0 1.3 0.5 0 0 0.9 0.9 1 1 0.9 0.9} {
        append text "\n* every bit at $bit, outputs at $outp and $outn\n"
        for {set k 0} {$k < 8} {incr k} {
            append text "alter @vbit$k\[pwl\] = \[ 0 $bit 1 $bit \]\n"
        }
        append text "alter voutp dc = $outp\nalter voutn dc = $outn\n"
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

    append text ".endc\n.end\n"
    return $text
}

# CF of each side as the AC charge that an output moves into its held summing node
proc decks::feedback {root} {
    set text [head "Integrator feedback capacitors" $root]
    append text [sources]
    append text {
* summing nodes and outputs held by the bench, in the sample phase, where CD is apart
vsump sump 0 0.3
vsumn sumn 0 0.3
voutp outp 0 dc 0.9 ac 0
voutn outn 0 dc 0.9 ac 0
xintegrator sump sumn outp outn vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator

.control
set num_threads=1
set numdgt=12
op
alter voutp ac = 1
ac lin 1 100k 100k
let feedback_p = mag(i(vsump)) / (2 * pi * 100k)
print feedback_p
alter voutp ac = 0
alter voutn ac = 1
ac lin 1 100k 100k
let feedback_n = mag(i(vsumn)) / (2 * pi * 100k)
print feedback_n
.endc
.end
}
    return $text
}

# OTA gain against differential output level, loop closed at DC only
proc decks::amplifier {root levels} {
    set text [head "OTA static gain against output level" $root]
    append text {
.param vod=0
vsupply vdd 0 {vdd}
xbias vbp vbnc vdd 0 bias
xdut inp inn outp outn vcmfb vbp vbnc vdd 0 ota
rfeedp outn shiftp 1G
rfeedn outp shiftn 1G
vshiftp shiftp inp {0.6 - vod/2}
vshiftn shiftn inn {0.6 + vod/2}
cdrivep drivep inp 1
cdriven driven inn 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5

* common-mode stand-in of the bench, outputs at 0.9 V at DC
ecmfb cmfb_drive vbp vol='100 * ((v(outp) + v(outn))/2 - 0.9)'
lcmfb cmfb_drive vcmfb 100G
ccmfb vcmfb 0 1n
.nodeset v(inp)=0.3 v(inn)=0.3 v(outp)=0.9 v(outn)=0.9
cloadp outp 0 3.1p
cloadn outn 0 3.1p

.control
set num_threads=1
}
    foreach level $levels {
        append text "alterparam vod = $level\nreset\nop\n"
        append text "let level = v(outp) - v(outn)\nset level = \"\$&level\"\n"
        append text "ac lin 1 10 10\n"
        append text "let gain = mag(v(outp, outn) / v(inp, inn))\n"
        append text "echo \"gain $level \$level \$&gain\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Frozen-phase noise, the noise bench's own deck on this bench's netlist
# Its transient starts from the walked operating point, because a mismatch
# sample's offset otherwise leaves the outputs clipped and the frozen phases
# off their common mode.
proc decks::noise {root} {
    set path [file join $root benches noise.sp]
    if {![file readable $path]} {
        error "no noise deck $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set text [head "Integrator output noise in each phase" $root]
    set dropped 0
    set walked 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.(lib|include)\s} $line]} {
            incr dropped
            continue
        }
        if {[string match "* clocked transient*" $line]} {
            append text [walk]
            incr walked
        }
        append text $line\n
    }
    if {$dropped == 0 || $walked != 1} {
        error "$path no longer has the lines that the model's noise deck replaces"
    }
    return $text
}

# Integrator and array on a code sequence, from the noise bench's operating point
# The noise deck's fixture is reused up to its clocked transient, with its
# fixed code 4 gates replaced by bit sources. The held output goes to a data
# file in the bench's folder.
proc decks::integrator {root patterns data {tail {}}} {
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
        if {$state eq "copy"} {
            append text $line\n
        }
    }
    if {$marks != 3} {
        error "$path no longer has the sections that the integrator deck replaces"
    }
    if {$tail ne {}} {
        append text $tail ".endc\n.end\n"
        return $text
    }
    set cycles [llength [lindex $patterns 0]]
    append text [walk]
    append text "* clocked transient on the bit sequence\n"
    append text "alter vpath_on dc = 0\n"
    append text "save v(check_outp) v(check_outn)\n"
    append text [format "tran 0.1n %.5e 0 0.5n\n" [expr {($cycles - 0.5) * $period + 1e-9}]]
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata $data v(check_outp) v(check_outn)\n"
    append text ".endc\n.end\n"
    return $text
}

# Walk the summing difference and vcmfb until the outputs start at zero
# differential and at vcm. A mismatch sample's OTA offset would otherwise
# start the outputs clipped, far from any code's level. Both are bisected with
# their bounds as vectors, as in the noise bench.
proc decks::walk {{target 0}} {
    return [string map [list @TARGET@ $target] {
* start the outputs at zero differential
setplot $walk_plot
let sump_low = 0.28
let sump_high = 0.32
let sump_middle = 0.3
alter vlevel_sump dc = {$walk_plot}.sump_low
op
let sign_low = v(check_outp) - v(check_outn) - @TARGET@
set sign_side = "$&sign_low"
alter vlevel_sump dc = {$walk_plot}.sump_high
op
let sign_high = v(check_outp) - v(check_outn) - @TARGET@
if sign_high * $sign_side > 0
  echo "walk failed: the summing difference does not bracket the output level"
end
repeat 2
  repeat 34
    let {$walk_plot}.sump_middle = ({$walk_plot}.sump_low + {$walk_plot}.sump_high)/2
    alter vlevel_sump dc = {$walk_plot}.sump_middle
    op
    let error_dm = v(check_outp) - v(check_outn) - @TARGET@
    if error_dm * $sign_side > 0
      let {$walk_plot}.sump_low = {$walk_plot}.sump_middle
    else
      let {$walk_plot}.sump_high = {$walk_plot}.sump_middle
    end
  end
  let {$walk_plot}.vcmfb_low = {$walk_plot}.vcmfb_middle - 0.05
  let {$walk_plot}.vcmfb_high = {$walk_plot}.vcmfb_middle + 0.05
  repeat 26
    let {$walk_plot}.vcmfb_middle = ({$walk_plot}.vcmfb_low + {$walk_plot}.vcmfb_high)/2
    alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
    op
    let error_cm = (v(check_outp) + v(check_outn))/2 - 0.9
    if error_cm > 0
      let {$walk_plot}.vcmfb_low = {$walk_plot}.vcmfb_middle
    else
      let {$walk_plot}.vcmfb_high = {$walk_plot}.vcmfb_middle
    end
  end
  let {$walk_plot}.sump_low = {$walk_plot}.sump_middle - 1m
  let {$walk_plot}.sump_high = {$walk_plot}.sump_middle + 1m
end
alter vlevel_sump dc = {$walk_plot}.sump_middle
alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
op
let start_dm = v(check_outp) - v(check_outn) - @TARGET@
let start_cm = (v(check_outp) + v(check_outn))/2
echo "walk start $&start_dm $&start_cm"
}]
}

# Each code held from its own settled level, for the averaged output
# The bits are held for the whole run of a code, and the operating point is
# walked to the code's nominal level, so a few cycles settle it.
proc decks::averaged {root directory cycles} {
    variable period
    set tail ""
    set first 1
    for {set code 0} {$code <= 8} {incr code} {
        append tail "\n* code $code\n"
        for {set k 0} {$k < 8} {incr k} {
            set bit [expr {$code == 4 ? $k % 2 == 0 : $k < $code}]
            append tail "alter @vbit$k\[pwl\] = \[ 0 $bit 1 $bit \]\n"
        }
        if {!$first} {
            append tail "destroy all\nalter vpath_on dc = 1\nop\nset walk_plot = \"\$curplot\"\n"
            append tail "let vcmfb_low = 0\nlet vcmfb_high = 0\nlet vcmfb_middle = \$vcmfb_level\n"
        }
        append tail [walk [expr {($code - 4) * 0.2}]]
        append tail "let vcmfb_keep = {\$walk_plot}.vcmfb_middle\nset vcmfb_level = \"\$&vcmfb_keep\"\n"
        append tail "alter vpath_on dc = 0\n"
        append tail "save v(check_outp) v(check_outn)\n"
        append tail [format "tran 0.1n %.5e 0 0.5n\n" [expr {($cycles - 0.5) * $period + 1e-9}]]
        append tail "set wr_singlescale\nset wr_vecnames\n"
        append tail "wrdata [file join $directory averaged_$code.dat] v(check_outp) v(check_outn)\n"
        set first 0
    }
    return $tail
}
