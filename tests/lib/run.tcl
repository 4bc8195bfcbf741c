package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file join $root build tests lib]

# FRESH WORK AREA
# Cells saved by an earlier run would be loaded back under the same
# names, so the work area is emptied first.
file delete -force $work
file mkdir $work
cd $work
lappend auto_path [file join $root lib]
package require sustim

# RUN EVERY FILE
tcltest::configure -testdir $here -tmpdir $work -verbose e
set ::tcltest::testSingleFile false
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        lappend broken "[file tail $file]: $message"
    }
}

# SUMMARY
# cleanupTests is not called at the end, because inside a Tk shell it
# would exit before the summary.
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
foreach line $broken {
    puts "file stopped early: $line"
}
if {[llength $::tcltest::failFiles]} {
    puts "files with failures: [lsort -unique $::tcltest::failFiles]"
}
if {$skipped} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed || [llength $broken] ? 1 : 0}]
