package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]
source [file join $root sizing x1.tcl]
set cases [file join $root tests cases bench]

proc read_case {name} {
    global cases
    set f [open [file join $cases $name]]
    set text [read $f]
    close $f
    return $text
}

# FIGURE READER
test bench-1.1 {a figure is read} {
    ::ectile::bench::figure [read_case good.out] energy_fj
} 23.947

test bench-1.2 {a missing figure fails} -body {
    ::ectile::bench::figure [read_case good.out] delay_ps
} -returnCodes error -result {bench output has no figure delay_ps}

test bench-1.3 {a failed measure anywhere fails} -body {
    ::ectile::bench::figure [read_case failed.out] energy_fj
} -returnCodes error -match glob -result {bench output holds an error: edge_out*failed!}

test bench-1.4 {a garbled value fails} -body {
    ::ectile::bench::figure [read_case garbled.out] energy_fj
} -returnCodes error -match glob -result {bench figure energy_fj is not a number*}

test bench-1.5 {an ngspice error fails} -body {
    ::ectile::bench::figure [read_case error.out] energy_fj
} -returnCodes error -match glob -result {bench output holds an error*}

test bench-1.6 {one name with two values fails} -body {
    ::ectile::bench::figure "swing_ratio = 0.9\nswing_ratio = 1.1\n" swing_ratio
} -returnCodes error -match glob -result {*different values*}

test bench-1.7 {empty output fails} -body {
    ::ectile::bench::figure "" energy_fj
} -returnCodes error -result {bench output has no figure energy_fj}

# TOLERANCE
test bench-2.1 {just inside 10 % passes, above and below} {
    list [::ectile::bench::within 10.99 10 0.1] [::ectile::bench::within 9.01 10 0.1]
} {1 1}

test bench-2.2 {just past 10 % fails, above and below} {
    list [::ectile::bench::within 11.01 10 0.1] [::ectile::bench::within 8.99 10 0.1]
} {0 0}

test bench-2.3 {a zero reference fails} -body {
    ::ectile::bench::within 1 0 0.1
} -returnCodes error -result {a zero reference cannot be compared}

# ENERGY HAND CHECK
# A CML cell draws its tail current whatever the data, so its energy per
# bit is VDD I_T / rate: 1.2 V x 200 uA / 10 Gb/s = 24 fJ at tt.  The bench
# runs on the schematic here; signoff runs it on the extracted cells.
test bench-3.1 {x1_tran energy per bit is VDD I_T over the rate within 10 %} -setup {
    set run [file join $root build run test_x1_tran]
    file mkdir $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
} -body {
    set here [pwd]
    cd $run
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b [file join $root benches x1_tran.sp] 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    set energy [::ectile::bench::figure $output energy_fj]
    set hand [expr {1.2 * [::ectile::sizing::x1 tail_current_ua] * 1e-6 / 10e9 * 1e15}]
    list [format %.1f $hand] [::ectile::bench::within $energy $hand 0.1]
} -result {24.0 1}

cleanupTests
