# bectap buffer core layout, drawn from the kit's device generators

set out build/layout
set top bectap_buffer_core
file mkdir $out
snap internal

# Device cells
# Neighbouring devices share a side of their guard rings. Only one of the two cells
# draws the contacts of a shared side (glc, grc, gtc, gbc), and viag* puts metal 1 on
# the outer sides that carry the supply. The metal's contacts stop short of the
# corners (90 %), where two cells' rows would crowd each other, and the script joins
# the metal along the whole row.
proc device {name kind w l options} {
    load $name
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf 1 m 1 guard 1] $options]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $parameters
}

# pair, gate contact on the row's outer side
device ${top}_pair_up pfet 15 5 {topc 1 botc 0 grc 0 viagt 90}
device ${top}_pair_up_end pfet 15 5 {topc 1 botc 0 viagt 90}
device ${top}_pair_down pfet 15 5 {topc 0 botc 1 grc 0 gtc 0 viagb 90}
device ${top}_pair_down_end pfet 15 5 {topc 0 botc 1 gtc 0 viagb 90}

# mirror, placed turned by 90 degrees: the cell's left side becomes the top, its
# right side the bottom (VSS bus), its top the right side with the gate contact
device ${top}_mirror nfet 6.16 16 {topc 1 botc 0 gtc 0 viagr 90}
device ${top}_mirror_end nfet 6.16 16 {topc 1 botc 0 viagr 90 viagt 90}

# tail from the bank's 5.6/1 unit, and the mirror's power-down switch
device ${top}_tail pfet 5.6 1 {topc 1 botc 0 grc 0 viagt 90}
device ${top}_tail_end pfet 5.6 1 {topc 1 botc 0 viagt 90}
device ${top}_switch nfet 1 0.5 {topc 1 botc 0 viagb 100}

# antenna diode, 0.6 x 0.6 um
load ${top}_diode
sky130::sky130_fd_pr__diode_pw2nd_05v5_draw [dict merge \
    [sky130::sky130_fd_pr__diode_pw2nd_05v5_defaults] {w 0.6 l 0.6}]

load $top

# Drawing helpers, in um
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

# Two-cut vias, the cuts along x (h) or along y (v)
proc via {cut lower upper cut_half cut_long metal_side metal_end x y direction} {
    if {$direction eq "h"} {
        set cx $cut_long; set cy $cut_half; set mx $metal_end; set my $metal_side
    } else {
        set cx $cut_half; set cy $cut_long; set mx $metal_side; set my $metal_end
    }
    rect $lower [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect $upper [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect $cut [expr {$x - $cx}] [expr {$y - $cy}] [expr {$x + $cx}] [expr {$y + $cy}]
}

proc via1 {x y {direction v}} {
    via via1 metal1 metal2 0.13 0.29 0.185 0.375 $x $y $direction
}

proc via2 {x y {direction v}} {
    via via2 metal2 metal3 0.14 0.34 0.25 0.45 $x $y $direction
}

proc hwire {layer x0 x1 y} {
    rect $layer $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

proc vwire {layer x y0 y1} {
    rect $layer [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
}

# Device geometry, relative to the ring's centre
# The offsets were read off the generator's drawing of these devices with this kit
# (magic tech sky130A 1.0.493). Another kit version may move them, which DRC and LVS
# then catch. strip is the x of the source and drain strips, bottom and top their
# ends, bar the y of the gate contact's centre and ring the distance from the
# centre to the ring's top and bottom.
proc geometry {kind w l gate ring} {
    if {$kind eq "pfet"} {
        set shift 0.18
        set bar_gap 0.32
    } else {
        set shift 0.155
        set bar_gap 0.275
    }
    set half [expr {$w / 2.0}]
    if {$gate eq "top"} {
        set bottom [expr {-$half - $shift}]
        set top [expr {$half - $shift}]
        set bar [expr {$top + $bar_gap}]
    } else {
        set bottom [expr {-$half + $shift}]
        set top [expr {$half + $shift}]
        set bar [expr {$bottom - $bar_gap}]
    }
    return [dict create strip [expr {$l / 2.0 + 0.145}] bottom $bottom top $top bar $bar ring $ring]
}

# Local interconnect from a strip's end to the ring next to it
proc strip_to_ring {x y geometry side} {
    set ring [expr {[dict get $geometry ring] - 0.05}]
    if {$side eq "below"} {
        rect locali [expr {$x - 0.085}] [expr {$y - $ring}] [expr {$x + 0.085}] [expr {$y + [dict get $geometry bottom] + 0.1}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {$y + [dict get $geometry top] - 0.1}] [expr {$x + 0.085}] [expr {$y + $ring}]
    }
}

# Ties a dummy's gate contact to its left strip
proc gate_to_strip {x y geometry l gate} {
    set strip [expr {$x - [dict get $geometry strip]}]
    set bar [expr {$y + [dict get $geometry bar]}]
    if {$gate eq "top"} {
        set end [expr {$y + [dict get $geometry top] - 0.1}]
    } else {
        set end [expr {$y + [dict get $geometry bottom] + 0.1}]
    }
    rect metal1 [expr {$strip - 0.115}] $end [expr {$x - $l / 2.0 + 0.3}] [expr {$bar + ($bar > $end ? 0.115 : -0.115)}]
}

# Matched segments for the review figures: name, group, gate centre
set segments {}
proc segment {name group x y} {
    global segments
    lappend segments [format "%s %s %.3f %.3f" $name $group $x $y]
}

# Floorplan
# The rings sit edge to edge, so the pitch is the ring's size: 6.63 x 16.67 um for a
# pair segment and 7.78 um for a turned mirror segment.
set pair_pitch_x 6.63
set pair_pitch_y 16.67
set top_row 0.0
set bottom_row [expr {$top_row - $pair_pitch_y}]
set pair_right [expr {5 * $pair_pitch_x + 3.315}]

set mirror_pitch 7.78
set mirror_x0 [expr {-3.315 + 3.89}]
set mirror_row -39.56
set mirror_track -29.0
set stage1_track -30.0

# The tail's riser and tracks run between the two outputs', so it couples to both alike.
set mirror_riser 38.0
set tail_riser 39.0
set stage1_riser 40.0

# Input pair, ABBA over BAAB with a dummy at each end of each row
# A is M1 (INN, drain on MIRROR) and B is M2 (INP, drain on STAGE1). The gate tracks
# swap between the rows, so INP and INN each take the outer track once.
set pair_up [geometry pfet 15 5 top 8.335]
set pair_down [geometry pfet 15 5 bottom 8.335]
set rows [list \
    [list $top_row $pair_up top {D A B B A D} 1 4 -2 10 11 below] \
    [list $bottom_row $pair_down bottom {D B A A B D} -1 -4 2 -11 -10 above]]

set index(A) 0
set index(B) 0
foreach row $rows {
    lassign $row y geometry gate pattern tail_y mirror_y stage1_y inn_y inp_y middle
    set cell [expr {$gate eq "top" ? "${top}_pair_up" : "${top}_pair_down"}]
    set strip [dict get $geometry strip]
    set bar [expr {$y + [dict get $geometry bar]}]
    set gate_centre [expr {$y + ([dict get $geometry top] + [dict get $geometry bottom]) / 2.0}]
    set column 0
    foreach kind $pattern {
        set x [expr {$column * $pair_pitch_x}]
        place [expr {$column == 5 ? "${cell}_end" : $cell}] $x $y
        if {$kind eq "D"} {
            strip_to_ring [expr {$x - $strip}] $y $geometry $middle
            strip_to_ring [expr {$x + $strip}] $y $geometry $middle
            gate_to_strip $x $y $geometry 5 $gate
        } else {
            via1 [expr {$x - $strip}] [expr {$y + $tail_y}]
            via1 $x $bar h
            if {$kind eq "A"} {
                via1 [expr {$x + $strip}] [expr {$y + $mirror_y}]
                set gate_y [expr {$y + $inn_y}]
                segment M1.[incr index(A)] pair_A $x $gate_centre
            } else {
                via1 [expr {$x + $strip}] [expr {$y + $stage1_y}]
                set gate_y [expr {$y + $inp_y}]
                segment M2.[incr index(B)] pair_B $x $gate_centre
            }
            vwire metal2 $x $bar $gate_y
            via2 $x $gate_y h
        }
        incr column
    }

    # drain and source tracks across the active segments, out to the risers
    set first [expr {$pair_pitch_x - $strip - 0.25}]
    hwire metal2 $first [expr {$tail_riser + 0.25}] [expr {$y + $tail_y}]
    hwire metal2 $first [expr {$mirror_riser + 0.25}] [expr {$y + $mirror_y}]
    hwire metal2 $first [expr {$stage1_riser + 0.25}] [expr {$y + $stage1_y}]
    via2 $tail_riser [expr {$y + $tail_y}]
    via2 $mirror_riser [expr {$y + $mirror_y}]
    via2 $stage1_riser [expr {$y + $stage1_y}]

    # gate tracks, joined between the rows over the left dummies
    set right [expr {4 * $pair_pitch_x + 0.45}]
    hwire metal3 -0.45 $right [expr {$y + $inn_y}]
    hwire metal3 -1.45 $right [expr {$y + $inp_y}]
    via2 0.0 [expr {$y + $inn_y}] h
    via2 -1.0 [expr {$y + $inp_y}] h
}
vwire metal2 0.0 [expr {$bottom_row - 11}] [expr {$top_row + 10}]
vwire metal2 -1.0 [expr {$bottom_row - 10}] [expr {$top_row + 11}]

# supply metal along the pair's outer ring sides
rect metal1 -3.3 [expr {$top_row + 8.22}] [expr {$pair_right - 0.015}] [expr {$top_row + 8.45}]
rect metal1 -3.3 [expr {$bottom_row - 8.45}] [expr {$pair_right - 0.015}] [expr {$bottom_row - 8.22}]

# Tail M5 between two dummies, right of the risers, its ring top in line with the pair's
set tail [geometry pfet 5.6 1 top 3.635]
set tail_pitch 2.63
set tail_y [expr {$top_row + 8.335 - 3.635}]
set tail_x0 42.5
set strip [dict get $tail strip]
set tail_bar [expr {$tail_y + [dict get $tail bar]}]
foreach column {0 1 2} {
    set x [expr {$tail_x0 + $column * $tail_pitch}]
    place [expr {$column == 2 ? "${top}_tail_end" : "${top}_tail"}] $x $tail_y
    strip_to_ring [expr {$x + $strip}] $tail_y $tail below
    if {$column == 1} {
        set tail_x $x
        via1 [expr {$x - $strip}] [expr {$top_row + 5.5}]
        via1 $x $tail_bar h
    } else {
        strip_to_ring [expr {$x - $strip}] $tail_y $tail below
        gate_to_strip $x $tail_y $tail 1 top
    }
}
set tail_right [expr {$tail_x0 + 2 * $tail_pitch + 1.315}]
rect metal1 [expr {$pair_right - 0.2}] [expr {$top_row + 8.22}] [expr {$tail_right - 0.015}] [expr {$top_row + 8.45}]
via2 $tail_riser [expr {$top_row + 5.5}]
hwire metal2 $tail_riser [expr {$tail_x - $strip + 0.25}] [expr {$top_row + 5.5}]

# VBP antenna diode above the tail
# The gate line reaches long routes at the top level, and a diode here keeps the
# charge collected there off M5's gate.
set vbp_diode_y [expr {$top_row + 10.7}]
place ${top}_diode $tail_x $vbp_diode_y
via1 $tail_x $vbp_diode_y h
vwire metal2 $tail_x $tail_bar $vbp_diode_y

# Mirror, D A B B A D with the cells turned, A the diode M3 and B the output M4
# Gate and drain leave upwards across the top ring, so no metal lies over a gate.
set index(A) 0
set index(B) 0
set mirror [geometry nfet 6.16 16 top 3.89]
set mirror_top [expr {$mirror_row + 8.815}]
set drain_strip [expr {$mirror_row + 8.145}]
set source_strip [expr {$mirror_row - 8.145}]
set bar_x 3.2
set column 0
foreach kind {D A B B A D} {
    set x [expr {$mirror_x0 + $column * $mirror_pitch}]
    place [expr {$column == 5 ? "${top}_mirror_end" : "${top}_mirror"}] $x $mirror_row 90
    rect metal1 [expr {$x - 3.235}] [expr {$mirror_row - 8.8}] [expr {$x + 2.925}] $source_strip
    if {$kind eq "D"} {
        rect locali [expr {$x - 3.255}] $drain_strip [expr {$x + 2.945}] [expr {$mirror_top - 0.05}]
        rect locali [expr {$x + $bar_x}] [expr {$mirror_row - 7.0}] [expr {$x + 3.85}] [expr {$mirror_row + 7.0}]
    } else {
        set gate_x [expr {$x + $bar_x}]
        set drain_x [expr {$x - 1.5}]
        rect metal1 [expr {$gate_x - 0.115}] [expr {$mirror_row + 7.9}] [expr {$gate_x + 0.115}] $mirror_track
        via1 $gate_x $mirror_track
        set gate_centre [expr {$x - 0.155}]
        if {$kind eq "A"} {
            set drain_track $mirror_track
            segment M3.[incr index(A)] mirror_A $gate_centre $mirror_row
        } else {
            set drain_track $stage1_track
            segment M4.[incr index(B)] mirror_B $gate_centre $mirror_row
        }
        rect metal1 [expr {$drain_x - 0.115}] $drain_strip [expr {$drain_x + 0.115}] $drain_track
        via1 $drain_x $drain_track
    }
    incr column
}
set mirror_left [expr {$mirror_x0 - 3.89}]
set mirror_right [expr {$mirror_x0 + 5 * $mirror_pitch + 3.89}]
rect metal1 [expr {$mirror_left + 0.025}] [expr {$mirror_row - 8.93}] [expr {$mirror_right - 0.025}] [expr {$mirror_row - 8.7}]

# mirror tracks, out to the risers and the switch
set switch_x 44.0
set switch_y -26.5
set switch [geometry nfet 1 0.5 top 1.31]
hwire metal2 [expr {$mirror_x0 + $mirror_pitch - 1.75}] [expr {$switch_x + [dict get $switch strip] + 0.25}] $mirror_track
hwire metal2 [expr {$mirror_x0 + 2 * $mirror_pitch - 1.75}] [expr {$stage1_riser + 0.25}] $stage1_track
via2 $mirror_riser $mirror_track
via2 $stage1_riser $stage1_track

# Risers between the pair and the mirror
vwire metal3 $mirror_riser [expr {$mirror_track - 0.45}] [expr {$top_row + 4.45}]
vwire metal3 $tail_riser [expr {$bottom_row - 1.45}] [expr {$top_row + 5.95}]
vwire metal3 $stage1_riser [expr {$stage1_track - 0.45}] [expr {$top_row - 1.55}]

# Mirror power-down switch beside the risers, drain on the mirror track
place ${top}_switch $switch_x $switch_y
set strip [dict get $switch strip]
strip_to_ring [expr {$switch_x - $strip}] $switch_y $switch below
set switch_drain [expr {$switch_x + $strip}]
via1 $switch_drain [expr {$switch_y - 0.155}]
vwire metal2 $switch_drain $mirror_track [expr {$switch_y - 0.155}]
set switch_bar [expr {$switch_y + [dict get $switch bar]}]
set enb_y [expr {$switch_y + 2.0}]
rect metal1 [expr {$switch_x - 0.115}] $switch_bar [expr {$switch_x + 0.115}] $enb_y
via1 $switch_x $enb_y h

# The switch's ring joins the mirror's VSS metal. LVS takes a source that reaches
# its net only through the substrate as open.
rect metal1 [expr {$mirror_right - 0.115}] [expr {$mirror_top - 2.0}] [expr {$mirror_right + 0.115}] [expr {$switch_y - 1.2}]
rect metal1 [expr {$mirror_right - 0.115}] [expr {$switch_y - 1.43}] [expr {$switch_x + 0.5}] [expr {$switch_y - 1.2}]

# ENB antenna diode beside the switch, for the same reason as VBP's
set enb_diode_x [expr {$switch_x + 3.0}]
place ${top}_diode $enb_diode_x $enb_y
via1 $enb_diode_x $enb_y h
hwire metal2 [expr {$switch_x - 0.375}] [expr {$enb_diode_x + 0.375}] $enb_y

# Ports, labelled on metal
proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}
pin INP metal3 -1.0 [expr {$top_row + 11}] 1
pin INN metal3 0.0 [expr {$top_row + 10}] 2
pin STAGE1 metal3 $stage1_riser [expr {$stage1_track + 3.0}] 3
pin MIRROR metal3 $mirror_riser [expr {$mirror_track + 3.0}] 4
pin VBP metal2 $tail_x [expr {$vbp_diode_y - 1.0}] 5
pin ENB metal2 [expr {$switch_x + 1.5}] $enb_y 6
pin VDDA metal1 [expr {2.5 * $pair_pitch_x}] [expr {$top_row + 8.335}] 7
pin VSS metal1 [expr {$mirror_x0 + 2.5 * $mirror_pitch}] [expr {$mirror_row - 8.815}] 8

# Checks and output
select top cell
drc check
drc catchup
foreach {rule boxes} [drc listall why] {
    foreach place $boxes {
        puts "layout: DRC $rule at [lmap value $place {expr {$value / 200.0}}] um"
    }
}
puts "layout: $top drawn, [drc list count total] errors in Magic's own DRC"
gds write $out/$top.gds
set file [open $out/$top.segments w]
puts $file [join $segments \n]
close $file

# Antenna check with the kit's rules, on an extraction in the build folder
# The check runs on a flattened copy, because Magic's antennacheck missed a planted
# violation on a gate inside a placed device cell. In debug mode it prints each
# violation, and the make rule counts them.
cd $out
flatten ${top}_flat
load ${top}_flat
select top cell
extract do local
extract no all
extract all
feedback clear
antennacheck debug
antennacheck
puts "layout: antenna check done, [feedback count] feedback areas"
quit -noprompt
