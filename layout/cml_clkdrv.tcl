load cml_clkdrv
snap internal

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {type name cx cy args} {
    box ${cx}um ${cy}um ${cx}um ${cy}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
}

proc track {x1 x2 track} {
    lassign $track bottom top
    rect metal3 $x1 $bottom $x2 $top
}

# metal2 from y0 into a metal3 track, with a via2 in the track
proc drop {x half y0 track} {
    lassign $track bottom top
    rect metal2 [expr {$x - $half}] [expr {min($y0, $bottom)}] [expr {$x + $half}] [expr {max($y0, $top)}]
    rect via2 [expr {$x - $half + 0.03}] [expr {$bottom + 0.1}] [expr {$x + $half - 0.03}] [expr {$top - 0.1}]
}

proc via1_cut {x half y1 y2} {
    rect via1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# metal4 between two metal3 tracks
proc link {x track_a track_b} {
    lassign [lsort -real [concat $track_a $track_b]] low - - high
    rect metal4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    foreach t [list $track_a $track_b] {
        lassign $t bottom top
        rect via3 [expr {$x - 0.2}] [expr {$bottom + 0.1}] [expr {$x + 0.2}] [expr {$top - 0.1}]
    }
}

proc mirror {track} {
    lassign $track bottom top
    list [expr {-$top}] [expr {-$bottom}]
}

# FLOORPLAN
# The pair row lies on y = 0 and everything else is mirrored about it. The transistors with
# gates on in_p and mid_n route above the row together with the loads that they drive, and
# their partners route below, so both halves see the same wiring. The limiting stage is the
# left half, the driver the right half. Every metal2 drop from an outer row lands on a
# boundary between two pair units, where no pair stripe runs.

set pair_pitch 2.04
set left_centre 10.38
set right_centre 30.78
set right_end 41.0
set row_y 9.85

# TRACKS, UPPER HALF
# The tail track sits between the two phases as a shield.

set io_track {3.1 4.1}
set tail_track {4.4 5.4}
set mid_track {5.7 6.2}
set bias_track {13.5 14.0}
set vdd_track {14.3 15.3}

proc boundary_x {i} { expr {2.22 + $::pair_pitch * $i} }

# PAIRS
# Units face up (drains and gate above the row) or down. Each stage is dummy, ABBAABBA, dummy.
# The gate strap is widened under its via, because the generator draws it 0.16 um tall.

set pattern {D A B B A A B B A D}
set up(left) {mid_n in_p}
set up(right) {out_p mid_n}
set down(left) {mid_p in_n}
set down(right) {out_n mid_p}
set upper(mid_n) $mid_track
set upper(in_p) $io_track
set upper(out_p) $io_track
set lower(mid_p) [mirror $mid_track]
set lower(in_n) [mirror $io_track]
set lower(out_n) [mirror $io_track]

for {set i 0} {$i < 20} {incr i} {
    set x [expr {1.2 + $pair_pitch * $i}]
    place sg13_lv_nmos pair$i $x 0 w 4 l 0.13 nf 2 m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    set kind [lindex $pattern [expr {$i % 10}]]
    if {$kind eq "D"} {
        rect metal1 [expr {$x - 1.1}] -2.67 [expr {$x + 1.1}] 2.67
        continue
    }
    set side [expr {$i < 10 ? "left" : "right"}]
    if {$kind eq "A"} {
        lassign $up($side) drain gate
        set s 1
        set drain_track $upper($drain)
        set gate_track $upper($gate)
    } else {
        lassign $down($side) drain gate
        set s -1
        set drain_track $lower($drain)
        set gate_track $lower($gate)
    }
    foreach dx {-0.51 0.51} {
        via1_cut [expr {$x + $dx}] 0.1 [expr {min(-0.85 * $s, 1.85 * $s)}] [expr {max(-0.85 * $s, 1.85 * $s)}]
        drop [expr {$x + $dx}] 0.13 [expr {-0.9 * $s}] $drain_track
    }
    via1_cut $x 0.1 [expr {min(0.85 * $s, -1.85 * $s)}] [expr {max(0.85 * $s, -1.85 * $s)}]
    if {$s > 0} {set source_track [mirror $tail_track]} else {set source_track $tail_track}
    drop $x 0.13 [expr {0.9 * $s}] $source_track
    rect metal1 [expr {$x - 0.15}] [expr {min(2.11 * $s, 2.33 * $s)}] [expr {$x + 0.15}] [expr {max(2.11 * $s, 2.33 * $s)}]
    via1_cut $x 0.1 [expr {min(2.12 * $s, 2.32 * $s)}] [expr {max(2.12 * $s, 2.32 * $s)}]
    drop $x 0.13 [expr {2.07 * $s}] $gate_track
}

# OUTER ROWS
# Each outer row holds the loads of its half and half of each tail. A tail joins its drains
# with a metal2 strap on the inner side and takes its sources to the outer guard ring, where
# its gate leaves for the bias track. Gate contacts stay at both ends of the fingers, because
# with one end only the generator moves the diffusion within 0.3 um of the ring's pSD.

proc span {layer x1 x2 y a b} {
    rect $layer $x1 [expr {min($y + $a, $y + $b)}] $x2 [expr {max($y + $a, $y + $b)}]
}

proc tail_unit {name x s bias_track} {
    set y [expr {$::row_y * $s}]
    place sg13_lv_nmos $name $x $y w 4 l 0.3 nf 4 m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    foreach dx {-1.36 0 1.36} {
        span via1 [expr {$x + $dx - 0.1}] [expr {$x + $dx + 0.1}] $y [expr {-1.85 * $s}] [expr {-1.25 * $s}]
    }
    span metal2 [expr {$x - 1.49}] [expr {$x + 1.49}] $y [expr {-1.9 * $s}] [expr {-1.2 * $s}]
    foreach dx {-0.68 0.68} {
        set xs [expr {$x + $dx}]
        span via1 [expr {$xs - 0.1}] [expr {$xs + 0.1}] $y [expr {0.9 * $s}] [expr {1.85 * $s}]
        span metal2 [expr {$xs - 0.13}] [expr {$xs + 0.13}] $y [expr {0.85 * $s}] [expr {2.79 * $s}]
        span metal1 [expr {$xs - 0.15}] [expr {$xs + 0.15}] $y [expr {2.51 * $s}] [expr {2.79 * $s}]
        span via1 [expr {$xs - 0.1}] [expr {$xs + 0.1}] $y [expr {2.545 * $s}] [expr {2.745 * $s}]
    }
    span metal1 [expr {$x - 0.15}] [expr {$x + 0.15}] $y [expr {2.11 * $s}] [expr {2.33 * $s}]
    span via1 [expr {$x - 0.1}] [expr {$x + 0.1}] $y [expr {2.12 * $s}] [expr {2.32 * $s}]
    drop $x 0.13 [expr {$y + 2.07 * $s}] $bias_track
}

proc load_group {prefix xs s} {
    set y [expr {$::row_y * $s}]
    set i 0
    foreach x $xs {
        place rppd $prefix$i $x $y w 1 l 4.35 m 1 bar 0
        incr i
    }
    set x1 [expr {[lindex $xs 0] - 0.43}]
    set x2 [expr {[lindex $xs end] + 0.43}]
    rect metal2 $x1 [expr {min($y - 2.6 * $s, $y - 2.23 * $s)}] $x2 [expr {max($y - 2.6 * $s, $y - 2.23 * $s)}]
    rect metal2 $x1 [expr {min($y + 2.6 * $s, $y + 2.23 * $s)}] $x2 [expr {max($y + 2.6 * $s, $y + 2.23 * $s)}]
}

foreach s {1 -1} {
    set y [expr {$row_y * $s}]
    if {$s > 0} {
        set mid $mid_track; set io $io_track; set tail $tail_track; set bias $bias_track; set vdd $vdd_track
        set tag p
    } else {
        set mid [mirror $mid_track]; set io [mirror $io_track]; set tail [mirror $tail_track]
        set bias [mirror $bias_track]; set vdd [mirror $vdd_track]
        set tag n
    }

    # limiting stage: load, tail, load
    tail_unit tail_l$tag $left_centre $s $bias
    drop $left_centre 0.15 [expr {$y - 1.65 * $s}] $tail
    set xs [list [expr {$left_centre - 3.79}] [expr {$left_centre + 3.79}]]
    foreach x $xs j {0 1} {
        load_group load_l$tag$j [list $x] $s
        drop [expr {$x + ($j ? 0.29 : -0.29)}] 0.15 [expr {$y - 2.4 * $s}] $mid
        drop $x 0.4 [expr {$y + 2.4 * $s}] $vdd
    }

    # driver: two loads, two tails, two loads
    foreach dx {-1.87 1.87} j {0 1} {
        tail_unit tail_r$tag$j [expr {$right_centre + $dx}] $s $bias
    }
    span metal2 [expr {$right_centre - 3.36}] [expr {$right_centre + 3.36}] $y [expr {-1.9 * $s}] [expr {-1.2 * $s}]
    foreach i {13 14 15} { drop [boundary_x $i] 0.15 [expr {$y - 1.65 * $s}] $tail }
    foreach xs [list {23.0 25.12} {36.44 38.56}] j {0 1} drops [list {10 11} {17 18}] {
        load_group load_r$tag$j $xs $s
        foreach i $drops { drop [boundary_x $i] 0.15 [expr {$y - 2.4 * $s}] $io }
        foreach x $xs { drop $x 0.4 [expr {$y + 2.4 * $s}] $vdd }
    }

    # tracks
    track 0.2 17.8 $io
    track 22.4 $right_end $io
    track 3.0 17.8 $tail
    track 23.4 38.2 $tail
    track 2.4 38.2 $mid
    track 0.2 33.0 $bias
    track 6.0 $right_end $vdd

    # substrate straps to the pair row
    set ring_y [expr {$y - 3.085 * $s}]
    set tail_ring_y [expr {$y - 2.51 * $s}]
    foreach x [list [expr {$left_centre - 4.85}] [expr {$left_centre + 4.85}] 21.94 39.62] {
        rect metal1 [expr {$x - 0.15}] [expr {min(2.51 * $s, $ring_y)}] [expr {$x + 0.15}] [expr {max(2.51 * $s, $ring_y)}]
    }
    foreach x [list [expr {$left_centre - 1.87}] [expr {$left_centre + 1.87}] \
                   [expr {$right_centre - 3.74}] [expr {$right_centre + 3.74}]] {
        rect metal1 [expr {$x - 0.15}] [expr {min(2.51 * $s, $tail_ring_y)}] [expr {$x + 0.15}] [expr {max(2.51 * $s, $tail_ring_y)}]
    }
}

# LINKS ACROSS THE PAIR ROW

link $left_centre $tail_track [mirror $tail_track]
link $right_centre $tail_track [mirror $tail_track]
link 0.5 $bias_track [mirror $bias_track]
link 40.6 $vdd_track [mirror $vdd_track]

# PORTS

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

lassign $io_track io_bottom io_top
pin in_p metal3 0.2 $io_bottom 1.2 $io_top
pin in_n metal3 0.2 -$io_top 1.2 -$io_bottom
pin out_p metal3 [expr {$right_end - 1.0}] $io_bottom $right_end $io_top
pin out_n metal3 [expr {$right_end - 1.0}] -$io_top $right_end -$io_bottom
pin nbias metal3 1.2 [lindex $bias_track 0] 2.2 [lindex $bias_track 1]
pin vdd metal3 6.0 [lindex $vdd_track 0] 7.0 [lindex $vdd_track 1]
pin vss metal1 [expr {$left_centre - 5.0}] 3.0 [expr {$left_centre - 4.7}] 3.6

select top cell
gds write cml_clkdrv
quit -noprompt
