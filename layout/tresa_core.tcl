# ---------------------------------------------------------------------------
# tresa_core.tcl       Layout of the integrator core for Magic
# ---------------------------------------------------------------------------

# Switch finger widths (um), the same in both gears
set finger_lv   0.15
set finger_hv   0.15
set coarse_nf   64

# Unit capacitor grid (um)
set unit_size   4.0
set pitch_x     6.4
set pitch_y     9.0
set rows        7
set cols        15
set fine_row    3
set fine_col    7

drc off
crashbackups stop

# ---------------------------------------------------------------------------
# Drawing helpers, all in um
# ---------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal names by level, TopMetal1 and TopMetal2 being 6 and 7
proc metal {level} {
    return "m$level"
}

# Horizontal and vertical wires, 0.3 um wide unless told
proc hwire {level x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect [metal $level] $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {level x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect [metal $level] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# One via from level to level+1 with its landing pads. Pads on rails stay
# narrow, and lone pads are large enough for the metal area rules.
proc via {level x y {pad 0.4}} {
    switch $level {
        5 {
            square m5 $x $y 0.62
            square m6 $x $y 1.64
            square via5 $x $y 0.62
        }
        6 {
            square m6 $x $y 1.9
            square m7 $x $y 2.0
            square via6 $x $y 1.9
        }
        default {
            square [metal $level] $x $y $pad
            square [metal [expr {$level + 1}]] $x $y $pad
            square via$level $x $y 0.2
        }
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Port labels, kept so that the top cell can repeat them
proc pin {name level x y} {
    global pins
    square [metal $level] $x $y [expr {$level == 6 ? 1.64 : 0.3}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c [metal $level]
    port make
    lappend pins([cellname list self]) [list $name $level $x $y]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ---------------------------------------------------------------------------
# Kit device cells, measured once
# ---------------------------------------------------------------------------

proc measure {cell type} {
    load $cell
    select top cell
    select area $type
    set found [select bbox]
    select clear
    return $found
}

# A MOS cell with its gate bar on top, and its contact grid. Gate contacts
# sit 0.06 um further out than the kit default, because on a finger narrower
# than its contacts the default leaves the gate bar 0.145 um from the drain
# metal (M1.b).
proc mos_cell {model w l nf} {
    global devices
    set key "$model $w $l $nf"
    if {[info exists devices($key)]} {return $devices($key)}
    set here [cellname list self]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf \
        botc 0 topc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0 \
        gate_to_polycont 0.28]
    set contact [expr {[string match *pmos $model] ? "pdc" : "ndc"}]
    if {[string match *hv* $model]} {set contact hv$contact}
    set sd [measure $cell $contact]
    set gate [measure $cell pc]
    load $here
    set first [expr {[lindex $sd 0] + 0.08}]
    set last [expr {[lindex $sd 2] - 0.08}]
    set pitch [expr {$nf > 0 ? ($last - $first) / $nf : 0}]
    set devices($key) [dict create cell $cell first $first pitch $pitch nf $nf \
        low [lindex $sd 1] high [lindex $sd 3] \
        gate [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]]
    return $devices($key)
}

# Place a MOS with contact 0 at (x, y). Its fingers run down to two M2
# rails, even contacts to the near rail and odd ones to the far rail, and
# its gates up to one M2 rail. Returns the rails as {x1 x2 y}.
proc mos {model w l nf x y} {
    set d [mos_cell $model $w $l $nf]
    dict with d {}
    set ox [expr {$x - $first}]
    set centre [expr {($low + $high) / 2.0}]
    set oy [expr {$y - $centre}]
    place $cell $ox $oy
    set bottom [expr {$low + $oy}]
    set top [expr {$high + $oy}]
    set near [expr {$bottom - 0.55}]
    set far [expr {$bottom - 1.1}]
    set x_end [expr {$x + $nf * $pitch}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x + $k * $pitch}]
        set rail [expr {$k % 2 ? $far : $near}]
        rect m1 [expr {$xc - 0.13}] $top [expr {$xc + 0.13}] [expr {$rail - 0.15}]
        via 1 $xc $rail 0.3
    }
    hwire 2 [expr {$x - 0.3}] [expr {$x_end + 0.3}] $near
    hwire 2 [expr {$x - 0.3}] [expr {$x_end + 0.3}] $far
    set yg [expr {$gate + $oy}]
    set g_first [expr {$x + 0.5 * $pitch}]
    set g_last [expr {$x_end - 0.5 * $pitch}]
    rect m1 [expr {$g_first - 0.15}] [expr {$yg - 0.08}] [expr {$g_last + 0.15}] [expr {$yg + 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        square via1 [expr {$g_first + $k * $pitch}] [expr {$yg + 0.07}] 0.2
    }
    set yr [expr {$yg + 0.07}]
    hwire 2 [expr {$g_first - 0.3}] [expr {$g_last + 0.3}] $yr
    return [dict create near [list $x $x_end $near] far [list $x $x_end $far] \
        gate [list $g_first $g_last $yr] top $top bottom $bottom pitch $pitch]
}

proc cap_cell {size} {
    global devices
    if {[info exists devices(cap$size)]} {return $devices(cap$size)}
    set here [cellname list self]
    set devices(cap$size) [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    load $here
    return $devices(cap$size)
}

# Tap strip, psd or hvpsd on the substrate and hvnsd in a well
proc tap {x1 x2 y {kind psd}} {
    rect $kind $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    set contact [regsub {sd$} $kind sc]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.18}] [expr {$x2 - 0.07}] [expr {$y + 0.18}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.18}] [expr {$x2 - 0.02}] [expr {$y + 0.18}]
}

# ---------------------------------------------------------------------------
# Unit array, fine unit at the centre, dummy ring around
# ---------------------------------------------------------------------------

set unit [cap_cell $unit_size]
cellname create tresa_array
load tresa_array

proc unit_x {col} {global pitch_x; return [expr {$col * $pitch_x}]}
proc unit_y {row} {global pitch_y; return [expr {$row * $pitch_y}]}
proc gear {row col} {
    global rows cols fine_row fine_col
    if {$row == 0 || $col == 0 || $row == $rows - 1 || $col == $cols - 1} {return dummy}
    if {$row == $fine_row && $col == $fine_col} {return fine}
    return coarse
}

set plate      [expr {$unit_size / 2.0 + 0.6}]
set last_col   [expr {$cols - 1}]
set last_row   [expr {$rows - 1}]
set west       [unit_x 0]
set east       [unit_x $last_col]
set ring       2.5

# Every active unit has the same two straps: TopMetal1 up to its row's top
# trunk and Metal5 down to its row's bottom trunk
set top_trunk    {3.5 5.4}
set bottom_trunk {-5.8 -4.8}

for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set x [unit_x $col]
        set y [unit_y $row]
        place $unit $x $y
        if {[gear $row $col] ne "dummy"} {
            rect m6 [expr {$x - 0.82}] [expr {$y + 1.0}] [expr {$x + 0.82}] [expr {$y + [lindex $top_trunk 0]}]
            rect m5 [expr {$x - 0.5}] [expr {$y - $plate + 0.1}] [expr {$x + 0.5}] [expr {$y + [lindex $bottom_trunk 1]}]
        }
    }
}

# Trunks of rows 1 to 5, split around the fine unit
set gap_top 3.0
set gap_bottom 2.0
set xf [unit_x $fine_col]
for {set row 1} {$row < $last_row} {incr row} {
    set y [unit_y $row]
    set yt1 [expr {$y + [lindex $top_trunk 0]}]
    set yt2 [expr {$y + [lindex $top_trunk 1]}]
    set yb1 [expr {$y + [lindex $bottom_trunk 0]}]
    set yb2 [expr {$y + [lindex $bottom_trunk 1]}]
    if {$row == $fine_row} {
        rect m6 [expr {$west - 1.0}] $yt1 [expr {$xf - $gap_top}] $yt2
        rect m6 [expr {$xf + $gap_top}] $yt1 [expr {$east + 1.0}] $yt2
        rect m6 [expr {$xf - 1.0}] $yt1 [expr {$xf + 1.0}] $yt2
        rect m5 [expr {$west - 0.5}] $yb1 [expr {$xf - $gap_bottom}] $yb2
        rect m5 [expr {$xf + $gap_bottom}] $yb1 [expr {$east + 0.5}] $yb2
        rect m5 [expr {$xf - 1.0}] $yb1 [expr {$xf + 1.0}] $yb2
    } else {
        rect m6 [expr {$west - 1.0}] $yt1 [expr {$east + 1.0}] $yt2
        rect m5 [expr {$west - 0.5}] $yb1 [expr {$east + 0.5}] $yb2
    }
    foreach x [list $west $east] {
        via 6 $x [expr {($yt1 + $yt2) / 2.0}]
        via 4 $x [expr {($yb1 + $yb2) / 2.0}]
    }
}

# Coarse spines on both sides, joined over the top row. The west ones go on
# down to the switches.
set y_north [unit_y $last_row]
set y_exit  -12.0
rect m7 [expr {$west - 1.0}] [expr {$y_north - 1.0}] [expr {$east + 1.0}] [expr {$y_north + 1.0}]
rect m7 [expr {$west - 1.0}] $y_exit [expr {$west + 1.0}] [expr {$y_north + 1.0}]
rect m7 [expr {$east - 1.0}] [expr {[unit_y 1] + 3.5}] [expr {$east + 1.0}] [expr {$y_north + 1.0}]
rect m4 [expr {$west - 0.5}] [expr {$y_north - 0.5}] [expr {$east + 0.5}] [expr {$y_north + 0.5}]
vwire 4 $west $y_exit [expr {$y_north + 0.5}] 1.0
vwire 4 $east [expr {[unit_y 1] - 5.8}] [expr {$y_north + 0.5}] 1.0

# Fine straps leave straight down under and over column 7
set yf [unit_y $fine_row]
via 6 $xf [expr {$yf + 4.45}]
via 4 $xf [expr {$yf - 5.3}]
rect m7 [expr {$xf - 1.0}] $y_exit [expr {$xf + 1.0}] [expr {$yf + 5.4}]
vwire 4 $xf $y_exit [expr {$yf - 4.8}] 1.0

# Dummy ring: Metal5 band around a grid of units, each dummy's top plate
# tied to its bottom plate by a TopVia1 in the band. Returns the band's box.
proc dummy_ring {rows cols} {
    global plate ring
    set x1 [expr {[unit_x 0] - $plate - $ring}]
    set x2 [expr {[unit_x [expr {$cols - 1}]] + $plate + $ring}]
    set y1 [expr {[unit_y 0] - $plate - $ring}]
    set y2 [expr {[unit_y [expr {$rows - 1}]] + $plate + $ring}]
    rect m5 $x1 $y1 $x2 [expr {$y1 + $ring}]
    rect m5 $x1 [expr {$y2 - $ring}] $x2 $y2
    rect m5 $x1 $y1 [expr {$x1 + $ring}] $y2
    rect m5 [expr {$x2 - $ring}] $y1 $x2 $y2
    set band [expr {$plate + $ring / 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set x [unit_x $col]
            set y [unit_y $row]
            if {$row == 0} {
                set vx $x; set vy [expr {$y - $band}]
            } elseif {$row == $rows - 1} {
                set vx $x; set vy [expr {$y + $band}]
            } elseif {$col == 0} {
                set vx [expr {$x - $band}]; set vy $y
            } elseif {$col == $cols - 1} {
                set vx [expr {$x + $band}]; set vy $y
            } else {
                continue
            }
            rect m6 [expr {min($x, $vx) - 0.82}] [expr {min($y, $vy) - 0.82}] \
                [expr {max($x, $vx) + 0.82}] [expr {max($y, $vy) + 0.82}]
            via 5 $vx $vy
        }
    }
    return [list $x1 $y1 $x2 $y2]
}
lassign [dummy_ring $rows $cols] ring_x1 ring_y1 ring_x2 ring_y2

# ---------------------------------------------------------------------------
# Switch sets below the array, coarse at the west and fine at the east
# ---------------------------------------------------------------------------

# Rows from the top: model, finger, length, near and far rails, gate, y
set switch_rows [list \
    [list sg13_hv_nmos $finger_hv 0.45 SUM  TOP P2H -15.5] \
    [list sg13_lv_nmos $finger_lv 0.13 VREF TOP P1E -19.5] \
    [list sg13_lv_nmos $finger_lv 0.13 VREF BOT P1  -23.5] \
    [list sg13_lv_nmos $finger_lv 0.13 BOT  VSS P2  -27.5]]
set taps      {-14.0 -17.8 -21.85 -25.85 -29.9}
set x_coarse  1.0
set x_west    -6.0
set coarse_length 0
foreach row $switch_rows {
    lassign $row model finger length
    set d [mos_cell $model $finger $length $coarse_nf]
    set coarse_length [expr {max($coarse_length, $coarse_nf * [dict get $d pitch])}]
}
set x_fine    [expr {ceil($x_coarse + $coarse_length + 3.0)}]
set x_east    [expr {$x_fine + 5.0}]
set x_vss     [expr {$west - $plate - $ring / 2.0}]

foreach row $switch_rows {
    lassign $row model finger length near far gate y
    set c [mos $model $finger $length $coarse_nf $x_coarse $y]
    set f [mos $model $finger $length 1 $x_fine $y]
    lappend rails(C_$far) [lindex [dict get $c far] 2]
    lappend rails(F_$far) [lindex [dict get $f far] 2]
    set yg [lindex [dict get $c gate] 2]
    hwire 2 $x_west [lindex [dict get $c gate] 1] $yg
    pin C_$gate 2 [expr {$x_west + 0.2}] $yg
    set yg [lindex [dict get $f gate] 2]
    hwire 2 [lindex [dict get $f gate] 0] $x_east $yg
    pin F_$gate 2 [expr {$x_east - 0.2}] $yg
    if {$near ne "BOT"} {
        set yn [lindex [dict get $c near] 2]
        hwire 2 [expr {$x_coarse - 0.3}] $x_east $yn
        lappend rails($near) $yn
    } else {
        lappend rails(C_BOT) [lindex [dict get $c near] 2]
        lappend rails(F_BOT) [lindex [dict get $f near] 2]
    }
}
set y_vss [lindex $rails(C_VSS) 0]
hwire 2 [expr {$x_vss - 0.5}] $x_east $y_vss
pin SUM 2 [expr {$x_east - 0.2}] $rails(SUM)
pin VREF 2 [expr {$x_east - 0.2}] [lindex $rails(VREF) 0]
pin VSS 2 [expr {$x_east - 0.2}] $y_vss

foreach y $taps {
    tap [expr {$x_vss - 0.6}] [expr {$x_fine + 2.0}] $y
}

# Vertical Metal3 links between rails of one net
proc link {x y1 y2} {
    vwire 3 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}]
    via 2 $x $y1 0.3
    via 2 $x $y2 0.3
}
foreach x {4.0 14.0 24.0} {link $x {*}$rails(C_TOP)}
foreach x {0.0 11.0 21.0 31.0} {link $x {*}$rails(C_BOT)}
foreach y $rails(C_BOT) {hwire 2 [expr {$west - 0.3}] $x_coarse $y}
foreach x {6.0 16.0 26.0} {link $x {*}$rails(VREF)}
foreach x [list $x_vss 9.0 19.0 29.0] {
    vwire 3 $x [expr {[lindex $taps end] - 0.15}] [expr {[lindex $taps 0] + 0.15}]
    foreach y $taps {stack $x $y 1 3}
    via 2 $x $y_vss 0.3
}
set x_fine_link [expr {$x_fine + 0.3}]
link $x_fine_link {*}$rails(F_TOP)
link $x_fine_link {*}$rails(F_BOT)

# Spines into the switch rows. The coarse top spine jogs east of the bottom
# one, and the fine lines run east to the fine set.
set y_jog [expr {$y_exit + 1.0}]
rect m7 [expr {$west - 1.0}] $y_exit [expr {$west + 5.0}] [expr {$y_exit + 2.0}]
stack [expr {$west + 4.0}] $y_jog 3 7
vwire 3 [expr {$west + 4.0}] [lindex $rails(C_TOP) 0] $y_jog
vwire 4 $west [lindex $rails(C_BOT) 0] $y_exit 1.0
via 3 $west [lindex $rails(C_BOT) 0]
rect m7 [expr {$xf - 1.0}] $y_exit [expr {$x_fine_link + 1.0}] [expr {$y_exit + 2.0}]
stack $x_fine_link $y_jog 3 7
vwire 3 $x_fine_link [lindex $rails(F_TOP) 0] $y_jog
set y_jog_low [expr {$y_exit - 1.0}]
rect m4 [expr {$xf - 0.5}] [expr {$y_jog_low - 0.5}] [expr {$x_fine_link + 0.5}] [expr {$y_jog_low + 0.5}]
vwire 4 $xf $y_jog_low $y_exit 1.0
vwire 4 $x_fine_link [lindex $rails(F_BOT) 0] $y_jog_low 1.0
via 3 $x_fine_link [lindex $rails(F_BOT) 0]

# Dummy ring to VSS
set y_ring [expr {[unit_y 0] - $plate - $ring / 2.0}]
stack $x_vss $y_ring 3 5
vwire 3 $x_vss [lindex $taps 0] $y_ring

# ---------------------------------------------------------------------------
# C_int of 512 units, dummy ring, reset switch below the east end
# ---------------------------------------------------------------------------

# The units, straps, trunks and pitch are those of the input array, so that
# C_int / Cu stays 512 over the capacitor corners
set cint_rows  18
set cint_cols  34
set y_channel  -7.5

cellname create tresa_cint
load tresa_cint

set c_east  [unit_x [expr {$cint_cols - 1}]]
set c_north [unit_y [expr {$cint_rows - 1}]]
proc cint_dummy {row col} {
    global cint_rows cint_cols
    return [expr {$row == 0 || $col == 0 || $row == $cint_rows - 1 || $col == $cint_cols - 1}]
}

for {set row 0} {$row < $cint_rows} {incr row} {
    for {set col 0} {$col < $cint_cols} {incr col} {
        set x [unit_x $col]
        set y [unit_y $row]
        place $unit $x $y
        if {![cint_dummy $row $col]} {
            rect m6 [expr {$x - 0.82}] [expr {$y + 1.0}] [expr {$x + 0.82}] [expr {$y + [lindex $top_trunk 0]}]
            rect m5 [expr {$x - 0.5}] [expr {$y - $plate + 0.1}] [expr {$x + 0.5}] [expr {$y + [lindex $bottom_trunk 1]}]
        }
    }
}

# Trunks, SUM on TopMetal1 and RAMP on Metal5
for {set row 1} {$row < $cint_rows - 1} {incr row} {
    set y [unit_y $row]
    set yt1 [expr {$y + [lindex $top_trunk 0]}]
    set yt2 [expr {$y + [lindex $top_trunk 1]}]
    set yb1 [expr {$y + [lindex $bottom_trunk 0]}]
    set yb2 [expr {$y + [lindex $bottom_trunk 1]}]
    rect m6 -1.0 $yt1 [expr {$c_east + 1.0}] $yt2
    rect m5 -0.5 $yb1 [expr {$c_east + 0.5}] $yb2
    foreach x [list 0.0 $c_east] {
        via 6 $x [expr {($yt1 + $yt2) / 2.0}]
        via 4 $x [expr {($yb1 + $yb2) / 2.0}]
    }
}

# Spines on both sides, SUM on TopMetal2 and RAMP on Metal4, joined over the
# top row. The east ones go on down past the ring.
set y_ramp_exit -21.2
rect m7 -1.0 [expr {[unit_y 1] + 3.5}] 1.0 [expr {$c_north + 1.0}]
rect m7 [expr {$c_east - 1.0}] [expr {$y_channel - 1.0}] [expr {$c_east + 1.0}] [expr {$c_north + 1.0}]
rect m7 -1.0 [expr {$c_north - 1.0}] [expr {$c_east + 1.0}] [expr {$c_north + 1.0}]
rect m4 -0.5 [expr {$c_north - 0.5}] [expr {$c_east + 0.5}] [expr {$c_north + 0.5}]
vwire 4 0.0 [expr {[unit_y 1] - 5.8}] [expr {$c_north + 0.5}] 1.0
vwire 4 $c_east $y_ramp_exit [expr {$c_north + 0.5}] 1.0

lassign [dummy_ring $cint_rows $cint_cols] c_ring_x1 c_ring_y1 c_ring_x2 c_ring_y2

# SUM channel below the ring, on TopMetal2 west from the east spine
set x_channel [expr {$c_east - 20.0}]
rect m7 $x_channel [expr {$y_channel - 1.0}] [expr {$c_east + 1.0}] [expr {$y_channel + 1.0}]

# Reset switch between the channel and the RAMP spine, its tap tied up to
# the ring
set x_reset [expr {$c_east - 12.0}]
set r [mos sg13_hv_nmos 2.0 0.45 1 $x_reset -13.0]
set y_ramp [lindex [dict get $r near] 2]
set y_sum [lindex [dict get $r far] 2]
set y_rsth [lindex [dict get $r gate] 2]
set y_tap [expr {$y_sum - 1.2}]
set x_sum_link [expr {$x_reset + 4.0}]
set x_tap_link [expr {$x_reset - 5.0}]
hwire 2 [expr {$x_reset - 0.3}] [expr {$c_east + 0.3}] $y_ramp
hwire 2 [expr {$x_reset - 0.3}] [expr {$x_sum_link + 0.3}] $y_sum
hwire 2 [expr {$x_reset - 6.0}] [expr {$x_reset + 0.5}] $y_rsth
stack $c_east $y_ramp 2 4
via 2 $x_sum_link $y_sum 0.3
vwire 3 $x_sum_link [expr {$y_sum - 0.15}] $y_channel
stack $x_sum_link $y_channel 3 7
tap [expr {$x_reset - 6.0}] [expr {$x_reset + 4.5}] $y_tap hvpsd
stack $x_tap_link $y_tap 1 5
rect m5 [expr {$x_tap_link - 0.3}] $y_tap [expr {$x_tap_link + 0.3}] [expr {$c_ring_y1 + 0.5}]

pin SUM 7 [expr {$x_channel + 1.0}] $y_channel
pin RAMP 4 $c_east [expr {$y_ramp_exit + 0.2}]
pin RSTH 2 [expr {$x_reset - 5.8}] $y_rsth
pin VSS 1 [expr {$x_reset - 5.8}] $y_tap

# ---------------------------------------------------------------------------
# OTA rows around a channel of Metal4 tracks, Miller capacitors east
# ---------------------------------------------------------------------------

# Name, finger, length, fingers, near, far and gate nets, PMOS well. The
# input pair and the NMOS mirror are split in halves placed A B B A.
set pmos_row {
    {MPB  4 2   1 VDDA IB   IB  VDDA}
    {MPT  4 2   4 VDDA TAIL IB  VDDA}
    {MPS  4 2   2 VDDA GP   IB  VDDA}
    {MPN  4 2   1 VDDA VBN  IB  VDDA}
    {MPC  4 2   1 VDDA NB   IB  VDDA}
    {MP1  10 2  2 TAIL X1   INN VDDA}
    {MP2  10 2  2 TAIL X    INP VDDA}
    {MP2  10 2  2 TAIL X    INP VDDA}
    {MP1  10 2  2 TAIL X1   INN VDDA}
    {MPD1 4 0.8 1 VDDA PA   PA  VDDA}
    {MPO  5 0.8 8 VDDA OUT  GP  VDDA}
    {MPF  4 1   1 GP   X    VBP GP}
    {MPD2 4 1   1 PA   VBP  VBP PA}
}
set nmos_row {
    {MNB  4   4   1 VSS NB  NB}
    {MNS  4   4   2 VSS X   NB}
    {MNP  4   4   1 VSS VBP NB}
    {MN1  4   4   1 VSS X1  X1}
    {MN2  4   4   1 VSS X   X1}
    {MN2  4   4   1 VSS X   X1}
    {MN1  4   4   1 VSS X1  X1}
    {MNF  2   1   1 X   GP  VBN}
    {MND2 2   1   1 NA  VBN VBN}
    {MND1 1.6 0.8 1 VSS NA  NA}
    {MNO  4   0.8 4 VSS OUT X}
}
set resistors {{RZX X ZX} {RZP GP ZP}}
set tracks {VSS NA ZP ZX OUT VBP X X1 INP INN NB VBN GP PA TAIL IB VDDA}
set device_gap  2.0
set well_gap    5.0

set mim_miller [cap_cell 20.0]
set resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 4 bar 0]
cellname create tresa_ota
load tresa_ota

# Each terminal drops to its track, on Metal3 from the PMOS row and on
# Metal5 from the NMOS row, so that the two never cross
proc drop {net x y side} {
    global drops
    lappend drops [list $net $x $y $side]
}

proc row_height {model finger length} {
    set d [mos_cell $model $finger $length 1]
    return [expr {[dict get $d high] - [dict get $d low]}]
}

# NMOS row, contact bottoms on y = 0
set drops {}
set x 0.0
set gaps {}
set n_top 0.0
foreach device $nmos_row {
    lassign $device name finger length nf near far gate
    set y [expr {[row_height sg13_hv_nmos $finger $length] / 2.0}]
    set m [mos sg13_hv_nmos $finger $length $nf $x $y]
    set x_end [expr {$x + $nf * [dict get $m pitch]}]
    drop $near [expr {$x - 0.15}] [lindex [dict get $m near] 2] n
    drop $far [expr {$x_end + 0.15}] [lindex [dict get $m far] 2] n
    drop $gate [expr {($x + $x_end) / 2.0}] [lindex [dict get $m gate] 2] n
    set n_top [expr {max($n_top, [lindex [dict get $m gate] 2] + 0.5)}]
    set x [expr {$x_end + $device_gap}]
    lappend gaps [expr {$x - $device_gap / 2.0}]
}

# Nulling resistors, their guard rings on the NMOS tap strip
set y_tap_n -2.0
set x [expr {$x + 1.0}]
set x_resistors $x
foreach r $resistors {
    lassign $r name top bottom
    place $resistor $x 1.0
    hwire 2 [expr {$x - 0.18}] [expr {$x + 1.5}] 3.24 0.37
    hwire 2 [expr {$x - 1.5}] [expr {$x + 0.18}] -1.24 0.37
    drop $top [expr {$x + 1.3}] 3.24 n
    drop $bottom [expr {$x - 1.3}] -1.24 n
    set x [expr {$x + 4.0}]
}
set n_end [expr {$x - 2.0}]
set n_top [expr {max($n_top, 4.45)}]
set x_rings [expr {$x_resistors - 1.5}]
tap -1.0 $x_rings $y_tap_n hvpsd
rect m1 [expr {$x_rings - 0.5}] [expr {$y_tap_n - 0.18}] $n_end [expr {$y_tap_n + 0.18}]
foreach gx [lrange $gaps 0 end-1] {drop VSS $gx $y_tap_n n}

# Channel
set track_pitch 0.7
set y_track0 [expr {$n_top + 0.6}]
set i 0
foreach net $tracks {
    set track_y($net) [expr {$y_track0 + $i * $track_pitch}]
    incr i
}
set p_bottom [expr {$track_y([lindex $tracks end]) + 0.8 + 1.1 + 0.3}]

# PMOS row, contact bottoms on p_bottom, one well per body net
set x 0.0
set well ""
set wells {}
set p_top 0.0
foreach device $pmos_row {
    lassign $device name finger length nf near far gate body
    if {$body ne $well} {
        if {$well ne ""} {
            lappend wells [list $well $well_x1 [expr {$x - $device_gap + 0.3}]]
            set x [expr {$x - $device_gap + $well_gap}]
        }
        set well $body
        set well_x1 [expr {$x - 0.3}]
    }
    set y [expr {$p_bottom + [row_height sg13_hv_pmos $finger $length] / 2.0}]
    set m [mos sg13_hv_pmos $finger $length $nf $x $y]
    set x_end [expr {$x + $nf * [dict get $m pitch]}]
    drop $near [expr {$x - 0.15}] [lindex [dict get $m near] 2] p
    drop $far [expr {$x_end + 0.15}] [lindex [dict get $m far] 2] p
    drop $gate [expr {($x + $x_end) / 2.0}] [lindex [dict get $m gate] 2] p
    set p_top [expr {max($p_top, [lindex [dict get $m gate] 2] + 0.15)}]
    set x [expr {$x_end + $device_gap}]
}
lappend wells [list $well $well_x1 [expr {$x - $device_gap + 0.3}]]
set y_tap_p [expr {$p_top + 0.8}]
foreach w $wells {
    lassign $w net x1 x2
    rect nwell [expr {$x1 - 1.0}] [expr {$p_bottom - 0.8}] [expr {$x2 + 1.0}] [expr {$y_tap_p + 1.0}]
    tap $x1 $x2 $y_tap_p hvnsd
    drop $net [expr {$x1 + 0.3}] $y_tap_p p
}
set p_end $x

# Drops and tracks
foreach d $drops {
    lassign $d net x y side
    set yt $track_y($net)
    if {$side eq "p"} {
        if {$y == $y_tap_p} {stack $x $y 1 2}
        via 2 $x $y 0.3
        vwire 3 $x $yt $y
        via 3 $x $yt
    } else {
        if {$y == $y_tap_n} {stack $x $y 1 2}
        via 2 $x $y 0.3
        stack $x $y 3 5
        vwire 5 $x $y $yt
        via 4 $x $yt
    }
    lappend track_x($net) $x
}

# Miller capacitors stacked at the east end, bottom plates on their tracks,
# top plates to OUT. ZP drops to the lower plate on Metal5 west of the upper.
set miller_pitch 22.4
set x_miller [expr {max($n_end, $p_end) + 14.0}]
set y_miller [expr {($track_y(VSS) + $track_y(VDDA)) / 2.0}]
set y_miller_low [expr {$y_miller - $miller_pitch}]
place $mim_miller $x_miller $y_miller
place $mim_miller $x_miller $y_miller_low
set x_zp [expr {$x_miller - 11.6}]
lappend track_x(ZX) $x_miller
lappend track_x(ZP) $x_zp
via 4 $x_miller $track_y(ZX)
via 4 $x_zp $track_y(ZP)
rect m5 [expr {$x_zp - 0.3}] [expr {$y_miller_low - 0.3}] [expr {$x_zp + 0.3}] $track_y(ZP)
rect m5 [expr {$x_zp - 0.3}] [expr {$y_miller_low - 0.3}] [expr {$x_miller - 9.0}] [expr {$y_miller_low + 0.3}]
set x_out [expr {$x_miller - 12.5}]
lappend track_x(OUT) $x_out
stack $x_out $track_y(OUT) 4 6
rect m6 [expr {$x_out - 0.82}] [expr {$y_miller - 0.82}] [expr {$x_miller + 0.82}] [expr {$y_miller + 0.82}]
rect m6 [expr {$x_out - 0.82}] [expr {$y_miller - 0.82}] [expr {$x_out + 0.82}] $track_y(OUT)
rect m6 [expr {$x_miller - 0.82}] $y_miller_low [expr {$x_miller + 0.82}] $y_miller

# Ports on the west ends of their tracks
set x_pins -3.0
foreach {port net} {VDDA VDDA VSS VSS IB IB INP INP INN INN OUT OUT} {
    lappend track_x($net) $x_pins
    pin $port 4 [expr {$x_pins + 0.2}] $track_y($net)
}
foreach net $tracks {
    set xs [lsort -real $track_x($net)]
    hwire 4 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $track_y($net)
}

# ---------------------------------------------------------------------------
# Core, C_int over the input array and the OTA
# ---------------------------------------------------------------------------

set decap [cap_cell 30.0]
cellname create tresa_core
load tresa_core

# Block places. C_int's ring sits 1 um above the input array's ring, and the
# OTA and the VREF decoupling plate east of the input array below C_int.
set x_bus      98.2
set x_blocks   [expr {$x_bus + 2.8}]
set cint_y     [expr {$ring_y2 + 1.0 - $c_ring_y1}]
set ota_x      [expr {$x_blocks - $x_pins + 0.2}]
set ota_y      20.0
set y_vss      [lindex $rails(C_VSS) 0]
set decap_x    [expr {$x_blocks + 20.0}]
set decap_y    [expr {$y_vss + 15.0}]
place tresa_array 0 0
place tresa_cint 0 $cint_y
place tresa_ota $ota_x $ota_y
place $decap $decap_x $decap_y

# The two dummy rings joined into one VSS band
rect m5 $ring_x1 [expr {$ring_y2 - 0.5}] $ring_x2 [expr {$cint_y + $c_ring_y1 + 0.5}]

# Metal3 columns, Metal4 lines across to the switch rails and the OTA
set i 0
foreach net {VSS INP INN} {
    set column($net) [expr {$x_bus + 0.7 * $i}]
    incr i
}
foreach net {INN INP VSS} {
    set track($net) [expr {$track_y($net) + $ota_y}]
    hwire 4 [expr {$column($net) - 0.2}] [expr {$x_pins + $ota_x}] $track($net)
    via 3 $column($net) $track($net)
}
set x_rails [expr {$x_east - 1.0}]
set y_sum_rail $rails(SUM)
set y_vref_rail [lindex $rails(VREF) 0]
foreach {net y} [list INN $y_sum_rail INP $y_vref_rail VSS $y_vss] {
    stack $x_rails $y 2 4
    hwire 4 $x_rails $column($net) $y
    via 3 $column($net) $y
}

# SUM up to C_int's channel
set y_channel_core [expr {$cint_y + $y_channel}]
vwire 3 $column(INN) $y_sum_rail $y_channel_core
stack $column(INN) $y_channel_core 3 7
rect m7 [expr {$column(INN) - 1.0}] [expr {$y_channel_core - 1.0}] [expr {$x_channel + 1.0}] [expr {$y_channel_core + 1.0}]

# VREF to the OTA input and the decoupling plate
vwire 3 $column(INP) $track(INP) $y_vref_rail
stack $column(INP) $y_vref_rail 4 6
rect m6 [expr {$column(INP) - 0.82}] [expr {$y_vref_rail - 0.82}] [expr {$decap_x - 14.0}] [expr {$y_vref_rail + 0.82}]

# VSS to the OTA and the decoupling plate
vwire 3 $column(VSS) $y_vss $track(VSS)
hwire 4 $column(VSS) $decap_x $y_vss
via 4 $decap_x $y_vss

# RAMP and OTA_OUT side by side at the east edge, joined one level up
set x_edge [expr {$c_ring_x2 - 0.9}]
set y_ramp_pin [expr {$cint_y + $y_ramp_exit + 0.5}]
set y_out_pin  [expr {$ota_y + $y_miller + 8.0}]
stack $c_east $y_ramp_pin 4 6
rect m6 [expr {$c_east - 0.82}] [expr {$y_ramp_pin - 0.82}] [expr {$x_edge + 0.82}] [expr {$y_ramp_pin + 0.82}]
rect m6 [expr {$ota_x + $x_miller}] [expr {$y_out_pin - 0.82}] [expr {$x_edge + 0.82}] [expr {$y_out_pin + 0.82}]

# Ports
foreach p $pins(tresa_array) {
    lassign $p name level x y
    if {[string match {[CF]_*} $name]} {pin $name $level $x $y}
}
pin SUM 4 80.0 $y_sum_rail
pin VREF 4 80.0 $y_vref_rail
pin VSS 4 80.0 $y_vss
pin RAMP 6 $x_edge $y_ramp_pin
pin OTA_OUT 6 $x_edge $y_out_pin
foreach p $pins(tresa_ota) {
    lassign $p name level x y
    if {$name in {VDDA IB}} {pin $name $level [expr {$x + $ota_x}] [expr {$y + $ota_y}]}
}
foreach p $pins(tresa_cint) {
    lassign $p name level x y
    if {$name eq "RSTH"} {pin $name $level $x [expr {$y + $cint_y}]}
}

gds write tresa_core.gds
quit -noprompt
