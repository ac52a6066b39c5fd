# Clock path layout

# Output folder and cells to draw
set outdir [file normalize build/layout]
file mkdir $outdir
addpath $outdir
if {[info exists env(LAYOUT_CELLS)]} {
    set build_cells $env(LAYOUT_CELLS)
} else {
    set build_cells {delay_line switch_driver retime_flop spine_buffer sampler_path clock_path}
}
drc off
snap internal

# Paint primitives, all in um
proc um {v} {return [format %.3fum $v]}
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Draw a wire of a width along a list of points, Manhattan only
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
            [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# Stack vias from metal a to metal b at a point
# Pads run long in y (v) or in x (h), so the metal beyond the cut meets its end rule.
proc via {x y from to {orient v}} {
    set names {m1 m2 m3 m4 m5}
    for {set k $from} {$k <= $to} {incr k} {
        # Grow pads in the middle of a stack to the metal's least area
        if {$k > $from && $k < $to} {set long 0.235; set short 0.155} else {set long 0.155; set short 0.105}
        if {$orient eq "v"} {set hx $short; set hy $long} else {set hx $long; set hy $short}
        rect [lindex $names [expr {$k - 1}]] [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
        if {$k < $to} {rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
    }
}

# Poly contact with its metal pad, pad long in x
proc polycon {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Draw a strip of n gates on one diffusion
# Returns the contact centres and the gate centres. The strip starts at x with its
# first contact, the diffusion spans y to y + w, and gate contacts sit above
# (side 1) or below (side -1). Narrow devices get wider diffusion at the contacts.
proc strip {kind x y w l n side} {
    if {$kind eq "n"} {set diff ndiff; set con ndc} else {set diff pdiff; set con pdc}
    if {$w < 0.3} {set gap 0.30} else {set gap 0.11}
    set pitch [expr {0.16 + 2 * $gap + $l}]
    set conts {}
    set gates {}
    set cy [expr {$y + $w / 2.0}]
    for {set i 0} {$i <= $n} {incr i} {
        set cx [expr {$x + 0.08 + $i * $pitch}]
        lappend conts $cx
        if {$i < $n} {lappend gates [expr {$cx + 0.08 + $gap + $l / 2.0}]}
    }
    set x0 [expr {$x - 0.07}]
    set x1 [expr {[lindex $conts end] + 0.15}]
    rect $diff $x0 $y $x1 [expr {$y + $w}]
    foreach cx $conts {
        if {$w < 0.3} {
            rect $diff [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
            set c0 [expr {$cy - 0.08}]; set c1 [expr {$cy + 0.08}]
        } else {
            set c0 [expr {$y + 0.07}]; set c1 [expr {$y + $w - 0.07}]
        }
        rect m1 [expr {$cx - 0.08}] [expr {$c0 - 0.05}] [expr {$cx + 0.08}] [expr {$c1 + 0.05}]
        rect $con [expr {$cx - 0.08}] $c0 [expr {$cx + 0.08}] $c1
    }
    foreach gx $gates {
        set g0 [expr {$gx - $l / 2.0}]; set g1 [expr {$gx + $l / 2.0}]
        if {$w < 0.3} {set off 0.35} else {set off 0.31}
        if {$side > 0} {
            set py [expr {$y + $w + $off}]
            rect poly $g0 [expr {$y - 0.18}] $g1 $py
        } else {
            set py [expr {$y - $off}]
            rect poly $g0 $py $g1 [expr {$y + $w + 0.18}]
        }
        polycon $gx $py
    }
    return [list $conts $gates]
}
proc strip_width {w l n} {
    if {$w < 0.3} {set gap 0.30} else {set gap 0.11}
    return [expr {0.16 + $n * (0.16 + 2 * $gap + $l) + 0.14}]
}

# Tap strips along a rail
proc ptap {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect m1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect psc [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
}
proc ntap {x0 x1 y} {
    rect nsd $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect m1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect nsc [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
}

# Label a port on a metal at a point
proc pin {name layer x y} {
    global current pinpos
    set pinpos($current,$name) [list $x $y $layer]
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

proc begin_cell {name} {
    global current outdir
    set current $name
    # Start from an empty cell, since a saved one would bring back its old instances
    file delete -force $outdir/$name.mag
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
}
proc end_cell {name} {
    global outdir
    global bbox
    select top cell
    port renumber
    set bbox($name) [box values]
    set here [pwd]
    cd $outdir
    save $name
    cd $here
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {incr count [llength $boxes]}
    puts "drew $name, $count Magic DRC errors"
    gds write $outdir/$name.gds
}

# Draw an inverter group, an n strip below a p strip with one gate strap between
# The p strip stands 1.2 above the n strip's top, so the two rows of gate contacts
# clear each other whatever the pitches, one strap covers both and the well edge
# falls midway.
proc invgroup {x ntop nw nl nn pw pl pn yvss yvdd} {
    lassign [strip n $x [expr {$ntop - $nw}] $nw $nl $nn 1] nc ng
    set pbot [expr {$ntop + 1.2}]
    lassign [strip p $x $pbot $pw $pl $pn -1] pc pg
    set gy [expr {$ntop + 0.6}]
    set gates [concat $ng $pg]
    set g0 [expr {[tcl::mathfunc::min {*}$gates] - 0.13}]
    set g1 [expr {max([tcl::mathfunc::max {*}$gates] + 0.13, $g0 + 0.26)}]
    rect m1 $g0 [expr {$ntop + 0.23}] $g1 [expr {$ntop + 0.97}]
    set right [expr {max([lindex $nc end], [lindex $pc end]) + 0.15}]
    set xc [expr {$right + 0.35}]
    # Tie sources to the rails
    set i 0
    foreach cx $nc {
        if {$i % 2 == 0} {wire m1 0.16 $cx [expr {$ntop - $nw + 0.1}] $cx $yvss}
        incr i
    }
    set i 0
    foreach cx $pc {
        if {$i % 2 == 0} {wire m1 0.16 $cx [expr {$pbot + $pw - 0.1}] $cx $yvdd}
        incr i
    }
    # Join the drains on metal 2
    set ny [expr {$ntop - $nw / 2.0}]
    set py [expr {$pbot + $pw / 2.0}]
    # Lengthen each narrow drain away from the gate strap to the least metal area
    set i 0
    foreach cx $nc {
        if {$i % 2 == 1} {
            via $cx $ny 1 2
            if {$nw < 1.0} {rect m1 [expr {$cx - 0.08}] [expr {$ntop - $nw - 0.4}] [expr {$cx + 0.08}] $ny}
        }
        incr i
    }
    set i 0
    foreach cx $pc {
        if {$i % 2 == 1} {
            via $cx $py 1 2
            if {$pw < 1.0} {rect m1 [expr {$cx - 0.08}] $py [expr {$cx + 0.08}] [expr {$pbot + $pw + 0.4}]}
        }
        incr i
    }
    wire m2 0.21 [lindex $nc 1] $ny $xc $ny $xc $py [lindex $pc 1] $py
    return [dict create nc $nc ng $ng pc $pc pg $pg gy $gy right $right xc $xc ny $ny py $py]
}

# Draw one unit diffusion of the delay line with its two contacts
# The diffusion widens to a pad at each contact, as strip draws a narrow device.
proc unitdiff {x yc} {
    set c0 [expr {$x + 0.08}]
    set c1 [expr {$x + 1.24}]
    rect ndiff [expr {$x - 0.07}] [expr {$yc - 0.075}] [expr {$c1 + 0.15}] [expr {$yc + 0.075}]
    foreach cx [list $c0 $c1] {
        rect ndiff [expr {$cx - 0.15}] [expr {$yc - 0.15}] [expr {$cx + 0.15}] [expr {$yc + 0.15}]
        rect m1 [expr {$cx - 0.08}] [expr {$yc - 0.13}] [expr {$cx + 0.08}] [expr {$yc + 0.13}]
        rect ndc [expr {$cx - 0.08}] [expr {$yc - 0.08}] [expr {$cx + 0.08}] [expr {$yc + 0.08}]
    }
    return [list $c0 $c1]
}

proc cell_delay_line {} {
    begin_cell delay_line
    # Rows from the bottom are the vss line, the bus channel, units b, the gate strap,
    # units a, the vss rail, the n row, the p row and the vdd rail.
    # The units of a slot share one poly line and one contact on the strap between the
    # rows, so n1 runs once along the array and away from every rail.
    set ybot 0.0
    set ycb 4.3
    set ym [expr {$ycb + 0.425}]
    set yca [expr {$ycb + 0.85}]
    set yvss 7.0
    set ntop 9.55
    set yvdd 15.3
    set pitch 1.67
    set xa 0.8
    set slots 34
    set xend [expr {$xa + $slots * $pitch - 0.21 + 0.07}]
    for {set k 0} {$k < 6} {incr k} {set yb($k) [expr {3.3 - 0.51 * $k}]}

    # Assign units to bits by the ruler sequence
    # Slot i of 32 takes bit 5 when odd, bit 4 at 2 mod 4 and so on, so every bit
    # spreads evenly along both rows. Row b has no bit 0, and its slot below it stays
    # empty, so that every live unit has the same poly line to the strap.
    set order {}
    for {set i 0} {$i < 32} {incr i} {
        if {$i == 0} {lappend order 0; continue}
        set b 5; set j $i
        while {$j % 2 == 0} {set j [expr {$j / 2}]; incr b -1}
        lappend order $b
    }
    set bits(a) [concat d $order d]
    set bits(b) [concat d e [lrange $order 1 end] d]

    # Draw the slots, their loops, stubs and dummies
    # Row b's loops face the bus channel and reach it on metal 1 from the right contact.
    # Row a's loops face the vss rail and drop to the channel on metal 3 from the left
    # contact, over row b, so the stubs of one slot never meet.
    set first 1e9; set last -1e9
    set gaps {}
    for {set s 0} {$s < $slots} {incr s} {
        set x [expr {$xa + $s * $pitch}]
        set g [expr {$x + 0.66}]
        lappend gaps [expr {$x + 0.915}]
        rect poly [expr {$g - 0.2}] [expr {$ycb - 0.255}] [expr {$g + 0.2}] [expr {$yca + 0.255}]
        polycon $g $ym
        if {[lindex $bits(a) $s] eq "d"} {
            # Tie a dummy slot's gate and loops to the vss line at the cell edge
            if {$s < $slots / 2} {set ex 0.15} else {set ex [expr {$xend + 0.4}]}
            wire m1 0.16 $g $ym $ex $ym
        } else {
            set first [expr {min($first, $g)}]
            set last [expr {max($last, $g)}]
        }
        foreach row {a b} yc [list $yca $ycb] dir {1 -1} {
            set bit [lindex $bits($row) $s]
            if {$bit eq "e"} continue
            lassign [unitdiff $x $yc] c0 c1
            set uy [expr {$yc + $dir * 0.6}]
            wire m1 0.16 $c0 $yc $c0 $uy $c1 $uy $c1 $yc
            if {$bit eq "d"} {
                wire m1 0.16 $c0 $uy $ex $uy
            } elseif {$row eq "b"} {
                wire m1 0.21 $c1 $uy $c1 $yb($bit)
                via $c1 $yb($bit) 1 2 h
            } else {
                via $c0 $uy 1 3
                wire m3 0.2 $c0 $uy $c0 $yb($bit)
                via $c0 $yb($bit) 2 3 h
            }
        }
    }
    rect m1 [expr {$first - 0.13}] [expr {$ym - 0.08}] [expr {$last + 0.13}] [expr {$ym + 0.08}]
    for {set k 0} {$k < 6} {incr k} {
        rect m2 [expr {$xa - 0.2}] [expr {$yb($k) - 0.15}] [expr {$xend + 0.2}] [expr {$yb($k) + 0.15}]
    }

    # Drivers, restoring stage and code switches
    set g1 [invgroup 1.0 $ntop 2.0 0.6 6 4.0 0.13 2 $yvss $yvdd]
    set x [expr {[dict get $g1 xc] + 0.6}]
    set g2 [invgroup $x $ntop 2.0 0.26 2 2.0 0.13 6 $yvss $yvdd]
    set x [expr {[dict get $g2 xc] + 0.6}]
    for {set k 0} {$k < 6} {incr k} {
        set gb($k) [invgroup $x $ntop 0.5 0.13 [expr {1 << $k}] 0.3 0.13 [expr {1 << $k}] $yvss $yvdd]
        set x [expr {[dict get $gb($k) xc] + 0.6}]
    }
    set xr [expr {max($x, $xend + 0.6)}]

    # Pick for a riser the free gap between row a's stubs nearest to x
    proc gapnear {gaps x used} {
        set best ""
        foreach gx $gaps {
            if {[lsearch $used $gx] >= 0} continue
            if {$best eq "" || abs($gx - $x) < abs($best - $x)} {set best $gx}
        }
        return $best
    }

    # Feed n1 from the drivers to the restoring gates and down to the strap
    # The riser jogs on metal 3 into a gap between row a's stubs.
    set xn [dict get $g1 xc]
    set gy [dict get $g1 gy]
    via $xn $gy 1 2
    wire m1 0.16 $xn $gy [lindex [dict get $g2 ng] 0] $gy
    set yn [dict get $g1 ny]
    set xg [gapnear $gaps $xn {}]
    set used [list $xg]
    via $xn $yn 2 3 h
    via $xg $ym 1 3 h
    wire m3 0.3 $xn $yn $xg $yn $xg $ym

    # Carry each code switch output down to its bus, each in its own gap
    for {set k 0} {$k < 6} {incr k} {
        set xc [dict get $gb($k) xc]
        set yd [dict get $gb($k) ny]
        set xg [gapnear $gaps $xc $used]
        lappend used $xg
        via $xc $yd 2 3 h
        via $xg $yb($k) 2 3 h
        wire m3 0.3 $xc $yd $xg $yd $xg $yb($k)
    }

    # Rails, taps, edge lines and well
    rect m1 0 [expr {$ybot - 0.25}] [expr {$xr + 0.55}] [expr {$ybot + 0.25}]
    ptap 0.3 $xr $ybot
    rect m1 0 [expr {$yvss - 0.25}] [expr {$xr + 0.55}] [expr {$yvss + 0.25}]
    ptap 0.3 $xr $yvss
    rect m1 0 [expr {$yvdd - 0.25}] [expr {$xr + 0.55}] [expr {$yvdd + 0.25}]
    ntap 0.3 $xr $yvdd
    rect m1 0 $ybot 0.3 $yvss
    rect m1 [expr {$xend + 0.25}] $ybot [expr {$xend + 0.55}] $yvss
    rect nwell -0.2 [expr {$ntop + 0.6}] [expr {$xr + 0.75}] [expr {$yvdd + 0.6}]

    # Ports
    pin in m1 1.2 $gy
    pin out m2 [dict get $g2 xc] [dict get $g2 ny]
    for {set k 0} {$k < 6} {incr k} {
        pin code\[$k\] m1 [lindex [dict get $gb($k) ng] 0] $gy
    }
    pin vdd m1 0.5 $yvdd
    pin vss m1 0.5 $yvss
    end_cell delay_line
}

# Draw a chain of inverter groups, each output feeding the next strap
# Stages are lists of n width, n length, n fingers, p width, p length, p fingers.
proc chain {x ntop stages yvss yvdd} {
    set groups {}
    foreach st $stages {
        lassign $st nw nl nn pw pl pn
        set g [invgroup $x $ntop $nw $nl $nn $pw $pl $pn $yvss $yvdd]
        if {[llength $groups]} {link [lindex $groups end] $g}
        lappend groups $g
        set x [expr {[dict get $g xc] + 0.6}]
    }
    return $groups
}

# Join a group's output connector to the gate strap of the group on its right
proc link {from to} {
    set xc [dict get $from xc]
    set gy [dict get $from gy]
    via $xc $gy 1 2
    set gx [tcl::mathfunc::min {*}[concat [dict get $to ng] [dict get $to pg]]]
    rect m1 [expr {$xc - 0.105}] [expr {$gy - 0.08}] $gx [expr {$gy + 0.08}]
}

# Draw rails with taps and the well over the p row
proc rails {x0 x1 ybot ntop yvdd} {
    rect m1 $x0 [expr {$ybot - 0.25}] $x1 [expr {$ybot + 0.25}]
    ptap [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] $ybot
    rect m1 $x0 [expr {$yvdd - 0.25}] $x1 [expr {$yvdd + 0.25}]
    ntap [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] $yvdd
    rect nwell [expr {$x0 - 0.2}] [expr {$ntop + 0.6}] [expr {$x1 + 0.2}] [expr {$yvdd + 0.6}]
}

proc cell_spine_buffer {} {
    begin_cell spine_buffer
    set yvss 0.0
    set ntop 4.8
    set yvdd 11.0
    set gs [chain 0.6 $ntop {{2.0 0.13 1 2.0 0.13 2} {4.0 0.13 2 4.0 0.13 4}} $yvss $yvdd]
    set x1 [expr {[dict get [lindex $gs end] xc] + 0.6}]
    rails 0 $x1 $yvss $ntop $yvdd
    set g0 [lindex $gs 0]
    pin in m1 [expr {[lindex [dict get $g0 ng] 0]}] [dict get $g0 gy]
    set g1 [lindex $gs 1]
    pin out m2 [dict get $g1 xc] [dict get $g1 ny]
    pin vdd m1 0.5 $yvdd
    pin vss m1 0.5 $yvss
    end_cell spine_buffer
}

# Place strips side by side in one row at the least diffusion spacing
# Each strip is a width, a length and a finger count. N strips hang from ntop and p strips stand on pbot.
proc row {kind x yref strips} {
    set out {}
    foreach st $strips {
        lassign $st w l n
        if {$kind eq "n"} {set y [expr {$yref - $w}]; set side 1} else {set y $yref; set side -1}
        set r [strip $kind $x $y $w $l $n $side]
        lappend out $r
        set x [expr {[lindex $r 0 end] + 0.43}]
    }
    return $out
}

# Run a contact column to a rail
proc torail {cx yfrom yrail} {wire m1 0.16 $cx $yfrom $cx $yrail}

# Cover gate pads of one net from the n pad row to the p pad row
proc strap {ntop xs} {
    set g0 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set g1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.13, $g0 + 0.26)}]
    rect m1 $g0 [expr {$ntop + 0.23}] $g1 [expr {$ntop + 0.97}]
    return [list $g0 $g1]
}

proc cell_switch_driver {} {
    begin_cell switch_driver
    set yvss 0.0
    set ntop 2.6
    set pbot [expr {$ntop + 1.2}]
    set yvdd [expr {$pbot + 16.5}]
    set gy [expr {$ntop + 0.6}]
    set ny [expr {$ntop - 0.5}]

    # Enable inverter
    set ge [invgroup 0.6 $ntop 0.5 0.13 1 1.0 0.13 1 $yvss $yvdd]

    # Clock gate with MNG and eight clock pull-downs under MPG and MPC in series
    set x [expr {[dict get $ge xc] + 0.6}]
    lassign [lindex [row n $x $ntop {{1.0 0.13 9}}] 0] nc ng
    lassign [row p $x $pbot {{16.0 0.13 1} {12.0 0.13 1}}] mpg mpc
    lassign $mpg gc gg
    lassign $mpc cc cg
    strap $ntop [list [lindex $ng 0] $gg]
    strap $ntop [concat [lrange $ng 1 end] $cg]
    link $ge [dict create ng [lindex $ng 0] pg $gg]
    set i 0
    foreach cx $nc {
        if {$i % 2 == 0} {torail $cx [expr {$ntop - 0.9}] $yvss} else {via $cx $ny 1 2}
        incr i
    }
    wire m2 0.21 [lindex $nc 1] $ny [lindex $nc end] $ny
    torail [lindex $gc 0] [expr {$pbot + 15.9}] $yvdd
    wire m1 0.16 [lindex $gc 1] [expr {$pbot + 3.0}] [lindex $cc 0] [expr {$pbot + 3.0}]
    set xt [expr {[lindex $nc end] + 0.5}]
    set td [lindex $cc 1]
    via $td [expr {$pbot + 6.0}] 1 2
    wire m2 0.21 $td [expr {$pbot + 6.0}] $xt [expr {$pbot + 6.0}] $xt $ny [lindex $nc end] $ny

    # Clock inverter for the third flop, its gates joined to the clock strap
    set x [expr {$xt + 0.6}]
    set gk [invgroup $x $ntop 0.5 0.13 1 1.0 0.13 1 $yvss $yvdd]
    rect m1 [expr {[lindex $ng end] + 0.13}] [expr {$gy - 0.1}] [lindex [dict get $gk ng] 0] [expr {$gy + 0.1}]

    # Spine inverter for the strobe gate
    set x [expr {[dict get $gk xc] + 0.6}]
    set gj [invgroup $x $ntop 1.5 0.13 1 2.0 0.13 1 $yvss $yvdd]

    # Strobe gate with spineb, armed and held on one n strip, and MPB and MPR in series beside MPH
    set x [expr {[dict get $gj xc] + 0.6}]
    lassign [lindex [row n $x $ntop {{1.0 0.13 3}}] 0] sc sg
    lassign [row p $x $pbot {{4.0 0.13 2} {1.0 0.13 1}}] p1 p2
    lassign $p1 p1c p1g
    lassign $p2 p2c p2g
    strap $ntop [list [lindex $sg 0] [lindex $p1g 0]]
    strap $ntop [list [lindex $sg 1] [lindex $p1g 1]]
    strap $ntop [list [lindex $sg 2] [lindex $p2g 0]]
    link $gj [dict create ng [lindex $sg 0] pg [lindex $p1g 0]]
    torail [lindex $sc 1] [expr {$ntop - 0.9}] $yvss
    torail [lindex $p1c 0] [expr {$pbot + 3.9}] $yvdd
    torail [lindex $p2c 1] [expr {$pbot + 0.9}] $yvdd
    via [lindex $sc 0] $ny 1 2
    via [lindex $sc 2] $ny 1 2
    wire m2 0.21 [lindex $sc 0] $ny [lindex $sc 2] $ny
    set py [expr {$pbot + 0.5}]
    wire m1 0.16 [lindex $p1c 2] $py [lindex $p2c 0] $py
    set xs [expr {[lindex $p2c end] + 0.5}]
    via [lindex $sc 3] $ny 1 2
    via [lindex $p2c 0] $py 1 2
    wire m2 0.21 [lindex $sc 3] $ny $xs $ny $xs $py [lindex $p2c 0] $py
    set gsn [dict create xc $xs gy $gy]

    # Strobe buffer
    # The last NMOS is drawn as two 2u fingers, as 4u does not fit under the n row.
    set gs [chain [expr {$xs + 0.6}] $ntop {{1.0 0.13 1 1.5 0.13 1} {1.0 0.13 1 2.4 0.13 1} {2.0 0.13 2 4.0 0.13 1}} $yvss $yvdd]
    link $gsn [lindex $gs 0]
    set x1 [expr {[dict get [lindex $gs end] xc] + 0.6}]
    rails 0 $x1 $yvss $ntop $yvdd

    # Ports
    pin en m1 [lindex [dict get $ge ng] 0] $gy
    pin clk m1 [lindex $ng 4] $gy
    pin armed m1 [lindex $sg 1] $gy
    pin held m1 [lindex $sg 2] $gy
    pin track m2 $xt [expr {$pbot + 3.0}]
    pin clkb m2 [dict get $gk xc] [dict get $gk ny]
    pin spine m1 [lindex [dict get $gj ng] 0] $gy
    pin strobe m2 [dict get [lindex $gs end] xc] [dict get [lindex $gs end] ny]
    pin vdd m1 0.5 $yvdd
    pin vss m1 0.5 $yvss
    end_cell switch_driver
}

proc cell_retime_flop {} {
    begin_cell retime_flop
    set yvss 0.0
    set ntop 2.2
    set pbot [expr {$ntop + 1.2}]
    set yvdd 5.5
    set gy [expr {$ntop + 0.6}]
    set ylow [expr {$ntop - 1.1}]

    # Stage one with MP1 and MP2 in series over MN1
    set x 0.6
    lassign [lindex [row n $x $ntop {{0.3 0.13 1}}] 0] n1c n1g
    lassign [lindex [row p $x $pbot {{0.6 0.13 2}}] 0] p1c p1g
    strap $ntop [list [lindex $n1g 0] [lindex $p1g 0]]
    strap $ntop [list [lindex $p1g 1]]
    torail [lindex $n1c 1] [expr {$ntop - 0.2}] $yvss
    torail [lindex $p1c 0] [expr {$pbot + 0.5}] $yvdd
    set xa [expr {$x + 1.6}]
    set nm [expr {$ntop - 0.15}]
    set pm1 [expr {$pbot + 0.3}]
    via [lindex $n1c 0] $nm 1 2
    rect m1 [expr {[lindex $n1c 0] - 0.08}] [expr {$ntop - 0.7}] [expr {[lindex $n1c 0] + 0.08}] $nm
    via [lindex $p1c 2] $pm1 1 2
    rect m1 [expr {[lindex $p1c 2] - 0.08}] $pm1 [expr {[lindex $p1c 2] + 0.08}] [expr {$pbot + 1.0}]
    wire m2 0.21 [lindex $n1c 0] $nm [lindex $n1c 0] $ylow $xa $ylow $xa $pm1 [lindex $p1c 2] $pm1
    set ca [lindex $p1g 1]
    # Lengthen the series nodes to the least metal area
    rect m1 [expr {[lindex $p1c 1] - 0.08}] [expr {$pbot + 0.5}] [expr {[lindex $p1c 1] + 0.08}] [expr {$pbot + 0.9}]

    # Stage two with MP3 over MN2 and MN3 in series
    set x2 [expr {$x + 2.2}]
    lassign [lindex [row n $x2 $ntop {{0.8 0.13 2}}] 0] n2c n2g
    lassign [lindex [row p [expr {$x2 + 0.51}] $pbot {{0.6 0.13 1}}] 0] p2c p2g
    strap $ntop [list [lindex $n2g 0]]
    strap $ntop [list [lindex $n2g 1] [lindex $p2g 0]]
    link [dict create xc $xa gy $gy] [dict create ng [lindex $n2g 0] pg {}]
    torail [lindex $n2c 2] [expr {$ntop - 0.4}] $yvss
    torail [lindex $p2c 0] [expr {$pbot + 0.5}] $yvdd
    set xb [expr {$x2 + 1.6}]
    set nm2 [expr {$ntop - 0.4}]
    via [lindex $n2c 0] $nm2 1 2
    via [lindex $p2c 1] $pm1 1 2
    rect m1 [expr {[lindex $p2c 1] - 0.08}] $pm1 [expr {[lindex $p2c 1] + 0.08}] [expr {$pbot + 1.0}]
    wire m2 0.21 [lindex $n2c 0] $nm2 [lindex $n2c 0] $ylow $xb $ylow $xb $pm1 [lindex $p2c 1] $pm1

    # Stage three with MP4 over MN5 and MN4 in series
    set x3 [expr {$x2 + 2.2}]
    lassign [lindex [row n $x3 $ntop {{0.3 0.13 2}}] 0] n3c n3g
    lassign [lindex [row p $x3 $pbot {{1.2 0.13 1}}] 0] p3c p3g
    strap $ntop [list [lindex $n3g 0] [lindex $p3g 0]]
    strap $ntop [list [lindex $n3g 1]]
    link [dict create xc $xb gy $gy] [dict create ng [lindex $n3g 0] pg {}]
    torail [lindex $n3c 0] [expr {$ntop - 0.2}] $yvss
    torail [lindex $p3c 0] [expr {$pbot + 1.1}] $yvdd
    set xq [expr {$x3 + 1.6}]
    rect m1 [expr {[lindex $n3c 1] - 0.08}] [expr {$ntop - 0.7}] [expr {[lindex $n3c 1] + 0.08}] [expr {$ntop - 0.2}]
    set pm3 [expr {$pbot + 0.6}]
    via [lindex $n3c 2] $nm 1 2
    rect m1 [expr {[lindex $n3c 2] - 0.08}] [expr {$ntop - 0.7}] [expr {[lindex $n3c 2] + 0.08}] $nm
    via [lindex $p3c 1] $pm3 1 2
    wire m2 0.21 [lindex $n3c 2] $nm $xq $nm $xq $pm3 [lindex $p3c 1] $pm3

    # Output inverter
    set g4 [invgroup [expr {$x3 + 2.2}] $ntop 1.2 0.13 1 1.5 0.13 1 $yvss $yvdd]
    link [dict create xc $xq gy $gy] $g4

    # Clock across the three stages on metal 3
    set cks [list $ca [lindex $n2g 1] [lindex $n3g 1]]
    foreach cx $cks {via $cx $gy 1 3}
    wire m3 0.2 [lindex $cks 0] $gy [lindex $cks end] $gy

    set x1 [expr {[dict get $g4 xc] + 0.6}]
    rails 0 $x1 $yvss $ntop $yvdd
    pin d m1 [lindex $n1g 0] $gy
    pin clk m3 [expr {($ca + [lindex $n2g 1]) / 2.0}] $gy
    pin q m2 [dict get $g4 xc] [dict get $g4 ny]
    pin vdd m1 0.5 $yvdd
    pin vss m1 0.5 $yvss
    end_cell retime_flop
}

# Place an instance with its box corner at x y
# Orientation is "" or h (mirrored left to right) or v (mirrored top to bottom).
proc place {cell orient x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {getcell $cell} else {getcell $cell $orient}
}

# Map a point of a cell placed as above
proc at {cell orient x y px py} {
    global bbox
    lassign $bbox($cell) bx0 by0 bx1 by1
    if {$orient eq "h"} {set u [expr {$x + $bx1 - $px}]} else {set u [expr {$x + $px - $bx0}]}
    if {$orient eq "v"} {set v [expr {$y + $by1 - $py}]} else {set v [expr {$y + $py - $by0}]}
    return [list $u $v]
}
proc pinat {cell orient x y name} {
    global pinpos
    lassign $pinpos($cell,$name) px py
    return [at $cell $orient $x $y $px $py]
}

# Draw one sampler path with its delay line, three retime flops and switch driver
# Metal 4 runs across and metal 5 runs up, so paths stack without crossings.
proc cell_sampler_path {} {
    global bbox pinpos path
    begin_cell sampler_path
    lassign $bbox(delay_line) dx0 dy0 dx1 dy1
    lassign $bbox(retime_flop) fx0 fy0 fx1 fy1
    set xf 69.0
    set xd [expr {$xf + ($fx1 - $fx0) + 3.5}]
    place delay_line h 0 0
    place retime_flop "" $xf 0
    place retime_flop "" $xf 7.0
    place retime_flop "" $xf 14.0
    place switch_driver "" $xd 0

    # Points of the placed cells
    lassign [pinat delay_line h 0 0 in] inx iny
    lassign [pinat delay_line h 0 0 out] outx outy
    lassign [pinat delay_line h 0 0 vss] - yvss
    lassign [pinat delay_line h 0 0 vdd] - yvdd
    foreach f {a h r} fy {0 7.0 14.0} {
        foreach p {d clk q vss vdd} {set F($f,$p) [pinat retime_flop "" $xf $fy $p]}
    }
    foreach p {en clk clkb spine armed held track strobe vss vdd} {set D($p) [pinat switch_driver "" $xd 0 $p]}
    set fr [expr {[lindex [at retime_flop "" $xf 0 $fx1 0] 0] - 0.2}]
    set dl [lindex [at switch_driver "" $xd 0 0 0] 0]
    lassign [at switch_driver "" $xd 0 [lindex $bbox(switch_driver) 2] 0] dr
    set xe [expr {$dr + 2.5}]

    # Power rails to metal 4 lines
    lassign [at delay_line h 0 0 $dx1 0] dlx
    foreach y [list $yvss $yvdd] {
        rect m1 -0.8 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
        via -0.4 $y 1 4 h
        rect m4 -0.8 [expr {$y - 0.3}] $xe [expr {$y + 0.3}]
    }
    set xsv [expr {$fr + 0.8}]
    set xsg [expr {$fr + 2.4}]
    foreach f {a h r} {
        set y [lindex $F($f,vss) 1]
        rect m1 [expr {$fr - 0.5}] [expr {$y - 0.25}] [expr {$xsg + 0.2}] [expr {$y + 0.25}]
        set y [lindex $F($f,vdd) 1]
        rect m1 [expr {$fr - 0.5}] [expr {$y - 0.25}] [expr {$xsv + 0.2}] [expr {$y + 0.25}]
        via $xsv $y 1 2
    }
    set y [lindex $D(vss) 1]
    rect m1 [expr {$xsg - 0.2}] [expr {$y - 0.25}] [expr {$dl + 0.5}] [expr {$y + 0.25}]
    set ydv [lindex $D(vdd) 1]
    rect m1 [expr {$xsv - 0.2}] [expr {$ydv - 0.25}] [expr {$dl + 0.5}] [expr {$ydv + 0.25}]
    via $xsv $ydv 1 2
    rect m1 [expr {$xsg - 0.2}] [lindex $F(a,vss) 1] [expr {$xsg + 0.2}] [lindex $F(r,vss) 1]
    rect m2 [expr {$xsv - 0.2}] [lindex $F(a,vdd) 1] [expr {$xsv + 0.2}] $ydv
    via $xsg $yvss 1 4
    via $xsv $yvdd 2 4

    # Master clock tap to the delay line input
    set xsp [expr {$xf - 2.78}]
    via $inx $iny 1 4 h
    wire m4 0.2 $inx $iny $xsp $iny
    via $xsp $iny 4 5 h
    rect m5 [expr {$xsp - 0.155}] [expr {$iny - 0.5}] [expr {$xsp + 0.155}] [expr {$iny + 0.5}]

    # Master clock tap to the driver's spine inverter
    # The run climbs to 11.2 on metal 5 first, because the held riser's pad sits on the tap's row.
    set ys 11.2
    lassign $D(spine) jx jy
    rect m5 [expr {$xsp - 0.155}] [expr {$iny - 0.5}] [expr {$xsp + 0.155}] [expr {$ys + 0.3}]
    via $xsp $ys 4 5 h
    wire m4 0.2 $xsp $ys $jx $ys
    via $jx $ys 4 5
    wire m5 0.2 $jx $ys $jx $jy
    via $jx $jy 1 5

    # Delayed clock to both clocked flops and the driver
    set yc 9.3
    via $outx $outy 2 4
    wire m4 0.2 $outx $outy $outx $yc [lindex $D(clk) 0] $yc
    lassign $F(a,clk) cx ca
    via $cx $ca 3 5
    via $cx [lindex $F(h,clk) 1] 3 5
    via $cx $yc 4 5
    wire m5 0.2 $cx $ca $cx [lindex $F(h,clk) 1]
    lassign $D(clk) x y
    via $x $y 1 5
    via $x $yc 4 5
    wire m5 0.2 $x $y $x $yc

    # Enable from the first flop to the other two and the driver
    lassign $F(a,q) qx qy
    via $qx $qy 2 4
    lassign $F(h,d) ex hy
    set ex [expr {$ex - 0.05}]
    lassign $F(r,d) - ry
    lassign $D(en) enx eny
    wire m4 0.2 $ex $qy $enx $qy $enx $eny
    via $enx $eny 1 4
    via $ex $qy 4 5
    via $ex $hy 1 5
    via $ex $ry 1 5
    wire m5 0.2 $ex $qy $ex $ry

    # Phase input to the first flop and out at the edge
    lassign $F(a,d) px py
    set px [expr {$px - 0.05}]
    set yp 4.5
    via $px $py 1 4
    wire m4 0.2 $px $py $px $yp $xe $yp
    pin ph m4 [expr {$xe - 0.3}] $yp

    # Held from the second flop
    lassign $F(h,q) hx hqy
    set hqy [expr {$hqy + 1.55}]
    set yh 5.5
    lassign $D(held) dhx dhy
    set dhx [expr {$dhx + 0.43}]
    via $hx $hqy 2 5
    via $hx $yh 4 5
    wire m5 0.2 $hx $hqy $hx $yh
    wire m4 0.2 $hx $yh $dhx $yh
    via $dhx $yh 4 5
    wire m5 0.2 $dhx $yh $dhx $dhy
    via $dhx $dhy 1 5

    # Armed from the third flop
    lassign $F(r,q) rx rqy
    set rqy [expr {$rqy + 1.95}]
    set xa [expr {$fr + 1.6}]
    set ya 13.5
    lassign $D(armed) dax day
    via $rx $rqy 2 4
    wire m4 0.2 $rx $rqy $xa $rqy
    via $xa $rqy 4 5
    wire m5 0.2 $xa $rqy $xa $ya
    via $xa $ya 4 5
    wire m4 0.2 $xa $ya $dax $ya
    via $dax $ya 4 5
    wire m5 0.2 $dax $ya $dax $day
    via $dax $day 1 5

    # Inverted clock from the driver to the third flop
    lassign $D(clkb) bx by
    lassign $F(r,clk) rcx rcy
    set yb 12.0
    set xb [expr {$rcx + 1.55}]
    via $bx $by 2 5
    wire m5 0.2 $bx $by $bx $yb
    via $bx $yb 4 5
    wire m4 0.2 $bx $yb $xb $yb
    via $xb $yb 4 5
    wire m5 0.2 $xb $yb $xb $rcy
    via $xb $rcy 4 5
    wire m4 0.2 $xb $rcy $rcx $rcy
    via $rcx $rcy 3 4

    # Track and strobe out to the edge on metal 3
    foreach p {track strobe} {
        lassign $D($p) x y
        via $x $y 2 3
        wire m3 0.3 $x $y $xe $y
        pin $p m3 [expr {$xe - 0.3}] $y
    }

    # Code stubs up to the code tracks
    for {set k 0} {$k < 6} {incr k} {
        lassign [pinat delay_line h 0 0 code\[$k\]] x y
        via $x $y 1 5
        wire m5 0.2 $x $y $x 19.6
        pin code\[$k\] m5 $x 19.5
    }

    pin in m4 $xsp $iny
    pin vss m4 -0.6 $yvss
    pin vdd m4 -0.6 $yvdd
    end_cell sampler_path
    set path(xsp) $xsp
    set path(yin) $iny
    set path(xe) $xe
}

# Stack the five paths about the reference and feed them from one spine
# Channel 1 is channel 0 mirrored about the reference row, and the dummies sit
# outside both as copies of the reference row.
proc cell_clock_path {} {
    global bbox pinpos path
    begin_cell clock_path
    lassign $bbox(sampler_path) px0 py0 px1 py1
    set pitch 23.0
    set xsp $path(xsp)
    set rows {d2 "" -2 ch1 v -1 ref "" 0 ch0 "" 1 d1 "" 2}
    set xt -4.6
    set xg -2.0
    set xv -3.5
    foreach {name orient k} $rows {
        set y [expr {$k * $pitch}]
        place sampler_path $orient 0 $y
        set Y($name) $y
        set O($name) $orient
    }
    proc rowat {orient y px py} {
        return [at sampler_path $orient 0 $y $px $py]
    }

    # Spine with one tap a row, fed at the reference row
    set taps {}
    foreach {name orient k} $rows {
        lassign [rowat $orient $Y($name) $xsp $path(yin)] tx ty
        lappend taps $ty
    }
    set ylo [tcl::mathfunc::min {*}$taps]
    set yhi [tcl::mathfunc::max {*}$taps]
    rect m5 [expr {$tx - 0.3}] [expr {$ylo - 0.5}] [expr {$tx + 0.3}] [expr {$yhi + 0.5}]
    lassign $bbox(spine_buffer) bx0 by0 bx1 by1
    lassign $pinpos(spine_buffer,out) ox oy
    lassign $pinpos(sampler_path,vss) - yvss
    lassign $pinpos(sampler_path,vdd) - yvdd
    lassign [rowat "" $Y(ref) $xsp $path(yin)] tx ytap
    lassign [rowat "" $Y(ref) 0 $yvss] - rvss
    lassign [rowat "" $Y(ref) 0 $yvdd] - rvdd
    set bx [expr {$tx - ($ox - $bx0)}]
    set by [expr {$rvss + $by0}]
    place spine_buffer "" $bx $by
    via $tx $ytap 2 4
    lassign [pinat spine_buffer "" $bx $by vss] - bvss
    via [expr {$bx + 0.5}] $bvss 1 4 h
    lassign [pinat spine_buffer "" $bx $by vdd] - bvdd
    set xj [expr {$bx + $bx1 - $bx0 - 0.7}]
    via $xj $bvdd 1 4
    wire m4 0.3 $xj $bvdd $xj $rvdd

    # Master clock from the bottom edge up to the spine buffer
    lassign [pinat spine_buffer "" $bx $by in] cx cy
    set ybot [expr {$Y(d2) + $py0 - 0.5}]
    via $cx $cy 1 5
    wire m5 0.3 $cx $cy $cx $ybot
    pin clk m5 $cx [expr {$ybot + 0.2}]

    # Supply trunks on the left joined to every row
    set ytop [expr {$Y(d1) + $py1}]
    rect m5 [expr {$xg - 0.3}] $ybot [expr {$xg + 0.3}] $ytop
    rect m5 [expr {$xv - 0.3}] $ybot [expr {$xv + 0.3}] $ytop
    foreach {name orient k} $rows {
        lassign [rowat $orient $Y($name) -0.6 $yvss] xl ys
        lassign [rowat $orient $Y($name) -0.6 $yvdd] - yd
        rect m4 [expr {$xv - 0.3}] [expr {$ys - 0.3}] $xl [expr {$ys + 0.3}]
        rect m4 [expr {$xv - 0.3}] [expr {$yd - 0.3}] $xl [expr {$yd + 0.3}]
        via $xg $ys 4 5 h
        via $xv $yd 4 5 h
    }
    pin vss m5 $xg [expr {$ybot + 0.2}]
    pin vdd m5 $xv [expr {$ybot + 0.2}]

    # Take the channel codes to the left edge and tie the replica codes to mid-code
    set suffix [dict create d2 d2 ch1 1 ref r ch0 0 d1 d1]
    foreach {name orient k} $rows {
        set sfx [dict get $suffix $name]
        for {set b 0} {$b < 6} {incr b} {
            lassign $pinpos(sampler_path,code\[$b\]) cx -
            if {$name eq "ch0" || $name eq "ch1"} {
                set ty [expr {16.8 + 0.5 * $b}]
                lassign [rowat $orient $Y($name) $cx $ty] x y
                via $x $y 4 5 h
                wire m4 0.2 $x $y $xt $y
                pin dcode$sfx\[$b\] m4 [expr {$xt + 0.2}] $y
            } else {
                if {$b == 5} {set ty 18.0; set xr $xv} else {set ty 17.0; set xr $xg}
                lassign [rowat $orient $Y($name) $cx $ty] x y
                via $x $y 4 5 h
                wire m4 0.3 $x $y $xr $y
                via $xr $y 4 5 h
            }
        }
        # Name the row's phase, track and strobe at the right edge
        foreach p {ph track strobe} {
            lassign $pinpos(sampler_path,$p) qx qy layer
            lassign [rowat $orient $Y($name) $qx $qy] x y
            pin $p$sfx $layer $x $y
        }
    }
    end_cell clock_path
}

# Draw the cells in order, leaves first
foreach cell $build_cells {cell_$cell}

# Copy the clock path netlist without its estimated wire loads
# The match refuses ideal capacitors, and the drawn wires replace them.
if {[lsearch $build_cells clock_path] >= 0} {
    set f [open spice/clock_path.spice]
    set g [open $outdir/clock_path.spice w]
    foreach line [split [read $f] "\n"] {
        if {![string match -nocase "cw*" $line]} {puts $g $line}
    }
    close $f
    close $g
}
quit -noprompt
