package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator corners.tcl]

set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-corners-[pid]]]
file mkdir $work

proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc put {path data} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    return $path
}

# the project's limits file with one edit, which must match
proc limits {name pattern replacement} {
    set data [text [file join $::root signoff sicle.limits.toml]]
    if {![regsub -line $pattern $data $replacement data]} {
        error "test setup: sicle.limits.toml holds no '$pattern'"
    }
    return [put [file join $::work $name sicle.limits.toml] $data]
}

# the corner tables alone, for cases that the project's file cannot be edited into
proc corner_file {name text} {
    return [put [file join $::work $name.toml] $text]
}

# names and libraries
test corners-names {the three corners in file order} -body {
    corners::names
} -result {tt ss ff}

test corners-libraries {the Liberty library of each corner} -body {
    lmap name {tt ss ff} {corners::library $name}
} -result {sicle_tt_1p20V_25C sicle_ss_1p08V_125C sicle_ff_1p32V_m40C}

test corners-ss {a corner's values as the limits file gives them} -body {
    set corner [corners::corner ss]
    lmap key {name process vdd temp library} {dict get $corner $key}
} -result {ss ss 1.08 125 sicle_ss_1p08V_125C}

test corners-name-fraction {a fractional negative temperature and a short voltage} -body {
    corners::library_name {name xx vdd 0.9 temp -5.5}
} -result {sicle_xx_0p90V_m5p5C}

# refusals
test corners-unknown {an unknown corner is refused with the known ones} -body {
    corners::corner nokit
} -returnCodes error -result {corner 'nokit' is not in signoff/sicle.limits.toml (one of tt, ss, ff)}

test corners-none {a limits file without corner tables is refused} -body {
    corners::all [corner_file none "kind = \"cells\"\n\n\[\[spec\]\]\nname = \"np_gap\"\nmin = 0.96\n"]
} -returnCodes error -match glob -result {*/none.toml: no \[\[corner\]\] table}

test corners-missing-file {a missing limits file is refused by name} -body {
    corners::all [file join $work nothing.toml]
} -returnCodes error -match glob -result {*/nothing.toml: TOML file not found}

test corners-no-vdd {a corner without vdd is refused at its header line} -body {
    corners::corner tt [limits novdd {^vdd = 1.2$} {}]
} -returnCodes error -match glob -result {*/novdd/sicle.limits.toml:13: corner tt has no vdd}

test corners-garbled-vdd {a garbled vdd is refused at its own line} -body {
    corners::corner tt [limits garbled {^vdd = 1.2$} {vdd = 1.2V}]
} -returnCodes error -match glob -result {*/garbled/sicle.limits.toml:16: vdd of corner tt is '1.2V', not a number}

test corners-garbled-other {a garbled value of another corner is refused too, as every corner is read at once} -body {
    corners::corner tt [limits garbled_ff {^temp = -40$} {temp = cold}]
} -returnCodes error -match glob -result {*/garbled_ff/sicle.limits.toml:31: temp of corner ff is 'cold', not a number}

test corners-garbled-numbers {nan, inf, hex and an overflow are no numbers} -body {
    lmap value {nan inf 0x1 1e999 1.2.0 {}} {
        catch {corners::all [corner_file value "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = $value\ntemp = 25\n"]} message
        regsub {^.*/} $message {} message
        set message
    }
} -result {{value.toml:4: vdd of corner tt is 'nan', not a number} {value.toml:4: vdd of corner tt is 'inf', not a number} {value.toml:4: vdd of corner tt is '0x1', not a number} {value.toml:4: vdd of corner tt is '1e999', not a number} {value.toml:4: vdd of corner tt is '1.2.0', not a number} {value.toml:1: corner tt has no vdd}}

test corners-vdd-zero {a vdd of zero is refused and one just above it is taken} -body {
    set zero [corner_file zero "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0\ntemp = 25\n"]
    set small [corner_file small "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.001\ntemp = 25\n"]
    list [catch {corners::all $zero} message] [regsub {^.*/} $message {}] [corners::library tt $small]
} -result {1 {zero.toml:4: vdd of corner tt is 0, not above zero} sicle_tt_0p00V_25C}

test corners-no-temp {a corner without a temperature is refused} -body {
    corners::corner ss [limits notemp {^temp = 125$} {}]
} -returnCodes error -match glob -result {*/notemp/sicle.limits.toml:19: corner ss has no temp}

test corners-no-process {a corner without a process is refused} -body {
    corners::corner ff [limits noprocess {^process = "ff"$} {}]
} -returnCodes error -match glob -result {*/noprocess/sicle.limits.toml:27: corner ff has no process}

test corners-no-name {a corner table without a name is refused} -body {
    corners::all [limits noname {^name = "ss"$} {}]
} -returnCodes error -match glob -result {*/noname/sicle.limits.toml:19: a \[\[corner\]\] table has no name}

test corners-twice {a corner named twice is refused at its second table} -body {
    corners::all [limits twice {^name = "ff"$} {name = "tt"}]
} -returnCodes error -match glob -result {*/twice/sicle.limits.toml:28: corner tt appears twice, first at line 14}

test corners-bad-name {a name that cannot stand in a file name is refused} -body {
    corners::all [limits badname {^name = "ss"$} {name = "s s"}]
} -returnCodes error -match glob -result {*/badname/sicle.limits.toml:20: corner name 's s' is not lower-case letters and digits}

# the script and the Makefile
test corners-script {the script prints the names and the libraries} -body {
    list [exec tclsh [file join $root generator corners.tcl] -names] [exec tclsh [file join $root generator corners.tcl] -libraries]
} -result {{tt ss ff} {sicle_tt_1p20V_25C sicle_ss_1p08V_125C sicle_ff_1p32V_m40C}}

test corners-script-usage {the script refuses other arguments} -body {
    list [catch {exec tclsh [file join $root generator corners.tcl] -all} message] $message
} -result {1 {usage: tclsh generator/corners.tcl -names|-libraries}}

test corners-makefile {the Makefile's CORNERS and LIBRARY_NAMES are the script's} -body {
    exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make --no-print-directory -s -C $root \
        --eval {sicle-corners: ; @echo $(CORNERS) / $(LIBRARY_NAMES)} sicle-corners
} -result {tt ss ff / sicle_tt_1p20V_25C sicle_ss_1p08V_125C sicle_ff_1p32V_m40C}

# a tree of the Makefile and the scripts it runs to read its lists, with a garbled vdd
test corners-makefile-garbled {a limits file that cannot be read stops make with the script's message} -body {
    set top [file join $work tree]
    foreach folder {char generator cells signoff} {
        file mkdir [file join $top $folder]
        foreach path [glob -directory [file join $root $folder] *] {
            if {[file isfile $path]} {file copy -force $path [file join $top $folder]}
        }
    }
    file copy -force [file join $root Makefile] $top
    file copy -force [limits makefile {^vdd = 1.08$} {vdd = 1,08}] [file join $top signoff sicle.limits.toml]
    set status [catch {exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make --no-print-directory -s -C $top -n cdl 2>@1} output]
    list $status [lsearch -all -inline -regexp [split $output \n] {corners|Makefile}]
} -match glob -result {1 {{corners: signoff/sicle.limits.toml:22: vdd of corner ss is '1,08', not a number} {Makefile:*: \*\*\* the corners of signoff/sicle.limits.toml could not be read.  Stop.}}}

file delete -force $work
cleanupTests
