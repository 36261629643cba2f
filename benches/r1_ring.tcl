# ==========================================================================
# r1_ring.tcl: DCO node 1 rail distance and period against load
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] macro.tcl]
set root $macro::root

# corner: tt (default), ss or ff, as the kit's sections name them
set corner  [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt"}]
array set supply {tt 1.0 ss 0.9 ff 1.1}
array set kelvin {tt 27 ss 0 ff 70}
set folder [file join $root build review r1_$corner]
file mkdir $folder
file copy -force [file join $root .spiceinit] $folder

# top of both banks with b_out held high is the heaviest node 1
set loads {{511 127} {384 96} {256 64} {128 32}}

set deck [list "* grosc DCO ring at the top codes, $corner" {*}[macro::kit_models $corner] ".temp $kelvin($corner)" \
    ".param vdd = $supply($corner)" ".param co = 511" ".param cm = 127"]
foreach cell {stage stage_load bias cobank cmbank tapbuf} {
    lappend deck ".include [file join $root build netlist $cell.spice]"
}
lappend deck ".include [file join $root spice grosc_core.spice]" \
    ".func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}" \
    "vdda vdda_src 0 {vdd}" "rdda vdda_src vdda 10" \
    "vref vref 0 1.2" "ibias vref ibias 300n" \
    "ven en_src 0 pwl(0 0 10u 0 10.2u 1.2)" "ren en_src en 10k" \
    "vbout bout_src 0 {vdd}" "rbout bout_src bout 10k"
set pins {}
foreach bank {co cm} width {9 7} {
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
        lappend deck "v$bank$index ${bank}${index}_src 0 {1.2 * bit($bank, $index)}" "r$bank$index ${bank}${index}_src $bank$index 10k"
        lappend pins $bank$index
    }
}
lappend deck "xcore vdda 0 ibias en sense bout $pins stap stapb dtap dtapb grosc_core" \
    "csensor sense 0 5.75p" \
    ".control" "save time v(xcore.dtop) v(dtap) v(vdda)" "set wr_singlescale" "set wr_vecnames"
set index 0
foreach load $loads {
    lassign $load co cm
    if {$index > 0} {
        lappend deck "alterparam co = $co" "alterparam cm = $cm" reset
    }
    lappend deck "tran 1u 3.2m 0 2u" "wrdata [file join $folder load_$index.txt] v(xcore.dtop) v(dtap) v(vdda)"
    incr index
}
lappend deck ".endc" ".end"
macro::run $folder r1 $deck

# ---- rail distance of node 1 ----
set index 0
foreach load $loads {
    lassign $load co cm
    set table [measure::read_table [file join $folder load_$index.txt]]
    set time  [measure::column $table time]
    set node  [measure::column $table v(xcore.dtop)]
    set vdd   [lindex [measure::column $table v(vdda)] end]
    set clock [measure::crossings $time [measure::column $table v(dtap)] [expr {$vdd / 2}] rise]
    if {[llength $clock] < 8} {
        error "load $index: too few DCO periods"
    }
    set last [lrange $clock end-5 end]

    # node 1 at the clock edge, and its extremes before each of its edges
    set at_clock {}
    foreach edge $last {
        lappend at_clock [measure::value_at $time $node $edge]
    }
    set lows {}
    set highs {}
    foreach start [lrange $last 0 end-1] end [lrange $last 1 end] {
        set low 1e9
        set high -1e9
        foreach t $time v $node {
            if {$t >= $start && $t <= $end} {
                set low  [expr {min($low, $v)}]
                set high [expr {max($high, $v)}]
            }
        }
        lappend lows $low
        lappend highs [expr {$vdd - $high}]
    }
    set period [expr {([lindex $last end] - [lindex $last 0]) / 5.0}]
    puts [format "co %3d cm %3d  period %.4f us  node1 at clock %.2f mV  before rise %.2f mV  before fall %.2f mV" \
        $co $cm [expr {$period * 1e6}] [expr {1e3 * [measure::largest_abs $at_clock]}] \
        [expr {1e3 * [measure::largest_abs $lows]}] [expr {1e3 * [measure::largest_abs $highs]}]]
    incr index
}
