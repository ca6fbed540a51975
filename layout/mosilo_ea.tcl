# mosilo_ea layout

# sizes
# One row per schematic device: kit device, finger width w, length l, fingers per unit nf,
# units. A unit is one generated cell; units of a device are merged in parallel by LVS.
set sizes {
    M1            pfet_01v8_lvt  20    1.25  1   4
    M2            pfet_01v8_lvt  20    1.25  1   4
    MPAIRDUMMY    pfet_01v8_lvt  20    1.25  1   4
    MTAIL         pfet_01v8      8     4     4   2
    MLOCALP       pfet_01v8      8     4     1   1
    M5            pfet_01v8_lvt  4     2     1   2
    M7            pfet_01v8_lvt  4     2     1   2
    MFOLLOWSOURCE pfet_01v8      4     4     4   4
    MLIMIT        pfet_01v8      4     4     1   5
    MLIMITREF     pfet_01v8      4     4     1   5
    MCOPYP        pfet_01v8      0.5   4     1   1
    MCLAMPSOURCE  pfet_01v8      4     4     4   4
    MCLAMP        pfet_01v8      4     1     1   1
    MLIMITSENSE   pfet_01v8_lvt  1     0.6   1   1
    M3            nfet_01v8_lvt  9     3     1   2
    M4            nfet_01v8_lvt  9     3     1   2
    MMIRRORDUMMY  nfet_01v8_lvt  9     3     1   2
    M6            nfet_01v8_lvt  13.5  3     1   1
    M8            nfet_01v8      2     4     3   1
    MLOCALN       nfet_01v8      2     4     1   2
    MCOPYN        nfet_01v8      2     4     1   1
    MTOPREF       nfet_01v8      2     4     1   2
    MTOPLIMIT     nfet_01v8      2     4     1   6
    MTOPDRIVE     nfet_01v8      2     1     1   1
    MTOPCLAMP1    nfet_01v8      1     1     1   1
    MTOPCLAMP2    nfet_01v8      1     1     1   1
    MCOPYDIODE    nfet_01v8      1     2     1   1
    MCOPYMIRROR   nfet_01v8      1     2     1   1
    MLEAKDIODE    nfet_01v8      1     2     1   1
    MLEAKMIRROR   nfet_01v8      1     2     1   1
    MSENSEREPDIODE nfet_01v8     2     4     1   1
    MSENSEREPSINK nfet_01v8      2     4     1   1
    MLEAKSINK     nfet_01v8      2     1     4   1
    MNLEAK        nfet_01v8_lvt  10    0.15  1   10
    MLIMITDIODE   nfet_01v8      1     1     1   1
    MLIMITMIRROR  nfet_01v8      1     1     1   1
    M9            pfet_01v8_lvt  30    1     20  1
    MSENSE        pfet_01v8_lvt  4     0.6   4   1
    MSENSEREP     pfet_01v8_lvt  4     0.6   4   1
    MGATECOPY     pfet_01v8_lvt  0.5   0.6   6   1
    MREPLICA      pfet_01v8_lvt  0.5   0.6   7   1
    MTOPSENSE     pfet_01v8_lvt  4     2     1   1
    MPULLUPDIODE  pfet_01v8_lvt  2     0.35  1   1
    MPULLUP       pfet_01v8_lvt  2     0.35  20  4
    MLEAKPDIODE   pfet_01v8      1     2     1   1
    MLEAKPMIRROR  pfet_01v8      1     2     1   1
    MRELEASE      nfet_01v8      15    0.15  1   4
    MTOPSWITCH    nfet_01v8      1     1     1   1
    MXTOPBIAS     nfet_01v8      2     4     1   1
    MXTOPDIODE    pfet_01v8_lvt  1     2     1   1
    MXTOP         pfet_01v8_lvt  2     2     1   1
    MXTOPPULL     nfet_01v8      0.42  8     1   1
    MPULLUPRESET  pfet_01v8      4     4     1   2
    MSERVOPULL    pfet_01v8_lvt  2     0.35  1   1
    MSERVOSENSE   pfet_01v8_lvt  0.42  20    1   1
    MSERVOREF     nfet_01v8      0.42  8     1   1
    MSERVOREFLOW  nfet_01v8      0.42  8     1   1
    MSERVOLEAK    nfet_01v8      0.42  8     1   1
}
# Resistors: segment length and count; the segments are joined in series by metal1. An even
# count brings both ends of RF, RLOAD and RRELEASE to the top, beside the input pair.
set resistors {
    R3         {6     1}
    R4         {6     1}
    R6         {8     1}
    RF         {25    22}
    RLOAD      {25    2}
    RRELEASE   {25    16}
    RSINK      {4     1}
}
# MIM capacitors: side of the square, top plate net, bottom plate net. CRELEASE stands over
# its clamp; the others stand in the column.
set capacitors {
    CM1       67  Y             VOUT
    CM2       46  X             VOUT
    CF        30  GATE8         Z
    CRELEASE  16  RELEASE_GATE  VOUT
    CTOP      38  TOPERR        VSS
    CSINK     12  SINKGATE      VSS
    CSERVO    60  SERVOGATE     VSS
}
# Trunks: vertical metal3 in the left field, one a net, in this order from the left. Each group is a
# row of devices with a channel of horizontal metal2 tracks above and below, and metal1 stubs drop
# from each terminal onto its net's track. The MIM capacitors but CRELEASE stand in a column on
# the right.
set trunks {
    VSS VIN VOUT G PASS_GATE X Y Z GATE8 VBNA VBPA VBP SENSESOURCE LEAK LIMIT LIMSENSE TAIL
    DIODE1 INN INP TOPERR TOPCLAMP PULLUP SINKGATE LEAKP COPY SENSEREP TOPSWITCH XTOPBIAS XTOP SERVOGATE
}
set ports {VIN VSS INP INN G PASS_GATE VOUT VBP}

# grid and rules used below
set trunk_pitch  1.6
set trunk_width  0.8
set wide_trunk   2.0
set track_pitch  0.9
set track_width  0.4
set stub_width   0.23
set unit_gap     0.8
set row_x0       47.2

foreach {name dev w l nf units} $sizes {
    set size($name) [list $dev $w $l $nf $units]
    set placed($name) 0
}
proc dev {name} {lindex $::size($name) 0}
proc w   {name} {lindex $::size($name) 1}
proc l   {name} {lindex $::size($name) 2}
proc nf  {name} {lindex $::size($name) 3}

# drawing primitives
proc um {v} {format %.3fum [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
# a via1 from a vertical metal1 stub onto a horizontal metal2 track
proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.21}] [expr {$x + 0.15}] [expr {$y + 0.21}]
    via via1 $x $y
}
# a via2 from a horizontal metal2 track onto a vertical metal3 trunk
proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    via via2 $x $y 0.2
}
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# place one generated cell with its origin at x y (um)
proc place {inst device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $inst {*}$args
    set def [instance list celldef $inst]
    select cell $inst
    delete
    load mosilo_ea
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $inst
    select clear
}

# channels and tracks
# A channel is a band of horizontal metal2 tracks, one a net, numbered from its top.
proc channel {name ytop nets} {
    set k 0
    foreach net $nets {
        set ::track($name,$net) [expr {$ytop - 0.35 - $k * $::track_pitch}]
        incr k
    }
    return [expr {$ytop - 0.35 - ($k - 1) * $::track_pitch - 0.55}]
}
proc track_y {chan net} {
    if {![info exists ::track($chan,$net)]} {error "no track for $net in channel $chan"}
    return $::track($chan,$net)
}
# drop a metal1 stub from y0 onto the net's track, with a via
proc stub {x y0 chan net} {
    set yt [track_y $chan $net]
    vwire metal1 $x $y0 $yt $::stub_width
    via1 $x $yt
    lappend ::track_x($chan,$net) $x
}

# MOS devices
# Place a MOS unit with its diffusion edge on the gate side at y; dir 1 puts the gate contact
# on top, -1 below. x is the left edge of the diffusion. Returns the right edge.
proc mos {inst name x y dir} {
    set device [dev $name]; set w [w $name]; set l [l $name]; set nf [nf $name]
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    set n [string match nfet* $device]
    # The generator centres the cell on diffusion and gate contact together.
    set offset [expr {$n ? 0.155 : 0.18}]
    set gap [expr {$n ? 0.275 : 0.32}]
    set ox [expr {$x + $width / 2.0}]
    if {$dir > 0} {
        set oy [expr {$y - $w / 2.0 + $offset}]
        place $inst $device $ox $oy w $w l $l nf $nf guard 0 topc 1 botc 0
    } else {
        set oy [expr {$y + $w / 2.0 - $offset}]
        place $inst $device $ox $oy w $w l $l nf $nf guard 0 topc 0 botc 1
    }
    set ::geo($inst) [list $ox $y $dir $w $pitch $nf [expr {$y + $dir * $gap}]]
    incr ::placed($name)
    set ::right_edge [expr {max($::right_edge, $x + $width)}]
    return [expr {$x + $width}]
}
# x of source/drain strip i (0 at the left)
proc strip_x {inst i} {
    lassign $::geo($inst) ox y dir w pitch nf
    return [expr {$ox + ($i - $nf / 2.0) * $pitch}]
}
# join strips i0, i0+2, ... to a net's track in the channel on the far side from the gate
proc sd {inst i0 chan net} {
    lassign $::geo($inst) ox y dir w pitch nf
    set yfar [expr {$y - $dir * $w}]
    for {set i $i0} {$i <= $nf} {incr i 2} {
        stub [strip_x $inst $i] [expr {$yfar + $dir * 0.3}] $chan $net
    }
}
# join every gate of a unit with a bar over the contacts and take it to the net's track
proc gate {inst chan net} {
    lassign $::geo($inst) ox y dir w pitch nf yg
    set x1 [expr {$ox - ($nf - 1) * $pitch / 2.0 - 0.1}]
    set x2 [expr {$ox + ($nf - 1) * $pitch / 2.0 + 0.1}]
    hwire metal1 $x1 $x2 $yg 0.23
    stub [expr {($x1 + $x2) / 2.0}] $yg $chan $net
}

# resistors
# Place the segments of a resistor side by side, top contacts at y, from x; join them in
# series by metal1 and return the places of both free ends.
set res_pitch 1.5
proc resistor {name x ytop} {
    set l [lindex [dict get $::resistors $name] 0]
    set count [lindex [dict get $::resistors $name] 1]
    set oy [expr {$ytop - $l / 2.0 - 2.1}]
    set top [expr {$oy + $l / 2.0 + 1.0}]
    set bottom [expr {$oy - $l / 2.0 - 1.0}]
    for {set k 0} {$k < $count} {incr k} {
        set xk [expr {$x + $k * $::res_pitch}]
        place ${name}_$k res_high_po_0p35 $xk $oy l $l guard 0
        if {$k > 0} {
            set yj [expr {$k % 2 ? $bottom : $top}]
            hwire metal1 [expr {$xk - $::res_pitch - 0.125}] [expr {$xk + 0.125}] $yj 0.5
        }
    }
    set xlast [expr {$x + ($count - 1) * $::res_pitch}]
    set ::right_edge [expr {max($::right_edge, $xlast + 1.0)}]
    set ylast [expr {$count % 2 ? $bottom : $top}]
    return [list $x $top $xlast $ylast [expr {$xlast + 0.125}]]
}

# taps
# A tap strip of diffusion kind p or n over the rectangle; contacts run along its length.
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    rect $diff $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.12}]; set cy1 [expr {$y1 + 0.12}]
    set cx2 [expr {$x2 - 0.12}]; set cy2 [expr {$y2 - 0.12}]
    rect ${diff}cont $cx1 $cy1 $cx2 $cy2
    if {$x2 - $x1 > $y2 - $y1} {
        rect locali [expr {$cx1 - 0.08}] $cy1 [expr {$cx2 + 0.08}] $cy2
    } else {
        rect locali $cx1 [expr {$cy1 - 0.08}] $cx2 [expr {$cy2 + 0.08}]
    }
    rect viali $cx1 $cy1 $cx2 $cy2
    rect metal1 [expr {$cx1 - 0.06}] [expr {$cy1 - 0.06}] [expr {$cx2 + 0.06}] [expr {$cy2 + 0.06}]
}
# a horizontal tap strip centred on y
proc tap_row {kind x1 x2 y} {
    tap $kind $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
}

# a row of units in the given order, each wired gate, source, drain from the nets table onto the
# row's two channels; returns the right edge
proc unit_row {order nets x gy top bottom} {
    foreach name $order {
        set inst ${name}_$::placed($name)
        set x [expr {[mos $inst $name $x $gy 1] + $::unit_gap}]
        lassign [dict get $nets $name] g s d
        gate $inst $top $g
        sd $inst 0 $bottom $s
        sd $inst 1 $bottom $d
    }
    return $x
}

# close a PMOS row on VIN: its n-tap row, the tap's stub onto the channel and its n-well
proc close_vin_row {x tap_y gy chan tallest} {
    tap_row n [expr {$::row_x0 - 1.0}] $x $tap_y
    stub [expr {$::row_x0 - 0.6}] $tap_y $chan VIN
    lappend ::nwells [list [expr {$::row_x0 - 1.4}] [expr {$gy - [w $tallest] - 0.4}] [expr {$x + 0.4}] [expr {$tap_y + 0.5}]]
}

# a tap ring on the outline x1 y1 x2 y2 (outer edges)
proc tap_ring {kind x1 y1 x2 y2} {
    tap $kind $x1 [expr {$y2 - 0.41}] $x2 $y2
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.41}]
    tap $kind $x1 $y1 [expr {$x1 + 0.41}] $y2
    tap $kind [expr {$x2 - 0.41}] $y1 $x2 $y2
}

# trunks
# VSS and VIN are wide; the rest follow at the trunk pitch.
set trunk_x(VSS) 1.5
set trunk_x(VIN) 4.0
set k 0
foreach net [lrange $trunks 2 end] {
    set trunk_x($net) [expr {6.4 + $k * $trunk_pitch}]
    incr k
}
proc trunk_width {net} {expr {$net in {VSS VIN} ? $::wide_trunk : $::trunk_width}}

# draw every track, carrying it to its trunk where the net has one
proc draw_tracks {} {
    foreach key [array names ::track_x] {
        lassign [split $key ,] chan net
        set y $::track($chan,$net)
        set xs $::track_x($key)
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[info exists ::trunk_x($net)]} {
            set x1 [expr {min($x1, $::trunk_x($net))}]
            via2 $::trunk_x($net) $y
            lappend ::trunk_y($net) $y
        }
        hwire metal2 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y $::track_width
    }
}
proc draw_trunks {} {
    foreach net $::trunks {
        if {![info exists ::trunk_y($net)]} {error "trunk $net joins nothing"}
        set y1 [tcl::mathfunc::min {*}$::trunk_y($net)]
        set y2 [tcl::mathfunc::max {*}$::trunk_y($net)]
        vwire metal3 $::trunk_x($net) [expr {$y1 - 0.5}] [expr {$y2 + 0.5}] [trunk_width $net]
    }
}
# take a trunk to x2 on metal4 at y
proc metal4_from_trunk {net y x2} {
    via via3 $::trunk_x($net) $y 0.2
    lappend ::trunk_y($net) $y
    hwire metal4 [expr {$::trunk_x($net) - 0.4}] $x2 $y 1.0
}

# ports
proc port_label {net x1 y1 x2 y2 layer} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make
}

# start
drc off
snap internal
load mosilo_ea
puts "layout: mosilo_ea"

set y 0.0
set nwells {}
set right_edge 0.0

# group: input pair
# Row ABBA over row BAAB, four units of M1 (A) and M2 (B), a dummy at each end of each row,
# in one n-well tied to VIN by its ring.
puts "layout: input pair"
# Space the units at two strip pitches and shift the lower row by half a strip pitch, so that the
# stubs of both rows alternate across the shared channel, 0.77 um apart at L 1.25 um.
set strip_pitch [expr {[l M1] + 0.29}]
set unit_pitch [expr {max(2.0 * $strip_pitch, [nf M1] * $strip_pitch + 0.29 + $unit_gap)}]
set pair_x1 $row_x0
set pair_shift [expr {$strip_pitch / 2.0}]
set pair_x2 [expr {$row_x0 + 1.4 + 6 * $unit_pitch + $pair_shift - $unit_gap + 1.4}]
set ring_top $y
set y [channel pair_top [expr {$y - 0.8}] {INN INP}]
set top_gate [expr {$y - 0.6}]
set y [channel pair_mid [expr {$top_gate - [w M1] - 0.5}] {TAIL DIODE1 Y VIN}]
set bottom_gate [expr {$y - 0.5 - [w M1]}]
set y [channel pair_bottom [expr {$bottom_gate - 0.6}] {INP INN}]
set ring_bottom [expr {$y - 0.3}]
tap_ring n $pair_x1 $ring_bottom $pair_x2 $ring_top
lappend nwells [list [expr {$pair_x1 - 0.3}] [expr {$ring_bottom - 0.3}] \
    [expr {$pair_x2 + 0.3}] [expr {$ring_top + 0.3}]]
set x [expr {$pair_x1 + 1.4}]
set k 0
foreach top {D A B B A D} bottom {D B A A B D} {
    foreach which [list $top $bottom] row {top bottom} yg [list $top_gate $bottom_gate] \
            dir {1 -1} gchan {pair_top pair_bottom} {
        set inst PAIR_${row}_$k
        mos $inst [dict get {A M1 B M2 D MPAIRDUMMY} $which] \
            [expr {$dir > 0 ? $x : $x + $pair_shift}] $yg $dir
        switch $which {
            A {gate $inst $gchan INN; sd $inst 0 pair_mid TAIL; sd $inst 1 pair_mid DIODE1}
            B {gate $inst $gchan INP; sd $inst 0 pair_mid TAIL; sd $inst 1 pair_mid Y}
            D {
                # Tie a dummy's gate, source and drain to the well's VIN, so that LVS drops it.
                lassign $geo($inst) ox - - - - - yg2
                hwire metal1 [expr {$ox - 0.9}] [expr {$ox + 0.9}] $yg2 0.23
                vwire metal1 $ox $yg2 [expr {$dir > 0 ? $ring_top - 0.2 : $ring_bottom + 0.2}] $stub_width
                sd $inst 0 pair_mid VIN; sd $inst 1 pair_mid VIN
            }
        }
    }
    set x [expr {$x + $unit_pitch}]
    incr k
}
# Tie the ring to VIN from its left side.
stub [expr {$pair_x1 + 0.205}] [track_y pair_mid VIN] pair_mid VIN

# group: RC network and load
# RF and RLOAD as straight segments in series, in the pair's band to its right, with their
# channel above the pair's ring.
puts "layout: RF, RLOAD"
channel res_top [expr {$ring_top + 5.8}] {GATE8 VBNA VOUT VSS}
set x [expr {$pair_x2 + 3.0}]
foreach name {RF RLOAD} start {GATE8 VOUT} end {VBNA VSS} {
    lassign [resistor $name $x [expr {$ring_top - 0.2}]] xt yt xb yb xr
    if {$yb != $yt} {error "$name needs an even count of segments"}
    stub $xt $yt res_top $start
    stub $xb $yb res_top $end
    set x [expr {$xr + 2.0}]
}

# group: release clamp
# RRELEASE and MRELEASE side by side in the same band, with CRELEASE over both, so that
# RELEASE_GATE stays local and needs no trunk: metal1 from RRELEASE's right end down to
# MRELEASE's gates, and a via stack from that wire into CRELEASE's top plate. MRELEASE has its
# gates below, so that its sources and drains reach the channel above; a p tap stands at its
# right. Draw MRELEASE's four fingers as one-finger units: at L 0.15 the generator puts the gate
# contacts of a multi-finger device on both sides, which leaves no room for the stubs.
puts "layout: release clamp"
set res_top_y [expr {$ring_top - 0.2}]
lassign [resistor RRELEASE $x $res_top_y] xt yt xb yb xr
if {$yb != $yt} {error "RRELEASE needs an even count of segments"}
stub $xt $yt res_top VSS
set gate_x [expr {$xr + 0.6}]
set release_x [expr {$xr + 1.4}]
set release_y [expr {$ring_top - 0.5 - [w MRELEASE]}]
set x $release_x
for {set k 0} {$k < [lindex $size(MRELEASE) 4]} {incr k} {
    set release_right [mos MRELEASE_$k MRELEASE $x $release_y -1]
    sd MRELEASE_$k 0 res_top VSS
    sd MRELEASE_$k 1 res_top VOUT
    set x [expr {$release_right + $unit_gap}]
}
# join the gates to RRELEASE's end
lassign $geo(MRELEASE_[expr {$k - 1}]) ox - - - - - release_gate_y
hwire metal1 $gate_x [expr {$ox + 0.1}] $release_gate_y 0.23
vwire metal1 $gate_x [expr {$release_gate_y - 0.115}] [expr {$yb + 0.115}] $stub_width
hwire metal1 $xb $gate_x $yb 0.23
# tap
set tap_x1 [expr {$release_right + 0.5}]
tap p $tap_x1 $release_y [expr {$tap_x1 + 0.41}] [expr {$ring_top - 0.5}]
stub [expr {$tap_x1 + 0.205}] [expr {$ring_top - 0.6}] res_top VSS
# capacitor
# Its right edge meets the tap's and its top stays within the channel's band. The via stack to
# its top plate sits 2.14 um below the plate, which keeps the stack's metal3 1.34 um from the
# MIM layer (capm.11) and its metal4 clear of CM1's top feed, which passes below.
set release_side [lindex $capacitors [expr {[lsearch -exact $capacitors CRELEASE] + 1}]]
set half [expr {$release_side / 2.0}]
set release_cap_right [expr {$tap_x1 + 0.41}]
set ox [expr {$release_cap_right - $half - 0.93}]
set oy [expr {$ring_top + 4.0 - $half}]
place CRELEASE cap_mim_m3_1 $ox $oy w $release_side l $release_side
# top plate: a via stack below the plate on the gate's wire, then metal4 up into it
set stack_y [expr {$oy - $half - 2.14}]
via1 $gate_x $stack_y
via2 $gate_x $stack_y
rect metal3 [expr {$gate_x - 0.4}] [expr {$stack_y - 0.4}] [expr {$gate_x + 0.4}] [expr {$stack_y + 0.4}]
via via3 $gate_x $stack_y 0.2
vwire metal4 $gate_x [expr {$stack_y - 0.5}] [expr {$oy - $half + 1.0}] 1.0
# bottom plate: metal3 from a via on the VOUT track into the plate's left edge
set yv [track_y res_top VOUT]
set xv [expr {$ox - $half - 0.93 - 0.8}]
via2 $xv $yv
hwire metal3 [expr {$xv - 0.4}] [expr {$ox - $half - 0.43}] $yv 0.8
set y [expr {$ring_bottom - 2.5}]

# group: tail source and first PMOS mirror
# MTAIL with MLOCALP between its halves; M5 and M7 as ABBA. One n-well on VIN.
puts "layout: tail and PMOS mirror"
set tap_y $y
set y [channel pmos1_top [expr {$y - 0.6}] {VIN VBPA Z}]
set gy [expr {$y - 0.6}]
set next_y [channel pmos1_bottom [expr {$gy - [w MTAIL] - 0.5}] {VIN TAIL VBPA Z X}]
set x $row_x0
foreach inst {MTAIL_0 MLOCALP_0 MTAIL_1} name {MTAIL MLOCALP MTAIL} {
    set x [expr {[mos $inst $name $x $gy 1] + $unit_gap}]
    gate $inst pmos1_top VBPA
    sd $inst 0 pmos1_bottom VIN
    sd $inst 1 pmos1_bottom [expr {$name eq "MTAIL" ? "TAIL" : "VBPA"}]
}
set x [expr {$x + 1.0}]
foreach inst {M5_0 M7_0 M7_1 M5_1} name {M5 M7 M7 M5} {
    set x [expr {[mos $inst $name $x $gy 1] + $unit_gap}]
    gate $inst pmos1_top Z
    sd $inst 0 pmos1_bottom VIN
    sd $inst 1 pmos1_bottom [expr {$name eq "M5" ? "Z" : "X"}]
}
close_vin_row $x $tap_y $gy pmos1_top MTAIL
set y [expr {$next_y - 1.5}]

# group: VBP copies
# MCOPYP, then MFOLLOWSOURCE in four blocks with MLIMIT's five units between them, three in the
# middle. One n-well on VIN.
puts "layout: VBP copies"
set tap_y $y
set y [channel pmos2_top [expr {$y - 0.6}] {VIN VBP}]
set gy [expr {$y - 0.6}]
set next_y [channel pmos2_bottom [expr {$gy - [w MFOLLOWSOURCE] - 0.5}] {VIN G SENSESOURCE VBNA}]
set x $row_x0
set drains {MFOLLOWSOURCE G MLIMIT SENSESOURCE MCOPYP VBNA}
foreach name {MCOPYP MFOLLOWSOURCE MLIMIT MFOLLOWSOURCE MLIMIT MLIMIT MLIMIT MFOLLOWSOURCE MLIMIT MFOLLOWSOURCE} {
    set inst ${name}_$placed($name)
    set x [expr {[mos $inst $name $x $gy 1] + $unit_gap}]
    gate $inst pmos2_top VBP
    sd $inst 0 pmos2_bottom VIN
    sd $inst 1 pmos2_bottom [dict get $drains $name]
}
close_vin_row $x $tap_y $gy pmos2_top MFOLLOWSOURCE
set y [expr {$next_y - 1.5}]

# group: clamp source, limit reference, clamp and limit sense
# MCLAMPSOURCE in four blocks with MLIMITREF's five units between them, three in the middle, as
# in the row above; then MCLAMP and MLIMITSENSE. One n-well on VIN.
puts "layout: clamp, limit reference and limit sense"
set tap_y $y
set y [channel pmos3_top [expr {$y - 0.6}] {VIN VBP LIMIT PASS_GATE}]
set gy [expr {$y - 0.6}]
set next_y [channel pmos3_bottom [expr {$gy - [w MCLAMPSOURCE] - 0.5}] \
    {VIN CLAMPSOURCE X LIMSENSE LIMIT}]
set x $row_x0
set nets {
    MCLAMPSOURCE {VBP VIN CLAMPSOURCE}
    MLIMITREF    {VBP VIN LIMIT}
    MCLAMP       {LIMIT CLAMPSOURCE X}
    MLIMITSENSE  {PASS_GATE VIN LIMSENSE}
}
set x [unit_row {MCLAMPSOURCE MLIMITREF MCLAMPSOURCE MLIMITREF MLIMITREF MLIMITREF MCLAMPSOURCE
        MLIMITREF MCLAMPSOURCE MCLAMP MLIMITSENSE} $nets $x $gy pmos3_top pmos3_bottom]
close_vin_row $x $tap_y $gy pmos3_top MCLAMPSOURCE
set y [expr {$next_y - 1.5}]

# group: gate pull-up, its X-top gate and servo, and the leakage sink's PMOS mirror
# MTOPSENSE, one unit of M5's on Z; MPULLUPDIODE and MPULLUP's four blocks with MPULLUPRESET's two
# units; MXTOPDIODE and MXTOP; MSERVOPULL and MSERVOSENSE; MLEAKPDIODE and MLEAKPMIRROR. One n-well on VIN.
puts "layout: gate pull-up"
set tap_y $y
set y [channel pmos4_top [expr {$y - 0.6}] {VIN Z PULLUP LEAKP VBP XTOPBIAS}]
set gy [expr {$y - 0.6}]
set next_y [channel pmos4_bottom [expr {$gy - [w MTOPSENSE] - 0.5}] \
    {VIN TOPSWITCH PULLUP G LEAKP SINKGATE XTOPBIAS X XTOP SERVOMID SERVOGATE}]
set x $row_x0
set nets {
    MTOPSENSE    {Z VIN TOPSWITCH}
    MPULLUPDIODE {PULLUP VIN PULLUP}
    MPULLUP      {PULLUP VIN G}
    MPULLUPRESET {VBP VIN PULLUP}
    MXTOPDIODE   {XTOPBIAS VIN XTOPBIAS}
    MXTOP        {XTOPBIAS X XTOP}
    MSERVOPULL   {PULLUP VIN SERVOMID}
    MSERVOSENSE  {Z SERVOMID SERVOGATE}
    MLEAKPDIODE  {LEAKP VIN LEAKP}
    MLEAKPMIRROR {LEAKP VIN SINKGATE}
}
set x [unit_row {MTOPSENSE MPULLUPDIODE MPULLUP MPULLUP MPULLUPRESET MPULLUPRESET MPULLUP MPULLUP
        MXTOPDIODE MXTOP MSERVOPULL MSERVOSENSE MLEAKPDIODE MLEAKPMIRROR} $nets $x $gy pmos4_top pmos4_bottom]
close_vin_row $x $tap_y $gy pmos4_top MTOPSENSE
set y [expr {$next_y - 1.5}]

# group: NMOS mirror, stage 2 and local bias
# M3 and M4 as ABBA between dummies, beside their source resistors R3 and R4; M6 beside R6; M8;
# MLOCALN and MCOPYN as ABA. The substrate tap above the row is VSS; the resistors' tops and the
# dummies' gates reach it directly.
puts "layout: NMOS mirror, stage 2, local bias"
set tap_y $y
set y [channel nmos1_top [expr {$y - 0.6}] {DIODE1 Y GATE8 VBNA}]
set gy [expr {$y - 0.6}]
set next_y [channel nmos1_bottom [expr {$gy - [w M6] - 0.5}] \
    {SOURCE3 SOURCE4 DIODE1 Y SOURCE6 Z X VSS VBNA VBPA}]
set x $row_x0
foreach inst {MMIRRORDUMMY_0 M3_0 M4_0 M4_1 M3_1 MMIRRORDUMMY_1} \
        name {MMIRRORDUMMY M3 M4 M4 M3 MMIRRORDUMMY} {
    set x [expr {[mos $inst $name $x $gy 1] + $unit_gap}]
    if {$name eq "MMIRRORDUMMY"} {
        lassign $geo($inst) ox - - - - - yg
        hwire metal1 [expr {$ox - 1.9}] [expr {$ox + 1.9}] $yg 0.23
        vwire metal1 $ox $yg [expr {$tap_y - 0.1}] $stub_width
        sd $inst 0 nmos1_bottom VSS; sd $inst 1 nmos1_bottom VSS
        continue
    }
    gate $inst nmos1_top DIODE1
    sd $inst 0 nmos1_bottom [expr {$name eq "M3" ? "SOURCE3" : "SOURCE4"}]
    sd $inst 1 nmos1_bottom [expr {$name eq "M3" ? "DIODE1" : "Y"}]
}
foreach name {R3 R4 R6} source {SOURCE3 SOURCE4 SOURCE6} {
    if {$name eq "R6"} {
        set x [expr {[mos M6_0 M6 $x $gy 1] + $unit_gap}]
        gate M6_0 nmos1_top Y
        sd M6_0 0 nmos1_bottom SOURCE6; sd M6_0 1 nmos1_bottom Z
    }
    lassign [resistor $name [expr {$x + 0.4}] [expr {$gy + 0.2}]] xt yt xb yb
    vwire metal1 $xt $yt [expr {$tap_y - 0.1}] $stub_width
    stub $xb $yb nmos1_bottom $source
    set x [expr {$x + 0.4 + $res_pitch}]
}
set x [expr {[mos M8_0 M8 $x $gy 1] + $unit_gap}]
gate M8_0 nmos1_top GATE8
sd M8_0 0 nmos1_bottom VSS; sd M8_0 1 nmos1_bottom X
foreach inst {MLOCALN_0 MCOPYN_0 MLOCALN_1} name {MLOCALN MCOPYN MLOCALN} {
    set x [expr {[mos $inst $name $x $gy 1] + $unit_gap}]
    gate $inst nmos1_top VBNA
    sd $inst 0 nmos1_bottom VSS
    sd $inst 1 nmos1_bottom [expr {$name eq "MLOCALN" ? "VBNA" : "VBPA"}]
}
tap_row p [expr {$row_x0 - 1.0}] $x $tap_y
stub [expr {$row_x0 - 0.6}] $tap_y nmos1_bottom VSS
set nmos1_end $x
set y [expr {$next_y - 1.0}]

# group: limit mirror, gate pull-up drive and leakage sink
# The limit mirror's pair; MTOPREF and MTOPLIMIT on VBNA, MTOPDRIVE and the clamp diodes of TOPERR; the
# mirrors of the leakage sink's comparator and of the sense replica; MLEAKSINK; the X-top gate's switch,
# bias and pull-down; the servo's reference stack and its leak into LEAKP; RSINK at the end.
puts "layout: limit mirror, pull-up drive, leakage sink"
set tap_y $y
set y [channel nmos2_top [expr {$y - 0.6}] {LIMSENSE VBNA TOPERR TOPCLAMP COPY LEAK SENSEREP SINKGATE VSS XTOP SERVOGATE}]
set gy [expr {$y - 0.6}]
set nets {
    MLIMITDIODE    {LIMSENSE VSS LIMSENSE}
    MLIMITMIRROR   {LIMSENSE VSS LIMIT}
    MTOPREF        {VBNA VSS TOPERR}
    MTOPLIMIT      {VBNA VSS TOPLIMIT}
    MTOPDRIVE      {TOPERR TOPLIMIT PULLUP}
    MTOPCLAMP1     {TOPERR TOPCLAMP TOPERR}
    MTOPCLAMP2     {TOPCLAMP VSS TOPCLAMP}
    MCOPYDIODE     {COPY VSS COPY}
    MCOPYMIRROR    {COPY VSS SINKGATE}
    MLEAKDIODE     {LEAK VSS LEAK}
    MLEAKMIRROR    {LEAK VSS LEAKP}
    MSENSEREPDIODE {SENSEREP VSS SENSEREP}
    MSENSEREPSINK  {SENSEREP VSS VBNA}
    MLEAKSINK      {SINKGATE SINKSOURCE VOUT}
    MTOPSWITCH     {XTOP TOPERR TOPSWITCH}
    MXTOPBIAS      {VBNA VSS XTOPBIAS}
    MXTOPPULL      {VBNA VSS XTOP}
    MSERVOREF      {VBNA SERVOREFMID SERVOGATE}
    MSERVOREFLOW   {VBNA VSS SERVOREFMID}
    MSERVOLEAK     {SERVOGATE VSS LEAKP}
}
set tallest 0
foreach {name -} $nets {set tallest [expr {max($tallest, [w $name])}]}
set next_y [channel nmos2_bottom [expr {$gy - $tallest - 0.5}] \
    {VSS VOUT LIMSENSE LIMIT TOPERR TOPCLAMP TOPLIMIT PULLUP COPY SINKGATE LEAK LEAKP SENSEREP VBNA SINKSOURCE
     TOPSWITCH XTOPBIAS XTOP SERVOREFMID SERVOGATE}]
set x $row_x0
set x [unit_row {MLIMITDIODE MLIMITMIRROR MTOPREF MTOPREF MTOPLIMIT MTOPLIMIT MTOPLIMIT
        MTOPLIMIT MTOPLIMIT MTOPLIMIT MTOPDRIVE MTOPCLAMP1 MTOPCLAMP2 MCOPYDIODE MCOPYMIRROR MLEAKDIODE
        MLEAKMIRROR MSENSEREPDIODE MSENSEREPSINK MLEAKSINK MTOPSWITCH MXTOPBIAS MXTOPPULL MSERVOREF
        MSERVOREFLOW MSERVOLEAK} $nets $x $gy nmos2_top nmos2_bottom]
# RSINK: its top end on the tap (VSS), its lower end on SINKSOURCE
lassign [resistor RSINK [expr {$x + 0.4}] [expr {$gy + 0.2}]] xt yt xb yb
vwire metal1 $xt $yt [expr {$tap_y - 0.1}] $stub_width
stub $xb $yb nmos2_bottom SINKSOURCE
set x [expr {$x + 0.4 + $res_pitch}]
# Run the tap under the whole row above, so that M6's lower edge stays within the latch-up
# distance of a tap.
tap_row p [expr {$row_x0 - 1.0}] [expr {max($x, $nmos1_end)}] $tap_y
stub [expr {$row_x0 - 0.6}] $tap_y nmos2_bottom VSS
set y [expr {$next_y - 1.5}]

# group: NMOS leakage of the leakage sink
# MNLEAK's one-finger units at L 0.15 in a short row of their own, whose narrow channels keep
# their far ends within the latch-up distance of the tap above. Gates, sources and body are VSS.
puts "layout: NMOS leakage"
set tap_y $y
set y [channel nmos3_top [expr {$y - 0.6}] {VSS}]
set gy [expr {$y - 0.6}]
set next_y [channel nmos3_bottom [expr {$gy - [w MNLEAK] - 0.5}] {VSS LEAKP}]
set x $row_x0
for {set k 0} {$k < [lindex $size(MNLEAK) 4]} {incr k} {
    set inst MNLEAK_$k
    set x [expr {[mos $inst MNLEAK $x $gy 1] + $unit_gap}]
    gate $inst nmos3_top VSS
    sd $inst 0 nmos3_bottom VSS
    sd $inst 1 nmos3_bottom LEAKP
}
tap_row p [expr {$row_x0 - 1.0}] $x $tap_y
stub [expr {$row_x0 - 0.6}] $tap_y nmos3_bottom VSS
set y [expr {$next_y - 1.5}]

# group: follower, sense, sense replica and the leakage sink's copies
# An n-well for each device, with its tap above and at its sides: M9's on G, MSENSE's on SENSESOURCE,
# the others on VIN. The side taps keep M9's far end within the latch-up distance of a tap.
puts "layout: follower, sense, replicas"
set tap_y $y
set y [channel follow_top [expr {$y - 0.6}] {X G PASS_GATE SENSESOURCE VIN}]
set gy [expr {$y - 0.6}]
set next_y [channel follow_bottom [expr {$gy - [w M9] - 0.5}] {VSS G VBNA SENSESOURCE LEAK VIN SENSEREP COPY}]
set x $row_x0
foreach inst {M9_0 MSENSE_0 MSENSEREP_0 MGATECOPY_0 MREPLICA_0} name {M9 MSENSE MSENSEREP MGATECOPY MREPLICA} \
        well_net {G SENSESOURCE VIN VIN VIN} {
    set x1 $x
    set x2 [expr {[mos $inst $name [expr {$x + 1.0}] $gy 1] + 1.0}]
    tap_row n $x1 $x2 $tap_y
    set tap_bottom [expr {$gy - [w $name]}]
    tap n $x1 $tap_bottom [expr {$x1 + 0.41}] [expr {$tap_y + 0.205}]
    tap n [expr {$x2 - 0.41}] $tap_bottom $x2 [expr {$tap_y + 0.205}]
    stub [expr {$x1 + 0.4}] $tap_y follow_top $well_net
    lappend nwells [list [expr {$x1 - 0.4}] [expr {$gy - [w $name] - 0.4}] [expr {$x2 + 0.4}] [expr {$tap_y + 0.5}]]
    set x [expr {$x2 + 2.2}]
}
gate M9_0 follow_top X
sd M9_0 0 follow_bottom G; sd M9_0 1 follow_bottom VSS
gate MSENSE_0 follow_top PASS_GATE
sd MSENSE_0 0 follow_bottom SENSESOURCE; sd MSENSE_0 1 follow_bottom VBNA
gate MSENSEREP_0 follow_top VIN
sd MSENSEREP_0 0 follow_bottom VIN; sd MSENSEREP_0 1 follow_bottom SENSEREP
gate MGATECOPY_0 follow_top PASS_GATE
sd MGATECOPY_0 0 follow_bottom VIN; sd MGATECOPY_0 1 follow_bottom COPY
gate MREPLICA_0 follow_top VIN
sd MREPLICA_0 0 follow_bottom VIN; sd MREPLICA_0 1 follow_bottom LEAK
set y [expr {$next_y - 1.0}]

# check the table
foreach name [array names placed] {
    if {$placed($name) != [lindex $size($name) 4]} {
        error "$name: $placed($name) units drawn, the table says [lindex $size($name) 4]"
    }
}

# wells
foreach well $nwells {
    rect nwell {*}$well
}

# capacitors
# The generator puts the top plate on metal4 and the bottom plate's metal3 at its side.
puts "layout: capacitors"
# Keep the column clear of CRELEASE.
set cap_x [expr {max($right_edge + 6.0, $release_cap_right + 2.0)}]
set cy -1.0
foreach {name side top bottom} $capacitors {
    if {$name eq "CRELEASE"} continue
    set half [expr {$side / 2.0}]
    set ox [expr {$cap_x + $half + 0.93}]
    set oy [expr {$cy - $half - 0.2}]
    # Raise the generator's 30 um limit on a side, so that each capacitor is one device as in
    # the schematic.
    place $name cap_mim_m3_1 $ox $oy w $side l $side wmax $side lmax $side
    # top plate: metal4 into the plate from the left
    metal4_from_trunk $top [expr {$oy + $half / 2.0}] [expr {$ox - $half + 2.0}]
    # bottom plate: metal4 to a via just left of the plate, then metal3 onto it
    set xv [expr {$cap_x - 2.0}]
    set yb [expr {$oy - $half / 2.0}]
    metal4_from_trunk $bottom $yb $xv
    via via3 $xv $yb 0.2
    hwire metal4 [expr {$xv - 0.4}] [expr {$xv + 0.4}] $yb 1.0
    hwire metal3 [expr {$xv - 0.4}] [expr {$cap_x + 0.5}] $yb 1.0
    set cy [expr {$oy - $half - 0.2 - 4.0}]
}

# wiring
puts "layout: tracks and trunks"
draw_tracks
draw_trunks

# ports
foreach net $ports {
    set xw [expr {[trunk_width $net] / 2.0 - 0.1}]
    set y2 [expr {[tcl::mathfunc::max {*}$trunk_y($net)] + 0.5}]
    port_label $net [expr {$trunk_x($net) - $xw}] [expr {$y2 - 1.0}] [expr {$trunk_x($net) + $xw}] [expr {$y2 - 0.2}] metal3
}

# check and write
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "layout: Magic DRC errors: $errors"
foreach {why boxes} [drc listall why] {
    puts "layout:   $why: [llength $boxes] at [lrange $boxes 0 2]"
}
select top cell
lassign [box values] x1 y1 x2 y2
set width [expr {($x2 - $x1) * 0.005}]
set height [expr {($y2 - $y1) * 0.005}]
puts [format "layout: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
writeall force
gds write mosilo_ea.gds
puts "layout: wrote mosilo_ea.gds"
if {$errors > 0} {
    puts "layout: failed, Magic DRC found $errors errors"
    exit 1
}
puts "layout: done"
quit -noprompt
