load rom_sa
units microns
set devs [dict create]

# device from the kit's generator, origin at its gate centre, gate pads on both sides
# (nf > 1 is used only at l >= 0.5, where the generator does not alternate the pads)
proc dev {name type x y w l nf {orient 0}} {
    global devs
    set u [units]
    units internal
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 \
        topc 1 botc 1 viasrc 100 viadrn 100 viagate 0]
    units {*}$u
    load rom_sa
    getcell $c $orient child 0 0 parent $x $y
    identify $name
    dict set devs $name [list $type $x $y $w $l $nf $orient]
}

# contact k and gate k of a device, gate pad centre on side t or b
proc cx {name k} {
    global devs
    lassign [dict get $devs $name] type x y w l nf orient
    set d [expr {($k - $nf / 2.0) * ($l + 0.29)}]
    if {$orient eq "h"} {set d [expr {-$d}]}
    return [expr {$x + $d}]
}
proc gx {name k} {
    return [expr {([cx $name $k] + [cx $name [expr {$k + 1}]]) / 2.0}]
}
proc gy {name side} {
    global devs
    lassign [dict get $devs $name] type x y w l nf orient
    set d [expr {$w / 2.0 + ($type eq "nfet_01v8" ? 0.275 : 0.32)}]
    return [expr {$side eq "t" ? $y + $d : $y - $d}]
}
proc cy {name} {
    global devs
    return [lindex [dict get $devs $name] 2]
}

proc r {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
proc hw {layer x1 x2 y w} {r $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vw {layer x y1 y2 w} {r $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
proc sq {layer x y s} {r $layer [expr {$x - $s / 2.0}] [expr {$y - $s / 2.0}] [expr {$x + $s / 2.0}] [expr {$y + $s / 2.0}]}

# vias with their metal pads
proc mc {x y} {sq li $x $y 0.17; sq mcon $x $y 0.17; sq m1 $x $y 0.29}
proc v1 {x y} {r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    sq via1 $x $y 0.26}
proc v2 {x y} {sq m2 $x $y 0.37; sq m3 $x $y 0.33; sq via2 $x $y 0.28}
proc li2m3 {x y} {mc $x $y; v1 $x $y; v2 $x $y}

proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    port make
}

# input pair: two rows of six fingers, w 1.0 l 1.0, dummies at the ends
# row 1 reads D A A B B D and row 2 D B B A A D (A = SL, B = RL): a cross quad, mirrored about x = 0
# four fingers a side merge to the schematic's 4.0/1.0; fingers of 1.0 pass the model's bin check
set y1 2.4
set y2 0.0
dev XP1 nfet_01v8 0 $y1 1.0 1.0 6
dev XP2 nfet_01v8 0 $y2 1.0 1.0 6

# gate strips: row 1 on its top pads, row 2 on its top pads in the channel
foreach {row y} [list XP1 [gy XP1 t] XP2 [gy XP2 t]] {
    hw li [expr {[gx $row 1] - 0.5}] [expr {[gx $row 2] + 0.5}] $y 0.17
    hw li [expr {[gx $row 3] - 0.5}] [expr {[gx $row 4] + 0.5}] $y 0.17
}

# tail: contacts 0 1 3 5 6 of both rows on m1 straps, joined by a bus below row 2; row 1's
# contact 3 by a bar over row 1, which leaves the channel's middle to dp and dn
set ytail -1.4
set ybar 3.6
foreach k {0 6} {
    vw m1 [cx XP1 $k] $ytail [expr {[gy XP1 t] + 0.145}] 0.23
}
foreach k {1 5} {
    vw m1 [cx XP1 $k] $ytail [expr {$ybar + 0.115}] 0.23
}
vw m1 0 $ytail 0.5 0.23
vw m1 0 [expr {$y1 - 0.5}] [expr {$ybar + 0.115}] 0.23
hw m1 [expr {[cx XP1 1] - 0.115}] [expr {[cx XP1 5] + 0.115}] $ybar 0.23
hw m1 [expr {[cx XP1 0] - 0.115}] [expr {[cx XP1 6] + 0.115}] $ytail 0.3

# dummies tied to the tail: gate, source and drain on one net
foreach {row side} {XP1 t XP2 b} {
    foreach {k a b} {0 0 1 5 5 6} {
        set y [gy $row $side]
        mc [gx $row $k] $y
        hw m1 [expr {[cx $row $a] - 0.115}] [expr {[cx $row $b] + 0.115}] $y 0.29
    }
}

# dp and dn cross in the channel as mirror images: upper track (m2) on the side of their row-1
# contact, lower track (m1) on the other, joined by a z at x = 0, dp's on m2 over dn's on m1.
# Tracks at two heights across the whole width put 0.1 fF more on dp than on dn: +1.1 mV of offset.
set ta 1.6
set tm 1.2
set tb 0.8
set xz 0.3
# dp: row 1 contact 2 down to ta, m2 to the z, m1 on to row 2 contact 4
vw m1 [cx XP1 2] $ta [expr {$y1 - 0.5}] 0.23
v1 [cx XP1 2] $ta
hw m2 [cx XP1 2] [expr {-$xz}] $ta 0.2
vw m2 [expr {-$xz}] [expr {$tm - 0.1}] $ta 0.2
hw m2 [expr {-$xz}] $xz $tm 0.2
vw m2 $xz $tb [expr {$tm + 0.1}] 0.2
v1 $xz $tb
hw m1 $xz [cx XP2 4] $tb 0.14
vw m1 [cx XP2 4] 0.5 [expr {$tb + 0.07}] 0.23
# dn: the mirror, with its z on m1
vw m1 [cx XP1 4] $ta [expr {$y1 - 0.5}] 0.23
v1 [cx XP1 4] $ta
hw m2 $xz [cx XP1 4] $ta 0.2
v1 $xz $ta
vw m1 $xz [expr {$tm - 0.07}] $ta 0.14
hw m1 [expr {-$xz}] $xz $tm 0.14
vw m1 [expr {-$xz}] [expr {$tb - 0.07}] [expr {$tm + 0.07}] 0.14
hw m1 [cx XP2 2] [expr {-$xz}] $tb 0.14
vw m1 [cx XP2 2] 0.5 [expr {$tb + 0.07}] 0.23

# sl and rl: m3 from the top edge to row 1, two m2 tracks above row 1 as in the channel, m3 down
# to row 2; sl crosses by an m2 z under rl's m3 step at x = 0
set ytop 5.2
set sa 5.0
set sm 4.55
set sb 4.1
set xa [gx XP1 2]
set xb [gx XP1 4]
set yg1 [gy XP1 t]
set yg2 [gy XP2 t]
set xc 0.45
# sl
vw m3 $xa $yg1 $ytop 0.3
li2m3 $xa $yg1
v2 $xa $sa
hw m2 $xa [expr {-$xc}] $sa 0.2
vw m2 [expr {-$xc}] [expr {$sm - 0.1}] $sa 0.2
hw m2 [expr {-$xc}] $xc $sm 0.2
vw m2 $xc $sb [expr {$sm + 0.1}] 0.2
hw m2 $xc $xb $sb 0.2
v2 $xb $sb
vw m3 $xb $yg2 $sb 0.3
li2m3 $xb $yg2
# rl
vw m3 [expr {-$xa}] $yg1 $ytop 0.3
li2m3 [expr {-$xa}] $yg1
v2 [expr {-$xa}] $sa
hw m2 0 [expr {-$xa}] $sa 0.2
v2 0 $sa
vw m3 0 $sb $sa 0.3
v2 0 $sb
hw m2 [expr {-$xb}] 0 $sb 0.2
v2 [expr {-$xb}] $sb
vw m3 [expr {-$xb}] $yg2 $sb 0.3
li2m3 [expr {-$xb}] $yg2

pin SL m3 [expr {$xa - 0.15}] [expr {$ytop - 0.3}] [expr {$xa + 0.15}] $ytop
pin RL m3 [expr {-$xa - 0.15}] [expr {$ytop - 0.3}] [expr {-$xa + 0.15}] $ytop

# tail device: nf 1, its gate tapped beside the tail contact
set y0 -2.3
dev XT nfet_01v8 0 $y0 1.0 0.15 1  ;# tail 1.0/0.15
vw m1 [cx XT 0] [expr {$y0 + 0.5}] [expr {$ytail - 0.15}] 0.23
r li [expr {[gx XT 0] + 0.165}] [expr {[gy XT b] - 0.085}] -0.585 [expr {[gy XT b] + 0.085}]
vw li -0.5 -3.35 [expr {[gy XT b] + 0.085}] 0.17
mc -0.5 -3.35
v1 -0.5 -3.35
hw m2 -0.6 0.1 -3.35 0.2

# ground rail with its substrate taps, and the sae line across the cell
set xe 5.15
proc rail {y tap} {
    global xe
    hw m1 -$xe $xe $y 0.4
    hw [expr {$tap eq "p" ? "psd" : "nsd"}] [expr {-$xe + 0.3}] [expr {$xe - 0.3}] $y 0.41
    hw [expr {$tap eq "p" ? "psc" : "nsc"}] [expr {-$xe + 0.45}] [expr {$xe - 0.45}] $y 0.17
    hw li [expr {-$xe + 0.37}] [expr {$xe - 0.37}] $y 0.33
    hw mcon [expr {-$xe + 0.45}] [expr {$xe - 0.45}] $y 0.17
}
set yvss1 -4.0
rail $yvss1 p
vw m1 [cx XT 1] $yvss1 [expr {$y0 - 0.5}] 0.23
v2 0 -3.35
hw m3 -$xe $xe -3.35 0.3

# cross-coupled nmos, two fingers of 1.5 each, sources on dp and dn
set y3 -5.6
dev XN1 nfet_01v8 -2.6 $y3 1.5 0.5 2  ;# cross nmos 3.0/0.5 a side
dev XN2 nfet_01v8 2.6 $y3 1.5 0.5 2 h
foreach {d s} {XN1 -1 XN2 1} {
    set xs [expr {$s * 1.29}]
    vw m2 $xs $ta $y3 0.2
    hw m2 $xs [cx $d 0] $y3 0.2
    v1 [cx $d 0] $y3
    v1 [cx $d 2] $y3
    # gates joined below the device, tapped outside its outer source
    r li [expr {$s * 3.685}] [expr {[gy $d b] - 0.085}] [expr {[gx $d 1] - $s * 0.25}] [expr {[gy $d b] + 0.085}]
}

# pull-ups and resets in one well, mirrored
set yp -9.1
dev XP5 pfet_01v8 -2.895 $yp 1.0 0.3 1  ;# cross pmos 1.0/0.3
dev XP6 pfet_01v8 2.895 $yp 1.0 0.3 1 h
dev XP7 pfet_01v8 -1.8 $yp 0.42 0.15 1  ;# resets 0.42/0.15
dev XP8 pfet_01v8 1.8 $yp 0.42 0.15 1 h
dev XP9 pfet_01v8 -0.8 $yp 0.42 0.15 1
dev XP10 pfet_01v8 0.8 $yp 0.42 0.15 1 h
set ya -7.1
set yb -7.75
foreach {n p7 p9 s} {XN1 XP7 XP9 -1 XN2 XP8 XP10 1} {
    set p5 [expr {$s < 0 ? "XP5" : "XP6"}]
    # drain strap: cross nmos to pull-up, reset joined at the well
    vw m1 [cx $n 1] [expr {$y3 - 0.75}] [expr {$yp - 0.5}] 0.23
    hw m1 [cx $n 1] [cx $p7 0] $yp 0.2
    # gate tap: li down the outside to the pull-up gate
    vw li [expr {$s * 3.6}] [gy $p5 t] [expr {[gy $n b] + 0.085}] 0.17
    hw li [expr {$s * 3.685}] [expr {[gx $p5 0] - $s * 0.165}] [gy $p5 t] 0.17
    # reset of dp or dn
    hw m2 [expr {$s * 1.29}] [cx $p9 0] $yp 0.32
    vw m2 [expr {$s * 1.29}] $y3 $yp 0.2
    v1 [cx $p9 0] $yp
}
# outp and outn cross on m3 between the nmos and the well
li2m3 -3.6 $ya
v1 2.6 $ya
v2 2.6 $ya
hw m3 -3.6 2.6 $ya 0.3
v1 -2.6 $yb
v2 -2.6 $yb
li2m3 3.6 $yb
hw m3 -2.6 3.6 $yb 0.3
# sae on the reset gates
hw li [expr {[gx XP7 0] - 0.165}] [expr {[gx XP8 0] + 0.165}] [gy XP7 b] 0.17
mc 0 [gy XP7 b]
v1 0 [gy XP7 b]
vw m2 0 [gy XP7 b] -3.35 0.2

# supply rail, sources of the well
set yvdd -10.6
rail $yvdd n
foreach d {XP5 XP7 XP9} {vw m1 [cx $d [expr {$d eq "XP5" ? 0 : 1}]] $yvdd [expr {$yp - 0.2}] 0.23}
foreach d {XP6 XP8 XP10} {vw m1 [cx $d [expr {$d eq "XP6" ? 0 : 1}]] $yvdd [expr {$yp - 0.2}] 0.23}

# output: inverters at the ends, nor latch between them, one column a gate
# sizes as in the schematic: inverter p 2.5, pull-ups on rn and sn 2.5 (equal loads), pull-downs 1.0
# p row centred to keep the stacks' top pads under their internal nodes' straps
set yp2 -13.05
set yn2 -16.1
set cols {-4.0 -2.4 -0.8 0.8 2.4 4.0}
foreach {p n wp wn} {XP13 XN14 2.5 0.42 XP15 XN17 2.5 1.0 XP16 XN18 2.5 0.42 XP20 XN22 0.42 0.42 XP19 XN21 2.5 1.0 XP11 XN12 2.5 0.42} x $cols {
    dev $p pfet_01v8 $x $yp2 $wp 0.15 1
    dev $n nfet_01v8 $x $yn2 $wn 0.15 1
    vw li $x [gy $n t] [gy $p b] 0.17
}
# supplies: p sources to the rail above, n sources to the rail below
set yvss2 -17.7
rail $yvss2 p
foreach {d k} {XP13 0 XP15 0 XP19 1 XP11 1} {vw m1 [cx $d $k] $yvdd [cy $d] 0.23}
foreach {d k} {XN14 0 XN17 0 XN18 1 XN22 0 XN21 1 XN12 1} {vw m1 [cx $d $k] $yvss2 [cy $d] 0.23}
set ym -15.05
# rn and sn: straight straps, then to the next gate column
foreach {p n g} {XP13 XN14 XP15 XP11 XN12 XP19} {
    set k [expr {$p eq "XP13" ? 1 : 0}]
    vw m1 [cx $p $k] [cy $n] [cy $p] 0.23
    hw m1 [cx $p $k] [gx $g 0] $ym 0.23
    mc [gx $g 0] $ym
}
# internal nodes of the series pull-ups
set yx -11.1
hw m1 [expr {[cx XP15 1] - 0.115}] [expr {[cx XP16 0] + 0.115}] $yx 0.14
vw m1 [cx XP15 1] $yx [cy XP15] 0.23
vw m1 [cx XP16 0] $yx [cy XP16] 0.23
hw m1 [expr {[cx XP20 1] - 0.115}] [expr {[cx XP19 0] + 0.115}] $yx 0.14
vw m1 [cx XP20 1] $yx [cy XP20] 0.23
vw m1 [cx XP19 0] $yx [cy XP19] 0.23
# dout: p drain down, jog, n drains joined below the row
set yj -17.05
vw m1 [cx XP16 1] $ym [cy XP16] 0.23
hw m1 [cx XP16 1] [cx XN18 0] $ym 0.23
vw m1 [cx XN18 0] $ym [cy XN18] 0.23
foreach d {XN17 XN18} {vw m1 [cx $d [expr {$d eq "XN17" ? 1 : 0}]] $yj [cy $d] 0.23}
hw m1 [expr {[cx XN17 1] - 0.115}] [expr {[cx XN18 0] + 0.115}] $yj 0.14
# qb: the same on the right
vw m1 [cx XP20 0] $ym [cy XP20] 0.23
hw m1 [cx XP20 0] [cx XN22 1] $ym 0.23
vw m1 [cx XN22 1] $ym [cy XN22] 0.23
foreach d {XN22 XN21} {vw m1 [cx $d [expr {$d eq "XN22" ? 1 : 0}]] $yj [cy $d] 0.23}
hw m1 [expr {[cx XN22 1] - 0.115}] [expr {[cx XN21 0] + 0.115}] $yj 0.14
# qb to the gate of its nor on the top pad, dout to its nor on the bottom pad
hw li [expr {[gx XP16 0] - 0.165}] -0.3 [gy XP16 t] 0.17
mc -0.3 [gy XP16 t]
hw m1 -0.3 [cx XP20 0] [gy XP16 t] 0.2
vw m1 [cx XP20 0] [gy XP16 t] [cy XP20] 0.23
# dout reaches its gate by li under the ground strap, tapped midway between the sources
v1 [cx XN18 0] $yj
hw m2 [cx XN18 0] 0 $yj 0.2
vw m2 0 $yj [gy XN22 b] 0.2
v1 0 [gy XN22 b]
mc 0 [gy XN22 b]
hw li 0 [gx XN22 0] [gy XN22 b] 0.17
# outp and outn down the sides to the inverters
# (outn's drop runs on up to ya, so that both drops are the same length)
foreach {s yo} [list -1 $ya 1 $yb] {
    hw m2 [expr {$s * 3.6}] [expr {$s * 4.5}] $yo 0.2
    vw m2 [expr {$s * 4.5}] $ym [expr {$ya + 0.1}] 0.2
    v1 [expr {$s * 4.5}] $ym
    mc [expr {$s * 4.5}] $ym
    hw li [expr {$s * 4.5}] [expr {$s * 4.0}] $ym 0.17
}
# the two ground rails joined at both edges
foreach s {-1 1} {
    vw m2 [expr {$s * 5.0}] $yvss2 $yvss1 0.2
    v1 [expr {$s * 5.0}] $yvss1
    v1 [expr {$s * 5.0}] $yvss2
}
# Grounded m3 above and below the outp/outn crossing. Without them the upper line faced the sae
# line and the lower one the well, and the extracted cell's offset moved by -4.4 mV.
foreach y [list [expr {$ya + 0.65}] [expr {$yb - 0.65}]] {
    hw m3 -5.0 5.0 $y 0.3
    v2 -5.0 $y
    v2 5.0 $y
}

# wells: pull-ups and the output pmos in one nwell
r nwell [expr {-$xe}] -14.9 $xe -7.9

set ybot -18.1
pin DOUT m2 [expr {[cx XN18 0] - 0.1}] $ybot [expr {[cx XN18 0] + 0.1}] [expr {$ybot + 0.3}]
vw m2 [cx XN18 0] $ybot $yj 0.2
pin VSS m1 [expr {-$xe}] [expr {$yvss1 - 0.2}] [expr {-$xe + 0.4}] [expr {$yvss1 + 0.2}]
pin VDD m1 [expr {-$xe}] [expr {$yvdd - 0.2}] [expr {-$xe + 0.4}] [expr {$yvdd + 0.2}]
pin SAE m3 [expr {-$xe}] -3.5 [expr {-$xe + 0.4}] -3.2

select top cell
gds write rom_sa
quit -noprompt
