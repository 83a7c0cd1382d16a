#-----------------------------------------------------------------------
# quantizer.tcl  drawn quantizer core on the kit's generators
#-----------------------------------------------------------------------

# Run from the project root. Every coordinate is in um; the comparator
# and the latch are mirror images about x = 0.

set folder build/layout
file mkdir $folder
load quantizer

#-----------------------------------------------------------------------
# Drawing helpers
#-----------------------------------------------------------------------

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# wires with square ends, half a width past each end point
proc hwire {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via1 with its wider metal1 and metal2 overlaps along v or h
proc via1 {x y {bottom v} {top h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach {layer way} [list m1 $bottom m2 $top] {
        if {$way eq "v"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        } else {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
    }
}

proc via2 {x y {bottom v}} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$bottom eq "v"} {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    } else {
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    }
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3   [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal1 up to metal3
proc stack {x y} {
    via1 $x $y v v
    via2 $x $y
}

# supply rail on a tap strip (psd for vss, nsd for vdd)
proc rail {y tap} {
    set contact [string map {sd sc} $tap]
    rect $tap     -14.6 [expr {$y - 0.205}] 14.6 [expr {$y + 0.205}]
    rect $contact -14.4 [expr {$y - 0.085}] 14.4 [expr {$y + 0.085}]
    rect li       -14.48 [expr {$y - 0.085}] 14.48 [expr {$y + 0.085}]
    rect mcon     -14.4 [expr {$y - 0.085}] 14.4 [expr {$y + 0.085}]
    rect m1       -14.6 [expr {$y - 0.24}] 14.6 [expr {$y + 0.24}]
}

proc name {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# A transistor from the kit's generator, placed with the centre of its
# gates at (x, y). The gate contact is on top (t) or bottom (b) only, so
# that source and drain strips can leave on the other side.
proc fet {kind w l pad x y {fingers 1} {ring 0}} {
    set cell [string map {. p} "qz_${kind}fet_w${w}_l${l}_f${fingers}_${pad}${ring}"]
    if {![info exists ::centre($cell)]} {
        set device [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        set ties [expr {$ring ? 100 : 0}]
        load $cell
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] [list \
            w $w l $l nf $fingers guard $ring viagl $ties viagr $ties \
            topc [expr {$pad eq "t"}] botc [expr {$pad eq "b"}]]]
        box values -50um -50um 50um 50um
        select area [expr {$kind eq "n" ? "nmos" : "pmos"}]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set ::centre($cell) [list [magic::i2u [expr {($x1 + $x2) / 2.0}]] \
                                  [magic::i2u [expr {($y1 + $y2) / 2.0}]]]
        load quantizer
    }
    lassign $::centre($cell) cx cy
    getcell $cell child [um $cx] [um $cy] parent [um $x] [um $y]
    select clear
}

#-----------------------------------------------------------------------
# Supplies
#-----------------------------------------------------------------------

rail 0      nsd
rail 5.5    psd
rail 14.72  nsd
rail 22.365 psd
rect nwell -14.8 -0.5 14.8 3.0
rect nwell -14.8 12.6 14.8 17.0

# straps between rails of the same supply
foreach {x y1 y2} {-14.3 0 14.72  14.3 5.5 22.365} {
    vwire m2 $x $y1 $y2 0.4
    via1 $x $y1 h h
    via1 $x $y2 h h
}

# Lines on vdd beside the sense nodes hold the clocks and the inputs
# off them, so both nodes of each pair see the same coupling.
foreach {x ys} {8.9 {11.1 12.45}  7.0 {16.99 18.34 19.69}} {
    foreach side {-1 1} {
        vwire m1 [expr {$x * $side}] [expr {min([lindex $ys 0], 14.72)}] [expr {max([lindex $ys end], 14.72)}]
        foreach y $ys {
            via1 [expr {$x * $side}] $y
        }
    }
    foreach y $ys {
        hwire m2 $y -$x $x 0.26
    }
}

#-----------------------------------------------------------------------
# Clock buffer and delay chain
#-----------------------------------------------------------------------

# PMOS tops at 2.5, NMOS bottoms at 4.0, gate contacts face the channel.
# The drain leaves sideways at the diffusion edge and runs up at xo, clear
# of the gate contact. Returns xo.
proc inverter {x l wn wp} {
    fet p $wp $l t $x [expr {2.5 - $wp / 2.0}]
    fet n $wn $l b $x [expr {4.0 + $wn / 2.0}]
    set sd [expr {$l / 2.0 + 0.145}]
    set xo [expr {$x + $sd + 0.4}]
    vwire m1 $x 2.82 3.725 0.17
    vwire m1 [expr {$x - $sd}] 0 [expr {2.5 - $wp}]
    vwire m1 [expr {$x - $sd}] [expr {4.0 + $wn}] 5.5
    hwire m1 2.385 [expr {$x + $sd}] $xo
    hwire m1 4.115 [expr {$x + $sd}] $xo
    vwire m1 $xo 2.385 4.115
    return $xo
}

set xo1 [inverter -12.5  0.15 0.5 1]
set xo2 [inverter -11.25 0.15 1   2]
set xo3 [inverter -10.0  0.15 0.5 1]

# clk in, clkb to both buffers
via1 -12.5 3.25
hwire m2 3.25 -13.6 -12.5 0.26
hwire m1 3.25 $xo1 -11.25
via1 $xo1 3.25
hwire m2 3.25 $xo1 -10.0 0.26
via1 -10.0 3.25

# clk_buf on metal3: up the left side to the resets, and to both ends of
# the comparator's tail gate
stack $xo2 2.4
hwire m3 2.4 $xo2 1.45 0.3
vwire m3 -9.3 2.4 12.9 0.3
foreach x {-1.45 1.45} {
    vwire m3 $x 2.4 7.26 0.3
    via1 $x 7.26 h v
    via2 $x 7.26
}

# L = 2.3 um stages, then two edge-restoring stages
set from $xo3
foreach {x l wn wp} {-7.675 2.3 0.42 1  -4.275 2.3 0.42 1  -0.875 2.3 0.42 1
                     2.525 2.3 0.42 1   5.925 2.3 0.42 1   9.325 2.3 0.42 1
                     11.65 0.15 0.42 0.84  12.9 0.15 1 2} {
    hwire m1 3.25 $from $x
    set from [inverter $x $l $wn $wp]
}

# clk_late up the right side, then over the vdd rail on metal4 to the
# centre of the latch
stack $from 2.4
vwire m3 $from 2.4 14.72 0.3
via3 $from 14.72
hwire m4 14.72 $from -$from 0.3
via3 0 14.72
via2 0 14.72
rect m3 -0.21 14.42 0.21 15.02
vwire m2 0 14.72 16.54 0.26

#-----------------------------------------------------------------------
# Comparator
#-----------------------------------------------------------------------

# tail, split in two fingers about the axis
foreach side {-1 1} {
    fet n 1 0.15 t [expr {0.6 * $side}] 6.485
    vwire m1 [expr {0.82 * $side}] 5.5 5.985
    via1 [expr {0.38 * $side}] 6.485
    vwire m2 [expr {0.38 * $side}] 6.485 7.7 0.26
    via1 [expr {0.38 * $side}] 7.7 h v
}
hwire m1 7.26 -1.45 1.45 0.26
hwire m1 7.7 -2.95 2.95 0.26

# Input pair, ten 1 um fingers at a 0.59 um pitch inside a substrate
# ring: dummy, inp inp inn inn inn inn inp inp, dummy. Each side's pair
# of fingers shares its drain, so the ends are tail.
fet n 1 0.3 t 0 8.645 10 1
foreach j {0 1 3 5 7 9 10} {
    vwire m1 [expr {($j - 5) * 0.59}] 7.7 8.145
}

# dip and din change tracks at the axis, din over metal3, so that each
# spends half its length next to the gate contacts and half next to the
# tail
via1 -1.77 8.865
via1 1.77 8.425
hwire m2 8.865 -7.1 0 0.26
vwire m2 0 8.425 8.865 0.26
hwire m2 8.425 0 7.1 0.26
foreach {x y} {-0.59 8.425  0.59 8.865} {
    via1 $x $y v h
    via2 $x $y h
}
hwire m2 8.425 -7.1 -0.59 0.26
hwire m2 8.865 0.59 7.1 0.26
rect m3 -0.78 8.26 0.19 8.59
rect m3 -0.19 8.26 0.19 9.03
rect m3 -0.19 8.7 0.78 9.03

foreach side {-1 1} {
    rect m1 [expr {3.065 * $side}] 9.145 [expr {2.75 * $side}] 9.535
    hwire m1 9.42 [expr {2.065 * $side}] [expr {1.475 * $side}]
    vwire m1 [expr {1.77 * $side}] 9.42 10.2 0.17
    via1 [expr {1.77 * $side}] 10.2
    vwire m1 [expr {3.52 * $side}] 5.5 7.9
}
hwire m1 9.42 -0.885 0.885
vwire m1 0 9.42 10.65 0.17
via1 0 10.65
hwire m2 10.2 -9.6 1.77 0.26
hwire m2 10.65 -1.77 9.6 0.26

# Regeneration, resets and output inverters, drawn for the left side
# (rn, dip, outp) and mirrored (rp, din, outn). s is the side.
foreach {s own other} {-1 11.55 12.0  1 12.0 11.55} {
    set x [expr {$s * 4.3}]
    fet n 1   0.15 t $x 8.645
    fet p 1   0.15 b $x 13.72
    fet p 0.5 0.15 b [expr {$s * 5.3}] 13.47
    fet p 0.5 0.15 b [expr {$s * 6.5}] 13.47
    fet n 0.5 0.15 t [expr {$s * 7.9}] 8.895
    fet p 1   0.15 b [expr {$s * 7.9}] 13.72

    # dip (din) to the input pair and its reset
    via1 [expr {$s * 4.08}] 8.865
    hwire m1 13.335 [expr {$s * 6.72}] [expr {$s * 7.1}]
    vwire m1 [expr {$s * 7.1}] 8.865 13.335
    via1 [expr {$s * 7.1}] 8.865

    # rn (rp): drains of the cross-coupled pair and its reset
    hwire m1 9.03 [expr {$s * 4.52}] [expr {$s * 4.8}]
    vwire m1 [expr {$s * 4.8}] 9.03 13.335
    hwire m1 13.335 [expr {$s * 5.08}] [expr {$s * 4.52}]
    via1 [expr {$s * 4.8}] $own

    # gates of the cross-coupled pair and of the output inverter
    vwire m1 $x 9.42 12.9 0.17
    via1 $x $other
    vwire m1 [expr {$s * 7.9}] 9.42 12.9 0.17
    via1 [expr {$s * 7.9}] $own

    # outp (outn) up to the latch on metal3
    hwire m1 9.03 [expr {$s * 8.12}] [expr {$s * 8.5}]
    vwire m1 [expr {$s * 8.5}] 9.03 13.22
    rect m1 [expr {$s * 8.0}] 13.22 [expr {$s * 8.63}] 13.91
    stack [expr {$s * 8.5}] 13.75
    vwire m3 [expr {$s * 8.5}] 13.75 20.14 0.3

    # sources
    vwire m1 [expr {$s * 7.68}] 5.5 8.645
    foreach {xs top} {4.08 14.22  5.52 13.72  6.28 13.72  7.68 14.22} {
        vwire m1 [expr {$s * $xs}] $top 14.72
    }

    # reset gates
    hwire m1 12.9 [expr {$s * 6.5}] [expr {$s * 5.3}]
    via1 [expr {$s * 5.9}] 12.9 h h
}
hwire m2 11.55 -7.9 4.3 0.26
hwire m2 12.0 -4.3 7.9 0.26
hwire m2 12.9 -9.3 9.3 0.26
via2 -9.3 12.9

#-----------------------------------------------------------------------
# Retiming latch
#-----------------------------------------------------------------------

# PMOS tops at 16.22 with gate contacts at 16.54, NMOS bottoms at 20.865
# with gate contacts at 20.59. Drawn for the left side (sb, nd, q) and
# mirrored (rb, ndb, qb).
foreach {s own other out in} {-1 17.44 17.89 18.79 19.24  1 17.89 17.44 19.24 18.79} {
    foreach {x w} {6.25 1  5.0 1  3.75 0.5  2.5 1  1.25 0.5} {
        fet p $w 0.15 t [expr {$s * $x}] [expr {16.22 - $w / 2.0}]
    }
    foreach x {6.25 5.0 2.5 1.25} {
        fet n 1 0.15 b [expr {$s * $x}] 21.365
    }

    # supplies
    foreach {x bottom} {6.47 15.22  4.78 15.22  3.97 15.72  2.28 15.22  1.03 15.72} {
        vwire m1 [expr {$s * $x}] 14.72 $bottom
    }
    vwire m1 [expr {$s * 6.47}] 21.865 22.365

    # sb (rb): sense node to its reset, the other side's gates and the NAND
    hwire m1 16.105 [expr {$s * 3.53}] [expr {$s * 2.72}]
    hwire m1 20.98 [expr {$s * 2.72}] [expr {$s * 3.12}]
    vwire m1 [expr {$s * 3.12}] 16.105 20.98
    via1 [expr {$s * 3.12}] $own
    via1 [expr {$s * -2.5}] $own
    via1 [expr {$s * 5.0}] $own

    # nd (ndb): input device to cross-coupled NMOS and its reset
    hwire m1 16.105 [expr {$s * 1.47}] [expr {$s * 1.875}]
    vwire m1 [expr {$s * 1.875}] 16.105 20.98
    hwire m1 20.98 [expr {$s * 2.28}] [expr {$s * 1.47}]

    # gate columns
    foreach x {6.25 5.0 2.5} {
        vwire m1 [expr {$s * $x}] 16.54 20.59 0.17
    }

    # comp_p (comp_n) from the comparator
    via2 [expr {$s * 8.5}] 20.14
    hwire m2 20.14 [expr {$s * 8.5}] [expr {$s * 1.25}] 0.26
    via1 [expr {$s * 1.25}] 20.14
    vwire m1 [expr {$s * 1.25}] 20.14 20.59 0.17

    # NAND: parallel PMOS share the output, series NMOS share sq (sqb)
    hwire m1 15.6 [expr {$s * 6.03}] [expr {$s * 5.22}]
    vwire m1 [expr {$s * 5.625}] 15.6 $out
    via1 [expr {$s * 5.625}] $out
    hwire m1 21.35 [expr {$s * 6.03}] [expr {$s * 5.22}]
    hwire m1 20.98 [expr {$s * 4.78}] [expr {$s * 4.38}]
    vwire m1 [expr {$s * 4.38}] $out 20.98
    via1 [expr {$s * 4.38}] $out
    via1 [expr {$s * 6.25}] $in

    # delayed clock to the resets
    via1 [expr {$s * 3.75}] 16.54 h h
    via1 [expr {$s * 1.25}] 16.54 h h
}
hwire m2 17.44 -5.0 2.5 0.26
hwire m2 17.89 -2.5 5.0 0.26
hwire m2 18.79 -5.625 6.25 0.26
hwire m2 19.24 -6.25 5.625 0.26

# tail at the centre: its drain meets the left input device in metal1
# and the right one over metal2
fet n 1 0.15 b 0 21.365
vwire m1 0.22 21.865 22.365
hwire m1 21.45 -1.03 -0.22 0.26
via1 -0.62 21.45 h h
via1 1.03 21.45
hwire m2 21.45 -0.62 1.03 0.26
vwire m1 0 16.54 20.59 0.17
via1 0 16.54 h h
hwire m2 16.54 -3.75 3.75 0.26

#-----------------------------------------------------------------------
# Ports and probed nets
#-----------------------------------------------------------------------

name vdd      m1 -13.0 0.17
name vss      m1 -13.0 5.67
name clk      m2 -13.5 3.25
name inp      m2 -9.5 10.2
name inn      m2 9.5 10.65
name q        m2 -3.0 18.79
name qb       m2 3.0 19.24
name clk_buf  m3 -9.3 5.0
name clk_late m3 $from 10.0
name comp_p   m3 -8.5 16.0
name comp_n   m3 8.5 16.0

select top cell
gds write $folder/quantizer.gds
quit -noprompt
