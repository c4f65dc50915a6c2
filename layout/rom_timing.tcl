drc off
snap internal
load rom_timing
box 0 0 0 0

proc R {layer x1 y1 x2 y2} {
    box values [expr {round($x1*200)}] [expr {round($y1*200)}] [expr {round($x2*200)}] [expr {round($y2*200)}]
    paint $layer
}

# kit devices, one generated cell per size; the origin is the centre of device and gate pad
array set made {}
proc dev {type w l x y args} {
    global made
    set key "$type $w $l $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf 1 guard 0 {*}$args]
        load rom_timing
    }
    set xi [expr {round($x*200)}]
    set yi [expr {round($y*200)}]
    box values $xi $yi $xi $yi
    getcell $made($key) child 0 0
}

# vias: via1 0.26 and via2 0.28 squares with their metal pads; via3 0.32 onto a metal4 line
proc v1 {x y} {
    R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R metal2 [expr {$x-0.15}] [expr {$y-0.16}] [expr {$x+0.15}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
    R metal2 [expr {$x-0.15}] [expr {$y-0.185}] [expr {$x+0.15}] [expr {$y+0.185}]
    R metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v3 {x y} {
    R metal3 [expr {$x-0.2}] [expr {$y-0.17}] [expr {$x+0.2}] [expr {$y+0.17}]
    R metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# a lift: metal4 line over the rows' metal3 tracks, a via3 at each end
proc lift {x ys} {
    set ya [tcl::mathfunc::min {*}$ys]
    set yb [tcl::mathfunc::max {*}$ys]
    R metal4 [expr {$x-0.15}] [expr {$ya-0.2}] [expr {$x+0.15}] [expr {$yb+0.2}]
    foreach y $ys { v3 $x $y }
}

# logic rows, left to right: one column is {pfet} {nfet}, each {w gate left right}.
# widths over 3 (p) or 1.5 (n) are folded into parallel columns of the same net.
# neighbours share a net across a column edge where they can: the row joins them in metal1.
set row(1) {
    {1 START VDD PRE1} {0.5 START VSS PRE1}
    {2 PRE1 VDD PRE_N} {1 PRE1 VSS PRE_N}
    {2 PRE1 PRE_N VDD} {1 PRE1 PRE_N VSS}
    {2 START VDD STARTB} {1 START VSS STARTB}
    {2 START STARTB VDD} {1 START STARTB VSS}
    {2 DONE VDD nr0} {0.6 DONE RWE0 VSS}
    {2 STARTB nr0 RWE0} {0.6 STARTB VSS RWE0}
    {2 STARTB RWE0 nr0} {}
    {2 DONE nr0 VDD} {}
    {2 DONE VDD nr1} {0.6 DONE RWE1 VSS}
    {2 STARTB nr1 RWE1} {0.6 STARTB VSS RWE1}
    {2 STARTB RWE1 nr1} {}
    {2 DONE nr1 VDD} {}
    {2.8 RBL VDD DONE} {1.25 RBL nd1 DONE}
    {2.8 RBL DONE VDD} {1.25 RBL DONE nd1}
    {2.8 RBL VDD DONE} {}
    {2.8 RBL DONE VDD} {}
    {2.8 RBL VDD DONE} {}
    {2 DONE_N DONE VDD} {1.25 DONE_N VSS nd1}
    {2 DONE_N VDD RBL} {1.25 DONE_N nd1 VSS}
    {1.5 DONE VDD DONE_N} {1.5 DONE DONE_N nd2}
    {1.5 PRE_N DONE_N VDD} {1.5 PRE_N nd2 VSS}
    {0.84 PRE_N VDD RBL} {}
    {1.5 DONE SNR ns1} {1.5 DONE SNR VSS}
    {1.5 STARTB ns1 VDD} {1.5 STARTB VSS SNR}
    {3 SNR SRG VDD} {1.25 SNR SRG ns2}
    {1 VDD VDD SRG} {1.25 VDD ns2 VSS}
    {} {1.25 VDD VSS ns2}
    {3 SNR VDD SRG} {1.25 SNR ns2 SRG}
    {2 SRG VDD WLC} {1 SRG VSS WLC}
    {2 SRG WLC VDD} {1 SRG WLC VSS}
    {2 SRG VDD SD0} {1 SRG VSS SD0}
    {2 SRG VDD SD1} {1 SRG VSS SD1}
    {2 SRG VDD SD2} {1 SRG VSS SD2}
    {3 DONE_N VDD ns3} {1 DONE_N SAE VSS}
    {3 WLC ns3 SAE} {1 WLC VSS SAE}
    {3 WLC SAE ns3} {}
    {3 DONE_N ns3 VDD} {}
}
set row(2) {
    {1.75 STARTB DC VDD} {0.625 STARTB DC nc1}
    {0.5 VDD VDD DC} {0.625 VDD nc1 VSS}
    {1.75 STARTB DC VDD} {}
    {2 DC CL1 nc2} {1.5 DC CL1 VSS}
    {2 VSS nc2 VDD} {1.5 VSS VSS CL1}
    {0.42 DC VDD CL2} {0.42 DC CL2 nc3}
    {0.42 VDD CL2 VDD} {0.42 VDD nc3 VSS}
    {0.75 DC CN nc4} {0.82 DC CN VSS}
    {0.75 VSS nc4 VDD} {0.82 VSS VSS CN}
    {2.5 CN VDD CRG} {}
    {2.5 CN CRG VDD} {1.5 CN CRG nc5}
    {1 VDD VDD CRG} {1.5 VDD nc5 VSS}
    {2 CRG VDD WDC} {1 CRG VSS WDC}
    {2 CRG VDD CD0} {1 CRG VSS CD0}
    {2 CRG VDD CD1} {1 CRG VSS CD1}
    {2 CRG VDD CD2} {1 CRG VSS CD2}
}
# replica line drivers: nand of the replica enable and the line enable, driver, three dummy loads
proc gbgroup {en rwe gb ng rl gd} {
    set c [list \
        [list 1 $rwe VDD $gb] [list 1.5 $rwe VSS $ng] \
        [list 2 $en $gb VDD] [list 1.5 $en $ng $gb] \
        [list 2 $en VDD $gb] {} \
        [list 2 $gb VDD $rl] [list 1 $gb VSS $rl]]
    foreach d $gd { lappend c [list 2 $gb VDD $d] [list 1 $gb VSS $d] }
    return $c
}
foreach k {0 1 2 3 4 5 6} {
    set rwe [expr {$k < 4 ? "RWE0" : "RWE1"}]
    set row(L$k) [gbgroup EN$k $rwe GB$k ng$k RL$k [list GD${k}_0 GD${k}_1 GD${k}_2]]
}
# a dummy nand on RWE1, so that both replica enables drive four nands
set row(L6) [list {2 VSS VDD GBX} {} {2 VSS GBX VDD} {1.5 VSS GBX ngx} \
    {1 RWE1 VDD GBX} {1.5 RWE1 ngx VSS} {*}$row(L6)]

# tracks: metal3, one net a track, numbered up from the row's first track
set track(1) {RBL 0 DONE 1 RWE0 0 RWE1 2 WLC 2 STARTB 3 DONE_N 4 PRE_N 5 START 0 PRE1 1 nd1 6 nr0 4
    nr1 4 SNR 0 SRG 1 ns2 3 ns3 0 SAE 1}
set track(2) {STARTB 0 DC 1 CL1 0 CL2 0 CN 0 CRG 0}
foreach k {0 1 2 3} { set track(L$k) [list GB$k 0 RL$k 0 EN$k 1 RWE0 2] }
foreach k {4 5} { set track(L$k) [list GB$k 0 RL$k 0 EN$k 1 RWE1 2] }
set track(L6) {GB6 0 RL6 0 EN6 1 RWE1 2 GBX 3}

# row geometry from the row base: vss rail, nfet tops, pfet bottoms, first track; the vdd rail
# is the row's own (the line drivers' rails are 1 um lower, so a row fits a 7.2 um line segment)
set pitch 1.4
set yn 2.3
set yp 3.5
set ytr 4.2
set trp 0.7

# a row: rails with taps, wells, columns; pins are collected for the tracks
proc row_draw {r y0 x0 yvdd} {
    global row pitch yn yp pins rowat
    set rowat($r) [list $y0 $yvdd]
    set ncol [expr {[llength $row($r)]/2}]
    set xl [expr {$x0-0.9}]
    set xr [expr {$x0+($ncol-1)*$pitch+0.9}]
    set yv [expr {$y0+$yvdd}]
    # vss rail over a substrate tap, vdd rail over a well tap
    R metal1 $xl $y0 $xr [expr {$y0+0.48}]
    R psd $xl [expr {$y0+0.07}] $xr [expr {$y0+0.41}]
    R locali $xl [expr {$y0+0.155}] $xr [expr {$y0+0.325}]
    R nwell [expr {$xl-0.2}] [expr {$y0+$yp-0.52}] [expr {$xr+0.2}] [expr {$yv+0.62}]
    R metal1 $xl $yv $xr [expr {$yv+0.48}]
    R nsd $xl [expr {$yv+0.07}] $xr [expr {$yv+0.41}]
    R locali $xl [expr {$yv+0.155}] $xr [expr {$yv+0.325}]
    for {set x [expr {$xl+0.3}]} {$x < $xr-0.3} {set x [expr {$x+0.7}]} {
        R psc $x [expr {$y0+0.155}] [expr {$x+0.17}] [expr {$y0+0.325}]
        R mcon $x [expr {$y0+0.155}] [expr {$x+0.17}] [expr {$y0+0.325}]
        R nsc $x [expr {$yv+0.155}] [expr {$x+0.17}] [expr {$yv+0.325}]
        R mcon $x [expr {$yv+0.155}] [expr {$x+0.17}] [expr {$yv+0.325}]
    }
    set yN [expr {$y0+$yn}]
    set yP [expr {$y0+$yp}]
    set jy [expr {$yN+0.6}]
    set i 0
    set last {}
    foreach {p n} $row($r) {
        set x [expr {$x0+$i*$pitch}]
        incr i
        # this column's nets at its edges: gate, p left, p right, n left, n right
        set here [list {} {} {} {} {}]
        set gates {}
        if {$p ne {}} {
            lassign $p w g sl sr
            dev pfet_01v8 $w 0.15 $x [expr {$yP+$w/2.0-0.18}] topc 0 botc 1
            foreach s [list $sl $sr] dx {-0.22 0.22} k {1 2} {
                if {$s eq "VDD"} {
                    R metal1 [expr {$x+$dx-0.115}] [expr {$yP+$w-0.05}] [expr {$x+$dx+0.115}] [expr {$yv+0.1}]
                } else {
                    lset here $k $s
                    pin $r $s [expr {$x+$dx}] [expr {$yP+0.21}] $i
                }
            }
            lappend gates $g
        }
        if {$n ne {}} {
            lassign $n w g sl sr
            dev nfet_01v8 $w 0.15 $x [expr {$yN-$w/2.0+0.155}] topc 1 botc 0
            foreach s [list $sl $sr] dx {-0.22 0.22} k {3 4} {
                if {$s eq "VSS"} {
                    R metal1 [expr {$x+$dx-0.115}] [expr {$y0+0.4}] [expr {$x+$dx+0.115}] [expr {$yN-$w+0.05}]
                } else {
                    lset here $k $s
                    pin $r $s [expr {$x+$dx}] [expr {$yN-0.21}] $i
                }
            }
            lappend gates $g
        }
        if {[llength [lsort -unique $gates]] != 1} { error "column $r/$i: gates $gates" }
        set g [lindex $gates 0]
        lset here 0 $g
        # gate: pfet pad down, nfet pad up, jog west to the gate pin
        set gb [expr {$n ne {} ? $yN+0.16 : $jy-0.16}]
        set gt [expr {$p ne {} ? $yP-0.205 : $jy+0.16}]
        R metal1 [expr {$x-0.145}] $gb [expr {$x+0.145}] $gt
        R metal1 [expr {$x-0.82}] [expr {$jy-0.16}] [expr {$x+0.145}] [expr {$jy+0.16}]
        if {$last ne {} && [lindex $last 0] eq $g} {
            # same gate as the last column: one jog
            R metal1 [expr {$x-1.4}] [expr {$jy-0.16}] [expr {$x-0.8}] [expr {$jy+0.16}]
        } elseif {$g eq "VDD"} {
            v1 [expr {$x-0.66}] $jy
            v1 [expr {$x-0.66}] [expr {$yv+0.24}]
            R metal2 [expr {$x-0.81}] $jy [expr {$x-0.51}] [expr {$yv+0.24}]
        } elseif {$g eq "VSS"} {
            v1 [expr {$x-0.66}] $jy
            v1 [expr {$x-0.66}] [expr {$y0+0.24}]
            R metal2 [expr {$x-0.81}] [expr {$y0+0.24}] [expr {$x-0.51}] $jy
        } else {
            pin $r $g [expr {$x-0.66}] $jy $i
        }
        # drains shared with the last column, p or n: a metal1 bar
        if {$last ne {}} {
            foreach kr {2 4} kl {1 3} yb [list [expr {$yP+0.21}] [expr {$yN-0.21}]] {
                set s [lindex $here $kl]
                if {$s ne {} && $s eq [lindex $last $kr]} {
                    R metal1 [expr {$x-1.4+0.22-0.115}] [expr {$yb-0.16}] [expr {$x-0.22+0.115}] [expr {$yb+0.16}]
                    joinpins $r $s [expr {$x-1.4+0.22}] [expr {$x-0.22}] $yb
                }
            }
        }
        set last $here
    }
    return [list $xl $xr]
}

# a pin: via1 on its metal1; pins joined in metal1 or on one column share a group
proc pin {r net x y i} {
    global pins
    v1 $x $y
    lappend pins($r,$net) [list $x $y]
}
proc joinpins {r net xa xb y} {
    global links
    lappend links($r,$net) [list $xa $xb $y]
}
# groups of a net's pins: joined by a bar, or on one x (a metal2 stub joins those)
proc groups {r net} {
    global pins links
    set ps $pins($r,$net)
    set n [llength $ps]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    proc grouproot {i} { upvar up up; while {$up($i) != $i} { set i $up($i) }; return $i }
    set pairs {}
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $ps $i] xi yi
            lassign [lindex $ps $j] xj yj
            set same [expr {abs($xi-$xj) < 0.01}]
            if {!$same && [info exists links($r,$net)]} {
                foreach l $links($r,$net) {
                    lassign $l xa xb yb
                    if {abs($yi-$yb) < 0.01 && abs($yj-$yb) < 0.01 &&
                        ((abs($xi-$xa) < 0.01 && abs($xj-$xb) < 0.01) ||
                         (abs($xi-$xb) < 0.01 && abs($xj-$xa) < 0.01))} { set same 1 }
                }
            }
            if {$same} { set up([grouproot $i]) [grouproot $j] }
        }
    }
    array set g {}
    for {set i 0} {$i < $n} {incr i} { lappend g([grouproot $i]) [lindex $ps $i] }
    set out {}
    foreach k [array names g] { lappend out $g($k) }
    return $out
}
# metal2 stubs between the pins of a group that share an x
proc stubs {grp} {
    array set byx {}
    foreach p $grp { lassign $p x y; lappend byx([format %.3f $x]) $y }
    foreach x [array names byx] {
        if {[llength $byx($x)] > 1} {
            R metal2 [expr {$x-0.15}] [expr {[tcl::mathfunc::min {*}$byx($x)]-0.16}] \
                [expr {$x+0.15}] [expr {[tcl::mathfunc::max {*}$byx($x)]+0.16}]
        }
    }
}

# floorplan: the detector row at the bottom, the replica column standing on it over the
# detector, each line's driver row west of the column at its segment, the copy chain row east
set y0(1) 0.0
set xc 30.0
set ybot [expr {$y0(1)+9.4}]
set y0(2) $ybot

# replica column: data cells 0.42/1.5 on one diffusion, each contact shared by two cells,
# cell pitch 1.8 (gate 1.5, contact row 0.3) as a rom column; bottom to top, V vss contact,
# R rbl contact, n stack node, else a gate's net
set replica {
    V WLC V WLC V
    RL2 n VDD R VDD n VDD n RL2 V RL2 V RL2 V
    RL0 n VDD R VDD n RL0 V RL0 V RL0 V
    RL3 R RL3 V RL3 V RL3 V
    RL1 V RL1 V RL1 V RL1 R
    RL5 V RL5 R RL5 V RL5 V
    RL4 R RL4 V RL4 R RL4 V
    RL6 R RL6 V RL6 R RL6 V
}
# each line's segment base, where its driver row stands
set y $ybot
array set segbase {}
foreach t $replica {
    if {$t ni {V R n VDD} && ![info exists segbase($t)]} { set segbase($t) $y }
    if {$t in {V R n}} { set y [expr {$y+0.3}] } else { set y [expr {$y+1.5}] }
}

set ext(1) [row_draw 1 $y0(1) 6.0 6.83]
set ext(2) [row_draw 2 $y0(2) [expr {$xc+5.5}] 6.83]
# driver rows end 1.6 um west of the column, the gbx columns stick out west of line 6's row
set xd0 [expr {$xc-2.5-6*$pitch}]
foreach k {0 1 2 3 4 5 6} {
    set x0 [expr {$k == 6 ? $xd0-3*$pitch : $xd0}]
    set y0(L$k) $segbase(RL$k)
    set ext(L$k) [row_draw L$k $y0(L$k) $x0 5.83]
}
set rows {1 2 L2 L0 L3 L1 L5 L4 L6}
set spinerows {1 L2 L0 L3 L1 L5 L4 L6}

# spine: metal2 verticals west of the rows; rails join here
set spine {}
set xsp 4.6
array set xs {}
foreach net [list VDD VSS {*}$spine] { set xs($net) $xsp; set xsp [expr {$xsp-0.7}] }
set xwest [expr {$xsp-0.3}]
# nets that leave a row: west to a port, up on metal4 (lifts), east to a line strap
set west {START EN0 EN1 EN2 EN3 EN4 EN5 EN6}
set xl4(RWE0) [expr {$xd0-0.66}]
set xl4(RWE1) [expr {$xd0-1.66}]
set xl4(RBL) $xc
set xl4(WLC) [expr {$xc-1.0}]
set xl4(STARTB) [expr {$xc+6.0}]
set east {RL0 RL1 RL2 RL3 RL4 RL5 RL6}

# tracks and stubs
array set liftys {}
foreach r $rows {
    lassign $rowat($r) ry0 ryv
    foreach key [array names pins $r,*] {
        set net [lindex [split $key ,] 1]
        set grps [groups $r $net]
        set has [expr {[lsearch -exact $track($r) $net] >= 0 && [lsearch -exact $track($r) $net] % 2 == 0}]
        if {!$has} {
            if {[llength $grps] > 1} {
                set xs1 {}
                foreach p $pins($key) { lappend xs1 [format %.2f [lindex $p 0]] }
                error "net $net in row $r has [llength $grps] groups and no track: $xs1"
            }
            stubs [lindex $grps 0]
            lassign [lindex [lsort -real -index 1 [lindex $grps 0]] end] sx sy
            set stub($net) [list $sx $sy]
        }
    }
    foreach {net k} $track($r) {
        set ty [expr {$ry0+$ytr+$k*$trp}]
        set xs0 1e9; set xs1 -1e9
        foreach grp [groups $r $net] {
            stubs $grp
            # the group's top pin rises to the track
            lassign [lindex [lsort -real -index 1 $grp] end] x y
            foreach key2 [array names pins $r,*] {
                if {$key2 eq "$r,$net"} continue
                foreach p $pins($key2) {
                    if {abs([lindex $p 0]-$x) < 0.31 && [lindex $p 1] > $y} { error "row $r: $net rises through $key2" }
                }
            }
            R metal2 [expr {$x-0.15}] [expr {$y-0.16}] [expr {$x+0.15}] [expr {$ty+0.185}]
            v2 $x $ty
            foreach p $grp { set xs0 [expr {min($xs0,[lindex $p 0])}]; set xs1 [expr {max($xs1,[lindex $p 0])}] }
        }
        if {$net in $spine} { v2 $xs($net) $ty; set xs0 [expr {min($xs0,$xs($net))}] }
        if {$net in $west} { set xs0 $xwest }
        if {[info exists xl4($net)]} {
            set xs0 [expr {min($xs0,$xl4($net))}]; set xs1 [expr {max($xs1,$xl4($net))}]
            lappend liftys($net) $ty
        }
        if {$net in $east} {
            set xs1 [expr {$xc-1.0}]
            v2 $xs1 $ty
            v1 $xs1 $ty
        }
        # a short track keeps the metal3 area
        if {$xs1-$xs0 < 0.4} { set xs0 [expr {($xs0+$xs1)/2-0.2}]; set xs1 [expr {$xs0+0.4}] }
        # a track's neighbours on its level keep the metal3 spacing
        if {[info exists used($r,$k)]} {
            foreach u $used($r,$k) {
                lassign $u un ua ub
                if {$xs0 < $ub+0.7 && $xs1 > $ua-0.7} { error "row $r track $k: $net over $un" }
            }
        }
        lappend used($r,$k) [list $net $xs0 $xs1]
        R metal3 [expr {$xs0-0.17}] [expr {$ty-0.17}] [expr {$xs1+0.17}] [expr {$ty+0.17}]
        set tr($r,$net) $ty
        set trx($r,$net) $xs0
    }
}

# spine verticals, rails joined to the vdd and vss verticals
foreach net [list VDD VSS {*}$spine] {
    set ys {}
    foreach r $spinerows {
        lassign $rowat($r) ry0 ryv
        if {[info exists tr($r,$net)]} { lappend ys $tr($r,$net) }
        if {$net eq "VDD"} { lappend ys [expr {$ry0+$ryv+0.24}] }
        if {$net eq "VSS"} { lappend ys [expr {$ry0+0.24}] }
    }
    set x $xs($net)
    R metal2 [expr {$x-0.15}] [expr {[tcl::mathfunc::min {*}$ys]-0.185}] [expr {$x+0.15}] [expr {[tcl::mathfunc::max {*}$ys]+0.185}]
}
foreach r $spinerows {
    lassign $ext($r) xl xr
    lassign $rowat($r) ry0 ryv
    R metal1 [expr {$xs(VDD)-0.15}] [expr {$ry0+$ryv}] $xl [expr {$ry0+$ryv+0.48}]
    v1 $xs(VDD) [expr {$ry0+$ryv+0.24}]
    R metal1 [expr {$xs(VSS)-0.15}] $ry0 $xl [expr {$ry0+0.48}]
    v1 $xs(VSS) [expr {$ry0+0.24}]
}

set xvss [expr {$xc+1.1}]
set xvdd [expr {$xc+1.85}]
set xtap [expr {$xc+2.57}]
set y $ybot
array set gy {}
foreach t $replica {
    if {$t in {V R n}} {
        set yc [expr {$y+0.15}]
        if {$t eq "V"} {
            # vss contact: li under the rbl line to the vss strap and the substrate tap
            R ndc [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
            R locali [expr {$xc-0.165}] [expr {$yc-0.085}] [expr {$xtap+0.165}] [expr {$yc+0.085}]
            R mcon [expr {$xvss-0.085}] [expr {$yc-0.085}] [expr {$xvss+0.085}] [expr {$yc+0.085}]
            R psc [expr {$xtap-0.085}] [expr {$yc-0.085}] [expr {$xtap+0.085}] [expr {$yc+0.085}]
        } elseif {$t eq "R"} {
            R ndc [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
            R locali [expr {$xc-0.165}] [expr {$yc-0.085}] [expr {$xc+0.165}] [expr {$yc+0.085}]
            R mcon [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
        }
        set y [expr {$y+0.3}]
    } else {
        set yc [expr {$y+0.75}]
        if {$t eq "VDD"} {
            # always-on upper cell of a stack: gate to the vdd strap, east
            R poly [expr {$xc-0.34}] $y [expr {$xvdd+0.2}] [expr {$y+1.5}]
            R pc [expr {$xvdd-0.085}] [expr {$yc-0.085}] [expr {$xvdd+0.085}] [expr {$yc+0.085}]
            R locali [expr {$xvdd-0.165}] [expr {$yc-0.085}] [expr {$xvdd+0.165}] [expr {$yc+0.085}]
            R mcon [expr {$xvdd-0.085}] [expr {$yc-0.085}] [expr {$xvdd+0.085}] [expr {$yc+0.085}]
        } else {
            # replica or load cell: gate contact west, on its line's strap
            R poly [expr {$xc-1.25}] $y [expr {$xc+0.34}] [expr {$y+1.5}]
            R pc [expr {$xc-1.085}] [expr {$yc-0.085}] [expr {$xc-0.915}] [expr {$yc+0.085}]
            R locali [expr {$xc-1.165}] [expr {$yc-0.085}] [expr {$xc-0.835}] [expr {$yc+0.085}]
            R mcon [expr {$xc-1.085}] [expr {$yc-0.085}] [expr {$xc-0.915}] [expr {$yc+0.085}]
            lappend gy($t) $yc
        }
        set y [expr {$y+1.5}]
    }
}
set ytop $y
R ndiff [expr {$xc-0.21}] [expr {$ybot-0.05}] [expr {$xc+0.21}] [expr {$ytop+0.05}]
R psd [expr {$xtap-0.21}] [expr {$ybot-0.1}] [expr {$xtap+0.21}] [expr {$ytop+0.1}]
# rbl line, vss and vdd straps the column's height; the vdd strap stands on the detector
# row's vdd rail, and each driver row's rails reach both straps on metal2
R metal1 [expr {$xc-0.15}] $ybot [expr {$xc+0.15}] $ytop
R metal1 [expr {$xvss-0.15}] $ybot [expr {$xvss+0.15}] $ytop
R metal1 [expr {$xvdd-0.15}] [expr {$y0(1)+6.83}] [expr {$xvdd+0.15}] $ytop
foreach k {0 1 2 3 4 5 6} {
    set xr [lindex $ext(L$k) 1]
    set ys [expr {$y0(L$k)+0.24}]
    set yd [expr {$y0(L$k)+5.83+0.24}]
    v1 [expr {$xr-0.2}] $ys
    v1 $xvss $ys
    R metal2 [expr {$xr-0.35}] [expr {$ys-0.16}] [expr {$xvss+0.15}] [expr {$ys+0.16}]
    v1 [expr {$xr-0.2}] $yd
    v1 $xvdd $yd
    R metal2 [expr {$xr-0.35}] [expr {$yd-0.16}] [expr {$xvdd+0.15}] [expr {$yd+0.16}]
}
# the copy chain row's rails reach the straps on metal2
set xl2 [expr {[lindex $ext(2) 0]+0.2}]
foreach yb [list [expr {$y0(2)+0.24}] [expr {$y0(2)+6.83+0.24}]] xs2 [list $xvss $xvdd] {
    v1 $xs2 $yb
    v1 $xl2 $yb
    R metal2 [expr {$xs2-0.15}] [expr {$yb-0.16}] [expr {$xl2+0.15}] [expr {$yb+0.16}]
}
# each line's strap on its gate contacts; a driver's track lands on it (above)
foreach net [list WLC {*}$east] {
    set ys $gy($net)
    R metal1 [expr {$xc-1.15}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {$xc-0.85}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
}
# lifts: rbl and the wordline copy from the detector row up to the column's foot, the replica
# enables from the detector row up the driver rows
proc land {x y} {
    v1 $x $y
    v2 $x $y
    R metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}
set yr [expr {$ybot+0.15}]
land $xc $yr
lift $xc [list {*}$liftys(RBL) $yr]
set yw [tcl::mathfunc::min {*}$gy(WLC)]
land [expr {$xc-1.0}] $yw
lift [expr {$xc-1.0}] [list {*}$liftys(WLC) $yw]
lift $xl4(RWE0) $liftys(RWE0)
lift $xl4(RWE1) $liftys(RWE1)
lift $xl4(STARTB) $liftys(STARTB)

# rbl capacitor, kit mim: top plate to rbl on metal4, bottom plate to the vss strap on metal3
set ym [expr {$ybot+18.8}]
set xm [expr {$xc+3.9}]
# 1.2 um square: rbl carries its own wire, about 20 fF, in place of most of the plate
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 1.2 l 1.2]
load rom_timing
box values [expr {round($xm*200)}] [expr {round($ym*200)}] [expr {round($xm*200)}] [expr {round($ym*200)}]
getcell $cap child 0 0
R metal4 [expr {$xc-0.2}] [expr {$ym-0.3}] [expr {$xm-0.9}] [expr {$ym+0.3}]
R via3 [expr {$xc-0.16}] [expr {$ym-0.16}] [expr {$xc+0.16}] [expr {$ym+0.16}]
R metal3 [expr {$xc-0.25}] [expr {$ym-0.25}] [expr {$xc+0.25}] [expr {$ym+0.25}]
v2 $xc $ym
v1 $xc $ym
R metal3 [expr {$xvss-0.2}] [expr {$ym-1.4}] [expr {$xm-1.4}] [expr {$ym+1.4}]
v2 $xvss $ym
v1 $xvss $ym

# ports, labelled on metal in the top cell
proc portlabel {name layer x y} {
    box values [expr {round($x*200)}] [expr {round($y*200)}] [expr {round($x*200)}] [expr {round($y*200)}]
    label $name c $layer
    port make
}
foreach {net r} {START 1 EN0 L0 EN1 L1 EN2 L2 EN3 L3 EN4 L4 EN5 L5 EN6 L6 PRE_N 1 DONE 1 SAE 1 RBL 1} {
    portlabel $net metal3 $trx($r,$net) $tr($r,$net)
}
portlabel WDC metal2 {*}$stub(WDC)
# inner nets that the benches probe, labelled so that they keep their names in the extraction
foreach {net r} {STARTB 1 RWE0 1 DC 2 RL0 L0 RL1 L1 RL2 L2 RL3 L3 RL4 L4} {
    box values [expr {round($trx($r,$net)*200)}] [expr {round($tr($r,$net)*200)}] \
        [expr {round($trx($r,$net)*200)}] [expr {round($tr($r,$net)*200)}]
    label $net c metal3
}
portlabel VDD metal1 [lindex $ext(1) 0] [expr {$y0(1)+6.83+0.24}]
portlabel VSS metal1 [lindex $ext(1) 0] [expr {$y0(1)+0.24}]

gds write rom_timing.gds
quit -noprompt
