set built build/layout
source $built/devices.tcl
gds readonly true
gds read $built/devices.gds
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load tcc_core -silent
drc off

set ports {VDDA VSS TCSTART0 TCSTART1 TCSTART2 TCSTART3 IP_START IP_REF IP_AMP1 IP_AMP2 ICOMP AMP_OUT MN_GATE TAPA TAPB}
set probed {VND}
set pitch 0.6
set dx 0
set dy 0

# drawing in microns
proc um {value} { format %.3fum [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    set x0 [expr {$x0 + $::dx}]
    set x1 [expr {$x1 + $::dx}]
    set y0 [expr {$y0 + $::dy}]
    set y1 [expr {$y1 + $::dy}]
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Pads between two vias are 0.4 um square, the least that meets the middle metals' minimum area.
proc stack {low high x y} {
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level > $low && $level < $high ? 0.2 : 0.15}]
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc place {cell x y {turn 0}} {
    set x [expr {$x + $::dx}]
    set y [expr {$y + $::dy}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $turn child 0 0 parent [um $x] [um $y]
}

# Each row records its drawing at its own height, and is replayed once the channels are sized.
proc row {name} {
    lappend ::rows $name
    set ::row $name
    set ::draw($name) {}
    set ::lowest($name) 0
    set ::highest($name) 0
    set ::cursor 0
    set ::width($name) 0
    set ::last none
}

proc record {args} { lappend ::draw($::row) $args }

proc reach {y0 y1} {
    set ::lowest($::row) [expr {min($::lowest($::row), $y0)}]
    set ::highest($::row) [expr {max($::highest($::row), $y1)}]
}

proc pin {net side layer x y} { lappend ::pins [list $net $side $layer $x $y $::row] }

# Neighbouring thick-oxide devices overlap their ThickGateOx, since a gap under 0.86 um breaks TGO.e, and
# npn13G2 rings abut.
proc pack {left right class} {
    set space [expr {$class eq $::last && $class in {n p npn} ? ($class eq "npn" ? 0 : -0.1) : ($class eq "npn" || $::last eq "npn" ? 1.0 : 0.6)}]
    if {$::last eq "none" || $::last eq "gap"} { set space 0 }
    set origin [expr {$::cursor + $space - $left}]
    set ::cursor [expr {$origin + $right}]
    set ::width($::row) [expr {max($::width($::row), $::cursor)}]
    set ::last $class
    return $origin
}

proc gap {width} {
    set ::cursor [expr {$::cursor + $width}]
    set ::last gap
}

proc well {} { set ::well $::cursor }

proc endwell {top} {
    record rect nwell [expr {$::well - 0.62}] -0.62 [expr {$::cursor + 0.62}] [expr {$top + 0.62}]
}

# transistor, source strip first
proc mos {kind drain gate source {flipped 0}} {
    set shape [dict get $::device $kind]
    lassign [dict get $shape extent] left bottom right
    set x [pack $left $right [string index $kind 0]]
    record place tcc_$kind $x 0
    set top [lindex [dict get $shape active] 3]
    set order [expr {$flipped ? [list $drain $source] : [list $source $drain]}]
    set drains {}
    set n 0
    foreach strip [dict get $shape strips] {
        lassign $strip x0 - x1
        set net [lindex $order [expr {$n % 2}]]
        pin $net down 1 [expr {$x + ($x0 + $x1) / 2.0}] 0.15
        if {$net eq $drain} { lappend drains [expr {$x + $x0}] [expr {$x + $x1}] }
        incr n
    }
    set pads {}
    foreach finger [dict get $shape gates] {
        lassign $finger x0 - x1 end
        set middle [expr {$x + ($x0 + $x1) / 2.0}]
        record rect poly [expr {$x + $x0}] [expr {$end - 0.05}] [expr {$x + $x1}] [expr {$top + 0.7}]
        record rect pc [expr {$middle - 0.08}] [expr {$top + 0.4}] [expr {$middle + 0.08}] [expr {$top + 0.56}]
        lappend pads $middle
    }
    set first [lindex $pads 0]
    set final [lindex $pads end]
    if {$gate eq $drain} {
        foreach {x0 x1} $drains {
            record rect m1 $x0 [expr {$top - 0.3}] $x1 [expr {$top + 0.63}]
            set first [expr {min($first, ($x0 + $x1) / 2.0)}]
            set final [expr {max($final, ($x0 + $x1) / 2.0)}]
        }
    } else {
        pin $gate up 1 [lindex $pads 0] [expr {$top + 0.48}]
    }
    record rect m1 [expr {$first - 0.15}] [expr {$top + 0.33}] [expr {$final + 0.15}] [expr {$top + 0.63}]
    reach $bottom [expr {$top + 0.7}]
}

proc tie {kind net} {
    lassign [dict get $::device $kind extent] left bottom right top
    set x [pack $left $right tie]
    record place tcc_$kind $x 0
    lassign [dict get $::device $kind pad] x0 y0 x1 y1
    pin $net down 1 [expr {$x + ($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    reach $bottom $top
}

# npn13G2 as a diode
proc npn {net} {
    set x [pack -3.15 3.15 npn]
    record place npn13G2 $x 0
    record rect m1 [expr {$x - 1.3}] -1.26 [expr {$x - 0.8}] 1.25
    record rect m1 [expr {$x - 0.15}] -1.95 [expr {$x + 0.15}] -1.1
    pin $net down 1 $x -1.8
    pin VSS up 2 $x 0
    reach -3.33 3.78
}

# long rppd along the row
proc across {name first second} {
    set length [expr {[dict get $::resistor $name] / 1000.0}]
    set x [pack -0.61 [expr {$length + 0.61}] res]
    record place tcc_rppd_[dict get $::resistor $name] $x 0 90
    pin $first up 1 [expr {$x - 0.28}] -0.5
    pin $second up 1 [expr {$x + $length + 0.28}] -0.5
    reach -1.2 0.2
}

# Miller capacitor
proc capacitor {bottom top} {
    set x [pack -0.6 45.6 cap]
    record place tcc_cmim $x 0
    record rect m5 [expr {$x + 2.5}] -2.2 [expr {$x + 3.5}] 0
    pin $bottom down 5 [expr {$x + 3}] -1.9
    record rect m6 [expr {$x + 39}] -4.6 [expr {$x + 41}] 1.0
    record rect m5 [expr {$x + 39}] -4.4 [expr {$x + 41}] -3.2
    record rect via5 [expr {$x + 39.4}] -4.11 [expr {$x + 40.02}] -3.49
    pin $top down 5 [expr {$x + 40.5}] -3.8
    reach -4.6 45.6
}

# joined strip ends
proc find {key} {
    while {$::joined($key) ne $key} { set key $::joined($key) }
    return $key
}

# Ladder strips stand side by side. Neighbours that share a net at an end are bridged there on metal1, and each
# group of joined ends that reaches anything else gets one stub.
proc ladder {strips} {
    set count [llength $strips]
    set tallest 0
    foreach strip $strips { set tallest [expr {max($tallest, [lindex $strip 0])}] }
    set bar [expr {$tallest / 1000.0 + 0.68}]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $strips $k] length bottom top
        set x [expr {2.0 * $k}]
        set head [expr {$length / 1000.0 + 0.28}]
        record place tcc_rppd_$length $x 0
        set end($k,bottom) [list $bottom [expr {$x + 0.5}] -0.28]
        set end($k,top) [list $top [expr {$x + 0.5}] $head]
        set ::joined($k,bottom) $k,bottom
        set ::joined($k,top) $k,top
        if {$bottom eq $top} {
            set outside [expr {$k == 0 ? -0.6 : $x + 1.3}]
            record rect m1 $outside -0.43 [expr {$x + 0.5}] -0.13
            record rect m1 $outside [expr {$head - 0.15}] [expr {$x + 0.5}] [expr {$head + 0.15}]
            record rect m1 $outside -0.43 [expr {$outside + 0.3}] [expr {$head + 0.15}]
            set ::joined($k,top) $k,bottom
        }
    }
    set bridges {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [expr {2.0 * $k}]
        set next [expr {$k + 1}]
        foreach side {bottom top} {
            if {[lindex $end($k,$side) 0] ne [lindex $end($next,$side) 0]} { continue }
            if {$side eq "bottom"} {
                record rect m1 [expr {$x + 0.02}] -0.43 [expr {$x + 2.98}] -0.13
                lappend bridges [list $k,$side [expr {$x + 1.5}] -0.28]
            } else {
                foreach one [list $k $next] {
                    set column [expr {2.0 * $one}]
                    record rect m1 [expr {$column + 0.02}] [expr {[lindex $end($one,top) 2] - 0.1}] [expr {$column + 0.98}] [expr {$bar + 0.3}]
                }
                record rect m1 [expr {$x + 0.02}] $bar [expr {$x + 2.98}] [expr {$bar + 0.3}]
                lappend bridges [list $k,$side [expr {$x + 1.5}] [expr {$bar + 0.15}]]
            }
            set ::joined([find $next,$side]) [find $k,$side]
        }
    }
    set groups {}
    foreach key [lsort -dictionary [array names end]] { dict lappend groups [find $key] $key }
    dict for {root members} $groups {
        set net [lindex $end($root) 0]
        set pieces [llength [lsearch -all -index 0 [lmap {one -} $groups {lindex $end($one) 0}] $net]]
        if {$net ni $::ports && $pieces == 1 && [lsearch -index 0 $::pins $net] < 0} { continue }
        set spot [lsearch -inline -index 0 [lmap bridge $bridges {lreplace $bridge 0 0 [find [lindex $bridge 0]]}] $root]
        if {$spot ne ""} {
            pin $net up 1 {*}[lrange $spot 1 2]
        } elseif {[set top [lsearch -inline -glob $members *top]] ne ""} {
            pin $net up 1 {*}[lrange $end($top) 1 2]
        } else {
            lassign $end($root) - x y
            record rect m1 [expr {$x - 1.15}] -0.43 $x -0.13
            pin $net up 1 [expr {$x - 1.0}] $y
        }
    }
    reach -0.61 [expr {$bar + 0.3}]
}

# rows from the bottom
set rows {}
set pins {}
set tracks {}
set levels {}
row ladder

row switches
tie ptap VSS
mos nsw VPTAT TAPA IP_REF
mos nsw VPTAT TAPB VTAPB
foreach bit {0 1 2 3} { mos nsw TB$bit TCSTART$bit VSS }
mos nsw TAPAN TAPA VSS
mos nsw TAPBN TAPB VSS
mos nsw CODE TAPA VSS
mos nsw CODE TAPB VSS
tie ptap VSS
# tap tree
foreach group {0 1 2 3} {
    foreach pair [list [expr {2 * $group}] [expr {2 * $group + 1}]] {
        mos nsw TAP[expr {2 * $pair}] TB0 S0_$pair 1
        mos nsw TAP[expr {2 * $pair + 1}] TCSTART0 S0_$pair
        if {$pair % 2 == 0} {
            mos nsw S0_$pair TB1 S1_$group 1
            mos nsw S0_[expr {$pair + 1}] TCSTART1 S1_$group
        }
    }
    tie ptap VSS
    if {$group % 2 == 0} {
        set half [expr {$group / 2}]
        mos nsw S1_$group TB2 S2_$half 1
        mos nsw S1_[expr {$group + 1}] TCSTART2 S2_$half
    }
    if {$group == 1} {
        mos nsw S2_0 TB3 VCODE 1
        mos nsw S2_1 TCSTART3 VCODE
    }
}
mos nsw VCODE CODE VPTAT
tie ptap VSS

row logic
well
tie ntap VDDA
mos psw VPTAT TAPAN IP_REF
mos psw VPTAT TAPBN VTAPB
foreach bit {0 1 2 3} { mos psw TB$bit TCSTART$bit VDDA }
mos psw TAPAN TAPA VDDA
mos psw TAPBN TAPB VDDA
tie ntap VDDA
mos pcode CODE VSS VDDA
tie ntap VDDA
# keep-alive replica, mirror, keep-alive follower
mos pmirror NM3R NM3R VDDA
mos pmirror NKEEP NKEEP NM3R
mos pmirror NM3 NM3 VDDA
mos pmirror IP_START NM3 VDDA
mos pmirror ICOMP NM3 VDDA
mos pmirror VSS NKEEP NM3
tie ntap VDDA
mos pkeep KA VBP1 VDDA
tie ntap VDDA
endwell 8

row bias
well
tie ntap VDDA
mos pbias VBP1 VBP1 VDDA
mos pbias VBP2 VBP2 VDDA
tie ntap VDDA
mos pbias VTL VBP1 VDDA
mos pbias AMP_OUT VBP2 VDDA
tie ntap VDDA
endwell 8
gap 3.2
# input pair A B B A, on its tail's well
well
tie ntap VTL
mos ppair NLD IP_START VTL
mos ppair O1 VPTAT VTL 1
mos ppair O1 VPTAT VTL
mos ppair NLD IP_START VTL 1
tie ntap VTL
endwell 4

row amplifier
tie ptap VSS
mos nbias IP_AMP1 IP_AMP1 VSS
mos nbias VBP1 IP_AMP1 VSS
mos nbias IP_AMP2 IP_AMP2 VSS
mos nbias VBP2 IP_AMP2 VSS
tie ptap VSS
mos nload NLD NLD VSS
mos nload O1 NLD VSS
mos nstage AMP_OUT O1 VSS
tie ptap VSS
mos nsink NM3 MN_GATE VSS
mos nsink KA KA VSS
mos nkeep NKEEP KA VSS
tie ptap VSS

# diode array between dummies
row diodes
tie ptap VSS
npn VSS
foreach unit {0 1 2 3 4 5 6 7} { npn VND }
npn VSS
tie ptap VSS

row zero
across XRZ AMP_OUT NCZ

row miller
capacitor O1 NCZ

# The ladder is filled last, once every other pin is known. R_START lies among the unit segments of R_REF.
set strips [list {10450 VSS VSS}]
# serpentine, each strip turned against the last
proc segment {name first second} {
    upvar strips strips
    set length [dict get $::resistor $name]
    if {[llength $strips] % 2} { lappend strips [list $length $first $second] } else { lappend strips [list $length $second $first] }
}
segment XRLA IP_REF LA10
for {set k 9} {$k >= 0} {incr k -1} { segment XRLA_$k LA[expr {$k + 1}] [expr {$k ? "LA$k" : "VTAPB"}] }
segment XRLB VTAPB LB4
for {set k 3} {$k >= 0} {incr k -1} { segment XRLB_$k LB[expr {$k + 1}] [expr {$k ? "LB$k" : "TAP0"}] }
for {set k 15} {$k >= 1} {incr k -1} { segment XRL$k TAP[expr {15 - $k}] TAP[expr {16 - $k}] }
segment XRL0 TAP15 RB22
for {set k 21} {$k >= 11} {incr k -1} { segment XRL0_$k RB[expr {$k + 1}] RB$k }
for {set k 0} {$k < 4} {incr k} {
    segment XRS$k [expr {$k ? "VS$k" : "IP_START"}] [expr {$k < 3 ? "VS[expr {$k + 1}]" : "VND"}]
}
for {set k 10} {$k >= 0} {incr k -1} { segment XRL0_$k RB[expr {$k + 1}] [expr {$k ? "RB$k" : "VSS"}] }
lappend strips {10450 VSS VSS}
set row ladder
ladder $strips
set width(ladder) [expr {2.0 * [llength $strips]}]

# rows centred
set widest [tcl::mathfunc::max {*}[lmap name $rows {set width($name)}]]
foreach name $rows { set shift($name) [expr {($widest - $width($name)) / 2.0}] }
set pins [lmap one $pins {lset one 3 [expr {[lindex $one 3] + $shift([lindex $one 5])}]}]

# channel k below row k
set count [llength $rows]
foreach one $pins {
    lassign $one net side layer x y name
    set channel [expr {[lsearch $rows $name] + ($side eq "up")}]
    lappend span($channel,$net) $x
    lappend reaches($net) $channel
    lappend along($net) $x
}

# trunks beside the rows
set left -1.5
set right [expr {$widest + 1.5}]
set trunk {}
foreach net [lsort [array names reaches]] {
    if {[llength [lsort -unique $reaches($net)]] < 2} { continue }
    if {[tcl::mathop::+ {*}$along($net)] / [llength $along($net)] < $widest / 2.0} {
        dict set trunk $net $left
        set left [expr {$left - 0.7}]
    } else {
        dict set trunk $net $right
        set right [expr {$right + 0.7}]
    }
}

# tracks packed from the left
for {set channel 0} {$channel <= $count} {incr channel} {
    set intervals {}
    foreach key [array names span $channel,*] {
        set net [lindex [split $key ,] 1]
        set xs $span($key)
        if {[dict exists $trunk $net]} { lappend xs [dict get $trunk $net] }
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            if {$high - $low < 1} { set high [expr {$low + 1}] }
        lappend intervals [list $net $low $high]
    }
    set ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $low - 0.35} { incr track }
        if {$track == [llength $ends]} { lappend ends $high } else { lset ends $track $high }
        dict set tracks $channel $net [list $track $low $high]
    }
    set height($channel) [expr {max(2.5, $pitch * ([llength $ends] + 1))}]
}

# rows and channels stacked
set y 0
for {set k 0} {$k <= $count} {incr k} {
    set base($k) $y
    set y [expr {$y + $height($k)}]
    if {$k == $count} { break }
    set name [lindex $rows $k]
    set origin($name) [expr {$y + 0.5 - $lowest($name)}]
    set y [expr {$origin($name) + $highest($name) + 0.5}]
}

foreach name $rows {
    set dx $shift($name)
    set dy $origin($name)
    foreach command $draw($name) { {*}$command }
}
set dx 0
set dy 0

# Down pins drop to their channel on metal2 and up pins rise on metal4, across metal3 tracks, so no two stubs
# can meet.
proc track_y {channel net} {
    return [expr {$::base($channel) + $::pitch * ([lindex [dict get $::tracks $channel $net] 0] + 1)}]
}
foreach one $pins {
    lassign $one net side layer x y name
    set y [expr {$y + $origin($name)}]
    set channel [expr {[lsearch $rows $name] + ($side eq "up")}]
    set level [track_y $channel $net]
    if {$side eq "down"} {
        stack [expr {min($layer, 2)}] [expr {max($layer, 2)}] $x $y
        rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
        stack 2 3 $x $level
    } else {
        stack $layer 4 $x $y
        rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
        stack 3 4 $x $level
    }
}

dict for {channel nets} $tracks {
    dict for {net interval} $nets {
        lassign $interval - low high
        set level [track_y $channel $net]
        rect m3 $low [expr {$level - 0.15}] $high [expr {$level + 0.15}]
        if {[dict exists $trunk $net]} { stack 2 3 [dict get $trunk $net] $level }
        dict lappend levels $net $level
        if {($net in $ports || $net in $probed) && ![info exists labelled($net)]} {
            set labelled($net) 1
            set xs [lsort -real -unique $span($channel,$net)]
            set x [expr {[llength $xs] > 1 ? ([lindex $xs 0] + [lindex $xs 1]) / 2.0 : $low + 0.85}]
            box [um $x] [um $level] [um $x] [um $level]
            label $net center m3
        }
    }
}
dict for {net x} $trunk {
    set ys [dict get $levels $net]
    rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

foreach net [concat $ports $probed] {
    if {![info exists labelled($net)]} { error "no track for $net" }
}
select top cell
gds write $built/tcc_core.gds
puts "tcc_core: [llength $rows] rows, [llength $pins] pins, [dict size $trunk] trunks, box [box values]"
quit -noprompt
