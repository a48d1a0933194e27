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
