package require tcltest

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-tests-[pid]]
file mkdir $scratch

proc report {file total passed skipped failed args} {
    set ::counts($file) [list $total $passed $skipped $failed]
}

proc refuse_exit {file args} {
    error "$file called exit"
}

set passed 0
set failed 0
set skipped 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

# one child interpreter per file, so that a file's procs and counters stay its own
foreach path $files {
    set file [file tail $path]
    set child [interp create]
    interp eval $child {set argv {}; set argc 0}
    interp eval $child [package ifneeded tcltest [package present tcltest]]
    interp eval $child [list tcltest::configure -tmpdir $scratch]
    interp alias $child ::tcltest::ReportToParent {} report $file
    interp alias $child exit {} refuse_exit $file
    set broken [catch {interp eval $child [list source $path]} problem]

    # a file that stopped early never reached cleanupTests
    if {![info exists counts($file)]} {
        array set numbers [interp eval $child {array get ::tcltest::numTests}]
        report $file $numbers(Total) $numbers(Passed) $numbers(Skipped) $numbers(Failed)
    }
    interp delete $child

    lassign $counts($file) total file_passed file_skipped file_failed
    puts "$file:\tTotal\t$total\tPassed\t$file_passed\tSkipped\t$file_skipped\tFailed\t$file_failed"
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$broken} {
        puts "$file: error on load: $problem"
        incr failed
    } elseif {$total == 0} {
        puts "$file: no tests ran"
        incr failed
    }
}

file delete -force $scratch

set line "$passed passed, $failed failed"
if {$skipped > 0} {append line ", $skipped skipped"}
puts $line
exit [expr {$failed > 0}]
