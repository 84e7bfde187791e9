# lna_core layout

set out [file normalize build/layout]

# Drawing helpers

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc metal {n x1 y1 x2 y2} {
    rect metal$n $x1 $y1 $x2 $y2
}

proc hwire {n x1 x2 y w} {
    metal $n $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {n x y1 y2 w} {
    metal $n [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Stack vias from metal lo to metal hi at x y; sx and sy size the cut area.
# Level 5 is TopVia1, whose TopMetal1 pad must be 1.64 um at least.
proc stack {lo hi x y {sx 0.2} {sy 0.2}} {
    for {set n $lo} {$n < $hi} {incr n} {
        if {$n == 5} {
            set hx [expr {max($sx, 0.62) / 2.0}]
            set hy [expr {max($sy, 0.62) / 2.0}]
            rect via5 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
            set ex [expr {max($hx + 0.35, 0.82)}]
            set ey [expr {max($hy + 0.35, 0.82)}]
            metal 6 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
            metal 5 [expr {$x - $hx - 0.05}] [expr {$y - $hy - 0.05}] \
                [expr {$x + $hx + 0.05}] [expr {$y + $hy + 0.05}]
        } else {
            set hx [expr {$sx / 2.0}]
            set hy [expr {$sy / 2.0}]
            rect via$n [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
            set px [expr {max($hx + 0.05, 0.2)}]
            set py [expr {max($hy + 0.05, 0.2)}]
            metal $n [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
            metal [expr {$n + 1}] [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
        }
    }
}

proc pin {text n x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $text c metal$n
    port make
}

# Device placement

# Place a generator cell centred at cx cy and keep its parameters.
proc device {kind name cx cy args} {
    global dev
    box 0 0 0 0
    set params [sg13g2::${kind}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    magic::gencell sg13g2::$kind $name {*}$params
    select cell $name
    set b [box values]
    set wx [expr {[lindex $b 2] - [lindex $b 0]}]
    set wy [expr {[lindex $b 3] - [lindex $b 1]}]
    set llx [snap [expr {$cx - $wx / 2.0}]]
    set lly [snap [expr {$cy - $wy / 2.0}]]
    move to $llx $lly
    select clear
    set dev($name) [dict merge $params [dict create kind $kind \
        cx [expr {$llx + $wx / 2.0}] cy [expr {$lly + $wy / 2.0}]]]
}

proc par {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# Draw a MOS with its guard ring; the fingers' gates are joined in metal.
# The generator's own gate bars sit too close to the longer drain and source
# stubs of a long device, so those get bars of their own, set further out.
proc mos {kind name cx cy w l nf args} {
    set joined [expr {$nf > 1 && $l < 0.2 ? 1 : 0}]
    device $kind $name $cx $cy w $w l $l nf $nf guard 1 conn_gates $joined {*}$args
    if {$nf > 1 && !$joined} {
        set xa [gate_x $name 0]
        set xb [gate_x $name [expr {$nf - 1}]]
        set cy [par $name cy]
        foreach side {1 -1} {
            set y1 [expr {$cy + $side * ($w / 2.0 + 0.115)}]
            set y2 [expr {$cy + $side * ($w / 2.0 + 0.325)}]
            metal 1 [expr {$xa - 0.215}] $y1 [expr {$xb + 0.215}] $y2
            set y1 [expr {$cy + $side * ($w / 2.0 + 0.19)}]
            set y2 [expr {$cy + $side * ($w / 2.0 + 0.39)}]
            metal 2 [expr {$xa - 0.14}] $y1 [expr {$xb + 0.14}] $y2
        }
    }
}

proc pitch {name} {
    return [expr {[par $name l] + 0.38}]
}

# x of source/drain strip k, from 0 to nf; even strips are drains
proc strip {name k} {
    return [expr {[par $name cx] + ($k - [par $name nf] / 2.0) * [pitch $name]}]
}

proc gate_x {name k} {
    return [expr {[strip $name $k] + [pitch $name] / 2.0}]
}

# centre line of the gate bar on the top (1) or bottom (-1)
proc gate_y {name side} {
    set off [expr {[par $name l] < 0.2 ? 0.22 : 0.29}]
    return [expr {[par $name cy] + $side * ([par $name w] / 2.0 + $off)}]
}

# outer edges of the guard ring metal, from the device centre
proc ring_x {name} {
    return [expr {[par $name nf] / 2.0 * [pitch $name] + 0.59}]
}

proc ring_y {name} {
    return [expr {[par $name w] / 2.0 + 0.67}]
}

# strap bands over the fingers: upper (1), middle (0) and lower (-1)
proc band {name side} {
    set cy [par $name cy]
    if {$side > 0} {
        return [list [expr {$cy + 0.24}] [expr {$cy + 0.7}]]
    } elseif {$side < 0} {
        return [list [expr {$cy - 0.7}] [expr {$cy - 0.24}]]
    }
    return [list [expr {$cy - 0.3}] [expr {$cy + 0.3}]]
}

proc band_y {name side} {
    lassign [band $name $side] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Strap the drains (parity 0) or sources (parity 1) in metal3 across one band,
# reaching out to x1 and x2.
proc strap {name parity side x1 x2} {
    set nf [par $name nf]
    lassign [band $name $side] y1 y2
    set first $parity
    set last [expr {$nf - (($nf - $parity) % 2)}]
    set xa [expr {min($x1, $x2, [strip $name $first] - 0.15)}]
    set xb [expr {max($x1, $x2, [strip $name $last] + 0.15)}]
    metal 3 $xa $y1 $xb $y2
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [strip $name $k]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.005}] [expr {$x + 0.1}] [expr {$y2 - 0.005}]
    }
}

# Run a gate bar out in metal2 to x and stack it up to metal hi there.
proc gate_out {name side x hi} {
    set y [gate_y $name $side]
    set xa [gate_x $name 0]
    set xb [gate_x $name [expr {[par $name nf] - 1}]]
    set xe [expr {abs($x - $xa) > abs($x - $xb) ? $xa : $xb}]
    hwire 2 $xe $x $y 0.2
    stack 2 $hi $x $y
}

# Tie a guard ring to metal3 on its left (-1) or right (1) side at y.
proc ring_tie {name side y} {
    set x [expr {[par $name cx] + $side * ([ring_x $name] - 0.02)}]
    stack 1 3 $x $y
    return $x
}

# resistor terminal pads: top (1) and bottom (-1)
proc res_y {name side} {
    return [expr {[par $name cy] + $side * ([par $name l] / 2.0 + 0.24)}]
}

proc res_ring_x {name} {
    return [expr {[par $name w] / 2.0 + 0.64}]
}

proc res_ring_y {name} {
    return [expr {[par $name l] / 2.0 + 1.07}]
}

proc resistor {kind name cx cy w l} {
    device $kind $name $cx $cy w $w l $l bar 0
}

# Stack a resistor pad up to metal hi.
proc res_out {name side hi} {
    set x [par $name cx]
    set y [res_y $name $side]
    stack 2 $hi $x $y
    return [list $x $y]
}

# Tie a resistor's guard ring to metal3 on its left (-1) or right (1) side.
proc res_tie {name side {dy 0}} {
    set x [expr {[par $name cx] + $side * ([res_ring_x $name] - 0.08)}]
    set y [expr {[par $name cy] + $dy}]
    stack 1 3 $x $y
    return [list $x $y]
}

proc cap {name cx cy size} {
    device cap_cmim $name $cx $cy w $size l $size
}

# Floorplan

# Fix the generators' random cell names, so that every run writes the same GDS.
random seed 1
box 0 0 0 0
load lna_core -silent

# rows of the input stage, columns of the capacitor grid
set yM2 4.5
set yM1B 10.0
set yM1T 15.5
set yM3B 22.5
set yM3T 30.0
set channel 6.0
set xcap {16.5 53.5 86.5}
set ycap {-18.5 52.0 85.0 118.0 151.0}

# Draw an input-stage MOS of fingers w wide whose drain strap runs in band
# dband, with its gate contacts on the top (gate 1) or bottom (gate -1) end of
# the fingers only.
# Its drains and sources are contacted over 60% of the finger and take their
# vias on opposite halves, which cuts the coupling between neighbouring strips
# to less than half; the one-sided gate halves the gate's load.
proc offset_via_mos {kind name cx cy w nf dband gate} {
    global dev

    # A leading + or - anchors the vias at the bottom or top of the finger,
    # before the cell is flipped for a bottom gate.
    if {$dband * $gate > 0} {
        set drain_via -45
        set source_via +45
    } else {
        set drain_via +45
        set source_via -45
    }

    # The generator moves the fingers 0.095 um off the ring's centre when one
    # gate contact is left out; the ring is widened to keep the tap rules.
    set offset 0.095
    mos $kind $name $cx [expr {$cy + $gate * $offset}] $w 0.13 $nf diffcov 60 \
        viadrn $drain_via viasrc $source_via botc 0 set_y_to_guard 0.9
    if {$gate < 0} {
        select cell $name
        upsidedown
        select clear
    }
    dict set dev($name) cy [expr {[par $name cy] - $gate * $offset}]
    dict set dev($name) ring_centre [expr {[par $name cy] + $gate * $offset}]

    # Cover the via1 ends that stick out of the shortened contacts.
    set cy [par $name cy]
    set contact_end [expr {0.3 * ($w - 0.14) - 0.01}]
    set via_end [expr {$w / 2.0 - 0.23}]
    for {set k 0} {$k <= $nf} {incr k} {
        set side [expr {$k % 2 == 0 ? $dband : -$dband}]
        set x [strip $name $k]
        metal 1 [expr {$x - 0.13}] [expr {$cy + $side * $contact_end}] [expr {$x + 0.13}] [expr {$cy + $side * $via_end}]
    }
}

# Input pair and cascodes, mirrored about x = 0; M1 and M3 are cross-quads.
foreach {s p o} {-1 p n 1 n p} {
    set w68 [expr {68 * 0.51 + 1.18}]
    set w67 [expr {67 * 0.51 + 1.18}]
    set w25 [expr {25 * 0.51 + 1.18}]
    set w75 [expr {75 * 0.51 + 1.18}]
    offset_via_mos sg13_lv_nmos M1[string toupper $p]_a [expr {$s * ($channel + $w68 / 2.0)}] $yM1T 2 68 -1 1
    offset_via_mos sg13_lv_nmos M1[string toupper $o]_b [expr {$s * ($channel + $w67 / 2.0)}] $yM1B 2 67 [expr {-$s}] $s
    offset_via_mos sg13_lv_pmos M3[string toupper $p]_a [expr {$s * ($channel + $w25 / 2.0)}] $yM3T 3 25 1 -1
    offset_via_mos sg13_lv_pmos M3[string toupper $o]_b [expr {$s * ($channel + $w25 / 2.0)}] $yM3B 3 25 [expr {-$s}] $s
    offset_via_mos sg13_lv_nmos M2[string toupper $p] [expr {$s * ($channel + $w75 / 2.0)}] $yM2 2 75 $s [expr {-$s}]
}

# Common-mode sense resistors, side by side in the channel
foreach {s p} {-1 P 1 N} {
    resistor rppd RC$p [expr {$s * 1.4}] [expr {[band_y M2$p $s] + 11.3 + 0.24}] 1 22.6
}

# Capacitor grid; side columns hold the inp capacitors, the centre the OTA's
foreach {s p} {-1 P 1 N} {
    set x0 [expr {$s * [lindex $xcap 0]}]
    set x1 [expr {$s * [lindex $xcap 1]}]
    set x2 [expr {$s * [lindex $xcap 2]}]
    cap C4${p}_1 $x0 [lindex $ycap 0] 30
    cap C2$p $x1 [lindex $ycap 0] 30
    cap C1${p}_1 $x2 [lindex $ycap 0] 30
    cap C1${p}_2 $x1 [lindex $ycap 1] 30
    cap C1${p}_3 $x2 [lindex $ycap 1] 30
    cap C3${p}_1 $x1 [lindex $ycap 2] 30
    cap C1${p}_4 $x2 [lindex $ycap 2] 30
    cap C3${p}_2 $x1 [lindex $ycap 3] 30
    cap C3${p}_3 $x2 [lindex $ycap 3] 30
    cap C3${p}_4 $x1 [lindex $ycap 4] 30
    cap C3${p}_5 $x2 [lindex $ycap 4] 30
}
set k 1
foreach row {2 3 4} {
    foreach s {-1 1} {
        cap CC_$k [expr {$s * [lindex $xcap 0]}] [lindex $ycap $row] 30
        incr k
    }
}
cap CCM -23.5 53.5 18.2

# Common-mode amplifier: pair and mirror with a dummy at each end
set yPair 42.0
set yMirror 36.5
foreach {name x} {DA1 -7.0 MA -2.5 MB 2.5 DA2 7.0} {
    mos sg13_lv_nmos $name $x $yPair 2 1 1
}
foreach {name x} {DP1 -4.5 MPA -1.5 MPB 1.5 DP2 4.5} {
    device sg13_lv_pmos $name $x $yMirror w 0.15 l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
}
resistor rhigh RSA -1.81 57.0 0.5 20
resistor rhigh RSB 1.81 57.0 0.5 20
mos sg13_lv_nmos MT -5.5 64.0 1 2 1
resistor rhigh R3P -9.5 36.0 0.5 1.4
resistor rhigh R3N 9.5 36.0 0.5 1.4

# Feedback follower, its sink and the bias resistors, mirrored
foreach {s p} {-1 P 1 N} {
    resistor rppd RD$p [expr {$s * 45.8}] [expr {$yM1B + 0.2}] 4 3.7
    mos sg13_lv_nmos M5$p [expr {$s * 57.0}] $yM2 2 0.5 20
    mos sg13_lv_nmos M4$p [expr {$s * 57.0}] $yM1B 2 0.5 15
    resistor rppd R5$p [expr {$s * 68.0}] [expr {$yM2 + 2.5}] 1 1.4
    resistor rppd R2$p [expr {$s * 66.8}] [expr {$yM1B + 1.0}] 2 0.6
    resistor rhigh R1$p [expr {$s * 71.5}] [expr {$yM2 + 2.0}] 0.5 1.94
    # R4 is ten 24 um segments in series.
    for {set k 0} {$k < 10} {incr k} {
        resistor rhigh R4${p}_$k [expr {$s * (76.0 + 2.9 * $k)}] [expr {$yM2 + 14.0}] 0.5 24
    }
}

# Input stage wiring
# Each side's x and gate nets run on metal4 tracks in the channel. The
# bottom-row device of each quad belongs to the far side, so its drain strap
# crosses the channel in the other band and its gate leaves from the other bar.
set vss_spine 43.0
set vdd_spine 28.5
set y_g1 18.5
set gate_track 4.5
set y_g3 32.35
set y_vss -1.2
set y_vdd 33.0
foreach {s p o} {-1 P N 1 N P} {
    set xtrack [expr {$s * 1.5}]
    set gtrack [expr {$s * $gate_track}]
    set vss_x [expr {$s * $vss_spine}]
    set vdd_x [expr {$s * $vdd_spine}]

    # M1 and M3, own half in the top row, drains clear of the gate
    foreach {m spine dband gate} [list M1 $vss_x -1 1 M3 $vdd_x 1 -1] {
        set top ${m}${p}_a
        strap $top 0 $dband $xtrack $xtrack
        stack 3 4 $xtrack [band_y $top $dband]
        strap $top 1 [expr {-$dband}] $spine $spine
        ring_tie $top $s [band_y $top [expr {-$dband}]]
        stack 3 4 $spine [band_y $top [expr {-$dband}]]
        gate_out $top $gate $gtrack 4

        set bottom ${m}${o}_b
        set far [expr {-$xtrack}]
        strap $bottom 0 [expr {-$s}] $far $far
        stack 3 4 $far [band_y $bottom [expr {-$s}]]
        strap $bottom 1 $s $spine $spine
        ring_tie $bottom $s [band_y $bottom $s]
        stack 3 4 $spine [band_y $bottom $s]
        gate_out $bottom $s [expr {-$gtrack}] 4
    }
    vwire 4 $gtrack [gate_y M1${p}_b [expr {-$s}]] [expr {$y_g1 + 0.2}] 0.4
    vwire 4 $gtrack [gate_y M3${p}_b [expr {-$s}]] [expr {$y_g3 + 0.2}] 0.4

    # M2, with the sense resistor on its drain strap
    set m2 M2$p
    strap $m2 1 [expr {-$s}] $xtrack $xtrack
    stack 3 4 $xtrack [band_y $m2 [expr {-$s}]]
    strap $m2 0 $s [par RC$p cx] [par RD$p cx]
    res_out RC$p -1 3
    gate_out $m2 [expr {-$s}] 0 4

    # M2's ring to M1's above it
    set ring_half 2.355
    vwire 1 [expr {$s * 20.0}] [expr {[par $m2 ring_centre] + $ring_half - 0.16}] \
        [expr {[par M1${o}_b ring_centre] - $ring_half + 0.16}] 0.3

    # x track, supply spines
    vwire 4 $xtrack [expr {[band_y $m2 [expr {-$s}]] - 0.2}] [expr {[band_y M3${p}_a 1] + 0.2}] 0.4
    vwire 4 $vss_x [expr {$y_vss - 0.5}] [expr {[band_y M1${p}_a 1] + 0.2}] 0.6
    stack 4 5 $vss_x $y_vss 0.4 0.4
    vwire 4 $vdd_x [expr {[band_y M3${o}_b $s] - 0.2}] [expr {$y_vdd + 0.5}] 0.6
    stack 4 5 $vdd_x $y_vdd 0.4 0.4
}
vwire 4 0 -35 [gate_y M2P 1] 0.4

# cm between the sense resistors, up the axis
foreach p {P N} {
    res_out RC$p 1 3
}
hwire 3 [par RCP cx] [par RCN cx] [res_y RCP 1] 0.4
vwire 3 [par RCN cx] [res_y RCP 1] [res_y RCN 1] 0.4
stack 3 4 -0.6 [res_y RCP 1]

# Supply buses
hwire 5 -99 99 $y_vss 1.0
hwire 5 -99 99 $y_vdd 1.0

# Common-mode amplifier wiring

# Run the small PMOS terminals out in metal1: drain left, source right, gate up.
proc tiny_stubs {name} {
    set x [par $name cx]
    set y [par $name cy]
    metal 1 [expr {$x - 1.0}] [expr {$y - 0.08}] [expr {$x - 0.155}] [expr {$y + 0.08}]
    metal 1 [expr {$x + 0.155}] [expr {$y - 0.08}] [expr {$x + 1.0}] [expr {$y + 0.08}]
    metal 1 [expr {$x - 0.13}] [expr {$y + 0.29}] [expr {$x + 0.13}] [expr {$y + 1.05}]
    metal 1 [expr {$x - 0.13}] [expr {$y - 0.7}] [expr {$x + 0.13}] [expr {$y - 0.29}]
}

# Draw the mirror row, its well and tap.
set yTap [expr {$yMirror - 1.6}]
rect nwell -6.2 [expr {$yTap - 0.5}] 6.2 [expr {$yMirror + 1.7}]
rect nsubdiff -5.9 [expr {$yTap - 0.15}] 5.9 [expr {$yTap + 0.15}]
rect nsubdiffcont -5.83 [expr {$yTap - 0.08}] 5.83 [expr {$yTap + 0.08}]
metal 1 -5.9 [expr {$yTap - 0.1}] 5.9 [expr {$yTap + 0.1}]
foreach x {-5.6 5.6} {
    vwire 1 $x $y_vdd $yTap 0.2
    stack 1 5 $x $y_vdd
}
foreach name {DP1 MPA MPB DP2} {
    tiny_stubs $name
}
foreach name {DP1 DP2} {
    set x [par $name cx]
    metal 1 [expr {$x - 1.1}] [expr {$yMirror + 0.85}] [expr {$x + 0.13}] [expr {$yMirror + 1.05}]
    vwire 1 [expr {$x - 1.0}] $yTap [expr {$yMirror + 1.05}] 0.2
    vwire 1 [expr {$x + 1.0}] $yTap [expr {$yMirror + 0.08}] 0.2
}
foreach name {MPA MPB} {
    vwire 1 [expr {[par $name cx] + 1.0}] $yTap $yMirror 0.2
    stack 1 2 [expr {[par $name cx] + 1.0}] $yMirror
    stack 1 3 [par $name cx] [expr {$yMirror + 1.05}]
}

# om: MA drain, the mirror's diode and both mirror gates
stack 1 3 [expr {[par MPA cx] - 1.0}] $yMirror
strap MA 0 -1 -3.6 -3.6
vwire 3 -3.6 [expr {$yMirror - 0.2}] [expr {[band_y MA -1] + 0.25}] 0.4
hwire 3 -3.6 [expr {[par MPA cx] - 1.0}] $yMirror 0.4
hwire 3 -3.6 [par MPB cx] [expr {$yMirror + 1.05}] 0.4

# pair sources to the degeneration resistors, tail to MT
strap MA 1 1 -1.81 -1.81
stack 3 4 -1.81 [band_y MA 1]
vwire 4 -1.81 [band_y MA 1] [res_y RSA -1] 0.4
res_out RSA -1 4
strap MB 1 1 1.81 1.81
stack 3 4 1.81 [band_y MB 1]
vwire 4 1.81 [band_y MB 1] [res_y RSB -1] 0.4
res_out RSB -1 4
set xd [strip MT 0]
strap MT 0 0 $xd $xd
vwire 3 $xd [par MT cy] [res_y RSA 1] 0.4
hwire 3 $xd [par RSB cx] [res_y RSA 1] 0.4
res_out RSA 1 3
res_out RSB 1 3
strap MT 1 0 [expr {[par MT cx] + [ring_x MT] - 0.02}] [expr {[par MT cx] + [ring_x MT] - 0.02}]
ring_tie MT 1 [par MT cy]

# gates: cm on MA, vcm on MB, vbt on MT
set y_cm [res_y RCP 1]
vwire 4 -0.6 $y_cm [gate_y MA -1] 0.4
gate_out MA -1 -0.6 4
metal 2 -2.7 [expr {[gate_y MA 1] - 0.2}] -2.3 [expr {[gate_y MA 1] + 0.2}]
gate_out MB 1 2.5 4
metal 2 2.3 [expr {[gate_y MB -1] - 0.2}] 2.7 [expr {[gate_y MB -1] + 0.2}]
vwire 4 2.5 [gate_y MB 1] [expr {$yPair + 1.1}] 0.4
hwire 4 2.5 10.5 [expr {$yPair + 1.1}] 0.4
gate_out MT 1 [par MT cx] 4
metal 2 -5.7 [expr {[gate_y MT -1] - 0.2}] -5.3 [expr {[gate_y MT -1] + 0.2}]
vwire 4 -5.5 [gate_y MT 1] 66.0 0.4
hwire 4 -5.5 -9.0 66.0 0.4

# dummies shorted to their rings
foreach name {DA1 DA2} {
    set xl [expr {[par $name cx] - [ring_x $name] + 0.02}]
    set xr [expr {[par $name cx] + [ring_x $name] - 0.02}]
    strap $name 0 -1 $xl $xl
    ring_tie $name -1 [band_y $name -1]
    strap $name 1 1 $xr $xr
    ring_tie $name 1 [band_y $name 1]
    hwire 2 [par $name cx] [expr {$xr + 0.1}] [gate_y $name 1] 0.2
    vwire 2 $xr [band_y $name 1] [expr {[gate_y $name 1] + 0.1}] 0.2
    metal 2 [expr {[par $name cx] - 0.2}] [expr {[gate_y $name -1] - 0.2}] \
        [expr {[par $name cx] + 0.2}] [expr {[gate_y $name -1] + 0.2}]
}

# ota: MB and MPB drains, up to the compensation capacitors and out to R3
strap MB 0 -1 0.5 0.5
stack 3 4 0.5 [band_y MB -1]
stack 1 4 [expr {[par MPB cx] - 1.0}] $yMirror
set y_ota_top [expr {[lindex $ycap 2] - 17.0}]
vwire 4 0.5 $yMirror $y_ota_top 0.4
stack 4 6 0.5 $y_ota_top
metal 6 -3.0 [expr {$y_ota_top - 0.82}] 3.0 [expr {[lindex $ycap 4] + 15.0}]
set y_ota_r3 [expr {$yPair + 3.3}]
stack 4 5 0.5 $y_ota_r3
hwire 5 -9.5 9.5 $y_ota_r3 0.4
foreach p {P N} {
    set x [par R3$p cx]
    stack 3 5 $x $y_ota_r3
    vwire 3 $x [res_y R3$p 1] $y_ota_r3 0.4
    res_out R3$p 1 3
}

# cm on to the common-mode capacitor
set y_ccm [expr {$y_cm + 12.0}]
stack 4 5 -0.6 $y_ccm
hwire 5 -0.6 -15.5 $y_ccm 0.4
stack 5 6 -15.5 $y_ccm
metal 6 -16.32 $y_ccm -14.68 [expr {[par CCM cy] - 7.0}]

# vss up both sides of the amplifier, with the rings tied to it
set y_ring [expr {$yPair - [ring_y MA] + 0.08}]
metal 1 -10.5 [expr {$y_ring - 0.08}] 10.5 [expr {$y_ring + 0.08}]
foreach s {-1 1} {
    set x [expr {$s * 10.5}]
    vwire 6 $x [expr {$y_vss - 0.82}] [expr {[par MT cy] + 0.82}] 1.64
    stack 5 6 $x $y_vss
    stack 1 6 $x $y_ring
    stack 1 6 $x [par R3P cy]
}
metal 5 -14.1 [expr {[par CCM cy] + 2.6}] -10.1 [expr {[par CCM cy] + 3.4}]
stack 5 6 -10.5 [expr {[par CCM cy] + 3.0}]
stack 1 6 -10.5 [expr {[par MT cy] - 0.5}]
metal 1 -10.5 [expr {[par MT cy] - 0.7}] [expr {[par MT cx] - [ring_x MT] + 0.1}] [expr {[par MT cy] - 0.3}]
metal 1 [expr {[par MT cx] + [ring_x MT] - 0.1}] [expr {[par MT cy] - 0.5}] \
    [expr {[par RSA cx] - [res_ring_x RSA] + 0.1}] [expr {[par MT cy] + 0.2}]
metal 1 [expr {[par RSA cx] + [res_ring_x RSA] - 0.1}] 51.9 [expr {[par RSB cx] - [res_ring_x RSB] + 0.1}] 52.1

# g3 from the channel to R3 and the C3 capacitors
foreach {s p} {-1 P 1 N} {
    set xg [expr {$s * $gate_track}]
    set xr [par R3$p cx]
    set xv [expr {$s * 13.0}]
    hwire 3 $xg $xv $y_g3 0.4
    stack 3 4 $xg $y_g3
    vwire 3 $xr $y_g3 [res_y R3$p -1] 0.4
    res_out R3$p -1 3
    stack 3 4 $xv $y_g3
    set yt [expr {[lindex $ycap 2] - 17.0}]
    set xc3 [expr {$s * ([lindex $xcap 1] - 15.6)}]
    set xt [expr {$xc3 - $s * 0.6}]
    vwire 4 $xv $y_g3 $yt 0.4
    hwire 4 $xv $xt $yt 0.4
    vwire 4 $xt $yt [expr {$yt + 4.0}] 0.4
    stack 4 5 $xt [expr {$yt + 4.0}]
    metal 5 [expr {$xt - $s * 0.2}] [expr {$yt + 3.6}] [expr {$xc3 + $s * 0.05}] [expr {$yt + 4.4}]

    # Tie the compensation capacitors' bottom plates to the vdd bus through the
    # vdd spine, which keeps vdd 9 um away from the C1 bottom plates.
    set ycc [expr {[lindex $ycap 2] - 15.6}]
    set xs [expr {$s * $vdd_spine}]
    vwire 4 $xs $y_vdd [expr {$yt - 1.0}] 0.6
    stack 4 5 $xs [expr {$yt - 1.0}]
    vwire 5 $xs [expr {$yt - 1.0}] [expr {$ycc + 0.3}] 0.6
}

# Follower, sink and bias resistors

set y_vb5 0.0
set y_vb1 0.9
set y_vb4 1.8
hwire 5 -57.2 57.2 $y_vb5 0.4
hwire 5 -71.7 71.7 $y_vb1 0.4
hwire 5 -102.3 102.3 $y_vb4 0.4
foreach {s p} {-1 P 1 N} {
    set m4 M4$p
    set m5 M5$p
    set xs [expr {$s * 47.2}]

    # s4: M5 drain, M4 source, R2, C2's bottom plate
    set r2 R2$p
    strap $m5 0 1 $xs $xs
    stack 3 4 $xs [band_y $m5 1]
    strap $m4 1 -1 $xs [par $r2 cx]
    stack 3 4 $xs [band_y $m4 -1]
    set yc2 [expr {[lindex $ycap 0] + 15.6}]
    metal 5 [expr {$xs - 0.3}] [expr {$yc2 - 0.1}] [expr {$xs + 0.3}] [expr {$yc2 + 0.85}]
    stack 4 5 $xs [expr {$yc2 + 0.45}]
    vwire 4 $xs [expr {$yc2 + 0.45}] [expr {[band_y $m4 -1] + 0.2}] 0.4
    vwire 3 [par $r2 cx] [band_y $m4 -1] [res_y $r2 -1] 0.4
    res_out $r2 -1 3

    # R2 to inp on C2's top plate
    res_out $r2 1 6
    set xr2 [par $r2 cx]
    metal 6 [expr {$xr2 - 0.82}] [expr {[lindex $ycap 0] + 14.0}] [expr {$xr2 + 0.82}] [res_y $r2 1]

    # M5: source to R5, gate to vb5
    set r5 R5$p
    strap $m5 1 -1 [par $r5 cx] [par $r5 cx]
    vwire 3 [par $r5 cx] [band_y $m5 -1] [res_y $r5 -1] 0.4
    res_out $r5 -1 3
    vwire 2 [par $m5 cx] $y_vb5 [gate_y $m5 -1] 0.2
    stack 2 5 [par $m5 cx] $y_vb5

    # Ground R5's top end on its ring, and the R5 and R2 rings on M5's and M4's.
    res_out $r5 1 3
    lassign [res_tie $r5 [expr {-$s}] [expr {[res_y $r5 1] - [par $r5 cy]}]] xt yt
    hwire 3 $xt [par $r5 cx] $yt 0.4
    set xa [expr {[par $m5 cx] + $s * ([ring_x $m5] - 0.05)}]
    set xb [expr {[par $r5 cx] - $s * ([res_ring_x $r5] - 0.05)}]
    metal 1 $xa [expr {[par $r5 cy] - 1.5}] $xb [expr {[par $r5 cy] - 1.1}]
    set xa [expr {[par $m4 cx] + $s * ([ring_x $m4] - 0.05)}]
    set xb [expr {[par $r2 cx] - $s * ([res_ring_x $r2] - 0.05)}]
    metal 1 $xa [expr {[par $r2 cy] - 0.9}] $xb [expr {[par $r2 cy] - 0.5}]

    # RD between sp and vdd, its ring on the vss spine
    set rd RD$p
    vwire 3 [par $rd cx] [res_y $rd -1] [band_y M2$p $s] 0.4
    res_out $rd -1 3
    res_out $rd 1 5
    vwire 5 [par $rd cx] [res_y $rd 1] $y_vdd 0.4
    lassign [res_tie $rd [expr {-$s}] -2.0] xt yt
    stack 3 4 $xt $yt

    # M4: drain to vdd in metal5, gate to g4
    set xd [expr {$s * 65.5}]
    strap $m4 0 1 $xd $xd
    stack 3 5 $xd [band_y $m4 1]
    vwire 5 $xd [band_y $m4 1] $y_vdd 0.6
    gate_out $m4 1 [expr {$s * 49.5}] 4

    # g4: C4's bottom plate, M4's gate, the end of R4
    # Past the M1 rows g4 steps up, to clear RD's top pad.
    set y_g4 [expr {($yM1B + $yM1T) / 2.0}]
    set y_g4_out [expr {$y_g4 + 0.85}]
    set xc4 [expr {$s * 30.0}]
    set yc4 [expr {[lindex $ycap 0] + 15.6}]
    metal 5 [expr {$xc4 - 0.3}] [expr {$yc4 - 0.1}] [expr {$xc4 + 0.3}] [expr {$yc4 + 0.85}]
    stack 4 5 $xc4 [expr {$yc4 + 0.45}]
    vwire 4 $xc4 [expr {$yc4 + 0.45}] $y_g4 0.4
    stack 3 4 $xc4 $y_g4
    hwire 3 $xc4 [expr {$s * 45.0}] $y_g4 0.4
    stack 3 4 [expr {$s * 45.0}] $y_g4
    set x40 [par R4${p}_0 cx]
    vwire 4 [expr {$s * 45.0}] $y_g4 $y_g4_out 0.4
    hwire 4 [expr {$s * 45.0}] $x40 $y_g4_out 0.4
    vwire 4 [expr {$s * 49.5}] [gate_y $m4 1] $y_g4_out 0.4
    res_out R4${p}_0 -1 4
    vwire 4 $x40 [res_y R4${p}_0 -1] $y_g4_out 0.4

    # R4 segments in series, the far end to vb4
    for {set k 0} {$k < 9} {incr k} {
        set a R4${p}_$k
        set b R4${p}_[expr {$k + 1}]
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        res_out $a $side 3
        res_out $b $side 3
        hwire 3 [par $a cx] [par $b cx] [res_y $a $side] 0.4
    }
    set r49 R4${p}_9
    vwire 2 [par $r49 cx] $y_vb4 [res_y $r49 -1] 0.2
    stack 2 5 [par $r49 cx] $y_vb4
    set yb [expr {[par $r49 cy] - [res_ring_y $r49] + 0.08}]
    metal 1 [expr {$s * 74.5}] [expr {$yb - 0.08}] [expr {[par $r49 cx] + $s * 0.89}] [expr {$yb + 0.08}]
    vwire 1 [expr {$s * 74.6}] $y_vss [expr {$yb + 0.08}] 0.2
    stack 1 5 [expr {$s * 74.6}] $y_vss

    # R1 between vb1 and g1
    set r1 R1$p
    vwire 2 [par $r1 cx] $y_vb1 [res_y $r1 -1] 0.2
    stack 2 5 [par $r1 cx] $y_vb1
    res_out $r1 1 3
    set yb [expr {[par $r1 cy] - [res_ring_y $r1] + 0.08}]
    vwire 1 [par $r1 cx] $y_vss $yb 0.2
    stack 1 5 [par $r1 cx] $y_vss

    # rings of M4 and M5 to vss
    vwire 1 [par $m5 cx] [expr {[par $m5 cy] + [ring_y $m5] - 0.1}] [expr {[par $m4 cy] - [ring_y $m4] + 0.1}] 0.3
    set xm [expr {[par $m5 cx] + $s * ([ring_x $m5] - 0.3)}]
    vwire 1 $xm $y_vss [expr {[par $m5 cy] - [ring_y $m5] + 0.1}] 0.3
    stack 1 5 $xm $y_vss

    # g1 from the channel up to the nearest C1 capacitor
    set y0 [expr {[lindex $ycap 0] + 15.6}]
    set y1 [expr {[lindex $ycap 1] - 15.6}]
    set xg [expr {$s * ([lindex $xcap 1] - 13.5)}]
    hwire 3 [expr {$s * $gate_track}] $xg $y_g1 0.4
    stack 3 4 [expr {$s * $gate_track}] $y_g1
    stack 3 4 $xg $y_g1
    vwire 4 $xg $y_g1 [expr {$y1 - 0.45}] 0.4
    stack 4 5 $xg [expr {$y1 - 0.45}]
    metal 5 [expr {$xg - 0.3}] [expr {$y1 - 0.85}] [expr {$xg + 0.3}] [expr {$y1 + 0.1}]

    # Link the C1 capacitor below the buses, and R1, to the others.
    set xl [expr {$s * ([lindex $xcap 2] - 9.0)}]
    hwire 3 [par $r1 cx] $xl [res_y $r1 1] 0.4
    stack 3 4 $xl [res_y $r1 1]
    metal 5 [expr {$xl - 0.3}] [expr {$y0 - 0.1}] [expr {$xl + 0.3}] [expr {$y0 + 0.85}]
    stack 4 5 $xl [expr {$y0 + 0.45}]
    metal 5 [expr {$xl - 0.3}] [expr {$y1 - 0.85}] [expr {$xl + 0.3}] [expr {$y1 + 0.1}]
    stack 4 5 $xl [expr {$y1 - 0.45}]
    vwire 4 $xl [expr {$y0 + 0.45}] [expr {$y1 - 0.45}] 0.4

    # sp up to TopMetal1 and down onto C4's top plate
    set xsp [expr {$s * 28.5}]
    set ysp [band_y M2$p $s]
    stack 3 6 $xsp $ysp
    vwire 6 $xsp [expr {[lindex $ycap 0] + 13.5}] [expr {$ysp + 0.82}] 1.64

    # Screen C2's top plate (inp) from C4's (sp) with a vss strip. The 0.8 fF
    # between the plates would count about 3.5 times over in the pin capacitance.
    set xshield [expr {[par C4${p}_1 cx] + $s * (14.8 + 1.64 + 0.82)}]
    vwire 6 $xshield [expr {[lindex $ycap 0] - 14.8}] [expr {$y_vss + 0.82}] 1.64
    stack 5 6 $xshield $y_vss
}

# Capacitor plates

# Join two capacitors' bottom (5) or top (6) plates across the gap between them,
# over the narrower plate's whole side unless half is given. Whole-side joins
# cut the fringe of the inp plates to the substrate by about 3 fF.
proc join_caps {layer a b {half 0}} {
    if {$half == 0} {
        set half [expr {min([par $a w], [par $b w]) / 2.0 + ($layer == 5 ? 0.6 : -0.2)}]
    }
    set xa [par $a cx]
    set ya [par $a cy]
    set xb [par $b cx]
    set yb [par $b cy]
    set ha [expr {[par $a w] / 2.0 + ($layer == 5 ? 0.3 : -0.3)}]
    set hb [expr {[par $b w] / 2.0 + ($layer == 5 ? 0.3 : -0.3)}]
    if {abs($ya - $yb) < 1} {
        set y [expr {($ya + $yb) / 2.0}]
        if {$xa > $xb} {
            lassign [list $xa $xb $ha $hb] xb xa hb ha
        }
        metal $layer [expr {$xa + $ha}] [expr {$y - $half}] [expr {$xb - $hb}] [expr {$y + $half}]
    } else {
        set x [expr {($xa + $xb) / 2.0}]
        if {$ya > $yb} {
            lassign [list $ya $yb $ha $hb] yb ya hb ha
        }
        metal $layer [expr {$x - $half}] [expr {$ya + $ha}] [expr {$x + $half}] [expr {$yb - $hb}]
    }
}

foreach p {P N} {
    join_caps 5 C1${p}_2 C1${p}_3
    join_caps 5 C1${p}_3 C1${p}_4
    join_caps 5 C3${p}_1 C3${p}_2
    join_caps 5 C3${p}_2 C3${p}_3
    join_caps 5 C3${p}_2 C3${p}_4
    join_caps 5 C3${p}_4 C3${p}_5
    join_caps 5 C3${p}_3 C3${p}_5

    # inp: every top plate of the side columns
    join_caps 6 C2$p C1${p}_1
    join_caps 6 C1${p}_1 C1${p}_3 0.82
    foreach {a b} [list C1${p}_2 C1${p}_3 C1${p}_2 C3${p}_1 C1${p}_3 C1${p}_4 C3${p}_1 C1${p}_4 \
            C3${p}_1 C3${p}_2 C1${p}_4 C3${p}_3 C3${p}_2 C3${p}_3 C3${p}_2 C3${p}_4 \
            C3${p}_3 C3${p}_5 C3${p}_4 C3${p}_5] {
        join_caps 6 $a $b
    }
}
foreach {a b} {CC_1 CC_2 CC_1 CC_3 CC_2 CC_4 CC_3 CC_4 CC_3 CC_5 CC_4 CC_6 CC_5 CC_6} {
    join_caps 5 $a $b
    join_caps 6 $a $b
}

# Port and probe labels
pin vdd 5 0 $y_vdd
pin vss 5 0 $y_vss
pin inp 6 [expr {-[lindex $xcap 2]}] 10.0
pin inn 6 [lindex $xcap 2] 10.0
pin sp 6 -28.5 [band_y M2P -1]
pin sn 6 28.5 [band_y M2N 1]
pin vb1 5 0 $y_vb1
pin vb2 4 0 -30.0
pin vb4 5 0 $y_vb4
pin vb5 5 0 $y_vb5
pin vbt 4 -9.0 66.0
pin vcm 4 10.5 [expr {$yPair + 1.1}]
foreach {s p} {-1 p 1 n} {
    set P [string toupper $p]
    pin g1$p 3 [expr {$s * 20.0}] $y_g1
    pin g3$p 3 [expr {$s * 6.0}] $y_g3
    pin x$p 4 [expr {$s * 1.5}] [expr {($yM1T + $yM3B) / 2.0}]
    pin s4$p 4 [expr {$s * 47.2}] [expr {$yM2 - 3.0}]
    pin g4$p 4 [expr {$s * 60.0}] $y_g4_out
}
pin ota 4 0.5 50.0
pin cm 4 -0.6 [expr {$y_cm + 5.0}]

# Write the layout
select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
    incr errors [llength $boxes]
}
puts "lna_core: $errors errors in Magic's DRC, writing $out/lna_core_magic.gds"
file mkdir $out/mag
cd $out/mag
writeall force
gds write $out/lna_core_magic.gds
quit -noprompt
