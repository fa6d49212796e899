# ------------------------------------------------------------------
# hpf.tcl
# Magic layout of the coupling high-pass filter
# ------------------------------------------------------------------
# run: magic -dnull -noconsole -rcfile <kit magicrc> cells/hpf/hpf.tcl
# writes build/gds/hpf.gds

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
file mkdir $out
drc off
snap internal
load hpf -force
select top cell
erase *

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {layer name x0 y0 x1 y1 number} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $name c $layer
    port make $number
}

# ------------------------------------------------------------------
# Geometry, P half; the N half is its mirror about X_MIRROR
# ------------------------------------------------------------------
set X_MIRROR    94.0
set SEGMENTS    16
set SEG_L       65.0
set SEG_PITCH   2.0
set SEG_X0      4.0
set SEG_YC      35.0
set HEAD        32.74
set CAP_W       18.25
set CAP_PITCH   22.0
set CAP_X       {11.0 33.0}
set CAP_Y       {83.0 105.0}
set STACK_X     39.0
set STACK_Y     70.0

proc mx {side x} {
    global X_MIRROR
    return [expr {$side eq "p" ? $x : $X_MIRROR - $x}]
}

proc span {side x0 x1} {
    set a [mx $side $x0]
    set b [mx $side $x1]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

foreach side {p n} {
    set tag [string toupper $side]

    # series capacitor, 2 x 2 units, bottom plate to the input
    set unit 0
    foreach y $CAP_Y {
        foreach x $CAP_X {
            set xc [mx $side $x]
            box [expr {$xc - 9.725}]um [expr {$y - 9.725}]um [expr {$xc - 9.725}]um [expr {$y - 9.725}]um
            magic::gencell sg13g2::cap_cmim c${side}$unit w $CAP_W l $CAP_W
            incr unit
        }
    }
    lassign [span $side 11.0 33.0] xa xb
    rect metal5 $xa [expr {83.0 - 2.0}] $xb [expr {83.0 + 2.0}]
    rect metal5 $xa [expr {105.0 - 2.0}] $xb [expr {105.0 + 2.0}]
    rect metal5 [expr {$xa - 2.0}] 83.0 [expr {$xa + 2.0}] 105.0
    rect metal5 [expr {$xb - 2.0}] 83.0 [expr {$xb + 2.0}] 105.0
    rect metal6 $xa [expr {83.0 - 2.0}] $xb [expr {83.0 + 2.0}]
    rect metal6 $xa [expr {105.0 - 2.0}] $xb [expr {105.0 + 2.0}]
    rect metal6 [expr {$xa - 2.0}] 83.0 [expr {$xa + 2.0}] 105.0
    rect metal6 [expr {$xb - 2.0}] 83.0 [expr {$xb + 2.0}] 105.0

    # shunt resistor, 16 segments of 65 um in series
    for {set i 0} {$i < $SEGMENTS} {incr i} {
        set xc [mx $side [expr {$SEG_X0 + $SEG_PITCH * $i}]]
        box [expr {$xc - 0.25}]um [expr {$SEG_YC - 32.93}]um [expr {$xc - 0.25}]um [expr {$SEG_YC - 32.93}]um
        magic::gencell sg13g2::rppd r${side}$i w 0.5 l $SEG_L bar 0 guard 0
    }
    for {set i 0} {$i < $SEGMENTS - 1} {incr i} {
        lassign [span $side [expr {$SEG_X0 + $SEG_PITCH * $i}] [expr {$SEG_X0 + $SEG_PITCH * ($i + 1)}]] xa xb
        set y [expr {$i % 2 == 0 ? $SEG_YC + $HEAD : $SEG_YC - $HEAD}]
        rect metal2 [expr {$xa - 0.18}] [expr {$y - 0.185}] [expr {$xb + 0.18}] [expr {$y + 0.185}]
    }

    # resistor end to the top plate, m2 up to m6 beside the array
    set last [expr {$SEG_X0 + $SEG_PITCH * ($SEGMENTS - 1)}]
    set ybot [expr {$SEG_YC - $HEAD}]
    lassign [span $side [expr {$last - 0.18}] [expr {$STACK_X + 0.5}]] xa xb
    rect metal2 $xa [expr {$ybot - 0.185}] $xb [expr {$ybot + 0.185}]
    lassign [span $side [expr {$STACK_X - 0.5}] [expr {$STACK_X + 0.5}]] xa xb
    rect metal2 $xa [expr {$ybot - 0.5}] $xb [expr {$ybot + 0.5}]
    rect via2 $xa [expr {$ybot - 0.5}] $xb [expr {$ybot + 0.5}]
    rect metal3 $xa [expr {$ybot - 0.5}] $xb [expr {$STACK_Y + 0.5}]
    rect via3 $xa [expr {$STACK_Y - 0.5}] $xb [expr {$STACK_Y + 0.5}]
    rect via4 $xa [expr {$STACK_Y - 0.5}] $xb [expr {$STACK_Y + 0.5}]
    rect via5 $xa [expr {$STACK_Y - 0.5}] $xb [expr {$STACK_Y + 0.5}]
    lassign [span $side [expr {$STACK_X - 1.3}] [expr {$STACK_X + 1.3}]] xa xb
    rect metal5 $xa [expr {$STACK_Y - 1.3}] $xb [expr {$STACK_Y + 1.3}]
    rect metal6 $xa [expr {$STACK_Y - 1.3}] $xb 84.0

    # other end to the VCM line
    lassign [span $side [expr {$SEG_X0 - 0.18}] [expr {$SEG_X0 + 0.18}]] xa xb
    rect metal2 $xa 0.3 $xb [expr {$ybot + 0.185}]

    # ports of this half
    lassign [span $side 1.0 3.0] xa xb
    pin metal5 IN$tag $xa 90.0 $xb 92.0 [expr {$side eq "p" ? 2 : 3}]
    lassign [span $side [expr {$STACK_X - 0.5}] [expr {$STACK_X + 0.5}]] xa xb
    pin metal3 OUT$tag $xa 40.0 $xb 42.0 [expr {$side eq "p" ? 4 : 5}]
}

# ------------------------------------------------------------------
# VCM line and substrate tie
# ------------------------------------------------------------------
rect metal2 [expr {$SEG_X0 - 0.18}] 0.3 [expr {$X_MIRROR - $SEG_X0 + 0.18}] 0.7
pin metal2 VCM 46.0 0.3 48.0 0.7 6
rect ptapdiff 0.0 -3.0 $X_MIRROR -1.5
rect ptapc 0.2 -2.8 [expr {$X_MIRROR - 0.2}] -1.7
rect metal1 0.0 -3.0 $X_MIRROR -1.5
pin metal1 VSS 46.0 -3.0 48.0 -1.5 1

select top cell
port renumber
gds write $out/hpf.gds
quit -noprompt
