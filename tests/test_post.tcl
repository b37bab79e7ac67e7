# ============================================================================
# test_post.tcl   known-answer tests of the compress bench's figures
# ============================================================================

package require tcltest
namespace import ::tcltest::test
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench schedule.tcl]

# ----------------------------------------------------------------------------
# Synthetic compress run
# ----------------------------------------------------------------------------

# The compress schedule at 1 GHz, 0.5 ps steps. Each period's tail ramps on
# between 0.5 and 0.55 ns and off between 1.0 and 1.05 ns, QCK falls just
# after each whole period, and the pulse grown from the slot of period k
# peaks at 0.9 ns of period k + 1 with a Gaussian envelope (sigma 60 ps),
# inside the on-phase that QCK opens at 0.5 ns of that period.
# Its amplitude is the slot's input peak (1 mV at -50 dBm) times the gain in
# dB that gain_at returns for the slot's level.
proc compress_run {folder gain_at {scale 1.0}} {
    set pi [expr {acos(-1)}]
    set levels {}
    foreach slot $::schedule::compress {
        lassign $slot name level phase count
        for {set k 0} {$k < $count} {incr k} {
            lappend levels $level
        }
    }
    file mkdir $folder
    set channel [open [file join $folder compress.dat] w]
    puts $channel "time vd qck itail"
    set periods [llength $levels]
    for {set i 0} {$i * 0.5e-12 <= ($periods + 2.0) * 1e-9} {incr i} {
        set t [expr {$i * 0.5e-12}]
        set period [expr {int(floor($t / 1e-9))}]
        set local [expr {$t - $period * 1e-9}]
        if {$local < 0.5e-9} {
            set current [expr {$local < 0.05e-9 && $t > 0.5e-9 ? 1e-2 * (1 - $local / 0.05e-9) : 0.0}]
        } else {
            set current [expr {1e-2 * min(($local - 0.5e-9) / 0.05e-9, 1.0)}]
        }
        set on [expr {$local >= 0.5e-9 || ($local < 0.025e-9 && $t > 0.5e-9)}]
        set amplitude 0.0
        if {$period >= 1 && $period <= $periods} {
            set level [lindex $levels [expr {$period - 1}]]
            set gain [{*}$gain_at $level]
            set amplitude [expr {$scale * 1e-3 * pow(10.0, ($level + 50.0) / 20.0) * pow(10.0, $gain / 20.0)}]
        }
        set x [expr {($local - 0.9e-9) / 60e-12}]
        set envelope [expr {1e-5 + $amplitude * exp(-0.5 * $x * $x)}]
        set vd [expr {1e-3 + $envelope * cos(2 * $pi * 60e9 * $t)}]
        puts $channel [format "%.7g %.7g %.3g %.6g" $t $vd [expr {$on ? 1.2 : 0.0}] $current]
    }
    close $channel
    return $folder
}

# 30 dB up to -40 dBm, then 0.5, 1, 2 and 3 dB less at -38 to -32 dBm
proc compressing {level} {
    return [dict get {-50 30.0 -46 30.0 -43 30.0 -40 30.0 -38 29.5 -36 29.0 -34 28.0 -32 27.0} $level]
}

proc linear {level} {
    return 30.0
}

proc post {folder} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root bench measure post.tcl] compress 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    if {$status} {
        error $output
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set cases [file join [pwd] build tests compress]

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test compress-known {30 dB losing 1 dB at -36 dBm reads 30 dB and -36 dBm} -body {
    set figures [post [compress_run [file join $cases known] compressing]]
    list [near [dict get $figures gain_db] 30.0 0.1] [near [dict get $figures p1db_dbm] -36.0 0.1] \
        [near [dict get $figures out40_mv] 100.0 1.5]
} -result {1 1 1}

test compress-half {half the output reads 6 dB less gain and the same P1dB} -body {
    set figures [post [compress_run [file join $cases half] compressing 0.5]]
    list [near [dict get $figures gain_db] 23.98 0.1] [near [dict get $figures p1db_dbm] -36.0 0.1]
} -result {1 1}

test compress-linear {no compression up to -32 dBm gives -32 dBm as a lower bound} -body {
    set figures [post [compress_run [file join $cases linear] linear]]
    near [dict get $figures p1db_dbm] -32.0 0.01
} -result 1

test compress-missing {a run folder with no data fails} -body {
    file mkdir [file join $cases missing]
    post [file join $cases missing]
} -returnCodes error -match glob -result *

test compress-garbled {a garbled data file fails} -body {
    file mkdir [file join $cases garbled]
    file copy -force [file join $here cases garbled.dat] [file join $cases garbled compress.dat]
    post [file join $cases garbled]
} -returnCodes error -match glob -result *
