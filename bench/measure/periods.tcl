# ============================================================================
# periods.tcl   growth starts and samples of quench periods
# ============================================================================

# A slot's values are set at its instant in each period and applied when QCK
# next falls, so the growth of period index is the first one after the first
# QCK fall that follows the instant of index.

# Tail current with the carrier and its harmonics removed: the drops across
# the degeneration resistors carry the oscillation at twice its frequency.
proc tail_current {times itail} {
    return [measure::smooth $times $itail [expr {1.0 / 60e9}]]
}

# Falling QCK edges, at mid-swing.
proc quench_starts {times qck} {
    set low [tcl::mathfunc::min {*}$qck]
    set high [tcl::mathfunc::max {*}$qck]
    if {$high - $low < 0.3} {
        error "post: QCK swings only [format %.3f [expr {$high - $low}]] V"
    }
    return [measure::level_crossings $times $qck [expr {($low + $high) / 2.0}] \
        [lindex $times 0] [lindex $times end] fall]
}

# Settled off and on levels of the tail current over periods first to last,
# as its 10th and 90th percentiles.
proc tail_levels {times itail period first last} {
    set window {}
    foreach t $times i $itail {
        if {$t < $first * $period || $t >= ($last + 1) * $period} continue
        lappend window $i
    }
    if {[llength $window] == 0} {
        error "post: no data in periods $first to $last"
    }
    set low [measure::percentile $window 0.1]
    set high [measure::percentile $window 0.9]
    if {$high - $low < 1e-3} {
        error "post: the tail current does not switch in periods $first to $last"
    }
    return [list $low $high]
}

# Growth start of period index: where the tail current rises through 10 % of
# its on level after the slot of index has been applied.
proc growth_start {times itail levels starts index period} {
    lassign $levels low high
    set instant [expr {$index * $period + [::schedule::instant $period]}]
    set applied {}
    foreach t $starts {
        if {$t > $instant} {
            set applied $t
            break
        }
    }
    if {$applied eq ""} {
        error "post: no quench after the instant of period $index"
    }
    set level [expr {$low + 0.1 * ($high - $low)}]
    set crossings [measure::level_crossings $times $itail $level $applied [expr {$applied + $period}] rise]
    if {[llength $crossings] == 0} {
        error "post: no growth start in period $index"
    }
    return [lindex $crossings 0]
}

# End of growth of period index: the next fall of QCK, where the detector's
# sample switch opens and the next slot is applied.
proc growth_end {times itail levels starts index period} {
    set t0 [growth_start $times $itail $levels $starts $index $period]
    foreach t $starts {
        if {$t > $t0} {
            return $t
        }
    }
    error "post: no quench after the growth of period $index"
}

# Stop of growth of period index: where the tail current falls back through
# 10 % of its on level. The tail turns off some tens of picoseconds after
# QCK falls, and the envelope grows until then.
proc growth_stop {times itail levels starts index period} {
    lassign $levels low high
    set t0 [growth_start $times $itail $levels $starts $index $period]
    set level [expr {$low + 0.1 * ($high - $low)}]
    set crossings [measure::level_crossings $times $itail $level $t0 [expr {$t0 + $period}] fall]
    if {[llength $crossings] == 0} {
        error "post: the tail current does not turn off in period $index"
    }
    return [lindex $crossings 0]
}

# Envelope maximum of the output pulse of period index, as a user sees it
# at OUTP-OUTN: from its growth start to one carrier period past the stop
# of its growth, so that a crest at the stop is read with its neighbours.
proc pulse_peak {times vd itail levels starts index period} {
    set t0 [growth_start $times $itail $levels $starts $index $period]
    set t1 [expr {[growth_stop $times $itail $levels $starts $index $period] + 1.0 / 60e9}]
    return [measure::envelope_peak $times $vd $t0 $t1]
}

# Envelope maximum of the sample grown in period index, from its growth
# start to the end of its growth, so the seed that the next slot injects is
# not read as this sample.
proc sample_peak {times vd itail levels starts index period} {
    set t0 [growth_start $times $itail $levels $starts $index $period]
    set t1 [growth_end $times $itail $levels $starts $index $period]
    return [measure::envelope_peak $times $vd $t0 $t1]
}

# Envelope at the growth start of period index.
proc start_envelope {times values itail levels starts index period} {
    set t0 [growth_start $times $itail $levels $starts $index $period]
    return [measure::envelope_at $times $values $t0]
}

# Time by which the sample switch opens ahead of the output maximum of
# period index: positive when SMP falls before the maximum, negative after.
proc sample_lead {times vd smp itail levels starts index period} {
    set t0 [growth_start $times $itail $levels $starts $index $period]
    set t1 [expr {[growth_stop $times $itail $levels $starts $index $period] + 1.0 / 60e9}]
    set t_peak [measure::peak_time $times $vd $t0 $t1]
    set low [tcl::mathfunc::min {*}$smp]
    set high [tcl::mathfunc::max {*}$smp]
    set holds [measure::level_crossings $times $smp [expr {($low + $high) / 2.0}] $t0 [expr {$t0 + $period}] fall]
    if {[llength $holds] == 0} {
        error "post: the sample switch does not open in period $index"
    }
    return [expr {$t_peak - [lindex $holds 0]}]
}

# On-phase window of period index from QCK alone, for benches that cannot
# read the tail current: from the first QCK rise after the slot of index
# has been applied to the QCK rise that follows, so the whole output pulse
# and its decay lie inside and the next seed does not.
proc quench_window {times qck index period} {
    set low [tcl::mathfunc::min {*}$qck]
    set high [tcl::mathfunc::max {*}$qck]
    if {$high - $low < 0.3} {
        error "post: QCK swings only [format %.3f [expr {$high - $low}]] V"
    }
    set middle [expr {($low + $high) / 2.0}]
    set t_end [lindex $times end]
    set instant [expr {$index * $period + [::schedule::instant $period]}]
    set falls [measure::level_crossings $times $qck $middle $instant $t_end fall]
    if {[llength $falls] == 0} {
        error "post: no quench after the instant of period $index"
    }
    set rises [measure::level_crossings $times $qck $middle [lindex $falls 0] $t_end rise]
    if {[llength $rises] < 2} {
        error "post: no whole on-phase after the instant of period $index"
    }
    return [lrange $rises 0 1]
}

# Envelope maximum of the output pulse of period index within its QCK window.
proc window_peak {times vd qck index period} {
    lassign [quench_window $times $qck $index $period] t0 t1
    return [measure::envelope_peak $times $vd $t0 $t1]
}
