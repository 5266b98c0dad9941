# bectap buffer core layout, drawn from the kit's device generators

set out build/layout
set top bectap_buffer_core
file mkdir $out
snap internal

# Device cells
# Every device gets its own guard ring with metal 1 along its top and bottom, where
# short bridges join the rings. Metal on all four sides breaks the contact rules at
# the ring's corners.
proc device {name kind w l gate} {
    load $name
    set top_contact [expr {$gate eq "top"}]
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf 1 m 1 topc $top_contact botc [expr {1 - $top_contact}] \
             guard 1 viagt 100 viagb 100]]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $parameters
}

device ${top}_pair_up pfet 15 5 top
device ${top}_pair_down pfet 15 5 bottom
device ${top}_mirror nfet 6.16 16 top
device ${top}_tail pfet 4.5 1 top
device ${top}_switch nfet 1 0.5 top

load $top

# Drawing helpers, in um
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hwire {layer x0 x1 y} {
    rect $layer $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

proc vwire {layer x y0 y1} {
    rect $layer [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
}

# Device geometry, relative to the device's centre
# The offsets were read off the generator's drawing of these devices with this kit
# (magic tech sky130A 1.0.493). Another kit version may move them, which DRC and LVS
# then catch. strip is the x of the source and drain strips, bottom and top their
# ends, and bar the y of the gate contact's centre.
proc geometry {kind w l gate} {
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
    return [dict create strip [expr {$l / 2.0 + 0.145}] bottom $bottom top $top bar $bar]
}

# Ties a strip to the guard ring above or below it
proc strip_to_ring {x geometry y side ring_inner} {
    if {$side eq "below"} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - $ring_inner - 0.03}] [expr {$x + 0.115}] [expr {$y + [dict get $geometry bottom] + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$y + [dict get $geometry top] - 0.1}] [expr {$x + 0.115}] [expr {$y + $ring_inner + 0.03}]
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

# Floorplan
set pair_pitch_x 7.58
set pair_pitch_y 17.62
set pair_ring_inner 8.22
set mirror_pitch_x 18.52
set mirror_ring_inner 3.775
set top_row 0.0
set bottom_row [expr {$top_row - $pair_pitch_y}]
set mirror_row [expr {$bottom_row - 18.035}]
set pair_x0 3.79
set mirror_x0 8.96

set tail_riser 50.0
set mirror_riser 51.0
set stage1_riser 52.0

# Input pair, ABBA over BAAB with a dummy at each end of each row
# A is M1 (INN, drain on mirror) and B is M2 (INP, drain on STAGE1).
set pair_up [geometry pfet 15 5 top]
set pair_down [geometry pfet 15 5 bottom]
set rows [list \
    [list $top_row ${top}_pair_up $pair_up top {D A B B A D} 4 1 -2 10 11] \
    [list $bottom_row ${top}_pair_down $pair_down bottom {D B A A B D} -4 -1 2 -10 -11]]

foreach row $rows {
    lassign $row y cell geometry gate pattern tail_y mirror_y stage1_y inn_y inp_y
    set strip [dict get $geometry strip]
    set first_a ""
    set first_b ""
    set column 0
    foreach kind $pattern {
        set x [expr {$pair_x0 + $column * $pair_pitch_x}]
        place $cell $x $y
        if {$kind eq "D"} {
            set side [expr {$gate eq "top" ? "below" : "above"}]
            strip_to_ring [expr {$x - $strip}] $geometry $y $side $pair_ring_inner
            strip_to_ring [expr {$x + $strip}] $geometry $y $side $pair_ring_inner
            gate_to_strip $x $y $geometry 5 $gate
        } else {
            via1 [expr {$x - $strip}] [expr {$y + $tail_y}]
            set bar [expr {$y + [dict get $geometry bar]}]
            via1 $x $bar
            if {$kind eq "A"} {
                via1 [expr {$x + $strip}] [expr {$y + $mirror_y}]
                set gate_y [expr {$y + $inn_y}]
                if {$first_a eq ""} {set first_a [expr {$x + $strip}]}
            } else {
                via1 [expr {$x + $strip}] [expr {$y + $stage1_y}]
                set gate_y [expr {$y + $inp_y}]
                if {$first_b eq ""} {set first_b [expr {$x + $strip}]}
            }
            vwire metal2 $x $bar $gate_y
            via2 $x $gate_y
        }
        incr column
    }

    # drain and source tracks out to the risers
    set first_source [expr {$pair_x0 + $pair_pitch_x - $strip}]
    hwire metal2 [expr {$first_source - 0.25}] $tail_riser [expr {$y + $tail_y}]
    hwire metal2 [expr {$first_a - 0.25}] $mirror_riser [expr {$y + $mirror_y}]
    hwire metal2 [expr {$first_b - 0.25}] $stage1_riser [expr {$y + $stage1_y}]
    via2 $tail_riser [expr {$y + $tail_y}]
    via2 $mirror_riser [expr {$y + $mirror_y}]
    via2 $stage1_riser [expr {$y + $stage1_y}]

    # gate tracks, joined between the rows on the left
    set right [expr {$pair_x0 + 4 * $pair_pitch_x + 0.25}]
    hwire metal3 -1.25 $right [expr {$y + $inn_y}]
    hwire metal3 -2.25 $right [expr {$y + $inp_y}]
    via2 -1.0 [expr {$y + $inn_y}]
    via2 -2.0 [expr {$y + $inp_y}]

    # guard rings joined along the row
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$pair_x0 + $column * $pair_pitch_x + 3.1}]
        foreach edge {1 -1} {
            set ring_y [expr {$y + $edge * 8.335}]
            rect metal1 $x [expr {$ring_y - 0.115}] [expr {$x + 1.38}] [expr {$ring_y + 0.115}]
        }
    }
}
vwire metal2 -1.0 [expr {$bottom_row - 10}] [expr {$top_row + 10}]
vwire metal2 -2.0 [expr {$bottom_row - 11}] [expr {$top_row + 11}]

# rings of the two rows joined in the middle
for {set column 0} {$column < 6} {incr column} {
    set x [expr {$pair_x0 + $column * $pair_pitch_x}]
    rect metal1 [expr {$x - 1.0}] [expr {$bottom_row + 8.3}] [expr {$x + 1.0}] [expr {$top_row - 8.3}]
}

# Tail M5, right of the top row, its nwell against the pair's
set tail [geometry pfet 4.5 1 top]
set tail_x [expr {$pair_x0 + 5 * $pair_pitch_x + 3.79 + 1.79}]
set tail_y [expr {$top_row + 3.0}]
place ${top}_tail $tail_x $tail_y
set strip [dict get $tail strip]
via1 [expr {$tail_x - $strip}] [expr {$top_row + 4}]
strip_to_ring [expr {$tail_x + $strip}] $tail $tail_y below 2.97
set tail_bar [expr {$tail_y + [dict get $tail bar]}]
via1 $tail_x $tail_bar
vwire metal2 $tail_x $tail_bar [expr {$top_row + 12}]
set tail_ring [expr {$tail_y + 2.97}]
rect metal1 [expr {$pair_x0 + 5 * $pair_pitch_x + 3.0}] [expr {$top_row + 8.22}] [expr {$tail_x - 0.97}] [expr {$top_row + 8.45}]
rect metal1 [expr {$tail_x - 1.2}] $tail_ring [expr {$tail_x - 0.97}] [expr {$top_row + 8.45}]

# Mirror, D A B B A D, A the diode M3 and B the output M4
set mirror [geometry nfet 6.16 16 top]
set strip [dict get $mirror strip]
set mirror_bar [expr {$mirror_row + [dict get $mirror bar]}]
set column 0
foreach kind {D A B B A D} {
    set x [expr {$mirror_x0 + $column * $mirror_pitch_x}]
    place ${top}_mirror $x $mirror_row
    strip_to_ring [expr {$x - $strip}] $mirror $mirror_row below $mirror_ring_inner
    if {$kind eq "D"} {
        strip_to_ring [expr {$x + $strip}] $mirror $mirror_row below $mirror_ring_inner
        gate_to_strip $x $mirror_row $mirror 16 top
    } else {
        via1 $x $mirror_bar
        if {$kind eq "A"} {
            via1 [expr {$x + $strip}] [expr {$mirror_row + 1.5}]
        } else {
            via1 [expr {$x + $strip}] [expr {$mirror_row - 1.5}]
        }
    }
    if {$column < 5} {
        foreach edge {1 -1} {
            set ring_y [expr {$mirror_row + $edge * 3.89}]
            rect metal1 [expr {$x + 8.6}] [expr {$ring_y - 0.115}] [expr {$x + $mirror_pitch_x - 8.6}] [expr {$ring_y + 0.115}]
        }
    }
    incr column
}
set mirror_first [expr {$mirror_x0 + $mirror_pitch_x}]
set mirror_last [expr {$mirror_x0 + 4 * $mirror_pitch_x}]
hwire metal2 [expr {$mirror_first - 0.25}] [expr {$mirror_last + 0.25}] $mirror_bar
set switch_x [expr {$mirror_x0 + 5 * $mirror_pitch_x + 8.96 + 0.6 + 1.21}]
hwire metal2 [expr {$mirror_first + $strip - 0.25}] [expr {$switch_x + 0.645}] [expr {$mirror_row + 1.5}]
hwire metal2 $stage1_riser [expr {$mirror_x0 + 3 * $mirror_pitch_x + $strip + 0.25}] [expr {$mirror_row - 1.5}]
via2 $mirror_riser $mirror_bar
via2 $mirror_riser [expr {$mirror_row + 1.5}]
via2 $stage1_riser [expr {$mirror_row - 1.5}]

# Mirror power-down switch, right of the mirror, drain on the mirror track
set switch [geometry nfet 1 0.5 top]
set switch_y [expr {$mirror_row + 1.65}]
place ${top}_switch $switch_x $switch_y
set strip [dict get $switch strip]
via1 [expr {$switch_x + $strip}] [expr {$mirror_row + 1.5}]
strip_to_ring [expr {$switch_x - $strip}] $switch $switch_y below 1.195
set switch_via [expr {$switch_y + 0.75}]
via1 $switch_x $switch_via
vwire metal2 $switch_x $switch_via [expr {$switch_y + 4}]
rect metal1 [expr {$switch_x - 1.03}] [expr {$mirror_row - 4.005}] [expr {$switch_x - 0.8}] [expr {$switch_y - 1.195}]
rect metal1 [expr {$mirror_x0 + 5 * $mirror_pitch_x + 8.5}] [expr {$mirror_row - 4.005}] [expr {$switch_x - 0.8}] [expr {$mirror_row - 3.775}]

# Risers between the pair and the mirror
vwire metal3 $tail_riser [expr {$bottom_row - 4.25}] [expr {$top_row + 4.25}]
vwire metal3 $mirror_riser [expr {$mirror_row + 1.25}] [expr {$top_row + 1.25}]
vwire metal3 $stage1_riser [expr {$mirror_row - 1.75}] [expr {$top_row + 2.0}]

# Ports, labelled on metal
proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}
pin INP metal3 2.0 [expr {$top_row + 11}] 1
pin INN metal3 2.0 [expr {$top_row + 10}] 2
pin STAGE1 metal3 $stage1_riser [expr {$top_row + 1.5}] 3
pin VBP metal2 $tail_x [expr {$top_row + 11.8}] 4
pin ENB metal2 $switch_x [expr {$switch_y + 3.8}] 5
pin VDDA metal1 $pair_x0 [expr {($top_row + $bottom_row) / 2.0}] 6
pin VSS metal1 [expr {$mirror_x0 + $mirror_pitch_x / 2.0}] [expr {$mirror_row - 3.89}] 7

# Checks and output
select top cell
drc check
drc catchup
puts "layout: $top drawn, [drc list count total] errors in Magic's own DRC"
gds write $out/$top.gds
quit -noprompt
