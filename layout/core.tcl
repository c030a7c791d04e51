drc off
units internal
snap internal

# geometry in um on the 5 nm grid
proc um {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# contact with its landing pads, centred on x y
proc via {level x y} {
    switch $level {
        1 { rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
            rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
            rect metal2 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}] }
        2 { rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
            rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
            rect metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}] }
        3 { rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
            rect metal3 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
            rect metal4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}] }
        4 { rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
            rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}] }
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect metal$level [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
        }
    }
}

# labelled port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# substrate or well tap strip with its metal1 rail, bottom edge at y
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff } else { set diff nsubdiff }
    rect $diff $x1 $y $x2 [expr {$y+0.17}]
    rect ${diff}cont [expr {$x1+0.15}] $y [expr {$x2-0.15}] [expr {$y+0.17}]
    rect locali $x1 $y $x2 [expr {$y+0.6}]
    rect viali [expr {$x1+0.1}] [expr {$y+0.43}] [expr {$x2-0.1}] [expr {$y+0.6}]
    rect metal1 $x1 [expr {$y+0.37}] $x2 [expr {$y+0.66}]
}

# kit device from the generator, returned as a cell to place
proc kitcell {device args} {
    if {[catch {load kit_scratch}]} { cellname create kit_scratch }
    load kit_scratch
    box values 0 0 0 0
    set before [cellname list children kit_scratch]
    magic::gencell sky130::$device kit[llength $before] {*}$args
    foreach child [cellname list children kit_scratch] {
        if {[lsearch $before $child] < 0} { return $child }
    }
}

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc draw_dt_loopfilter {} {
    set unit [kitcell sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85 nx 1 ny 1]
    set fet(nfet_01v8) [kitcell sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set fet(pfet_01v8/0.42) [kitcell sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set fet(pfet_01v8/0.84) [kitcell sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set fet(pfet_01v8_lvt) [kitcell sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35 nf 1 guard 0 topc 1 botc 0]

    # source metal bottom and top, inner source edge and gate metal bottom of each generated device
    set shape(nfet_01v8) {-0.365 0.055 0.105 0.215}
    set shape(pfet_01v8/0.42) {-0.39 0.03 0.105 0.235}
    set shape(pfet_01v8/0.84) {-0.6 0.24 0.105 0.445}
    set shape(pfet_01v8_lvt) {-0.6 0.24 0.205 0.445}

    cellname create dt_loopfilter
    load dt_loopfilter

    # capm.11 keeps unrelated metal3 1.34 um from a MIM, which sets the unit pitch
    set px 8.2
    set py 6.45
    set xc 36.9
    set yb1 100.0

    # common-centroid group from the bottom row up (P and N ptat units, C ctat, D dither)
    set group {
        {P N P N P N P N}
        {DP P N CP N P N P}
        {P N P N CN N P DN}
        {N P N P N P N P}
    }
    array set top {P TP N TN CP TP CN TN DP V2P DN V2N}
    array set bottom {P BPP N BPN CP BCP CN BCN DP BDP DN BDN}
    array set lane {VSS -1.8 BPP -1.2 BPN -0.6 BCP 0.0 BCN 0.6 BDP 1.2 BDN 1.8}
    array set spine {BPP 34.5 BCP 35.3 BDP 36.1 BDN 37.7 BCN 38.5 BPN 39.3}
    set xtp -6.5
    set xtn [expr {2*$xc - $xtp}]

    # matched group inside a ring of dummies
    for {set g 0} {$g < 6} {incr g} {
        set y [expr {$yb1 + $g*$py}]
        foreach net {TP TN V2P V2N VSS BPP BPN BCP BCN BDP BDN} { set span($net) {} }
        set span(VSS) [list -19.685 [expr {95.8+2.315}]]
        for {set j 0} {$j < 10} {incr j} {
            set x [expr {$j*$px}]
            place $unit cu_${g}_$j $x $y
            if {$g == 0 || $g == 5 || $j == 0 || $j == 9} {
                # dummy with both plates on VSS
                rect metal4 [expr {$x+1.5}] [expr {$y-1.0}] [expr {$x+2.855}] [expr {$y+1.0}]
                via 2 [expr {$x+2.315}] [expr {$y+$lane(VSS)}]
                continue
            }
            set kind [lindex $group [expr {$g-1}] [expr {$j-1}]]
            set tnet $top($kind)
            set bnet $bottom($kind)
            if {$tnet eq "TP" || $tnet eq "V2N"} { set ty [expr {$y-1.6}] } else { set ty [expr {$y+1.6}] }

            # via4 cannot sit on the MIM contact, so the top plate is reached from a pad beside it
            rect metal4 [expr {$x-3.2}] [expr {$ty-0.59}] [expr {$x-2.9}] [expr {$ty+0.59}]
            via 4 [expr {$x-3.71}] $ty
            lappend span($tnet) [expr {$x-3.71}]
            set by [expr {$y+$lane($bnet)}]
            via 2 [expr {$x+2.315}] $by
            lappend span($bnet) [expr {$x+2.315}]
        }

        # top-plate lanes to their spines, dither plates out to the C2 arrays
        if {[llength $span(TP)]} {
            set xr [tcl::mathfunc::max {*}$span(TP)]
            rect metal5 [expr {$xtp-0.8}] [expr {$y-2.4}] [expr {$xr+0.8}] [expr {$y-0.8}]
            via 4 $xtp [expr {$y-1.6}]
        }
        if {[llength $span(TN)]} {
            set xl [tcl::mathfunc::min {*}$span(TN)]
            rect metal5 [expr {$xl-0.8}] [expr {$y+0.8}] [expr {$xtn+0.8}] [expr {$y+2.4}]
            via 4 $xtn [expr {$y+1.6}]
        }
        if {[llength $span(V2P)]} {
            rect metal5 -30.0 [expr {$y+0.8}] [expr {[lindex $span(V2P) 0]+0.8}] [expr {$y+2.4}]
        }
        if {[llength $span(V2N)]} {
            rect metal5 [expr {[lindex $span(V2N) 0]-0.8}] [expr {$y-2.4}] 96.0 [expr {$y-0.8}]
        }

        # bottom-plate lanes on metal2, joined by metal1 spines
        foreach net {VSS BPP BPN BCP BCN BDP BDN} {
            if {![llength $span($net)]} continue
            set xs $span($net)
            if {$net ne "VSS"} { lappend xs $spine($net) }
            set by [expr {$y+$lane($net)}]
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.2}] [expr {$by-0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs]+0.2}] [expr {$by+0.15}]
            if {$net ne "VSS"} { via 1 $spine($net) $by }
        }
    }

    # dummy ties reach the C2 plates
    foreach x {-19.685 98.115} {
        for {set g 0} {$g < 6} {incr g} { via 2 $x [expr {$yb1 + $g*$py + $lane(VSS)}] }
    }

    # filter arrays, top plates joined row by row on metal5; bottom plates share one metal3 plate per column
    set arrays {
        C2P -95.8 100.0 10 10
        C1P -95.8 0.0 10 10
        C2N 95.8 100.0 10 10
        C1N 95.8 0.0 10 10
        CR2P 0.0 0.0 6 1
        CR2N 32.8 6.45 6 1
        CZP 0.0 12.9 10 4
        CZN 0.0 38.7 10 4
    }
    foreach {name x0 y0 ncols nrows} $arrays {
        for {set r 0} {$r < $nrows} {incr r} {
            for {set j 0} {$j < $ncols} {incr j} {
                set x [expr {$x0 + $j*$px}]
                set y [expr {$y0 + $r*$py}]
                place $unit ${name}_${r}_$j $x $y
                rect metal4 [expr {$x-3.2}] [expr {$y-0.59}] [expr {$x-2.9}] [expr {$y+0.59}]
                via 4 [expr {$x-3.71}] $y
            }
        }
        for {set r 0} {$r < $nrows} {incr r} {
            set y [expr {$y0 + $r*$py}]
            rect metal5 [expr {$x0-4.51}] [expr {$y-0.8}] [expr {$x0+($ncols-1)*$px-2.91}] [expr {$y+0.8}]
        }
        rect metal5 [expr {$x0-4.51}] [expr {$y0-0.8}] [expr {$x0-2.91}] [expr {$y0+($nrows-1)*$py+0.8}]
    }
    set ytop1 [expr {$yb1 + 9*$py + 2.625}]
    rect metal3 -99.155 -2.625 -18.645 $ytop1
    rect metal3 92.445 -2.625 173.155 $ytop1
    rect metal3 -3.355 -2.625 77.155 [expr {9*$py + 2.625}]

    # array plates out to their risers
    rect metal5 -30.0 [expr {$yb1+2*$py-0.8}] -25.0 [expr {$yb1+2*$py+2.4}]
    rect metal5 92.0 [expr {$yb1+3*$py-2.4}] 96.0 [expr {$yb1+3*$py+0.8}]
    rect metal5 -30.0 57.25 -10.2 62.25
    rect metal5 84.0 57.25 96.0 62.25
    rect metal5 -30.0 [expr {$yb1-5.0}] -8.2 $yb1
    rect metal5 82.0 [expr {$yb1-5.0}] 96.0 $yb1
    rect metal5 -15.8 -0.8 -4.51 0.8
    rect metal5 70.89 5.65 89.6 7.25
    rect metal5 -13.8 18.55 -4.51 20.15
    rect metal5 70.89 44.35 87.6 45.95
    set riser(V1P) {-11.0 61.45}
    set riser(V1N) {84.8 61.45}
    set riser(V2P) [list -9.0 [expr {$yb1-4.2}]]
    set riser(V2N) [list 82.8 [expr {$yb1-4.2}]]
    set riser(RP) {-15.0 0.0}
    set riser(RN) {88.8 6.45}
    set riser(ZP) {-13.0 19.35}
    set riser(ZN) {86.8 45.15}
    foreach net [array names riser] { via 4 {*}$riser($net) }
    set riser(TP) [list $xtp [expr {$yb1 + 4*$py - 1.6}]]
    set riser(TN) [list $xtn [expr {$yb1 + 4*$py + 1.6}]]

    # bottom-plate spines step up to metal4 below the group, mirrored pairs at one height
    foreach {net k} {BPP 0 BPN 0 BCP 1 BCN 1 BDP 2 BDN 2} {
        set ys [expr {$yb1 - 8.0 + 0.8*$k}]
        rect metal1 [expr {$spine($net)-0.15}] [expr {$ys-0.16}] \
            [expr {$spine($net)+0.15}] [expr {$yb1 + 4*$py + 1.9}]
        stack $spine($net) $ys 1 4
        set riser($net) [list $spine($net) $ys]
    }

    # switch row mirrored about the group's axis, the select gates in the middle
    set halves {
        MTP   MTN   nfet_01v8     {VCM PAE TP}        {TN PAE VCM}
        MSP   MSN   nfet_01v8     {V1P PBE TP}        {TN PBE V1N}
        MR1P  MR1N  nfet_01v8     {V1P PBE RP}        {RN PBE V1N}
        MR2P  MR2N  nfet_01v8     {V2P PAE RP}        {RN PAE V2N}
        MZP   MZN   nfet_01v8     {V2P PBE ZP}        {ZN PBE V2N}
        MFV1P MFV1N nfet_01v8     {VCM FRST V1P}      {V1N FRST VCM}
        MFRP  MFRN  nfet_01v8     {VCM FRST RP}       {RN FRST VCM}
        MFV2P MFV2N nfet_01v8     {VCM FRST V2P}      {V2N FRST VCM}
        MFZP  MFZN  nfet_01v8     {VCM FRST ZP}       {ZN FRST VCM}
        MBAPn MBANn nfet_01v8     {VE1 Y0 BPP}        {BPN Y0 VE5}
        MBBPn MBBNn nfet_01v8     {VE5 X0 BPP}        {BPN X0 VE1}
        MCAPn MCAN  nfet_01v8     {VE1 Y1 BCP}        {BCN Y1 VSS}
        MCBP  MCBNn nfet_01v8     {VSS X1 BCP}        {BCN X1 VE1}
        MDAPn MDANn nfet_01v8     {VE5 DITHER BDP}    {BDN DITHER VE1}
        MDBPn MDBNn nfet_01v8     {VE1 DITHERB BDP}   {BDN DITHERB VE5}
        MBAPp MBANp pfet_01v8_lvt {VE1 Y0B BPP}       {BPN Y0B VE5}
        MBBPp MBBNp pfet_01v8_lvt {VE5 X0B BPP}       {BPN X0B VE1}
        MCAPp MCBNp pfet_01v8_lvt {VE1 Y1B BCP}       {BCN X1B VE1}
        MDAPp MDANp pfet_01v8_lvt {VE5 DITHERB BDP}   {BDN DITHERB VE1}
        MDBPp MDBNp pfet_01v8_lvt {VE1 DITHER BDP}    {BDN DITHER VE5}
    }
    set gates {
        MX0na   nfet_01v8      {MX0_mid PB X0B}
        MX0nb   nfet_01v8      {VSS SELP MX0_mid}
        MX0In   nfet_01v8      {VSS X0B X0}
        MX1na   nfet_01v8      {MX1_mid PB X1B}
        MX1nb   nfet_01v8      {VSS SELN MX1_mid}
        MX1In   nfet_01v8      {VSS X1B X1}
        MY0na   nfet_01v8      {VSS PA Y0B}
        MY0nb   nfet_01v8      {VSS X1 Y0B}
        MY0In   nfet_01v8      {VSS Y0B Y0}
        MY1na   nfet_01v8      {VSS PA Y1B}
        MY1nb   nfet_01v8      {VSS X0 Y1B}
        MY1In   nfet_01v8      {VSS Y1B Y1}
        MDIn    nfet_01v8      {VSS DITHER DITHERB}
        MX0pa   pfet_01v8/0.42 {VDD PB X0B}
        MX0pb   pfet_01v8/0.42 {VDD SELP X0B}
        MX0Ip   pfet_01v8/0.84 {VDD X0B X0}
        MX1pa   pfet_01v8/0.42 {VDD PB X1B}
        MX1pb   pfet_01v8/0.42 {VDD SELN X1B}
        MX1Ip   pfet_01v8/0.84 {VDD X1B X1}
        MY0pa   pfet_01v8/0.84 {VDD PA MY0_mid}
        MY0pb   pfet_01v8/0.84 {MY0_mid X1 Y0B}
        MY0Ip   pfet_01v8/0.84 {VDD Y0B Y0}
        MY1pa   pfet_01v8/0.84 {VDD PA MY1_mid}
        MY1pb   pfet_01v8/0.84 {MY1_mid X0 Y1B}
        MY1Ip   pfet_01v8/0.84 {VDD Y1B Y1}
        MDIp    pfet_01v8/0.84 {VDD DITHER DITHERB}
    }

    # x of each device; 2.7 um across a well edge, 1.35 um pitch otherwise
    set placed {}
    set x [expr {$xc - 17.55}]
    set previous n
    foreach {name model nets} $gates {
        if {$model ne "nfet_01v8" && $previous eq "n"} { set x [expr {$x + 1.35}] }
        set previous [string index $model 0]
        lappend placed $name $model $x $nets
        set x [expr {$x + 1.35}]
    }
    set previous l
    set xs [expr {$xc - 17.55 - 2.7}]
    foreach {nnets pnets model nname pname} [lreverse $halves] {
        if {$model eq "nfet_01v8" && $previous eq "l"} { set xs [expr {$xs - 1.35}] }
        set previous [string index $model 0]
        lappend placed $pname $model $xs $pnets
        lappend placed $nname $model [expr {2*$xc - $xs}] $nnets
        set xs [expr {$xs - 1.35}]
    }
    set xfirst [expr {$xs + 1.35}]
    set xlast [expr {2*$xc - $xfirst}]

    set slots {
        VSS VDD VCM {TP TN} {V1P V1N} {RP RN} {ZP ZN} {V2P V2N}
        PAE PBE FRST PA PB SELP SELN DITHER DITHERB X0 X0B X1 X1B Y0 Y0B Y1 Y1B
        MX0_mid MX1_mid MY0_mid MY1_mid VE1 VE5 {BPP BPN} {BCP BCN} {BDP BDN}
    }
    set k 0
    foreach slot $slots {
        foreach net $slot {
            set track($net) [expr {68.4 + 0.64*$k}]
            set reach($net) {}
            set paired($net) [expr {[llength $slot] > 1}]
        }
        incr k
    }
    set ychannel [expr {68.4 + 0.64*($k-1)}]

    # every terminal climbs to its track on metal2
    set ydev 66.2
    set ypad [expr {$ydev + 1.1}]
    foreach {name model x nets} $placed {
        place $fet($model) $name $x $ydev
        lassign $shape($model) sy1 sy2 sin gy1
        rect metal1 [expr {$x-0.58}] [expr {$ydev+$sy1}] [expr {$x-$sin}] [expr {$ydev+$sy2}]
        rect metal1 [expr {$x-0.58}] [expr {$ydev+$sy1}] [expr {$x-0.32}] [expr {$ypad+0.16}]
        rect metal1 [expr {$x+$sin}] [expr {$ydev+$sy1}] [expr {$x+0.58}] [expr {$ydev+$sy2}]
        rect metal1 [expr {$x+0.32}] [expr {$ydev+$sy1}] [expr {$x+0.58}] [expr {$ypad+0.16}]
        rect metal1 [expr {$x-0.13}] [expr {$ydev+$gy1}] [expr {$x+0.13}] [expr {$ypad+0.16}]
        foreach net $nets dx {-0.45 0 0.45} {
            set xt [expr {$x+$dx}]
            via 1 $xt $ypad
            rect metal2 [expr {$xt-0.14}] $ypad [expr {$xt+0.14}] $track($net)
            via 2 $xt $track($net)
            lappend reach($net) $xt
        }
    }

    # body ties, joined below the row by a metal1 VSS bus and a metal2 VDD bus
    set xgate [expr {$xc - 17.55}]
    set xnwell [expr {$xgate + 13*1.35 + 1.35 - 1.2}]
    set wells [list [expr {$xfirst + 15*1.35 + 1.35 - 1.2}] [expr {$xgate - 2.7 + 1.2}] \
        $xnwell [expr {2*$xc - $xfirst - 15*1.35 - 1.35 + 1.2}]]
    foreach {x1 x2} [list [expr {$xfirst-0.8}] [expr {[lindex $wells 0]-0.7}] \
            [expr {[lindex $wells 1]+0.7}] [expr {$xnwell-0.7}] \
            [expr {[lindex $wells 3]+0.7}] [expr {$xlast+0.8}]] {
        tap p $x1 $x2 64.0
        rect metal1 $x1 62.9 [expr {$x1+0.4}] 64.4
    }
    foreach {x1 x2} $wells {
        rect nwell $x1 63.6 $x2 67.0
        tap n [expr {$x1+0.4}] [expr {$x2-0.4}] 64.0
        via 1 [expr {$x1+0.7}] 64.515
        rect metal2 [expr {$x1+0.56}] 62.3 [expr {$x1+0.84}] 64.515
    }
    rect metal1 [expr {$xfirst-1.45}] 62.9 [expr {$xlast+1.45}] 63.2
    rect metal2 [expr {$xfirst-1.99}] 62.3 [expr {$xlast+1.99}] 62.6
    foreach xs [list [expr {$xfirst-1.35}] [expr {$xlast+1.35}]] {
        via 1 $xs 63.05
        rect metal2 [expr {$xs-0.14}] 63.05 [expr {$xs+0.14}] $track(VSS)
        via 2 $xs $track(VSS)
        lappend reach(VSS) $xs
    }
    foreach xs [list [expr {$xfirst-1.85}] [expr {$xlast+1.85}]] {
        rect metal2 [expr {$xs-0.14}] 62.3 [expr {$xs+0.14}] $track(VDD)
        via 2 $xs $track(VDD)
        lappend reach(VDD) $xs
    }

    # risers onto the channel
    foreach net [array names riser] {
        lassign $riser($net) xr yr
        set yt $track($net)
        rect metal4 [expr {$xr-0.2}] [expr {min($yr,$yt)}] [expr {$xr+0.2}] [expr {max($yr,$yt)}]
        via 3 $xr $yt
        lappend reach($net) $xr
    }
    rect metal4 [expr {$xtp-0.25}] $track(TP) [expr {$xtp+0.25}] [lindex $riser(TP) 1]
    rect metal4 [expr {$xtn-0.25}] $track(TN) [expr {$xtn+0.25}] [lindex $riser(TN) 1]

    # channel tracks; shared nets run symmetric about the axis, VSS also meets the array plates
    lappend reach(VSS) -18.645 92.445
    foreach xs {-2.0 75.8} { rect metal3 [expr {$xs-0.3}] 60.0 [expr {$xs+0.3}] $track(VSS) }
    foreach net [array names track] {
        set x1 [tcl::mathfunc::min {*}$reach($net)]
        set x2 [tcl::mathfunc::max {*}$reach($net)]
        if {!$paired($net)} {
            set x1 [expr {min($x1, 2*$xc - $x2)}]
            set x2 [expr {2*$xc - $x1}]
        }
        set extent($net) [list [expr {$x1-0.3}] [expr {$x2+0.3}]]
        set y $track($net)
        rect metal3 [expr {$x1-0.3}] [expr {$y-0.17}] [expr {$x2+0.3}] [expr {$y+0.17}]
    }

    # ports
    foreach net {VDD VSS VCM VE1 VE5 PA PAE PB PBE SELP SELN DITHER FRST V2P V2N} {
        set y $track($net)
        set x1 [lindex $extent($net) 0]
        pin $net metal3 $x1 [expr {$y-0.17}] [expr {$x1+0.6}] [expr {$y+0.17}]
    }
}

draw_dt_loopfilter

load dt_loopfilter
gds write gds/dt_loopfilter.gds
quit -noprompt
