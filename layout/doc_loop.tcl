# HELPERS
# Coordinates are in um. Each helper works in the current frame: an origin and a Magic
# orientation (90 turns local +x to global -y and local +y to global +x).
units internal
snap internal
drc off
load doc_loop
set frame {0 0 0}

proc at {x y {orient 0}} {
    global frame
    set frame [list $x $y $orient]
}

proc map {x y} {
    global frame
    lassign $frame ox oy orient
    switch $orient {
        0   {return [list [expr {$ox + $x}] [expr {$oy + $y}]]}
        90  {return [list [expr {$ox + $y}] [expr {$oy - $x}]]}
        180 {return [list [expr {$ox - $x}] [expr {$oy - $y}]]}
        270 {return [list [expr {$ox - $y}] [expr {$oy + $x}]]}
    }
}

proc iu {v} {expr {round($v * 200)}}

proc rect {layer x1 y1 x2 y2} {
    lassign [map $x1 $y1] a b
    lassign [map $x2 $y2] c d
    box values [iu [expr {min($a, $c)}]] [iu [expr {min($b, $d)}]] \
        [iu [expr {max($a, $c)}]] [iu [expr {max($b, $d)}]]
    paint $layer
}

# square contact of half-size h with metal patches of half-sizes lo and hi
proc cut {type lower upper h lo hi x y} {
    rect $lower [expr {$x - $lo}] [expr {$y - $lo}] [expr {$x + $lo}] [expr {$y + $lo}]
    rect $upper [expr {$x - $hi}] [expr {$y - $hi}] [expr {$x + $hi}] [expr {$y + $hi}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc mcon {x y} {cut mcon li m1 0.085 0.085 0.145 $x $y}
proc via1 {x y} {cut v1 m1 m2 0.13 0.16 0.16 $x $y}
proc via2 {x y} {cut v2 m2 m3 0.14 0.185 0.165 $x $y}
proc via3 {x y} {cut v3 m3 m4 0.16 0.19 0.165 $x $y}
proc via4 {x y} {cut v4 m4 m5 0.59 0.59 0.8 $x $y}

# m1 to m4 in one place, with room for the metal's minimum areas
proc via14 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# m2 to m4, the two cuts side by side on one m3 patch
proc via24 {x y} {
    via2 $x $y
    via3 $x [expr {$y + 0.6}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.8}]
}

# one generator device, centred on (x, y) of the current frame
proc device {name type x y args} {
    global frame
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set cell [instance list celldef $name]
    delete
    lassign [map $x $y] gx gy
    getcell $cell [lindex $frame 2] child 0 0 parent [iu $gx] [iu $gy]
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# n-tap ring with its well; inner edges at x1 x2 y1 y2
proc ntap_ring {x1 y1 x2 y2} {
    set t 0.17
    rect nwell [expr {$x1 - $t - 0.18}] [expr {$y1 - $t - 0.18}] [expr {$x2 + $t + 0.18}] [expr {$y2 + $t + 0.18}]
    foreach {a b c d} [list [expr {$x1 - $t}] [expr {$y1 - $t}] $x1 [expr {$y2 + $t}] \
                            $x2 [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}] \
                            $x1 [expr {$y1 - $t}] $x2 $y1 \
                            $x1 $y2 $x2 [expr {$y2 + $t}]] {
        rect nsd $a $b $c $d
        rect li $a $b $c $d
    }
    rect nsc [expr {$x1 - $t}] [expr {$y1 + 0.48}] $x1 [expr {$y2 - 0.48}]
    rect nsc $x2 [expr {$y1 + 0.48}] [expr {$x2 + $t}] [expr {$y2 - 0.48}]
    rect nsc [expr {$x1 + 0.48}] [expr {$y1 - $t}] [expr {$x2 - 0.48}] $y1
    rect nsc [expr {$x1 + 0.48}] $y2 [expr {$x2 - 0.48}] [expr {$y2 + $t}]
}

# tie a ring side at (x, y) to the m2 bus above it
proc ring_tie {x y} {
    mcon $x $y
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.3}] [expr {$x + 0.17}] [expr {$y + 0.3}]
    via1 $x $y
}

# MATCHED PAIR ROW
# Groups of nf fingers in the order of pattern (A and B), sharing their end sources, with a
# shorted one-finger dummy at each end, all in one well ringed and tied to the source bus.
# Gates of A are strapped above the row and of B below it; sources run on a bus at y = 0,
# A drains at +yd and B drains at -yd.
proc pair_row {prefix type w l nf pattern yd hb} {
    set p [expr {$l + 0.29}]
    set gp [expr {$nf * $p}]
    set n [string length $pattern]
    set top [expr {$w / 2.0}]
    set pad [expr {$l / 2.0 - 0.02}]
    set xl [expr {-$gp / 2.0 - $p - 0.145}]
    set xr [expr {($n - 1) * $gp + $gp / 2.0 + $p + 0.145}]
    set count(A) 0
    set count(B) 0

    # devices
    for {set k 0} {$k < $n} {incr k} {
        set side [string index $pattern $k]
        set xg [expr {$k * $gp}]
        set half_name [expr {$side eq "A" ? "P" : "N"}]
        device $prefix$half_name[incr count($side)] $type $xg 0 w $w l $l nf $nf guard 0
        foreach j [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12} 0 $nf] {
            set xs [expr {$xg + ($j - $nf / 2.0) * $p}]
            if {$j % 2 == 0} {
                via1 $xs 0
            } elseif {$side eq "A"} {
                via1 $xs $yd
            } else {
                via1 $xs -$yd
            }
        }
        set half [expr {($nf - 1) * $p / 2.0}]
        foreach sign {1 -1} {
            rect m1 [expr {$xg - $half - $pad}] [expr {$sign * ($top + 0.205)}] [expr {$xg + $half + $pad}] [expr {$sign * ($top + 0.74)}]
        }
        set sign [expr {$side eq "A" ? 1 : -1}]
        rect v1 [expr {$xg - $half}] [expr {$sign * ($top + 0.34)}] [expr {$xg + $half}] [expr {$sign * ($top + 0.6)}]
    }

    # end dummies
    foreach {name xd xo} [list ${prefix}D1 [expr {-$gp / 2.0 - $p / 2.0}] [expr {-$gp / 2.0 - $p}] \
                               ${prefix}D2 [expr {$xr - 0.145 - $p / 2.0}] [expr {$xr - 0.145}]] {
        device $name $type $xd 0 w $w l $l nf 1 guard 0
        via1 $xo 0
        rect m1 [expr {$xo - 0.115}] [expr {$top - 0.3}] [expr {$xo + 0.115}] [expr {$top + 0.435}]
        rect m1 [expr {min($xo, $xd) - 0.115}] [expr {$top + 0.205}] [expr {max($xo, $xd) + 0.115}] [expr {$top + 0.435}]
        rect m1 [expr {$xd - $pad}] [expr {-$top - 0.6}] [expr {$xd + $pad}] [expr {-$top - 0.205}]
    }

    # buses
    set b1 [expr {$xl - 0.7}]
    set b2 [expr {$xr + 0.7}]
    rect m2 $b1 [expr {-$hb}] $b2 $hb
    rect m2 $b1 [expr {$yd - $hb}] $b2 [expr {$yd + $hb}]
    rect m2 $b1 [expr {-$yd - $hb}] $b2 [expr {-$yd + $hb}]
    rect m2 $b1 [expr {$top + 0.24}] $b2 [expr {$top + 1.1}]
    rect m2 $b1 [expr {-$top - 1.1}] $b2 [expr {-$top - 0.24}]

    # well and ring on the sources
    ntap_ring [expr {$xl - 0.34}] [expr {-$top - 0.745}] [expr {$xr + 0.34}] [expr {$top + 0.745}]
    ring_tie [expr {$xl - 0.425}] 0
    ring_tie [expr {$xr + 0.425}] 0
}

# FLOORPLAN
# The integrating resistors and the DAMC loads lie along the bottom, the MIM array above
# them and the transistors in a column on its right.
set ya 42.5
set xo 151.92
set cols {19.47 52.47 84.32 117.32}
set rows [list [expr {$ya + 18.74}] [expr {$ya + 50.28}] [expr {$ya + 81.14}] [expr {$ya + 112.68}]]
set pattern {ABBA BAAB BAAB ABBA}
set top [expr {$ya + 131.42}]
set right [expr {$xo + 13.6}]

# INTEGRATING RESISTORS
# 23 segments a side, interleaved P N N P from the bottom. Each side snakes through its
# strips, adjacent strips joined at the pads and the others round them, so the sense ends
# are on the left and the gate ends on the right.
set lr 159.565
at 82.6925 19.68 270
device XRINT sky130_fd_pr__res_high_po_0p35 0 0 l $lr nx 46
set order(P) {}
set order(N) {}
for {set i 0} {$i < 46} {incr i} {
    lappend order([lindex {P N N P} [expr {$i % 4}]]) $i
}
set pad1 [expr {$lr / 2.0 + 0.005}]
set pad2 [expr {$lr / 2.0 + 2.05}]
foreach side {P N} {
    set strips $order($side)
    for {set m 0} {$m < 22} {incr m} {
        set i [lindex $strips $m]
        set j [lindex $strips [expr {$m + 1}]]
        set s [expr {$m % 2 == 0 ? -1 : 1}]
        set xi [expr {($i - 22.5) * 0.83}]
        set xj [expr {($j - 22.5) * 0.83}]
        if {$j - $i == 1} {
            rect m1 [expr {$xi - 0.125}] [expr {$s * $pad1}] [expr {$xj + 0.125}] [expr {$s * $pad2}]
        } else {
            rect m1 [expr {$xi - 0.125}] [expr {$s * ($pad2 - 0.3)}] [expr {$xi + 0.125}] [expr {$s * ($pad2 + 0.47)}]
            rect m1 [expr {$xj - 0.125}] [expr {$s * ($pad2 - 0.3)}] [expr {$xj + 0.125}] [expr {$s * ($pad2 + 0.47)}]
            rect m1 [expr {$xi - 0.125}] [expr {$s * ($pad2 + 0.17)}] [expr {$xj + 0.125}] [expr {$s * ($pad2 + 0.47)}]
        }
    }
}

# DAMC LOADS
# One 148 um strip a side, B below and A above.
at 76.91 40.69 270
device XRL sky130_fd_pr__res_high_po_0p35 0 0 l 148 nx 2
at 0 0 0
rect m1 0.12 40.15 1.2 41.23
mcon 0.265 40.275
mcon 0.265 41.105

# MILLER CAPACITOR ARRAY
# Rows ABBA over BAAB (A is the P side). Units of one side that touch across the middle
# share their bottom plate. Bottom plates reach m2 lanes beside each column through via2,
# top plates reach m5 lanes over it through via4.
set unit(A) 0
set unit(B) 0
set lowA {}
set highB {}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set side [string index [lindex $pattern $r] $c]
        set x [lindex $cols $c]
        set y [lindex $rows $r]
        set name [expr {$side eq "A" ? "XCMP" : "XCMN"}][incr unit($side)]
        at $x $y 0
        device $name sky130_fd_pr__cap_mim_m3_1 0 0 w 30 l 30
        set lane [expr {$side eq "A" ? 14.61 : 15.17}]
        set drain [expr {$side eq "A" ? -6.73 : 5.27}]
        foreach dy {-10 0 10} {
            via2 $lane $dy
        }
        foreach dy {-9 0 9} {
            via4 $drain $dy
        }
        if {$side eq "A"} {
            lappend lowA [list $c [expr {$y - 10.2}]]
        } else {
            lappend highB [list $c [expr {$y + 10.2}]]
        }
    }
}
at 0 0 0
foreach c {0 1 2 3} {
    set x [lindex $cols $c]
    rect m3 [expr {$x - 15.93}] [expr {[lindex $rows 1] + 15.2}] [expr {$x + 15.93}] [expr {[lindex $rows 2] - 15.2}]
    set low $top
    foreach item $lowA {
        if {[lindex $item 0] == $c} {set low [expr {min($low, [lindex $item 1])}]}
    }
    set high 0
    foreach item $highB {
        if {[lindex $item 0] == $c} {set high [expr {max($high, [lindex $item 1])}]}
    }
    rect m2 [expr {$x + 14.42}] $low [expr {$x + 14.8}] [expr {$top - 1.2}]
    rect m2 [expr {$x + 14.98}] [expr {$ya + 0.9}] [expr {$x + 15.36}] $high
    rect m5 [expr {$x - 7.73}] $low [expr {$x - 5.73}] [expr {$top - 0.4}]
    rect m5 [expr {$x + 4.27}] [expr {$ya + 0.4}] [expr {$x + 6.27}] $high
}

# DUMMY RING
# Narrow MIM strips on every side, both plates on one m3 ring tied to vss.
rect m3 0 $ya 2.4 $top
rect m3 134.39 $ya 136.79 $top
rect m3 0 $ya 136.79 [expr {$ya + 2.4}]
rect m3 0 [expr {$top - 2.4}] 136.79 $top
set dummy 0
foreach x $cols {
    foreach y [list [expr {$ya + 1.2}] [expr {$top - 1.2}]] {
        at $x $y 0
        device XCD[incr dummy] sky130_fd_pr__cap_mim_m3_1 0 0 w 30 l 2
        rect m4 14.0 -0.5 15.5 0.5
    }
}
foreach y $rows {
    foreach x {1.2 135.59} {
        at $x $y 90
        device XCD[incr dummy] sky130_fd_pr__cap_mim_m3_1 0 0 w 28 l 2
        rect m4 13.0 -0.5 14.5 0.5
    }
}
at 0 0 0
via2 1.2 [expr {$ya + 1.0}]
via1 1.2 [expr {$ya + 0.4}]
rect m2 1.04 [expr {$ya + 0.24}] 1.36 [expr {$ya + 1.185}]
rect m1 1.05 41.7 1.35 [expr {$ya + 0.56}]
mcon 1.2 41.845

# DAMC PAIR
# Standard-threshold devices, four groups of six 25 um fingers a side (W = 600, L = 1).
at $xo [expr {$ya + 60.175}] 90
pair_row XMD sky130_fd_pr__pfet_01v8 25 1 6 ABBAABBA 6 0.6

# CORRECTION PAIR
# Low-threshold devices, two groups of six 12 um fingers a side (W = 144, L = 0.35).
at $xo [expr {$ya + 84.085}] 90
pair_row XMC sky130_fd_pr__pfet_01v8_lvt 12 0.35 6 ABBA 3 0.5

# TAILS
# XMCT (W = 140 in fourteen 10 um fingers) beside XMDT (W = 4), one well on vdd.
at $xo [expr {$ya + 98.31}] 90
device XMCT sky130_fd_pr__pfet_01v8 0 0 w 10 l 0.5 nf 14 guard 0
device XMDT sky130_fd_pr__pfet_01v8 -6.6 0 w 4 l 0.5 nf 1 guard 0
for {set j 0} {$j <= 14} {incr j} {
    via1 [expr {($j - 7) * 0.79}] [expr {$j % 2 == 0 ? -1.4 : 0}]
}
via1 -6.205 -1.4
via1 -6.995 -0.6
via2 -6.995 0
rect m2 -7.18 -0.76 -6.81 0.185
rect m1 -6.83 2.205 -6.37 5.74
rect m1 -6.83 5.205 5.365 5.74
rect v1 -6.75 5.34 5.2 5.6
set edge [expr {$ya + 98.31 - $top}]
rect m2 $edge -1.8 6.5 -1.0
rect m2 -5.4 -0.4 11.51 0.4
rect m2 $edge 5.24 6.5 6.1
ntap_ring -7.48 -5.745 6.015 5.745
ring_tie -7.565 -1.4
ring_tie 6.1 -1.4

# COLUMN WIRING
at 0 0 0

# gate A: lanes to a trunk under the top dummies, over the column in m3, down its right edge
rect m2 33.89 [expr {$top - 1.8}] [expr {$xo - 12.5}] [expr {$top - 1.2}]
via2 [expr {$xo - 12.8}] [expr {$top - 1.5}]
rect m3 [expr {$xo - 13.0}] [expr {$top - 1.7}] [expr {$xo + 13.3}] [expr {$top - 1.3}]
via2 [expr {$xo + 13.17}] [expr {$top - 1.5}]
rect m2 [expr {$xo + 12.74}] 37.375 $right [expr {$top - 1.2}]
rect m2 163.2 37.375 $right 37.675
via1 163.5 37.525

# gate B: lanes to a trunk under the bottom dummies, into the pair's left bus, down to its strip
rect m2 34.45 [expr {$ya + 0.9}] [expr {$xo - 12.74}] [expr {$ya + 1.5}]
rect m2 [expr {$xo - 13.6}] 38.205 [expr {$xo - 12.74}] [expr {$ya + 1.5}]
rect m2 [expr {$xo - 13.6}] 38.205 163.8 38.505
via1 163.5 38.355

# drain A: m5 over the top dummies, down to m4 over the pairs, across to its load
rect m5 11.74 [expr {$top - 2.0}] [expr {$xo + 7.4}] [expr {$top - 0.4}]
rect m5 [expr {$xo + 5.4}] [expr {$ya + 88.3}] [expr {$xo + 7.4}] [expr {$top - 0.4}]
via4 [expr {$xo + 6.3}] [expr {$ya + 89.0}]
rect m4 [expr {$xo + 5.4}] 40.79 [expr {$xo + 7.1}] [expr {$ya + 89.6}]
rect m4 152.2 40.79 [expr {$xo + 7.1}] 41.42
via14 152.6 41.105

# drain B: m5 over the bottom dummies, down to m4 over the pairs, across to its load
rect m5 23.74 [expr {$ya + 0.4}] [expr {$xo - 5.4}] [expr {$ya + 2.0}]
via4 [expr {$xo - 6.25}] [expr {$ya + 1.2}]
rect m4 [expr {$xo - 7.1}] 39.96 [expr {$xo - 5.4}] [expr {$ya + 82.0}]
rect m4 [expr {$xo - 7.1}] 39.96 151.8 40.59
via14 151.4 40.275

# drains to the DAMC buses and the correction gates
foreach y {7.8 22.8 37.8 52.8} {
    via24 [expr {$xo + 6.0}] [expr {$ya + $y}]
    via24 [expr {$xo - 6.0}] [expr {$ya + $y}]
}
via24 [expr {$xo + 6.91}] [expr {$ya + 76.0}]
via24 [expr {$xo - 6.91}] [expr {$ya + 76.0}]

# tail_damc from the DAMC sources to XMDT; tail_corr runs on m2 between its blocks
rect m3 [expr {$xo - 0.4}] [expr {$ya + 57.0}] [expr {$xo + 0.4}] [expr {$ya + 105.7}]
via2 $xo [expr {$ya + 57.4}]

# PORTS
set bottom [expr {$ya + 84.085 - 14.9}]
pin sensep m1 0 0.88 1.2 1.13
pin sensen m1 0 1.71 1.2 1.96
pin vss m1 0 40.4 0.3 40.9
pin corrp m2 [expr {$xo - 3.5}] $bottom [expr {$xo - 2.5}] $top
pin corrn m2 [expr {$xo + 2.5}] $bottom [expr {$xo + 3.5}] $top
pin vdd m2 [expr {$xo - 1.8}] [expr {$top - 0.8}] [expr {$xo - 1.0}] $top
pin vbp m2 [expr {$xo + 5.24}] [expr {$top - 0.8}] [expr {$xo + 6.1}] $top

# OUTPUT
file mkdir build/layout
gds write build/layout/doc_loop.gds
quit -noprompt
