# ============================================================================
# run_all.tcl   measurement tests, then sign-off of every configuration
# ============================================================================
#
# usage: tclsh tests/run_all.tcl [signoff/NAME.toml ...]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

proc count {ok what} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAILED: $what"
    }
}

# ----------------------------------------------------------------------------
# Measurement tests
# ----------------------------------------------------------------------------

set status [catch {exec tclsh tests/run_tests.tcl 2>@1} output options]
puts $output
if {![regexp {measurement tests: (\d+) passed, (\d+) failed} $output -> good bad]} {
    count 0 "measurement tests printed no count"
} else {
    incr passed $good
    incr failed $bad
    if {$status != 0 && $bad == 0} {
        count 0 "measurement tests exited with an error"
    }
}

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

set configs $argv
if {[llength $configs] == 0} {
    foreach path [lsort [glob -nocomplain signoff/*.toml]] {
        if {![string match *.limits.toml $path]} {
            lappend configs $path
        }
    }
}
if {[llength $configs] == 0} {
    count 0 "no sign-off configuration in signoff/"
}

# The configurations run side by side, because each one's longest runs
# leave most cores idle near its end. Each writes its own log.
set logs [file join $root build signoff_logs]
file mkdir $logs
set running {}
foreach config $configs {
    set log [file join $logs [file rootname [file tail $config]].log]
    file delete -force $log $log.rc
    set script "signoff run [list $config] > [list $log] 2>&1; echo \$? > [list $log.rc]"
    exec sh -c $script &
    lappend running $config $log [clock seconds]
}

foreach {config log start} $running {
    while {![file exists $log.rc] || [file size $log.rc] == 0} {
        after 5000
    }
    after 200
    set channel [open $log.rc]
    set status [string trim [read $channel]]
    close $channel
    set channel [open $log]
    set output [read $channel]
    close $channel
    puts $output
    set verdict [lindex [split [string trim $output] "\n"] end]
    puts "signoff run $config: [expr {[clock seconds] - $start}] s wall"
    # OPEN leaves only rows of signoff/pending failing; only PASS is signed off
    count [expr {$status eq "0" && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]}] "signoff run $config: $verdict"
}

# ----------------------------------------------------------------------------
# Open items
# ----------------------------------------------------------------------------

puts "\nOpen items (signoff/pending):"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending]
    puts [string trimright [read $channel]]
    close $channel
} else {
    count 0 "signoff/pending is missing"
}

if {[info exists ::env(CI_START)]} {
    puts "CI wall time: [expr {[clock seconds] - $::env(CI_START)}] s"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
