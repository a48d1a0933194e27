package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator lef.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_lef [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
set work [file join [temporaryDirectory] lef-reader]
file mkdir $work

# a LEF of two macros, TIE's SIZE line given
proc two_macros {name size} {
    set path [file join $::work $name.lef]
    set handle [open $path w]
    puts $handle "VERSION 5.7 ;\nMACRO INVX1\n  CLASS CORE ;\n  SIZE 1.440 BY 5.040 ;\nEND INVX1"
    puts $handle "MACRO TIE\n  CLASS CORE ;\n$size\n  PIN HI\n  END HI\nEND TIE\nEND LIBRARY"
    close $handle
    return $path
}

proc size {name text {cell TIE}} {
    lef::size [two_macros $name $text] $cell
}

test lef-committed {the committed LEF of C2X1} -body {
    lef::size [file join $root lef C2X1.lef] C2X1
} -result {3.840 5.040}

# sg13g2_inv_1 comes just before sg13g2_inv_16 in the kit's LEF
test lef-kit {one macro of the kit's LEF, among others whose names begin with its own} -body {
    list [lef::size $kit_lef sg13g2_inv_1] [lef::size $kit_lef sg13g2_inv_16]
} -result {{1.44 3.78} {9.12 3.78}}

test lef-either-macro {the second macro of a file, and the first} -body {
    list [size second "  SIZE 1.920 BY 5.040 ;"] [size first "  SIZE 1.920 BY 5.040 ;" INVX1]
} -result {{1.920 5.040} {1.440 5.040}}

test lef-comment {a comment after the SIZE} -body {
    size comment "  SIZE 1.920 BY 5.040 ; # two sites"
} -result {1.920 5.040}

test lef-smallest {a SIZE of one nm} -body {
    size smallest "  SIZE 0.001 BY 0.001 ;"
} -result {0.001 0.001}

test lef-missing-file {} -body {
    lef::size [file join $work none.lef] TIE
} -returnCodes error -match glob -result {*/none.lef: LEF not found}

test lef-no-macro {} -body {
    size nomacro "  SIZE 1.920 BY 5.040 ;" TAP
} -returnCodes error -match glob -result {*/nomacro.lef: no MACRO TAP}

test lef-no-size {a macro without a SIZE is refused at its MACRO line} -body {
    size nosize ""
} -returnCodes error -match glob -result {*/nosize.lef:6: MACRO TIE has no SIZE}

test lef-garbled-number {a SIZE that is not a decimal number is refused with its line} -body {
    lmap value {5.O40 inf 0x10 1e3 -1.920} {
        catch {size garbled "  SIZE $value BY 5.040 ;"} message
        set message
    }
} -match glob -result {{*/garbled.lef:8: SIZE of TIE holds '5.O40', not a decimal number above zero} *'inf'* *'0x10'* *'1e3'* *'-1.920'*}

test lef-zero {a SIZE of zero width or height is refused} -body {
    list [catch {size zero "  SIZE 0.000 BY 5.040 ;"} first] $first [catch {size zero "  SIZE 1.920 BY 0 ;"} second] $second
} -match glob -result {1 {*/zero.lef:8: SIZE of TIE holds '0.000', not a decimal number above zero} 1 {*:8: SIZE of TIE holds '0', *}}

test lef-unreadable {a SIZE line without BY or the semicolon is refused with its line} -body {
    list [catch {size unreadable "  SIZE 1.920 5.040 ;"} first] $first [catch {size unreadable "  SIZE 1.920 BY 5.040"} second] $second
} -match glob -result {1 {*/unreadable.lef:8: cannot read 'SIZE 1.920 5.040 ;', 'SIZE WIDTH BY HEIGHT ;' expected} 1 {*:8: cannot read 'SIZE 1.920 BY 5.040'*}}

test lef-second-size {a macro with two SIZE lines is refused at the second} -body {
    size twice "  SIZE 1.920 BY 5.040 ;\n  SIZE 1.440 BY 5.040 ;"
} -returnCodes error -match glob -result {*/twice.lef:9: a second SIZE in MACRO TIE}

test lef-macro-twice {a macro given twice is refused} -body {
    size again "  SIZE 1.920 BY 5.040 ;\nEND TIE\nMACRO TIE\n  SIZE 1.920 BY 5.040 ;"
} -returnCodes error -match glob -result {*/again.lef:10: a second MACRO TIE, the first at line 6}

test lef-cut-off {a macro without its END line is refused} -body {
    set path [file join $work cut.lef]
    set handle [open $path w]
    puts $handle "MACRO TIE\n  SIZE 1.920 BY 5.040 ;\n  PIN HI"
    close $handle
    lef::size $path TIE
} -returnCodes error -match glob -result {*/cut.lef:1: MACRO TIE has no END TIE, the LEF is cut off}

# TIE's SIZE is missing, and INVX1's must not stand in for it
test lef-no-borrowing {the SIZE of another macro is never taken} -body {
    set path [file join $work borrow.lef]
    set handle [open $path w]
    puts $handle "MACRO TIE\n  CLASS CORE ;\nEND TIE\nMACRO INVX1\n  SIZE 1.440 BY 5.040 ;\nEND INVX1"
    close $handle
    lef::size $path TIE
} -returnCodes error -match glob -result {*/borrow.lef:1: MACRO TIE has no SIZE}

file delete -force $work
cleanupTests
