# OTA noise line of the budget

namespace eval noise {
    variable oversampling 76.8
    variable boltzmann 1.380649e-23
    # Drawn values, for a bench that reads no capacitances
    variable nominal {cs 4e-12 cf 8e-12 cd 4e-12}
}

# In-band OTA noise at the held output, in uV, from the frozen-phase figures
# The phi1 part is read as it is, because a next stage samples it in phi1.
# A phi2 deviation e leaves (1 - beta) e on CF, and the lossy integrator
# carries it with the DC gain 1/(1 - p), which is 0.75 e at the drawn values.
# The 1/f part is slow, so it is referred to the OTA input, with 1/beta in
# phi2 and about 1 in phi1, and the switched loop passes it with
# (CS + CD)/CD. The larger of the two input estimates is taken.
proc noise::ota_line {figures {cs {}} {cf {}} {cd {}}} {
    variable nominal
    foreach name {cs cf cd} {
        if {[set $name] eq {}} {
            set $name [dict get $nominal $name]
        }
        if {![string is double -strict [set $name]] || [set $name] <= 0} {
            error "$name is '[set $name]', not a capacitance"
        }
    }
    foreach name {thermal_uv_phi1 thermal_uv_phi2 flicker_uv_phi1 flicker_uv_phi2} {
        if {![dict exists $figures $name]} {
            error "no $name figure"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || $value < 0} {
            error "$name is '$value', not a noise voltage"
        }
    }

    # Loop figures
    set beta [expr {($cf + $cd) / ($cf + $cd + $cs)}]
    set pole [expr {$cf / ($cf + $cd)}]
    set carried [expr {(1 - $beta) / (1 - $pole)}]
    set loop [expr {($cs + $cd) / $cd}]

    # Each part where it acts
    set phi1 [dict get $figures thermal_uv_phi1]
    set phi2 [expr {$carried * [dict get $figures thermal_uv_phi2]}]
    set input [expr {max($beta * [dict get $figures flicker_uv_phi2], [dict get $figures flicker_uv_phi1])}]
    set flicker [expr {$loop * $input}]
    set total [expr {sqrt($phi1 ** 2 + $phi2 ** 2 + $flicker ** 2)}]
    return [dict create total $total phi1 $phi1 phi2 $phi2 flicker $flicker \
        carried $carried loop $loop beta $beta pole $pole]
}

# Sampled kT/C of CS and CD at the held output, in band, in V
# Each side's CS and CD take 2kT/C of charge noise a cycle, once sampled and
# once transferred, and the output reads the charge on CD.
proc noise::ktc {cs cd temperature} {
    variable oversampling
    return [expr {sqrt([ktc_charge $cs $cd $temperature] ** 2 / ($cd * $cd * $oversampling))}]
}

# Differential charge noise of one transfer, rms, in C
proc noise::ktc_charge {cs cd temperature} {
    variable boltzmann
    if {!($cs > 0 && $cd > 0)} {
        error "kT/C needs positive capacitances, not $cs and $cd"
    }
    if {![string is double -strict $temperature] || $temperature < -273.15} {
        error "the temperature is '$temperature'"
    }
    return [expr {sqrt(4 * $boltzmann * ($temperature + 273.15) * ($cs + $cd))}]
}
