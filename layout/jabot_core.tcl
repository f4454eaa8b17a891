# ============================================================================
# jabot_core.tcl   second stage and current sensor, drawn in Magic
# ============================================================================

# Generated cell names come from Magic's random numbers, so the seed is fixed
# to keep the GDS repeatable.
random seed 1
drc off

set out [lindex $argv end]
if {$out eq "" || ![file isdirectory $out]} {
    puts stderr "jabot_core.tcl: no output folder"
    quit -noprompt
}
cd $out

# ----------------------------------------------------------------------------
# Rules used by the drawing, in um
# ----------------------------------------------------------------------------

set gap         1.0     ;# diffusion to diffusion between devices in a row
set pitch       0.7     ;# metal3 track pitch
set track_w     0.3
set spine_pitch 1.5     ;# metal4 net spines
set spine_w     0.5

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc paint_via {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc paint_ring {layer x1 y1 x2 y2 width} {
    paint_box $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_box $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint_box $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint_box $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# tap ring: diffusion, one row of contacts, metal1
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    paint_ring $diffusion $x1 $y1 $x2 $y2 0.5
    paint_ring $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
        [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.3
    paint_ring metal1 $x1 $y1 $x2 $y2 0.5
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Places a kit device with its own origin at x y. Gates are contacted on top
# only, so the source and drain columns can run down to their tracks.
proc place_device {name type w l nf x y} {
    global device
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type scratch w $w l $l nf $nf topc 1 botc 0
    select cell scratch
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
    identify $name
    set device($name) [list $type $w $l $nf [snap $x] [snap $y]]
}

# The offsets below are those of the kit's generator for sg13_hv devices
# with the gate contacted on top only; a generator that draws otherwise shows
# in DRC and LVS.

# diffusion columns (source and drain metal2), index 0 to nf
proc column_x {name k} {
    global device
    lassign $device($name) type w l nf x y
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc column_bottom {name} {
    global device
    lassign $device($name) type w l nf x y
    return [expr {$y - $w / 2.0 - 0.065}]
}

# gate contacts (metal2 over poly), index 0 to nf-1
proc gate_x {name j} {
    global device
    lassign $device($name) type w l nf x y
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

proc gate_top {name} {
    global device
    lassign $device($name) type w l nf x y
    return [expr {$y + $w / 2.0 + 0.27}]
}

proc gate_width {name} {
    global device
    lassign $device($name) type w l nf x y
    return [expr {min($l - 0.22, 0.3)}]
}

proc half_extent {name} {
    global device
    lassign $device($name) type w l nf x y
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

# ----------------------------------------------------------------------------
# Rows and tracks
# ----------------------------------------------------------------------------

# Spines: one vertical metal4 line a net, right of the rows. Every track of
# a net ends on its spine, which joins the rows.
proc spine_x {net} {
    global spines spine_left spine_pitch
    set i [lsearch -exact $spines $net]
    if {$i < 0} { error "no spine for $net" }
    return [expr {$spine_left + $i * $spine_pitch}]
}

# vertical extent of each spine, from what lands on it
proc reach {net y} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set span($net) [list $y $y]
    }
}

# Tracks wait until every row is placed, because the spines lie to their right.
proc track {net y x1} {
    global pending
    lappend pending [list $net $y $x1]
}

proc paint_tracks {} {
    global pending
    foreach t $pending { paint_track {*}$t }
    set pending {}
}

proc paint_track {net y x1} {
    global track_w
    reach $net $y
    set xs [spine_x $net]
    set h [expr {$track_w / 2.0}]
    paint_box metal3 [expr {$x1 - 0.3}] [expr {$y - $h}] [expr {$xs + 0.3}] [expr {$y + $h}]
    paint_via via3 $xs $y
}

# One row of devices, left to right from x0, on the line y. Each device is
# {name type w l nf gate_net even_net odd_net}: even_net goes to columns 0,
# 2, ..., odd_net to 1, 3, .... Source and drain tracks lie below the row in
# the order of sd_nets, gate tracks above it in the order of gate_nets.
# Returns the row's top.
proc draw_row {x0 bottom devices sd_nets gate_nets} {
    global gap pitch taps

    # tap strip under the row, so that no diffusion lies far from a tie
    lappend taps [list [lindex [lindex $devices 0] 1] $bottom]

    set wmax 0
    foreach d $devices { set wmax [expr {max($wmax, [lindex $d 2])}] }
    set n_sd [llength $sd_nets]
    set y [expr {$bottom + 0.5 + ($n_sd - 1) * $pitch + 0.7 + $wmax / 2.0 + 0.065}]

    # devices
    set x $x0
    set left {}
    foreach d $devices {
        lassign $d name type w l nf
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        set x [expr {$x + $half}]
        place_device $name $type $w $l $nf $x $y
        set x [expr {$x + $half + $gap}]
    }

    # source and drain tracks
    set first_track [expr {$y - $wmax / 2.0 - 0.065 - 0.7}]
    foreach net $sd_nets {
        set track_y($net) [expr {$first_track - [lsearch -exact $sd_nets $net] * $pitch}]
        set track_left($net) 1e9
    }
    foreach d $devices {
        lassign $d name type w l nf gate even odd
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $odd : $even}]
            set cx [column_x $name $k]
            set ty $track_y($net)
            paint_box metal2 [expr {$cx - 0.1}] [expr {$ty - 0.2}] [expr {$cx + 0.1}] [column_bottom $name]
            paint_via via2 $cx $ty
            if {$w < 0.6} {
                # a narrow device's contact alone is under the Metal1 area rule
                paint_box metal1 [expr {$cx - 0.13}] [expr {$y - 0.5}] [expr {$cx + 0.13}] $y
            }
            set track_left($net) [expr {min($track_left($net), $cx)}]
        }
    }
    foreach net $sd_nets { track $net $track_y($net) $track_left($net) }

    # gate tracks
    set gtop 0
    foreach d $devices { set gtop [expr {max($gtop, [gate_top [lindex $d 0]])}] }
    set first_gate [expr {$gtop + 0.7}]
    foreach net $gate_nets {
        set gate_y($net) [expr {$first_gate + [lsearch -exact $gate_nets $net] * $pitch}]
        set gate_left($net) 1e9
    }
    foreach d $devices {
        lassign $d name type w l nf gate
        set gw [expr {[gate_width $name] / 2.0}]
        for {set j 0} {$j < $nf} {incr j} {
            set gx [gate_x $name $j]
            set gy $gate_y($gate)
            paint_box metal2 [expr {$gx - $gw}] [expr {[gate_top $name] - 0.1}] [expr {$gx + $gw}] [expr {$gy + 0.2}]
            paint_via via2 $gx $gy
            set gate_left($gate) [expr {min($gate_left($gate), $gx)}]
        }
    }
    foreach net $gate_nets { track $net $gate_y($net) $gate_left($net) }

    return [expr {$first_gate + ([llength $gate_nets] - 1) * $pitch + 0.5}]
}

# right edge of everything placed so far in rows
proc rows_right {} {
    global device
    set right -1e9
    foreach name [array names device] {
        set right [expr {max($right, [lindex $device($name) 4] + [half_extent $name])}]
    }
    return $right
}

# ----------------------------------------------------------------------------
# Wells, rings and ports
# ----------------------------------------------------------------------------

# The NMOS devices sit in a p-well isolated by the buried n-layer and an
# n-well ring at VDD; the PMOS rows share that n-well. The isolated p-well is
# tied to VSS by its own ring, and the substrate outside to SUB.
proc isolate {x1 y1 x2 y2 boundary} {
    global ring
    # isolated p-well and its VSS ring
    paint_box pwell [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$boundary - 0.6}]
    tap_ring hvpsd hvpsc [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$boundary - 1.6}]
    set ring(VSS) [expr {$y1 - 1.25}]

    # tap strips across the rows, ending on the rings
    global taps
    foreach t $taps {
        lassign $t type y
        if {$type eq "nmos"} {
            set diffusion hvpsd; set contact hvpsc
            set xa [expr {$x1 - 1.5}]; set xb [expr {$x2 + 1.5}]
        } else {
            set diffusion hvnsd; set contact hvnsc
            set xa [expr {$x1 - 3.75}]; set xb [expr {$x2 + 3.75}]
        }
        paint_box $diffusion $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
        paint_box $contact [expr {$xa + 0.1}] [expr {$y - 0.15}] [expr {$xb - 0.1}] [expr {$y + 0.15}]
        paint_box metal1 $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
    }

    # n-well over the PMOS rows, merged with the ring
    paint_box nwell [expr {$x1 - 2.6}] [expr {$boundary - 0.6}] [expr {$x2 + 2.6}] [expr {$y2 + 2.6}]

    # n-well ring with its VDD taps, over the edge of the buried layer
    set ox1 [expr {$x1 - 4.5}]; set oy1 [expr {$y1 - 4.5}]
    set ox2 [expr {$x2 + 4.5}]; set oy2 [expr {$y2 + 4.5}]
    paint_ring nwell $ox1 $oy1 $ox2 $oy2 2.0
    tap_ring hvnsd hvnsc [expr {$ox1 + 0.75}] [expr {$oy1 + 0.75}] [expr {$ox2 - 0.75}] [expr {$oy2 - 0.75}]
    set ring(VDD) [expr {$oy1 + 1.0}]
    paint_box dnwell [expr {$ox1 + 1.0}] [expr {$oy1 + 1.0}] [expr {$ox2 - 1.0}] [expr {$oy2 - 1.0}]

    # substrate ring
    tap_ring hvpsd hvpsc [expr {$ox1 - 2.0}] [expr {$oy1 - 2.0}] [expr {$ox2 + 2.0}] [expr {$oy2 + 2.0}]
    set ring(SUB) [expr {$oy1 - 1.75}]
    return [list [expr {$ox1 - 2.0}] [expr {$oy1 - 2.0}] [expr {$ox2 + 2.0}] [expr {$oy2 + 2.0}]]
}

# Each spine runs between the lowest and highest track of its net, and the
# nets in extend on to the top; each ring meets its net's spine through a
# stack of vias.
proc draw_spines {top extend} {
    global spines spine_w ring span
    set h [expr {$spine_w / 2.0}]
    foreach net $spines {
        set x [spine_x $net]
        if {[info exists ring($net)]} {
            set y $ring($net)
            reach $net $y
            paint_via via1 $x $y
            paint_via via2 $x $y
            paint_via via3 $x $y
            paint_via metal2 $x $y 0.45
            paint_via metal3 $x $y 0.45
        }
        if {[lsearch -exact $extend $net] >= 0} { reach $net $top }
        lassign $span($net) low high
        set span($net) [list [expr {$low - 0.5}] [expr {max($high + 0.5, $low + 0.5)}]]
        paint_box metal4 [expr {$x - $h}] [lindex $span($net) 0] [expr {$x + $h}] [lindex $span($net) 1]
    }
}

# Ports in the order of the schematic, at the top of their spines; other
# nets get plain labels so that their names survive extraction.
proc label_spines {ports} {
    global spines spine_w span
    set h [expr {$spine_w / 2.0}]
    set i 1
    foreach net $spines {
        set x [spine_x $net]
        set top [lindex $span($net) 1]
        box [snap [expr {$x - $h}]] [snap [expr {$top - 1.0}]] [snap [expr {$x + $h}]] [snap $top]
        label $net c metal4
    }
    foreach net $ports {
        set x [spine_x $net]
        set top [lindex $span($net) 1]
        box [snap [expr {$x - $h}]] [snap [expr {$top - 1.0}]] [snap [expr {$x + $h}]] [snap $top]
        port $net make $i
        incr i
    }
}

# MIM capacitor of 2 x 2 units above the frame, bottom plates on the spine of
# bottom_net, top plates on that of top_net. The two spines are extended up
# to it and end 0.8 um or more from the MIM layer, where Via4 may not land.
proc draw_mim {name side x0 y0 bottom_net top_net frame_top} {
    global spine_w
    set cell ""
    set pitch [expr {$side + 2.2}]
    set plate [expr {$side / 2.0 + 0.6}]
    for {set j 0} {$j < 2} {incr j} {
        for {set i 0} {$i < 2} {incr i} {
            set cx [expr {$x0 + $plate + $i * $pitch}]
            set cy [expr {$y0 + $plate + $j * $pitch}]
            if {$cell eq ""} {
                box 0 0 0 0
                magic::gencell sg13g2::cap_cmim scratch w $side l $side
                select cell scratch
                set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
                delete
            }
            box [snap $cx] [snap $cy] [snap $cx] [snap $cy]
            getcell $cell child 0 0
            identify $name[expr {2 * $j + $i}]
        }
    }

    # bottom plates joined on Metal5, top plates on TopMetal1
    set x1 [expr {$x0 + $plate}]
    set x2 [expr {$x0 + $plate + $pitch}]
    set y1 [expr {$y0 + $plate}]
    set y2 [expr {$y0 + $plate + $pitch}]
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        if {$ay == $by} {
            paint_box metal5 $ax [expr {$ay - 1.0}] $bx [expr {$ay + 1.0}]
            paint_box metal6 $ax [expr {$ay - 1.0}] $bx [expr {$ay + 1.0}]
        } else {
            paint_box metal5 [expr {$ax - 1.0}] $ay [expr {$ax + 1.0}] $by
            paint_box metal6 [expr {$ax - 1.0}] $ay [expr {$ax + 1.0}] $by
        }
    }

    # bottom plate: Metal5 tab down to its spine
    set h [expr {$spine_w / 2.0}]
    set xb [spine_x $bottom_net]
    set yb [expr {$y0 - 1.2}]
    paint_box metal5 [expr {$xb - 0.5}] [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$y0 + 0.3}]
    paint_box metal4 [expr {$xb - $h}] $frame_top [expr {$xb + $h}] [expr {$yb + 0.3}]
    paint_via via4 $xb $yb

    # top plate: TopMetal1 down to a TopVia1 and Via4 on its spine
    set xt [spine_x $top_net]
    set yt [expr {$y0 - 4.0}]
    paint_box metal4 [expr {$xt - $h}] $frame_top [expr {$xt + $h}] [expr {$yt + 0.3}]
    paint_via via4 $xt $yt
    paint_via via5 $xt $yt 0.62
    paint_box metal6 [expr {$xt - 1.0}] [expr {$yt - 1.0}] [expr {$xt + 1.0}] [expr {$y0 + 2.0}]
}

# Spines right of the rows, then the wells and rings around everything
proc finish_rows {ports extend top boundary} {
    global spines spine_left
    set spine_left [expr {[rows_right] + 2.0}]
    paint_tracks
    set frame [isolate 0 0 [expr {[spine_x [lindex $spines end]] + 1.0}] $top $boundary]
    draw_spines [lindex $frame 3] $extend
    label_spines $ports
    return $frame
}

proc begin_cell {name} {
    global device ring pending taps span
    array unset device
    array unset ring
    array unset span
    set pending {}
    set taps {}
    cellname create $name
    load $name
}

proc end_cell {name} {
    select top cell
    save $name
    gds write $name
}

# ============================================================================
# jabot_sense
# ============================================================================

begin_cell jabot_sense
set spines      {VSS SN P1 RN QN GN AGND SUB S2 SP STACK GP VBP TH VRES1 VDD}

# NMOS: the replica mirror common-centroid, MM2's two units in the middle of
# MM1's eight and each half drawn the other way round; then the NMOS replica
# and the cascodes. Dummies at both ends of each row. Every gate runs
# vertically, as the fingers of the output devices will, so the replicas see
# the same orientation.
set y [draw_row 0 0 {
    {MMD1  nmos 2   1   1  VSS VSS VSS}
    {MM1A  nmos 2   1   1  P1  P1  VSS}
    {MM1B  nmos 2   1   1  P1  P1  VSS}
    {MM1C  nmos 2   1   1  P1  P1  VSS}
    {MM1D  nmos 2   1   1  P1  P1  VSS}
    {MM2A  nmos 2   1   1  P1  SN  VSS}
    {MM2B  nmos 2   1   1  P1  VSS SN}
    {MM1E  nmos 2   1   1  P1  VSS P1}
    {MM1F  nmos 2   1   1  P1  VSS P1}
    {MM1G  nmos 2   1   1  P1  VSS P1}
    {MM1H  nmos 2   1   1  P1  VSS P1}
    {MMD2  nmos 2   1   1  VSS VSS VSS}
} {VSS SN P1} {P1 VSS}]
set y [draw_row 0 $y {
    {MND1  nmos 8   0.5 1  VSS VSS VSS}
    {MSN   nmos 8   0.5 1  GN  RN  VSS}
    {MCS   nmos 10  0.5 12 AGND RN QN}
    {MCN   nmos 2   0.5 1  AGND SN VRES1}
    {MND2  nmos 2   0.5 1  VSS VSS VSS}
} {VSS RN QN SN VRES1} {GN AGND VSS}]
set boundary [expr {$y + 1.5}]

# PMOS: replica and its cascode, threshold source and its cascode
set y [draw_row 0 [expr {$boundary + 1.5}] {
    {MPD1  pmos 8.7 0.5 1  VDD VDD VDD}
    {MSP   pmos 8.7 0.5 1  GP  VDD SP}
    {MCP   pmos 10  0.5 12 AGND SP P1}
    {MTH   pmos 3   4   1  VBP TH  VDD}
    {MTC   pmos 3   1   1  AGND TH VRES1}
    {MPD2  pmos 3   1   1  VDD VDD VDD}
} {VDD SP P1 TH VRES1} {GP AGND VBP VDD}]

# NMOS replica's mirror 5:2 common-centroid (A A B A B A A); each unit has
# its drain between two sources, so it conducts both ways
set y [draw_row 0 $y {
    {MPD5  pmos 4   1   2  VDD VDD VDD}
    {MP1A  pmos 4   1   2  QN  VDD QN}
    {MP1B  pmos 4   1   2  QN  VDD QN}
    {MP2A  pmos 4   1   2  QN  VDD STACK}
    {MP1C  pmos 4   1   2  QN  VDD QN}
    {MP2B  pmos 4   1   2  QN  VDD STACK}
    {MP1D  pmos 4   1   2  QN  VDD QN}
    {MP1E  pmos 4   1   2  QN  VDD QN}
    {MPD6  pmos 4   1   2  VDD VDD VDD}
} {VDD QN STACK} {QN VDD}]

# the mirror output's cascode, drawn as MCP
set y [draw_row 0 $y {
    {MPD7  pmos 10  0.5 1  VDD VDD VDD}
    {MP2C  pmos 10  0.5 12 AGND STACK P1}
    {MPD8  pmos 10  0.5 1  VDD VDD VDD}
} {VDD STACK P1} {AGND VDD}]

# the two diodes
set y [draw_row 0 $y {
    {MPD3  pmos 1   1   1  VDD VDD VDD}
    {MD1   pmos 1   1   1  S2  S2  VDD}
    {MD2   pmos 1   1   1  VRES1 S2 VRES1}
    {MPD4  pmos 1   1   1  VDD VDD VDD}
} {VDD S2 VRES1} {S2 VRES1 VDD}]

set frame [finish_rows {GP GN VRES1 VBP VDD VSS AGND SUB} {VDD VRES1} $y $boundary]

# filter capacitor, away from the mirrors
draw_mim CF 18 [expr {[spine_x VDD] - 30.0}] [expr {[lindex $frame 3] + 6.0}] VDD VRES1 [lindex $frame 3]
end_cell jabot_sense

# ============================================================================
# jabot_stage2
# ============================================================================

begin_cell jabot_stage2
set spines      {CASN VSS OUT1 SUB VCN VBN GN Y D VDD GP VRES1}

# NMOS: the cascoded sink, then the transconductor and the cascode
set y [draw_row 0 0 {
    {MSKD1 nmos 10  2   1  VSS VSS VSS}
    {MSK   nmos 10  2   16 VBN VSS CASN}
    {MSKD2 nmos 10  2   1  VSS VSS VSS}
} {VSS CASN} {VBN VSS}]
set y [draw_row 0 $y {
    {M2D1  nmos 8   2   1  VSS VSS VSS}
    {M2    nmos 8   2   2  OUT1 VSS D}
    {MNC   nmos 10  1   2  VCN CASN GN}
    {MNCD1 nmos 10  1   1  VSS VSS VSS}
} {VSS D CASN GN} {OUT1 VSS VCN}]

# DC-blocking MOS capacitor in four units, next to the MOS resistors
set y [draw_row 0 $y {
    {MCAP1 nmos 20  20  1  Y   VSS VSS}
    {MCAP2 nmos 20  20  1  Y   VSS VSS}
} {VSS} {Y}]
set y [draw_row 0 $y {
    {MCAP3 nmos 20  20  1  Y   VSS VSS}
    {MCAP4 nmos 20  20  1  Y   VSS VSS}
} {VSS} {Y}]
set boundary [expr {$y + 1.5}]

# PMOS: the shunt MOS resistor as a matched pair, and the bleed
set y [draw_row 0 [expr {$boundary + 1.5}] {
    {M21D1 pmos 1   1   1  VDD VDD VDD}
    {M21A  pmos 1   1   1  VRES1 D Y}
    {M21B  pmos 1   1   1  VRES1 Y D}
    {M21D2 pmos 1   1   1  VDD VDD VDD}
    {MBL   pmos 0.3 40  1  VSS Y   D}
} {VDD D Y} {VRES1 VSS VDD}]

# ramp clamp: a diode from D to Y
set y [draw_row 0 $y {
    {MCLD1 pmos 2   1   1  VDD VDD VDD}
    {MCLAMP pmos 2  1   2  Y   D   Y}
    {MCLD2 pmos 2   1   1  VDD VDD VDD}
} {VDD D Y} {Y VDD}]

# mirror 1:8 common-centroid from one 2/1 finger, the diode in the middle;
# every unit has its drain between two sources, so it conducts both ways
set y [draw_row 0 $y {
    {MPMD1 pmos 2   1   2  VDD VDD VDD}
    {MPM1  pmos 2   1   2  D   VDD GP}
    {MPM2  pmos 2   1   2  D   VDD GP}
    {MPM3  pmos 2   1   2  D   VDD GP}
    {MPM4  pmos 2   1   2  D   VDD GP}
    {MPD   pmos 2   1   2  D   VDD D}
    {MPM5  pmos 2   1   2  D   VDD GP}
    {MPM6  pmos 2   1   2  D   VDD GP}
    {MPM7  pmos 2   1   2  D   VDD GP}
    {MPM8  pmos 2   1   2  D   VDD GP}
    {MPMD2 pmos 2   1   2  VDD VDD VDD}
} {VDD GP D} {D VDD}]

set frame [finish_rows {OUT1 GP GN CASN VRES1 VBN VCN VDD VSS SUB} {} $y $boundary]
end_cell jabot_stage2

quit -noprompt
