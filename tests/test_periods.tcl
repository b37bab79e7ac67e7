# ============================================================================
# test_periods.tcl   known-answer tests of growth starts and samples
# ============================================================================

package require tcltest
namespace import ::tcltest::test
set measure_dir [file join [file dirname [file normalize [info script]]] .. bench measure]
source [file join $measure_dir measure.tcl]
source [file join $measure_dir periods.tcl]
source [file join $measure_dir .. schedule.tcl]

# ----------------------------------------------------------------------------
# Synthetic quench periods
# ----------------------------------------------------------------------------

# Three 1 GHz periods, 0.5 ps steps. The tail current ramps from 0 to 0.1
# between 0.5 and 0.55 ns of each period and falls back between 1.0 and
# 1.05 ns, and QCK (0 to 1.2 V) is high from the rise to the middle of the
# fall. The carrier holds 1 mV and carries a burst of 100 mV that peaks
# with a Gaussian envelope (sigma 60 ps) on a carrier crest at 0.9 ns of each
# period, all on a 2 mV differential offset.
proc periods {{rise_start 0.5e-9}} {
    set pi [expr {acos(-1)}]
    set times {}
    set itail {}
    set vd {}
    set qck {}
    for {set i 0} {$i * 0.5e-12 <= 3e-9} {incr i} {
        set t [expr {$i * 0.5e-12}]
        set local [expr {fmod($t, 1e-9)}]
        if {$local < $rise_start} {
            set current [expr {$local < 0.05e-9 ? 0.1 * (1 - $local / 0.05e-9) : 0.0}]
        } else {
            set current [expr {0.1 * min(($local - $rise_start) / 0.05e-9, 1.0)}]
        }
        if {$t < 0.05e-9} { set current 0.0 }
        set x [expr {($local - 0.9e-9) / 60e-12}]
        set envelope [expr {1e-3 + 0.1 * exp(-0.5 * $x * $x)}]
        lappend times $t
        lappend itail $current
        lappend vd [expr {2e-3 + $envelope * cos(2 * $pi * 60e9 * $t)}]
        set on [expr {$local >= $rise_start || ($local < 0.025e-9 && $t > 0.5e-9)}]
        lappend qck [expr {$on ? 1.2 : 0.0}]
    }
    return [list $times $itail $vd $qck]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test growth-start-known {the tail passes 10 % five picoseconds into its rise} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    near [growth_start $t $i $levels $starts 0 1e-9] 1.505e-9 0.5e-12
} -result 1

test growth-start-later {a rise 40 ps later reads 40 ps later} -body {
    lassign [periods 0.54e-9] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    near [growth_start $t $i $levels $starts 0 1e-9] 1.545e-9 0.5e-12
} -result 1

test growth-start-missing {a period past the data fails} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    growth_start $t $i {0.0 0.1} $starts 5 1e-9
} -returnCodes error -match glob -result {post: no quench after the instant of period 5}

test quench-flat {a QCK that does not switch fails} -body {
    quench_starts {0 1e-9 2e-9} {0.6 0.6 0.6}
} -returnCodes error -match glob -result {post: QCK swings only*}

test tail-levels-flat {a tail current that does not switch fails} -body {
    tail_levels {0 1e-9 2e-9 3e-9} {0.05 0.05 0.05 0.05} 1e-9 0 2
} -returnCodes error -match glob -result {post: the tail current does not switch*}

test sample-seed {the envelope at the growth start is the 1 mV seed, offset removed} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    near [start_envelope $t $v $i $levels $starts 0 1e-9] 1e-3 0.05e-3
} -result 1

test sample-peak {the burst reads its 101 mV maximum} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    near [sample_peak $t $v $i $levels $starts 0 1e-9] 0.101 0.001
} -result 1

test sample-peak-half {half the burst reads half} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    set half {}
    foreach x $v { lappend half [expr {($x - 2e-3) / 2.0 + 2e-3}] }
    near [expr {[sample_peak $t $v $i $levels $starts 0 1e-9] / [sample_peak $t $half $i $levels $starts 0 1e-9]}] 2.0 0.01
} -result 1

test growth-end-known {growth ends where QCK falls, 25 ps into the tail's fall} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    near [growth_end $t $i $levels $starts 0 1e-9] 2.025e-9 1e-12
} -result 1

test sample-peak-next-seed {a seed injected after the fall is not read as the sample} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    # the burst scaled to 2.02 mV, and 5 mV of carrier from 2.3 ns on, after
    # this sample's growth has ended
    set pi [expr {acos(-1)}]
    set quiet {}
    foreach time $t value $v {
        set local [expr {fmod($time, 1e-9)}]
        set burst [expr {$time > 1.6e-9 && $time < 2.2e-9 ? ($value - 2e-3) / 50.0 : 0.0}]
        set late [expr {$time > 2.3e-9 ? 5e-3 * sin(2 * $pi * 60e9 * $time) : 0.0}]
        lappend quiet [expr {2e-3 + $burst + $late}]
    }
    near [sample_peak $t $quiet $i $levels $starts 0 1e-9] 2.02e-3 0.03e-3
} -result 1

# The burst of period 0 moved to peak at 2.040 ns, 15 ps after QCK falls
# and 5 ps before the tail passes 10 % of its on level, with a 20 ps sigma.
proc late_burst {times} {
    set pi [expr {acos(-1)}]
    set result {}
    foreach time $times {
        set x [expr {($time - 2.040e-9) / 20e-12}]
        set envelope [expr {1e-3 + 0.1 * exp(-0.5 * $x * $x)}]
        lappend result [expr {2e-3 + $envelope * cos(2 * $pi * 60e9 * ($time - 2.040e-9))}]
    }
    return $result
}

test growth-stop-known {growth stops where the tail falls through 10 %, 45 ps into its fall} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    near [growth_stop $t $i $levels $starts 0 1e-9] 2.045e-9 1e-12
} -result 1

test pulse-peak-late {a pulse that peaks after QCK falls reads its maximum} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    set late [late_burst $t]
    set pulse [pulse_peak $t $late $i $levels $starts 0 1e-9]
    set sample [sample_peak $t $late $i $levels $starts 0 1e-9]
    list [near $pulse 0.101 0.005] [expr {$sample < 0.085}]
} -result {1 1}

test pulse-peak-half {half the late pulse reads half} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    set late [late_burst $t]
    set half {}
    foreach x $late { lappend half [expr {($x - 2e-3) / 2.0 + 2e-3}] }
    near [expr {[pulse_peak $t $late $i $levels $starts 0 1e-9] / [pulse_peak $t $half $i $levels $starts 0 1e-9]}] 2.0 0.01
} -result 1

test pulse-peak-next-seed {a seed after the tail has turned off is not read} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    set pi [expr {acos(-1)}]
    set quiet {}
    foreach time $t value $v {
        set burst [expr {$time > 1.6e-9 && $time < 2.2e-9 ? ($value - 2e-3) / 50.0 : 0.0}]
        set late [expr {$time > 2.1e-9 ? 5e-3 * sin(2 * $pi * 60e9 * $time) : 0.0}]
        lappend quiet [expr {2e-3 + $burst + $late}]
    }
    near [pulse_peak $t $quiet $i $levels $starts 0 1e-9] 2.02e-3 0.03e-3
} -result 1

test growth-stop-stuck {a tail current that stays on fails} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    set stuck {}
    foreach time $t current $i { lappend stuck [expr {$time > 1.5e-9 ? 0.1 : $current}] }
    growth_stop $t $stuck $levels $starts 0 1e-9
} -returnCodes error -match glob -result {post: the tail current does not turn off in period 0}

test sample-lead-after {SMP falling 125 ps after the maximum reads -125 ps} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    near [expr {1e12 * [sample_lead $t $v $q $i $levels $starts 0 1e-9]}] -125.0 2.0
} -result 1

test sample-lead-before {SMP falling 15 ps before a late maximum reads +15 ps} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    near [expr {1e12 * [sample_lead $t [late_burst $t] $q $i $levels $starts 0 1e-9]}] 15.0 2.0
} -result 1

test sample-lead-stuck {an SMP that never falls fails} -body {
    lassign [periods] t i v q
    set starts [quench_starts $t $q]
    set levels [tail_levels $t $i 1e-9 0 1]
    set flat {}
    foreach x $q { lappend flat 1.2 }
    lset flat 0 0.0
    sample_lead $t $v $flat $i $levels $starts 0 1e-9
} -returnCodes error -match glob -result {post: the sample switch does not open in period 0}

test quench-window-known {the window of period 0 runs from the QCK rise at 1.5 ns to the next at 2.5 ns} -body {
    lassign [periods] t i v q
    lassign [quench_window $t $q 0 1e-9] t0 t1
    list [near $t0 1.5e-9 0.5e-12] [near $t1 2.5e-9 0.5e-12]
} -result {1 1}

test quench-window-later {a QCK rise 40 ps later opens the window 40 ps later} -body {
    lassign [periods 0.54e-9] t i v q
    near [lindex [quench_window $t $q 0 1e-9] 0] 1.54e-9 0.5e-12
} -result 1

test quench-window-peak {the burst of period 0 reads its 101 mV maximum in the window} -body {
    lassign [periods] t i v q
    near [window_peak $t $v $q 0 1e-9] 0.101 0.002
} -result 1

test quench-window-end {a period with no whole on-phase after it fails} -body {
    lassign [periods] t i v q
    quench_window $t $q 1 1e-9
} -returnCodes error -match glob -result {*no whole on-phase*}
