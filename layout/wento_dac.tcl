# wento_dac: common-centroid PMOS mirror array with its nine source switches and pull-downs, drawn from the kit's generators

set out [expr {[info exists env(WENTO_LAYOUT_DIR)] ? $env(WENTO_LAYOUT_DIR) : "build/layout"}]
file mkdir $out

# group sizes (circuits/wento_dac.spice)
set C 15
set R 52
set groups {A 336 M 121 7 128 6 64 R 60 5 32 4 16 3 8 2 4 1 2 0 1}
array set drain_of  {A IOUT M VRP R VRP 7 IOUT 6 IOUT 5 IOUT 4 IOUT 3 IOUT 2 IOUT 1 IOUT 0 IOUT}
array set source_of {A VDD M VDD R SR 7 S7 6 S6 5 S5 4 S4 3 S3 2 S2 1 S1 0 S0}

# the map: point-symmetric pairs dealt by largest deficit along a serpentine, in two zones
proc make_map {C R groups} {
    set nslot [expr {$C*$R}]
    set total 0
    foreach {g n} $groups {incr total $n}
    set cc [expr {($C-1)/2}]
    set rm [expr {$R/2}]
    set map [dict create]
    dict set map $rm,$cc 0
    dict set map [expr {$rm-1}],$cc M
    set need [dict create]
    foreach {g n} $groups {
        if {$g ne "0"} {dict set need $g [expr {($g eq "M" ? $n-1 : $n)/2}]}
    }
    dict set need d [expr {($nslot-$total)/2}]
    # band: the fewest central rows that hold MP and its range segment, topped up with base pairs
    set mr [expr {[dict get $need M] + [dict get $need R]}]
    set nb [expr {($mr + $C) / $C}]
    set band [dict create M [dict get $need M] R [dict get $need R] A [expr {$nb*$C - 1 - $mr}]]
    set outer $need
    dict unset outer M
    dict unset outer R
    dict set outer A [expr {[dict get $need A] - [dict get $band A]}]
    set got [dict create]
    dict for {g n} $need {dict set got $g 0}
    foreach zone {outer band} r0 [list 0 [expr {$rm-$nb}]] r1 [list [expr {$rm-$nb}] $rm] {
        set quota [set $zone]
        set np 0
        dict for {g n} $quota {incr np $n}
        dict for {g n} $quota {dict set got $g 0}
        set k 0
        for {set r $r0} {$r < $r1} {incr r} {
            for {set i 0} {$i < $C} {incr i} {
                set c [expr {$r % 2 ? $C-1-$i : $i}]
                if {[dict exists $map $r,$c]} continue
                set best ""
                set bs -1e9
                dict for {g n} $quota {
                    if {[dict get $got $g] >= $n} continue
                    set s [expr {($k+0.5)*$n/$np - [dict get $got $g]}]
                    if {$s > $bs + 1e-9} {set bs $s; set best $g}
                }
                dict incr got $best
                dict set map $r,$c $best
                dict set map [expr {$R-1-$r}],[expr {$C-1-$c}] $best
                incr k
            }
        }
    }
    return [list $map [expr {$rm-$nb}] [expr {$rm+$nb-1}]]
}
lassign [make_map $C $R $groups] map RB0 RB1
set f [open $out/wento_dac.map w]
for {set r [expr {$R-1}]} {$r >= 0} {incr r -1} {
    set s ""
    for {set c 0} {$c < $C} {incr c} {append s [dict get $map $r,$c]}
    puts $f $s
}
close $f

# drawing helpers (um in, 5 nm grid)
proc I {v} {return [expr {int(round($v*200.0))}]}
proc bx {x1 y1 x2 y2} {box values [I $x1] [I $y1] [I $x2] [I $y2]}
proc rect {layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; paint $layer}
proc v1 {x y} {bx [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw}
proc v2 {x y} {bx [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw}
proc mc {x y} {bx [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]; sky130::mcon_draw vert}
proc place {cell x y} {box values 0 0 0 0; getcell $cell child 0 0 parent [I $x] [I $y]}
proc pin {name layer idx x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# devices from the kit's generators
snap internal
load wento_dac_pu
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] \
    {w 1 l 20 m 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
# bit switches (0.42 um a unit, as the schematic) and the range switch; one finger, guard ring = p-tap
set switches {S0 T0 0.42 S1 T1 0.84 S2 T2 1.68 S3 T3 3.36 S4 T4 6.72 S5 T5 13.44 S6 T6 26.88 S7 T7 53.76 SR RANGE 25.2}
array set swbox {}
foreach {net gate w} $switches {
    load wento_dac_sw$net
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l 0.5 m 1 nf 1 guard 1 topc 1 botc 0 full_metal 1]]
    select top cell
    set swbox($net) [box values]
}
# off-source pull-downs: one pfet a source net, gate contact below, as the schematic
load wento_dac_pd
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] \
    {w 1 l 0.5 m 1 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
load wento_dac
snap internal

# unit geometry (wento_dac_pu, um about its origin)
set PX 22.0          ;# slot pitch: 20.58 um of diffusion and 1.4 um between units
set DCOL -10.145     ;# drain contact column centre (m1 -10.26 .. -10.03)
set SCOL 10.145      ;# source contact column centre
set DBOT -0.68       ;# diffusion bottom; columns span -0.68 .. 0.32
set GV 0.64          ;# gate contact (m1 0.525 .. 0.755)
set TAPY -1.25       ;# n-tap stripe under each row, clear of poly (-0.81)
set TP 0.5           ;# m2 track pitch
set HW 0.07          ;# half width of tracks and gate lines: minimum m2, 0.36 um apart, for less coupling

# tracks a row needs: VDD first (dummies), then its units' nets; IOUT last, one empty track
# above it and a VDD shield below it, for the least capacitance on the ramp's node
set netorder {VDD VRP SR S7 S6 S5 S4 S3 S2 S1 S0}
set nmax 1
for {set r 0} {$r < $R} {incr r} {
    set need {VDD}
    for {set c 0} {$c < $C} {incr c} {
        set g [dict get $map $r,$c]
        if {$g eq "d"} continue
        lappend need $drain_of($g) $source_of($g)
    }
    set tr {}
    foreach n $netorder {if {$n in $need} {lappend tr $n}}
    set tracks($r) $tr
    if {[llength $tr] > $nmax} {set nmax [llength $tr]}
}
set KI [expr {$nmax + 1}]
set IG 1.0           ;# room for a VDD shield between IOUT and the next row's gates
set PY [expr {round((1.40 + $TP*$KI + $IG)*100)/100.0}]   ;# row pitch from the fullest channel

# origin: column 0 and row 0 of the ring
set X0 0.0
set Y0 0.0
set NC [expr {$C+2}]
set NR [expr {$R+2}]
set XL [expr {$X0 - 10.47}]
set XR [expr {$X0 + ($NC-1)*$PX + 10.47}]
set YT [expr {$Y0 + ($NR-1)*$PY + 0.82}]

# spines (m3), left of the array
set spines {VG VDD VRP IOUT SR S7 S6 S5 S4 S3 S2 S1 S0}
set i 0
foreach n $spines {set xs($n) [expr {$XL - 2.0 - 1.2*$i}]; incr i}

# VRP straps (m3) over the band's drain columns
set ycoll [expr {$Y0 + ($RB0+1)*$PY + 0.10 - $TP}]
array set strap {}
for {set c 0} {$c < $C} {incr c} {
    for {set r $RB0} {$r <= $RB1} {incr r} {
        if {$drain_of([dict get $map $r,$c]) eq "VRP"} {set strap($c) [expr {$Y0 + ($r+1)*$PY + 0.10 - $TP}]}
    }
}

# units, stubs, taps, tracks
for {set rr 0} {$rr < $NR} {incr rr} {
    set y0 [expr {$Y0 + $rr*$PY}]
    set r [expr {$rr-1}]
    if {$rr == 0 || $rr == $NR-1} {set tr {VDD}} else {set tr $tracks($r)}
    set j 0
    foreach n $tr {set ty($n) [expr {$y0 + 0.10 - $TP*$j}]; incr j}
    if {$tr ne "VDD" || ($rr > 0 && $rr < $NR-1)} {
        lappend tr IOUT
        set ty(IOUT) [expr {$y0 + 0.10 - $TP*$KI}]
    }
    foreach n $tr {set xend($n) 0}
    set xvg 0
    # n-tap stripe, tied to VDD through the dummies' source columns
    rect nsd [expr {$XL+0.1}] [expr {$y0+$TAPY-0.205}] [expr {$XR-0.1}] [expr {$y0+$TAPY+0.205}]
    rect nsc [expr {$XL+0.3}] [expr {$y0+$TAPY-0.085}] [expr {$XR-0.3}] [expr {$y0+$TAPY+0.085}]
    rect li  [expr {$XL+0.2}] [expr {$y0+$TAPY-0.085}] [expr {$XR-0.2}] [expr {$y0+$TAPY+0.085}]
    set hasvg 0
    set prev d
    for {set cc 0} {$cc < $NC} {incr cc} {
        set ux [expr {$X0 + $cc*$PX}]
        set c [expr {$cc-1}]
        place wento_dac_pu $ux $y0
        set g d
        if {$rr > 0 && $rr < $NR-1 && $cc > 0 && $cc < $NC-1} {set g [dict get $map $r,$c]}
        set dx [expr {$ux+$DCOL}]
        set sx [expr {$ux+$SCOL}]
        if {$g eq "d"} {
            # gate, drain and source joined on m1, to VDD and the n-tap
            rect m1 [expr {$ux-10.26}] [expr {$y0+0.0}] [expr {$ux-9.90}] [expr {$y0+0.755}]
            rect m1 [expr {$ux+9.90}] [expr {$y0+0.0}] [expr {$ux+10.26}] [expr {$y0+0.755}]
            rect m1 [expr {$sx-0.115}] [expr {$y0+$TAPY-0.15}] [expr {$sx+0.115}] [expr {$y0+$DBOT+0.01}]
            mc $sx [expr {$y0+$TAPY}]
            v1 $sx $ty(VDD)
            set xend(VDD) $sx
        } else {
            foreach {x n} [list $dx $drain_of($g) $sx $source_of($g)] {
                set yv $ty($n)
                if {$yv - 0.13 < $y0 + $DBOT} {
                    rect m1 [expr {$x-0.115}] [expr {$yv-0.13}] [expr {$x+0.115}] [expr {$y0+$DBOT+0.01}]
                }
                v1 $x $yv
                set xend($n) $x
            }
            if {$drain_of($g) eq "VRP"} {v2 $dx $ty(VRP)}
            if {$prev ne "d"} {
                # gate strip bridged on m1 to the unit on its left
                rect m1 [expr {$ux-$PX+9.90}] [expr {$y0+0.525}] [expr {$ux-9.90}] [expr {$y0+0.755}]
            } else {
                v1 $ux [expr {$y0+$GV}]
                set xvg $ux
                set hasvg 1
            }
        }
        set prev $g
    }
    if {$r == $RB0} {
        foreach c [array names strap] {
            set dx [expr {$X0 + ($c+1)*$PX + $DCOL}]
            if {$drain_of([dict get $map $r,$c]) ne "VRP"} {v2 $dx $ty(VRP)}
            if {$dx > $xend(VRP)} {set xend(VRP) $dx}
        }
    }
    foreach n $tr {
        if {$n eq "VRP" && $r != $RB0} continue
        rect m2 [expr {$xs($n)-0.2}] [expr {$ty($n)-$HW}] [expr {$xend($n)+0.13}] [expr {$ty($n)+$HW}]
        v2 $xs($n) $ty($n)
    }
    if {"IOUT" in $tr && $r >= 0} {
        # shield: a VDD line between IOUT and the next row's gates
        set ysh [expr {$ty(IOUT) - 0.9}]
        rect m2 [expr {$xs(VDD)-0.2}] [expr {$ysh-$HW}] [expr {$xend(IOUT)+0.5}] [expr {$ysh+$HW}]
        v2 $xs(VDD) $ysh
    }
    if {$hasvg} {
        rect m2 [expr {$xs(VG)-0.2}] [expr {$y0+$GV-$HW}] [expr {$xvg+0.13}] [expr {$y0+$GV+$HW}]
        v2 $xs(VG) [expr {$y0+$GV}]
    }
}
foreach c [array names strap] {
    set dx [expr {$X0 + ($c+1)*$PX + $DCOL}]
    rect m3 [expr {$dx-0.15}] $ycoll [expr {$dx+0.15}] $strap($c)
}
# one n-well over the array and its taps
rect nwell [expr {$XL-1.0}] [expr {$Y0+$TAPY-1.2}] [expr {$XR+1.0}] [expr {$YT+1.0}]

# switches below the array: tops aligned, guard rings joined on li
set GTOP [expr {$Y0 + $TAPY - 4.0}]
set x [expr {$X0 - 8.0}]
set first 1
set hmax 0
foreach {net gate w} $switches {
    lassign $swbox($net) bx1 by1 bx2 by2
    set gx1 [expr {$bx1/200.0 + 0.18}]
    set gx2 [expr {$bx2/200.0 - 0.18}]
    set gy2 [expr {$by2/200.0 - 0.18}]
    set gy1 [expr {$by1/200.0 + 0.18}]
    if {!$first} {
        set x [expr {$x - $gx1 + 0.6}]
        rect li [expr {$x + $gx1 - 0.7}] [expr {$GTOP-0.17}] [expr {$x + $gx1 + 0.1}] $GTOP
    }
    set first 0
    set sy [expr {$GTOP - $gy2}]
    place wento_dac_sw$net $x $sy
    set swx($net) $x
    set swy($net) $sy
    set swgate($net) $gate
    set sww($net) $w
    if {$GTOP - ($sy + $gy1) > $hmax} {set hmax [expr {$GTOP - ($sy + $gy1)}]}
    set x [expr {$x + $gx2}]
}
# m2 buses under the switches: VDD on every drain, each source to its spine
set buses {VDD S0 S1 S2 S3 S4 S5 S6 S7 SR VSS}
set i 0
foreach n $buses {set by($n) [expr {$GTOP - $hmax - 2.0 - 0.7*$i}]; incr i}
foreach {net gate w} $switches {
    set x $swx($net)
    set db [expr {$swy($net) - 0.155 - $w/2.0}]   ;# diffusion bottom of the switch
    foreach {cx n} [list [expr {$x-0.395}] VDD [expr {$x+0.395}] $net] {
        rect m1 [expr {$cx-0.115}] [expr {$by($n)-0.13}] [expr {$cx+0.115}] [expr {$db+0.01}]
        v1 $cx $by($n)
    }
    set gy [expr {$swy($net) - 0.155 + $w/2.0 + 0.275}]
    set swgy($net) $gy
}
set xbmax [expr {$x + 1.0}]

# pull-downs below the buses, each under its switch: source up to its bus, drain up to VSS,
# gate down from the switch's gate on m3
lassign $swbox(S0) bx1
set xvss [expr {$swx(S0) + $bx1/200.0 - 0.82}]
set xvdd [expr {$xvss - 0.7}]
set xs(VSS) $xvss
set PDY [expr {$by(VSS) - 2.0}]
set PDG [expr {$PDY - 0.64}]
set PDT [expr {$PDY - 1.6}]
foreach {net gate w} $switches {
    set x $swx($net)
    place wento_dac_pd $x $PDY
    foreach {cx n} [list [expr {$x-0.395}] VSS [expr {$x+0.395}] $net] {
        rect m1 [expr {$cx-0.115}] [expr {$PDY+0.67}] [expr {$cx+0.115}] [expr {$by($n)+0.13}]
        v1 $cx $by($n)
    }
    foreach y [list $swgy($net) $PDG] {
        v1 $x $y
        v2 $x $y
    }
    rect m3 [expr {$x-0.15}] [expr {$PDG-0.15}] [expr {$x+0.15}] [expr {$swgy($net)+0.15}]
}
# their VSS from the switches' guard rings, their n-well tap to VDD
rect li [expr {$xvss-0.2}] [expr {$GTOP-0.17}] [expr {$swx(S0) + $bx1/200.0 + 0.3}] $GTOP
mc $xvss [expr {$GTOP-0.085}]
rect m1 [expr {$xvss-0.115}] [expr {$by(VSS)-0.13}] [expr {$xvss+0.115}] [expr {$GTOP-0.085}]
v1 $xvss $by(VSS)
rect nsd [expr {$xvdd-0.3}] [expr {$PDT-0.205}] $xbmax [expr {$PDT+0.205}]
rect nsc [expr {$xvdd-0.1}] [expr {$PDT-0.085}] [expr {$xbmax-0.2}] [expr {$PDT+0.085}]
rect li  [expr {$xvdd-0.2}] [expr {$PDT-0.085}] [expr {$xbmax-0.1}] [expr {$PDT+0.085}]
mc $xvdd $PDT
rect m1 [expr {$xvdd-0.115}] [expr {$PDT-0.085}] [expr {$xvdd+0.115}] [expr {$by(VDD)+0.13}]
v1 $xvdd $by(VDD)
rect nwell [expr {$xvdd-0.7}] [expr {$PDT-0.6}] [expr {$xbmax+0.4}] [expr {$PDY+1.1}]
set YB [expr {$PDT - 0.6}]

foreach n $buses {
    rect m2 [expr {$xs($n)-0.2}] [expr {$by($n)-0.15}] $xbmax [expr {$by($n)+0.15}]
    if {$n ne "VSS"} {v2 $xs($n) $by($n)}
}
foreach n $spines {
    set yb [expr {$n in $buses ? $by($n) - 0.3 : ($n eq "VRP" ? $ycoll - 0.3 : $Y0 + $TAPY)}]
    rect m3 [expr {$xs($n)-0.3}] $yb [expr {$xs($n)+0.3}] $YT
}

# ports, in the schematic's order: VDD VSS VG VRP IOUT T0..T7 RANGE
set i 1
foreach n {VDD VSS VG VRP IOUT} {
    if {$n eq "VSS"} {
        set gx $swx(S0)
        mc $gx [expr {$GTOP-0.085}]
        pin VSS m1 $i [expr {$gx-0.145}] [expr {$GTOP-0.23}] [expr {$gx+0.145}] [expr {$GTOP+0.06}]
    } else {
        pin $n m3 $i [expr {$xs($n)-0.3}] [expr {$YT-1.0}] [expr {$xs($n)+0.3}] $YT
    }
    incr i
}
foreach {net gate w} $switches {
    set gx $swx($net)
    pin $gate m1 [expr {$gate eq "RANGE" ? 14 : 6 + [string index $gate 1]}] \
        [expr {$gx-0.2}] [expr {$swgy($net)-0.07}] [expr {$gx+0.2}] [expr {$swgy($net)+0.07}]
}

select top cell
set bb [box values]
puts "wento_dac: [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] x [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}] um, row pitch $PY um, $nmax tracks and IOUT"
gds write $out/wento_dac.gds
quit -noprompt
