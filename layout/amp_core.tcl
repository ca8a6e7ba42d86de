# amp_core: the twinpair signal core (gm_pair and both TIAs) drawn from the kit's device
# generators in Magic. `make layout` runs it and writes build/layout/amp_core_magic.gds; the rppd
# mend (layout/rppd_mend.py) then writes build/layout/amp_core.gds, and layout/extract.tcl with
# layout/merge_ext.py the merged extraction that is simulated.
#
# Floor plan, left to right, every block centred on one horizontal axis (y = 0):
#   tail | input pair | TIA nMOS with Rf and Cf | pMOS array (bleeds near the axis, loads outside)
# The p side (inp, dp, fbp, outp) lies above the axis, the n side below: each block's lower half
# is its upper half mirrored with the sides exchanged, so p and n nets are mirror twins. Devices
# are rows of generator units; each row has a channel of source/drain tracks (Metal3) on one side,
# its gate tracks (Metal3) and tap strip on the other; a group's rows pair up about one channel.
# The bleed rows (on dp, dn) have no channel: one side a row, its drain track runs over its units.
# Blocks end in banks of Metal4 risers; Metal5 straps join the blocks. dp and out never share a
# channel (their coupling is Miller capacitance across Cf); supply tracks and risers stand
# between signal ones.

# ---- sizes: resize here (um; every MOS finger is the reference unit's 2 um) ---------------------
set W 2
# input pair xm1/xm2 (gm_pair): ABBA over BAAB, 4 units a device of nf fingers
set pair {l 0.3 nf 5}                    ;# 4 x 5 fingers = 40u/0.3u a device
# tail xmt (gm_pair): `rows` rows a half, one unit of nf fingers each
set tail {l 1 nf 40 rows 4}              ;# 2 x 4 x 40 fingers = 640u/1u
# TIA nMOS, one row a side, each device between dummies: name l nf even-columns odd-columns gate.
# TIA nets: in, out and any node of sidenets (a new one inside the TIA, e.g. a cascode's source,
# needs its pair of names there); other nets are shared (vss, biases: a new bias becomes a port)
set tia_n {
    {xmn 0.15 8 vss out in}
    {xms 2    8 vss in  nref}
}
# TIA pMOS of both sides in one array, both sides on one centroid. Bleeds (drains on dp, dn):
# rows of one side each, sides listed from the axis (mirrored below with the sides exchanged, so
# p n n p above is n p p n below); each row holds the devices {name fingers gate} along it, all
# on the row's drain track, every one with an even number of fingers (sources at both ends). All
# rows alike, so xmc sits at xmb's centroid for both sides. 4 rows a side: xmb 4 x (18 + 20) =
# 152, xmc 4 x 4 = 16 fingers.
set bleed {l 1 sides {p n n p} devs {{xmb 18 pbias} {xmc 4 pcm} {xmb 20 pbias}}}
# loads (drains on outp, outn), outside the bleeds: nrows a half, units of both sides alternating
# along a row; fingers a side divide by 2 x fingers a unit
set load {name xml l 1 gate pbias fingers 176 unit 8 nrows 4}
# Rf: strings of Rb's rppd unit (bar 0) between out and fb; Cf: MIM, top plate on out
set rf {w 1 l 10 strings 3 series 4}
set cf {w 3.6 l 3.6}
set dummy_nf 2                           ;# fingers of each end dummy (gate, source, drain on the tie)
set sidenets {out {outp outn} in {dp dn} vin {inp inn} fb {fbp fbn}}

# ---- primitives (um on a 5 nm grid) ------------------------------------------------------------
# Local y maps to S (YO + F y): S = +1 above the axis, -1 mirrored below; F = -1 turns a row over.
set S 1; set F 1; set YO 0
set N 0
proc g {v} { expr {round($v * 200.0) / 200.0} }
proc gy {y} { expr {$::S * ($::YO + $::F * $y)} }
proc rect {layer x1 y1 x2 y2} {
    set a [gy $y1]; set b [gy $y2]
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($a, $b)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($a, $b)}]]
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
# vias from metal a up to metal b: 0.19 um cuts on 0.4 um pads (Metal2-4 minimum area)
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        if {$m < 5} { sq m$m $x $y 0.2; sq via$m $x $y 0.1; sq m[expr {$m + 1}] $x $y 0.2 } \
        else { sq via5 $x $y 0.31; sq m6 $x $y 0.82 }
    }
}
# a generator cell with its box's lower left at local (x, y), turned over where S F < 0
proc place {type x y args} {
    set name d[incr ::N]
    box values [g $x] [g [gy $y]] [g $x] [g [gy $y]]
    magic::gencell sg13g2::$type $name {*}$args
    if {[instance list celldef $name] eq ""} { error "$type at ($x, $y) was not placed" }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]; set h [expr {$y2 - $y1}]
    if {$::S * $::F < 0} { upsidedown; move to [g $x] [g [gy [expr {$y + $h}]]] } else { move to [g $x] [g [gy $y]] }
    return [list $w $h]
}
# a net from a token: a TIA net with + (p side) or - (n side), exchanged when swap is 1
proc net {token swap} {
    if {[regexp {^(\w+)([+-])$} $token -> L s]} {
        return [lindex [dict get $::sidenets $L] [expr {($s eq "+") == !$swap ? 0 : 1}]]
    }
    return $token
}
proc token {L side} { expr {[dict exists $::sidenets $L] ? ($side eq "p" ? "$L+" : "$L-") : $L} }
proc mosw {type l nf} { expr {$nf * ($l + 0.38) + ([string match *pmos $type] ? 0.92 : 0.3)} }
# a row's height: its channel, units, gate tracks and tap strip (as `row` draws them)
proc rowh {ntr ngt isp tp} {
    expr {($ntr ? 0.8 + $tp * ($ntr - 1) : 0.5) + ($isp ? 0.31 : 0.18) + $::W + 0.45 + 0.6 * $ngt + 1.3}
}

# ---- one row of MOS units --------------------------------------------------------------------
# units: {type l nf even odd gate} as nets, gate "" for a dummy; tracks and gtracks: nets, from
# the units outward. Returns {top right}; records tracks {net y xmin xmax layer} in TR.
# A row with no tracks has no channel: the odd columns' net runs on Metal3 over the lower part of
# the units, the even columns' net on Metal2 over the upper part, each column on its own via stack
# (contacts over the middle 60 % of a finger: less Metal1 beside the gates).
proc row {x0 yb units tracks gtracks tp} {
    global S W
    set isp [string match *pmos [lindex $units 0 0]]
    set over [expr {[llength $tracks] == 0}]
    set y0 [expr {$yb + ($over ? 0.5 : 0.8 + $tp * ([llength $tracks] - 1))}]   ;# the units' box bottom
    set ya [expr {$y0 + ($isp ? 0.31 : 0.18)}]                   ;# diffusion bottom
    set yv [expr {$ya + $W + 0.45}]                               ;# gate via1
    set yt [expr {$yv + 0.6 * [llength $gtracks] + 0.8}]          ;# tap strip
    set span {}
    set x $x0
    foreach u $units {
        lassign $u type l nf even odd gate
        # drain and source vias at the channel end only (a full Metal2 strip adds capacitance);
        # in a row without a channel, the script's own vias where its tracks run
        if {$gate eq "" || $over} { set v 0 } else { set v +20 }
        set cov [expr {$gate ne "" && $over ? 60 : 100}]
        lassign [place $type $x $y0 w $W l $l nf $nf guard 0 topc 1 botc 0 viasrc $v viadrn $v \
                     viagate 0 conn_gates 1 gate_ring 0 doports 0 diffcov $cov] w h
        if {abs($w - [mosw $type $l $nf]) > 0.01} { error "$type l=$l nf=$nf is $w um wide" }
        set p [expr {$l + 0.38}]
        set c0 [expr {$x + ($w - $nf * $p) / 2.0}]
        if {$gate eq ""} {
            rect m1 [expr {$c0 - 0.15}] [expr {$ya + 0.07}] [expr {$c0 + $nf * $p + 0.15}] $yt
        } else {
            set oddn $odd; set evenn $even
            for {set k 0} {$k <= $nf} {incr k} {
                set n [expr {$k % 2 ? $odd : $even}]
                set xc [expr {$c0 + $k * $p}]
                if {$over} {
                    sq via1 $xc [expr {$ya + ($k % 2 ? 0.6 : 1.4)}] 0.1
                    if {$k % 2} { stack $xc [expr {$ya + 0.6}] 2 3 }
                } else {
                    set yc [expr {$y0 - 0.45 - $tp * [lsearch -exact $tracks $n]}]
                    rect m2 [expr {$xc - 0.1}] [expr {$yc - 0.15}] [expr {$xc + 0.1}] [expr {$ya + 0.35}]
                    sq via2 $xc $yc 0.1
                }
                dict lappend span $n $xc
            }
            set xc [expr {$x + $w / 2.0}]
            set yc [expr {$yv + 0.6 * (1 + [lsearch -exact $gtracks $gate])}]
            rect m1 [expr {$xc - 0.15}] [expr {$ya + $W + 0.14}] [expr {$xc + 0.15}] [expr {$yv + 0.15}]
            sq via1 $xc $yv 0.1
            rect m2 [expr {$xc - 0.15}] [expr {$yv - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.15}]
            sq via2 $xc $yc 0.1
            dict lappend span g$gate $xc
        }
        set x [expr {$x + $w + 0.6}]
    }
    set x [expr {$x - 0.6}]
    # tap strip: nSD tie in the array's n-well, pSD tie to the substrate elsewhere
    if {$isp} { set d nsd; set c nsc; set sup vdd } else { set d psd; set c psc; set sup vss }
    rect $d $x0 [expr {$yt - 0.15}] $x [expr {$yt + 0.15}]
    rect $c [expr {$x0 + 0.07}] [expr {$yt - 0.08}] [expr {$x - 0.07}] [expr {$yt + 0.08}]
    set k 0
    foreach n $tracks {
        set xs [lsort -real [dict get $span $n]]
        lappend ::TR [list $n [gy [expr {$y0 - 0.45 - $tp * $k}]] [lindex $xs 0] [lindex $xs end] m3]
        incr k
    }
    set k 0
    foreach n $gtracks {
        incr k
        set xs [lsort -real [dict get $span g$n]]
        lappend ::TR [list $n [gy [expr {$yv + 0.6 * $k}]] [lindex $xs 0] [lindex $xs end] m3]
    }
    if {$over} {
        foreach {n dy layer} [list $oddn 0.6 m3 $evenn 1.4 m2] {
            set xs [lsort -real [dict get $span $n]]
            lappend ::TR [list $n [gy [expr {$ya + $dy}]] [lindex $xs 0] [lindex $xs end] $layer]
        }
    }
    lappend ::TR [list $sup [gy $yt] $x0 $x m1]
    return [list [expr {$yt + 0.5}] $x]
}

# ---- a block: rows of the upper half, each mirrored below with the sides exchanged -------------
# A row: {units tracks gtracks flip}, listed from the axis outward; a unit {type l nf even odd gate
# side} with TIA nets by local name and side p, n or - (shared); tracks and gtracks as tokens
# (in+ vdd in-), from the units outward. A row with flip 1 is turned over (channel away from the
# axis) and shares its channel with the next row. Rows are centred on one column, but a row with
# no tracks (its nets run over its units) starts at the left bank. Banks: slots of
# nets, from the rows outward; a track ends at its net's risers, or at its last column where its
# net has no riser on that side. Returns {right top left-of-rows right-of-rows}.
proc block {x rows left right tp} {
    global S F YO TR
    set TR {}
    set wmax 0
    foreach r $rows {
        set wr -0.6
        foreach u [lindex $r 0] { set wr [expr {$wr + [mosw {*}[lrange $u 0 2]] + 0.6}] }
        lappend widths $wr
        set wmax [expr {max($wmax, $wr)}]
    }
    set xl [expr {$x + [llength $left] + 0.5}]
    set xm [expr {$xl + $wmax / 2.0}]
    set yb [expr {[lindex $rows 0 3] ? 0.15 : 1.0}]
    set prev {}
    foreach r $rows wr $widths {
        lassign $r units tracks gtracks flip
        set used {}
        foreach u $units {
            lassign $u type l nf even odd gate side
            if {$gate ne ""} { lappend used [token $even $side] [token $odd $side] [token $gate $side] }
        }
        set tr [lmap t $tracks { if {$t in $used} { set t } else continue }]
        set gt [lmap t $gtracks { if {$t in $used} { set t } else continue }]
        set h [rowh [llength $tr] [llength $gt] [string match *pmos [lindex $units 0 0]] $tp]
        set x0 [expr {$xm - ([llength $tracks] ? $wr : $wmax) / 2.0}]
        if {$flip} {
            set F -1; set YO [expr {$yb + $h}]; set y 0; set tr [lreverse $tr]
        } else {
            if {[lindex $prev 0] == 1 && [lreverse [lindex $prev 1]] eq $tr} {
                set yb [expr {$yb - 0.7 - $tp * ([llength $tr] - 1)}]
            }
            set F 1; set YO 0; set y $yb
        }
        foreach S {1 -1} swap {0 1} {
            set us [lmap u $units {
                lassign $u type l nf even odd gate side
                list $type $l $nf [net [token $even $side] $swap] [net [token $odd $side] $swap] \
                    [expr {$gate eq "" ? "" : [net [token $gate $side] $swap]}]
            }]
            row $x0 $y $us [lmap t $tr {net $t $swap}] [lmap t $gt {net $t $swap}] $tp
        }
        set prev [list $flip $tr]
        set yb [expr {$yb + $h}]
    }
    set F 1; set YO 0
    set S 1
    set xr [expr {$xm + $wmax / 2.0 + 1.2}]
    set at {}
    set k 0
    foreach slot $left { foreach n $slot { dict lappend at $n [expr {$xl - 0.8 - $k}] }; incr k }
    set k 0
    foreach slot $right { foreach n $slot { dict lappend at $n [expr {$xr + 0.8 + $k}] }; incr k }
    foreach t $TR {
        lassign $t n y x1 x2 layer
        set xs [expr {[dict exists $at $n] ? [dict get $at $n] : {}}]
        if {$layer eq "m3"} {
            # a net with no riser (one inside a row) joins its own columns only
            set xs [lsort -real $xs]
            set l [expr {[llength $xs] && [lindex $xs 0] < $x1 ? [lindex $xs 0] : $x1}]
            set r [expr {[llength $xs] && [lindex $xs end] > $x2 ? [lindex $xs end] : $x2}]
            rect m3 [expr {$l - 0.25}] [expr {$y - 0.15}] [expr {$r + 0.25}] [expr {$y + 0.15}]
            foreach xx $xs { if {$xx < $x1 || $xx > $x2} { stack $xx $y 3 4; riser $n $xx $y } }
        } else {
            # a tap strip (Metal1) or a line over the units (Metal2): across the banks
            set m [string index $layer 1]
            set h [expr {$m == 1 ? 0.13 : 0.15}]
            rect $layer [expr {$xl - 0.8 - [llength $left]}] [expr {$y - $h}] [expr {$xr + 0.8 + [llength $right]}] [expr {$y + $h}]
            foreach xx $xs { stack $xx $y $m 4; riser $n $xx $y }
        }
    }
    return [list [expr {$xr + [llength $right] + 0.5}] $yb [expr {$xm - $wmax / 2.0}] $xr]
}
# Metal4 risers, drawn last: {net x} -> {ymin ymax}
proc riser {n x y} {
    set k [list $n [g $x]]
    set r [list $y $y]
    if {[dict exists $::RS $k]} { lassign [dict get $::RS $k] a b; set r [list [expr {min($a, $y)}] [expr {max($b, $y)}]] }
    dict set ::RS $k $r
}
# a Metal5 strap joining every riser of a net at y
proc strap {n y} {
    set xs {}
    dict for {k r} $::RS { if {[lindex $k 0] eq $n} { lappend xs [lindex $k 1] } }
    foreach x $xs { riser $n $x $y; sq via4 $x $y 0.1 }
    set xs [lsort -real $xs]
    rect m5 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
}

# ---- Rf (strings of rppd units) and Cf above a TIA row: out on Metal2 to xout, fb on Metal3 -----
proc rfcf {x y xout side} {
    global S rf cf
    set out [net out+ $side]; set fb [net fb+ $side]
    lassign [dict values $rf] w l strings ser
    set nb [expr {$strings * $ser}]
    lassign [place rppd $x $y w $w l $l bar 0 nx $nb res_diff_spacing 0.6 end_spacing 0.6] bw bh
    set pitch [expr {$w + 0.48}]
    if {abs($bw - ($nb * $pitch + 1.8)) > 0.01 || abs($bh - ($l + 3.14)) > 0.01} {
        error "rppd generator geometry changed: $bw x $bh"
    }
    # terminals: the generator's Metal2 pads, 1.33 um inside the box's ends
    set ylo [expr {$y + 1.33}]; set yhi [expr {$ylo + $l + 0.48}]
    set yfb [expr {$ser % 2 ? $ylo : $yhi}]
    set yout [expr {$y + $bh + 0.6}]
    for {set k 0} {$k < $nb} {incr k} {
        set xc [expr {$x + 1.14 + $w / 2.0 + $k * $pitch}]
        set j [expr {$k % $ser}]
        if {$j < $ser - 1} {
            set yy [expr {$j % 2 ? $yhi : $ylo}]
            rect m2 $xc [expr {$yy - 0.185}] [expr {$xc + $pitch}] [expr {$yy + 0.185}]
        }
        if {$j == 0} { rect m2 [expr {$xc - 0.15}] $yhi [expr {$xc + 0.15}] [expr {$yout + 0.15}] }
        if {$j == $ser - 1} { sq via2 $xc $yfb 0.1; lappend fbx $xc }
    }
    # Cf right of the ring: bottom plate (Metal5) on fb, top plate (TopMetal1) on out
    set cw [dict get $cf w]
    set xc [expr {$x + $bw + 1.5}]
    lassign [place cap_cmim $xc [expr {$yfb - $cw / 2.0 - 0.6}] w $cw l [dict get $cf l]] cwid chgt
    set xs [expr {$xc + $cwid + 1.5}]
    rect m3 [expr {[lindex $fbx 0] - 0.25}] [expr {$yfb - 0.15}] [expr {$xc + 0.5}] [expr {$yfb + 0.15}]
    stack [expr {$xc + 0.3}] $yfb 3 5
    rect m2 [expr {$x + 1.14}] [expr {$yout - 0.15}] [expr {max($xs, $xout) + 0.25}] [expr {$yout + 0.15}]
    stack $xs $yout 2 6
    rect m6 [expr {$xc + $cwid / 2.0}] [expr {$yout - 0.82}] [expr {$xs + 0.82}] [expr {$yout + 0.82}]
    stack $xout $yout 2 4
    riser $out $xout [gy $yout]
    # fb: a Metal4 stub for its label
    stack [lindex $fbx 0] $yfb 3 4
    riser $fb [lindex $fbx 0] [gy $yfb]
    # the ring's ties: its Metal1 down to the TIA row's tap strip
    rect m1 [expr {$x + 0.38}] [expr {$y - 1.0}] [expr {$x + 0.64}] [expr {$y + 1}]
    return [expr {$xs + 1}]
}

# ---- the core ------------------------------------------------------------------------------
drc off
cellname create amp_core
load amp_core
set RS {}

# tail: rows of one unit between dummies
set tl [dict get $tail l]
set d [list sg13_lv_nmos $tl $dummy_nf vss vss "" -]
set u [list $d [list sg13_lv_nmos $tl [dict get $tail nf] vss cs nbias -] $d]
set rows {}
for {set i 0} {$i < [dict get $tail rows]} {incr i} {
    lappend rows [list $u {cs vss} {nbias} [expr {$i % 2 == 0 && $i + 1 < [dict get $tail rows]}]]
}
lassign [block 0 $rows {vss nbias} {vss cs} 0.6] x1

# input pair: ABBA above the axis, BAAB below (the mirror exchanges A and B)
set pl [dict get $pair l]
set d [list sg13_lv_nmos $pl $dummy_nf vss vss "" -]
set A [list sg13_lv_nmos $pl [dict get $pair nf] in cs vin p]
set B [list sg13_lv_nmos $pl [dict get $pair nf] in cs vin n]
set r [list [list $d $A $B $B $A $d] {in+ cs in-} {vin+ vin-} 0]
lassign [block [expr {$x1 + 1}] [list $r] {vss cs inp inn} {vss dp dn} 1.3] x1 ytap

# TIA: its nMOS row a side (out nearest the units, in towards the axis), Rf and Cf above it
set r {}; set tr {out+}; set gt {in+}; set biases {}
foreach dev $tia_n {
    lassign $dev name l nf even odd gate
    set d [list sg13_lv_nmos $l $dummy_nf vss vss "" -]
    lappend r $d [list sg13_lv_nmos $l $nf $even $odd $gate p] $d
    foreach t [list [token $even p] [token $odd p]] { if {$t ni [list {*}$tr vss in+]} { lappend tr $t } }
    if {[token $gate p] ni $gt} { lappend gt [token $gate p]; if {$gate eq [token $gate p]} { lappend biases $gate } }
}
set xt [expr {$x1 + 1}]
lassign [block $xt [list [list $r [concat $tr vss in+] $gt 0]] [list vss {*}$biases] {vss {outp outn}} 1.3] x1 ytop _ xr
# dp (dn) has no riser in the banks here: each of its tracks rises in its own middle, under the
# dp strap that passes over this block on its way to the pMOS array
foreach t $TR {
    lassign $t n y xa xb layer
    if {$n in {dp dn} && $layer eq "m3"} { set xx [g [expr {($xa + $xb) / 2.0}]]; stack $xx $y 3 4; riser $n $xx $y }
}
foreach S {1 -1} side {0 1} { rfcf [expr {$xt + 4}] [expr {$ytop + 0.4}] [expr {$xr + 1.8}] $side }
set S 1

# pMOS array: bleed rows next to the axis, load rows outside them. The bleed rows have no
# channel: each carries its own side's drain track over its units, so dp (dn) is four short
# tracks, with no drain column crossing another net's track. The load rows keep their units of
# both sides alternating: each group of a row is mirrored about the centre column and about the
# axis (sides exchanged), so outp/outn are mirror twins on one centroid; their rows pair up about
# one shared channel, units above one another of one side (their drain columns meet across it).
set bl [dict get $bleed l]
set d [list sg13_lv_pmos $bl $dummy_nf vdd vdd "" -]
set gates {}
foreach dv [dict get $bleed devs] { if {[lindex $dv 2] ni $gates} { lappend gates [lindex $dv 2] } }
set rows {}
foreach sd [dict get $bleed sides] {
    set us [lmap dv [dict get $bleed devs] { lassign $dv name nf gate; list sg13_lv_pmos $bl $nf vdd in $gate $sd }]
    lappend rows [list [list $d {*}$us $d] {} $gates 0]
}
dict with load {
    if {$fingers % (2 * $unit)} { error "$name: $fingers fingers a side do not divide by 2 x $unit" }
    set n [expr {$fingers / (2 * $unit)}]
    set c [expr {($n + $nrows - 1) / $nrows}]
    set d [list sg13_lv_pmos $l $dummy_nf vdd vdd "" -]
    for {set i 0} {$i < $nrows} {incr i} {
        set lh {}; set rh {}
        for {set j 0} {$j < $c} {incr j} {
            set sd [expr {$j % 2 ? "n" : "p"}]
            if {$j * $nrows + $i < $n} {
                set lu [list sg13_lv_pmos $l $unit vdd out $gate $sd]
                set ru [list sg13_lv_pmos $l $unit vdd out $gate [string map {p n n p} $sd]]
            } else {
                set lu [list sg13_lv_pmos $l $unit vdd vdd "" -]; set ru $lu
            }
            set lh [linsert $lh 0 $lu]; lappend rh $ru
        }
        lappend rows [list [concat [list $d] $lh $rh [list $d]] {out+ vdd out-} $gate [expr {$i % 2 == 0 && $i + 1 < $nrows}]]
    }
}
set xa [expr {$x1 + 1}]
lassign [block $xa $rows {dp {} dn {} vdd pbias pcm vdd outp vdd outn vdd} {vdd pbias} 1.3] x1 ya xl xr
rect nwell [expr {$xl - 0.6}] [expr {-$ya - 0.1}] [expr {$xr + 0.6}] [expr {$ya + 0.1}]

# straps between the blocks: dp/dn over the TIA row's vss track (the middle one of the pair's and
# the TIA's channels), vss over the tap strips of pair and TIA, cs on the axis, outp/outn where
# the risers meet
proc joint {n} {
    set lo -1e9; set hi 1e9
    dict for {k r} $::RS {
        if {[lindex $k 0] eq $n} { set lo [expr {max($lo, [lindex $r 0])}]; set hi [expr {min($hi, [lindex $r 1])}] }
    }
    expr {($lo + $hi) / 2.0}
}
set ymid [expr {1.0 + 0.35 + 1.3}]
set ytap [expr {$ytap - 0.5}]
set youtp [g [joint outp]]
foreach {n y} [list cs 0 vss $ytap vss -$ytap dp $ymid dn -$ymid outp $youtp outn -$youtp] { strap $n $y }
dict for {k r} $RS {
    lassign $k n x; lassign $r y1 y2
    rect m4 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
}

# port labels on metal in the top cell
proc port_label {n layer x y} { box values [g $x] [g $y] [g $x] [g $y]; label $n c $layer }
foreach n [list vdd pbias pcm nbias {*}$biases inp inn fbp fbn dp dn outp outn] {
    dict for {k r} $RS { if {[lindex $k 0] eq $n} { port_label $n m4 [lindex $k 1] [expr {[lindex $r 0] - 0.2}]; break } }
}
dict for {k r} $RS { if {[lindex $k 0] eq "vss"} { port_label vss m5 [expr {[lindex $k 1] + 0.5}] $ytap; break } }

gds write build/layout/amp_core_magic.gds
quit -noprompt
