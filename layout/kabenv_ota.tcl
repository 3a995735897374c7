# kabenv_ota layout: kit device generators, hand-placed wiring
#
# Run from the repository root in batch Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kabenv_ota.tcl
# Placement and nets are given in um; the drawing procedures work in Magic's internal units
# (5 nm). The p half sits left of x = 0 and the n half is its mirror image.

set out build/layout
file mkdir $out
cd $out

cellname create kabenv_ota
load kabenv_ota
units internal
snap internal
drc off

# units and shapes
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Vias centred on (x, y) in internal units. Metal around via1 grows along y unless wide is
# set, so a pad is no wider than a 0.26 um column and fits on a diffusion strip.
proc via1 {x y {wide 0}} {
    if {$wide} {
        rect m1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    } else {
        rect m1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    }
    rect m2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect m3 [expr {$x - 42}] [expr {$y - 38}] [expr {$x + 42}] [expr {$y + 38}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 42}] [expr {$y - 38}] [expr {$x + 42}] [expr {$y + 38}]
    rect m4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}
proc mcon {x y} {
    rect m1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
    rect li [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

# device generation
# Each generated cell is centred on its origin, so an instance is moved by its bbox centre.
array set dev {}

proc put {name cx cy {flip 0}} {
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set mx [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
    set my [expr {([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {$cx + [lindex $b 0] - $mx}]i [expr {$cy + [lindex $b 1] - $my}]i
    select cell $name
    set ::dev($name,bbox) [box values]
    set ::dev($name,at) [list $cx $cy $flip]
    select clear
}

proc width {name} {
    select cell $name
    set b [box values]
    select clear
    return [expr {[lindex $b 2] - [lindex $b 0]}]
}

# One generator call for each distinct device; repeats are further instances of its cell,
# since a second gencell call with equal parameters names the wrong instance.
array set made {}
set spot 0

proc gen {name device args} {
    set key "$device $args"
    incr ::spot
    box values [expr {$::spot * 20000}] -200000 [expr {$::spot * 20000}] -200000
    if {[info exists ::made($key)]} {
        getcell $::made($key)
        identify $name
    } else {
        magic::gencell sky130::$device $name {*}$args
        set ::made($key) [instance list celldef $name]
    }
    select clear
}

proc fet {name type w l nf} {
    set wf [expr {$w / double($nf)}]
    gen $name sky130_fd_pr__${type}_01v8 w $wf l $l nf $nf
    set ::dev($name,kind) $type
    set ::dev($name,size) [list [u $wf] $l $nf]
}

proc res {name w l} {
    set tag [string map {. p} [format %.2f $w]]
    gen $name sky130_fd_pr__res_high_po_$tag l $l
    set ::dev($name,kind) res
}

proc mim {name w l} {
    gen $name sky130_fd_pr__cap_mim_m3_1 w $w l $l
    set ::dev($name,kind) mim
    set ::dev($name,size) [list [u $w] [u $l]]
}

# Mirrored pairs packed outward from the centre line: NAME_p at -x, NAME_n at +x.
# Each entry is {base gap_um generator args...}; a MIM on the n side is flipped.
proc row {y x0 entries} {
    set x [u $x0]
    foreach entry $entries {
        set base [lindex $entry 0]
        set gap [u [lindex $entry 1]]
        set gen [lindex $entry 2]
        set args [lrange $entry 3 end]
        $gen ${base}_p {*}$args
        $gen ${base}_n {*}$args
        set wd [width ${base}_p]
        set x [expr {$x + $gap}]
        set cx [expr {$x + $wd / 2}]
        put ${base}_p [expr {-$cx}] [u $y]
        put ${base}_n $cx [u $y] [expr {$gen eq "mim"}]
        set x [expr {$x + $wd}]
    }
    return [expr {$x / 200.0}]
}

proc single {name x y gen args} {
    $gen $name {*}$args
    put $name [u $x] [u $y]
}

# Local wiring of one FET: gate bars with a side link, source and drain bars, and an optional
# tie of the body ring to the outer source strip. Landing points (m2) go into dev(NAME,T).
# The n twin of a mirrored pair is wired as the mirror image, its gate link on the right.
proc fetwire {name {tie 0}} {
    lassign $::dev($name,at) cx cy
    lassign $::dev($name,size) wf l nf
    lassign $::dev($name,bbox) bx1 by1 bx2 by2
    set s [expr {[string match *_n $name] ? -1 : 1}]
    set h [expr {$wf / 2}]
    if {$nf == 1} {
        set half [u [expr {$l / 2.0 + 0.145}]]
        set dxs [list [expr {-$half}] $half]
    } else {
        set pitch [expr {$l == 0.15 ? 96 : [u [expr {$l + 0.29}]]}]
        set dxs {}
        for {set j 0} {$j <= $nf} {incr j} {
            lappend dxs [expr {int(round(($j - $nf / 2.0) * $pitch))}]
        }
    }
    set xs {}
    foreach dx $dxs { lappend xs [expr {$cx + $s * $dx}] }
    set x0 [lindex $xs 0]
    set xn [lindex $xs end]
    set gtop [expr {$cy + $h + 60}]
    set gbot [expr {$cy - $h - 60}]
    rect m1 [expr {$x0 - $s * 23}] [expr {$gtop - 28}] [expr {$xn + $s * 23}] [expr {$gtop + 27}]
    rect m1 [expr {$x0 - $s * 23}] [expr {$gbot - 27}] [expr {$xn + $s * 23}] [expr {$gbot + 28}]
    if {$nf == 1} {
        via1 $cx $gtop 1
        set ::dev($name,G) [list $cx $gtop]
        via1 $x0 $cy
        via1 $xn $cy
        rect m2 [expr {$x0 - $s * 120}] [expr {$cy - 38}] $x0 [expr {$cy + 38}]
        rect m2 $xn [expr {$cy - 38}] [expr {$xn + $s * 120}] [expr {$cy + 38}]
        set ::dev($name,S) [list [expr {$x0 - $s * 120}] $cy]
        set ::dev($name,D) [list [expr {$xn + $s * 120}] $cy]
    } else {
        set xl [expr {$x0 - $s * 84}]
        rect m1 [expr {$xl - $s * 26}] [expr {$gtop - 28}] $x0 [expr {$gtop + 27}]
        rect m1 [expr {$xl - $s * 26}] [expr {$gbot - 27}] [expr {$xn + $s * 23}] [expr {$gbot + 28}]
        via1 $xl $gtop 1
        via1 $xl $gbot 1
        rect m2 [expr {$xl - 26}] $gbot [expr {$xl + 26}] $gtop
        set ::dev($name,G) [list $xl $gtop]
        set ys [expr {$cy - $h / 2}]
        set yd [expr {$cy + $h / 2}]
        set j 0
        foreach x $xs {
            if {$j % 2 == 0} { via1 $x $ys } else { via1 $x $yd }
            incr j
        }
        rect m2 [expr {$x0 - $s * 26}] [expr {$ys - 38}] [expr {$xn + $s * 26}] [expr {$ys + 38}]
        rect m2 [lindex $xs 1] [expr {$yd - 38}] [expr {$xn + $s * 60}] [expr {$yd + 38}]
        set ::dev($name,S) [list [expr {$x0 + $s * 70}] $ys]
        set ::dev($name,D) [list [expr {$xn + $s * 60}] $yd]
    }
    if {$tie} {
        set xr [expr {$s > 0 ? $bx1 + 53 : $bx2 - 53}]
        mcon $xr $cy
        rect m1 $xr [expr {$cy - 23}] $x0 [expr {$cy + 23}]
    }
}

# Resistor ends: via1 on each end pad; T is the top end, B the bottom one.
proc reswire {name} {
    lassign $::dev($name,at) cx cy
    lassign $::dev($name,bbox) bx1 by1 bx2 by2
    set dy [expr {($by2 - $by1) / 2 - 382}]
    via1 $cx [expr {$cy + $dy}]
    via1 $cx [expr {$cy - $dy}]
    set ::dev($name,T) [list $cx [expr {$cy + $dy}]]
    set ::dev($name,B) [list $cx [expr {$cy - $dy}]]
}

# MIM plates: the top plate is metal4 over capm, the bottom plate is reached through the
# generator's metal4 strip on its right edge (left when flipped). Each gets a metal4 spur to a
# landing 1.8 um clear of the plate's metal3, which extends 0.93 um past capm.
proc mimwire {name} {
    lassign $::dev($name,at) cx cy flip
    lassign $::dev($name,size) w l
    set s [expr {$flip ? -1 : 1}]
    set w2 [expr {$w / 2}]
    set plate [expr {$w2 + 186}]
    set capl [expr {-$plate + 40}]
    set strip [expr {$w2 + 182}]
    set xt [expr {$cx + $s * ($capl - 40 - 360)}]
    set xb [expr {$cx + $s * ($strip + 360)}]
    rect m4 [expr {$cx + $s * ($capl + 100)}] [expr {$cy - 40}] $xt [expr {$cy + 40}]
    rect m4 [expr {$cx + $s * ($strip - 20)}] [expr {$cy - 40}] $xb [expr {$cy + 40}]
    set ::dev($name,T) [list $xt $cy m4]
    set ::dev($name,B) [list $xb $cy m4]
}

# Nets: a metal4 track at y (um) and one metal3 column from each landing to it. A pin is
# DEVICE.TERMINAL, or DEVICE.TERMINAL@X to move its column to x = X um along metal2 (or
# metal4 on a MIM). A pin whose landing is on the track's own row needs no column.
set cols {}
set tracks {}
proc net {name y pins} {
    set yt [u $y]
    set xmin 1e9
    set xmax -1e9
    foreach pin $pins {
        set xo ""
        if {[regexp {^(.+)\.([A-Z])@(-?[0-9.]+)$} $pin -> d t xo]} {
        } elseif {![regexp {^(.+)\.([A-Z])$} $pin -> d t]} {
            error "bad pin $pin"
        }
        if {![info exists ::dev($d,$t)]} { error "no landing $d.$t on net $name" }
        set land $::dev($d,$t)
        lassign $land x yl layer
        if {$layer eq ""} { set layer m2 }
        if {$xo ne ""} {
            set xn [u $xo]
            if {$layer eq "m2"} {
                rect m2 $x [expr {$yl - 38}] $xn [expr {$yl + 38}]
            } else {
                rect m4 $x [expr {$yl - 40}] $xn [expr {$yl + 40}]
            }
            set x $xn
        }
        if {$yl != $yt || $layer eq "m2"} {
            if {$layer eq "m2"} { via2 $x $yl } else { via3 $x $yl }
            rect m3 [expr {$x - 42}] $yl [expr {$x + 42}] $yt
            if {abs($yl - $yt) < 120} {
                rect m3 [expr {$x - 42}] [expr {$yt - 60}] [expr {$x + 42}] [expr {$yt + 60}]
            }
            via3 $x $yt
            lappend ::cols [list $name $x [expr {min($yl, $yt)}] [expr {max($yl, $yt)}]]
        }
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
    if {$xmax - $xmin < 120} {
        set xmid [expr {($xmin + $xmax) / 2}]
        set xmin [expr {$xmid - 60}]
        set xmax [expr {$xmid + 60}]
    }
    rect m4 [expr {$xmin - 40}] [expr {$yt - 40}] [expr {$xmax + 40}] [expr {$yt + 40}]
    lappend ::tracks [list $name $yt $xmin $xmax]
    if {![info exists ::trk($name)]} { set ::trk($name) [list $xmin $yt] }
    box values $xmin $yt $xmin $yt
    label $name c m4
}

# A net of the p half and its n twin: names end in _p, columns at -X mirror to +X.
proc pair {name y pins} {
    net $name $y $pins
    set twin {}
    foreach pin $pins {
        set pin [string map {_p. _n. _p@ _n@ _p_ _n_ PAIR_p PAIR_n} $pin]
        if {[regexp {^(.*)@(-?[0-9.]+)$} $pin -> head xo]} {
            set pin "$head@[expr {-$xo}]"
        }
        lappend twin $pin
    }
    net [string map {_p _n P N} $name] $y $twin
}

# A metal4 point taken down a metal3 column to a metal1 rail at yr.
proc drop {x y yr} {
    via3 $x $y
    rect m3 [expr {$x - 42}] $yr [expr {$x + 42}] $y
    lappend ::cols [list VSS $x $yr $y]
    via2 $x $yr
    via1 $x $yr 1
}

# VSS rails in metal1 under the NMOS rows; each tied ring joins the rail from the left end
# of its bottom edge, since the substrate alone is no connection.
proc ringdown {name yr} {
    lassign $::dev($name,bbox) x1 y1 x2 y2
    set x [expr {$x1 + 100}]
    set y [expr {$y1 + 53}]
    mcon $x $y
    rect m1 [expr {$x - 23}] $yr [expr {$x + 23}] $y
}

proc pin {name} {
    lassign $::trk($name) x y
    box values $x $y $x $y
    port make
}

# placement
# rows, bottom to top: tail-gate filter, VSS sinks, pair and signal NMOS, PMOS, MIMs
set yN1 5.0
set yN2 18.0
set yP 32.0
set yC2 49.5
set yC1 -18.5

# sinks
single XMbias -2.2 $yN1 fet nfet 12 0.5 2
single XMcasc_sink 2.2 $yN1 fet nfet 6 0.5 1
row $yN1 3.6 {
    {XMtail 1.6 fet nfet 150 0.5 20}
    {XMsink 2.0 fet nfet 30 0.5 4}
    {XMtune_sink 12.29 fet nfet 3 0.5 1}
    {XMrw_sink 2.0 fet nfet 0.42 3.5 1}
}

# switches in the gap the output sinks left, and one at the end of the signal row
single XMcm_switch -32.6 $yN1 fet nfet 4 0.15 1
single XMbias_off -37.2 $yN1 fet nfet 0.5 0.15 1
single XMcm_off 37.2 $yN1 fet nfet 0.5 0.15 1
single XMtrack_off 43.0 $yN2 fet nfet 0.5 0.15 1

# input pair: ABBA over BAAB, one finger a unit, a dummy at each end of both rows
set unit [list nfet 2 0.15 1]
set order {{D A B B A D} {D B A A B D}}
fet XMunit_size {*}$unit
select cell XMunit_size
set b [box values]
set pitch_x [expr {[lindex $b 2] - [lindex $b 0]}]
set pitch_y [expr {[lindex $b 3] - [lindex $b 1]}]
delete
select clear
set count(A) 0
set count(B) 0
set count(D) 0
set pairunits {}
for {set r 0} {$r < 2} {incr r} {
    set yr [expr {[u $yN2] + int((0.5 - $r) * $pitch_y)}]
    for {set c 0} {$c < 6} {incr c} {
        set t [lindex $order $r $c]
        set xc [expr {int(($c - 2.5) * $pitch_x)}]
        set name [dict get {A XMpair_p B XMpair_n D XMpair_dummy} $t]_[incr count($t)]
        fet $name {*}$unit
        put $name $xc $yr
        lappend pairunits [list $name $t $r $xc $yr]
    }
}

set xa [expr {3 * $pitch_x / 200.0}]

# signal NMOS: followers in isolated p-wells, CMFB pair and the output sinks, mirrored.
# The output sinks sit in this row, next to the cascodes, to keep the output nodes short.
# The CMFB sense device and its diode share the n side with the copy device's gate, so
# cm_diode stays a few microns long.
row $yN2 [expr {$xa + 3.0}] {
    {XMfollow 0 fet nfet 8 0.15 2}
}
set xc [expr {$xa + 3.0 + [width XMfollow_p] / 200.0 + 6.5}]
foreach {left right size_left size_right gap} {
    XMcm_ref XMcm_sense {nfet 8 0.5 2} {nfet 8 0.5 2} 2.0
    XMtrack_diode XMcm_diode {nfet 8 0.25 2} {pfet 1 0.15 1} 1.71
    XMsink_track_p XMsink_track_n {nfet 16 0.25 4} {nfet 16 0.25 4} 2.0
    XMsink_cm_p XMsink_cm_n {nfet 4 0.5 1} {nfet 4 0.5 1} 2.0
} {
    fet $left {*}$size_left
    fet $right {*}$size_right
    set wd [expr {max([width $left], [width $right]) / 200.0}]
    set xc [expr {$xc + $wd / 2}]
    put $left [u -$xc] [u $yN2]
    put $right [u $xc] [u $yN2]
    set xc [expr {$xc + $wd / 2 + $gap}]
}

# PMOS: the degeneration device, the tracking replicas and cascode, and the CMFB copy at the centre
single XMdeg 0 $yP fet nfet 10.8 0.5 4
single XMtrack_p -4.6 $yP fet pfet 9.6 0.25 2
single XMtrack_n 4.6 $yP fet pfet 9.6 0.25 2
single XMtrack_casc -11.285 $yP fet pfet 6.4 0.15 2
single XMcm_copy 11.285 $yP fet pfet 4 0.15 2
single XMcm_out 39.4 $yN2 fet nfet 4 0.5 1
set xp [row $yP 12.6 {
    {XMload 0 fet pfet 48 0.25 8}
    {XMcopy 2.0 fet pfet 48 0.25 8}
    {XMcasc 0 fet pfet 16 0.15 4}
    {XMrw 6.21 fet pfet 15.6 0.5 3}
    {XMtune 2.0 fet pfet 9 0.5 1}
    {XMmirror_off 2.0 fet pfet 0.5 0.15 1}
    {XMout_off 2.0 fet pfet 1 0.15 1}
}]

# cascode bias devices in the gap beside the cascodes; the tracking replicas took their
# place at the centre, next to the tracking cascode
single XMcasc_bias -33.275 $yP fet pfet 1.3 0.8 1
single XMcasc_off 33.275 $yP fet pfet 0.5 0.15 1

# MIMs of the loads and the degeneration above the PMOS, a free lane in every gap
single XCdeg 0 $yC2 mim 9 9
set xm [row $yC2 5.68 {
    {XCbot 6.0 mim 9.65 9.65}
    {XCtop 6.0 mim 6.1 6.1}
}]
# The load's top plate faces the drain: its bottom plate then loads the shift node,
# where Ctop absorbs it, instead of the drain.
foreach c {XCbot_p XCbot_n} {
    lassign $dev($c,at) cx cy flip
    put $c $cx $cy 1
    set dev($c,at) [list $cx $cy [expr {!$flip}]]
}

# follower gate MIMs beside the signal NMOS, top plate towards the Rw devices
mim XCgate_p 2.92 2.92
mim XCgate_n 2.92 2.92
put XCgate_p [u -50.96] [u $yN2] 1
put XCgate_n [u 50.96] [u $yN2]

# tail-gate filter below the sinks
single XRtail_gate -1.6 $yC1 res 0.35 20
single XRcm_tail 1.6 [expr {$yC1 + 5.0}] res 0.35 9
row $yC1 5.5 {
    {XCtail_gate 0 mim 22.4 22.4}
}
# CMFB feed-forward MIM right of the filter, flipped so that the top plate (CMI) is on the
# right, clear of the follower gate MIM above
mim XCcm_ff 10 10
put XCcm_ff [u 44.29] [u $yC1] 1

# resistors at the outer edges; the 72 um one is two halves joined at the bottom
set xr [expr {max($xp, 52.0) + 3.0}]
foreach {base dx y w l} {
    XRbot_a 0 28.6 0.35 36.1
    XRbot_b 2.01 28.6 0.35 36.1
    XRtop 5.0 28.0 0.35 35.5
    XRbias 5.0 -6.0 0.35 20
    XRload 8.0 20.0 0.69 8.92
} {
    set p [string map {_a _p_a _b _p_b} ${base}]
    set n [string map {_a _n_a _b _n_b} ${base}]
    if {$p eq $base} { set p ${base}_p; set n ${base}_n }
    res $p $w $l
    res $n $w $l
    put $p [u [expr {-$xr - $dx}]] [u $y]
    put $n [u [expr {$xr + $dx}]] [u $y]
}

# isolated p-wells of the followers, ring on VDD
foreach f {XMfollow_p XMfollow_n} {
    lassign $::dev($f,bbox) x1 y1 x2 y2
    box values [expr {$x1 - 320}] [expr {$y1 - 320}] [expr {$x2 + 320}] [expr {$y2 + 320}]
    sky130::deep_nwell_draw
    set xm [expr {[string match *_n $f] ? $x2 + 264 : $x1 - 264}]
    set yring [expr {$y2 + 320 + 6}]
    mcon $xm $yring
    via1 $xm $yring 1
    set dev(${f}_well,V) [list $xm $yring]
}

# local wiring
foreach {name tie} {
    XMbias 1  XMcasc_sink 1  XMdeg 0  XMcasc_bias 1  XMcasc_off 1  XMtrack_casc 0
    XMcm_diode 1  XMcm_copy 1  XMcm_sense 0  XMcm_ref 0  XMtrack_diode 1  XMcm_out 1
    XMcm_switch 1  XMtrack_off 1  XMbias_off 1  XMcm_off 1
} {
    fetwire $name $tie
}
foreach {base tie} {
    XMtail 1  XMsink 1  XMsink_track 1  XMsink_cm 1  XMtune_sink 1  XMrw_sink 1  XMfollow 1
    XMload 1  XMcopy 1  XMcasc 0  XMtrack 1  XMrw 1  XMtune 1  XMmirror_off 1  XMout_off 1
} {
    fetwire ${base}_p $tie
    fetwire ${base}_n $tie
}
foreach r {XRtail_gate XRcm_tail XRbot_p_a XRbot_p_b XRbot_n_a XRbot_n_b XRtop_p XRtop_n
           XRbias_p XRbias_n XRload_p XRload_n} {
    reswire $r
}
foreach h {p n} {
    lassign $dev(XRbot_${h}_a,B) xa y
    lassign $dev(XRbot_${h}_b,B) xb y
    rect m2 $xa [expr {$y - 26}] $xb [expr {$y + 26}]
}
foreach c {XCdeg XCbot_p XCbot_n XCtop_p XCtop_n XCgate_p XCgate_n XCtail_gate_p XCtail_gate_n XCcm_ff} {
    mimwire $c
}

# pair array wiring: in each row, drain and source lines of both devices in metal2 over the
# fingers, the p gates contacted on the top bar and the n gates on the bottom bar
foreach unit $pairunits {
    lassign $unit name t r xc yr
    lassign $dev($name,bbox) bx1 by1 bx2 by2
    set xsrc [expr {$xc - 44}]
    set xdrn [expr {$xc + 44}]
    foreach y [list [expr {$yr + 260}] [expr {$yr - 260}]] {
        rect m1 [expr {$xsrc - 23}] [expr {$y - 27}] [expr {$xdrn + 23}] [expr {$y + 27}]
    }
    switch $t {
        A {
            via1 $xdrn [expr {$yr + 150}]
            via1 $xsrc [expr {$yr - 50}]
            via1 $xc [expr {$yr + 260}] 1
        }
        B {
            via1 $xdrn [expr {$yr + 50}]
            via1 $xsrc [expr {$yr - 150}]
            via1 $xc [expr {$yr - 260}] 1
        }
        D {
            foreach x [list $xsrc $xdrn] {
                rect m1 [expr {$x - 23}] $yr [expr {$x + 23}] [expr {$yr + 260}]
            }
            mcon [expr {$bx1 + 53}] $yr
            rect m1 [expr {$bx1 + 53}] [expr {$yr - 23}] $xsrc [expr {$yr + 23}]
        }
    }
}
# line ends: p nets leave on the left, n nets on the right
set xedge [expr {3 * $pitch_x}]
foreach r {0 1} {
    set yr [expr {[u $yN2] + int((0.5 - $r) * $pitch_y)}]
    foreach {t dy x} {D 150 -7.2 S -50 -8.0 G 260 -8.8} {
        set xs [u $x]
        set y [expr {$yr + $dy}]
        rect m2 $xs [expr {$y - 26}] [expr {int($pitch_x * 1.5) + 80}] [expr {$y + 26}]
        set dev(PAIR_p$r,$t) [list $xs $y]
    }
    foreach {t dy x} {D 50 7.2 S -150 8.0 G -260 8.8} {
        set xs [u $x]
        set y [expr {$yr + $dy}]
        rect m2 [expr {-int($pitch_x * 1.5) - 80}] [expr {$y - 26}] $xs [expr {$y + 26}]
        set dev(PAIR_n$r,$t) [list $xs $y]
    }
}

# VSS rails
set yrail1 -0.4
set yrail2 14.05
set xrail [u 53.6]
rect m1 [expr {-$xrail - 30}] [expr {[u $yrail1] - 30}] [expr {$xrail + 30}] [expr {[u $yrail1] + 30}]
rect m1 [u -55.9] [expr {[u $yrail2] - 30}] [u 55.9] [expr {[u $yrail2] + 30}]
foreach x [list [expr {-$xrail}] $xrail] {
    rect m1 [expr {$x - 30}] [u $yrail1] [expr {$x + 30}] [u $yrail2]
}
foreach name {XMbias XMcasc_sink XMtail_p XMtail_n XMsink_p XMsink_n XMcm_switch XMbias_off XMcm_off
              XMtune_sink_p XMtune_sink_n XMrw_sink_p XMrw_sink_n} {
    ringdown $name [u $yrail1]
}
foreach name {XMtrack_diode XMcm_out XMtrack_off XMsink_track_p XMsink_track_n XMsink_cm_p XMsink_cm_n} {
    ringdown $name [u $yrail2]
}
foreach unit $pairunits {
    lassign $unit name t r xc yr
    if {$t ne "D"} continue
    lassign $dev($name,bbox) x1 y1 x2 y2
    if {$r == 1} {
        ringdown $name [u $yrail2]
    } else {
        # top-row dummy: down to the ring of the dummy below
        set x [expr {$x1 + 100}]
        mcon $x [expr {$y1 + 53}]
        mcon $x [expr {$y1 - 53}]
        rect m1 [expr {$x - 23}] [expr {$y1 - 53}] [expr {$x + 23}] [expr {$y1 + 53}]
    }
}

# nets
# supplies
net VSS -3.0 {XMtail_p.S XMtail_n.S XMsink_p.S XMsink_n.S XCtail_gate_p.B XCtail_gate_n.B}
foreach c {XCgate_p XCgate_n} {
    lassign $dev($c,B) x y
    drop $x $y [u $yrail2]
}
net VDD 42.0 {
    XMload_p.S XMload_n.S XMcopy_p.S@-23.7 XMcopy_n.S@23.7 XMtrack_p.S XMtrack_n.S
    XMmirror_off_p.S XMmirror_off_n.S XMout_off_p.S XMout_off_n.S
    XMcasc_bias.S XMcasc_off.S XMcm_copy.S
    XCtop_p.T XCtop_n.T XRtop_p.B@-59.6 XRtop_n.B@59.6
}
net VDD 22.68 {
    XMfollow_p.D XMfollow_n.D XMfollow_p_well.V XMfollow_n_well.V XMcm_ref.D XMcm_diode.S
    XRtop_p.B@-59.6 XRtop_n.B@59.6
}

# bias
net IBIAS 10.4 {
    XMbias.D XMbias.G XMcasc_sink.G XMsink_p.G XMsink_n.G XMtune_sink_p.G XMtune_sink_n.G
    XMrw_sink_p.G XMrw_sink_n.G XMbias_off.D XRtail_gate.B@-0.2
}
net tail_gate -4.6 {XMtail_p.G XMtail_n.G XRtail_gate.T XCtail_gate_p.T XCtail_gate_n.T}
net VCMI -3.8 {XMdeg.G XRbias_p.B XRbias_n.B}
net VCP 24.3 {XMcasc_bias.D XMcasc_bias.G XMcasc_sink.D XMcasc_p.G XMcasc_n.G XMtrack_casc.G}
net VCP 36.4 {XMcasc_off.D XMcasc_n.G}
net ENA 25.1 {XMcm_switch.G@-30.6 XMcasc_off.G XMmirror_off_p.G XMmirror_off_n.G XMout_off_p.G XMout_off_n.G}
net ENA_B 12.0 {XMtrack_off.G XMbias_off.G XMcm_off.G}

# input pair and its sources
pair INP 12.8 {PAIR_p0.G PAIR_p1.G XRbias_p.T@-62.6}
pair drain_p 39.6 {PAIR_p0.D PAIR_p1.D XMload_p.D XCbot_p.T XRbot_p_b.T}
net source_p 41.2 {PAIR_p0.S PAIR_p1.S XMdeg.S XCdeg.T@-8.0}
net source_n 41.2 {PAIR_n0.S PAIR_n1.S XMdeg.D XCdeg.B@8.0}
pair source_p -0.6 {XMtail_p.D PAIR_p1.S}

# active-inductor loads
pair shift_p 40.4 {XRbot_p_a.T XRtop_p.T XCbot_p.B XCtop_p.B XMrw_p.S XMtune_p.S}
net mirror_p 23.5 {XMsink_p.D@-27.0 XMfollow_p.S XMload_p.G XMcopy_p.G XMtrack_p.G XMmirror_off_p.D}
net mirror_n 23.5 {XMsink_n.D@27.2 XMfollow_n.S XMload_n.G XMcopy_n.G XMtrack_n.G XMmirror_off_n.D}
pair gate_p 14.4 {XMrw_sink_p.D@-46.77 XMrw_p.D@-36.0 XMfollow_p.G XCgate_p.T}
pair tune_p 28.2 {XMtune_sink_p.D XMtune_p.D@-42.02 XMtune_p.G XMrw_p.G}

# outputs and CMFB
pair copy_p 29.0 {XMcopy_p.D XMcasc_p.S}
net OUTP 29.8 {XMcasc_p.D XMsink_track_p.D@-28.0 XMsink_cm_p.D XMout_off_p.D XRload_p.T}
net OUTN 29.8 {XMcasc_n.D XMsink_track_n.D@28.0 XMsink_cm_n.D XMout_off_n.D XRload_n.T}
net CMS -5.4 {XRload_p.B XRload_n.B}
net track_d 27.4 {XMtrack_casc.D XMtrack_diode.D}
net track_d 20.6 {XMtrack_diode.D XMtrack_diode.G XMtrack_off.D XMsink_track_p.G XMsink_track_n.G}
net track_c 38.0 {XMtrack_casc.S XMtrack_p.D XMtrack_n.D}
net CMC 16.0 {XMsink_cm_p.G XMsink_cm_n.G XMcm_out.D XMcm_out.G XMcm_off.D XMcm_copy.D@12.55 XCcm_ff.B@34.0}
net cm_diode 26.2 {XMcm_sense.D XMcm_copy.G}
net cm_diode 19.6 {XMcm_sense.D XMcm_diode.D XMcm_diode.G}
net cm_tail -2.2 {XMcm_sense.S XMcm_ref.S XRcm_tail.T}
net cm_switch -1.4 {XMcm_switch.D XRcm_tail.B@2.9}
net CMI 13.6 {XMcm_sense.G XCcm_ff.T}
net VCMO 13.6 {XMcm_ref.G}

# ports, on the metal4 tracks
foreach name {VDD VSS INP INN OUTP OUTN CMS CMI IBIAS VCMI VCMO ENA ENA_B} {
    pin $name
}

# GDS out
select top cell
gds write kabenv_ota
