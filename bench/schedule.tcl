# ============================================================================
# schedule.tcl   input slots of the main and fast benches
# ============================================================================

namespace eval ::schedule {
    # slot: name, level in dBm (off for no tone), phase in degrees, periods
    variable main {
        {calibrate  -40 0   56}
        {gap        off 0    2}
        {level-56   -56 0    2}
        {level-50   -50 0    2}
        {level-44   -44 0    2}
        {level-40   -40 0    2}
        {level-38   -38 0    2}
        {level-36   -36 0    2}
        {level-34   -34 0    2}
        {level-32   -32 0    2}
        {level-30   -30 0    2}
        {level-28   -28 0    2}
        {level-26   -26 0    2}
        {level-24   -24 0    2}
        {kick       off 0    4}
        {phase-0    -50 0    2}
        {phase-90   -50 90   2}
        {phase-180  -50 180  2}
        {phase-270  -50 270  2}
        {residue    off 0    2}
    }

    variable fast {
        {calibrate  -40 0   68}
        {gap        off 0    2}
        {level-50   -50 0    4}
        {residue    off 0    2}
    }
}

# Period index of the last period of a slot, where it is measured.
proc ::schedule::last_period {slots name} {
    set start 0
    foreach slot $slots {
        lassign $slot slot_name level phase count
        incr start $count
        if {$slot_name eq $name} {
            return [expr {$start - 1}]
        }
    }
    error "schedule: no slot $name"
}

proc ::schedule::length {slots} {
    set total 0
    foreach slot $slots {
        incr total [lindex $slot 3]
    }
    return $total
}

# Open-circuit amplitude of a 50 ohm source of available power P dBm:
# twice the available peak voltage sqrt(2 * 50 * P).
proc ::schedule::amplitude {level} {
    if {$level eq "off"} {
        return 0.0
    }
    return [expr {2.0 * sqrt(100.0 * pow(10.0, ($level - 30.0) / 10.0))}]
}
