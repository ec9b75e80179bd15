# ---------------------------------------------------------------------------
# cml_div2.tcl: Magic layout of the CML quadrature divider
# ---------------------------------------------------------------------------
set root [pwd]
file delete -force $root/build/mag
file mkdir $root/build/mag $root/build/gds
cd $root/build/mag
load cml_div2 -silent
snap internal

# ---------------------------------------------------------------------------
# Drawing helpers, all coordinates in um
# ---------------------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Both metals over 0.3 um and the cut 0.05 um inside, as the deck wants
proc via {level x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked vias from one metal up to another. Intermediate pads are 0.6 by
# 0.3 um, because a lone via pad is under the minimum metal area; they lie
# along the row, away from the tail track.
proc stack {x y low high {upright 0}} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set dx [expr {$upright ? 0.15 : 0.3}]
    set dy [expr {$upright ? 0.3 : 0.15}]
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y
        if {$level > $low} {
            rect [lindex $metals [expr {$level - 1}]] [expr {$x - $dx}] [expr {$y - $dy}] \
                [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Half width and half height of a generated cell
proc extent {cell} {
    load $cell
    select top cell
    set b [box values]
    load cml_div2
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}] [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]]
}

# Label centre of a generated cell, relative to its origin
proc terminal {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    set b [box values]
    load cml_div2
    return [list [lindex $b 0] [lindex $b 1]]
}

# ---------------------------------------------------------------------------
# Channel: one Metal3 bus a net for the clocks, tails, bias and supplies
# ---------------------------------------------------------------------------
# Each clock phase and tail has a bus of another net beside it. The outputs
# have no bus: they are strapped inside the array.
set buses {vdd ibias xh_q xt_q ck_p vss ck_n xh_i xt_i}
set outputs {i ib q qb}
set x 0.6
foreach net $buses {
    set busx($net) $x
    set busLow($net) 1e9
    set busHigh($net) -1e9
    set x [expr {$x + ($net eq "xt_i" ? 1.0 : 0.7)}]
}

proc track {net y xend} {
    global busx busLow busHigh
    rect metal2 [expr {$busx($net) - 0.15}] [expr {$y - 0.11}] [expr {$xend + 0.15}] [expr {$y + 0.11}]
    via 2 $busx($net) $y
    set busLow($net) [expr {min($busLow($net), $y)}]
    set busHigh($net) [expr {max($busHigh($net), $y)}]
}

# Output track of one row: from its first to its last finger and over its
# strap, where a Via3 lands it on the Metal4 strap. The track is as wide as
# its via pads, because pads closer than 0.21 um leave a notch (M2.b, M3.b).
proc local {net layer y low high} {
    global strapX strapLow strapHigh
    set low  [expr {min($low, $strapX($net))}]
    set high [expr {max($high, $strapX($net))}]
    rect $layer [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    stack $strapX($net) $y [expr {$layer eq "metal2" ? 2 : 3}] 4 1
    set strapLow($net)  [expr {min($strapLow($net), $y)}]
    set strapHigh($net) [expr {max($strapHigh($net), $y)}]
}

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------
# Contacts cover 40 % of each finger: the shorter drain and source stripes
# couple 0.11 fF a side instead of 0.27, and the drain taps still reach them.
set single [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 botc 0 diffcov 40 viasrc 0 viadrn 0 viagate 0]
set double [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 2 botc 0 diffcov 40 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
set small  [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.65 l 0.13 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set loads  [magic::gencell_makecell sg13g2::rppd w 2.4 l 2.9 bar 0 nx 6 guard 0]
set feeds  [magic::gencell_makecell sg13g2::rppd w 0.5 l 9 bar 0 nx 2]
set mim    [magic::gencell_makecell sg13g2::cap_cmim w 7 l 7]
load cml_div2

foreach cell [list $single $small] {
    foreach pin {S D G} {
        lassign [terminal $cell $pin] pinx($cell,$pin) piny($cell,$pin)
    }
}
for {set k 0} {$k < 6} {incr k} {
    lassign [terminal $loads R1_$k] loadTopX($k) loadTopY($k)
    lassign [terminal $loads R2_$k] loadLowX($k) loadLowY($k)
}

# ---------------------------------------------------------------------------
# NMOS array: one row a pair, dummies at both ends, guard ring around
# ---------------------------------------------------------------------------
# Each row: kind, pattern, tail, drain A, drain B, gate A, gate B. The pairs
# have odd finger counts, so ABBA leaves the centroids 1/(2n) of a finger pitch
# apart. Two adjacent fingers of one device share a PCell, drain in the middle.
set finger   [expr {$pinx($single,S) - $pinx($single,D)}]
set halfwidth(1) 0.405
set halfwidth(2) [expr {$finger + 0.15}]
set gap      0.29
set rowpitch 4.3
set bottom   2.0
set rows {
    {small A              vss  ibias -    ibias -}
    {unit  ABBAABBAAB     vss  xt_q  xh_q ck_n  ck_p}
    {unit  ABBAABBAABBAAB xh_q qb    q    q     qb}
    {unit  ABBAABBAAB     xt_q qb    q    i     ib}
    {unit  ABBAABBAAB     xt_i ib    i    qb    q}
    {unit  ABBAABBAABBAAB xh_i ib    i    i     ib}
    {unit  ABBAABBAAB     vss  xt_i  xh_i ck_p  ck_n}
}

# The load array lies between the Q track row and the I track row, so every
# output strap spans its own three rows and the loads only.
set loadRow   4
set loadSpace 0.4
lassign [extent $loads] loadHalfWidth loadHalf
set rowTop    2.75
set rowBase   1.3
set loadGap   [expr {$rowTop + $rowBase + 2 * ($loadSpace + $loadHalf) - $rowpitch}]
for {set row 0} {$row < [llength $rows]} {incr row} {
    set rowY($row) [expr {$bottom + $row * $rowpitch + ($row >= $loadRow ? $loadGap : 0)}]
}
set loadY [expr {$rowY([expr {$loadRow - 1}]) + $rowTop + $loadSpace + $loadHalf}]

# runs of one role: a dummy stands alone, fingers pair up
proc runs {sequence} {
    set result {}
    set k 0
    set count [string length $sequence]
    while {$k < $count} {
        set role [string index $sequence $k]
        set length 1
        if {$role ne "D" && [string index $sequence [expr {$k + 1}]] eq $role} {
            set length 2
        }
        lappend result $role $length
        incr k $length
    }
    return $result
}

proc rowWidth {pattern} {
    global halfwidth gap
    set width [expr {-$gap}]
    foreach {role length} [runs "D${pattern}D"] {
        set width [expr {$width + 2 * $halfwidth($length) + $gap}]
    }
    return $width
}

# every row is centred on the load array
set ringleft  [expr {$busx(xt_i) + 0.9}]
set ringlow   -0.30
set halfArray $loadHalfWidth
foreach spec $rows {
    set halfArray [expr {max($halfArray, [rowWidth [lindex $spec 1]] / 2)}]
}
set centreX   [expr {$ringleft + 0.36 + 0.5 + $halfArray}]
set ringright [expr {$centreX + $halfArray + 0.5 + 0.36}]
set ringhigh  [expr {$rowY([expr {[llength $rows] - 1}]) + $rowTop + 0.6}]

set order {vdd i q qb ib vdd}
for {set k 0} {$k < 6} {incr k} {
    set net [lindex $order $k]
    if {$net in $outputs} {
        set strapX($net) [expr {$centreX + $loadLowX($k)}]
        set strapLow($net) 1e9
        set strapHigh($net) -1e9
    }
}

set row 0
foreach spec $rows {
    lassign $spec kind pattern tail drainA drainB gateA gateB
    set y $rowY($row)
    set base [expr {$kind eq "unit" ? $single : $small}]
    set gy [expr {$y + $piny($base,G)}]
    set mid [expr {$y + $piny($base,D)}]
    set tailY $mid
    set cross [expr {$gateA eq $drainB && $gateB eq $drainA}]
    if {$kind eq "unit"} {
        set drainY(A) [expr {$mid - 0.52}]
        set drainY(B) [expr {$mid + 0.52}]
        set stripeLow [expr {$mid - 0.93}]
    } else {
        set stripeLow [expr {$mid - 0.43}]
    }
    set gateY(A) [expr {$gy + 0.5}]
    set gateY(B) [expr {$gy + 1.45}]
    array unset reach
    array unset start
    foreach net [list $tail $drainA $drainB $gateA $gateB] {
        set reach($net) -1e9
        set start($net) 1e9
    }

    set left [expr {$centreX - [rowWidth $pattern] / 2}]
    set runList [runs "D${pattern}D"]
    set index 0
    foreach {role length} $runList {
        set x [expr {$left + $halfwidth($length)}]
        set left [expr {$x + $halfwidth($length) + $gap}]
        if {$length == 2} {
            place $double $x $y
            set drains [list $x]
            set sources [list [expr {$x - $finger}] [expr {$x + $finger}]]
        } else {
            place $base $x $y
            set drains [list [expr {$x + $pinx($base,D)}]]
            set sources [list [expr {$x + $pinx($base,S)}]]
        }

        # dummy: source, drain and gate tied to the ring
        if {$role eq "D"} {
            rect metal1 [expr {$x - 0.385}] $stripeLow [expr {$x + 0.385}] [expr {$gy + 0.08}]
            if {$index == 0} {
                rect metal1 [expr {$ringleft + 0.2}] [expr {$mid - 0.15}] $x [expr {$mid + 0.15}]
            } else {
                rect metal1 $x [expr {$mid - 0.15}] [expr {$ringright - 0.2}] [expr {$mid + 0.15}]
            }
            incr index
            continue
        }
        incr index

        # sources to the tail track
        foreach sx $sources {
            via 1 $sx $tailY
            set reach($tail) [expr {max($reach($tail), $sx)}]
        }

        # drain: to its track, Metal3 for an output, or to the gate for the mirror diode.
        # In a hold pair each drain rises straight to the gate track of its own net,
        # A on Metal3 and B on Metal2, so the row needs no drain tracks.
        set dx [lindex $drains 0]
        if {$cross} {
            if {$role eq "A"} {
                stack $dx $drainY(A) 1 3
                rect metal3 [expr {$dx - 0.15}] [expr {$drainY(A) - 0.15}] [expr {$dx + 0.15}] [expr {$gateY(B) + 0.15}]
            } else {
                via 1 $dx $drainY(B)
                rect metal2 [expr {$dx - 0.15}] [expr {$drainY(B) - 0.15}] [expr {$dx + 0.15}] [expr {$gateY(A) + 0.11}]
            }
            set net [expr {$role eq "A" ? $drainA : $drainB}]
            set reach($net) [expr {max($reach($net), $dx)}]
            set start($net) [expr {min($start($net), $dx)}]
        } elseif {$kind eq "unit"} {
            set net [expr {$role eq "A" ? $drainA : $drainB}]
            if {$net in $outputs} {
                stack $dx $drainY($role) 1 3
            } else {
                via 1 $dx $drainY($role)
            }
            set reach($net) [expr {max($reach($net), $dx)}]
            set start($net) [expr {min($start($net), $dx)}]
        } else {
            rect metal1 [expr {$dx - 0.13}] $mid [expr {$dx + 0.13}] [expr {$gy + 0.08}]
            rect metal1 [expr {$dx - 0.13}] [expr {$gy - 0.08}] $x [expr {$gy + 0.08}]
        }

        # gate stub up to its track; an output's B gate goes on to Metal3, clear of its
        # antiphase A gate. A two-finger cell's stub leaves from the end of its gate bar,
        # away from the drain riser.
        set net [expr {$role eq "A" ? $gateA : $gateB}]
        set gx [expr {$length == 2 ? $x + 0.38 : $x}]
        rect metal1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] $gateY($role)
        if {$role eq "B" && $net in $outputs} {
            stack $gx $gateY($role) 1 3
        } else {
            via 1 $gx $gateY($role)
        }
        set reach($net) [expr {max($reach($net), $gx)}]
        set start($net) [expr {min($start($net), $gx)}]
    }

    track $tail $tailY $reach($tail)
    if {$kind eq "unit"} {
        foreach role {A B} net [list $drainA $drainB] {
            if {$cross} {
                continue
            } elseif {$net in $outputs} {
                local $net metal3 $drainY($role) $start($net) $reach($net)
            } else {
                track $net $drainY($role) $reach($net)
            }
        }
        foreach role {A B} net [list $gateA $gateB] {
            if {$net in $outputs} {
                local $net [expr {$role eq "A" ? "metal2" : "metal3"}] $gateY($role) $start($net) $reach($net)
            } else {
                track $net $gateY($role) $reach($net)
            }
        }
    } else {
        track $gateA $gateY(A) $reach($gateA)
    }
    incr row
}

# guard ring, tied to vss at its lower left corner
foreach {x1 y1 x2 y2} [list \
        $ringleft $ringlow [expr {$ringleft + 0.36}] $ringhigh \
        [expr {$ringright - 0.36}] $ringlow $ringright $ringhigh \
        $ringleft $ringlow $ringright [expr {$ringlow + 0.36}] \
        $ringleft [expr {$ringhigh - 0.36}] $ringright $ringhigh] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
via 1 [expr {$ringleft + 0.18}] [expr {$ringlow + 0.18}]
track vss [expr {$ringlow + 0.18}] [expr {$ringleft + 0.18}]

# ---------------------------------------------------------------------------
# Loads: one rppd array between the latches, I and Q on a common centroid
# ---------------------------------------------------------------------------
place $loads $centreX $loadY
for {set k 0} {$k < 6} {incr k} {
    set topX [expr {$centreX + $loadTopX($k)}]
    set topY [expr {$loadY + $loadTopY($k)}]
    set lowX [expr {$centreX + $loadLowX($k)}]
    set lowY [expr {$loadY + $loadLowY($k)}]
    set net [lindex $order $k]
    # dummy: both ends on vdd through Metal3
    if {$net eq "vdd"} {
        via 2 $lowX $lowY
        via 2 $topX $topY
        rect metal3 [expr {$lowX - 0.15}] $lowY [expr {$topX + 0.15}] $topY
        continue
    }
    via 2 $lowX $lowY
    via 3 $lowX $lowY
    rect metal3 [expr {$lowX - 0.15}] [expr {$lowY - 0.3}] [expr {$lowX + 0.15}] [expr {$lowY + 0.3}]
    set strapLow($net)  [expr {min($strapLow($net), $lowY)}]
    set strapHigh($net) [expr {max($strapHigh($net), $lowY)}]
}

# the upper ends share one Metal2 track out to the vdd bus
rect metal2 [expr {$busx(vdd) - 0.15}] [expr {$topY - 0.15}] $topX [expr {$topY + 0.15}]
via 2 $busx(vdd) $topY
set busLow(vdd)  [expr {min($busLow(vdd), $topY)}]
set busHigh(vdd) [expr {max($busHigh(vdd), $topY)}]

# output straps on Metal4, thin because they carry no DC current
foreach net $outputs {
    rect metal4 [expr {$strapX($net) - 0.15}] [expr {$strapLow($net) - 0.15}] \
        [expr {$strapX($net) + 0.15}] [expr {$strapHigh($net) + 0.15}]
}
# ---------------------------------------------------------------------------
# Clock coupling: MIMs and bias feeds left of the channel
# ---------------------------------------------------------------------------
# ck_p and ck_n cross the channel in the band above the diode row.
set clockY [list ck_p [expr {$bottom + 1.9}] ck_n [expr {$bottom + 2.75}]]

# The bottom plates are reached through Metal5 tabs in the gap between the MIMs,
# each Via4 0.95 um off its MIM edge.
set mimY 5.0
foreach {net mimX tabX side port} {ck_p -14.0 -9.4 1 inp ck_n -4.0 -8.6 -1 inn} {
    place $mim $mimX $mimY
    set trackY [dict get $clockY $net]
    set edge [expr {$mimX + 4.1 * $side}]
    rect metal5 $edge [expr {$trackY - 0.3}] [expr {$tabX + 0.15 * $side}] [expr {$trackY + 0.3}]
    via 4 $tabX $trackY
    via 3 $tabX $trackY
    rect metal4 [expr {$tabX - 0.15}] [expr {$trackY - 0.3}] [expr {$tabX + 0.15}] [expr {$trackY + 0.3}]
    rect metal3 [expr {$tabX - 0.15}] [expr {$trackY - 0.3}] [expr {$tabX + 0.15}] [expr {$trackY + 0.3}]
    via 2 $tabX $trackY
    track $net $trackY $tabX
    rect metal6 [expr {$mimX - 3.3}] [expr {$mimY - 3.3}] [expr {$mimX + 3.3}] [expr {$mimY + 3.3}]
    box [um [expr {$mimX - 1.0}]] [um [expr {$mimY - 1.0}]] [um [expr {$mimX + 1.0}]] [um [expr {$mimY + 1.0}]]
    label $port c metal6
}

# feeds from ibias, their ck ends just below the clock tracks
set feedX -20.0
set feedY 7.8
place $feeds $feedX $feedY
set feedNets {ck_p ck_n}
for {set k 0} {$k < 2} {incr k} {
    lassign [terminal $feeds R1_$k] tx ty
    lassign [terminal $feeds R2_$k] bx by
    set x [expr {$feedX + $bx}]
    set low [expr {$feedY + $by}]
    set net [lindex $feedNets $k]
    set y [dict get $clockY $net]
    via 2 $x $low
    rect metal2 [expr {$x - 0.15}] [expr {$low - 0.3}] [expr {$x + 0.15}] [expr {$low + 0.3}]
    rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $y
    via 2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$busx($net) + 0.15}] [expr {$y + 0.11}]
    set topX [expr {$feedX + $tx}]
    set topY [expr {$feedY + $ty}]
}
rect metal2 [expr {$feedX - 0.7}] [expr {$topY - 0.15}] [expr {$busx(ibias) + 0.15}] [expr {$topY + 0.15}]
via 2 $busx(ibias) $topY
set busHigh(ibias) [expr {max($busHigh(ibias), $topY)}]

# ---------------------------------------------------------------------------
# Buses and ports
# ---------------------------------------------------------------------------
foreach net $buses {
    rect metal3 [expr {$busx($net) - 0.15}] [expr {$busLow($net) - 0.45}] \
        [expr {$busx($net) + 0.15}] [expr {$busHigh($net) + 0.15}]
}
foreach net {ibias vdd vss} {
    box [um [expr {$busx($net) - 0.15}]] [um [expr {$busLow($net) - 0.45}]] \
        [um [expr {$busx($net) + 0.15}]] [um [expr {$busLow($net) - 0.15}]]
    label $net c metal3
}
foreach net $outputs {
    box [um [expr {$strapX($net) - 0.15}]] [um [expr {$strapLow($net) - 0.15}]] \
        [um [expr {$strapX($net) + 0.15}]] [um [expr {$strapLow($net) + 0.15}]]
    label $net c metal4
}
set number 1
foreach port {inp inn i ib q qb ibias vdd vss} {
    findlabel $port
    port make $number
    incr number
}

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
foreach cell [concat [cellname list children cml_div2] cml_div2] {
    load $cell
    save
}
gds write $root/build/gds/cml_div2_magic.gds
quit -noprompt
