# ============================================================================
# post.tcl   figures of the proof, openloop, main and fast benches
# ============================================================================
#
# usage: tclsh bench/measure/post.tcl proof|openloop|main|fast|compress
# Reads BENCH.dat (time, vd, itail and others) from SIGNOFF_DIR.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here periods.tcl]
source [file join $here .. schedule.tcl]

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# 1.000 mV is the available peak voltage of the source at -50 dBm
proc gain_of {peak} {
    return [measure::db20 [expr {$peak / 1e-3}]]
}

proc read_run {bench} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR is not set"
    }
    return [measure::read_table [file join $::env(SIGNOFF_DIR) $bench.dat]]
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc proof {} {
    set table [read_run proof]
    set times [measure::column $table time]
    set vd [measure::column $table vd]
    set vt [measure::column $table vt]
    set itail [tail_current $times [measure::column $table itail]]
    set starts [quench_starts $times [measure::column $table qck]]
    set slots $::schedule::proof
    set period 1e-9
    set steady [::schedule::last_period $slots steady]
    set gated [::schedule::first_period $slots gated]
    set rest [::schedule::first_period $slots rest]
    set levels [tail_levels $times $itail $period [expr {$steady - 3}] $steady]

    # regeneration of the period grown from rest
    set seed [start_envelope $times $vd $itail $levels $starts $rest $period]
    set peak [sample_peak $times $vd $itail $levels $starts $rest $period]
    figure regeneration_db [measure::db20 [expr {$peak / $seed}]]
    figure seed_db [gain_of [start_envelope $times $vt $itail $levels $starts $rest $period]]
    figure peak_mv [expr {$peak * 1e3}]

    # residue of the last steady sample, tone gated off
    set last [sample_peak $times $vd $itail $levels $starts $steady $period]
    set residue [start_envelope $times $vd $itail $levels $starts $gated $period]
    figure residue_db [measure::db20 [expr {$last / $residue}]]
    figure carry_db [measure::db20 [expr {$residue / $seed}]]

    # tail edge and duty
    set t0 [growth_start $times $itail $levels $starts $steady $period]
    lassign $levels low high
    figure tail_edge_ps [expr {1e12 * [measure::edge_time $times $itail $low $high \
        $t0 [expr {$t0 + $period}] fall]}]
    figure tail_duty [measure::duty $times $itail [expr {($low + $high) / 2.0}] \
        [expr {($steady - 3) * $period}] [expr {($steady + 1) * $period}]]
}

proc openloop {} {
    set table [read_run openloop]
    set times [measure::column $table time]
    set vd [measure::column $table vd]
    set itail [tail_current $times [measure::column $table itail]]
    set starts [quench_starts $times [measure::column $table qck]]
    set slots $::schedule::openloop
    set period 1e-9
    # each code has its own tail current, so its own levels
    foreach slot {code16 code0 code31} {
        set index [::schedule::last_period $slots $slot]
        set first [expr {max([::schedule::first_period $slots $slot], $index - 2)}]
        set levels [tail_levels $times $itail $period $first $index]
        figure gain_${slot}_db [gain_of [sample_peak $times $vd $itail $levels $starts $index $period]]
    }
}

proc main {} {
    set table [read_run main]
    set times [measure::column $table time]
    set vd [measure::column $table vd]
    set itail [tail_current $times [measure::column $table itail]]
    set starts [quench_starts $times [measure::column $table qck]]
    set smp [measure::column $table smp]
    set slots $::schedule::main
    set period 1e-9
    set first [::schedule::first_period $slots gap]
    set levels [tail_levels $times $itail $period $first [expr {$first + 10}]]

    set peaks [dict create]
    foreach slot $slots {
        set name [lindex $slot 0]
        if {$name in {calibrate gap residue}} continue
        set index [::schedule::last_period $slots $name]
        dict set peaks $name [sample_peak $times $vd $itail $levels $starts $index $period]
    }

    set gain [gain_of [dict get $peaks level-50]]
    figure gain_db $gain
    figure cal_error_db [measure::db20 [expr {[dict get $peaks level-40] / 0.1}]]
    figure step_error_db [measure::step_error {-56 -50 -44} \
        [list [dict get $peaks level-56] [dict get $peaks level-50] [dict get $peaks level-44]]]

    # compression against the -50 dBm gain, on the whole output pulse
    set inputs {-50 -44 -40 -38 -36 -34 -32 -30 -28 -26 -24}
    set gains {}
    foreach level $inputs {
        set index [::schedule::last_period $slots level$level]
        set pulse [pulse_peak $times $vd $itail $levels $starts $index $period]
        lappend gains [expr {[gain_of $pulse] - ($level + 50)}]
    }
    figure pulse_gain_db [expr {[lindex $gains 0]}]
    set index [::schedule::last_period $slots level-50]
    figure sample_lead_ps [expr {1e12 * [sample_lead $times $vd $smp $itail $levels $starts $index $period]}]
    lassign [measure::p1db $inputs $gains [lindex $gains 0]] p1db bound
    figure p1db_dbm $p1db
    if {$bound eq "lower"} {
        puts "note: no 1 dB compression up to -24 dBm, so p1db_dbm is a lower bound"
    }

    # phases at the instant of the -50 dBm envelope maximum
    set index [::schedule::last_period $slots level-50]
    set t_level [growth_start $times $itail $levels $starts $index $period]
    set offset [expr {[measure::peak_time $times $vd $t_level [expr {$t_level + $period}]] - $t_level}]
    set smp_mid [expr {([tcl::mathfunc::min {*}$smp] + [tcl::mathfunc::max {*}$smp]) / 2.0}]
    set phases {}
    set skews {}
    foreach slot {phase-0 phase-90 phase-180 phase-270} {
        set index [::schedule::last_period $slots $slot]
        set t0 [growth_start $times $itail $levels $starts $index $period]
        set tref [expr {$t0 + $offset}]
        lappend phases [measure::phase_deg $times $vd $tref [expr {$tref - 60e-12}] [expr {$tref + 20e-12}]]
        set t_peak [measure::peak_time $times $vd $t0 [expr {$t0 + $period}]]
        set holds [measure::level_crossings $times $smp $smp_mid $t0 [expr {$t0 + $period}] fall]
        if {[llength $holds] == 0} {
            error "post: the sample switch does not open in period $index"
        }
        lappend skews [expr {[lindex $holds 0] - $t_peak}]
    }
    figure phase_error_deg [measure::spacing_error $phases]
    figure carry_error_db [expr {[gain_of [dict get $peaks phase-0]] - $gain}]
    figure strobe_skew_ps [expr {1e12 * [measure::worst_abs $skews]}]
    figure kick_db [measure::db20 [expr {[dict get $peaks kick] / [dict get $peaks level-50]}]]

    # residue of the last sample at the next growth start, tone gated off,
    # and the carry against the -56 dBm seed grown from rest, taken to -50
    set gated [::schedule::first_period $slots residue]
    set residue [start_envelope $times $vd $itail $levels $starts $gated $period]
    figure residue_db [measure::db20 [expr {[dict get $peaks phase-270] / $residue}]]
    set rest [::schedule::first_period $slots level-56]
    set seed [expr {[start_envelope $times $vd $itail $levels $starts $rest $period] * pow(10.0, 6.0 / 20.0)}]
    figure carry_db [measure::db20 [expr {$residue / $seed}]]
}

proc compress {} {
    set table [read_run compress]
    set times [measure::column $table time]
    set vd [measure::column $table vd]
    set qck [measure::column $table qck]
    set slots $::schedule::compress
    set period 1e-9

    set inputs {-50 -46 -43 -40 -38 -36 -34 -32}
    set gains {}
    foreach level $inputs {
        set index [::schedule::last_period $slots level$level]
        set pulse [window_peak $times $vd $qck $index $period]
        lappend gains [expr {[gain_of $pulse] - ($level + 50)}]
        if {$level == -40} {
            figure out40_mv [expr {$pulse * 1e3}]
        }
    }
    figure gain_db [lindex $gains 0]
    lassign [measure::p1db $inputs $gains [lindex $gains 0]] p1db bound
    figure p1db_dbm $p1db
    if {$bound eq "lower"} {
        puts "note: no 1 dB compression up to -32 dBm, so p1db_dbm is a lower bound"
    }
}

proc fast {} {
    set table [read_run fast]
    set times [measure::column $table time]
    set vd [measure::column $table vd]
    set itail [tail_current $times [measure::column $table itail]]
    set starts [quench_starts $times [measure::column $table qck]]
    set slots $::schedule::fast
    set period 0.5e-9
    set first [::schedule::first_period $slots gap]
    set levels [tail_levels $times $itail $period $first [expr {$first + 5}]]
    set index [::schedule::last_period $slots level-50]
    set peak [sample_peak $times $vd $itail $levels $starts $index $period]
    figure gain_db [gain_of $peak]
    set residue [start_envelope $times $vd $itail $levels $starts [expr {$index + 1}] $period]
    figure residue_db [measure::db20 [expr {$peak / $residue}]]
}

# ----------------------------------------------------------------------------

if {$argc != 1 || [lindex $argv 0] ni {proof openloop main fast compress}} {
    puts stderr "usage: tclsh post.tcl proof|openloop|main|fast|compress"
    exit 2
}
if {[catch {[lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
