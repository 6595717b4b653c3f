load cml2cmos
box 0 0 0 0

# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Gencells are placed by the centre of their diffusion in x and by its lower edge in y. An nmos
# has its gate contact on top and the poly end 0.18 um below the diffusion; a pmos has its gate
# contact below, 0.37 um under the diffusion.
proc device {name type w l nf xc ybottom args} {
    box 0 0 0 0
    if {$type eq "n"} {
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 conn_gates 1 {*}$args
        set below 0.18
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 conn_gates 1 {*}$args
        set below 0.37
    }
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set llx [format %.3f [expr {$xc - ($x1 - $x0) / 2.0}]]
    set lly [format %.3f [expr {$ybottom - $below}]]
    move to ${llx}um ${lly}um
    select clear
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc drain_riser {x y0 y1} {
    foreach y [list $y0 $y1] {
        via2 $x $y
        via3 $x $y
    }
    rect metal4 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
}

proc m3 {x0 x1 y} {
    rect metal3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

proc m2 {x y0 y1} {
    rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

proc m1 {x y0 y1} {
    rect metal1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}

# FLOORPLAN
# Pair columns 0 to 5 hold dummy, A, B, B, A, dummy (A is M2 and M4, B is M3 and M5). The tail
# sits left of the pair and the inverters right of it, so that amp stays short.
set xtail 1.0
set pitch 1.1
for {set i 0} {$i < 6} {incr i} {
    set col($i) [expr {2.3 + $i * $pitch}]
}
set xinv1 9.0
set xinv2 10.8
set amp_b_track 9.8
set out_track 11.8
set right 12.4

set nbot 1.0
set pbot 5.62
set sd 0.255
set ngate_top [expr {$nbot + 2.0 + 0.365}]
set pgate_bottom [expr {$pbot - 0.365}]

# y of the M3 tracks and via stacks
set tail_y 1.45
set nmirror_y 2.0
set namp_y 2.6
set in_p_y 3.75
set in_n_y 4.3
set gate_mirror_y 4.85
set pdrain_y 6.3
set pstub_low_y 6.05
set pstub_high_y 6.65

# RAILS AND TIES
rect metal1 0.2 0.0 $right 0.5
rect psubdiff 0.3 0.1 [expr {$right - 0.1}] 0.4
rect psubdiffcont 0.4 0.17 [expr {$right - 0.2}] 0.33
rect nwell 0.0 5.2 [expr {$right + 0.2}] 9.0
rect metal1 0.2 8.2 $right 8.7
rect nsubdiff 0.3 8.3 [expr {$right - 0.1}] 8.6
rect nsubdiffcont 0.4 8.37 [expr {$right - 0.2}] 8.53

# INPUT PAIR AND MIRROR
set dummy {viasrc 0 viadrn 0 viagate 0}
device ndummy0 n 2 0.13 1 $col(0) $nbot {*}$dummy
device ndummy5 n 2 0.13 1 $col(5) $nbot {*}$dummy
device pdummy0 p 2 0.13 1 $col(0) $pbot {*}$dummy
device pdummy5 p 2 0.13 1 $col(5) $pbot {*}$dummy
foreach i {1 4} half {a b} {
    device M2$half n 2 0.13 1 $col($i) $nbot
    device M4$half p 2 0.13 1 $col($i) $pbot
}
foreach i {2 3} half {a b} {
    device M3$half n 2 0.13 1 $col($i) $nbot
    device M5$half p 2 0.13 1 $col($i) $pbot
}

# Dummies keep gate, source and drain on their rail, so they are off and drop out of LVS.
foreach i {0 5} {
    rect metal1 [expr {$col($i) - 0.385}] 0.25 [expr {$col($i) + 0.385}] $ngate_top
    rect metal1 [expr {$col($i) - 0.385}] [expr {$pgate_bottom + 0.04}] [expr {$col($i) + 0.385}] 8.45
}

# mirror sources to vdd
for {set i 1} {$i <= 4} {incr i} {
    m1 [expr {$col($i) + $sd}] 7.3 8.45
}

# amp_tail
m3 [expr {$xtail + 0.44}] [expr {$col(4) + $sd}] $tail_y
for {set i 1} {$i <= 4} {incr i} {
    via2 [expr {$col($i) + $sd}] $tail_y
}

# Each column joins its nmos and pmos drains by an M4 riser straight over the drain strips, so
# amp and amp_mirror have no long runs beside other nets.
foreach i {1 4} {
    drain_riser [expr {$col($i) - $sd}] $nmirror_y $pdrain_y
}
foreach i {2 3} {
    drain_riser [expr {$col($i) - $sd}] $namp_y $pdrain_y
}

# amp_mirror gates
m3 [expr {$col(1) - $sd}] $col(4) $gate_mirror_y
for {set i 1} {$i <= 4} {incr i} {
    m2 $col($i) [expr {$gate_mirror_y - 0.15}] [expr {$pgate_bottom + 0.1}]
    via2 $col($i) $gate_mirror_y
}
foreach i {1 4} {
    via3 [expr {$col($i) - $sd}] $gate_mirror_y
}

# amp into the first inverter
m3 [expr {$col(2) - $sd}] $xinv1 $namp_y

# inputs
m3 $col(1) $col(4) $in_p_y
m3 $col(2) $col(3) $in_n_y
foreach i {1 4} {
    m2 $col($i) [expr {$ngate_top - 0.25}] [expr {$in_p_y + 0.15}]
    via2 $col($i) $in_p_y
}
foreach i {2 3} {
    m2 $col($i) [expr {$ngate_top - 0.25}] [expr {$in_n_y + 0.15}]
    via2 $col($i) $in_n_y
}

# TAIL
# Gate on vdd through a riser over the empty column of the pmos row. The generator's M2 pad on
# a 0.5 um gate comes within 0.1 um of the drain strip, so the gate leaves on M1 and a via of its own.
device M1 n 2 0.5 1 $xtail $nbot viagate 0
via2 [expr {$xtail + 0.44}] $tail_y
m1 [expr {$xtail - 0.44}] 0.25 1.5
rect metal1 [expr {$xtail - 0.15}] 3.2 [expr {$xtail + 0.15}] 3.65
rect via1 [expr {$xtail - 0.1}] 3.4 [expr {$xtail + 0.1}] 3.6
m2 $xtail 3.35 8.6
rect via1 [expr {$xtail - 0.1}] 8.35 [expr {$xtail + 0.1}] 8.55

# INVERTERS
device M6n n 1 0.13 1 $xinv1 $nbot
device M6p p 2.2 0.13 1 $xinv1 $pbot
device M8n n 2 0.13 1 $xinv2 $nbot
device M8p p 2 0.13 2 $xinv2 $pbot  ;# out on the middle strip

# sources
m1 [expr {$xinv1 - $sd}] 0.25 1.5
m1 [expr {$xinv2 - $sd}] 0.25 1.5
m1 [expr {$xinv1 - $sd}] 7.3 8.45
m1 [expr {$xinv2 - 0.51}] 7.3 8.45
m1 [expr {$xinv2 + 0.51}] 7.3 8.45

# amp gates
m2 $xinv1 [expr {$nbot + 1.0 + 0.1}] [expr {$pgate_bottom + 0.1}]
via2 $xinv1 $namp_y

# amp_b
m2 $amp_b_track [expr {$tail_y - 0.15}] [expr {$pstub_low_y + 0.15}]
m3 [expr {$xinv1 + $sd}] $amp_b_track $tail_y
m3 [expr {$xinv1 + $sd}] $amp_b_track $pstub_low_y
m3 $amp_b_track $xinv2 $in_p_y
via2 [expr {$xinv1 + $sd}] $tail_y
via2 [expr {$xinv1 + $sd}] $pstub_low_y
via2 $amp_b_track $tail_y
via2 $amp_b_track $pstub_low_y
via2 $amp_b_track $in_p_y
m2 $xinv2 [expr {$ngate_top - 0.25}] [expr {$pgate_bottom + 0.1}]
# The riser enters the gate pad of M8p between its two via stubs; this strip fills the notches.
rect metal2 [expr {$xinv2 - 0.355}] $pgate_bottom [expr {$xinv2 + 0.355}] [expr {$pgate_bottom + 0.1}]
via2 $xinv2 $in_p_y

# out
m2 $out_track [expr {$tail_y - 0.15}] [expr {$pstub_high_y + 0.15}]
m3 [expr {$xinv2 + $sd}] $out_track $tail_y
m3 $xinv2 $out_track $pstub_high_y
via2 [expr {$xinv2 + $sd}] $tail_y
via2 $xinv2 $pstub_high_y
via2 $out_track $tail_y
via2 $out_track $pstub_high_y

# PORTS
proc port_label {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}
port_label in_p metal3 [expr {$col(1) - 0.1}] [expr {$in_p_y - 0.1}] [expr {$col(1) + 0.1}] [expr {$in_p_y + 0.1}]
port_label in_n metal3 [expr {$col(2) - 0.1}] [expr {$in_n_y - 0.1}] [expr {$col(2) + 0.1}] [expr {$in_n_y + 0.1}]
port_label out metal2 [expr {$out_track - 0.1}] 3.0 [expr {$out_track + 0.1}] 3.2
port_label vdd metal1 1.0 8.3 1.2 8.6
port_label vss metal1 1.0 0.1 1.2 0.4

gds write cml2cmos
quit -noprompt
