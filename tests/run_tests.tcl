# ============================================================================
# run_tests.tcl   runs the measurement tests and counts them
# ============================================================================

package require tcltest

set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -file {test_*.tcl} -singleproc 1 \
    -tmpdir [file join [pwd] build tests] -verbose {e}
file mkdir [file join [pwd] build tests]

# A case named in tests/misses fails without failing the run.
set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] "\n"] {
        set name [lindex [split $line] 0]
        if {$name ne "" && ![string match "#*" $name]} {
            lappend misses $name
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
proc ::tcltest::cleanupTestsHook {} {}

rename ::tcltest::test ::tcltest::test_inner
proc ::tcltest::test {name description args} {
    global passed failed missed misses
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_inner $name $description {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        if {$name in $misses} {
            incr missed
            puts "listed miss: $name"
        } else {
            incr failed
        }
    } else {
        incr passed
    }
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}

puts "measurement tests: $passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
