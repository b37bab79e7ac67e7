# ============================================================================
# post.tcl   figures of the proof, main and fast benches
# ============================================================================
#
# usage: tclsh bench/measure/post.tcl proof|main|fast
# Reads BENCH.dat (time, vd, swg and for proof itail) from SIGNOFF_DIR.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here .. schedule.tcl]

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# ----------------------------------------------------------------------------
# Quench timing from the switch gate
# ----------------------------------------------------------------------------

# On-phase starts (rising switch gate at mid-swing) and strobes (falling).
proc quench_edges {times swg} {
    set n [llength $times]
    set settled [lrange $swg [expr {$n / 4}] end]
    set low [tcl::mathfunc::min {*}$settled]
    set high [tcl::mathfunc::max {*}$settled]
    if {$high - $low < 0.3} {
        error "post: the switch gate swings only [format %.3f [expr {$high - $low}]] V"
    }
    set middle [expr {($low + $high) / 2.0}]
    set t_end [lindex $times end]
    return [list \
        [measure::level_crossings $times $swg $middle 0 $t_end rise] \
        [measure::level_crossings $times $swg $middle 0 $t_end fall] \
        $low $high]
}

# On-phase start of period index, counting whole periods from time zero.
proc on_start {starts index period} {
    foreach t $starts {
        if {$t >= $index * $period && $t < ($index + 1) * $period} {
            return $t
        }
    }
    error "post: no on-phase starts in period $index"
}

proc strobe_after {strobes t} {
    foreach s $strobes {
        if {$s > $t} { return $s }
    }
    error "post: no strobe after $t"
}

# Peak, peak time and strobe skew of period index.
proc sample {times vd starts strobes index period} {
    set t0 [on_start $starts $index $period]
    set t1 [expr {$t0 + $period}]
    set peak [measure::peak $times $vd $t0 $t1]
    return [list $t0 $peak]
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc read_run {bench} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR is not set"
    }
    set table [measure::read_table [file join $::env(SIGNOFF_DIR) $bench.dat]]
    return $table
}

proc proof {} {
    set table [read_run proof]
    set times [measure::column $table time]
    set vd [measure::column $table vd]
    set itail [measure::column $table itail]
    lassign [quench_edges $times [measure::column $table swg]] starts strobes
    set period 1e-9

    # last whole period: seed at the on-phase start, peak before the quench
    set index [expr {int([lindex $times end] / $period) - 2}]
    set t0 [on_start $starts $index $period]
    set strobe [strobe_after $strobes $t0]
    set seed [measure::peak $times $vd [expr {$t0 - 17e-12}] $t0]
    set peak [measure::peak $times $vd $t0 [expr {$t0 + $period}]]
    figure regeneration_db [measure::db20 [expr {$peak / $seed}]]
    figure seed_mv [expr {$seed * 1e3}]
    figure peak_mv [expr {$peak * 1e3}]

    # tail current edge, between its settled on and off levels
    set on [measure::peak $times $itail [expr {$strobe - 60e-12}] [expr {$strobe - 50e-12}]]
    set off [measure::peak $times $itail [expr {$t0 - 60e-12}] [expr {$t0 - 50e-12}]]
    figure tail_edge_ps [expr {1e12 * [measure::transition $times $itail $off $on \
        [expr {$t0 - 200e-12}] [expr {$t0 + 300e-12}] rise]}]
}

proc main_bench {name slots period} {
    set table [read_run $name]
    set times [measure::column $table time]
    set vd [measure::column $table vd]
    lassign [quench_edges $times [measure::column $table swg]] starts strobes

    set peaks [dict create]
    set starts_of [dict create]
    foreach slot $slots {
        set slot_name [lindex $slot 0]
        set index [::schedule::last_period $slots $slot_name]
        lassign [sample $times $vd $starts $strobes $index $period] t0 peak
        dict set peaks $slot_name $peak
        dict set starts_of $slot_name $t0
    }
    return [list $times $vd $starts $strobes $peaks $starts_of]
}

proc gain_of {peak} {
    # 1.000 mV is the available peak voltage of the source at -50 dBm
    return [measure::db20 [expr {$peak / 1e-3}]]
}

proc main {} {
    set slots $::schedule::main
    set period 1e-9
    lassign [main_bench main $slots $period] times vd starts strobes peaks starts_of

    set gain [gain_of [dict get $peaks level-50]]
    figure gain_db $gain

    figure step_error_db [measure::step_error {-56 -50 -44} \
        [list [dict get $peaks level-56] [dict get $peaks level-50] [dict get $peaks level-44]]]

    # compression against the -50 dBm gain
    set levels {-50 -44 -40 -38 -36 -34 -32 -30 -28 -26 -24}
    set gains {}
    foreach level $levels {
        lappend gains [expr {[gain_of [dict get $peaks level$level]] - ($level + 50)}]
    }
    lassign [measure::p1db $levels $gains $gain] p1db bound
    figure p1db_dbm $p1db
    if {$bound eq "lower"} {
        puts "note: no 1 dB compression up to -24 dBm, so p1db_dbm is a lower bound"
    }

    # phases at the instant of the -50 dBm envelope maximum
    set t_level [dict get $starts_of level-50]
    set offset [expr {[measure::peak_time $times $vd $t_level [expr {$t_level + $period}]] - $t_level}]
    set phases {}
    set skews {}
    foreach slot {phase-0 phase-90 phase-180 phase-270} {
        set t0 [dict get $starts_of $slot]
        set tref [expr {$t0 + $offset}]
        lappend phases [measure::phase_deg $times $vd $tref [expr {$tref - 60e-12}] [expr {$tref + 20e-12}]]
        set t_peak [measure::peak_time $times $vd $t0 [expr {$t0 + $period}]]
        lappend skews [expr {[strobe_after $strobes $t0] - $t_peak}]
    }
    figure phase_error_deg [measure::spacing_error $phases]
    figure carry_error_db [expr {[gain_of [dict get $peaks phase-0]] - $gain}]
    figure strobe_skew_ps [expr {1e12 * [measure::worst_abs $skews]}]
    figure kick_db [measure::db20 [expr {[dict get $peaks kick] / [dict get $peaks level-50]}]]

    # residue of the last sample at the start of the next on-phase
    set last [::schedule::last_period $slots phase-270]
    set t_next [on_start $starts [expr {$last + 1}] $period]
    set residue [measure::peak $times $vd [expr {$t_next - 17e-12}] $t_next]
    figure residue_db [measure::db20 [expr {[dict get $peaks phase-270] / $residue}]]
}

proc fast {} {
    set slots $::schedule::fast
    set period 0.5e-9
    lassign [main_bench fast $slots $period] times vd starts strobes peaks starts_of
    figure gain_db [gain_of [dict get $peaks level-50]]
    set last [::schedule::last_period $slots level-50]
    set t_next [on_start $starts [expr {$last + 1}] $period]
    set residue [measure::peak $times $vd [expr {$t_next - 17e-12}] $t_next]
    figure residue_db [measure::db20 [expr {[dict get $peaks level-50] / $residue}]]
}

# ----------------------------------------------------------------------------

if {$argc != 1 || [lindex $argv 0] ni {proof main fast}} {
    puts stderr "usage: tclsh post.tcl proof|main|fast"
    exit 2
}
if {[catch {[lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
