proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc save {name data} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    return $path
}

# a case copied with one edit
# A missing match stops the test, so that no test runs on an unchanged file.
proc variant {name from to} {
    set data [text [file join $::cases $name]]
    set start [string first $from $data]
    if {$start < 0} {error "test setup: '$from' is not in $name"}
    return [save [file tail $name] [string replace $data $start [expr {$start + [string length $from] - 1}] $to]]
}

proc pair {{verilog pair.v} {spef pair.spef.txt}} {
    foreach name {verilog spef} {
        set path [set $name]
        if {[file pathtype $path] eq "relative"} {set $name [file join $::cases $path]}
    }
    return [routed::block $verilog $spef [file join $::cases extracted]]
}

# the case log of a bench at a corner, from the folder that $::cases names
proc case_log {{corner tt}} {
    return [text [file join $::cases $corner.log.txt]]
}

# a figure of a post script's result, or none where it printed none
proc figure {result name} {
    if {![dict exists $result figures $name]} {return "none"}
    return [dict get $result figures $name]
}

# the notes of a post script's result that match a glob pattern
proc notes {result pattern} {
    return [lsearch -all -inline -glob [dict get $result notes] $pattern]
}

# a case log of ngspice with one measurement of one point set to a new value
proc change {log point name value} {
    set start [string first "point $point\n" $log]
    if {$start < 0} {error "test setup: point $point is not in the case log"}
    set next [string first "\npoint " $log [expr {$start + 1}]]
    if {$next < 0} {set next [string length $log]}
    set block [string range $log $start [expr {$next - 1}]]
    if {![regexp -line -indices "^$name\\s*=.*\$" $block range]} {error "test setup: $name is not at point $point"}
    set block [string replace $block {*}$range "$name = $value"]
    return [string replace $log $start [expr {$next - 1}] $block]
}

# runs a bench's post script with only the named variables of its environment set as given, and
# returns its exit status and output
proc post_script {script names changes} {
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    foreach {name value} $changes {set ::env($name) $value}
    set status [catch {exec tclsh [file join $::root benches $script] 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    foreach name $names {
        if {[info exists ::env($name)]} {unset ::env($name)}
        if {[dict exists $saved $name]} {set ::env($name) [dict get $saved $name]}
    }
    return [list $status $output]
}
