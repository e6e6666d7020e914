# phase_sel layout (Magic, sky130A): lead/lag flops, four multiplexing retiming flops, ckb dummy load.
# Run from the project root: make layout-cell (writes build/layout/phase_sel.mag, its device cells, phase_sel.gds).
#
# Floorplan (um; x = 0 is the symmetry axis, y = 0 the vdd rail between rows T and M; H = 9.38 row height):
#   top strip  ckb dummies lying along x: nMOS (w 14.6) on row T's vss rail, pMOS (w 18.2) in its own n-well
#              under a vdd rail; met1 covers their sources, drains and rails; an H of met2 joins the four gate
#              ends, ckb is labelled at its centre.
#   row T      ch0 (x < 0, mirror of ch1) | spine | ch1 (x > 0)        vdd rail at y = 0, vss at y = H
#   row M      lead flop (x < 0)          | spine | lag flop (x > 0)   vdd at 0, vss at -H (row T mirrored in y)
#   row B      ch2 (x < 0)                | spine | ch3 (x > 0)        row T stepped down by 2 H
#   Each row: pMOS on its vdd side, nMOS on its vss side, a 7-track channel between them. Each device is one
#   PCell (nf = 1, its gate contact on the channel side). A slot (pitch 1.32) holds one device, or a p/n pair
#   that shares the gate and never has two different nets entering the channel in one column; each slot has
#   three met1 columns 0.44 apart (left and right diffusion, gate), the gate reaching its column on li1.
#   Channel slots, from the spine out: stage 1's clocked pMOS and stages 2 and 3 (the shortest ck branch), the
#   output inverter (ch_i on its output column), the multiplexer's lag and lead inputs, its sel devices, and
#   the sel inverter at the outer edge.
#   The four channels are one procedure (channel) drawn four times: mirrored in x (ch0, ch2) and stepped in y
#   (ch2, ch3), so devices, wire lengths and neighbours are the same in all four.
# Matched paths:
#   ck    one met3 trunk on x = 0 from row B's ck track to row T's, fed at its middle on row M's ck track, where
#         the ck port is (the parent lands on it there, from above). Each row's ck track leaves the trunk at
#         x = 0 and runs the same length to both sides: one length to the four channel flops, and one to the
#         lead and lag flops, whose clocked devices sit at the same slots (the lag flop's first two slots are
#         empty, where the lead flop has its two parallel output inverters).
#   lead, lag  met3 trunks at x = -1.48 and +1.48, fed at their middles from row M (lead by the lead flop's
#         output inverter, lag by the lag flop's stage 3). In rows T and B each drops onto a met2 jog that runs
#         to x = 0 and joins the row's lead or lag track there, so the four multiplexers get one length of lead
#         and one of lag.
# Shielding: the ck trunk, ck's longest wire, runs between two vss met3 wires (x = +-0.74, tied to the vss
#   rails at y = H and -H), which keep the lead and lag trunks beside it, switching near ck's edges, from
#   coupling into the VCO's clock. The rows' ck tracks lie on track 0 at the channel's edge: nothing runs beside
#   them in row M, and in rows T and B only two short stage-2/3 source nodes.
# Wells and taps: one n-well spans rows T's and M's pMOS (around their shared vdd rail), one row B's, one the
#   dummy pMOS; each vdd rail has an n-tap strip and each vss rail a p-tap strip along its length (no PCell
#   guard rings). The vdd and vss rails are also joined by met2 straps at both outer edges.
# Layers: li1 device contacts and gate jogs; met1 supply rails (along x) and device columns (along y);
#   met2 channel tracks, lead/lag jogs, edge straps and the ckb H; met3 the spine's trunks and shields.
# Labels: the ports (in the schematic's order) and the internal nets leadb, lag, chb0..chb3, on top-cell metal.

drc off
units internal
snap internal
set out build/layout
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag phase_sel.gds] { file delete $f }
load phase_sel
cellname delete (UNNAMED)
box values 0 0 0 0

proc i {v} { return [expr {round($v * 200.0)}] }
proc R {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}

# ---- geometry (um) ----
set TP 0.44         ;# track pitch
set YPT 2.55        ;# row T (and B): channel-side gate contacts of the pMOS (tallest 1.68) above the vdd rail
set YPM 3.39        ;# row M: the same for its pMOS (tallest 2.52), and row T's nMOS gate contacts below vss
set YT0 [expr {$YPT + 0.4}]           ;# row T's track 0 (track k at YT0 + k TP)
set YNT [expr {$YT0 + 6 * $TP + 0.4}] ;# row T's channel-side nMOS gate contacts
set H [expr {$YNT + $YPM}]            ;# row height, vdd rail to vss rail
set YNM [expr {$H - $YPT}]            ;# row M's channel-side nMOS gate contacts (local y)
set XS0 2.4         ;# first slot centre
set SP 1.32         ;# slot pitch
set XE 22.2         ;# rails reach +-XE
set DL 1.48         ;# lead (-) and lag (+) trunks
set DS 0.74         ;# ck shields
proc YT {k} { global YT0 TP; return [expr {$YT0 + $k * $TP}] }

# ---- devices: one cell per kind, width and gate-contact side, placed by the centre of the gate ----
# side: t (contact on top), b (bottom) or tb (both ends, the dummies). The generator centres the cell, so with
# one contact the gate sits 0.155 (nMOS) or 0.18 (pMOS) away from the cell's origin, opposite the contact.
proc devdef {t w side via} {
    global DEVDEF
    set key $t$w$side$via
    if {![info exists DEVDEF($key)]} {
        box values 0 0 0 0
        set tmp gen[array size DEVDEF]
        set tc [expr {[string first t $side] >= 0}]
        set bc [expr {[string first b $side] >= 0}]
        magic::gencell sky130::sky130_fd_pr__${t}fet_01v8 $tmp w $w l 0.15 m 1 nf 1 guard 0 topc $tc botc $bc \
            viasrc 100 viadrn 100 viagate $via full_metal 1
        set DEVDEF($key) [instance list celldef $tmp]
        select cell $tmp
        delete
        select clear
    }
    return $DEVDEF($key)
}
proc dev {t w side x y {orient 0} {via 0}} {
    set def [devdef $t $w $side $via]
    set d [expr {$t eq "n" ? 0.155 : 0.18}]
    if {$side eq "t"} { set y [expr {$y + $d}] } elseif {$side eq "b"} { set y [expr {$y - $d}] }
    set px [format %.3fum $x]
    set py [format %.3fum $y]
    if {$orient == 0} {
        getcell $def child 0 0 parent $px $py
    } else {
        getcell $def $orient child 0 0 parent $px $py
    }
}

# ---- a block of slots in local coordinates: x from the axis outward, y from the vdd rail toward vss ----
# sx, sy: +-1; y0: global y of the local vdd rail. ypp / ynp: local y of the channel-side gate contacts of the
# pMOS / nMOS. tracks: list of {local_y net ...}; spine: list of {net local_x}: that net's track reaches local_x.
set B(sx) 1; set B(sy) 1; set B(y0) 0
proc gx {x} { global B; return [expr {$B(sx) * $x}] }
proc gy {y} { global B; return [expr {$B(y0) + $B(sy) * $y}] }
proc L {layer x1 y1 x2 y2} { R $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2] }
proc Lvia1 {x y} { L via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc Lstub {x ya yb} { L metal1 [expr {$x-0.13}] $ya [expr {$x+0.13}] $yb }

proc block {sx sy y0 ypp ynp yvss slots tracks spine} {
    global B H
    set B(sx) $sx; set B(sy) $sy; set B(y0) $y0
    set ty [dict create]
    foreach t $tracks { foreach n [lrange $t 1 end] { dict set ty $n [lindex $t 0] } }
    set vias [dict create]
    foreach s $slots {
        lassign $s xc pd nd
        set cols [dict create L [expr {$xc-0.22}] R [expr {$xc+0.22}] G [expr {$xc+0.66}]]
        set ends [dict create]
        # pMOS: below the channel, gate contact facing it
        if {$pd ne "-"} {
            lassign $pd name w g l r
            set yc [expr {$ypp - 0.32 - $w/2.0}]
            dev p $w [expr {$sy > 0 ? "t" : "b"}] [gx $xc] [gy $yc]
            L locali [expr {$xc-0.1}] [expr {$ypp-0.085}] [expr {$xc+0.745}] [expr {$ypp+0.085}]
            L viali [expr {$xc+0.575}] [expr {$ypp-0.085}] [expr {$xc+0.745}] [expr {$ypp+0.085}]
            foreach {c n} [list L $l R $r G $g] {
                set x [dict get $cols $c]
                if {$n eq "vdd"} {
                    Lstub $x 0 [expr {$yc - $w/2.0 + 0.1}]
                } else {
                    set ye [expr {$c eq "G" ? $ypp - 0.145 : $yc + $w/2.0 - 0.1}]
                    dict set ends $c p [list $n $ye]
                }
            }
        }
        # nMOS: above the channel
        if {$nd ne "-"} {
            lassign $nd name w g l r
            set yc [expr {$ynp + 0.275 + $w/2.0}]
            dev n $w [expr {$sy > 0 ? "b" : "t"}] [gx $xc] [gy $yc]
            L locali [expr {$xc-0.1}] [expr {$ynp-0.085}] [expr {$xc+0.745}] [expr {$ynp+0.085}]
            L viali [expr {$xc+0.575}] [expr {$ynp-0.085}] [expr {$xc+0.745}] [expr {$ynp+0.085}]
            foreach {c n} [list L $l R $r G $g] {
                set x [dict get $cols $c]
                if {$n eq "vss"} {
                    Lstub $x [expr {$yc + $w/2.0 - 0.1}] $yvss
                } else {
                    set ye [expr {$c eq "G" ? $ynp + 0.145 : $yc - $w/2.0 + 0.1}]
                    dict set ends $c n [list $n $ye]
                }
            }
        }
        # columns into the channel: a pMOS and an nMOS terminal share a column only on one net
        dict for {c e} $ends {
            set x [dict get $cols $c]
            if {[dict exists $e p] && [dict exists $e n]} {
                lassign [dict get $e p] np yp
                lassign [dict get $e n] nn yn
                if {$np ne $nn} { error "slot $xc column $c: $np and $nn in one column" }
                Lstub $x $yp $yn
                set net $np
            } elseif {[dict exists $e p]} {
                lassign [dict get $e p] net yp
                if {![dict exists $ty $net]} { error "net $net has no track" }
                Lstub $x $yp [expr {[dict get $ty $net] + 0.16}]
            } else {
                lassign [dict get $e n] net yn
                if {![dict exists $ty $net]} { error "net $net has no track" }
                Lstub $x [expr {[dict get $ty $net] - 0.16}] $yn
            }
            if {[dict exists $ty $net]} {
                Lvia1 $x [dict get $ty $net]
                dict lappend vias $net $x
            }
        }
    }
    # tracks: met2 from the first to the last via (and to the spine where asked); nets on one track must not meet
    set spans [dict create]
    foreach t $tracks {
        set y [lindex $t 0]
        set used {}
        foreach n [lrange $t 1 end] {
            set xs [dict get $vias $n]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
            foreach sp $spine { if {[lindex $sp 0] eq $n} { set x1 [expr {min($x1, [lindex $sp 1])}] } }
            foreach u $used {
                if {$x1 < [lindex $u 1] + 0.14 && [lindex $u 0] < $x2 + 0.14} { error "track $y: $n meets another net" }
            }
            lappend used [list $x1 $x2]
            L metal2 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}]
            dict set spans $n [list [gx $x1] [gx $x2] [gy $y]]
        }
    }
    return $spans
}

# ---- slots: centres at XS0 + j SP from slot j0 outward, one {pMOS nMOS} pair each ----
proc slots {j0 devs} {
    global XS0 SP
    set s {}
    set j $j0
    foreach e $devs { lappend s [list [expr {$XS0 + $j * $SP}] {*}$e]; incr j }
    return $s
}

# ---- the channel: sel inverter, AOI22 stage 1 with its clocked pMOS, stages 2 and 3, output inverter ----
# slot list: {x pMOS nMOS}, a device as {name w gate left right}; ch1 is drawn at sx = +1.
proc chslots {} {
    set d {
        {{c1_pc 1.26 ck c1u c1a} -}
        {{c2_p 0.84 ck vdd c2x} {c2_nc 1.26 ck c2d vss}}
        {- {c2_na 1.26 c1a c2d c2x}}
        {- {c3_nc 1.26 ck c3d vss}}
        {{c3_p 1.26 c2x vdd chb} {c3_nx 1.26 c2x c3d chb}}
        {{o_p 1.68 chb vdd ch} {o_n 0.84 chb vss ch}}
        {{c1_pg 1.26 lag c1u c1v} -}
        {- {c1_ng 0.64 lag c1a c1e}}
        {{c1_pl 1.26 lead vdd c1v} -}
        {- {c1_nl 0.64 lead c1a c1d}}
        {{c1_ps 1.26 sel c1u c1v} -}
        {- {c1_ns 0.64 sel c1e vss}}
        {{c1_psb 1.26 selb vdd c1v} {c1_nsb 0.64 selb c1d vss}}
        {{s_p 0.42 sel vdd selb} {s_n 0.42 sel vss selb}}
    }
    return [slots 0 $d]
}
proc chtracks {} {
    return [list [list [YT 0] ck chb c1v] [list [YT 1] c2d c3d c1e] [list [YT 2] lag sel] [list [YT 3] c1u] \
                 [list [YT 4] lead selb] [list [YT 5] c1a] [list [YT 6] c2x c1d]]
}
proc channel {idx sx y0} {
    global H YPT YNT
    set sp [block $sx 1 $y0 $YPT $YNT $H [chslots] [chtracks] {{ck 0} {lead 0} {lag 0}}]
    # labels: sel_i and chb_i on their tracks, ch_i on the output column
    lassign [dict get $sp sel] x1 x2 y
    lappend ::LABELS [list sel$idx metal2 [expr {($x1+$x2)/2.0}] $y]
    lassign [dict get $sp chb] x1 x2 y
    lappend ::LABELS [list chb$idx metal2 [expr {($x1+$x2)/2.0}] $y]
    set xo [expr {$sx * ([lindex [lindex [chslots] 5] 0] + 0.22)}]
    lappend ::LABELS [list ch$idx metal1 $xo [expr {$y0 + [YT 3]}]]
}

# ---- rows ----
set LABELS {}
channel 1 1 0
channel 0 -1 0
channel 3 1 [expr {-2*$H}]
channel 2 -1 [expr {-2*$H}]

# row M: local y from the shared vdd rail (y = 0) down; its tracks are row T's moved down by H
proc YM {k} { global H; return [expr {$H - [YT $k]}] }
set ldslots [slots 0 {
    {{lo_p 2.52 leadb vdd lead} {lo_n 1.26 leadb vss lead}}
    {{lo2_p 2.52 leadb vdd lead} {lo2_n 1.26 leadb vss lead}}
    {- {l3_nc 1.68 ck l3d vss}}
    {{l3_p 1.26 lx vdd leadb} {l3_nx 1.68 lx l3d leadb}}
    {{l2_p 0.84 ck vdd lx} {l2_nc 1.26 ck l2d vss}}
    {- {l2_na 1.26 la l2d lx}}
    {{l1_pc 1.26 ck l1u la} -}
    {{l1_pd 1.26 div vdd l1u} {l1_nd 0.64 div la vss}}
}]
set lgslots [slots 2 {
    {- {g3_nc 0.64 ck g3d vss}}
    {{g3_p 1.68 gx vdd lag} {g3_nx 0.64 gx g3d lag}}
    {{g2_p 0.84 ck vdd gx} {g2_nc 1.26 ck g2d vss}}
    {- {g2_na 1.26 ga g2d gx}}
    {{g1_pc 1.26 ck g1u ga} -}
    {{g1_pd 1.26 leadb vdd g1u} {g1_nd 0.64 leadb ga vss}}
}]
set spl [block -1 -1 0 $YPM $YNM $H $ldslots \
    [list [list [YM 0] ck] [list [YM 2] l3d] [list [YM 4] leadb la] [list [YM 5] lead l2d l1u] [list [YM 6] lx]] \
    [list {ck 0} {leadb 0} [list lead $DL]]]
set spg [block 1 -1 0 $YPM $YNM $H $lgslots \
    [list [list [YM 0] ck] [list [YM 2] g3d ga] [list [YM 3] lag g2d g1u] [list [YM 4] leadb] [list [YM 6] gx]] \
    [list {ck 0} {leadb 0} [list lag $DL]]]
lassign [dict get $spl lead] x1 x2 y
lappend LABELS [list lead metal2 [expr {($x1+$x2)/2.0}] $y]
lassign [dict get $spg lag] x1 x2 y
lappend LABELS [list lag metal2 [expr {($x1+$x2)/2.0}] $y]
lappend LABELS [list leadb metal2 0 [expr {-[YM 4]}]]
set xdiv [expr {-([lindex [lindex $ldslots 7] 0] + 0.66)}]
lappend LABELS [list div metal1 $xdiv [expr {-[YM 3]}]]

# ---- spine: trunks, shields, jogs ----
proc via2 {x y} {
    R metal2 [expr {$x-0.185}] [expr {$y-0.15}] [expr {$x+0.185}] [expr {$y+0.15}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via1 {x y} { R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc trunk {x ya yb} { R metal3 [expr {$x-0.17}] [expr {$ya-0.17}] [expr {$x+0.17}] [expr {$yb+0.17}] }
set yb [expr {-2*$H}]
# ck
trunk 0 [expr {$yb + [YT 0]}] [YT 0]
foreach y0 [list 0 -$H $yb] { via2 0 [expr {$y0 + [YT 0]}] }
lappend LABELS [list ck metal3 0 [expr {-$H + [YT 0] + 0.6}]]
# shields, tied to the vss rails at y = H and y = -H
foreach x [list -$DS $DS] {
    R metal3 [expr {$x-0.17}] [expr {$yb + [YT 0] - 0.6}] [expr {$x+0.17}] [expr {$H + 0.17}]
    foreach y [list $H -$H] {
        R metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
        via1 $x $y
        R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    }
}
# lead (x < 0, jog on track 5 down to track 4) and lag (x > 0, jog on track 3 down to track 2)
foreach {x kj kt} [list -$DL 5 4 $DL 3 2] {
    trunk $x [expr {$yb + [YT $kj]}] [YT $kj]
    foreach y0 [list 0 -$H $yb] { via2 $x [expr {$y0 + [YT $kj]}] }
    foreach y0 [list 0 $yb] {
        set yj [expr {$y0 + [YT $kj]}]
        set yt [expr {$y0 + [YT $kt]}]
        R metal2 $x [expr {$yj-0.13}] [expr {$x > 0 ? -0.13 : 0.13}] [expr {$yj+0.13}]
        R metal2 -0.13 $yj 0.13 $yt
    }
}

# ---- rails, taps, wells ----
proc rail {y kind x1 x2} {
    global XE
    R metal1 -$XE [expr {$y-0.24}] $XE [expr {$y+0.24}]
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    R $d $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    R $c [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    R locali [expr {$x1+0.1}] [expr {$y-0.085}] [expr {$x2-0.1}] [expr {$y+0.085}]
    R viali [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
}
rail $H p -20.6 20.6
rail 0 n -20.6 20.6
rail -$H p -20.6 20.6
rail $yb n -20.6 20.6
R nwell -21.0 [expr {-$YPM - 0.2}] 21.0 [expr {$YPT + 0.2}]
R nwell -21.0 [expr {$yb - 0.6}] 21.0 [expr {$yb + $YPT + 0.2}]

# ---- ckb dummies: nMOS on the T row's vss rail, pMOS under its own vdd rail, met1 over source, drain, bulk ----
set ydn [expr {$H + 1.0}]
set ydp [expr {$H + 2.5}]
set ytop [expr {$H + 3.5}]
dev n 14.6 tb 0 $ydn 90 100
dev p 18.2 tb 0 $ydp 90 100
R metal1 -7.3 $H 7.3 [expr {$ydn + 0.335}]
R metal1 -9.1 [expr {$ydp - 0.335}] 9.1 $ytop
rail $ytop n -10.0 10.0
R nwell -10.4 [expr {$ydp - 0.6}] 10.4 [expr {$ytop + 0.6}]
set ymid [expr {($ydn + $ydp) / 2.0}]
foreach s {-1 1} {
    foreach {hw y} [list 7.3 $ydn 9.1 $ydp] {
        set xv [expr {$s * ($hw + 0.5)}]
        R metal1 [expr {$s*($hw+0.16)}] [expr {$y-0.13}] [expr {$s*($hw+0.72)}] [expr {$y+0.13}]
        via1 $xv $y
        R metal2 [expr {$xv-0.13}] [expr {$y > $ymid ? $y+0.16 : $y-0.16}] [expr {$xv+0.13}] $ymid
    }
}
R metal2 -9.73 [expr {$ymid-0.13}] 9.73 [expr {$ymid+0.13}]
lappend LABELS [list ckb metal2 0 $ymid]

# ---- edge straps: vss at |x| = 21.0 (rails at H, -H), vdd at |x| = 21.8 (rails at top, 0, -2H) ----
foreach s {-1 1} {
    set x [expr {$s * 21.0}]
    R metal2 [expr {$x-0.2}] [expr {-$H-0.3}] [expr {$x+0.2}] [expr {$H+0.3}]
    foreach y [list $H -$H] { via1 $x $y }
    set x [expr {$s * 21.8}]
    R metal2 [expr {$x-0.2}] [expr {$yb-0.3}] [expr {$x+0.2}] [expr {$ytop+0.3}]
    foreach y [list $ytop 0 $yb] { via1 $x $y }
}
lappend LABELS [list vdd metal1 -21.5 0]
lappend LABELS [list vss metal1 -21.5 $H]

# ---- labels: ports in the schematic's order, then the probed internal nets ----
set order {vdd vss ck ckb div sel0 sel1 sel2 sel3 lead ch0 ch1 ch2 ch3}
foreach lb $LABELS { set LB([lindex $lb 0]) $lb }
proc putlabel {lb} {
    lassign $lb name layer x y
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}
set n 0
foreach p $order {
    putlabel $LB($p)
    port make [incr n]
}
foreach p {leadb lag chb0 chb1 chb2 chb3} { putlabel $LB($p) }

if {[info exists env(PHASE_SEL_DRC)]} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    drc count total
    foreach {why boxes} [drc listall why] { puts "DRC: $why [llength $boxes] [lrange $boxes 0 2]" }
}
writeall force
gds write phase_sel
quit -noprompt
