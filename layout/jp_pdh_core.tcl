# Peak detect and hold core

set top jp_pdh_core
set out build/layout

# Devices: kind (without sky130_fd_pr__), total W and L in um, fingers, drain gate source body
set devices {
    XMPB   pfet_01v8_lvt  80    1     4  IB     IB     VDDA   VDDA
    XMPT   pfet_01v8_lvt  320   1    16  TAIL   IB     VDDA   VDDA
    XMPBX  pfet_01v8      0.42  1     1  IB     PDB    VDDA   VDDA
    XMSWA  pfet_01v8_lvt  40    1     4  CSA    STEERA TAIL   VDDA
    XMSWB  pfet_01v8_lvt  40    1     4  CSB    STEERB TAIL   VDDA
    XMA1   pfet_01v8_lvt  200   4     8  N1     CH     CSA    VDDA
    XMA2   pfet_01v8_lvt  200   4     8  O      INN    CSA    VDDA
    XMB1   pfet_01v8_lvt  20    1     2  N1     VSSA   CSB    CSB
    XMB2   pfet_01v8_lvt  20    1     2  O      VDDA   CSB    CSB
    XMN1   nfet_01v8_lvt  64    4     4  N1     N1     VSSA   VSSA
    XMN4   nfet_01v8_lvt  64    4     4  O      N1     VSSA   VSSA
    XTSGN  nfet_01v8      1     0.15  1  O      TRKD   SG     VSSA
    XTSGP  pfet_01v8_lvt  2     0.35  1  O      TRKDB  SG     VDDA
    XMOP   nfet_01v8      1     0.15  1  O      CLEAR  VSSA   VSSA
    XTOUTN nfet_01v8      4     0.15  1  O      FOL    OUT    VSSA
    XTOUTP pfet_01v8_lvt  8     0.35  1  O      TRK    OUT    VDDA
    XTINPN nfet_01v8      1     0.15  1  INP    OPEN   INN    VSSA
    XTINPP pfet_01v8_lvt  2     0.35  1  INP    OPENB  INN    VDDA
    XTINON nfet_01v8      4     0.15  1  OUT    OPENB  INN    VSSA
    XTINOP pfet_01v8_lvt  8     0.35  1  OUT    OPEN   INN    VDDA
    XMD    nfet_01v8_lvt  3     2     1  SG     SG     VSSA   VSSA
    XMS1   nfet_01v8_lvt  1     2     1  CH     SG     MID    VSSA
    XMS2   nfet_01v8      1     0.5   1  MID    SINKON VSSA   VSSA
    XTMIDN nfet_01v8      1     0.15  1  MID    FOL    OUT    VSSA
    XTMIDP pfet_01v8_lvt  2     0.35  1  MID    TRK    OUT    VDDA
    XMSG   nfet_01v8      1     0.15  1  SG     KILL   VSSA   VSSA
    XMSGP  nfet_01v8      1     8     1  SG     ARMN   VSSA   VSSA
    XTR1N  nfet_01v8      4     0.15  1  CH     RSW    RMID   VSSA
    XTR1P  pfet_01v8_lvt  6     0.35  1  CH     RSWB   RMID   VDDA
    XTR2N  nfet_01v8      4     0.15  1  RMID   HOLDB  INP    VSSA
    XTR2P  pfet_01v8_lvt  6     0.35  1  RMID   HOLD   INP    VDDA
    XTRGN  nfet_01v8      1     0.15  1  RMID   GUARD  OUT    VSSA
    XTRGP  pfet_01v8_lvt  2     0.35  1  RMID   GUARDB OUT    VDDA
    XMCR   nfet_01v8_lvt  8     0.5   1  X      SG     VSSA   VSSA
    XMCL   pfet_01v8_lvt  1.26  2.6   1  X      IB     VDDA   VDDA
    XMCX   pfet_01v8      0.42  1     1  X      PDB    VDDA   VDDA
    XIC1N  nfet_01v8      0.42  0.5   1  XB     X      VSSA   VSSA
    XIC1P  pfet_01v8      1     0.5   1  XB     X      VDDA   VDDA
    XMPA   pfet_01v8_lvt  4.6   5     1  ARMN   IB     VDDA   VDDA
    XMNAD  nfet_01v8      4     8     1  ARMN   ARMN   VSSA   VSSA
    XMNA   nfet_01v8      3.6   8     1  ANODE  ARMN   VSSA   VSSA
    XMNAS  nfet_01v8      0.42  0.5   1  CH     ARM    ANODE  VSSA
    XMPP   pfet_01v8_lvt  2.8   5     1  PNODE  IB     VDDA   VDDA
    XMPPS  pfet_01v8_hvt  0.42  1     1  CH     PUSHB  PNODE  VDDA
}

# Resistors: kind, W, L in um, segments, ends and body
set resistors {
    XRDL   res_high_po_0p35  0.35  180  10  TRKR  TRK  VSSA
}

# MIM capacitors in the left column: W, L, top plate, bottom plate, and the row (or between rows) they face
set capacitors {
    XCDL   17.3  17.3  TRKR  VSSA  0
    XCH    33.5  33.5  CH    VSSA  4.5
}

# Standard cells, placed in one row in this order: cell (without sky130_fd_sc_hd__), pin nets
set cells {
    XUPD     inv_1    {A PD Y PDB}
    XUTRK    nor2_1   {A HOLD B RESET Y TRK}
    XUFOL    inv_1    {A TRK Y FOL}
    XUSELB   nor3_1   {A GATE B HOLD C RESET Y SELB}
    XUSELA   inv_1    {A SELB Y SELA}
    XUHOLDB  inv_1    {A HOLD Y HOLDB}
    XUGRD    nor2_1   {A HOLDB B RESET Y GUARD}
    XUGRDB   inv_1    {A GUARD Y GUARDB}
    XUGATEB  inv_1    {A GATE Y GATEB}
    XUOPEN   nor2_1   {A GATEB B FOL Y OPEN}
    XUOPENB  inv_1    {A OPEN Y OPENB}
    XUKILL   nand2_1  {A TRKD B PDB Y KILL}
    XUTRKRB  inv_1    {A TRKR Y TRKRB}
    XUTRKD   nor3_1   {A HOLD B RESET C TRKRB Y TRKD}
    XUTRKDB  inv_1    {A TRKD Y TRKDB}
    XUCLEAR  nor2_1   {A FOL B TRKD Y CLEAR}
    XURLS    nor2_1   {A HOLD B TRKD Y RLS}
    XURSWB   nor2_1   {A RESET B RLS Y RSWB}
    XURSW    inv_1    {A RSWB Y RSW}
    XUSTEERA nand2_1  {A SELA B PDB Y STEERA}
    XUSTEERB nand2_1  {A SELB B PDB Y STEERB}
    XUPEAK   inv_1    {A XB Y PEAK}
    XUSINK   o21a_1   {A1 XB A2 PUSH B1 TRK X SINKON}
    XUARMQ   nor2_1   {A RESET B ARMQB Y ARMQ}
    XUARMQB  nor2_1   {A ARM B ARMQ Y ARMQB}
    XUPUSH   and2_1   {A TRK B ARMQB X PUSH}
    XUPUSHB  inv_1    {A PUSH Y PUSHB}
}
set taps_every 8

# Rows from the bottom up, each one or more groups from the left: ring net, fingers (D is a dummy)
set rows {
    {VSSA {D XMN1 XMN4 XMN4 XMN1 D}  CSB {XMB1 XMB2 XMB2 XMB1}}
    {VSSA {D XMN4 XMN1 XMN1 XMN4 D}  VSSA {D XMNAD XMNAS XMNA D}}
    {VSSA {XRDL XTR1N XTR2N XTRGN XTINPN XTINON XTOUTN XMOP XTMIDN XMS2 XMSGP XMSG XMD XMS1 XTSGN XMCR XIC1N}  VDDA {XMCL XMCX XIC1P XTSGP}}
    {VDDA {XTR1P XTR2P XTRGP XTINPP XTINOP XTOUTP XTMIDP XMPBX XMPA XMPPS XMPP}  cells {}}
    {VDDA {D XMSWA XMSWB XMSWB XMSWA D}  VDDA {D XMA1 XMA2 XMA2 XMA1 XMA1 XMA2 XMA2 XMA1 D}  VDDA {D XMPT XMPT XMPB XMPT XMPT XMPT XMPT XMPB XMPT XMPT D}}
    {VDDA {D XMSWB XMSWA XMSWA XMSWB D}  VDDA {D XMA2 XMA1 XMA1 XMA2 XMA2 XMA1 XMA1 XMA2 D}  VDDA {D XMPT XMPT XMPB XMPT XMPT XMPT XMPT XMPB XMPT XMPT D}}
}

set ports {VDDA VSSA INP OUT GATE HOLD RESET ARM PEAK PD IB}

# Band of vertical wires from the left: the bottom plates' net first, then the hold node shielded by a supply
set spine_order {VSSA CH VDDA TRKR}
set shielded CH

# No vertical wire of a logic net crosses the rows of these devices
set quiet {XMA1|XMA2}

# Spacing in um
set finger_gap 0.35
set group_gap 2.5
set resistor_gap 0.6
set margin 0.6
set clearance 0.8
set track_pitch 0.5
set track_group_gap 0.4
set spine_pitch 0.8

# Extraction counts each bend of a snake resistor this much shorter than its drawn segments
set bend 0.3322

# Geometry helpers
proc on_grid {x} { expr {round($x * 200) / 200.0} }

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    paint $layer
}

proc contact {layer x y} {
    set half [expr {[dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $layer] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc probe {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# Draw one device cell with the kit's generator and note its outline and terminals
proc generate {kind params} {
    global outline pad ends plates
    set kind sky130_fd_pr__$kind
    set p [dict merge [sky130::${kind}_defaults] $params]
    set name ${kind}_[magic::get_gencell_hash $p]
    if {[info exists outline($name)]} { return $name }

    # Switch units back, because the generators misdraw in microns
    units default
    load $name -silent
    sky130::${kind}_draw $p
    property library sky130
    property gencell $kind
    property parameters $p
    units microns

    select top cell
    lassign [set outline($name) [box values]] x0 y0 x1 y1
    switch -glob $kind {
        *fet* {
            lassign [probe metal1 -0.005 0 0.005 $y1] px0 py0 px1 py1
            set pad($name) [expr {($py0 + $py1) / 2.0}]
        }
        *res* { set ends($name) [list [probe xpc $x0 $y0 0 0] [probe xpc 0 $y0 $x1 0]] }
        *cap* { set plates($name) [list [probe mimcc $x0 $y0 $x1 $y1] [probe metal3 $x0 $y0 $x1 $y1]] }
    }
    load $::top
    select top cell
    return $name
}

# Place a cell with its origin at x y
proc place {cell x y} {
    lassign $::outline($cell) x0 y0
    box position [on_grid [expr {$x + $x0}]] [on_grid [expr {$y + $y0}]]
    getcell $cell
}

# Read a standard cell's width and pin labels from the kit
proc stdcell {cell} {
    global outline cell_width pins
    set cell sky130_fd_sc_hd__$cell
    if {[info exists outline($cell)]} { return $cell }
    load $cell
    set file [open $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag]
    foreach line [split [read $file] \n] {
        # Magic places a standard cell by its fixed outline
        if {[regexp {^string FIXED_BBOX 0 0 (\d+) (\d+)} $line -> w h]} {
            set cell_width($cell) [expr {$w / 200.0}]
            set outline($cell) [list 0 0 $cell_width($cell) [expr {$h / 200.0}]]
        }
        if {[regexp {^flabel locali s (\d+) (\d+) (\d+) (\d+) .* (\w+)$} $line -> x0 y0 x1 y1 pin]} {
            dict lappend pins($cell) $pin [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}]]
        }
    }
    close $file
    load $::top
    select top cell
    return $cell
}

# Note a terminal of a row: its wire leaves up (gates, ring) or down (sources, drains, resistors)
proc terminal {row net x y side {cut ""}} {
    # A cut under the terminal pushes the wire's start past it
    lappend ::terminals [list $row $net $x $y $side $cut]
}

# Device tables by name
set device_table {}
foreach {name kind w l fingers d g s b} $devices {
    dict set device_table $name [list $kind $w $l $fingers $d $g $s $b]
}
set resistor_table {}
foreach {name kind w l segments a b body} $resistors {
    dict set resistor_table $name [list $kind $w $l $segments $a $b $body]
}

file delete -force $out
file mkdir $out
cd $out
load $top -silent
units microns
set terminals {}
set finger_count {}

# Standard cells sit on the row's centre line from x, with taps at both ends and between
proc lay_cells {row x} {
    global cells taps_every cell_width pins hops
    set items {}
    set count 0
    foreach {name cell nets} [concat {TAP tapvpwrvgnd_1 {}} $cells {TAP tapvpwrvgnd_1 {}}] {
        if {$name ne "TAP" && $count > 0 && $count % $taps_every == 0} {
            set tap [stdcell tapvpwrvgnd_1]
            lappend items [list $tap $x -1.36]
            terminal $row VDDA [expr {$x + 0.23}] 1.36 up
            terminal $row VSSA [expr {$x + 0.23}] -1.36 down
            set x [expr {$x + $cell_width($tap)}]
        }
        set cell [stdcell $cell]
        lappend items [list $cell $x -1.36]
        if {$name eq "TAP"} {
            terminal $row VDDA [expr {$x + 0.23}] 1.36 up
            terminal $row VSSA [expr {$x + 0.23}] -1.36 down
        } else {
            incr count
        }

        # Take each pin from its label nearest mid-cell, over the rail that no other pin lies beyond
        foreach {pin net} $nets {
            set spots [lsort -real -index 1 [dict get $pins($cell) $pin]]
            set spots [lsort -command {apply {{a b} {expr {abs([lindex $a 1] - 1.36) < abs([lindex $b 1] - 1.36) ? -1 : 1}}}} $spots]
            lassign [lindex $spots 0] px py
            if {$py < 0.4 || $py > 2.32} { error "$name pin $pin has no label clear of the rails" }
            set side up
            dict for {other spots} $pins($cell) {
                foreach spot $spots {
                    lassign $spot ox oy
                    if {$other ne $pin && abs($ox - $px) < 0.5 && $oy > $py} { set side down }
                }
            }
            set px [expr {$x + $px}]
            set py [expr {$py - 1.36}]
            set end [expr {$side eq "up" ? 2.05 : -2.05}]
            lappend hops [list $row $px $py $end]
            terminal $row $net $px $end $side via1
        }
        set x [expr {$x + $cell_width($cell)}]
    }
    return [list $items 2.35 $x]
}

# Fingers sit on the row's centre line from x, each with its own diffusion
proc lay_fingers {row ring fingers x} {
    global device_table resistor_table finger_count outline pad ends finger_gap resistor_gap bend margin
    set items {}
    set half 0

    # Dummies copy the group's first finger
    set first [lindex [lsearch -all -inline -not $fingers D] 0]
    if {[dict exists $device_table $first]} {
        lassign [dict get $device_table $first] kind w l count
        set dummy [list [generate $kind [list w [expr {double($w) / $count}] l $l nf 1 guard 0 topc 1 botc 0]] $l]
    }
    set cursor $x
    foreach name $fingers {
        if {[dict exists $resistor_table $name]} {
            lassign [dict get $resistor_table $name] kind w l segments a b body
            set cell [generate $kind [list w $w l [expr {($l + ($segments - 1) * $bend) / $segments}] nx $segments snake 1 guard 0]]
            set cursor [expr {$cursor + $resistor_gap}]
        } elseif {$name eq "D"} {
            lassign $dummy cell l
        } else {
            lassign [dict get $device_table $name] kind w l count d g s b
            if {$b ne $ring} { error "$name has its body on $b in a row of $ring" }
            set cell [generate $kind [list w [expr {double($w) / $count}] l $l nf 1 guard 0 topc 1 botc 0]]
            dict incr finger_count $name
        }
        lassign $outline($cell) x0 y0 x1 y1
        set cx [expr {$cursor - $x0}]
        set cursor [expr {$cx + $x1 + $finger_gap}]
        set half [expr {max($half, -$y0, $y1)}]
        lappend items [list $cell $cx]

        if {[dict exists $resistor_table $name]} {
            set cursor [expr {$cursor + $resistor_gap}]
            foreach net [list $a $b] end $ends($cell) {
                lassign $end ex0 ey0 ex1 ey1
                terminal $row $net [expr {$cx + ($ex0 + $ex1) / 2.0}] [expr {($ey0 + $ey1) / 2.0}] down mcon
            }
            continue
        }
        if {$name eq "D"} { lassign [list $ring $ring $ring] d g s }
        set offset [expr {$l / 2.0 + 0.145}]
        terminal $row $d [expr {$cx - $offset}] 0 down
        terminal $row $s [expr {$cx + $offset}] 0 down
        terminal $row $g $cx $pad($cell) up
    }
    return [list $items [expr {$half + $margin}] [expr {$cursor - $finger_gap}]]
}

# Lay out each row's groups from x 0, left to right, each in its own guard ring
set row_items {}
set row_half {}
set groups {}
set hops {}
foreach tier $rows {
    set row [llength $row_half]
    set items {}
    set half 0
    set x 0
    foreach {ring fingers} $tier {
        if {$ring eq "cells"} {
            lassign [lay_cells $row [expr {$x + $margin + 0.8}]] placed group_half right
        } else {
            lassign [lay_fingers $row $ring $fingers [expr {$x + $margin + 0.8}]] placed group_half right
            terminal $row $ring [expr {$x + 0.45}] $group_half up mcon
        }
        set right [expr {$right + $margin}]
        lappend groups [list $row $ring $x $right $group_half]
        set items [concat $items $placed]
        set half [expr {max($half, $group_half)}]
        set x [expr {$right + $group_gap}]
    }
    lappend row_items $items
    lappend row_half $half
}
dict for {name count} $finger_count {
    if {$count != [lindex [dict get $device_table $name] 3]} { error "$name has $count fingers placed" }
}
puts "$top: [dict size $finger_count] devices and [expr {[llength $cells] / 3}] standard cells in [llength $row_half] rows"

# Give every net a track in each channel it reaches: the row below uses the lower group, the row above the upper
set slots {}
foreach t $terminals {
    lassign $t row net x y side
    set slot [expr {$side eq "up" ? [list [expr {$row + 1}] lower] : [list $row upper]}]
    if {![dict exists $slots $slot] || $net ni [dict get $slots $slot]} { dict lappend slots $slot $net }
}

# Put the hold node's tracks at the outer edge of their group, beside a supply track
dict for {slot nets} $slots {
    if {$shielded ni $nets} continue
    set supply [lsearch -inline -regexp $nets {^(VSSA|VDDA)$}]
    set order [concat $shielded $supply [lsearch -all -inline -not -regexp $nets "^($shielded|$supply)\$"]]
    dict set slots $slot [expr {[lindex $slot 1] eq "upper" ? [lreverse $order] : $order}]
}

# Stack channels and rows from y 0 up
set track_y {}
set row_y {}
set y 0
for {set c 0} {$c <= [llength $row_half]} {incr c} {
    set base [expr {$y + $clearance}]
    set lower [expr {[dict exists $slots "$c lower"] ? [dict get $slots "$c lower"] : {}}]
    set upper [expr {[dict exists $slots "$c upper"] ? [dict get $slots "$c upper"] : {}}]
    foreach net $lower {
        dict set track_y "$c lower $net" $base
        set base [expr {$base + $track_pitch}]
    }
    set base [expr {$base + $track_group_gap}]
    foreach net $upper {
        dict set track_y "$c upper $net" $base
        set base [expr {$base + $track_pitch}]
    }
    set y [expr {max($base - $track_pitch + $clearance, $y + 2.5)}]
    if {$c < [llength $row_half]} {
        set half [lindex $row_half $c]
        lappend row_y [expr {$y + $half}]
        set y [expr {$y + 2 * $half}]
    }
}

# Give a vertical wire to every net that spans channels, and to every port. Logic nets that would pass
# over the input pair, and the capacitor plates, take the band left of the rows; the others run over
# their devices.
set quiet_span {}
foreach tier $rows half $row_half cy $row_y {
    if {[llength [lsearch -all -inline -regexp [concat {*}$tier] $quiet]]} {
        lappend quiet_span [list [expr {$cy - $half}] [expr {$cy + $half}]]
    }
}
set slot_count {}
set net_span {}
dict for {slot y} $track_y {
    set net [lindex $slot 2]
    dict incr slot_count $net
    dict lappend net_span $net $y
}
set logic_nets {}
foreach {name cell nets} $cells {
    foreach {pin net} $nets { if {$net ni $logic_nets} { lappend logic_nets $net } }
}
set band $spine_order
set local {}
foreach net [concat $ports [lsort [dict keys $slot_count]]] {
    if {$net in $band || $net in $local || !($net in $ports || [dict get $slot_count $net] > 1)} continue
    set ys [dict get $net_span $net]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    set crosses 0
    foreach span $quiet_span {
        if {$y0 < [lindex $span 1] && $y1 > [lindex $span 0]} { set crosses 1 }
    }
    if {$crosses && $net in $logic_nets} { lappend band $net } else { lappend local $net }
}

# Put the capacitors in the left column and the band to the right of it
set column 0
foreach {name w l top_net bottom_net facing} $capacitors {
    set cell [generate cap_mim_m3_1 [list w $w l $l]]
    lassign [lindex $plates($cell) 1] x0 y0 x1 y1
    set column [expr {max($column, $x1 - $x0)}]
}
set spine_x {}
set x [expr {$column + 1.0}]
foreach net $band {
    dict set spine_x $net $x
    set x [expr {$x + $spine_pitch}]
}
set row_x [expr {$x + 1.5}]

# Run each other net's vertical wire in the free column nearest the middle of its terminals
set net_x {}
foreach t $terminals {
    dict lappend net_x [lindex $t 1] [expr {$row_x + [lindex $t 2]}]
}
set taken {}
foreach net [lsort -command {apply {{a b} {
    set sa [dict get $::net_span $a]
    set sb [dict get $::net_span $b]
    expr {[tcl::mathfunc::max {*}$sa] - [tcl::mathfunc::min {*}$sa] > [tcl::mathfunc::max {*}$sb] - [tcl::mathfunc::min {*}$sb] ? -1 : 1}
}}} $local] {
    set ys [dict get $net_span $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 1}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 1}]
    set xs [lsort -real [dict get $net_x $net]]
    set want [expr {round(([lindex $xs [expr {[llength $xs] / 2}]] - $row_x) / $spine_pitch)}]
    for {set step 0} {1} {incr step} {
        set column_index [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$column_index < 0} continue
        set free 1
        foreach {other oy0 oy1} [expr {[dict exists $taken $column_index] ? [dict get $taken $column_index] : {}}] {
            if {$y0 < $oy1 && $y1 > $oy0} { set free 0 }
        }
        if {$free} break
    }
    dict lappend taken $column_index $net $y0 $y1
    dict set spine_x $net [expr {$row_x + $column_index * $spine_pitch}]
}
set spine_ends {}
proc reach {net y} {
    dict lappend ::spine_ends $net $y
}

puts "$top: [llength $band] vertical wires in the band, [llength $local] over the rows"

# Capacitors: bottom plate joined to the leftmost wire in metal 3, top plate over it in metal 4
foreach {name w l top_net bottom_net facing} $capacitors {
    if {$bottom_net ne [lindex $band 0]} { error "$name needs its bottom plate on the leftmost wire" }
    set cell [generate cap_mim_m3_1 [list w $w l $l]]
    set below [expr {int($facing)}]
    set above [expr {min($below + 1, [llength $row_y] - 1)}]
    set y [expr {[lindex $row_y $below] + ($facing - $below) * ([lindex $row_y $above] - [lindex $row_y $below])}]
    lassign [lindex $plates($cell) 1] x0 y0 x1 y1
    set x [expr {$column - $x1}]
    place $cell $x $y
    rect metal3 [expr {$column - 0.5}] [expr {$y - 1}] [expr {[dict get $spine_x $bottom_net] + 0.2}] [expr {$y + 1}]
    reach $bottom_net $y
    lassign [lindex $plates($cell) 0] cx0 cy0 cx1 cy1
    set cx [expr {$x + ($cx0 + $cx1) / 2.0}]
    set strap [expr {$y + $y1 + 1.5}]
    rect metal4 [expr {$cx - 1}] [expr {$y + $cy1 - 1}] [expr {$cx + 1}] [expr {$strap + 0.5}]
    set sx [dict get $spine_x $top_net]
    rect metal4 [expr {$cx - 1}] [expr {$strap - 0.5}] [expr {$sx + 0.2}] [expr {$strap + 0.5}]
    contact via3 $sx $strap
    reach $top_net $strap
}

# Place the rows and draw a guard ring around each group of devices
foreach items $row_items cy $row_y {
    foreach item $items {
        lassign $item cell x dy
        place $cell [expr {$row_x + $x}] [expr {$cy + ($dy eq "" ? 0 : $dy)}]
    }
}
foreach group $groups {
    lassign $group row ring x0 x1 half
    if {$ring eq "cells"} continue
    set cy [lindex $row_y $row]
    set x0 [expr {$row_x + $x0}]
    set x1 [expr {$row_x + $x1}]
    box values [on_grid $x0] [on_grid [expr {$cy - $half}]] [on_grid $x1] [on_grid [expr {$cy + $half}]]
    units default
    if {$ring eq "VSSA"} { sky130::guard_ring_draw psc psd } else { sky130::guard_ring_draw nsc nsd }
    units microns
    if {$ring ne "VSSA"} {
        rect nwell [expr {$x0 - 0.4}] [expr {$cy - $half - 0.4}] [expr {$x1 + 0.4}] [expr {$cy + $half + 0.4}]
    }
}

# Take standard cell pins from their local interconnect up to metal 2 and over the rail
foreach hop $hops {
    lassign $hop row x py end
    set x [expr {$row_x + $x}]
    set cy [lindex $row_y $row]
    set py [expr {$cy + $py}]
    set end [expr {$cy + $end}]
    # Keep the via clear of the rails' metal
    set vy [expr {min(max($py, $cy - 0.66), $cy + 0.64)}]
    contact mcon $x $py
    rect metal1 [expr {$x - 0.145}] [expr {min($py - 0.115, $vy - 0.16)}] [expr {$x + 0.145}] [expr {max($py + 0.115, $vy + 0.16)}]
    contact via1 $x $vy
    rect metal2 [expr {$x - 0.13}] [expr {min($vy, $end) - 0.16}] [expr {$x + 0.13}] [expr {max($vy, $end) + 0.16}]
}

# Wire each terminal straight up or down in metal 1 to its track
set cut_reach {mcon 0.145 via1 0.16}
set track_x {}
foreach t $terminals {
    lassign $t row net x y side cut
    set x [expr {$row_x + $x}]
    set y [expr {[lindex $row_y $row] + $y}]
    if {$side eq "up"} {
        set slot "[expr {$row + 1}] lower $net"
        set ty [dict get $track_y $slot]
        set from [expr {$cut eq "" ? $y : $y - [dict get $cut_reach $cut]}]
        rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$ty + 0.16}]
    } else {
        set slot "$row upper $net"
        set ty [dict get $track_y $slot]
        set from [expr {$cut eq "" ? $y : $y + [dict get $cut_reach $cut]}]
        rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] $from
    }
    if {$cut ne ""} { contact $cut $x $y }
    contact via1 $x $ty
    dict lappend track_x $slot $x
}

# Tracks in metal 2, each ending on its net's vertical wire in metal 3
dict for {slot xs} $track_x {
    set net [lindex $slot 2]
    set ty [dict get $track_y $slot]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        lappend xs $sx
        contact via2 $sx $ty
        reach $net $ty
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$ty - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$ty + 0.15}]
}
dict for {net ys} $spine_ends {
    set sx [dict get $spine_x $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y0 + 1)}]
    rect metal3 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $y1
}

puts "$top: [llength $terminals] terminals on [dict size $track_x] tracks"

# Label the ports on their vertical wires, in the schematic's order
set index 0
foreach net $ports {
    incr index
    if {![dict exists $spine_ends $net]} { error "port $net has no wire" }
    set sx [dict get $spine_x $net]
    set ytop [expr {max([tcl::mathfunc::max {*}[dict get $spine_ends $net]] + 0.2, [tcl::mathfunc::min {*}[dict get $spine_ends $net]] + 0.8)}]
    box values [on_grid [expr {$sx - 0.2}]] [on_grid [expr {$ytop - 0.4}]] [on_grid [expr {$sx + 0.2}]] [on_grid $ytop]
    label $net c metal3
    port $net make $index
}

# Write the layout
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "%s: %.2f x %.2f um, written to %s" $top [expr {$x1 - $x0}] [expr {$y1 - $y0}] $out]
cellname delete (UNNAMED)
writeall force
gds write $top.gds
quit -noprompt
