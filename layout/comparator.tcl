# ==============================================================================
# comparator.tcl    hand-drawn layout of the comparator
# ==============================================================================
# Run headless from the project root; writes build/layout/comparator.gds.

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Each entry is a unit as drawn: finger width w, length l and finger count nf.
# A device drawn as several units lists its units in the placement below. The
# totals are the leaf schematics' sizes, whose reasons are given there, and LVS
# holds the two to within 1%.

array set size {
    sampler_in_n   {w 5.0  l 0.15 nf 2}
    sampler_in_p   {w 5.0  l 0.15 nf 8}
    sampler_ref_n  {w 7.5  l 0.15 nf 2}
    sampler_ref_p  {w 7.5  l 0.15 nf 8}
    sampler_cap    {w 4    l 4}
    sampler_az_n   {w 1.0  l 0.15 nf 1}
    sampler_az_p   {w 4.0  l 0.15 nf 2}
    preamp_pair    {w 3.0  l 0.15 nf 1}
    preamp_tail    {w 2.5  l 0.5  nf 6}
    preamp_load    {l 6.6  nx 6}
    preamp_cap     {w 7    l 7}
    preamp_az_n    {w 1.0  l 0.15 nf 1}
    preamp_az_p    {w 2.0  l 0.15 nf 2}
    latch_tail     {w 2.0  l 0.15 nf 2}
    latch_pair     {w 2.0  l 0.3  nf 1}
    latch_cross_n  {w 2.0  l 0.3  nf 1}
    latch_cross_p  {w 2.0  l 0.3  nf 1}
    latch_reset    {w 1.0  l 0.15 nf 2}
    latch_inv_n    {w 0.5  l 0.15 nf 1}
    latch_inv_p    {w 1.0  l 0.15 nf 1}
    latch_nor_n    {w 1.0  l 0.15 nf 1}
    latch_nor_p    {w 2.0  l 0.15 nf 1}
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Vias are centred on x y. Metal is extended along y on via1, so that a via on
# a 0.23 um source or drain strip keeps its neighbours at 0.14 um.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3   [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# metal2 stub 0.2 um wide, for the latch's channel
proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# wires of their layer's usual width, centred on the line between two points
proc wire {layer x1 y1 x2 y2} {
    set half [dict get {m1 0.115 m2 0.13 m3 0.19 m4 0.15} $layer]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# magic::gencell places a device at the box; it is then moved so that its
# origin, the centre of the generated cell, lands on x y.

proc device {name cell x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$cell $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box position [um $x] [um $y]
    getcell $def child 0 0
    identify $name
    select clear
}

# MOSFET with a tap ring, metal on the ring's lower side, upper side or both
proc mos {name type x y spec {ring bottom}} {
    dict with spec {}
    set sides [dict get {bottom {viagb 100} top {viagt 100} both {viagb 100 viagt 100}} $ring]
    device $name sky130_fd_pr__${type}fet_01v8 $x $y w $w l $l nf $nf guard 1 {*}$sides
    set ::mos($name) [list $type $x $y $w $l $nf]
}

# x of source or drain strip j (0 at the left) of a placed MOSFET
proc strip {name j} {
    lassign $::mos($name) type x y w l nf
    return [expr {$x + ($j - $nf / 2.0) * [pitch $l $nf]}]
}

# strip j of a one-finger device as drawn on the left, for a mirrored copy too
proc side {name j} {
    if {[info exists ::mirrored($name)]} {
        set j [expr {1 - $j}]
    }
    return [strip $name $j]
}

proc pitch {l nf} {
    if {$nf > 1 && $l < 0.19} {return 0.48}
    return [expr {$l + 0.29}]
}

# y of the gate contact rows and of the lower side of the tap ring
proc gate_y {name side} {
    lassign $::mos($name) type x y w l nf
    set offset [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

proc ring_y {name {side bottom}} {
    lassign $::mos($name) type x y w l nf
    set offset [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275) + 0.51}]
    return [expr {$side eq "bottom" ? $y - $offset : $y + $offset}]
}

# Gate strap: both rows of gate contacts joined by metal1 at one side.
# Under l = 0.26 um the generator alternates the contacts between the rows,
# odd fingers at the top. Returns the x of the joiner's centre.
proc gate {name {side right}} {
    lassign $::mos($name) type x y w l nf
    set p      [pitch $l $nf]
    set half   [expr {max(0.17, $l - 0.16) / 2.0 + 0.06}]
    set first  [expr {$x + (0.5 - $nf / 2.0) * $p}]
    set last   [expr {$x + ($nf / 2.0 - 0.5) * $p}]
    set top    [gate_y $name top]
    set bottom [gate_y $name bottom]
    set top_first $first
    set top_last  $last
    set bottom_last $last
    if {$nf > 1 && $l < 0.26} {
        set odd  [expr {$nf % 2 == 0 ? $nf - 1 : $nf - 2}]
        set even [expr {$nf % 2 == 1 ? $nf - 1 : $nf - 2}]
        set top_first   [expr {$first + $p}]
        set top_last    [expr {$first + $odd * $p}]
        set bottom_last [expr {$first + $even * $p}]
    }
    if {$side eq "right"} {
        set outer [expr {[strip $name $nf] + 0.50}]
        set inner [expr {$outer - 0.23}]
        rect m1 [expr {$top_first - $half}] [expr {$top - 0.115}] $outer [expr {$top + 0.115}]
        rect m1 [expr {$first - $half}] [expr {$bottom - 0.115}] $outer [expr {$bottom + 0.115}]
    } else {
        set outer [expr {[strip $name 0] - 0.50}]
        set inner [expr {$outer + 0.23}]
        rect m1 $outer [expr {$top - 0.115}] [expr {$top_last + $half}] [expr {$top + 0.115}]
        rect m1 $outer [expr {$bottom - 0.115}] [expr {$bottom_last + $half}] [expr {$bottom + 0.115}]
    }
    rect m1 $outer [expr {$bottom - 0.115}] $inner [expr {$top + 0.115}]
    return [expr {($outer + $inner) / 2.0}]
}

# via1 on strip j at height y
proc tap {name j y} {
    via1 [strip $name $j] $y
}

# Dummy: every terminal on the tap ring, so extraction finds it fully shorted
proc dummy {name} {
    lassign $::mos($name) type x y w l nf
    rect m1 [expr {[strip $name 0] - 0.115}] [ring_y $name] \
            [expr {[strip $name $nf] + 0.115}] [expr {[gate_y $name top] + 0.115}]
}

# ------------------------------------------------------------------------------
# Cell-wide lines
# ------------------------------------------------------------------------------
# Supplies, bias and phases cross every leaf as horizontal lines, drawn in the
# leaf to the same reach on both sides. The top extends each line out to the
# metal3 trunks of its own net only, so that a line crosses no trunk that it
# does not drop to. Each leaf records its lines here for the top.

set reach 10.3

proc line {cell net layer y} {
    global reach
    wire $layer -$reach $y $reach $y
    lappend ::lines($cell) [list $net $layer $y]
}

# ==============================================================================
# Input pairs
# ==============================================================================
# Common centroid, dummy A B B A dummy, one finger a unit in its own tap ring.
# The right half is wired as the mirror of the left. In every unit the gate
# strap runs beside the drain, on the inner side for A and the outer side for
# B, so the straps of A and B face each other and each source faces a source
# or a dummy. A joins its gates on the upper row and its drains above the
# centre line, B on the lower row and below it. The gate columns rise at
# x = -7.5 (A) and 7.5 (B), the drain columns at -drain and drain, and every
# column and wire is drawn to the same reach on both sides. The facing straps
# need more room than shared ring sides leave, so each unit keeps its own
# ring, 0.28 um from the next.

proc pair {cell prefix y pitch spec drain tail_y} {
    set units  {dummy a b b a dummy}
    set offset 0.6
    for {set k 0} {$k < 6} {incr k} {
        set name $prefix$k
        mos $name n [expr {($k - 2.5) * $pitch}] $y $spec both
        set role [lindex $units $k]
        if {$role eq "dummy"} {
            dummy $name
            continue
        }
        set right [expr {($k < 3) == ($role eq "a")}]
        set joiner($k) [gate $name [expr {$right ? "right" : "left"}]]
        set drain_x($k) [strip $name $right]
        set source_x($k) [strip $name [expr {1 - $right}]]
        via1 $source_x($k) $y
        if {$role eq "a"} {
            via1 $drain_x($k) [expr {$y + $offset}]
            via1 $joiner($k) [gate_y $name top]
        } else {
            via1 $drain_x($k) [expr {$y - $offset}]
            via1 $joiner($k) [gate_y $name bottom]
        }
    }
    set top    [gate_y ${prefix}1 top]
    set bottom [gate_y ${prefix}1 bottom]
    set upper  [expr {$y + $offset}]
    set lower  [expr {$y - $offset}]

    # gates, drains and tail
    wire m2 -7.5 $top $joiner(4) $top
    wire m2 [expr {-$joiner(4)}] $bottom 7.5 $bottom
    wire m2 -$drain $upper $drain_x(4) $upper
    wire m2 [expr {-$drain_x(4)}] $lower $drain $lower
    wire m2 $source_x(1) $y $source_x(4) $y
    via2 -7.5 $top
    via2 7.5 $bottom
    via2 -$drain $upper
    via2 $drain $lower
    via2 0 $y

    # the units' upper ring sides joined, as the lower ones are by a line
    set span [expr {3 * $pitch}]
    wire m1 -$span [ring_y ${prefix}0 top] $span [ring_y ${prefix}0 top]

    # Grounded metal2 shields 0.78 um beyond both gate rows, because the
    # upper row faced the next row's wiring and the lower one the tail. Each
    # lands on its side of the tap rings.
    foreach y_shield [list [expr {$top + 0.78}] [expr {$bottom - 0.78}]] {
        wire m2 -7.8 $y_shield 7.8 $y_shield
        via1 [expr {0.3 - $span}] $y_shield
        via1 [expr {$span - 0.3}] $y_shield
    }

    # columns through both gate rows
    set reach [expr {$top + 0.4}]
    wire m3 -7.5 0 -7.5 $top
    wire m3 7.5 0 7.5 $top
    wire m3 0 $tail_y 0 $reach
    return [expr {$bottom - 0.4}]
}

# ==============================================================================
# Cross-coupled pairs
# ==============================================================================
# Four units A B A B, each in its own tap ring 0.28 um from the next. A has its
# drain on ON, its gate on OP and its gate strap on the right; B is A turned
# half a turn about the row's centre, with ON and OP exchanged. ON joins the
# drains 0.7 um above the centre line and the gates on the lower row, OP the
# drains 0.7 um below it and the gates on the upper row. The ON and OP columns
# are at x = -4.8 and 4.8. Returns the source strips' x, A and B in turn.

proc cross {prefix type y spec} {
    set pitch  2.18
    set offset 0.7
    set sources {}
    for {set k 0} {$k < 4} {incr k} {
        set name $prefix$k
        mos $name $type [expr {($k - 1.5) * $pitch}] $y $spec both
        set a [expr {$k % 2 == 0}]
        set joiner($k) [gate $name [expr {$a ? "right" : "left"}]]
        set drain_x($k) [strip $name [expr {$a ? 0 : 1}]]
        lappend sources [strip $name [expr {$a ? 1 : 0}]]
        if {$a} {
            via1 $drain_x($k) [expr {$y + $offset}]
            via1 $joiner($k) [gate_y $name top]
        } else {
            via1 $drain_x($k) [expr {$y - $offset}]
            via1 $joiner($k) [gate_y $name bottom]
        }
    }
    set span [expr {2 * $pitch}]
    wire m1 -$span [ring_y ${prefix}0 top] $span [ring_y ${prefix}0 top]

    # The nfet row sits on the input pair's grounded shield and ring, which
    # ON's lower gate row faces and OP's upper one does not. A grounded
    # metal2 strip 0.47 um above the upper row, on the ring, evens ON and OP
    # to within 0.03 fF in the latch's own extraction.
    if {$type eq "n"} {
        set y_shield [expr {[gate_y ${prefix}0 top] + 0.47}]
        wire m2 -7.8 $y_shield 7.8 $y_shield
        via1 [expr {0.3 - $span}] $y_shield
        via1 [expr {$span - 0.3}] $y_shield
    }

    set top    [gate_y ${prefix}0 top]
    set bottom [gate_y ${prefix}0 bottom]
    set upper  [expr {$y + $offset}]
    set lower  [expr {$y - $offset}]
    wire m2 -4.8 $upper $drain_x(2) $upper
    wire m2 $drain_x(1) $lower 4.8 $lower
    wire m2 $joiner(0) $top 4.8 $top
    wire m2 -4.8 $bottom $joiner(3) $bottom
    foreach {x y} [list -4.8 $upper 4.8 $lower 4.8 $top -4.8 $bottom] {
        via2 $x $y
    }
    return $sources
}

# ==============================================================================
# Auto-zero gates
# ==============================================================================
# The sampler and the preamplifier each tie their two outputs to VAZ through
# a transmission gate: nfets in a row at yn, pfets (body at VDD) in a row at yp.
# Outputs leave on the columns at x = -7.5 and 7.5, VAZ rises at x = 0.

proc autozero {cell yn yp nsize psize phase phaseb} {
    mos azln n -2.5 $yn $nsize
    mos azrn n 2.5 $yn $nsize
    line $cell VSS m1 [ring_y azln]
    set phase_y [expr {$yn + 1.6}]
    line $cell $phase m2 $phase_y
    foreach {name side} {azln left azrn right} {
        set joiner [gate $name $side]
        via1 $joiner [gate_y $name top]
        wire m2 $joiner [gate_y $name top] $joiner $phase_y
        tap $name 0 $yn
        tap $name 1 $yn
    }
    wire m2 -7.5 $yn [strip azln 0] $yn
    wire m2 [strip azln 1] $yn [strip azrn 0] $yn
    wire m2 [strip azrn 1] $yn 7.5 $yn
    via2 -7.5 $yn
    via2 7.5 $yn
    via2 0 $yn

    mos azlp p -2.5 $yp $psize
    mos azrp p 2.5 $yp $psize
    lassign $::mos(azlp) type x y w
    set low  [expr {$yp - $w / 4.0}]
    set high [expr {$yp + $w / 4.0}]
    set phaseb_y [expr {[gate_y azlp top] + 1.08}]
    set vaz_y    [expr {$phaseb_y + 0.8}]
    line $cell VDD m1 [ring_y azlp]
    line $cell $phaseb m2 $phaseb_y

    # VAZ runs on metal4, because on metal2 it faced the inverted phase 0.8 um
    # below and the next leaf's VBN or PL line above over the whole width.
    line $cell VAZ m4 $vaz_y

    foreach {name side} {azlp left azrp right} {
        set joiner [gate $name $side]
        via1 $joiner [gate_y $name top]
        wire m2 $joiner [gate_y $name top] $joiner $phaseb_y
        tap $name 0 $low
        tap $name 2 $low
        tap $name 1 $high
    }
    wire m2 [strip azlp 0] $low [strip azrp 2] $low
    wire m2 -7.5 $high [strip azlp 1] $high
    wire m2 [strip azrp 1] $high 7.5 $high
    via2 -7.5 $high
    via2 7.5 $high
    via2 0 $low
    via3 0 $vaz_y
    wire m3 0 $yn 0 $vaz_y
    return [expr {$vaz_y + 0.6}]
}

# ==============================================================================
# Sampler
# ==============================================================================
# The negative half is drawn on the left and the positive half mirrored on the
# right. Each own-well pfet has its n-well ring tied to the net that drives it.
# Inputs and references enter from below on metal3 columns over a pfet strip of
# their own net. GP and GN leave at the top at x = -7.5 and 7.5.

proc sampler {} {
    global size
    load sampler -force
    set ::lines(sampler) {}

    # VSS at 9.2 is drawn on metal2 as well, because P1 and P2B 1 um apart
    # coupled 1 fF across the sampler without it.
    line sampler VSS m1 0.25
    line sampler P1B m2 0.75
    line sampler P1 m2 8.7
    line sampler VSS m1 9.2
    line sampler VSS m2 9.2
    line sampler P2B m2 9.7
    line sampler P2 m2 20.4

    # one half: gates from a driven net to the capacitor's bottom plate
    foreach {sign half side} {-1 n right 1 p left} {
        set far  [expr {$sign * 8.6}]
        set bus  [expr {$sign * 5.5}]
        foreach {row y} {in 4.8 ref 15.1} {
            set p ${row}_pfet_$half
            set n ${row}_nfet_$half
            mos $p p [expr {$sign * 6.5}] $y $size(sampler_${row}_p)
            mos $n n [expr {$sign * 1.6}] $y $size(sampler_${row}_n)
            lassign $::mos($p) type x y w l nf
            set low  [expr {$y - $w / 4.0}]
            set high [expr {$y + $w / 4.0}]
            for {set j 0} {$j <= $nf} {incr j} {
                tap $p $j [expr {$j % 2 ? $high : $low}]
            }
            foreach j {0 1 2} {
                tap $n $j [expr {$j % 2 ? $high : $low}]
            }
            if {$sign < 0} {
                wire m2 $far $low [strip $n 2] $low
                wire m2 [strip $p 1] $high [strip $n 1] $high
            } else {
                wire m2 [strip $n 0] $low $far $low
                wire m2 [strip $n 1] $high [strip $p 7] $high
            }
            via1 $far [ring_y $p]
            wire m2 $far [ring_y $p] $far $low
            via2 $bus $high
            set joiner [gate $p $side]
            set edge_y [gate_y $p bottom]
            via1 $joiner $edge_y
            wire m2 $joiner $edge_y $joiner [expr {$row eq "in" ? 0.75 : 9.7}]
            set joiner [gate $n $side]
            set edge_y [gate_y $n top]
            via1 $joiner $edge_y
            wire m2 $joiner $edge_y $joiner [expr {$row eq "in" ? 8.7 : 20.4}]
            set x_n [expr {$sign * 1.6}]
            wire m1 $x_n [expr {$row eq "in" ? 0.25 : 9.2}] $x_n [ring_y $n]
            # the driven net's column lands on a strip of its own net
            set column [strip $p [expr {$row eq "in" ? 4 + $sign * 2 : 4 + $sign * 4}]]
            via2 $column $low
            wire m3 $column 0 $column $low
        }
        wire m3 $bus 6.05 $bus 21.5
    }

    # input capacitors side by side, bottom plates on XN and XP
    device cn sky130_fd_pr__cap_mim_m3_1 -6.7 23.4 {*}$size(sampler_cap)
    device cp sky130_fd_pr__cap_mim_m3_1 6.7 23.4 {*}$size(sampler_cap)
    foreach x {-7.5 7.5} {
        rect m4 [expr {$x - 0.15}] 24.9 [expr {$x + 0.15}] 27.26
        via3 $x 27.1
        wire m3 $x 27.1 $x 38.9
    }

    # stage-1 auto-zero gates onto GP and GN
    autozero sampler 28.9 34.0 $size(sampler_az_n) $size(sampler_az_p) P1E P1EB
}

# ==============================================================================
# Preamplifier
# ==============================================================================
# Inputs enter from below and outputs leave at the top on metal3 columns at
# x = -7.5 (INP, OUTN) and 7.5 (INN, OUTP), so that a mirrored copy above
# takes OUTP on its INP column.

proc preamp {} {
    global size
    load preamp -force
    set ::lines(preamp) {}

    # tail, 15/0.5 as six fingers
    mos mt n 0 3.0 $size(preamp_tail)
    line preamp VBN m2 0.4
    line preamp VSS m1 [ring_y mt]
    set joiner [gate mt]
    via1 $joiner [gate_y mt bottom]
    wire m2 $joiner 0.4 $joiner [gate_y mt bottom]
    foreach j {0 2 4 6} {tap mt $j 2.375}
    wire m2 -3.5 2.375 [strip mt 6] 2.375
    wire m2 -3.5 [ring_y mt] -3.5 2.375
    via1 -3.5 [ring_y mt]
    foreach j {1 3 5} {tap mt $j 3.625}
    wire m2 [strip mt 1] 3.625 [strip mt 5] 3.625
    via2 0 3.625

    # input pair, M1 as A and M2 as B
    set low [pair preamp xp 8.5 2.03 $size(preamp_pair) 5.5 3.625]
    line preamp VSS m1 [ring_y xp0]

    # loads interleaved between dummies, Rl1b Rl2a Rl1a Rl2b, so that the
    # drains leave from the outer resistors as mirror images
    device rl sky130_fd_pr__res_high_po_0p69 0 18.0 {*}$size(preamp_load) viagb 100 viagt 100
    line preamp VSS m1 12.055
    line preamp VDD m2 22.9
    for {set k 0} {$k < 6} {incr k} {
        set x($k) [expr {($k - 2.5) * 1.17}]
    }
    foreach k {0 5} {
        rect m1 [expr {$x($k) - 0.295}] 23.3 [expr {$x($k) + 0.295}] 23.9
        rect m1 [expr {$x($k) - 0.295}] 12.1 [expr {$x($k) + 0.295}] 12.7
    }
    via1 $x(2) 22.9
    via1 $x(3) 22.9
    via1 $x(1) 21.6
    via1 $x(4) 21.6
    wire m2 -5.5 21.6 $x(1) 21.6
    wire m2 $x(4) 21.6 5.5 21.6
    via2 -5.5 21.6
    via2 5.5 21.6
    via1 $x(1) 13.0
    via1 $x(3) 13.0
    wire m2 $x(1) 13.0 $x(3) 13.0
    via1 $x(2) 14.3
    via1 $x(4) 14.3
    wire m2 $x(2) 14.3 $x(4) 14.3

    # coupling capacitors side by side, bottom plates on the drains
    device ccn sky130_fd_pr__cap_mim_m3_1 -5.05 28.5 {*}$size(preamp_cap)
    device ccp sky130_fd_pr__cap_mim_m3_1 5.05 28.5 {*}$size(preamp_cap)
    wire m3 -5.5 $low -5.5 25.0
    wire m3 5.5 $low 5.5 25.0
    rect m4 -7.65 31.5 -7.35 33.85
    rect m4 7.35 31.5 7.65 33.85
    via3 -7.5 33.7
    via3 7.5 33.7
    wire m3 -7.5 33.7 -7.5 43.0
    wire m3 7.5 33.7 7.5 43.0

    # auto-zero gates onto the output columns
    autozero preamp 35.0 39.2 $size(preamp_az_n) $size(preamp_az_p) P1 P1B

    # Each capacitor's bottom plate has a metal4 strip on its right, which
    # faced the other capacitor's top plate. Grounded metal4 strips at x = 0
    # and 10.1 either side give both capacitors the same surroundings.
    # Their vias keep 1.34 um of metal3 clearance to the capacitors.
    set vss_y [ring_y azln]
    rect m4 -0.15 24.8 0.15 [expr {$vss_y + 0.165}]
    via3 0 $vss_y
    via1 0 $vss_y
    via2 0 $vss_y
    rect m3 -0.21 [expr {$vss_y - 0.16}] 0.21 [expr {$vss_y + 0.45}]
    foreach {shield trunk} {-10.1 -11.1 10.1 11.1} {
        rect m4 [expr {$shield - 0.15}] 23.0 [expr {$shield + 0.15}] 32.2
        via3 $shield 23.2
        rect m3 $shield 23.01 $trunk 23.39
    }
}

# ==============================================================================
# Latch
# ==============================================================================
# StrongARM latch with its SR stage. The left half carries X and ON, the right
# half Y and OP, on metal3 columns at x = -4.0 (X), -4.8 (ON), 4.0 and 4.8.
# INP and INN enter from below at x = -7.5 and 7.5.

proc latch {} {
    global size
    load latch -force
    set ::lines(latch) {}

    # tail switch
    mos m0 n 0 3.0 $size(latch_tail)
    line latch PL m2 0.4
    line latch VSS m1 [ring_y m0]
    foreach side {left right} {
        set tail_gate [gate m0 $side]
        via1 $tail_gate [gate_y m0 bottom]
        wire m2 $tail_gate 0.4 $tail_gate [gate_y m0 bottom]
    }
    tap m0 0 2.5
    tap m0 2 2.5
    wire m2 -1.6 2.5 1.6 2.5
    foreach x {-1.6 1.6} {
        wire m2 $x [ring_y m0] $x 2.5
        via1 $x [ring_y m0]
    }
    tap m0 1 3.5
    via2 0 3.5

    # input pair
    set low [pair latch in 7.3 2.18 $size(latch_pair) 4.0 3.5]
    line latch VSS m1 [ring_y in0]

    # cross-coupled nfets M3 M4 M3 M4, sources X and Y
    set sources [cross cn n 11.7 $size(latch_cross_n)]
    line latch VSS m1 [ring_y cn0]
    set on_low [gate_y cn0 bottom]
    set upper [expr {11.7 + 0.233}]
    set lower [expr {11.7 - 0.233}]
    foreach {x_a x_b} $sources {
        via1 $x_a $upper
        via1 $x_b $lower
    }
    wire m2 -4.0 $upper [lindex $sources 2] $upper
    wire m2 [lindex $sources 1] $lower 4.0 $lower
    via2 -4.0 $upper
    via2 4.0 $lower

    # cross-coupled pfets M5 M6 M5 M6, sources on VDD
    set sources [cross cp p 16.3 $size(latch_cross_p)]
    line latch VDD m1 [ring_y cp0]
    line latch VDD m2 16.3
    foreach x $sources {
        via1 $x 16.3
    }

    # reset pfets, two fingers each around a shared VDD strip
    mos rl p -1.3 20.6 $size(latch_reset)
    mos rr p 1.3 20.6 $size(latch_reset)
    line latch VDD m1 [ring_y rl]
    line latch PL m2 22.5
    foreach {name side} {rl right rr left} {
        set reset_gate [gate $name $side]
        via1 $reset_gate [gate_y $name top]
        wire m2 $reset_gate [gate_y $name top] $reset_gate 22.5
        foreach j {0 1 2} {tap $name $j 20.6}
        wire m2 [strip $name 1] [ring_y $name] [strip $name 1] 20.6
        via1 [strip $name 1] [ring_y $name]
    }
    foreach {name j turn column} {rl 0 18.7 -4.0 rl 2 18.2 -4.8 rr 2 18.7 4.0 rr 0 18.2 4.8} {
        set x [strip $name $j]
        wire m2 $x $turn $x 20.6
        wire m2 $x $turn $column $turn
        via2 $column $turn
    }
    wire m3 -4.0 $low -4.0 18.7
    wire m3 4.0 $low 4.0 18.7
    wire m3 -4.8 $on_low -4.8 26.17
    wire m3 4.8 $on_low 4.8 26.17
    rect nwell -3.8 14.2 3.8 22.2

    # inverters and NOR SR stage: nfets below, pfets above a channel whose
    # metal3 tracks run across metal2 stubs from the devices. The right half
    # mirrors the left, so its strips are taken from the other side.
    set nfets {inv_n nor_n nor_n nor_n nor_n inv_n}
    set pfets {inv_p nor_p nor_p nor_p nor_p inv_p}
    line latch VSS m1 23.1
    line latch VDD m1 33.0
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {($k - 2.5) * 2.2}]
        set w [dict get $size(latch_[lindex $nfets $k]) w]
        mos sn$k n $x [expr {23.1 + $w / 2.0 + 0.785}] $size(latch_[lindex $nfets $k])
        set w [dict get $size(latch_[lindex $pfets $k]) w]
        mos sp$k p $x [expr {33.0 - $w / 2.0 - 0.83}] $size(latch_[lindex $pfets $k]) top
        if {$k >= 3} {
            set ::mirrored(sn$k) 1
            set ::mirrored(sp$k) 1
        }
        set ngate($k) [gate sn$k [expr {$k < 3 ? "right" : "left"}]]
        set pgate($k) [gate sp$k [expr {$k < 3 ? "left" : "right"}]]
        lassign $::mos(sn$k) type x_n y_n
        lassign $::mos(sp$k) type x_p y_p
        via1 $ngate($k) [gate_y sn$k top]
        via1 $pgate($k) [gate_y sp$k bottom]
        tap sn$k 0 $y_n
        tap sn$k 1 $y_n
        stub [side sn$k 1] 23.1 $y_n
        via1 [side sn$k 1] 23.1
        tap sp$k 0 $y_p
        tap sp$k 1 $y_p
        if {$k != 2 && $k != 3} {
            stub [side sp$k 0] $y_p 33.0
            via1 [side sp$k 0] 33.0
        }
    }

    # tracks: each pin is a stub from a strip (n or p, strip j) or a gate
    set tracks {
        ON   26.2  {column -4.8 ngate 0 pgate 0}
        OP   26.2  {column 4.8 ngate 5 pgate 5}
        ONB  26.85 {n0 0 p0 1 ngate 1 pgate 1}
        OPB  26.85 {n5 0 p5 1 ngate 4 pgate 4}
        SQB  27.5  {p1 1 p2 1}
        SQ   27.5  {p3 1 p4 1}
        Q    28.15 {n3 0 n4 0 ngate 2 pgate 2}
        QB   28.8  {n1 0 n2 0 ngate 3 pgate 3}
    }
    foreach {net y pins} $tracks {
        set xs {}
        foreach {kind index} $pins {
            switch -glob $kind {
                column {set x $index}
                ngate  {set x $ngate($index); stub $x [gate_y sn$index top] $y}
                pgate  {set x $pgate($index); stub $x $y [gate_y sp$index bottom]}
                n* {
                    set k [string index $kind 1]
                    set x [side sn$k $index]
                    stub $x [lindex $::mos(sn$k) 2] $y
                }
                p* {
                    set k [string index $kind 1]
                    set x [side sp$k $index]
                    stub $x $y [lindex $::mos(sp$k) 2]
                }
            }
            if {$kind ne "column"} {via2 $x $y}
            lappend xs $x
        }
        # as tall as a via2's metal3, so that close pins leave no notch
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.165}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.165}]
    }

    # the drains of Ms8 and Ms6, and of Ms4 and Ms2, share one stub
    stub [side sp2 0] 28.8 [lindex $::mos(sp2) 2]
    stub [side sp3 0] 28.15 [lindex $::mos(sp3) 2]

    # outputs rise at the ends of their tracks
    set q_exit  [side sn4 0]
    set qb_exit [side sn1 0]
    wire m3 $q_exit 28.18 $q_exit 34.2
    wire m3 $qb_exit 28.83 $qb_exit 34.2
    rect nwell -6.6 29.075 6.6 33.265
}

# port label on metal, as a point at x y
proc pin {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# Cell-wide line at height y extended from the leaf's reach to the trunk at
# x, with the vias down or up to the trunk's metal3
proc drop {layer x y} {
    global reach
    wire $layer [expr {$x < 0 ? $x : $reach}] $y [expr {$x < 0 ? -$reach : $x}] $y
    switch $layer {
        m1 {via1 $x $y; via2 $x $y}
        m2 {via2 $x $y}
        m4 {via3 $x $y}
    }
}

# ==============================================================================
# Comparator
# ==============================================================================
# The leaves are stacked on one axis, the second preamplifier mirrored, so that
# every differential pair of columns runs straight from the sampler to the
# latch. Supplies, bias and phases rise on metal3 trunks at both sides, a VSS
# or VDD trunk between every two signal trunks and VSS innermost, so that each
# column of a pair sees the same trunk and no phase couples to another phase
# or to the bias.

array set trunk {
    VSS  {-11.1 -14.3 11.1 14.3 17.5}
    VDD  {-12.7 -15.9 12.7 15.9}
    VAZ  -11.9  VBN  -13.5  P1   -15.1  P1B -16.7
    P1E   11.9  P1EB  13.5  P2    15.1  P2B  16.7  PL  18.3
}
set stack {
    xsampler sampler   0.0 {}
    xpreamp1 preamp   38.9 {}
    xpreamp2 preamp   81.9 h
    xlatch   latch   124.9 {}
}
set height 159.1

# The first gencell call of a session leaves no instance to find, so one is
# made and left in a scratch cell.
load scratch -force
magic::gencell sky130::sky130_fd_pr__nfet_01v8 scratch_device w 1 l 0.15

sampler
preamp
latch

load comparator -force
foreach {instance cell y0 orientation} $stack {
    box values 0 0 0 0
    box position 0 [um $y0]
    getcell $cell {*}$orientation child 0 0
    identify $instance
    select clear
    foreach entry $lines($cell) {
        lassign $entry net layer y
        foreach x $trunk($net) {
            drop $layer $x [expr {$y0 + $y}]
        }
    }
}

# Trunks are drawn at metal3's least width, which takes 2.7 fF off each
# phase line against the usual 0.38 um.
foreach {net xs} [array get trunk] {
    foreach x $xs {
        rect m3 [expr {$x - 0.15}] -0.19 [expr {$x + 0.15}] [expr {$height + 0.19}]
    }
    pin $net m3 [lindex $xs 0] 0.3
}

# ports entering and leaving on their own columns
foreach {net x} [list VINN [strip in_pfet_n 2] VRN [strip ref_pfet_n 0] \
                      VINP [strip in_pfet_p 6] VRP [strip ref_pfet_p 8]] {
    pin $net m3 $x 0.3
}
pin OUT  m3 [side sn4 0] [expr {$height - 0.2}]
pin OUTB m3 [side sn1 0] [expr {$height - 0.2}]
port makeall

file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
