# DEVICES
# name, type, total W and L (um), fingers, drain gate source. The bulk is the ring of the group.
# Each finger of a partner (MP12a, MN7a) faces one 5 um finger of the core device that it guards.
# MP12a and MN7a are 19.16 um wide because their last finger shares its drain with MP13 or MN16.
set devices {
    MP3   p 20  4   4 a   pb  vdd
    MP4   p 20  4   4 pb  pb  vdd
    MP12a p 19.16 4 4 c   vdd vdd
    MP13  p 0.3 20  1 c   pb  vdd
    MP10  p 6   0.4 1 d   d   vdd
    MP11  p 6   0.4 1 pb  d   vdd
    MP12b p 6   0.4 1 c   vdd vdd
    MS1   p 1   2   1 a   s   vdd
    MS3   p 2   1   1 s   pb  vdd
    MN1   n 20  2   4 a   tap vss
    MN2   n 20  2   4 pb  ag  x
    MN7a  n 19.16 2 4 d   vss vss
    MN16  n 0.3 5   1 d   tap vss
    MN9   n 4   0.5 1 c   c   vss
    MN8   n 4   0.5 1 pb  c   vss
    MN7b  n 4   0.5 1 d   vss vss
    MN5   n 34  2   2 hold hold vss
    MN6   n 8   2   1 a   hold vss
    MS2a  n 0.3 50  1 s   vdd m1
    MS2b  n 0.3 50  1 m1  vdd m2
    MS2c  n 0.3 50  1 m2  vdd m3
    MS2d  n 0.3 50  1 m3  vdd vss
}

# MERGED FINGERS
# A standing-current device shares the drain strip of a partner's last finger, so that the strip
# faces a core drain over its whole length. The channel under the strip is split by a notch (Gat.c,
# Gat.b, Gat.c): the partner takes the lower part, with its gate tied to its source below, and the
# standing-current device the top 0.3 um, its long channel running out past the row's end.
set merges {MP12a MP13 MN7a MN16}
set notch 0.54
set gate_to_activ 0.07

# GROUPS
# Each group is one ring, and each list one row of fingers from left to right. A device is
# named once for every finger, and - is a shorted dummy as large as its neighbour. A finger has
# its drain on the left unless it is written with > after its name (drain on the right). Two
# drains that face each other stand facing_gap apart. A merged finger is written partner+device
# and stands last in its row. The resistor stands in a row as one element.
set groups {
    core_p  p {{- MP3 MP3 MP3 MP3 - MP12a> MP4 MP4> MP12a MP12a> MP4 MP4> MP12a+MP13}}
    aux_p   p {{MS1 MS3}}
    snacc_p p {{- MP10 MP11> MP12b -}}
    snacc_n n {{- MN9 MN8> MN7b -}}
    core_n  n {{- MN1 MN1 MN1 MN1 - MN7a> MN2 MN2> MN7a MN7a> MN2 MN2> MN7a+MN16}}
    aux_n   n {{MN5 MN5 MN6 RS} {MS2a} {MS2b} {MS2c} {MS2d}}
}

set ports {vdd vss pb a ag x tap}
set cap {name CC top a bottom vss w 60 l 30 beside {snacc_p snacc_n}}
set resistor {name RS ends {vdd hold} w 0.5 l 40 bends 16}

# RULES OF THIS DRAWING (um)
set finger_gap 0.8
set facing_gap 0.21
set facing_offset 0.05
set track_pitch 0.8
set track_width 0.3
set channel_margin 0.7
set ring_margin 1.0
set outer_ring_gap 2.0
set group_gap 2.5
set trunk_pitch 1.4
set trunk_width 0.6
set resistor_margin 1.0

proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A via of one cut with square pads on both metals
proc via {level x y} {
    set below [list m1 m2 m3 m4 m5]
    set above [list m2 m3 m4 m5 m6]
    set index [expr {$level - 1}]
    rect [lindex $below $index] [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect [lindex $above $index] [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc selected_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# FINGER CELLS
# One cell for each size of finger, drawn by the kit's generator with its gate contact on top, or
# below without a via where the gate is tied to the source. The places of its strips, diffusion and
# gate pad are read back from the drawing.
proc finger {type w l {contact top}} {
    global finger_cells
    set name [string map {. p} "finger_${type}_${w}_${l}_${contact}"]
    if {[info exists finger_cells($name)]} {
        return $name
    }
    load $name -silent
    box values 0 0 0 0
    set generator [expr {$type eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set contacts [expr {$contact eq "top" ? {topc 1 botc 0 viagate 100} : {topc 0 botc 1 viagate 0}}]
    set parameters [dict merge [sg13g2::${generator}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 doports 0] $contacts]
    sg13g2::${generator}_draw $parameters
    select top cell
    set bbox [box values]
    set strip [expr {$l / 2.0 + 0.19}]
    set drain [selected_box m2 [expr {-$strip - 0.05}] [lindex $bbox 1] [expr {-$strip + 0.05}] [lindex $bbox 3]]
    set metal [selected_box m1 [expr {-$strip - 0.05}] [lindex $bbox 1] [expr {-$strip + 0.05}] [lindex $bbox 3]]
    set active [expr {$type eq "p" ? "hvpdiff" : "hvndiff"}]
    set diffusion [selected_box $active [lindex $bbox 0] [lindex $bbox 1] [lindex $bbox 2] [lindex $bbox 3]]
    set cell [dict create \
        half [expr {([lindex $diffusion 2] - [lindex $diffusion 0]) / 2.0}] \
        strip $strip bottom [lindex $bbox 1] top [lindex $bbox 3] \
        strip_bottom [lindex $drain 1] strip_top [lindex $drain 3] \
        active_bottom [lindex $diffusion 1] active_top [lindex $diffusion 3] \
        metal_bottom [lindex $metal 1] metal_top [lindex $metal 3]]
    if {$contact eq "top"} {
        set gate [selected_box m2 -0.05 [lindex $diffusion 3] 0.05 [lindex $bbox 3]]
        dict set cell gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    } else {
        set gate [selected_box pc -0.05 [lindex $bbox 1] 0.05 [lindex $diffusion 1]]
        dict set cell gate_bottom [lindex $gate 1]
        dict set cell gate_top [lindex $gate 3]
    }
    set finger_cells($name) $cell
    return $name
}

# DEVICE TABLE
# A partner's merged finger is as long as its others, less the notch and the standing-current
# device's width.
foreach {name type w l fingers drain gate source} $devices {
    set device($name) [dict create type $type w [expr {double($w) / $fingers}] l $l \
        fingers $fingers drain $drain gate $gate source $source]
    set placed($name) 0
}
foreach {partner standing} $merges {
    set width [dict get $device($standing) w]
    set total [expr {[dict get $device($partner) w] * [dict get $device($partner) fingers]}]
    set whole [expr {($total + $notch + $width) / [dict get $device($partner) fingers]}]
    dict set device($partner) w $whole
    dict set device($partner) merged_w [expr {round(($whole - $notch - $width) * 1000) / 1000.0}]
}

# FINGERS OF EACH ROW
# A dummy takes its size from the nearest real finger of its row.
proc neighbour {list i} {
    for {set step 1} {$step < [llength $list]} {incr step} {
        foreach j [list [expr {$i - $step}] [expr {$i + $step}]] {
            set token [string trimright [lindex $list $j] >]
            if {$j >= 0 && $token ni {"" -}} {
                return $token
            }
        }
    }
    error "the row {$list} has no device"
}

set rows {}
set resistor_places 0
foreach {group type lists} $groups {
    set tie [expr {$type eq "p" ? "vdd" : "vss"}]
    foreach list $lists {
        set row {}
        for {set i 0} {$i < [llength $list]} {incr i} {
            set token [lindex $list $i]
            set mirrored [string match *> $token]
            set token [string trimright $token >]
            if {$token eq "-"} {
                set size $device([neighbour $list $i])
                lappend row [dict create name dummy type $type w [dict get $size w] \
                    l [dict get $size l] drain $tie gate $tie source $tie mirrored 0]
            } elseif {[string match *+* $token]} {
                lassign [split $token +] partner standing
                if {[dict get $merges $partner] ne $standing || $i != [llength $list] - 1 || $mirrored} {
                    error "$token in group $group is no merge of the table, or not last, or mirrored"
                }
                incr placed($partner)
                incr placed($standing)
                lappend row [dict merge $device($partner) [dict create name $token mirrored 0 \
                    partner $device($partner) standing $device($standing)]]
            } elseif {$token eq [dict get $resistor name]} {
                incr resistor_places
                lappend row [dict create name $token type r mirrored 0]
            } else {
                if {![info exists device($token)]} {
                    error "$token in group $group is no device"
                }
                if {[dict get $device($token) type] ne $type} {
                    error "$token is not of type $type as its group $group"
                }
                incr placed($token)
                lappend row [dict merge $device($token) [dict create name $token mirrored $mirrored]]
            }
        }
        lappend rows [dict create group $group type $type fingers $row]
    }
}
foreach name [array names device] {
    if {$placed($name) != [dict get $device($name) fingers]} {
        error "$name has [dict get $device($name) fingers] fingers and $placed($name) places"
    }
}
if {$resistor_places != 1} {
    error "[dict get $resistor name] has $resistor_places places"
}

# Every finger cell is drawn before the top cell is opened
foreach row $rows {
    foreach f [dict get $row fingers] {
        if {[dict get $f type] ne "r"} {
            finger [dict get $f type] [dict get $f w] [dict get $f l]
        }
        if {[dict exists $f standing]} {
            finger [dict get $f type] [dict get $f partner merged_w] [dict get $f l] bottom
            finger [dict get $f type] [dict get $f standing w] [dict get $f standing l]
        }
    }
}
load cc_cell -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [list w [dict get $cap w] l [dict get $cap l] doports 0]]

# RESISTOR CELL
# The kit's snake generator draws each bend inside its legs, so a leg is drawn 2 w longer than the
# PCell's l to give the PCell's shape. The generator pops two boxes more than it pushes and leaves
# out the poly between its last leg and that leg's contact, so two boxes are pushed for it and the
# poly of both ends is painted here. The cell is placed turned clockwise, legs lying down.
load rs_cell -silent
box values 0 0 0 0
pushbox
pushbox
set w [dict get $resistor w]
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] [list w $w l [expr {[dict get $resistor l] + 2 * $w}] \
    nx [expr {[dict get $resistor bends] + 1}] snake 1 res_spacing 0.18 guard 0 bar 0 doports 0]]
select top cell
lassign [box values] x1 y1 x2 y2
set heads {}
foreach net [dict get $resistor ends] x [list [expr {$x1 + $w / 2}] [expr {$x2 - $w / 2}]] {
    set pad [selected_box m2 [expr {$x - 0.05}] $y1 [expr {$x + 0.05}] $y2]
    set body [selected_box xres [expr {$x - 0.05}] $y1 [expr {$x + 0.05}] $y2]
    set y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}]
    set end [expr {$y > 0 ? [lindex $body 3] : [lindex $body 1]}]
    rect poly [expr {$x - $w / 2}] $y [expr {$x + $w / 2}] $end
    lappend heads [list $net $y [expr {-$x}]]
}
set resistor_cell [dict create half [expr {($y2 - $y1) / 2.0 + $resistor_margin}] \
    top [expr {-$x1}] bottom [expr {-$x2}] heads $heads]

load bias_core_build -silent

# MERGED FINGER
# The partner's part sits at the bottom of the strip and the standing-current device's at its top,
# both drawn by the generator and joined by a patch of drain diffusion and Metal1 beside the notch.
# The patch keeps the least space to the gates' end caps (Gat.d). The partner's drain drops on
# Metal2 alone, clear of its gate bar on Metal1. Returns the x where the next finger may start.
proc merged_finger {f x origin_y gate_track_y gate_nets side_track_y side_nets facing} {
    global finger_cells finger_gap track_pitch facing_offset gate_to_activ pins
    set type [dict get $f type]
    set partner [dict get $f partner]
    set standing [dict get $f standing]
    set whole $finger_cells([finger $type [dict get $f w] [dict get $f l]])
    set low_name [finger $type [dict get $partner merged_w] [dict get $partner l] bottom]
    set high_name [finger $type [dict get $standing w] [dict get $standing l]]
    set low $finger_cells($low_name)
    set high $finger_cells($high_name)

    set low_x [expr {$x + [dict get $low half]}]
    set low_y [expr {$origin_y + [dict get $whole active_bottom] - [dict get $low active_bottom]}]
    set high_x [expr {$low_x - [dict get $low half] + [dict get $high half]}]
    set high_y [expr {$origin_y + [dict get $whole active_top] - [dict get $high active_top]}]
    getcell $low_name child 0 0 parent [um $low_x] [um $low_y]
    getcell $high_name child 0 0 parent [um $high_x] [um $high_y]

    # drain strip joined across the notch
    set left [expr {$x}]
    set gate_edge [expr {$low_x - [dict get $partner l] / 2.0}]
    set notch_low [expr {$low_y + [dict get $low active_top]}]
    set notch_high [expr {$high_y + [dict get $high active_bottom]}]
    rect [expr {$type eq "p" ? "hvpdiff" : "hvndiff"}] $left [expr {$notch_low - 0.01}] \
        [expr {$gate_edge - $gate_to_activ}] [expr {$notch_high + 0.01}]
    rect m1 $left [expr {$low_y + [dict get $low metal_top] - 0.01}] [expr {$left + 0.3}] \
        [expr {$high_y + [dict get $high metal_bottom] + 0.01}]
    set strip_x [expr {$low_x - [dict get $low strip]}]
    rect m2 [expr {$strip_x - 0.1}] [expr {$low_y + [dict get $low strip_top] - 0.01}] [expr {$strip_x + 0.1}] \
        [expr {$high_y + [dict get $high strip_bottom] + 0.01}]

    # partner's gate to its source
    set source_x [expr {$low_x + [dict get $low half]}]
    set bar_bottom [expr {$low_y + [dict get $low gate_bottom]}]
    set bar_top [expr {$low_y + [dict get $low gate_top]}]
    rect m1 [expr {$gate_edge + [dict get $partner l] - 0.1}] $bar_bottom $source_x $bar_top
    rect m1 [expr {$source_x - 0.3}] $bar_bottom $source_x [expr {$low_y + [dict get $low metal_bottom] + 0.01}]

    # standing-current device's gate up
    set track [expr {$gate_track_y - [lsearch $gate_nets [dict get $standing gate]] * $track_pitch}]
    set pad [expr {$high_y + [dict get $high gate_y]}]
    rect m2 [expr {$high_x - 0.15}] $pad [expr {$high_x + 0.15}] $track
    via 2 $high_x $track
    lappend pins [list [dict get $standing gate] $high_x $track]

    # drain, the partner's source and the standing-current device's source down
    set drops [list drain [expr {$low_x - [dict get $low strip]}] [expr {$low_y + [dict get $low strip_bottom]}] \
        source [expr {$low_x + [dict get $low strip]}] [expr {$low_y + [dict get $low strip_bottom]}] \
        source [expr {$high_x + [dict get $high strip]}] [expr {$high_y + [dict get $high strip_bottom]}]]
    foreach {side strip_x strip_end} $drops {
        set net [dict get $f $side]
        set track [expr {$side_track_y - [lsearch $side_nets $net] * $track_pitch}]
        if {$side ne "drain"} {
            rect m1 [expr {$strip_x - 0.1}] [expr {$strip_end - 0.3}] [expr {$strip_x + 0.1}] [expr {$strip_end + 0.2}]
        }
        rect m2 [expr {$strip_x - 0.1}] [expr {$strip_end + 0.1}] [expr {$strip_x + 0.1}] $track
        set via_x [expr {$side eq "drain" && $facing ? $strip_x + $facing_offset : $strip_x}]
        via 2 $via_x $track
        lappend pins [list $net $via_x $track]
    }
    return [expr {$high_x + [dict get $high half] + $finger_gap}]
}

# PLACEMENT
# Rows are stacked downwards. Each has a channel above for the gates and one below for drains
# and sources, in which every net has one Metal3 track.
set y 0.0
set previous_group ""
set pins {}
set rings {}
set group_top 0.0
set row_count [llength $rows]
for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $rows $r]
    set group [dict get $row group]
    set type [dict get $row type]
    if {$group ne $previous_group} {
        if {$type eq "p"} {
            set y [expr {$y - $outer_ring_gap}]
        }
        set group_top $y
        set group_right 0.0
        set y [expr {$y - $ring_margin}]
    }

    set gate_nets {}
    set side_nets {}
    set top 0.0
    set bottom 0.0
    foreach f [dict get $row fingers] {
        if {[dict get $f type] eq "r"} {
            set cell $resistor_cell
            set nets [dict get $resistor ends]
        } else {
            set cell $finger_cells([finger [dict get $f type] [dict get $f w] [dict get $f l]])
            set gate [expr {[dict exists $f standing] ? [dict get $f standing gate] : [dict get $f gate]}]
            if {[lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
            set nets [list [dict get $f drain] [dict get $f source]]
        }
        foreach net $nets {
            if {[lsearch $side_nets $net] < 0} {lappend side_nets $net}
        }
        set top [expr {max($top, [dict get $cell top])}]
        set bottom [expr {min($bottom, [dict get $cell bottom])}]
    }

    # pb takes the track next to the row and the group's supply the one below it, so that no
    # partner net (c, d) runs beside pb along the row
    if {"pb" in $side_nets} {
        set tie [expr {$type eq "p" ? "vdd" : "vss"}]
        set rest [lsearch -all -inline -not -regexp $side_nets "^(pb|$tie)\$"]
        set side_nets [concat pb [expr {$tie in $side_nets ? $tie : ""}] $rest]
    }

    set gate_track_y [expr {$y - $channel_margin}]
    set origin_y [expr {$y - $channel_margin - ([llength $gate_nets] - 1) * $track_pitch - $channel_margin - $top}]
    set side_track_y [expr {$origin_y + $bottom - $channel_margin}]
    set y [expr {$side_track_y - ([llength $side_nets] - 1) * $track_pitch - $channel_margin}]

    # drains that face each other
    set fingers [dict get $row fingers]
    set faces {}
    for {set i 0} {$i < [llength $fingers]} {incr i} {
        lappend faces 0
    }
    for {set i 1} {$i < [llength $fingers]} {incr i} {
        set left [lindex $fingers [expr {$i - 1}]]
        set right [lindex $fingers $i]
        if {[dict get $left name] ni {dummy RS} && [dict get $left mirrored] &&
            [dict get $right name] ni {dummy RS} && ![dict get $right mirrored]} {
            lset faces [expr {$i - 1}] 1
            lset faces $i 1
        }
    }

    set x 0.0
    for {set i 0} {$i < [llength $fingers]} {incr i} {
        set f [lindex $fingers $i]
        if {$i > 0 && [lindex $faces $i] && ![dict get $f mirrored]} {
            set x [expr {$x - $finger_gap + $facing_gap}]
        }
        if {[dict get $f type] eq "r"} {
            set half [dict get $resistor_cell half]
            set center [expr {$x + $half}]
            getcell rs_cell 90 child 0 0 parent [um $center] [um $origin_y]

            # both ends down
            foreach head [dict get $resistor_cell heads] {
                lassign $head net head_x head_y
                set head_x [expr {$center + $head_x}]
                set track [expr {$side_track_y - [lsearch $side_nets $net] * $track_pitch}]
                rect m2 [expr {$head_x - 0.15}] [expr {$origin_y + $head_y}] [expr {$head_x + 0.15}] $track
                via 2 $head_x $track
                lappend pins [list $net $head_x $track]
            }
            set group_right [expr {max($group_right, $center + $half)}]
            set x [expr {$x + 2 * $half + $finger_gap}]
            continue
        }
        if {[dict exists $f standing]} {
            set x [merged_finger $f $x $origin_y $gate_track_y $gate_nets $side_track_y $side_nets [lindex $faces $i]]
            set group_right [expr {max($group_right, $x - $finger_gap)}]
            continue
        }
        set name [finger [dict get $f type] [dict get $f w] [dict get $f l]]
        set cell $finger_cells($name)
        set half [dict get $cell half]
        set center [expr {$x + $half}]
        getcell $name child 0 0 parent [um $center] [um $origin_y]

        # gate up, drain and source down
        set track [expr {$gate_track_y - [lsearch $gate_nets [dict get $f gate]] * $track_pitch}]
        set pad [expr {$origin_y + [dict get $cell gate_y]}]
        rect m2 [expr {$center - 0.15}] $pad [expr {$center + 0.15}] $track
        via 2 $center $track
        lappend pins [list [dict get $f gate] $center $track]
        set signs [expr {[dict get $f mirrored] ? {1 -1} : {-1 1}}]
        foreach side {drain source} sign $signs {
            set net [dict get $f $side]
            set strip_x [expr {$center + $sign * [dict get $cell strip]}]
            set track [expr {$side_track_y - [lsearch $side_nets $net] * $track_pitch}]
            set strip_end [expr {$origin_y + [dict get $cell strip_bottom]}]
            rect m1 [expr {$strip_x - 0.1}] [expr {$strip_end - 0.3}] [expr {$strip_x + 0.1}] [expr {$strip_end + 0.2}]
            rect m2 [expr {$strip_x - 0.1}] [expr {$strip_end + 0.1}] [expr {$strip_x + 0.1}] $track

            # A facing drain's via sits off its line, away from the other drain's line
            set via_x $strip_x
            if {$side eq "drain" && [lindex $faces $i]} {
                set via_x [expr {$strip_x - $sign * $facing_offset}]
            }
            via 2 $via_x $track
            lappend pins [list $net $via_x $track]
        }
        set group_right [expr {max($group_right, $center + $half)}]
        set x [expr {$x + 2 * $half + $finger_gap}]
    }
    set next_group [expr {$r + 1 < $row_count ? [dict get [lindex $rows [expr {$r + 1}]] group] : ""}]
    if {$next_group ne $group} {
        set y [expr {$y - $ring_margin}]
        lappend rings [dict create group $group type $type top $group_top bottom $y right $group_right]
        if {$type eq "p"} {
            set y [expr {$y - $outer_ring_gap}]
        }
        set y [expr {$y - $group_gap}]
    }
    set previous_group $group
}

# RINGS
# Well ties around every PMOS group, with a substrate ring outside it, and substrate ties around
# every NMOS group, so that a double ring stands between any PMOS and NMOS groups.
# The kit's ring is 0.3 um of diffusion, whose thick-oxide marker is narrower than TGO.f allows
# where no neighbour widens it, so each ring is widened inwards.
proc ring {net x1 y1 x2 y2} {
    global drawn_rings
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$net eq "vdd"} {
        sg13g2::hvnwell_draw
        set diffusion hvnsd
    } else {
        sg13g2::hvsubconn_guard_draw
        set diffusion hvpsd
    }
    rect $diffusion [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.25}]
    rect $diffusion [expr {$x1 - 0.15}] [expr {$y2 - 0.25}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect $diffusion [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.25}] [expr {$y2 + 0.15}]
    rect $diffusion [expr {$x2 - 0.25}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    lappend drawn_rings [list $net $x1 $y1]
}

set ring_x1 [expr {-$ring_margin}]
set drawn_rings {}
foreach group $rings {
    set top [dict get $group top]
    set bottom [dict get $group bottom]
    set ring_x2 [expr {[dict get $group right] + $ring_margin}]
    if {[dict get $group type] eq "p"} {
        ring vdd $ring_x1 $bottom $ring_x2 $top
        set outer $outer_ring_gap
        ring vss [expr {$ring_x1 - $outer}] [expr {$bottom - $outer}] [expr {$ring_x2 + $outer}] [expr {$top + $outer}]
    } else {
        ring vss $ring_x1 $bottom $ring_x2 $top
    }
}

# TRUNKS
# A net that reaches more than one track, a port and a supply get a vertical Metal4 trunk left
# of the rings.
set tracks {}
foreach pin $pins {
    lassign $pin net x y
    set key "$net [um $y]"
    if {![dict exists $tracks $key]} {
        dict set tracks $key [list $x $x]
    }
    lassign [dict get $tracks $key] low high
    dict set tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
set cap_top [dict get $cap top]
set cap_bottom [dict get $cap bottom]
set trunk_nets [list $cap_top $cap_bottom]
foreach key [dict keys $tracks] {
    set net [lindex $key 0]
    set count [llength [lsearch -all -index 0 [dict keys $tracks] $net]]
    if {($count > 1 || $net in $ports || $net in {vdd vss}) && $net ni $trunk_nets} {
        lappend trunk_nets $net
    }
}
# pb's trunk stands between those of vss and vdd, away from c and d
set trunk_nets [lsearch -all -inline -not -exact $trunk_nets pb]
set trunk_nets [linsert $trunk_nets [expr {[lsearch $trunk_nets vss] + 1}] pb]
set trunk_x [dict create]
set next [expr {$ring_x1 - $outer_ring_gap - 2.0}]
foreach net $trunk_nets {
    dict set trunk_x $net $next
    set next [expr {$next - $trunk_pitch}]
}
set trunk_span [dict create]
proc reach {net y} {
    global trunk_span
    if {![dict exists $trunk_span $net]} {
        dict set trunk_span $net [list $y $y]
    }
    lassign [dict get $trunk_span $net] low high
    dict set trunk_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

dict for {key span} $tracks {
    lassign $key net y
    lassign $span low high
    if {[dict exists $trunk_x $net]} {
        set low [dict get $trunk_x $net]
        via 3 $low $y
        reach $net $y
    }
    rect m3 [expr {$low - 0.22}] [expr {$y - $track_width / 2}] [expr {$high + 0.22}] [expr {$y + $track_width / 2}]
}

# Ring ties at the lower left corners
foreach ring $drawn_rings {
    lassign $ring net x y
    via 1 $x $y
    via 2 $x $y
    set to [dict get $trunk_x $net]
    rect m3 [expr {$to - 0.22}] [expr {$y - $track_width / 2}] $x [expr {$y + $track_width / 2}]
    via 3 $to $y
    reach $net $y
}

# CAPACITOR
# It sits right of the groups named beside it. Its bottom plate is reached on Metal5 and its top
# plate on TopMetal1, both running over those groups from the trunks.
set cap_right 0.0
set cap_high -1e9
set cap_low 1e9
foreach group $rings {
    if {[dict get $group group] in [dict get $cap beside]} {
        set cap_right [expr {max($cap_right, [dict get $group right])}]
        set cap_high [expr {max($cap_high, [dict get $group top])}]
        set cap_low [expr {min($cap_low, [dict get $group bottom])}]
    }
}
set half_plate [expr {[dict get $cap l] / 2.0 + 0.6}]
set half_wide [expr {[dict get $cap w] / 2.0 + 0.6}]
if {$cap_high - $cap_low < 2 * $half_plate} {
    error "the groups [dict get $cap beside] are lower than the capacitor"
}
set cap_x [expr {$cap_right + $ring_margin + $outer_ring_gap + 1.5 + $half_wide}]
set cap_y [expr {($cap_high + $cap_low) / 2.0}]
getcell cc_cell child 0 0 parent [um $cap_x] [um $cap_y]
set half_top [expr {[dict get $cap l] / 2.0 - 0.2}]
set half_top_wide [expr {[dict get $cap w] / 2.0 - 0.2}]
rect m6 [expr {$cap_x - $half_top_wide}] [expr {$cap_y - $half_top}] [expr {$cap_x + $half_top_wide}] [expr {$cap_y + $half_top}]

set strap_y [expr {$cap_y + $half_plate / 2}]
set x [dict get $trunk_x $cap_bottom]
rect m5 [expr {$x - 0.3}] [expr {$strap_y - 1.0}] $cap_x [expr {$strap_y + 1.0}]
via 4 $x $strap_y
reach $cap_bottom $strap_y

set strap_y [expr {$cap_y - $half_plate / 2}]
set x [dict get $trunk_x $cap_top]
rect m6 [expr {$x - 1.0}] [expr {$strap_y - 1.0}] $cap_x [expr {$strap_y + 1.0}]
rect m5 [expr {$x - 0.6}] [expr {$strap_y - 0.6}] [expr {$x + 0.6}] [expr {$strap_y + 0.6}]
rect via5 [expr {$x - 0.31}] [expr {$strap_y - 0.31}] [expr {$x + 0.31}] [expr {$strap_y + 0.31}]
via 4 $x $strap_y
reach $cap_top $strap_y

dict for {net x} $trunk_x {
    lassign [dict get $trunk_span $net] low high
    if {$net in $ports} {
        set high [expr {$high + 1.5}]
        dict set trunk_span $net [list $low $high]
    }
    rect m4 [expr {$x - $trunk_width / 2}] [expr {$low - 0.22}] [expr {$x + $trunk_width / 2}] [expr {$high + 0.22}]
}

# NET POINTS
# A point on the trunk of each net whose facing drains the layout's own check measures
set points [open bias_core.nets w]
foreach net {pb c d} {
    lassign [dict get $trunk_span $net] low high
    puts $points "$net [um [dict get $trunk_x $net]] [um [expr {($low + $high) / 2.0}]]"
}
close $points

# ONE CELL
select top cell
flatten bias_core
load bias_core
foreach net $ports {
    set x [dict get $trunk_x $net]
    set y [expr {[lindex [dict get $trunk_span $net] 1] - 0.3}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c m4
}
gds write bias_core
quit -noprompt
