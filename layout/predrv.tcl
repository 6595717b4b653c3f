load predrv

# PROCS

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {cut x y} {
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2_pads {x y} {
    via via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# The generator draws the device centred on its own origin, with gate contacts at both ends
# of the fingers and no vias of its own.
proc device {name type w nf cx cy} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf $nf m 1 guard 1 conn_gates 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    move to [expr {$x1 + $dx}]um [expr {$y1 + $dy}]um
    select clear
    set dev($name) [list $type $w $nf $cx $cy]
}

proc strip_x {name k} {
    global dev
    lassign $dev($name) type w nf cx cy
    return [expr {$cx + ($k - $nf / 2.0) * 0.51}]
}

# Gate contact bar on the channel side
proc gate_y {name} {
    global dev
    lassign $dev($name) type w nf cx cy
    if {$type eq "pmos"} {
        return [expr {$cy - $w / 2.0 - 0.22}]
    }
    return [expr {$cy + $w / 2.0 + 0.22}]
}

# The generator's gate bar is 0.16 um high, too thin to hold a via, so it is widened there.
proc gate {name x} {
    set y [gate_y $name]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    via via1 $x $y
    return $y
}

# Single-finger gate bars are below the Metal1 area rule, so both are filled out.
proc fill_bars {name} {
    global dev
    lassign $dev($name) type w nf cx cy
    foreach y [list [expr {$cy - $w / 2.0 - 0.22}] [expr {$cy + $w / 2.0 + 0.22}]] {
        rect metal1 [expr {$cx - 0.255}] [expr {$y - 0.105}] [expr {$cx + 0.255}] [expr {$y + 0.105}]
    }
}

# The rails stay 0.25 um clear of the guard rings and meet them only at the ring's corners,
# because a wide rail merged with the ring is held 0.22 um from the gate bar inside it.
proc ring_tabs {name} {
    global dev top
    lassign $dev($name) type w nf cx cy
    set half_x [expr {$nf * 0.255 + 0.59}]
    if {$type eq "pmos"} {
        set y1 [expr {$top - 0.08}]
        set y2 [expr {$top + 0.4}]
    } else {
        set y1 -0.4
        set y2 0.08
    }
    rect metal1 [expr {$cx - $half_x}] $y1 [expr {$cx - $half_x + 0.16}] $y2
    rect metal1 [expr {$cx + $half_x - 0.16}] $y1 [expr {$cx + $half_x}] $y2
}

# Source fingers run on metal2 straight out to the rail, away from the channel.
proc tie {name strips dy} {
    global dev rail
    lassign $dev($name) type w nf cx cy
    set y [expr {$cy + $dy}]
    if {$type eq "pmos"} {
        set end $rail(vdd)
    } else {
        set end $rail(vss)
    }
    foreach k $strips {
        set x [strip_x $name $k]
        via via1 $x $y
        via via1 $x $end
        vwire metal2 $x $y $end 0.26
        # a 0.26 um wire leaves too little metal2 past the cut at its ends
        vwire metal2 $x [expr {$y - 0.03}] [expr {$y + 0.03}] 0.26
        vwire metal2 $x [expr {$end - 0.03}] [expr {$end + 0.03}] 0.26
    }
}

# Metal2 strap over the chosen fingers, y taken from the device centre.
proc strap {name strips dy {width 0.4} {x1 ""} {x2 ""}} {
    global dev
    lassign $dev($name) type w nf cx cy
    set y [expr {$cy + $dy}]
    set xs {}
    foreach k $strips {
        set x [strip_x $name $k]
        via via1 $x $y
        lappend xs $x
    }
    if {$x1 eq ""} {set x1 [tcl::mathfunc::min {*}$xs]}
    if {$x2 eq ""} {set x2 [tcl::mathfunc::max {*}$xs]}
    hwire metal2 $x1 $x2 $y $width
    return $y
}

# PLACEMENT
# Guard rings of the pmos row end at y = top, those of the nmos row at y = 0.

set top 11.0
set xa 1.25
set xb1 3.795
set xb2 6.595
set xc 10.925

device m1 pmos 1.4 1 $xa [expr {$top - 0.7 - 0.67}]
device m2 nmos 0.6 1 $xa [expr {0.3 + 0.67}]
device m3 pmos 3 2 $xb1 [expr {$top - 1.5 - 0.67}]
device m4 pmos 3 2 $xb2 [expr {$top - 1.5 - 0.67}]
device m5 nmos 4 2 $xb1 [expr {2 + 0.67}]
device m6 nmos 4 2 $xb2 [expr {2 + 0.67}]
device m7 pmos 3 8 $xc [expr {$top - 1.5 - 0.67}]
device m8 nmos 3 4 $xc [expr {1.5 + 0.67}]

# RAILS

set right 14.2
rect metal1 0 [expr {$top + 0.25}] $right [expr {$top + 0.85}]
rect metal1 0 -0.85 $right -0.25
foreach name {m1 m2 m3 m4 m5 m6 m7 m8} {
    ring_tabs $name
}
fill_bars m1
fill_bars m2

# SUPPLY TIES

set rail(vdd) [expr {$top + 0.55}]
set rail(vss) -0.55
tie m1 {1} 0.35
tie m2 {1} 0
tie m3 {0 2} 0.8
tie m4 {0 2} 0.8
tie m6 {0 2} -1.3
tie m7 {0 2 4 6 8} 0.8
tie m8 {0 2 4} -0.8

set channel 6.0

# INPUT INVERTER

set xin_b [strip_x m1 0]
set yp [strap m1 {0} -0.35 0.3 [expr {$xin_b - 0.35}]]
set yn [strap m2 {0} 0 0.3 [expr {$xin_b - 0.35}]]
via2_pads $xin_b $yp
via2_pads $xin_b $yn
vwire metal3 $xin_b $yp $yn 0.3

gate m1 $xa
gate m2 $xa
vwire metal2 $xa [gate_y m1] [gate_y m2] 0.3

# NAND

set xg_data [expr {$xb1 - 0.3}]
gate m3 $xg_data
gate m5 $xg_data
vwire metal2 $xg_data [gate_y m3] [gate_y m5] 0.3
hwire metal3 $xin_b $xg_data $channel 0.4
via via2 $xg_data $channel

gate m4 $xb2
gate m6 $xb2
vwire metal2 $xb2 [gate_y m4] [gate_y m6] 0.3

# The out_b wire leaves the pull-ups between m3 and m4 and drops to m5 below.
set xout_b [expr {($xb1 + $xb2) / 2.0}]
set y_up [strap m3 {1} -0.8 0.4 $xb1 $xb2]
via via1 $xb2 $y_up
set y_down [strap m5 {1} 1.2 0.4 $xb1 $xout_b]
via2_pads $xout_b $y_up
via2_pads $xout_b $y_down
vwire metal3 $xout_b $y_up $y_down 0.3

# stack node
set y_stack [strap m5 {0 2} 0.4 0.4 [strip_x m5 0] $xb2]
via via1 $xb2 $y_stack

# OUTPUT STAGE

set xg_out [expr {$xc - 0.3}]
gate m7 $xg_out
gate m8 $xg_out
vwire metal2 $xg_out [gate_y m7] [gate_y m8] 0.3
hwire metal3 $xout_b $xg_out $channel 0.4
via via2 $xg_out $channel

set xout [expr {$xc + 0.51}]
set yp [strap m7 {1 3 5 7} -0.8]
set yn [strap m8 {1 3} 0.8]
foreach y [list $yp $yn] {
    via via2 $xout $y
}
vwire metal3 $xout $yp $yn 0.44

# PORTS

pin in metal2 [expr {$xa - 0.15}] 4.5 [expr {$xa + 0.15}] 5.0
pin oe metal2 [expr {$xb2 - 0.15}] 5.2 [expr {$xb2 + 0.15}] 5.7
pin out metal3 [expr {$xout - 0.22}] 5.0 [expr {$xout + 0.22}] 5.5
pin vdd metal1 0 [expr {$top + 0.25}] $right [expr {$top + 0.85}]
pin vss metal1 0 -0.85 $right -0.25

select top cell
gds write predrv
quit -noprompt
