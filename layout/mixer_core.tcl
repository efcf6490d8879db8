# CAPACITOR SIZES (um), as in cells/mixer_core.sch
set cee_w 34
set cee_l 34
set c1_w 80
set c1_l 80
set cx_w 36
set cx_l 36

# FLOORPLAN (um)
set unit_pitch 7.1       ;# pSD rings of neighbouring units 0.4 apart (pSD.b)
set row_pitch 17.8       ;# unit, six tracks and a shield
set track_pitch 1.4
set track_width 0.9
set strap_pitch 2.0
set strap_width 1.2
set strap_inner 28.5
set tie_width 1.5
set mim_area_max 5600    ;# MIM.g allows 5625 um2 per device
set mim_gap 1.2
set half [expr {$strap_inner + 5 * $strap_pitch + $strap_width}]
set ring_in [expr {$half + 0.6}]
set ring_out [expr {$ring_in + $tie_width}]

# ARRAYS
# Q1 = A, Q2 = B: every row and every column holds both devices equally.
set pair_rows {
    {A B B A A B B A}
    {B A A B B A A B}
    {B A A B B A A B}
    {A B B A A B B A}
}
# Q3..Q6 = A..D: each device sits once in every quarter of the array.
set quad_rows {
    {A B C D D C B A}
    {D C B A A B C D}
}
set pair_nets {A {c1 bp e1} B {c2 bn e2}}
set quad_nets {A {op lo_p x} B {on lo_n x} C {op lo_n y} D {on lo_p y}}

# Emitter tracks lie nearest the row, then collectors, then a gnd shield that keeps the collectors
# off the next row's bases. Odd rows swap the two lines of each pair, so that the lines cross, and
# each line of a pair lies next to a shield equally often.
set pair_up {e1 e2 c1 c2}
set pair_down {bp bn}
set quad_up {x y op on}
set quad_down {lo_p lo_n}

# Strap order of the left side. The right side takes the mirror net at the mirror place, so that
# the cross-coupling between neighbouring straps is the same for both halves. The LO lines keep
# their places on both sides: the quad's halves swap x with y and op with on but share lo_p and
# lo_n, so each LO line then lies beside op on one side and beside on on the other.
set pair_straps {e1 e2 c1 c2 bp bn}
set quad_straps {x lo_p op on lo_n y}
set mirror {e1 e2 e2 e1 c1 c2 c2 c1 bp bn bn bp x y y x op on on op lo_p lo_p lo_n lo_n}

# HELPERS
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc shape {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Cuts are painted last, so that no metal painted later covers them. The 0.06 um inset keeps
# every cut inside both metals by more than the 0.05 um end rule.
set vias {}
proc cut {types x1 y1 x2 y2 {inset 0.06}} {
    lappend ::vias [list $types [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]]
}

proc pin_label {name layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    label $name c $layer
    port make
}

# Metal4 to TopMetal1 on a 2 um Metal5 pad. TopVia1 fills the pad, TopMetal1 overlaps it by 0.32 um.
proc top_stack {x y} {
    shape m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    shape m6 [expr {$x - 1.32}] [expr {$y - 1.32}] [expr {$x + 1.32}] [expr {$y + 1.32}]
    cut via4 [expr {$x - 0.6}] [expr {$y - 1.0}] [expr {$x + 0.6}] [expr {$y + 1.0}]
    cut via5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}] 0
}

# MIM capacitor: Metal5 bottom plate 0.6 um around, TopMetal1 top plate over the Vmim field.
# A capacitor over the MIM.g area is split along x into equal strips that share both plates.
# LVS merges the strips back into one device of the summed width.
proc mim {x1 y1 w l} {
    set strips [expr {int(ceil(double($w) * $l / $::mim_area_max))}]
    set strip_w [expr {double($w) / $strips}]
    set x2 [expr {$x1 + $w + ($strips - 1) * $::mim_gap}]
    shape m5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y1 + $l + 0.6}]
    shape m6 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y1 + $l - 0.2}]
    for {set i 0} {$i < $strips} {incr i} {
        set left [expr {$x1 + $i * ($strip_w + $::mim_gap)}]
        shape mimcap $left $y1 [expr {$left + $strip_w}] [expr {$y1 + $l}]
        shape mimcc [expr {$left + 0.2}] [expr {$y1 + 0.2}] [expr {$left + $strip_w - 0.2}] [expr {$y1 + $l - 0.2}]
    }
}

proc mim_span {w l} {
    set strips [expr {int(ceil(double($w) * $l / $::mim_area_max))}]
    return [expr {$w + ($strips - 1) * $::mim_gap}]
}

# x extent of a net's strap on one side (-1 left, 1 right)
proc strap_x {side straps net} {
    if {$side > 0} {
        set straps [lmap name $straps {dict get $::mirror $name}]
    }
    set inner [expr {$::strap_inner + [lsearch $straps $net] * $::strap_pitch}]
    return [list [expr {$side * $inner}] [expr {$side * ($inner + $::strap_width)}]]
}

# Substrate tie: pSD Activ under a contact strip, which is also the gnd Metal1.
proc tie {x1 y1 x2 y2} {
    shape psd $x1 $y1 $x2 $y2
    shape psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# gnd track across an array, on Metal3 out to the ring
proc shield {low high} {
    shape m3 [expr {-$::ring_out}] $low $::ring_out $high
    foreach side {-1 1} {
        set x1 [expr {$side * ($::ring_in + 0.2)}]
        set x2 [expr {$side * ($::ring_out - 0.2)}]
        shape m2 $x1 $low $x2 $high
        cut {via1 via2} $x1 $low $x2 $high
    }
}

# One array of unit npn13G2: rows of units, Metal3 tracks across each row, Metal4 straps at both
# ends. Unit terminals in the kit's cell: collector Metal1 at y 1.02..1.26, base Metal1 at
# -1.25..-1.01, emitter Metal2 pad at -0.77..0.785. Returns the lowest and highest track edge.
proc unit_array {rows nets up down straps y0} {
    set columns [llength [lindex $rows 0]]
    set bottom 1e9
    set top -1e9
    set tracks {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set uy [expr {$y0 + $r * $::row_pitch}]
        set row_up $up
        set row_down $down
        if {$r % 2} {
            set row_up [list [lindex $up 1] [lindex $up 0] [lindex $up 3] [lindex $up 2]]
            set row_down [lreverse $down]
        }

        # tracks
        set above {}
        set below {}
        foreach net $row_up {
            set low [expr {$uy + 4.4 + [lsearch $row_up $net] * $::track_pitch}]
            dict set above $net [list $low [expr {$low + $::track_width}]]
        }
        foreach net $row_down {
            set high [expr {$uy - 3.93 - [lsearch $row_down $net] * $::track_pitch}]
            dict set below $net [list [expr {$high - $::track_width}] $high]
        }
        foreach {net span} [concat $above $below] {
            lassign $span y1 y2
            shape m3 [expr {-$::half}] $y1 $::half $y2
            lappend tracks $net $y1 $y2
            set bottom [expr {min($bottom, $y1)}]
        }

        # shields, tied to the ring on both sides
        set low [expr {$uy + 4.4 + 4 * $::track_pitch}]
        shield $low [expr {$low + $::track_width}]
        set top [expr {max($top, $low + $::track_width)}]
        if {$r == 0} {
            set high [expr {$uy + 4.4 + 4 * $::track_pitch + $::track_width - $::row_pitch}]
            shield [expr {$high - $::track_width}] $high
            set bottom [expr {$high - $::track_width}]
        }

        # units
        for {set i 0} {$i < $columns} {incr i} {
            set ux [expr {($i - ($columns - 1) / 2.0) * $::unit_pitch}]
            lassign [dict get $nets [lindex $rows $r $i]] collector base emitter
            getcell npn13G2 child 0 0 parent [on_grid $ux]um [on_grid $uy]um
            select clear

            lassign [dict get $above $collector] y1 y2
            shape m1 [expr {$ux - 0.975}] [expr {$uy + 1.02}] [expr {$ux - 0.225}] $y2
            shape m2 [expr {$ux - 0.975}] $y1 [expr {$ux - 0.225}] $y2
            cut {via1 via2} [expr {$ux - 0.975}] $y1 [expr {$ux - 0.225}] $y2

            lassign [dict get $above $emitter] y1 y2
            shape m2 [expr {$ux + 0.175}] $uy [expr {$ux + 0.925}] $y2
            cut via2 [expr {$ux + 0.175}] $y1 [expr {$ux + 0.925}] $y2

            lassign [dict get $below $base] y1 y2
            shape m1 [expr {$ux - 0.375}] $y1 [expr {$ux + 0.375}] [expr {$uy - 1.01}]
            shape m2 [expr {$ux - 0.375}] $y1 [expr {$ux + 0.375}] $y2
            cut {via1 via2} [expr {$ux - 0.375}] $y1 [expr {$ux + 0.375}] $y2
        }
    }

    # straps
    foreach side {-1 1} {
        foreach net $straps {
            lassign [strap_x $side $straps $net] x1 x2
            shape m4 $x1 $bottom $x2 $top
            foreach {track y1 y2} $tracks {
                if {$track eq $net} {
                    cut via3 $x1 $y1 $x2 $y2
                }
            }
        }
    }
    return [list $bottom $top]
}

# CELL
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load mixer_core
snap internal
box 0 0 0 0

# PAIR AND QUAD
lassign [unit_array $pair_rows $pair_nets $pair_up $pair_down $pair_straps 0] pair_bottom pair_top
set quad_y0 [expr {$pair_top + 1.2 + $tie_width + 6.23}]
lassign [unit_array $quad_rows $quad_nets $quad_up $quad_down $quad_straps $quad_y0] quad_bottom quad_top

# SUBSTRATE TIES
# A ring around both arrays, with a rung between them
set ring_bottom [expr {$pair_bottom - 0.6 - $tie_width}]
set ring_top [expr {$quad_top + 0.6 + $tie_width}]
set rung [expr {$pair_top + 0.6}]
tie [expr {-$ring_out}] $ring_bottom $ring_out [expr {$ring_bottom + $tie_width}]
tie [expr {-$ring_out}] $rung $ring_out [expr {$rung + $tie_width}]
tie [expr {-$ring_out}] [expr {$ring_top - $tie_width}] $ring_out $ring_top
tie [expr {-$ring_out}] $ring_bottom [expr {-$ring_in}] $ring_top
tie $ring_in $ring_bottom $ring_out $ring_top

# C1/C2 AND C_X
# Each side has a Metal5 spine of x (y) beside the ring. C1 (C2) hangs on it by its bottom plate,
# and C_X is reached from it through TopVia1. The collector reaches the top plate of C1 (C2) in
# TopMetal1, over the spine.
set spine_in [expr {$ring_out + 1.0}]
set spine_out [expr {$spine_in + 2.0}]
set c1_near [expr {$spine_out + 0.6}]
set c1_far [expr {$c1_near + [mim_span $c1_w $c1_l]}]
set c1_y [expr {($pair_bottom + $pair_top - $c1_l) / 2.0}]
set cx_near [expr {$spine_out + 1.6}]
set cx_far [expr {$cx_near + [mim_span $cx_w $cx_l]}]
set cx_y [expr {$c1_y + $c1_l + 2.8}]
set rail_y [expr {max($cx_y + $cx_l + 2.0, $ring_top + 2.0)}]
set x_tap [expr {$quad_y0 + 4.4 + $track_width / 2.0}]
set c1_tap [expr {min($pair_top - 1.5, $c1_y + $c1_l - 2.0)}]
set cx_tap [expr {$cx_y + $cx_l / 2.0}]

foreach side {-1 1} net {x y} collector {c1 c2} {
    # spine, fed from the quad's strap
    set spine [expr {$side * ($spine_in + 1.0)}]
    shape m5 [expr {$side * $spine_in}] [expr {$c1_y - 0.6}] [expr {$side * $spine_out}] [expr {$cx_tap + 1.32}]
    lassign [strap_x $side $quad_straps $net] x1 x2
    shape m5 $x1 [expr {$x_tap - 1.0}] $spine [expr {$x_tap + 1.0}]
    cut via4 $x1 [expr {$x_tap - 1.0}] $x2 [expr {$x_tap + 1.0}]

    # C1 or C2
    if {$side < 0} {
        mim [expr {-$c1_far}] $c1_y $c1_w $c1_l
    } else {
        mim $c1_near $c1_y $c1_w $c1_l
    }
    shape m5 $spine $c1_y [expr {$side * $c1_near}] [expr {$c1_y + $c1_l}]
    lassign [strap_x $side $pair_straps $collector] x1 x2
    set center [expr {($x1 + $x2) / 2.0}]
    top_stack $center $c1_tap
    shape m6 $center [expr {$c1_tap - 1.0}] [expr {$side * ($c1_near + 1.0)}] [expr {$c1_tap + 1.0}]

    # C_X: top plate to the spine, bottom plate to the gnd rail
    if {$side < 0} {
        mim [expr {-$cx_far}] $cx_y $cx_w $cx_l
    } else {
        mim $cx_near $cx_y $cx_w $cx_l
    }
    cut via5 [expr {$spine - 1.0}] [expr {$cx_tap - 1.0}] [expr {$spine + 1.0}] [expr {$cx_tap + 1.0}] 0
    shape m6 [expr {$spine - $side * 1.32}] [expr {$cx_tap - 1.32}] [expr {$side * ($cx_near + 2.32)}] [expr {$cx_tap + 1.32}]
    set ground [expr {$side * ($cx_near + $cx_w / 2.0)}]
    shape m5 [expr {$ground - 1.0}] [expr {$cx_y + $cx_l}] [expr {$ground + 1.0}] [expr {$rail_y + 1.0}]
    foreach layer {m2 m3 m4} {
        shape $layer [expr {$ground - 1.0}] [expr {$rail_y - 1.0}] [expr {$ground + 1.0}] [expr {$rail_y + 1.0}]
    }
    cut {via1 via2 via3 via4} [expr {$ground - 1.0}] [expr {$rail_y - 1.0}] [expr {$ground + 1.0}] [expr {$rail_y + 1.0}]

    pin_label $net m5 [expr {$side * $spine_in}] [expr {$c1_y - 0.6}] [expr {$side * $spine_out}] [expr {$c1_y + 1.4}]
}

# gnd rail across the top, joined to the ring at both corners
set rail_end [expr {$cx_near + $cx_w / 2.0 + 1.0}]
shape m1 [expr {-$rail_end}] [expr {$rail_y - 1.0}] $rail_end [expr {$rail_y + 1.0}]
foreach side {-1 1} {
    shape m1 [expr {$side * $ring_in}] [expr {$ring_top - $tie_width}] [expr {$side * $ring_out}] $rail_y
}
pin_label gnd m1 -1.0 [expr {$rail_y - 1.0}] 1.0 [expr {$rail_y + 1.0}]

# C_EE
# Centred under the pair. e1 reaches the top plate in TopMetal1, e2 the bottom plate in Metal5.
set cee_y [expr {$ring_bottom - 3.0 - $cee_l}]
set cee_x [expr {-[mim_span $cee_w $cee_l] / 2.0}]
mim $cee_x $cee_y $cee_w $cee_l
set cee_tap [expr {$cee_y + $cee_l / 2.0}]
set bottom_edge [expr {$cee_y - 0.6}]
lassign [strap_x -1 $pair_straps e1] x1 x2
top_stack [expr {($x1 + $x2) / 2.0}] $cee_tap
shape m6 [expr {($x1 + $x2) / 2.0}] [expr {$cee_tap - 1.0}] [expr {$cee_x + 1.0}] [expr {$cee_tap + 1.0}]
lassign [strap_x 1 $pair_straps e2] x1 x2
shape m5 [expr {-$cee_x}] [expr {$cee_tap - 1.0}] $x2 [expr {$cee_tap + 1.0}]
cut via4 $x1 [expr {$cee_tap - 1.0}] $x2 [expr {$cee_tap + 1.0}]

# PORTS
# Pair straps run down to the bottom edge and quad straps up to the top edge, on both sides alike.
# The left ends carry the labels.
set top_edge [expr {$rail_y + 1.0}]
foreach side {-1 1} {
    foreach net $pair_straps {
        lassign [strap_x $side $pair_straps $net] x1 x2
        shape m4 $x1 $bottom_edge $x2 $pair_bottom
        if {$side < 0} {
            pin_label $net m4 $x1 $bottom_edge $x2 [expr {$bottom_edge + 2.0}]
        }
    }
    foreach net $quad_straps {
        lassign [strap_x $side $quad_straps $net] x1 x2
        shape m4 $x1 $quad_top $x2 $top_edge
        if {$side < 0 && $net ni {x y}} {
            pin_label $net m4 $x1 [expr {$top_edge - 2.0}] $x2 $top_edge
        }
    }
}

# CUTS AND OUTPUT
foreach entry $vias {
    lassign $entry types x1 y1 x2 y2
    foreach type $types {
        shape $type $x1 $y1 $x2 $y2
    }
}
select top cell
gds write mixer_core.gds
quit -noprompt
