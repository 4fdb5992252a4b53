# SIZES
# Total width and length in um and gate fingers, as in cells/ota.spice and cells/cmfb.spice.
set sizes {
    xtail  {pmos 60  2    12}
    xinp   {pmos 80  1    16}
    xinn   {pmos 80  1    16}
    xsinkn {nmos 80  2    16}
    xsinkp {nmos 80  2    16}
    xctln  {nmos 60  2    12}
    xctlp  {nmos 60  2    12}
    xcasn  {nmos 80  0.5  16}
    xcasp  {nmos 80  0.5  16}
    xbtn   {pmos 4   2    1}
    xbtp   {pmos 4   2    1}
    xban   {pmos 4   1    1}
    xbap   {pmos 4   1    1}
    xbbn   {pmos 4   1    1}
    xbbp   {pmos 4   1    1}
    xbdn   {nmos 2   2    1}
    xbdp   {nmos 2   2    1}
    xbmn   {nmos 2   2    1}
    xbmp   {nmos 2   2    1}
    xsrcn  {pmos 40  2    8}
    xsrcp  {pmos 40  2    8}
    xcpn   {pmos 20  0.5  4}
    xcpp   {pmos 20  0.5  4}
    swn    {nmos 0.5 0.13 1}
    swp    {pmos 0.5 0.13 1}
}
set capacitors {
    xcsp 13.9
    xcsn 13.9
    xcap 9.8
    xcan 9.8
    xcbp 9.8
    xcbn 9.8
}

# NETS
# Drain, gate and source of each transistor, top and bottom plate of each capacitor, named as the ports of
# ota_core. The CMFB's sense inputs are sensep and sensen.
set terminals {
    xtail  {tail vbp vdd}
    xinp   {foldn inp tail}
    xinn   {foldp inn tail}
    xsinkn {foldn vbn vss}
    xsinkp {foldp vbn vss}
    xctln  {foldn cmctl vss}
    xctlp  {foldp cmctl vss}
    xcasn  {outn gcn foldn}
    xcasp  {outp gcp foldp}
    xbtn   {bsn vbp vdd}
    xban   {gcn foldn bsn}
    xbbn   {bdn vbnc bsn}
    xbdn   {bdn bdn vss}
    xbmn   {gcn bdn vss}
    xbtp   {bsp vbp vdd}
    xbap   {gcp foldp bsp}
    xbbp   {bdp vbnc bsp}
    xbdp   {bdp bdp vss}
    xbmp   {gcp bdp vss}
    xsrcn  {topn vbp vdd}
    xsrcp  {topp vbp vdd}
    xcpn   {outn vbpc topn}
    xcpp   {outp vbpc topp}
    xcsp   {cmctl sensep}
    xcsn   {cmctl sensen}
    xcap   {pba pta}
    xcan   {nba nta}
    xcbp   {pbb ptb}
    xcbn   {nbb ntb}
}
# Transmission gates: a, clock, b, inverted clock
set switches {
    xsa1 {pta p1 vcm p1b}
    xsa2 {pta p2 sensep p2b}
    xsa3 {pba p1 vbcm p1b}
    xsa4 {pba p2 cmctl p2b}
    xsa5 {nta p1 vcm p1b}
    xsa6 {nta p2 sensen p2b}
    xsa7 {nba p1 vbcm p1b}
    xsa8 {nba p2 cmctl p2b}
    xsb1 {ptb p2 vcm p2b}
    xsb2 {ptb p1 sensep p1b}
    xsb3 {pbb p2 vbcm p2b}
    xsb4 {pbb p1 cmctl p1b}
    xsb5 {ntb p2 vcm p2b}
    xsb6 {ntb p1 sensen p1b}
    xsb7 {nbb p2 vbcm p2b}
    xsb8 {nbb p1 cmctl p1b}
}
set ports {inp inn outp outn sensep sensen cmctl vbp vbpc vbnc vbn vcm vbcm p1 p1b p2 p2b vdd vss}

# TRACK ORDER
# Tracks in every channel and trunks from left to right follow this order. The CMFB's nets are mirrored about
# cmctl and the clocks come last, behind a supply track: in the order of first use, sensep coupled 10 fF to
# each clock and sensen 0.6 fF, and the comparator's kick window saw the P2 edge.
set net_order {
    vss inp inn tail foldn foldp bsn bsp gcn gcp bdn bdp topn topp vbn vbnc vbp vbpc outn outp
    pta pba ptb pbb sensep vcm cmctl vbcm sensen nbb ntb nba nta vdd
}
set clocks {p1 p1b p2b p2}

# RULES
set unit_gap 1.2          ;# between unit cells, leaves room for the next gate stub
set ring_margin 1.5       ;# ring to devices and tracks
set ring_width 0.6
set row_gap 3.0           ;# ring to ring, also keeps wells of different nets apart
set track_pitch 0.8
set track_width 0.4

# GEOMETRY
proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {cut x y {size 0.2}} {
    set half [expr {$size / 2}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Offsets of the kit's MOS generator, with botc 0: diffusion starts at dy, the first contact column at dx,
# and columns step by l + 0.38 and the top gate pad sits 0.14 to 0.30 um above the diffusion.
proc mos_shape {type width length fingers} {
    if {$type eq "pmos"} {
        set dx 0.31
        set dy 0.31
        set extra 0.62
    } else {
        set dx 0.0
        set dy 0.18
        set extra 0.0
    }
    set pitch [expr {$length + 0.38}]
    set cell_width [expr {$fingers * $pitch + 0.3 + $extra}]
    set cell_height [expr {$width + 0.55 + ($type eq "pmos" ? 0.13 : 0.0)}]
    return [list $dx $dy $pitch $cell_width $cell_height]
}

# Unit cells: two fingers where the finger count is even, one otherwise
proc units_of {name} {
    lassign [dict get $::sizes $name] type width length fingers
    set unit_fingers [expr {$fingers % 2 == 0 ? 2 : 1}]
    set finger_width [expr {double($width) / $fingers}]
    return [list $type $finger_width $length $unit_fingers [expr {$fingers / $unit_fingers}]]
}

# Common centroid: a b b a repeated; a lone unit each gives a b
proc centroid {a b count} {
    set pattern {}
    if {$count % 2} {
        lappend pattern $a $b
        incr count -1
    }
    for {set k 0} {$k < $count} {incr k 2} {
        lappend pattern $a $b $b $a
    }
    return $pattern
}

proc repeat_units {name} {
    return [lrepeat [lindex [units_of $name] 4] $name]
}

# ROWS
# A row places unit cells side by side about x = 0, runs an M2 stub from every source, drain and gate up to
# its net's M3 track above the row, and closes a tie ring around it. Tracks of nets that leave the row reach
# the M4 trunks right of the core.
set tracks {}       ;# net -> list of {y xmin xmax}
set rows_top 0.0
set core_right 0.0
set core_left 0.0

# The span of each net's stubs along a channel, widened to take in x
proc widen {extent net x} {
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] low high
        dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $net [list $x $x]
    }
    return $extent
}

proc add_track {net y xmin xmax} {
    dict lappend ::tracks $net [list $y $xmin $xmax]
}

# Unit tokens: a transistor name, "dummy:NAME:NET" for a dummy of NAME's size tied to NET, or
# "switch:NAME:n|p" for one half of a transmission gate.
proc unit_info {token} {
    set parts [split $token :]
    switch [lindex $parts 0] {
        dummy {
            set net [lindex $parts 2]
            lassign [units_of [lindex $parts 1]] type finger_width length fingers
            return [list $type $finger_width $length $fingers [list $net $net $net]]
        }
        switch {
            lassign [dict get $::switches [lindex $parts 1]] a clock b clockb
            set half [lindex $parts 2]
            lassign [units_of sw$half] type finger_width length fingers
            set gate [expr {$half eq "n" ? $clock : $clockb}]
            return [list $type $finger_width $length $fingers [list $a $gate $b]]
        }
        default {
            lassign [units_of $token] type finger_width length fingers
            return [list $type $finger_width $length $fingers [dict get $::terminals $token]]
        }
    }
}

proc mos_row {tokens body} {
    global unit_gap ring_margin ring_width row_gap track_pitch track_width

    # widths first, to centre the row
    set total 0.0
    foreach token $tokens {
        lassign [unit_info $token] type finger_width length fingers
        lassign [mos_shape $type $finger_width $length $fingers] dx dy pitch cell_width cell_height
        set total [expr {$total + $cell_width + $unit_gap}]
    }
    set x [expr {-$total / 2 + $unit_gap}]
    set bottom [expr {$::rows_top + $row_gap + $ring_width + $ring_margin}]
    set top $bottom

    # units and their stub feet: {x y width net}
    set stubs {}
    foreach token $tokens {
        lassign [unit_info $token] type finger_width length fingers nets
        lassign $nets drain gate source
        lassign [mos_shape $type $finger_width $length $fingers] dx dy pitch cell_width cell_height
        set x [snap $x]
        box values $x $bottom $x $bottom
        magic::gencell sg13g2::sg13_lv_$type [string map {: _} $token]_[incr ::unit_count] \
            w $finger_width l $length nf $fingers botc 0 viagate 0 doports 0
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            lappend stubs [list [expr {$x + $dx + 0.15 + $k * $pitch}] [expr {$bottom + $dy + 0.03}] 0.2 $net]
        }

        # gate bar over the top pads, out to a via left of the unit
        set bar_low [expr {$bottom + $dy + $finger_width + 0.14}]
        set bar_mid [expr {$bar_low + 0.08}]
        set gate_x [expr {$x + $dx - 0.55}]
        set last_gate [expr {$x + $dx + 0.34 + $length / 2 + ($fingers - 1) * $pitch}]
        set pad_half [expr {max($length / 2 - 0.02, 0.13)}]
        rect m1 [expr {$gate_x - 0.17}] $bar_low [expr {$last_gate + $pad_half}] [expr {$bar_low + 0.16}]
        rect m1 [expr {$gate_x - 0.17}] [expr {$bar_mid - 0.17}] [expr {$gate_x + 0.17}] [expr {$bar_mid + 0.17}]
        rect m2 [expr {$gate_x - 0.15}] [expr {$bar_mid - 0.17}] [expr {$gate_x + 0.15}] [expr {$bar_mid + 0.17}]
        via via1 $gate_x $bar_mid
        lappend stubs [list $gate_x [expr {$bar_mid - 0.17}] 0.3 $gate]

        set top [expr {max($top, $bottom + $cell_height)}]
        set x [expr {$x + $cell_width + $unit_gap}]
    }
    set left [expr {-$total / 2 - $ring_margin}]
    set right [expr {$total / 2 + $ring_margin - $unit_gap}]

    # one track for each net of the row, the body net first and again as a shield below the clocks
    set used {}
    foreach stub $stubs {
        lappend used [lindex $stub 3]
    }
    set nets [list $body]
    foreach net [concat $::net_order $::clocks] {
        if {$net in $::clocks && $net in $used && "shield" ni $nets} {
            lappend nets shield
        }
        if {$net in $used && $net ne $body} {
            lappend nets $net
        }
    }
    foreach net $used {
        if {$net ni $nets} {
            error "net $net is not in the track order"
        }
    }
    set ring_x [expr {$right + $ring_width / 2}]
    set extent [dict create $body [list $ring_x $ring_x] shield [list [lindex $stubs 0 0] $ring_x]]
    foreach stub $stubs {
        lassign $stub stub_x stub_y width net
        set track_y [expr {$top + 1.0 + [lsearch $nets $net] * $track_pitch}]
        set half [expr {$width / 2}]
        rect m2 [expr {$stub_x - $half}] $stub_y [expr {$stub_x + $half}] [expr {$track_y + 0.15}]
        via via2 $stub_x $track_y
        set extent [widen $extent $net $stub_x]
    }
    foreach net $nets {
        lassign [dict get $extent $net] low high
        add_track [expr {$net eq "shield" ? $body : $net}] [expr {$top + 1.0 + [lsearch $nets $net] * $track_pitch}] $low $high
    }
    set channel_top [expr {$top + 1.0 + ([llength $nets] - 1) * $track_pitch + $track_width / 2}]

    # tie ring, joined to the body track on its right side
    set ring [list [expr {$left - $ring_width}] [expr {$bottom - $ring_margin - $ring_width}] \
        [expr {$right + $ring_width}] [expr {$channel_top + $ring_margin + $ring_width}]]
    set body_y [expr {$top + 1.0}]
    if {$body eq "vss"} {
        tie_ring $ring psd psc
    } else {
        tie_ring $ring nsd nsc
        lassign $ring x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    rect m2 [expr {$ring_x - 0.2}] [expr {$body_y - 0.2}] [expr {$ring_x + 0.2}] [expr {$body_y + 0.2}]
    via via1 $ring_x $body_y
    via via2 $ring_x $body_y

    set ::rows_top [expr {[lindex $ring 3] + ($body eq "vss" ? 0.0 : 0.5)}]
    set ::core_left [expr {min($::core_left, [lindex $ring 0] - 0.5)}]
    set ::core_right [expr {max($::core_right, [lindex $ring 2] + 0.5)}]
}

proc tie_ring {ring diffusion contact} {
    global ring_width
    lassign $ring x1 y1 x2 y2
    set inner [expr {$ring_width / 2 - 0.15}]
    foreach side [list \
            [list $x1 $y1 $x2 [expr {$y1 + $ring_width}]] \
            [list $x1 [expr {$y2 - $ring_width}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $ring_width}] $y2] \
            [list [expr {$x2 - $ring_width}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect m1 $a $b $c $d
        rect $contact [expr {$a + $inner}] [expr {$b + $inner}] [expr {$c - $inner}] [expr {$d - $inner}]
    }
}

# CAPACITORS
# Bottom plates rise through a Via4 near the plate's top edge, top plates through a TopMetal1 tab to a Metal5
# pad above the plate; both continue on M4 to the M3 tracks above the row.
proc cap_row {names} {
    global row_gap track_pitch track_width
    set gap 3.0
    set total [expr {-$gap}]
    set largest 0.0
    foreach name $names {
        set plate [expr {[dict get $::capacitors $name] + 1.2}]
        set total [expr {$total + $plate + $gap}]
        set largest [expr {max($largest, $plate)}]
    }
    set bottom [expr {$::rows_top + $row_gap}]
    set x [expr {-$total / 2}]
    set stubs {}
    foreach name $names {
        set side [dict get $::capacitors $name]
        set plate [expr {$side + 1.2}]
        lassign [dict get $::terminals $name] top_net bottom_net
        set x [snap $x]
        box values $x $bottom $x $bottom
        magic::gencell sg13g2::cap_cmim ${name}_[incr ::unit_count] w $side l $side doports 0

        set plate_top [expr {$bottom + $plate}]
        set bottom_x [expr {$x + 1.0}]
        via via4 $bottom_x [expr {$plate_top - 0.3}]
        lappend stubs [list $bottom_x [expr {$plate_top - 0.45}] $bottom_net]

        set centre [expr {$x + $plate / 2}]
        rect m6 [expr {$centre - 0.82}] [expr {$plate_top - 1.0}] [expr {$centre + 0.82}] [expr {$plate_top + 2.4}]
        rect m5 [expr {$centre - 0.5}] [expr {$plate_top + 0.7}] [expr {$centre + 0.5}] [expr {$plate_top + 3.0}]
        via via5 $centre [expr {$plate_top + 1.51}] 0.62
        via via4 $centre [expr {$plate_top + 2.7}]
        lappend stubs [list $centre [expr {$plate_top + 2.55}] $top_net]
        set x [expr {$x + $plate + $gap}]
    }

    set nets {}
    foreach net $::net_order {
        if {[lsearch -index 2 $stubs $net] >= 0} {
            lappend nets $net
        }
    }
    set first [expr {$bottom + $largest + 4.0}]
    set extent [dict create]
    foreach stub $stubs {
        lassign $stub stub_x stub_y net
        set track_y [expr {$first + [lsearch $nets $net] * $track_pitch}]
        rect m4 [expr {$stub_x - 0.15}] $stub_y [expr {$stub_x + 0.15}] [expr {$track_y + 0.15}]
        via via3 $stub_x $track_y
        set extent [widen $extent $net $stub_x]
    }
    foreach net $nets {
        lassign [dict get $extent $net] low high
        add_track $net [expr {$first + [lsearch $nets $net] * $track_pitch}] $low $high
    }
    set ::rows_top [expr {$first + [llength $nets] * $track_pitch}]
    set ::core_left [expr {min($::core_left, -$total / 2 - 1.0)}]
    set ::core_right [expr {max($::core_right, $total / 2 + 1.0)}]
}

# FLOORPLAN
# Halves that drive or sense outn sit left of the axis, their outp twins mirrored on the right; the units of
# each matched pair alternate.
load ota_core -silent
set unit_count 0
set rows_top -3.0

mos_row [concat [centroid xsinkn xsinkp [lindex [units_of xsinkn] 4]]] vss
mos_row [concat [centroid xctln xctlp [lindex [units_of xctln] 4]]] vss
mos_row [concat xbmn xbdn [centroid xcasn xcasp [lindex [units_of xcasn] 4]] xbdp xbmp] vss
mos_row [concat xbbn xban [centroid xcpn xcpp [lindex [units_of xcpn] 4]] xbap xbbp] vdd
set source_half [expr {[lindex [units_of xsrcn] 4] / 2}]
mos_row [concat xbtn [centroid xsrcn xsrcp $source_half] [repeat_units xtail] \
    [centroid xsrcn xsrcp $source_half] xbtp] vdd
# The input pair's well is tied to tail. A dummy at each end, tied to tail, keeps the end units' edges alike.
mos_row [concat dummy:xinp:tail [centroid xinp xinn [lindex [units_of xinp] 4]] dummy:xinp:tail] tail

set n_side {xsa5 xsa6 xsa7 xsa8 xsb5 xsb6 xsb7 xsb8}
set p_side {xsb4 xsb3 xsb2 xsb1 xsa4 xsa3 xsa2 xsa1}
set tokens {}
foreach name [concat $n_side $p_side] {
    lappend tokens switch:$name:p
}
mos_row $tokens vdd
set tokens {}
foreach name [concat $n_side $p_side] {
    lappend tokens switch:$name:n
}
mos_row $tokens vss
cap_row {xcan xcbn xcsn xcsp xcbp xcap}

# TRUNKS
# One M4 trunk for each port and for each net that joins rows, right of the rows.
set trunk_nets {}
foreach net [concat $net_order $clocks] {
    if {[dict exists $tracks $net] && ($net in $ports || [llength [dict get $tracks $net]] > 1)} {
        lappend trunk_nets $net
    }
}
set trunk_x [expr {$core_right + 2.0}]
foreach net [concat $net_order $clocks] {
    if {![dict exists $tracks $net]} {
        continue
    }
    set pieces [dict get $tracks $net]
    # An inner net is labelled on its first track, so the extracted netlist carries the schematic's name for it.
    if {$net ni $ports} {
        lassign [lindex $pieces 0] y low high
        box values [snap $low] [snap [expr {$y - 0.2}]] [snap [expr {$low + 0.4}]] [snap [expr {$y + 0.2}]]
        label $net c metal3
    }
    if {$net ni $trunk_nets} {
        foreach piece $pieces {
            lassign $piece y low high
            rect m3 [expr {$low - 0.2}] [expr {$y - $track_width / 2}] [expr {$high + 0.2}] [expr {$y + $track_width / 2}]
        }
        continue
    }
    set low_y Inf
    set high_y -Inf
    foreach piece $pieces {
        lassign $piece y low high
        rect m3 [expr {$low - 0.2}] [expr {$y - $track_width / 2}] [expr {$trunk_x + 0.2}] [expr {$y + $track_width / 2}]
        via via3 $trunk_x $y
        set low_y [expr {min($low_y, $y)}]
        set high_y [expr {max($high_y, $y)}]
    }
    rect m4 [expr {$trunk_x - 0.2}] [expr {$low_y - 0.2}] [expr {$trunk_x + 0.2}] [expr {$high_y + 0.2}]
    if {$net in $ports} {
        box values [snap [expr {$trunk_x - 0.2}]] [snap [expr {$high_y - 0.2}]] [snap [expr {$trunk_x + 0.2}]] [snap [expr {$high_y + 0.2}]]
        label $net c metal4
        port make
    }
    set trunk_x [expr {$trunk_x + $track_pitch}]
}
foreach net $ports {
    if {$net ni $trunk_nets} {
        error "port $net has no track"
    }
}

# OUTPUT
select top cell
puts "ota_core bounding box [box values]"
file mkdir build/layout
gds write build/layout/ota_core.gds
quit -noprompt
