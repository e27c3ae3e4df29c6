# Runs every tcltest file here and exits non-zero on any failure

package require tcltest

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
tcltest::runAllTests
if {$passed == 0} {
    puts "no test ran"
    exit 1
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
