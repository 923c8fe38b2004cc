drc off
snap internal
cellname rename (UNNAMED) fc_cp
load fc_cp

# DRAWING PRIMITIVES

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y {w 0.26} {h 0.26}} {
    rect via1 [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc via2 {x y {w 0.3} {h 0.3}} {
    rect via2 [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# metal1 up to metal3 at one point
proc via_stack {x y {w 0.4} {h 0.4}} {
    rect metal2 [expr {$x - $w / 2 - 0.1}] [expr {$y - $h / 2 - 0.1}] [expr {$x + $w / 2 + 0.1}] [expr {$y + $h / 2 + 0.1}]
    via1 $x $y $w $h
    via2 $x $y $w $h
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# DEVICE PLACEMENT
# Every device is a gencell with its gate contacts on one side only ("b" below the diffusion,
# "t" above), so its drain and source strips can run straight out of the other side into a
# channel of horizontal metal2 tracks. The offsets below are those of the kit's generator.

set cellcache [dict create]

# The generator's drains are the even strips and its sources the odd ones. A strip listed in
# bare keeps only its local interconnect, and its own track reaches it through one mcon.
proc device {name type w l nf side x y {bare {}}} {
    global placed cellcache
    if {$side eq "b"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set metal {}
    foreach index $bare {
        lappend metal [expr {$index % 2 ? "viasrc" : "viadrn"}] 0
    }
    set key "$type $w $l $nf $side $metal"
    if {![dict exists $cellcache $key]} {
        dict set cellcache $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf $nf guard 0 {*}$contacts {*}$metal]
        load fc_cp
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $cellcache $key] child 0 0
    identify $name

    if {$type eq "pfet"} {
        set offset 0.18
        set padgap 0.435
    } else {
        set offset 0.155
        set padgap 0.39
    }
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    if {$side eq "b"} {
        set lo [expr {$y - $w / 2.0 + $offset}]
        set hi [expr {$y + $w / 2.0 + $offset}]
        set pad [list [expr {$lo - $padgap}] [expr {$lo - $padgap + 0.23}]]
    } else {
        set lo [expr {$y - $w / 2.0 - $offset}]
        set hi [expr {$y + $w / 2.0 - $offset}]
        set pad [list [expr {$hi + $padgap - 0.23}] [expr {$hi + $padgap}]]
    }
    set placed($name) [dict create x $x l $l nf $nf side $side strips $strips gates $gates bare $bare \
        lo $lo hi $hi pad $pad]
}

# y of a device origin that puts its diffusion edge on the channel side at edge
proc origin_for {type w side edge} {
    set offset [expr {$type eq "pfet" ? 0.18 : 0.155}]
    if {$side eq "b"} {
        return [expr {$edge - $w / 2.0 - $offset}]
    }
    return [expr {$edge + $w / 2.0 + $offset}]
}

# CHANNELS AND COLUMNS
# A channel is a stack of metal2 tracks, listed from the row outwards, and "space" widens the gap
# after the track before it. Each net that leaves a channel does so on its own metal3 column, so
# a track joins its column with one via2.

set trackgap 0.35

proc channel {name edge direction tracks} {
    global track trackgap
    set y $edge
    foreach {net width} $tracks {
        if {$net eq "space"} {
            set y [expr {$y + $direction * $width}]
            continue
        }
        if {$direction > 0} {
            set track($name,$net) [list $y [expr {$y + $width}]]
            set y [expr {$y + $width + $trackgap}]
        } else {
            set track($name,$net) [list [expr {$y - $width}] $y]
            set y [expr {$y - $width - $trackgap}]
        }
        set track($name,$net,span) {}
    }
    return [expr {$y - $direction * $trackgap}]
}

proc channel_height {tracks} {
    global trackgap
    set height [expr {-$trackgap}]
    foreach {net width} $tracks {
        if {$net eq "space"} {
            set height [expr {$height + $width}]
        } else {
            set height [expr {$height + $width + $trackgap}]
        }
    }
    return $height
}

proc track_mid {channel net} {
    global track
    lassign $track($channel,$net) lo hi
    return [expr {($lo + $hi) / 2.0}]
}

proc track_reach {channel net x} {
    global track
    lappend track($channel,$net,span) $x
}

# a drain or source strip run out to its track
proc strip {name index channel net} {
    global placed track
    set x [lindex [dict get $placed($name) strips] $index]
    lassign $track($channel,$net) lo hi
    set bare [expr {$index in [dict get $placed($name) bare]}]
    if {$lo > [dict get $placed($name) hi]} {
        set end [expr {[dict get $placed($name) hi] - 0.2}]
        rect metal1 [expr {$x - 0.13}] [expr {$end - ($bare ? 0.15 : 0.1)}] [expr {$x + 0.13}] $hi
    } else {
        set end [expr {[dict get $placed($name) lo] + 0.2}]
        rect metal1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] [expr {$end + ($bare ? 0.15 : 0.1)}]
    }
    if {$bare} {
        rect mcon [expr {$x - 0.085}] [expr {$end - 0.085}] [expr {$x + 0.085}] [expr {$end + 0.085}]
    }
    via1 $x [track_mid $channel $net]
    track_reach $channel $net $x
}

proc strips {name channel nets} {
    set index 0
    foreach net $nets {
        strip $name $index $channel $net
        incr index
    }
}

# a gate joined across its fingers and run out to its track
proc gate {name channel net} {
    global placed track
    set gates [dict get $placed($name) gates]
    lassign [dict get $placed($name) pad] padlo padhi
    set x [dict get $placed($name) x]
    rect metal1 [expr {[lindex $gates 0] - 0.14}] $padlo [expr {[lindex $gates end] + 0.14}] $padhi
    lassign $track($channel,$net) lo hi
    if {$lo > $padhi} {
        rect metal1 [expr {$x - 0.13}] $padlo [expr {$x + 0.13}] $hi
    } else {
        rect metal1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $padhi
    }
    via1 $x [track_mid $channel $net]
    track_reach $channel $net $x
}

# A metal4 column keeps clear of the metal2 and metal3 below it. Its via3 are painted after the
# column, as paint over a contact replaces it.
proc column {net x width {layer metal3}} {
    global column
    set column($net) [list $x $width $layer]
    set column($net,span) {}
    set column($net,vias) {}
}

proc column_reach {net y} {
    global column
    lappend column($net,span) $y
}

# a track tied to its net's column
proc tap_column {channel net} {
    global column track
    lassign $column($net) x width layer
    set y [track_mid $channel $net]
    if {$layer eq "metal3"} {
        via2 $x $y [expr {$width - 0.1}] 0.3
    } else {
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        via2 $x $y 0.3 0.3
        lappend column($net,vias) $y
    }
    track_reach $channel $net [expr {$x - $width / 2.0}]
    track_reach $channel $net [expr {$x + $width / 2.0}]
    lassign $track($channel,$net) lo hi
    column_reach $net $lo
    column_reach $net $hi
}

proc draw_tracks {} {
    global track
    foreach key [array names track *,span] {
        set name [string range $key 0 end-5]
        lassign $track($name) lo hi
        set xs [lsort -real $track($key)]
        if {[llength $xs] == 0} {
            continue
        }
        rect metal2 [expr {[lindex $xs 0] - 0.2}] $lo [expr {[lindex $xs end] + 0.2}] $hi
    }
}

proc draw_columns {} {
    global column
    foreach key [array names column *,span] {
        set net [string range $key 0 end-5]
        lassign $column($net) x width layer
        set ys [lsort -real $column($key)]
        rect $layer [expr {$x - $width / 2.0}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$x + $width / 2.0}] [expr {[lindex $ys end] + 0.2}]
        foreach y $column($net,vias) {
            rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# GUARD RINGS

proc ring {diff contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        set vertical [expr {$a == $c}]
        if {$vertical} {
            rect $diff [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$a + 0.3}] [expr {$d + 0.3}]
            rect locali [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$a + 0.17}] [expr {$d + 0.17}]
            rect $contact [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
            rect metal1 [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$a + 0.3}] [expr {$d + 0.3}]
        } else {
            rect $diff [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$b + 0.3}]
            rect locali [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$c + 0.17}] [expr {$b + 0.17}]
            rect $contact [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$b + 0.085}]
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$b + 0.085}]
            rect metal1 [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$b + 0.3}]
        }
    }
}

# a tap bar across a ring, where rows would sit over 15 um from its sides
proc tap_bar {diff contact y x1 x2} {
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $contact [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# a supply track carried out to both sides of its ring
proc ring_tie {channel net xleft xright} {
    track_reach $channel $net [expr {$xleft - 0.1}]
    track_reach $channel $net [expr {$xright + 0.1}]
    set y [track_mid $channel $net]
    via1 $xleft $y 0.4 0.26
    via1 $xright $y 0.4 0.26
}

# FLOORPLAN
# PMOS on top in one n-well, NMOS below, the bias capacitors on the left. The steering switches
# sit on the vertical axis under and over the mirrors, so vctrl and dump leave on either side of
# the sp and sn straps. The mirror units are in two rows whose gate contacts face each other and
# share one strap, and the second row is the mirror image of the first, so every mirror device
# has its centroid on the array centre. Like units are drawn in pairs as one two-finger device
# that shares its drain, which halves the drain junction and strips on sp and sn, and each row's
# odd unit turns its drain towards the centre.
# The source units fill the middle of each row and the tail units its ends, so the sp and sn
# tracks span the source units alone, with a wider gap to the track beside them. A source
# unit's drain strip keeps only its local interconnect, joined to the track by one mcon at its
# end: the strip's few hundred ohms are harmless in the drain of a current source, and its
# metal1 would add about 0.7 fF to each PMOS strip.

set pmos_pitch 2.35
set nmos_pitch 2.85

# mirror rows, S xps or xns, T xbpt or xbnt, D xpd or xnd, M xnm, a doubled letter a pair
set pmos_row {TT SS SS D SS SS S TT}
set nmos_row {TT SS SS D M SS SS S TT}
set pmos_drain {S sp T tp D prep}
set nmos_drain {S sn T tn D ib_cp M pdio}
set pmos_name {S xps T xbpt D xpd}
set nmos_name {S xns T xbnt D xnd M xnm}

set pmos_mirror_tracks {sp 0.4 space 0.35 tp 0.4 prep 0.4 vdd 1.0}
set nmos_mirror_tracks {sn 0.4 space 0.35 tn 0.4 ib_cp 0.4 pdio 0.4 vss 1.0}
set pmos_switch_tracks {sp 0.4 vctrl 0.5 dump 0.5 tp 0.4 lb 0.4 la 0.4 pdio 0.4 prep 0.4 vdd 1.0}
set pmos_gate_tracks {dump 0.4 vctrl 0.4 la 0.4 vss 0.4 up 0.4 upb 0.4}
set nmos_switch_tracks {sn 0.4 vctrl 0.5 dump 0.5 tn 0.4 la 0.4 lb 0.4 vss 1.0}
set nmos_gate_tracks {dump 0.4 vctrl 0.4 lb 0.4 dn 0.4 dnb 0.4}

# COLUMNS
# sp and sn share x, as they never meet in y, and run on metal4 over the rows.
proc place_columns {} {
    column sp 0.0 0.6 metal4
    column sn 0.0 0.6 metal4
    column vctrl -2.6 1.0
    column dump 2.6 1.0
    column up -4.3 0.6
    column upb -5.3 0.6
    column dn -4.3 0.6
    column dnb -5.3 0.6
    column vss -6.3 0.6
    column prep -7.4 0.6
    column pdio -9.0 1.0
    column ib_cp -11.5 1.0
    column tn 4.5 0.6
    column tp 7.6 0.6
    column la 11.0 0.6
    column lb 12.5 0.6
}
place_columns

# PMOS SECTION, TOP DOWN
set pmos_ring_x 20.2
set nmos_ring_x 25.2
set top 0.0

# Every diffusion must lie within 15 um of a tap contact, and the mirror rows only just fit
# between the ring and the tap bar: keep the top channel tight against the ring.
set pmos_upper_channel [expr {$top - 0.6 - [channel_height $pmos_mirror_tracks]}]
channel pmos_upper $pmos_upper_channel 1 $pmos_mirror_tracks
set pmos_upper_y [origin_for pfet 10 b [expr {$pmos_upper_channel - 0.4}]]
# rows 11 um apart leave 0.3 um between the facing gate contacts
set pmos_lower_y [expr {$pmos_upper_y - 11.0}]
set pmos_lower_bottom [expr {$pmos_lower_y - 5.0 - 0.18}]
set pmos_lower_channel_end [channel pmos_lower [expr {$pmos_lower_bottom - 0.4}] -1 $pmos_mirror_tracks]
set pmos_bar [expr {$pmos_lower_channel_end - 0.45}]
set pmos_gates_top [expr {$pmos_bar - 0.45}]
set pmos_gates_bottom [expr {$pmos_gates_top - [channel_height $pmos_gate_tracks]}]
channel pmos_gates $pmos_gates_bottom 1 $pmos_gate_tracks
# the tallest switch has its gate contact 10.435 um over its diffusion edge
set pmos_switch_bottom [expr {$pmos_gates_bottom - 0.6 - 10.435}]
set pmos_switch_channel_end [channel pmos_switch [expr {$pmos_switch_bottom - 0.4}] -1 $pmos_switch_tracks]
set pmos_bottom [expr {$pmos_switch_channel_end - 0.9}]

# NMOS SECTION, TOP DOWN
set nmos_top [expr {$pmos_bottom - 2.0}]
set nmos_switch_channel [expr {$nmos_top - 0.9 - [channel_height $nmos_switch_tracks]}]
channel nmos_switch $nmos_switch_channel 1 $nmos_switch_tracks
set nmos_switch_top [expr {$nmos_switch_channel - 0.4}]
set nmos_gates_top [expr {$nmos_switch_top - 10.0 - 0.39 - 0.6}]
set nmos_gates_end [channel nmos_gates $nmos_gates_top -1 $nmos_gate_tracks]
set nmos_bar [expr {$nmos_gates_end - 0.45}]
set nmos_upper_channel_top [expr {$nmos_bar - 0.45}]
set nmos_upper_channel [expr {$nmos_upper_channel_top - [channel_height $nmos_mirror_tracks]}]
channel nmos_upper $nmos_upper_channel 1 $nmos_mirror_tracks
set nmos_upper_y [origin_for nfet 3 b [expr {$nmos_upper_channel - 0.4}]]
# 3.9 um leaves 0.3 um between the facing gate contacts
set nmos_lower_y [expr {$nmos_upper_y - 3.9}]
set nmos_lower_bottom [expr {$nmos_lower_y - 1.5 - 0.155}]
set nmos_lower_channel_end [channel nmos_lower [expr {$nmos_lower_bottom - 0.4}] -1 $nmos_mirror_tracks]
set nmos_bottom [expr {$nmos_lower_channel_end - 0.9}]

# MIRROR ARRAYS

proc mirror_row {prefix type w l side y pattern pitch names drains channel dummy_net} {
    global placed
    set elements [concat X $pattern X]
    set slots 0
    foreach element $elements {
        incr slots [string length $element]
    }
    set slot 0
    set index 0
    foreach element $elements {
        set size [string length $element]
        set x [expr {($slot + ($size - 1) / 2.0 - ($slots - 1) / 2.0) * $pitch}]
        incr slot $size
        set unit [string index $element 0]
        if {$unit eq "X"} {
            set name ${prefix}_dummy$index
            device $name $type $w $l 1 $side $x $y
            strips $name $channel [list $dummy_net $dummy_net]
            dummy_gate $name
        } elseif {$size == 2} {
            set name [dict get $names $unit]_${prefix}$index
            device $name $type $w $l 2 $side $x $y [expr {$unit eq "S" ? 1 : {}}]
            strips $name $channel [list $dummy_net [dict get $drains $unit] $dummy_net]
        } else {
            # a single unit turns its drain towards the array centre
            set name [dict get $names $unit]_${prefix}$index
            set drain [expr {$x > 0 ? 0 : 1}]
            device $name $type $w $l 1 $side $x $y [expr {$unit eq "S" ? $drain : {}}]
            set terminals [list $dummy_net [dict get $drains $unit]]
            if {$x > 0} {
                set terminals [lreverse $terminals]
            }
            strips $name $channel $terminals
        }
        incr index
    }
}

# a dummy gate tied to its own outer strip
proc dummy_gate {name} {
    global placed
    set x [dict get $placed($name) x]
    set strip [lindex [dict get $placed($name) strips] 0]
    lassign [dict get $placed($name) pad] padlo padhi
    if {[dict get $placed($name) side] eq "b"} {
        rect metal1 [expr {$strip - 0.13}] $padlo [expr {$strip + 0.13}] [expr {[dict get $placed($name) lo] + 0.3}]
    } else {
        rect metal1 [expr {$strip - 0.13}] [expr {[dict get $placed($name) hi] - 0.3}] [expr {$strip + 0.13}] $padhi
    }
    rect metal1 [expr {$strip - 0.13}] $padlo [expr {$x + 0.2}] $padhi
}

proc pmos_mirror {} {
    global pmos_upper_y pmos_lower_y pmos_row pmos_pitch pmos_name pmos_drain
    mirror_row pmos_upper pfet 10 1.5 b $pmos_upper_y $pmos_row $pmos_pitch $pmos_name $pmos_drain pmos_upper vdd
    mirror_row pmos_lower pfet 10 1.5 t $pmos_lower_y [lreverse $pmos_row] $pmos_pitch $pmos_name $pmos_drain pmos_lower vdd
}

proc nmos_mirror {} {
    global nmos_upper_y nmos_lower_y nmos_row nmos_pitch nmos_name nmos_drain
    mirror_row nmos_upper nfet 3 2 b $nmos_upper_y $nmos_row $nmos_pitch $nmos_name $nmos_drain nmos_upper vss
    mirror_row nmos_lower nfet 3 2 t $nmos_lower_y [lreverse $nmos_row] $nmos_pitch $nmos_name $nmos_drain nmos_lower vss
}

pmos_mirror
nmos_mirror

# active units of a mirror row
proc mirror_units {row} {
    global placed
    set units {}
    foreach name [array names placed] {
        if {[regexp "_${row}\[0-9\]+\$" $name]} {
            lappend units $name
        }
    }
    return $units
}

# the gate strap shared by two mirror rows, tied to its column
proc mirror_gate_strap {upper lower net} {
    global placed column
    set units [mirror_units $upper]
    set gates {}
    foreach name $units {
        lappend gates {*}[dict get $placed($name) gates]
    }
    set gates [lsort -real $gates]
    set first $placed([lindex $units 0])
    # the gate contact's metal1 ends 20 nm inside the gate
    set half [expr {[dict get $first l] / 2.0 - 0.02}]
    set lo [lindex [dict get $placed([lindex [mirror_units $lower] 0]) pad] 0]
    set hi [lindex [dict get $first pad] 1]
    rect metal1 [expr {[lindex $gates 0] - $half}] $lo [expr {[lindex $gates end] + $half}] $hi
    set x [lindex $column($net) 0]
    via_stack $x [expr {($lo + $hi) / 2.0}]
    column_reach $net [expr {($lo + $hi) / 2.0}]
}

proc pmos_gate_strap {} {
    mirror_gate_strap pmos_upper pmos_lower pdio
}

proc nmos_gate_strap {} {
    mirror_gate_strap nmos_upper nmos_lower ib_cp
}

pmos_gate_strap
nmos_gate_strap

# SWITCHES AND DUMP BUFFER, PMOS ROW
# Each steering switch has its half-size dummy on the outside, so vctrl and dump see the same
# pair of devices. xprep sits under the array centre, where the PMOS diode units are.

proc pmos_switch_row {} {
    global pmos_switch_bottom
    foreach {name w l nf x} {
        xprep 1.11 0.15 1 -3.3
        xdmup 5 0.15 1 -2.1
        xsup 10 0.15 1 -1.0
        xsud 10 0.15 1 1.0
        xdmupd 5 0.15 1 2.1
        xbpa 8 0.5 4 5.0
        xbpb 8 0.5 4 8.8
        xbpl 8 0.5 2 12.0
        xbpm 8 0.5 2 14.3
    } {
        device $name pfet $w $l $nf t $x [origin_for pfet $w t $pmos_switch_bottom]
    }
    strips xprep pmos_switch {pdio prep}
    strips xdmup pmos_switch {vctrl vctrl}
    strips xsup pmos_switch {vctrl sp}
    strips xsud pmos_switch {sp dump}
    strips xdmupd pmos_switch {dump dump}
    strips xbpa pmos_switch {tp lb tp lb tp}
    strips xbpb pmos_switch {tp dump tp dump tp}
    strips xbpl pmos_switch {vdd la vdd}
    strips xbpm pmos_switch {vdd dump vdd}

    gate xprep pmos_gates vss
    gate xdmup pmos_gates up
    gate xsup pmos_gates upb
    gate xsud pmos_gates up
    gate xdmupd pmos_gates upb
    gate xbpa pmos_gates vctrl
    gate xbpb pmos_gates dump
    gate xbpl pmos_gates la
    gate xbpm pmos_gates la
}

# SWITCHES AND DUMP BUFFER, NMOS ROW

proc nmos_switch_row {} {
    global nmos_switch_top
    foreach {name w l nf x} {
        xdmdn 5 0.15 1 -2.1
        xsdn 10 0.15 1 -1.0
        xsdd 10 0.15 1 1.0
        xdmdnd 5 0.15 1 2.1
        xbna 8 0.5 2 5.0
        xbnb 8 0.5 2 7.3
        xbnl 8 0.5 1 9.6
        xbnm 8 0.5 1 11.0
    } {
        device $name nfet $w $l $nf b $x [origin_for nfet $w b $nmos_switch_top]
    }
    strips xdmdn nmos_switch {vctrl vctrl}
    strips xsdn nmos_switch {vctrl sn}
    strips xsdd nmos_switch {sn dump}
    strips xdmdnd nmos_switch {dump dump}
    strips xbna nmos_switch {tn la tn}
    strips xbnb nmos_switch {tn dump tn}
    strips xbnl nmos_switch {vss lb}
    strips xbnm nmos_switch {vss dump}

    gate xdmdn nmos_gates dnb
    gate xsdn nmos_gates dn
    gate xsdd nmos_gates dnb
    gate xdmdnd nmos_gates dn
    gate xbna nmos_gates vctrl
    gate xbnb nmos_gates dump
    gate xbnl nmos_gates lb
    gate xbnm nmos_gates lb
}

pmos_switch_row
nmos_switch_row

# TRACKS TO COLUMNS

proc source_straps {} {
    foreach channel {pmos_upper pmos_lower pmos_switch} {
        tap_column $channel sp
    }
    foreach channel {nmos_switch nmos_upper nmos_lower} {
        tap_column $channel sn
    }
}

proc bias_wiring {} {
    foreach channel {pmos_upper pmos_lower pmos_switch} {
        tap_column $channel prep
        tap_column $channel tp
    }
    foreach channel {nmos_upper nmos_lower} {
        tap_column $channel ib_cp
        tap_column $channel pdio
    }
    foreach channel {nmos_switch nmos_upper nmos_lower} {
        tap_column $channel tn
    }
    tap_column pmos_switch pdio
}

proc output_wiring {} {
    foreach channel {pmos_switch nmos_switch pmos_gates nmos_gates} {
        tap_column $channel vctrl
        tap_column $channel dump
    }
    foreach channel {pmos_switch nmos_switch pmos_gates} {
        tap_column $channel la
    }
    foreach channel {pmos_switch nmos_switch nmos_gates} {
        tap_column $channel lb
    }
}

proc switch_gate_wiring {} {
    tap_column pmos_gates up
    tap_column pmos_gates upb
    tap_column nmos_gates dn
    tap_column nmos_gates dnb
    # xprep's gate reaches vss over the gap between the wells
    tap_column pmos_gates vss
    tap_column nmos_switch vss
}

source_straps
bias_wiring
output_wiring
switch_gate_wiring

# WELLS, RINGS AND SUPPLIES

proc pmos_well {} {
    global pmos_ring_x top pmos_bottom pmos_bar
    set x $pmos_ring_x
    rect nwell [expr {-$x - 0.7}] [expr {$pmos_bottom - 0.7}] [expr {$x + 0.7}] [expr {$top + 0.7}]
    ring nsubdiff nsubdiffcont [expr {-$x}] $pmos_bottom $x $top
    tap_bar nsubdiff nsubdiffcont $pmos_bar [expr {-$x}] $x
    foreach channel {pmos_upper pmos_lower pmos_switch} {
        ring_tie $channel vdd [expr {-$x}] $x
    }
}

proc nmos_ring {} {
    global nmos_ring_x nmos_top nmos_bottom nmos_bar
    set x $nmos_ring_x
    ring psubdiff psubdiffcont [expr {-$x}] $nmos_bottom $x $nmos_top
    tap_bar psubdiff psubdiffcont $nmos_bar [expr {-$x}] $x
    foreach channel {nmos_switch nmos_upper nmos_lower} {
        ring_tie $channel vss [expr {-$x}] $x
    }
}

pmos_well
nmos_ring

draw_tracks

# BIAS CAPACITORS
# The cells are flipped so the bottom plate's own metal4 tab faces outwards and the top plate
# can run straight to the right. Flipped, the top plate spans x - 9.07 to x + 10.53 and the
# bottom plate x - 10.93 to x + 10.93.

proc bias_capacitor {name x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
    load fc_cp
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell h child 0 0
    identify $name
}

# xcpb: top plate vdd on the ring, bottom plate pdio to its column
proc pmos_bias_capacitor {} {
    global pmos_ring_x pmos_upper_y pmos_lower_y column
    set ring [expr {-$pmos_ring_x}]
    set x [expr {$ring - 1.6 - 10.93}]
    set y [expr {($pmos_upper_y + $pmos_lower_y) / 2.0}]
    bias_capacitor xcpb $x $y
    rect metal4 [expr {$x + 8.0}] [expr {$y - 9.0}] [expr {$ring + 0.3}] [expr {$y - 4.0}]
    rect via3 [expr {$ring - 0.2}] [expr {$y - 8.0}] [expr {$ring + 0.2}] [expr {$y - 5.0}]
    rect metal3 [expr {$ring - 0.3}] [expr {$y - 8.2}] [expr {$ring + 0.3}] [expr {$y - 4.8}]
    rect metal2 [expr {$ring - 0.3}] [expr {$y - 8.2}] [expr {$ring + 0.3}] [expr {$y - 4.8}]
    via2 $ring [expr {$y - 6.5}] 0.3 2.8
    via1 $ring [expr {$y - 6.5}] 0.3 2.8
    set pdio_x [lindex $column(pdio) 0]
    rect metal3 [expr {$x + 10.0}] [expr {$y + 3.0}] $pdio_x [expr {$y + 6.0}]
    column_reach pdio [expr {$y + 3.0}]
    column_reach pdio [expr {$y + 6.0}]
}

# xcnb: top plate ib_cp to its column, bottom plate vss on the ring
proc nmos_bias_capacitor {} {
    global nmos_ring_x nmos_upper_y nmos_lower_y column
    set ring [expr {-$nmos_ring_x}]
    set x [expr {$ring - 1.6 - 10.93}]
    set y [expr {($nmos_upper_y + $nmos_lower_y) / 2.0}]
    bias_capacitor xcnb $x $y
    set ib_x [lindex $column(ib_cp) 0]
    rect metal4 [expr {$x + 8.0}] [expr {$y - 2.0}] [expr {$ib_x + 0.5}] [expr {$y + 2.0}]
    rect via3 [expr {$ib_x - 0.34}] [expr {$y - 1.8}] [expr {$ib_x + 0.34}] [expr {$y + 1.8}]
    column_reach ib_cp [expr {$y - 2.0}]
    column_reach ib_cp [expr {$y + 2.0}]
    rect metal3 [expr {$x + 10.0}] [expr {$y + 4.0}] [expr {$ring + 0.3}] [expr {$y + 8.0}]
    rect metal2 [expr {$ring - 0.3}] [expr {$y + 4.0}] [expr {$ring + 0.3}] [expr {$y + 8.0}]
    via2 $ring [expr {$y + 6.0}] 0.3 3.4
    via1 $ring [expr {$y + 6.0}] 0.3 3.4
}

pmos_bias_capacitor
nmos_bias_capacitor

# PORTS
# up and upb leave at the top edge, dn and dnb at the bottom, as the PFD sits on both sides.

proc ports {} {
    global column top nmos_bottom pmos_ring_x nmos_ring_x
    foreach net {up upb} {
        column_reach $net [expr {$top + 1.5}]
    }
    foreach net {dn dnb} {
        column_reach $net [expr {$nmos_bottom - 1.5}]
    }
    draw_columns
    set index 1
    foreach net {vdd vss up upb dn dnb vctrl ib_cp} {
        switch $net {
            vdd {
                set x [expr {-$pmos_ring_x}]
                pin vdd metal1 [expr {$x - 0.3}] [expr {$top - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}] $index
            }
            vss {
                set x [expr {-$nmos_ring_x}]
                pin vss metal1 [expr {$x - 0.3}] [expr {$nmos_bottom - 0.3}] [expr {$x + 0.3}] [expr {$nmos_bottom + 0.3}] $index
            }
            up - upb {
                lassign $column($net) x width
                pin $net metal3 [expr {$x - $width / 2.0}] [expr {$top + 1.0}] [expr {$x + $width / 2.0}] [expr {$top + 1.7}] $index
            }
            dn - dnb {
                lassign $column($net) x width
                pin $net metal3 [expr {$x - $width / 2.0}] [expr {$nmos_bottom - 1.7}] [expr {$x + $width / 2.0}] [expr {$nmos_bottom - 1.0}] $index
            }
            default {
                lassign $column($net) x width
                set ys [lsort -real $column($net,span)]
                set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
                pin $net metal3 [expr {$x - $width / 2.0}] [expr {$y - 0.5}] [expr {$x + $width / 2.0}] [expr {$y + 0.5}] $index
            }
        }
        incr index
    }
}

ports

# OUTPUT

select top cell
puts "fc_cp size [box width] x [box height] (internal units of 5 nm)"
gds write fc_cp.gds
quit -noprompt
