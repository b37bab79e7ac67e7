# ============================================================================
# schedule.tcl   input slots of the main and fast benches
# ============================================================================

namespace eval ::schedule {
    # slot: name, level in dBm (off for no tone), phase in degrees, periods
    # The tone is gated off after the growth it feeds, so residue, carry
    # and kick are read with no seed in the tank.
    variable proof {
        {steady     -50 0   12}
        {gated      off 0    2}
        {rest       -50 0    1}
        {after      off 0    1}
    }

    # After a large code change the DAC takes up to 3 ns to settle at
    # ss_hot, so each code is held five periods and read in the last.
    variable openloop {
        {code16     -50 0   10}
        {code0      -50 0    5}
        {code31     -50 0    5}
        {large      -24 0    2}
    }

    # Calibration ends about 54 ns after the reset release at 10 ns.
    variable main {
        {calibrate  -40 0   65}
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
        {kick       off 0    8}
        {phase-0    -50 0    2}
        {phase-90   -50 90   2}
        {phase-180  -50 180  2}
        {phase-270  -50 270  2}
        {residue    off 0    2}
    }

    # The code is held from power-up. The quench limiter starts toggling
    # about 7 ns after the supply ramp at ss_cold, so the DAC and the bias
    # settle for fifteen periods before the first level is read.
    variable compress {
        {settle     -50 0   15}
        {level-50   -50 0    2}
        {level-46   -46 0    2}
        {level-43   -43 0    2}
        {level-40   -40 0    2}
        {level-38   -38 0    2}
        {level-36   -36 0    2}
        {level-34   -34 0    2}
        {level-32   -32 0    2}
    }

    # Code 31 held from rest; the levels change on the bench's period grid,
    # whenever the clock starts.
    variable rest {
        {first      -40 0    5}
        {then       -50 0    5}
    }

    variable fast {
        {calibrate  -40 0   76}
        {gap        off 0    2}
        {level-50   -50 0    4}
        {residue    off 0    2}
    }
}

# Instant within a period where a slot's tone and codes are set, 0.15 of a
# period after each whole period of the quench clock. The bench applies them
# when QCK next falls, at the start of a quench; QCK falls 0.28 to 0.69 of a
# period after the whole period over the corners, away from this instant.
proc ::schedule::instant {period} {
    return [expr {0.15 * $period}]
}

# Period index of the first period of a slot.
proc ::schedule::first_period {slots name} {
    set start 0
    foreach slot $slots {
        if {[lindex $slot 0] eq $name} {
            return $start
        }
        incr start [lindex $slot 3]
    }
    error "schedule: no slot $name"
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
