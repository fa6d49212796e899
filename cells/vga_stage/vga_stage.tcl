# ------------------------------------------------------------------
# vga_stage.tcl
# Magic layout of the degenerated VGA stage
# ------------------------------------------------------------------
# run: magic -dnull -noconsole -rcfile <kit magicrc> cells/vga_stage/vga_stage.tcl
# writes build/gds/vga_stage.gds

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
file mkdir $out
drc off
snap internal
load vga_stage -force
select top cell
erase *

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------
set TRACK_W   0.36
set TRACK_P   0.8
set VIA_W     0.36
set MARGIN_X  0.0
set ROW_X0    12.0
set CELL_X1   0.0

proc rect {layer x0 y0 x1 y1} {
    box [format %.3f $x0]um [format %.3f $y0]um [format %.3f $x1]um [format %.3f $y1]um
    paint $layer
}

proc square {layers x y {half 0.18}} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# vertical m2 stub from y0 to a track, with via2 on the track; each
# track later runs only between its outermost vias
set TAPS {}
proc drop {x y0 track_y} {
    global TAPS
    rect metal2 [expr {$x - 0.18}] [expr {min($y0, $track_y) - 0.18}] [expr {$x + 0.18}] [expr {max($y0, $track_y) + 0.18}]
    square via2 $x $track_y
    dict lappend TAPS $track_y $x
}

# one MOS unit with its lower-left corner at (x, y); returns the
# terminal positions: D x, S x, diffusion bottom, gate x, gate top
proc unit {kind name w l x y} {
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    if {$kind eq "n"} {
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 guard 0 topc 1 botc 0
        set cx [expr {$x + $l / 2.0 + 0.34}]
        set cy [expr {$y + 0.18 + $w / 2.0}]
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 guard 0 topc 1 botc 0
        set cx [expr {$x + $l / 2.0 + 0.65}]
        set cy [expr {$y + 0.31 + $w / 2.0}]
    }
    set offset [expr {$l / 2.0 + 0.19}]
    return [list [expr {$cx - $offset}] [expr {$cx + $offset}] [expr {$cy - $w / 2.0 + 0.03}] \
                $cx [expr {$cy + $w / 2.0 + 0.22}]]
}

# a row of units: each entry is {name kind w l drain gate source};
# drains and sources drop to the tracks below, gates rise to the tracks above
proc row {units y pitch below above} {
    global ROW_X0 CELL_X1
    set x $ROW_X0
    foreach entry $units {
        lassign $entry name kind w l drain gate source
        lassign [unit $kind $name $w $l $x $y] dx sx bottom gx gy
        drop $dx $bottom [dict get $below $drain]
        drop $sx $bottom [dict get $below $source]
        drop $gx $gy [dict get $above $gate]
        set x [expr {$x + $pitch}]
    }
    set CELL_X1 [expr {max($CELL_X1, $x)}]
}

proc tracks {names y0} {
    global TRACK_P
    set result {}
    foreach name $names {
        dict set result $name $y0
        set y0 [expr {$y0 + $TRACK_P}]
    }
    return $result
}

# ------------------------------------------------------------------
# Sizes, from the schematic
# ------------------------------------------------------------------
set PAIR_W  3.0 ;  set PAIR_L  1.5
set TAIL_W  2.0 ;  set TAIL_L  2.0
set LOAD_W  1.5 ;  set LOAD_L  1.0
set TRI_W   4.0 ;  set TRI_L   1.0
set CAN_W   2.0 ;  set CAN_L   2.0
set CMP_W   2.0 ;  set CMP_L   1.0
set CMT_W   2.0 ;  set CMT_L   2.0
set DIO_W   1.5 ;  set DIO_L   1.0
set RD_L    31.5
set RC_SEG  30.0
set RC_SEGS 20

# ------------------------------------------------------------------
# Track plan, bottom to top
# ------------------------------------------------------------------
set y 0.0
set tail_ds  [tracks {VSS SP SN SC1 SC2} [expr {$y + 2.0}]]
set tail_y   [expr {$y + 2.0 + 5 * $TRACK_P + 0.4}]
set tail_g   [tracks {NB VSS} [expr {$tail_y + $TAIL_W + 0.9}]]
set tie_y    [expr {[dict get $tail_g VSS] + 0.2}]
set pair_ds  [tracks {VSS SP SN SX OUTP OUTN VDD CMFB SC1 SC2} [expr {$tail_y + $TAIL_W + 0.9 + 2 * $TRACK_P + 0.4}]]
set pair_y   [expr {[dict get $pair_ds SC2] + 0.8}]
set pair_g   [tracks {INP INN VG VGC CM VCM VSS SC1 SC2} [expr {$pair_y + $TRI_W + 0.9}]]
set res_y    [expr {[dict get $pair_g SC2] + 1.0}]
set load_ds  [tracks {OUTP OUTN CMFB VDD} [expr {$res_y + $RD_L + 2.0}]]
set load_y   [expr {[dict get $load_ds VDD] + 0.8}]
set load_g   [tracks {CMFB VDD} [expr {$load_y + 0.31 + $LOAD_W + 0.9}]]
set top_y    [expr {[dict get $load_g VDD] + 1.2}]

# ------------------------------------------------------------------
# Tails and CMFB tails, interdigitated with equal centroids
# ------------------------------------------------------------------
set units [list [list dt0 n $TAIL_W $TAIL_L VSS VSS VSS]]
set order [concat {A B A B A B A B A} {B A B A B A B A B}]
set k 0
foreach side $order {
    if {$side eq "A"} {
        lappend units [list t$k n $TAIL_W $TAIL_L SP NB VSS]
    } else {
        lappend units [list t$k n $TAIL_W $TAIL_L SN NB VSS]
    }
    incr k
}
lappend units [list ct0 n $CMT_W $CMT_L SC1 NB VSS] [list ct1 n $CMT_W $CMT_L SC2 NB VSS]
lappend units [list ct2 n $CMT_W $CMT_L SC2 NB VSS] [list ct3 n $CMT_W $CMT_L SC1 NB VSS]
lappend units [list dt1 n $TAIL_W $TAIL_L VSS VSS VSS]
row $units $tail_y [expr {$TAIL_L + 1.2}] $tail_ds $tail_g

# ------------------------------------------------------------------
# Input pair ABBAABBA, triodes, CMFB pair
# ------------------------------------------------------------------
set units [list [list dp0 n $PAIR_W $PAIR_L VSS VSS VSS]]
set k 0
foreach side {A B B A A B B A} {
    if {$side eq "A"} {
        lappend units [list p$k n $PAIR_W $PAIR_L OUTN INP SP]
    } else {
        lappend units [list p$k n $PAIR_W $PAIR_L OUTP INN SN]
    }
    incr k
}
lappend units [list dp1 n $PAIR_W $PAIR_L VSS VSS VSS]
lappend units [list g0 n $TRI_W $TRI_L SP VG SN] [list g1 n $TRI_W $TRI_L SN VG SP]
lappend units [list x0 n $CAN_W $CAN_L SP VGC SX] [list x1 n $CAN_W $CAN_L SX VGC SN]
lappend units [list c0 n $CMP_W $CMP_L VDD CM SC1] [list c1 n $CMP_W $CMP_L CMFB VCM SC2]
lappend units [list c2 n $CMP_W $CMP_L CMFB VCM SC2] [list c3 n $CMP_W $CMP_L VDD CM SC1]
row $units $pair_y [expr {max($PAIR_L, $CAN_L) + 1.2}] $pair_ds $pair_g

# ------------------------------------------------------------------
# PMOS loads interdigitated, CMFB diode in the middle
# ------------------------------------------------------------------
set units [list [list dl0 p $LOAD_W $LOAD_L VDD VDD VDD]]
set k 0
foreach side [concat {A B A B A B A B A} {D D} {B A B A B A B A B}] {
    switch $side {
        A { lappend units [list l$k p $LOAD_W $LOAD_L OUTP CMFB VDD] }
        B { lappend units [list l$k p $LOAD_W $LOAD_L OUTN CMFB VDD] }
        D { lappend units [list l$k p $DIO_W $DIO_L CMFB CMFB VDD] }
    }
    incr k
}
lappend units [list dl1 p $LOAD_W $LOAD_L VDD VDD VDD]
row $units $load_y [expr {$LOAD_L + 1.2}] $load_ds $load_g
rect nwell [expr {$ROW_X0 - 0.6}] [expr {$load_y - 0.3}] [expr {$CELL_X1 + 0.3}] [expr {$top_y + 1.2}]

# ------------------------------------------------------------------
# Load resistors side by side, CMFB degeneration in segments
# ------------------------------------------------------------------
# the load resistors rise to their tracks between the PMOS drains
set load_pitch [expr {$LOAD_L + 1.2}]
set rx [expr {$ROW_X0 + $LOAD_L / 2.0 + 0.65}]
set heads {}
foreach {name top} {rd0 OUTP rd1 OUTN} {
    box [format %.3f [expr {$rx - 0.25}]]um [format %.3f $res_y]um [format %.3f [expr {$rx - 0.25}]]um [format %.3f $res_y]um
    magic::gencell sg13g2::rppd $name w 0.5 l $RD_L bar 0 guard 0
    set head [expr {$RD_L / 2.0 + 0.24}]
    set cy [expr {$res_y + $RD_L / 2.0 + 0.43}]
    drop $rx [expr {$cy + $head}] [dict get $load_ds $top]
    lappend heads $rx [expr {$cy - $head}]
    set rx [expr {$rx + $load_pitch}]
}

# midpoint down to CM between two gates of the pair row
lassign $heads x0 yb x1 _
rect metal2 [expr {$x0 - 0.18}] [expr {$yb - 0.18}] [expr {$x1 + 0.18}] [expr {$yb + 0.18}]
drop [expr {($x0 + $x1) / 2.0}] $yb [dict get $pair_g CM]

set rx [expr {$rx + 1.0}]
set first $rx
for {set i 0} {$i < $RC_SEGS} {incr i} {
    box [format %.3f $rx]um [format %.3f $res_y]um [format %.3f $rx]um [format %.3f $res_y]um
    magic::gencell sg13g2::rppd rc$i w 0.5 l $RC_SEG bar 0 guard 0
    set rx [expr {$rx + 2.0}]
}
set head [expr {$RC_SEG / 2.0 + 0.24}]
set cy [expr {$res_y + $RC_SEG / 2.0 + 0.43}]
for {set i 0} {$i < $RC_SEGS - 1} {incr i} {
    set xa [expr {$first + 0.25 + 2.0 * $i}]
    set yj [expr {$i % 2 == 0 ? $cy + $head : $cy - $head}]
    rect metal2 [expr {$xa - 0.18}] [expr {$yj - 0.185}] [expr {$xa + 2.18}] [expr {$yj + 0.185}]
}
drop [expr {$first + 0.25}] [expr {$cy - $head}] [dict get $pair_g SC1]
drop [expr {$first + 0.25 + 2.0 * ($RC_SEGS - 1)}] [expr {$cy - $head}] [dict get $pair_g SC2]
set CELL_X1 [expr {max($CELL_X1, $rx)}]

# ------------------------------------------------------------------
# Tracks across the cell, joined between groups in the left margin
# ------------------------------------------------------------------
set column 1.4
set columns {}
foreach net {VSS SP SN SC1 SC2 OUTP OUTN VDD CMFB} {
    set ys {}
    foreach group [list $tail_ds $tail_g $pair_ds $pair_g $load_ds $load_g] {
        if {[dict exists $group $net]} { lappend ys [dict get $group $net] }
    }
    dict set columns $net $column
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$column - 0.18}] [expr {$low - 0.18}] [expr {$column + 0.18}] [expr {$high + 0.18}]
    foreach ty $ys {
        square via3 $column $ty
        dict lappend TAPS $ty $column
    }
    set column [expr {$column + 0.8}]
}

# port labels sit at the left end of their tracks
foreach {net group} {VDD load_g VSS tail_ds INP pair_g INN pair_g OUTP load_ds OUTN load_ds VG pair_g VGC pair_g NB tail_g VCM pair_g} {
    dict lappend TAPS [dict get [set $group] $net] 1.15
}
dict for {ty xs} $TAPS {
    set low  [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect metal3 [expr {$low - 0.18}] [expr {$ty - 0.18}] [expr {$high + 0.18}] [expr {$ty + 0.18}]
}

# ------------------------------------------------------------------
# Supply rails with substrate and well ties
# ------------------------------------------------------------------
rect ptapdiff 0.0 0.0 $CELL_X1 1.0
rect ptapc 0.2 0.2 [expr {$CELL_X1 - 0.2}] 0.8
rect metal1 0.0 0.0 $CELL_X1 1.0
set vss [dict get $columns VSS]
square {via1 metal2} $vss 0.5
rect metal2 [expr {$vss - 0.18}] 0.32 [expr {$vss + 0.18}] [expr {[dict get $tail_ds VSS] + 0.18}]
square via2 $vss [dict get $tail_ds VSS]

# second substrate tie between the tail gate tracks and the pair's tracks,
# so that the pair row lies within the 20 um of LU.b
rect ptapdiff $ROW_X0 $tie_y $CELL_X1 [expr {$tie_y + 0.8}]
rect ptapc [expr {$ROW_X0 + 0.2}] [expr {$tie_y + 0.2}] [expr {$CELL_X1 - 0.2}] [expr {$tie_y + 0.6}]
rect metal1 [expr {$vss - 0.3}] $tie_y $CELL_X1 [expr {$tie_y + 0.8}]
square {via1 metal2 via2 metal3 via3} $vss [expr {$tie_y + 0.4}] 0.2

rect ntapdiff 0.0 [expr {$top_y}] $CELL_X1 [expr {$top_y + 1.0}]
rect ntapc 0.2 [expr {$top_y + 0.2}] [expr {$CELL_X1 - 0.2}] [expr {$top_y + 0.8}]
rect metal1 0.0 $top_y $CELL_X1 [expr {$top_y + 1.0}]
set vdd [dict get $columns VDD]
square {via1 metal2} $vdd [expr {$top_y + 0.5}]
rect metal2 [expr {$vdd - 0.18}] [expr {[dict get $load_g VDD] - 0.18}] [expr {$vdd + 0.18}] [expr {$top_y + 0.68}]
square via2 $vdd [dict get $load_g VDD]
rect nwell -0.3 [expr {$top_y - 0.3}] [expr {$CELL_X1 + 0.3}] [expr {$top_y + 1.3}]

# ------------------------------------------------------------------
# Ports, on the tracks in the left margin
# ------------------------------------------------------------------
set number 1
foreach {net group} [list VDD $load_g VSS $tail_ds INP $pair_g INN $pair_g OUTP $load_ds OUTN $load_ds \
                          VG $pair_g VGC $pair_g NB $tail_g VCM $pair_g] {
    set ty [dict get $group $net]
    box 1.0um [format %.3f [expr {$ty - 0.18}]]um 1.3um [format %.3f [expr {$ty + 0.18}]]um
    label $net c metal3
    port make $number
    incr number
}

select top cell
gds write $out/vga_stage.gds
quit -noprompt
