# Op-amp layout

# Fix the suffixes of the generated cell names, so the GDS is the same every run
random seed 1
load opamp -force
box 0 0 0 0

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw wires of a given width
proc hwire {layer y x1 x2 {w 0.4}} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect $layer [expr {$x1 - $w/2}] [expr {$y - $w/2}] [expr {$x2 + $w/2}] [expr {$y + $w/2}]
}
proc vwire {layer x y1 y2 {w 0.4}} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect $layer [expr {$x - $w/2}] [expr {$y1 - $w/2}] [expr {$x + $w/2}] [expr {$y2 + $w/2}]
}

# Place one via with its two metal pads, or a stack of them
proc via {n x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    rect [lindex $metals [expr {$n - 1}]] [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect [lindex $metals $n] [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via$n [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
}

# Label a net on metal
proc lab {net layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

# Place a kit device with its own origin at x y
proc place {name type params x y {orient 0}} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
    set cell [instance list celldef $name]
    select cell $name
    delete
    if {$orient == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
    select clear
}

# Draw a row of MOS fingers on one diffusion
# Each column runs down in metal2 to the metal3 bus of its net, each gate up to
# the bus of its own net. The buses span only the columns that use them.
proc mosrow {name type w l x0 y0 cols gates lower upper} {
    set nf [llength $gates]
    place $name $type [list w $w l $l nf $nf topc 1 botc 0 viagate 100 guard 0] $x0 $y0
    set pitch [expr {$l + 0.38}]
    set spans [dict create]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $cols $k]
        set x [expr {$x0 + ($k - $nf / 2.0) * $pitch}]
        set y [dict get $lower $net]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.19}] [expr {$x + 0.1}] [expr {$y0 - $w / 2.0 + 0.8}]
        via 2 $x $y
        dict lappend spans "$net $y" $x
    }
    for {set j 0} {$j < $nf} {incr j} {
        set net [lindex $gates $j]
        set x [expr {$x0 + ($j + 0.5 - $nf / 2.0) * $pitch}]
        set y [dict get $upper $net]
        rect metal2 [expr {$x - 0.1}] [expr {$y0 + $w / 2.0 + 0.1}] [expr {$x + 0.1}] [expr {$y + 0.19}]
        via 2 $x $y
        dict lappend spans "$net $y" $x
    }
    dict for {key xs} $spans {
        set xs [lsort -real $xs]
        hwire metal3 [lindex $key 1] [lindex $xs 0] [lindex $xs end]
    }
}

# Draw a tap ring of diffusion, contacts and metal1; an n ring sits in its own n-well
proc ring {x1 y1 x2 y2 kind} {
    if {$kind == "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.36}] $x1 [expr {$y2 - 0.36}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.36}] $y2 [expr {$x2 - 0.36}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect metal1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
        rect $cont [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}

# Repeat a list
proc rep {n items} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {lappend out {*}$items}
    return $out
}

# List the columns and gates of two-finger units that share a middle source
# A unit is d for a dummy, or its drain net and its two gate nets.
proc unitcols {list source dummygate} {
    set cols {}
    set gates {}
    foreach u $list {
        lappend cols $source
        if {$u == "d"} {
            lappend cols $source
            lappend gates $dummygate $dummygate
        } else {
            lappend cols [lindex $u 0]
            lappend gates [lindex $u 1] [lindex $u 2]
        }
    }
    lappend cols $source
    return [list $cols $gates]
}

# --- Current mirrors from IBN, in the VDD well ---
set ya 62
set lower [dict create VDD 53.5 DP 52.3 XP 52.3 IBN 52.3 TAIL 52.3 XN 52.3 DN 52.3 CMT 52.3]
set upper [dict create IBN 71.0]
set m7cols {}
for {set k 0} {$k <= 25} {incr k} {lappend m7cols [expr {$k % 2 ? "VDD" : "DP"}]}
set m8cols {}
for {set k 0} {$k <= 25} {incr k} {lappend m8cols [expr {$k % 2 ? "DN" : "VDD"}]}
set mtcols {}
for {set k 0} {$k <= 32} {incr k} {lappend mtcols [expr {$k % 2 ? "TAIL" : "VDD"}]}
mosrow M7 sg13_lv_pmos 8 0.5 -36 $ya $m7cols [rep 25 IBN] $lower $upper
mosrow M17 sg13_lv_pmos 2 0.5 -22.5 $ya {XP VDD} {IBN} $lower $upper
mosrow MB sg13_lv_pmos 8 0.5 -19.5 $ya {IBN VDD} {IBN} $lower $upper
mosrow MT sg13_lv_pmos 8 0.5 0 $ya $mtcols [rep 32 IBN] $lower $upper
mosrow M18 sg13_lv_pmos 2 0.5 22.5 $ya {VDD XN} {IBN} $lower $upper
mosrow M8 sg13_lv_pmos 8 0.5 36 $ya $m8cols [rep 25 IBN] $lower $upper
mosrow M9 sg13_lv_pmos 13 0.5 52 $ya {CMT VDD CMT} {IBN IBN} $lower $upper

# Tie the well ring to VDD and close the IBN diode
ring -48.5 54.3 55.0 69.6 n
hwire metal3 53.5 -48.32 54.82
via 1 -48.32 54.48
vwire metal2 -48.32 53.5 54.48 0.26
via 2 -48.32 53.5
hwire metal3 71.0 -46.6 52.5
vwire metal4 -19.94 52.3 71.0
via 3 -19.94 52.3
via 3 -19.94 71.0

# --- Input pair, common centroid with dummies, in its own well at TAIL ---
set yb 25
set pair [unitcols {d {XP INP INP} {XN INN INN} {XN INN INN} {XP INP INP} {XP INP INP} {XN INN INN} \
    {XN INN INN} {XP INP INP} {XP INP INP} {XN INN INN} {VBL INP INN} {XN INN INN} {XP INP INP} \
    {XP INP INP} {XN INN INN} {XN INN INN} {XP INP INP} {XP INP INP} {XN INN INN} {XN INN INN} \
    {XP INP INP} d} TAIL TAIL]
mosrow PAIR sg13_lv_pmos 17 0.5 0 $yb {*}$pair \
    [dict create TAIL 13.5 XP 12.3 XN 11.1 VBL 4.6] [dict create INP 37.5 INN 38.7 TAIL 39.9]
ring -21.6 15.2 21.6 35.0 n
via 1 -21.42 15.38
vwire metal2 -21.42 13.5 15.38 0.26
via 2 -21.42 13.5
hwire metal3 13.5 -21.42 -20.24

# Feed the tail from MT and tie the dummy gates to TAIL
# A dummy with all four terminals on one net is dropped by LVS.
foreach x {-12 12} {
    vwire metal4 $x 13.5 52.3
    via 3 $x 13.5
    via 3 $x 52.3
}
via 1 21.42 34.82
vwire metal2 21.42 34.82 39.9 0.26
via 2 21.42 39.9
hwire metal3 39.9 -19.8 21.42

# --- First-stage loads, common centroid, fixed part at VBL ---
# Fingers of 3.5 um as in the VBL diode M14, so the 6:1 mirror holds across the narrow-width shift
set yc 0
set load [unitcols {d {XP VBL VBL} {XN VBL VBL} {XN VBL VBL} {XP VBL VBL} {XP VBL VBL} {XN VBL VBL} \
    {XN VBL VBL} {XP VBL VBL} {XP VBL VBL} {XN VBL VBL} {XN VBL VBL} {XP VBL VBL} d} VSS VSS]
mosrow LOAD sg13_lv_nmos 3.5 3 0 $yc {*}$load \
    [dict create VSS -4.3 XP -5.5 XN -6.7] [dict create VBL 4.6 VSS 5.8]
ring -48.72 -3.8 48.72 3.7 p
via 1 -48.54 -3.62
vwire metal2 -48.54 -4.3 -3.62 0.26
via 2 -48.54 -4.3
hwire metal3 -4.3 -48.54 -47.3
via 1 -48.54 3.52
vwire metal2 -48.54 3.52 5.8 0.26
via 2 -48.54 5.8
hwire metal3 5.8 -48.54 -45.6

# --- CMFB share of the loads, the CMFB diodes and the VBL diode ---
set yd -15
set trim [unitcols {d {XP VCMC VCMC} {XN VCMC VCMC} {XN VCMC VCMC} {XP VCMC VCMC} d} VSS VSS]
mosrow TRIM sg13_lv_nmos 3.5 2 0 $yd {*}$trim \
    [dict create VSS -19.2 XP -20.4 XN -21.6] [dict create VCMC -10.9 VSS -9.7]
mosrow M14 sg13_lv_nmos 3.5 3 -24 $yd {VBL VSS VBL} {VBL VBL} \
    [dict create VSS -19.2 VBL -21.6] [dict create VBL -9.7]
mosrow M12 sg13_lv_nmos 3.5 2 24 $yd {VCMC VSS CMD} {VCMC CMD} \
    [dict create VSS -19.2 VCMC -22.8 CMD -22.8] [dict create VCMC -10.9 CMD -9.7]
ring -28.6 -18.0 28.6 -12.2 p
hwire metal3 -19.2 -28.42 28.42
foreach x {-28.42 28.42} {
    via 1 $x -17.82
    vwire metal2 $x -19.2 -17.82 0.26
    via 2 $x -19.2
}
foreach x {-13.2 13.2} {
    via 1 $x -12.38
    vwire metal2 $x -12.38 -9.7 0.26
    via 2 $x -9.7
}
hwire metal3 -9.7 -13.2 13.2
hwire metal3 -10.9 -9.5 22.81

# VBL between the pair, the loads and M14
vwire metal4 -24 -21.6 4.6
via 3 -24 -21.6
via 3 -24 -9.7
via 3 -24 4.6
hwire metal3 -21.6 -27.38 -20.62

# VCMC and CMD diodes
vwire metal4 21.62 -22.8 17.8
via 3 21.62 -22.8
via 3 21.62 -10.9
via 3 21.62 17.8
hwire metal3 -9.7 25.19 26.38
vwire metal4 26.38 -22.8 16.6
via 3 26.38 -22.8
via 3 26.38 -9.7
via 3 26.38 16.6

# --- Second stage, common centroid ---
set ye -32
set stage2 [unitcols {d {DP XP XP} {DN XN XN} {DN XN XN} {DP XP XP} {DP XP XP} {DN XN XN} \
    {DN XN XN} {DP XP XP} d} VSS VSS]
mosrow STAGE2 sg13_lv_nmos 5 0.25 0 $ye {*}$stage2 \
    [dict create VSS -37.0 DP -38.2 DN -39.4] [dict create XP -27.8 XN -26.6 VSS -25.4]
ring -7.6 -35.6 7.6 -28.3 p
via 1 -7.42 -35.42
vwire metal2 -7.42 -37.0 -35.42 0.26
via 2 -7.42 -37.0
hwire metal3 -37.0 -7.42 -6.3
via 1 7.42 -28.48
vwire metal2 7.42 -28.48 -25.4 0.26
via 2 7.42 -25.4
hwire metal3 -25.4 5.9 7.42

# XP and XN from the pair to the loads, the CMFB share, the pull-ups and the second stage
foreach {x s} {-22.94 XP 22.94 XN} {
    if {$s == "XP"} {set ys {52.3 12.3 -5.5 -20.4 -27.8}} else {set ys {52.3 11.1 -6.7 -21.6 -26.6}}
    vwire metal4 $x [lindex $ys end] 52.3
    foreach y $ys {
        via 3 $x $y
        if {$y != 52.3} {hwire metal3 $y [expr {$x < 0 ? $x : 0}] [expr {$x < 0 ? 0 : $x}]}
    }
}

# --- CMFB pair in its own well at CMT ---
mosrow CMFB sg13_lv_pmos 4 0.5 52 25 {CMT VCMC CMT CMD CMT} {VCMS VCMS VCMX VCMX} \
    [dict create CMT 19.0 VCMC 17.8 CMD 16.6] [dict create VCMS 31.0 VCMX 32.2]
mosrow SLOWP sg13_lv_pmos 1 8 66 25 {VCMX CMT CMS} {VCMS VCM} \
    [dict create VCMX 15.4 CMT 19.0 CMS 14.2] [dict create VCMS 31.0 VCM 33.4]
ring 49.0 21.6 76.2 28.2 n
via 1 49.18 21.78
vwire metal2 49.18 19.0 21.78 0.26
via 2 49.18 19.0
hwire metal3 19.0 49.18 50.24
vwire metal4 52.88 19.0 52.3
via 3 52.88 19.0
via 3 52.88 52.3
hwire metal3 17.8 21.62 51.12
hwire metal3 16.6 26.38 52.88

# --- Reference trim of the CMFB: slow pair beside it, its mirror and integrator above ---
mosrow SLOWN sg13_lv_nmos 1 24 88 40 {VCMX VSS CMS} {CMS CMS} \
    [dict create VSS 38.2 VCMX 37.0 CMS 35.8] [dict create CMS 42.6]
ring 61.9 38.4 114.1 42.0 p
via 1 62.08 38.58
vwire metal2 62.08 38.2 38.58 0.26
via 2 62.08 38.2
hwire metal3 38.2 62.08 88

# CMT and VCMS from the CMFB pair, VCMX to the pair's reference gates
hwire metal3 19.0 53.76 66
hwire metal3 31.0 60 61.81
hwire metal3 32.2 53.32 57.62
vwire metal4 57.62 15.4 62
foreach y {15.4 32.2 37.0 62} {via 3 57.62 $y}
hwire metal3 37.0 57.62 63.62

# CMS between the pair, the mirror diode and the mirror gates
vwire metal4 74.38 14.2 42.6
foreach y {14.2 42.6} {via 3 74.38 $y}
vwire metal4 112.38 35.8 42.6
foreach y {35.8 42.6} {via 3 112.38 $y}
hwire metal3 42.6 74.38 112.38

# Ground from the load row
hwire metal3 -4.3 43.94 64
vwire metal4 64 -4.3 71.4
foreach y {-4.3 38.2 71.4} {via 3 64 $y}

# Integrator, bottom plate on VCMX and top plate on VSS
place CX cap_cmim {w 16.3 l 16.3} 95 62
rect metal5 84.8 61.6 86.4 62.4
via 4 85.2 62
via 3 85.2 62
hwire metal3 62 57.62 85.2
rect metal6 94.15 69.4 95.85 72.2
rect metal5 94.6 71.0 95.4 71.8
rect via5 94.69 71.09 95.31 71.71
via 4 95 71.4
via 3 95 71.4
hwire metal3 71.4 64 95

# --- Ground between the rows ---
vwire metal4 -30 -37.0 -4.3
foreach y {-4.3 -19.2 -37.0} {via 3 -30 $y}
hwire metal3 -19.2 -30 -28.42
hwire metal3 -37.0 -30 -7.42

# --- Second-stage drains to the Miller capacitors and the probes ---
foreach {x s} {-40 DP 40 DN} {
    set y [expr {$s == "DP" ? -38.2 : -39.4}]
    vwire metal4 $x -45.51 52.3
    via 3 $x 52.3
    via 3 $x $y
    hwire metal3 $y $x 0
}

# --- Miller capacitors, four per side in a square, and nulling resistors ---
foreach side {-1 1} {
    foreach {cx cy} {106.8 -16.8 82.2 -16.8 106.8 7.8 82.2 7.8} {
        set name C[expr {$side < 0 ? 3 : 4}][incr capindex]
        place $name cap_cmim {w 23.4 l 23.4} [expr {$side * $cx}] $cy
    }
    set xo [expr {$side * 119.1}]
    set xi [expr {$side * 69.9}]
    # Join the bottom plates and the top plates
    rect metal5 $xo -29.1 $xi 20.1
    rect metal6 [expr {$side * 118.3}] -28.3 [expr {$side * 70.7}] 19.3
    # Top plate to the second-stage drain
    rect metal6 [expr {$side * 71.0}] 6.95 [expr {$side * 66.45}] 8.65
    rect metal5 [expr {$side * 67.7}] 7.4 [expr {$side * 66.9}] 8.2
    rect via5 [expr {$side * 67.61}] 7.49 [expr {$side * 66.99}] 8.11
    hwire metal5 7.8 [expr {$side * 67.3}] [expr {$side * 40}]
    via 4 [expr {$side * 40}] 7.8
    # Bottom plate to the nulling resistor
    rect metal5 [expr {$side * 95.0}] -31.2 [expr {$side * 94.0}] -29.1
    via 4 [expr {$side * 94.5}] -30.8
    place R[expr {$side < 0 ? 3 : 4}] rppd {w 2 l 4.5 bar 0 guard 0} [expr {$side * 94.5}] -40
    vwire metal4 [expr {$side * 94.5}] -37.51 -30.8
    stack [expr {$side * 94.5}] -37.51 2 4
    # Resistor to the first-stage output
    via 2 [expr {$side * 94.5}] -42.49
    hwire metal3 -42.49 [expr {$side * 94.5}] [expr {$side * 22.94}]
    via 3 [expr {$side * 22.94}] -42.49
    set capindex 0
}
set capindex 0
vwire metal4 -22.94 -42.49 -27.8
vwire metal4 22.94 -42.49 -26.6

# --- Loop probes and pin straps ---
foreach side {-1 1} {
    set x [expr {$side * 52}]
    set n [expr {$side < 0 ? 0 : 1}]
    place [lindex {R5 R6} $n] rppd {w 20 l 0.5 bar 0 guard 0} $x -46
    place [lindex {R7 R8} $n] rppd {w 20 l 0.5 bar 0 guard 0} $x -49.5
    # Drain to the probe
    via 3 [expr {$side * 40}] -45.51
    hwire metal3 -45.51 [expr {$side * 40}] [expr {$side * 43}]
    via 2 [expr {$side * 43}] -45.51
    # Probe to strap
    vwire metal2 [expr {$side * 61.6}] -49.01 -46.49 0.3
    # Strap output, the pin
    hwire metal2 -49.99 [expr {$x - 2}] [expr {$x + 2}] 0.3
    # Probe output to the sense network
    via 2 [expr {$side * 44}] -46.49
    hwire metal3 -46.49 [expr {$side * 44}] [expr {$side * 4.6}]
}

# --- Common-mode sense: four series segments per side, and the zero capacitors ---
foreach side {-1 1} {
    set n [expr {$side < 0 ? 1 : 2}]
    set cx [expr {$side * 30}]
    set near [expr {$side * 4.6}]
    set far [expr {$side * 55.4}]
    for {set k 0} {$k < 4} {incr k} {
        place R${n}[lindex {A B C D} $k] rppd {w 0.5 l 50 bar 0 guard 0} $cx [expr {-55 - 3 * $k}] 90
    }
    # Chain near-far-near: 1 and 2 at the far end, 2 and 3 at the near end, 3 and 4 at the far end
    vwire metal2 $far -58 -55 0.3
    vwire metal2 $near -61 -58 0.3
    vwire metal2 $far -64 -61 0.3
    # Sensed output into the first segment
    vwire metal4 $near -72 -46.49
    stack $near -46.49 3 4
    stack $near -55 2 4
    # Zero capacitor, top plate to the output
    place C$n cap_cmim {w 16.3 l 16.3} [expr {$side * 11}] -82
    rect metal6 [expr {$side * 5.45}] -74.6 [expr {$side * 3.75}] -71.3
    rect metal5 [expr {$side * 5.0}] -72.4 [expr {$side * 4.2}] -71.6
    rect via5 [expr {$side * 4.91}] -72.31 [expr {$side * 4.29}] -71.69
    via 4 $near -72
    # Bottom plate to the sense node
    rect metal5 [expr {$side * 2.3}] -82.4 [expr {$side * 0.9}] -81.6
    via 4 [expr {$side * 1.3}] -82
    vwire metal4 [expr {$side * 1.3}] -82 -64
    stack [expr {$side * 1.3}] -64 2 4
}
hwire metal2 -64 -4.6 4.6 0.36

# Sense node to the CMFB pair
via 2 4.6 -64
hwire metal3 -64 4.6 60
via 3 60 -64
vwire metal4 60 -64 31.0
via 3 60 31.0
hwire metal3 31.0 50.68 60

# --- Labels on every net ---
foreach {net layer x y} {
    VDD metal3 0 53.5   IBN metal3 0 71.0   INP metal3 0 37.5   INN metal3 0 38.7
    VSS metal3 0 -19.2  TAIL metal3 0 13.5   XP metal3 0 12.3   XN metal3 0 11.1
    VBL metal3 0 4.6    VCMC metal3 0 -10.9  CMD metal3 40 16.6  CMT metal3 52 19.0
    VCM metal3 70.19 33.4  VCMS metal3 30 -64  DP metal4 -40 0    DN metal4 40 0
    ZP metal4 -94.5 -34  ZN metal4 94.5 -34   QP metal3 -20 -46.49  QN metal3 20 -46.49
    OUTP metal2 -52 -49.99  OUTN metal2 52 -49.99
    VCMX metal3 55 32.2  CMS metal3 90 42.6
} {
    lab $net $layer $x $y
}

# --- Write the layout and a flat extraction with capacitance ---
file mkdir build/layout
select top cell
gds write build/layout/opamp_magic.gds
flatten opamp_flat
load opamp_flat
cd build/layout
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o opamp_flat.spice
quit -noprompt
