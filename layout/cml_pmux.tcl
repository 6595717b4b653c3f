# DEVICES
# A unit is {name kind w l nf drain gate source}, with w per finger. For an rppd (kind r) the
# drain is its lower head and the gate its upper one. Matched devices are split into equal
# units and placed ABBA, the right half of each row is mirrored, and vss dummies close the ends.

set rows {loads pairs switches tails}
set latch_load 5.1

proc dummy {name w l} { return [list $name n $w $l 1 vss vss vss] }

proc latch_stage {number prefix data data_b clocks data_fingers} {
    set p ${prefix}_p
    set n ${prefix}_n
    set track ${prefix}_track
    set hold ${prefix}_hold
    set source ${prefix}_source
    set a [expr {$number + 4}]
    set b [expr {$number + 5}]
    set c [expr {$number + 6}]
    set d [expr {$number + 7}]
    global latch_load
    return [dict create \
        loads [list [list R[expr {$number + 1}] r 1 $latch_load 1 $p vdd -] \
                    [list R[expr {$number + 2}] r 1 $latch_load 1 $n vdd -]] \
        pairs [list [dummy D${number}a 2 0.13] \
                    [list M${d}a n 2 0.13 2 $p $n $hold] \
                    [list M${c}a n 2 0.13 2 $n $p $hold] \
                    [list M${b}a n 2 0.13 $data_fingers $p $data_b $track] \
                    [list M${a}a n 2 0.13 $data_fingers $n $data $track] \
                    [list M${a}b n 2 0.13 $data_fingers $n $data $track] \
                    [list M${b}b n 2 0.13 $data_fingers $p $data_b $track] \
                    [list M${c}b n 2 0.13 2 $n $p $hold] \
                    [list M${d}b n 2 0.13 2 $p $n $hold] \
                    [dummy D${number}b 2 0.13]] \
        switches [list [dummy D${number}c 2 0.13] \
                    [list M[expr {$number + 3}]a n 2 0.13 2 $hold [lindex $clocks 1] $source] \
                    [list M[expr {$number + 2}]a n 2 0.13 2 $track [lindex $clocks 0] $source] \
                    [list M[expr {$number + 2}]b n 2 0.13 2 $track [lindex $clocks 0] $source] \
                    [list M[expr {$number + 3}]b n 2 0.13 2 $hold [lindex $clocks 1] $source] \
                    [dummy D${number}d 2 0.13]] \
        tails [list [list M[expr {$number + 1}] n 4 0.3 4 $source nbias vss]]]
}

# The selector sits between the latches that feed it, so that the latch outputs stay short.
set stages {}

# ODD INPUT INVERTER
lappend stages [dict create loads {{M3p p 2 0.13 1 d_odd_b d_odd vdd}} pairs {} switches {} \
    tails {{M3n n 1 0.13 1 d_odd_b d_odd vss}}]

# ODD LATCHES
lappend stages [latch_stage 200 odd_early d_odd d_odd_b {lck_n lck_p} 1]
lappend stages [latch_stage 300 odd odd_early_p odd_early_n {lck_p lck_n} 2]

# SELECTOR
lappend stages [dict create \
    loads {{R40a r 1 4.35 1 out_p vdd -} {R41a r 1 4.35 1 out_n vdd -}
           {R41b r 1 4.35 1 out_n vdd -} {R40b r 1 4.35 1 out_p vdd -}} \
    pairs [list [dummy D40a 4 0.13] \
           {M43a n 4 0.13 2 out_n even_p select_even} \
           {M44a n 4 0.13 2 out_p even_n select_even} \
           {M45a n 4 0.13 2 out_n odd_p select_odd} \
           {M46a n 4 0.13 2 out_p odd_n select_odd} \
           {M46b n 4 0.13 2 out_p odd_n select_odd} \
           {M45b n 4 0.13 2 out_n odd_p select_odd} \
           {M44b n 4 0.13 2 out_p even_n select_even} \
           {M43b n 4 0.13 2 out_n even_p select_even} \
           [dummy D40b 4 0.13]] \
    switches [list [dummy D40c 4 0.3] \
           {M41a n 4 0.3 2 select_even ck_p select_source} \
           {M42a n 4 0.3 2 select_odd ck_n select_source} \
           {M42b n 4 0.3 2 select_odd ck_n select_source} \
           {M41b n 4 0.3 2 select_even ck_p select_source} \
           {M41c n 4 0.3 2 select_even ck_p select_source} \
           {M42c n 4 0.3 2 select_odd ck_n select_source} \
           {M42d n 4 0.3 2 select_odd ck_n select_source} \
           {M41d n 4 0.3 2 select_even ck_p select_source} \
           [dummy D40d 4 0.3]] \
    tails {{M40a n 4 0.3 4 select_source nbias vss}
           {M40b n 4 0.3 4 select_source nbias vss}}]

# EVEN LATCH
lappend stages [latch_stage 100 even d_even d_even_b {lck_n lck_p} 1]

# EVEN INPUT INVERTER
lappend stages [dict create loads {{M1p p 2 0.13 1 d_even_b d_even vdd}} pairs {} switches {} \
    tails {{M1n n 1 0.13 1 d_even_b d_even vss}}]

# LATCH CLOCK BUFFER
lappend stages [dict create \
    loads {{R501a r 1 4.35 1 lck_p vdd -} {R502a r 1 4.35 1 lck_n vdd -}
           {R502b r 1 4.35 1 lck_n vdd -} {R501b r 1 4.35 1 lck_p vdd -}} \
    pairs [list [dummy D500a 4 0.13] \
           {M503a n 4 0.13 2 lck_p ck_n latch_clock_source} \
           {M502a n 4 0.13 2 lck_n ck_p latch_clock_source} \
           {M502b n 4 0.13 2 lck_n ck_p latch_clock_source} \
           {M503b n 4 0.13 2 lck_p ck_n latch_clock_source} \
           [dummy D500b 4 0.13]] \
    switches {} \
    tails {{M501a n 4 0.3 4 latch_clock_source nbias vss}
           {M501b n 4 0.3 4 latch_clock_source nbias vss}}]

# GEOMETRY
# Offsets are those of the kit's generators with gate contacts at both ends, no vias and no
# metal on top of the guard ring. Drains and sources take two via1 at the lower end of each
# column, so that no metal2 runs beside the fingers. Gates leave in metal1 through the open
# top of the ring and take their via1 outside, because metal2 on the lower gate contacts would
# block the drain and source stubs.

set track_pitch 0.8
set stage_gap 2.0
set ports {d_even d_odd ck_p ck_n out_p out_n nbias vdd}

proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pitch {l} { return [expr {$l + 0.38}] }

proc half_width {unit} {
    lassign $unit name kind w l nf
    switch $kind {
        n { return [expr {$nf / 2.0 * [pitch $l] + 0.69}] }
        p { return [expr {$nf / 2.0 * [pitch $l] + 0.97}] }
        r { return 1.24 }
    }
}

proc half_height {unit} {
    lassign $unit name kind w l nf
    switch $kind {
        n { return [expr {$w / 2.0 + 0.77}] }
        p { return [expr {$w / 2.0 + 1.05}] }
        r { return [expr {$l / 2.0 + 1.17}] }
    }
}

# Units abut on a shared guard ring when kind and height agree.
proc spacing {left right} {
    lassign $left - kind_a w_a l_a
    lassign $right - kind_b w_b l_b
    if {$kind_a eq $kind_b && $kind_a ne "p" && [half_height $left] == [half_height $right]} {
        return -0.36
    }
    return 0.8
}

proc segment_width {units} {
    set total 0.0
    set previous {}
    foreach unit $units {
        if {$previous ne {}} { set total [expr {$total + [spacing $previous $unit]}] }
        set total [expr {$total + 2 * [half_width $unit]}]
        set previous $unit
    }
    return $total
}

# PLACEMENT IN X
set placed {}
set left 0.0
foreach stage $stages {
    set width 0.0
    foreach row $rows { set width [expr {max($width, [segment_width [dict get $stage $row]])}] }
    set centre [expr {$left + $width / 2.0}]
    foreach row $rows {
        set units [dict get $stage $row]
        set x [expr {$centre - [segment_width $units] / 2.0}]
        set count [llength $units]
        set previous {}
        set index 0
        foreach unit $units {
            if {$previous ne {}} { set x [expr {$x + [spacing $previous $unit]}] }
            set hw [half_width $unit]
            set flip [expr {$count > 1 && 2 * $index >= $count ? -1 : 1}]
            lappend placed [list $row [expr {$x + $hw}] $flip $unit]
            set x [expr {$x + 2 * $hw}]
            set previous $unit
            incr index
        }
    }
    set left [expr {$left + $width + $stage_gap}]
}

# TERMINALS
# Each terminal becomes a metal2 stub to a metal3 track: drains and sources down into the
# channel below the row, gates up into the channel above. Channel c lies above row c.
# vss terminals of NMOS units are tied to their own guard ring instead.
set stubs {}
set ties {}
set columns {}
foreach item $placed {
    lassign $item row cx flip unit
    lassign $unit name kind w l nf drain gate source
    set r [lsearch $rows $row]
    if {$kind eq "r"} {
        lappend stubs [list $drain $r down $cx [expr {-$l / 2.0 - 0.3}] $name]
        lappend stubs [list $gate $r up $cx [expr {$l / 2.0 + 0.055}] $name]
        continue
    }
    set p [pitch $l]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + $flip * ($i - $nf / 2.0) * $p}]
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        lappend columns [list $r $x $w]
        if {$kind eq "n" && $net eq "vss"} {
            lappend ties [list $row $x $w]
        } else {
            if {$kind eq "p" && $net eq "vdd"} { lappend ties [list $row $x $w] }
            lappend stubs [list $net $r down $x [expr {-$w / 2.0 + 0.57}] $name]
        }
    }
    if {$gate ne "vss"} { lappend stubs [list $gate $r up $cx [expr {$w / 2.0 + 0.73}] $name] }
}

# CHANNELS AND RISERS
# A part is {channel side}: "down" stubs land in the upper side of channel r+1, "up" stubs in
# the lower side of channel r. A net found in more than one part gets a metal4 riser, put on
# one of its own stubs where no other riser runs.
proc part_of {stub} {
    lassign $stub net r direction
    if {$direction eq "down"} { return [list [expr {$r + 1}] upper] }
    return [list $r lower]
}

set parts [dict create]
foreach stub $stubs {
    set net [lindex $stub 0]
    dict lappend parts $net [part_of $stub]
}
set risers [dict create]
set taken {}
foreach net [lsort [dict keys $parts]] {
    set list [lsort -unique [dict get $parts $net]]
    if {[llength $list] < 2} { continue }
    set channels {}
    foreach part $list { lappend channels [lindex $part 0] }
    set top [tcl::mathfunc::min {*}$channels]
    set bottom [tcl::mathfunc::max {*}$channels]
    set candidates {}
    foreach stub $stubs { if {[lindex $stub 0] eq $net} { lappend candidates [lindex $stub 3] } }
    set mean [expr {([tcl::mathfunc::min {*}$candidates] + [tcl::mathfunc::max {*}$candidates]) / 2.0}]
    set candidates [lsort -real -unique $candidates]
    set ordered {}
    foreach x $candidates { lappend ordered [list [expr {abs($x - $mean)}] $x] }
    set chosen {}
    foreach entry [lsort -real -index 0 $ordered] {
        set x [lindex $entry 1]
        set free 1
        foreach other $taken {
            lassign $other ox otop obottom
            if {abs($x - $ox) < 0.6 && $top <= $obottom && $otop <= $bottom} { set free 0; break }
        }
        if {$free} { set chosen $x; break }
    }
    if {$chosen eq {}} { error "no riser place for $net" }
    lappend taken [list $chosen $top $bottom]
    dict set risers $net [list $chosen $list]
}

# TRACKS
# Nets of one part share a track where their spans leave 0.6 um between them.
set spans [dict create]
foreach stub $stubs {
    lassign $stub net r direction x
    set key [list {*}[part_of $stub] $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
dict for {net entry} $risers {
    lassign $entry x list
    foreach part $list {
        set key [list {*}$part $net]
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}
# The two nets of a differential pair run over the same span with one free track between
# them, so that both see the same wiring and little of each other (coupling between p and n
# counts twice on a differential edge). Gate pairs take the tracks next to their row. Below a
# row the sources come first, so that no drain stub runs beside a source stub.
proc partner {net} {
    if {[string match *_p $net]} { return [string range $net 0 end-2]_n }
    return {}
}
set items {}
dict for {key low_high} $spans {
    lassign $key channel side net
    if {[string match *_n $net] && [dict exists $spans [list $channel $side [string range $net 0 end-2]_p]]} {
        continue
    }
    set nets [list $net]
    lassign $low_high low high
    set other [list $channel $side [partner $net]]
    if {[partner $net] ne {} && [dict exists $spans $other]} {
        lappend nets [partner $net]
        lassign [dict get $spans $other] other_low other_high
        set low [expr {min($low, $other_low)}]
        set high [expr {max($high, $other_high)}]
        dict set spans $key [list $low $high]
        dict set spans $other [list $low $high]
    }
    if {[llength $nets] == 2} { set nets [linsert $nets 1 {}] }
    set priority [expr {([llength $nets] > 1) == ($side eq "lower") ? 0 : 1}]
    lappend items [list $priority $low $net [list $channel $side] $nets $high]
}
set track_of [dict create]
set track_count [dict create]
foreach item [lsort -integer -index 0 [lsort -real -index 1 [lsort -index 2 $items]]] {
    lassign $item - low - group nets high
    if {![dict exists $track_count $group]} { dict set track_count $group {} }
    set ends [dict get $track_count $group]
    set size [llength $nets]
    for {set index 0} {1} {incr index} {
        set free 1
        for {set k $index} {$k < $index + $size && $k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.6 >= $low - 0.3} { set free 0 }
        }
        if {$free} { break }
    }
    for {set k 0} {$k < $size} {incr k} {
        set slot [expr {$index + $k}]
        while {[llength $ends] <= $slot} { lappend ends -1e9 }
        lset ends $slot [expr {$high + 0.3}]
        if {[lindex $nets $k] ne {}} { dict set track_of [list {*}$group [lindex $nets $k]] $slot }
    }
    dict set track_count $group $ends
}

proc tracks {group} {
    global track_count
    if {[dict exists $track_count $group]} { return [llength [dict get $track_count $group]] }
    return 0
}

# PLACEMENT IN Y
# Top-down: the channel above each row, then the row itself.
set row_centre [dict create]
set row_half [dict create]
set y 0.0
for {set r 0} {$r <= [llength $rows]} {incr r} {
    set upper [tracks [list $r upper]]
    set lower [tracks [list $r lower]]
    dict set channel_upper_y $r [expr {$y - 0.8}]
    if {$upper > 0} { set y [expr {$y - 0.8 - ($upper - 1) * $track_pitch - 0.2}] }
    if {$lower > 0} {
        set y [expr {$y - 0.8 - ($lower - 1) * $track_pitch}]
        dict set channel_lower_y $r $y
    }
    set y [expr {$y - 0.8}]
    if {$r == [llength $rows]} { break }
    set half 0.0
    foreach item $placed {
        if {[lindex $item 0] eq [lindex $rows $r]} {
            set half [expr {max($half, [half_height [lindex $item 3]])}]
        }
    }
    dict set row_half $r $half
    dict set row_centre $r [expr {$y - $half}]
    set y [expr {$y - 2 * $half}]
}

proc track_y {channel side index} {
    global channel_upper_y channel_lower_y track_pitch
    if {$side eq "upper"} { return [expr {[dict get $channel_upper_y $channel] - $index * $track_pitch}] }
    return [expr {[dict get $channel_lower_y $channel] + $index * $track_pitch}]
}

# DRAW
load cml_pmux
box 0 0 0 0

foreach item $placed {
    lassign $item row cx flip unit
    lassign $unit name kind w l nf
    set cy [dict get $row_centre [lsearch $rows $row]]
    box 0 0 0 0
    switch $kind {
        n { magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf m 1 guard 1 viagate 0 viasrc 0 viadrn 0 full_metal 0 gtc 0 }
        p { magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf $nf m 1 guard 1 viagate 0 viasrc 0 viadrn 0 full_metal 0 gtc 0 }
        r { magic::gencell sg13g2::rppd $name w $w l $l m 1 bar 0 guard 1 }
    }
    select cell $name
    if {$flip < 0} { sideways }
    lassign [box values] x1 y1 x2 y2
    set dx [snap [expr {$cx - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$cy - ($y1 + $y2) / 2.0}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

# GATE BARS
set vias {}
foreach item $placed {
    lassign $item row cx flip unit
    lassign $unit name kind w l nf drain gate
    if {$kind eq "r"} { continue }
    set cy [dict get $row_centre [lsearch $rows $row]]
    set span [expr {max(($nf - 1) / 2.0 * [pitch $l] + 0.13, 0.3)}]
    set top [expr {$cy + $w / 2.0}]
    set bottom [expr {$cy - $w / 2.0}]
    rect metal1 [expr {$cx - $span}] [expr {$top + 0.14}] [expr {$cx + $span}] [expr {$top + 0.3}]
    # The lower contacts are joined in pairs only, since a bar over 1 um long would need 0.22 um
    # to the ring.
    set p [pitch $l]
    for {set j 0} {$j < $nf} {incr j 2} {
        set first [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]
        set last [expr {$j + 1 < $nf ? $first + $p : $first}]
        set grow [expr {$last > $first ? 0.13 : 0.3}]
        rect metal1 [expr {$first - $grow}] [expr {$bottom - 0.14}] [expr {$last + $grow}] [expr {$bottom - 0.3}]
    }
    if {$gate eq "vss"} {
        rect metal1 [expr {$cx - $span}] [expr {$bottom - 0.14}] [expr {$cx + $span}] [expr {$bottom - 0.6}]
    } else {
        rect metal1 [expr {$cx - 0.15}] [expr {$top + 0.14}] [expr {$cx + 0.15}] [expr {$top + 1.03}]
        rect metal2 [expr {$cx - 0.15}] [expr {$top + 0.73}] [expr {$cx + 0.15}] [expr {$top + 1.03}]
        lappend vias [list via1 $cx [expr {$top + 0.88}] 0.1]
    }
}

# LOCAL TIES
# vss columns reach their own guard ring, PMOS sources likewise reach vdd. A column drops in
# metal2 to a via1 on the bottom of the ring, clear of the lower gate contacts.
foreach tie $ties {
    lassign $tie row x w
    set cy [dict get $row_centre [lsearch $rows $row]]
    set bottom [expr {$cy - $w / 2.0}]
    rect metal2 [expr {$x - 0.13}] [expr {$bottom + 0.77}] [expr {$x + 0.13}] [expr {$bottom - 0.8}]
    rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.51}] [expr {$x + 0.15}] [expr {$bottom - 0.8}]
    lappend vias [list via1 $x [expr {$bottom - 0.655}] 0.1]
}

foreach column $columns {
    lassign $column r x w
    set bottom [expr {[dict get $row_centre $r] - $w / 2.0}]
    lappend vias [list via1 $x [expr {$bottom + 0.215}] 0.1]
    lappend vias [list via1 $x [expr {$bottom + 0.625}] 0.1]
}

# SUBSTRATE RAILS
# A metal1 rail under each row joins every ptap ring to the vss spine on the left.
set spine_x -1.5
set rail_ys {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set cy [dict get $row_centre $r]
    set half [dict get $row_half $r]
    set bottom [expr {$cy - $half}]
    set far $spine_x
    foreach item $placed {
        lassign $item row cx flip unit
        if {$row ne [lindex $rows $r] || [lindex $unit 1] eq "p"} { continue }
        set hw [half_width $unit]
        set hh [half_height $unit]
        set far [expr {max($far, $cx + $hw - 0.1)}]
        if {$hh < $half} {
            rect metal1 [expr {$cx - $hw + 0.1}] $bottom [expr {$cx + $hw - 0.1}] [expr {$cy - $hh + 0.22}]
        }
    }
    rect metal1 $spine_x [expr {$bottom - 0.25}] $far [expr {$bottom + 0.22}]
    lappend rail_ys $bottom
}
rect metal1 $spine_x [expr {[lindex $rail_ys end] - 0.25}] [expr {$spine_x + 0.6}] [expr {[lindex $rail_ys 0] + 0.22}]
box [snap $spine_x]um [snap [lindex $rail_ys end]]um [snap [expr {$spine_x + 0.6}]]um [snap [lindex $rail_ys 0]]um
label vss c metal1
port make

# STUBS, TRACKS AND RISERS
foreach stub $stubs {
    lassign $stub net r direction x start
    set part [part_of $stub]
    set ty [track_y {*}$part [dict get $track_of [list {*}$part $net]]]
    set cy [dict get $row_centre $r]
    set y0 [expr {$cy + $start}]
    if {$direction eq "down"} {
        rect metal2 [expr {$x - 0.13}] [expr {$y0 + 0.2}] [expr {$x + 0.13}] [expr {$ty - 0.17}]
    } else {
        rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$ty + 0.17}]
    }
    lappend vias [list via2 $x $ty 0.11]
}
dict for {key low_high} $spans {
    lassign $key channel side net
    lassign $low_high low high
    set ty [track_y $channel $side [dict get $track_of $key]]
    rect metal3 [expr {$low - 0.3}] [expr {$ty - 0.15}] [expr {$high + 0.3}] [expr {$ty + 0.15}]
}
dict for {net entry} $risers {
    lassign $entry x list
    set ys {}
    foreach part $list {
        set ty [track_y {*}$part [dict get $track_of [list {*}$part $net]]]
        lappend ys $ty
        lappend vias [list via3 $x $ty 0.11]
    }
    rect metal4 [expr {$x - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}
foreach via $vias {
    lassign $via type x y half
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# PORTS
foreach net $ports {
    set found 0
    dict for {key low_high} $spans {
        lassign $key channel side name
        if {$name ne $net} { continue }
        lassign $low_high low high
        set ty [track_y $channel $side [dict get $track_of $key]]
        box [snap [expr {$low - 0.3}]]um [snap [expr {$ty - 0.15}]]um [snap [expr {$high + 0.3}]]um [snap [expr {$ty + 0.15}]]um
        label $net c metal3
        port make
        set found 1
        break
    }
    if {!$found} { error "port $net has no track" }
}

select top cell
puts "cml_pmux [box values]"
gds write cml_pmux
quit -noprompt
