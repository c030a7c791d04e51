set track_width 0.4

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# vias and wires
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc track {y x0 x1} {
    global track_width
    rect metal2 $x0 [expr {$y - $track_width / 2}] $x1 [expr {$y + $track_width / 2}]
}

proc stub {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

proc riser {x y0 y1} {
    rect metal3 [expr {$x - 0.3}] [expr {min($y0, $y1)}] [expr {$x + 0.3}] [expr {max($y0, $y1)}]
    via2 $x $y0
    via2 $x $y1
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# taps
proc tap {kind x0 y0 x1 y1} {
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    rect ${kind}subdiffcont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect locali $x0 $y0 $x1 $y1
    rect viali [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    rect metal1 $x0 $y0 $x1 $y1
}

# kit devices
# A MOS is placed with its diffusion centred on (x, y) and its gate contacts on top. The returned
# dictionary gives the source and drain strip positions and the diffusion edges.
proc mos {name type w l nf x y} {
    set pitch [expr {$l + 0.29}]
    set well [expr {[string match pfet* $type] ? 0.18 : 0.0}]
    set endcap [expr {[string match pfet* $type] ? 0.31 : 0.13}]
    set half [expr {$nf * $pitch / 2 + 0.145 + $well}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $w / 2.0 - $endcap}]] \
        [um [expr {$x - $half}]] [um [expr {$y - $w / 2.0 - $endcap}]]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc 1 botc 0
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set bottom [expr {$y - $w / 2.0}]
    set top [expr {$y + $w / 2.0}]
    set left [lindex $gates 0]
    set right [lindex $gates end]
    rect metal1 [expr {$left - min($l, 0.26) / 2}] [expr {$top + 0.205}] \
        [expr {$right + min($l, 0.26) / 2}] [expr {$top + 0.44}]
    return [dict create strips $strips gates $gates bottom $bottom top $top gate [expr {$top + 0.3}]]
}

# gate up to a track, from the first finger or from the centre of the gate bar
proc gate_to {device y {which 0}} {
    set gates [dict get $device gates]
    if {$which eq "centre"} {
        set x [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
    } else {
        set x [lindex $gates $which]
    }
    stub $x [dict get $device gate] $y
    via1 $x $y
}

# source or drain strip down to a track
proc strip_to {device k y} {
    set x [lindex [dict get $device strips] $k]
    stub $x [expr {[dict get $device bottom] + 0.1}] $y
    via1 $x $y
}

proc bounds {name} {
    box values 0 0 1um 1um
    set scale [lindex [box values] 2]
    select cell $name
    set result {}
    foreach value [box values] {
        lappend result [expr {double($value) / $scale}]
    }
    select clear
    return $result
}

# A resistor is placed with its x on x and its lower end at y. Returns the centres of its two
# contact pads, bottom then top.
proc resistor {name l x y} {
    box values [um [expr {$x - 0.175}]] [um $y] [um [expr {$x - 0.175}]] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0
    lassign [bounds $name] x0 y0 x1 y1
    return [list [expr {$y0 + 1.08}] [expr {$y1 - 1.08}]]
}

# a MIM capacitor with its bottom plate's lower left corner at (x, y)
proc capacitor {name side x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    return [bounds $name]
}

# the key of a net's slot in a channel, on the given side or across the whole width
proc slot {levels channel net side} {
    upvar $levels y
    foreach key [list $channel,$net,0 $channel,$net,$side] {
        if {[info exists y($key)]} {
            return $key
        }
    }
    return ""
}

proc draw_dt_preamp {} {
    cellname create dt_preamp
    load dt_preamp

    # load resistors, four segments each in ABBAABBA order between dummies
    set pitch 2.0
    set segment [expr {238.5 / 4}]
    for {set i 0} {$i < 10} {incr i} {
        set x($i) [expr {4.0 + $i * $pitch}]
        lassign [resistor R$i $segment $x($i) 5.0] low($i) high($i)
    }
    set outn_low 4.2
    set outp_low 3.4
    set link_low 2.6
    set link_high [expr {$high(0) + 1.9}]
    stub $x(1) $low(1) $outn_low
    via1 $x(1) $outn_low
    stub $x(2) $low(2) $outp_low
    via1 $x(2) $outp_low
    foreach i {3 6} {
        stub $x($i) $low($i) $link_low
        via1 $x($i) $link_low
    }
    track $link_low $x(3) $x(6)
    foreach i {1 4 5 8} {
        stub $x($i) $high($i) $link_high
        via1 $x($i) $link_high
    }
    track $link_high $x(1) $x(4)
    track $link_high $x(5) $x(8)
    foreach {a b y} [list 4 5 $low(4) 2 3 $high(2) 6 7 $high(6)] {
        rect metal1 $x($a) [expr {$y - 0.2}] $x($b) [expr {$y + 0.2}]
    }
    foreach i {7 8} {
        stub $x($i) $low($i) 1.0
    }
    foreach {i side} {0 -1.5 9 1.5} {
        set rail [expr {$x($i) + $side}]
        stub $rail 1.0 $high($i)
        foreach y [list $low($i) $high($i)] {
            rect metal1 [expr {min($x($i), $rail)}] [expr {$y - 0.2}] [expr {max($x($i), $rail)}] [expr {$y + 0.2}]
        }
    }

    # ground strip along the bottom
    tap p 0.5 0.5 128.0 1.3

    # load capacitors, antiparallel
    set outn_x 28.5
    set outp_x 71.5
    lassign [capacitor C1 16 30.0 3.0] c1x0 c1y0 c1x1 c1y1
    lassign [capacitor C2 16 52.0 3.0] c2x0 c2y0 c2x1 c2y1
    rect metal3 [expr {$outn_x - 0.3}] [expr {$c1y0 + 2}] $c1x0 [expr {$c1y1 - 2}]
    rect metal3 $c2x1 [expr {$c2y0 + 2}] [expr {$outp_x + 0.3}] [expr {$c2y1 - 2}]
    set c1 [expr {$c1x0 + 8.2}]
    set c2 [expr {$c2x0 + 8.2}]
    rect metal4 [expr {$c1 - 1}] [expr {($c1y0 + $c1y1) / 2}] [expr {$c1 + 1}] 21.0
    rect metal4 [expr {$c1 - 1}] 20.2 [expr {$outp_x + 0.4}] 21.0
    via3 $outp_x 20.6
    rect metal4 [expr {$c2 - 1}] 1.8 [expr {$c2 + 1}] [expr {($c2y0 + $c2y1) / 2}]
    rect metal4 [expr {$outn_x - 0.4}] 1.8 [expr {$c2 + 1}] 2.6
    via3 $outn_x 2.2

    # sinks, diode and equaliser
    set row 27.4
    set dummy_left [mos MSD1 nfet_01v8 4 16 1 37.0 $row]
    set sink_n [mos MS1 nfet_01v8 4 16 1 55.0 $row]
    set diode [mos MD nfet_01v8 4 16 1 73.0 $row]
    set sink_p [mos MS2 nfet_01v8 4 16 1 91.0 $row]
    set dummy_right [mos MSD2 nfet_01v8 4 16 1 109.0 $row]
    set equaliser [mos ME nfet_01v8 2 0.15 1 122.0 $row]
    set vss_low 22.0
    set nb_low 22.8
    set outp_mid 23.6
    set outn_mid 24.4
    set eq_high 30.6
    set vss_high 31.4
    set nb_high 32.2
    foreach device [list $dummy_left $dummy_right] {
        gate_to $device $vss_high
        strip_to $device 0 $vss_low
        strip_to $device 1 $vss_low
    }
    foreach device [list $sink_n $diode $sink_p] {
        gate_to $device $nb_high
    }
    strip_to $sink_n 0 $outn_mid
    strip_to $sink_n 1 $vss_low
    strip_to $diode 0 $nb_low
    strip_to $diode 1 $vss_low
    strip_to $sink_p 0 $vss_low
    strip_to $sink_p 1 $outp_mid
    gate_to $equaliser $eq_high
    strip_to $equaliser 0 $outn_mid
    strip_to $equaliser 1 $outp_mid
    track $vss_low 28.5 128.0
    track $nb_low 64.5 106.3
    track $outp_mid 71.2 122.5
    track $outn_mid 28.2 122.5
    track $eq_high 121.5 128.0
    track $vss_high 36.5 128.0
    track $nb_high 54.5 106.3
    rect psubdiff 28.0 30.4 128.0 31.0
    rect psubdiffcont 28.12 30.52 127.88 30.88
    rect locali 28.0 30.4 128.0 31.0
    rect viali 127.2 30.55 127.85 30.85
    rect metal1 127.2 0.5 128.0 31.6
    via1 127.6 $vss_low
    via1 127.6 $vss_high
    riser $outn_x 2.2 34.8
    via2 $outn_x $outn_low
    via2 $outn_x $outn_mid
    riser $outp_x 3.4 34.0
    via2 $outp_x $outp_mid
    track $outn_low [expr {$x(1) - 0.2}] [expr {$outn_x + 0.3}]
    track $outp_low [expr {$x(2) - 0.2}] [expr {$outp_x + 0.3}]

    # input pair, units of two fingers in ABBAABBA order between dummies
    set row 41.6
    set order {D A B B A A B B A D}
    set vdd_low 33.2
    set outp_low 34.0
    set outn_low 34.8
    set tail_low 35.6
    set inp_high 47.8
    set inn_high 48.6
    set vdd_mid 49.4
    for {set i 0} {$i < 10} {incr i} {
        set kind [lindex $order $i]
        set name [dict get {D MPD A M1 B M2} $kind]$i
        set unit [mos $name pfet_01v8_lvt 10 2 2 [expr {73.0 + ($i - 4.5) * 6.0}] $row]
        switch $kind {
            D {
                gate_to $unit $vdd_mid
                foreach k {0 1 2} { strip_to $unit $k $vdd_low }
            }
            A {
                gate_to $unit $inp_high
                strip_to $unit 0 $tail_low
                strip_to $unit 1 $outn_low
                strip_to $unit 2 $tail_low
            }
            B {
                gate_to $unit $inn_high
                strip_to $unit 0 $tail_low
                strip_to $unit 1 $outp_low
                strip_to $unit 2 $tail_low
            }
        }
    }
    track $vdd_low 41.7 102.6
    track $outp_low 45.0 101.0
    track $outn_low 28.2 101.0
    track $tail_low 39.7 101.0
    track $inp_high 45.0 101.0
    track $inn_high 45.0 101.0
    via2 $outp_x $outp_low

    # tail and sink bias
    set row 53.0
    set nb_mid 50.2
    set tail_mid 51.0
    set pbias_high 55.2
    set tail [mos MT pfet_01v8 2 4 10 73.0 $row]
    set bias [mos MB pfet_01v8 2 4 1 100.0 $row]
    gate_to $tail $pbias_high
    gate_to $bias $pbias_high
    for {set k 0} {$k <= 10} {incr k} {
        strip_to $tail $k [expr {$k % 2 ? $tail_mid : $vdd_mid}]
    }
    strip_to $bias 0 $vdd_mid
    strip_to $bias 1 $nb_mid
    track $vdd_mid 41.7 104.4
    track $nb_mid 101.5 106.3
    track $tail_mid 39.7 95.0
    track $pbias_high 50.5 101.0
    riser 40.0 $tail_low $tail_mid
    riser 42.0 $vdd_low $vdd_mid
    riser 106.0 $nb_low $nb_mid
    via2 106.0 $nb_high

    # well and its taps
    rect nwell 41.0 36.0 106.0 56.2
    foreach {x0 y0} {43.0 47.6 50.0 55.0} {
        rect nsubdiff $x0 $y0 104.4 [expr {$y0 + 0.6}]
        rect nsubdiffcont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] 104.28 [expr {$y0 + 0.48}]
        rect locali $x0 $y0 104.4 [expr {$y0 + 0.6}]
        rect viali 103.75 [expr {$y0 + 0.15}] 104.25 [expr {$y0 + 0.45}]
    }
    rect metal1 103.6 47.6 104.4 55.6
    via1 104.0 $vdd_mid

    # ports
    pin VDD metal2 60.0 [expr {$vdd_mid - 0.2}] 61.0 [expr {$vdd_mid + 0.2}]
    pin VSS metal1 60.0 0.5 61.0 1.3
    pin PBIAS metal2 60.0 [expr {$pbias_high - 0.2}] 61.0 [expr {$pbias_high + 0.2}]
    pin INP metal2 60.0 [expr {$inp_high - 0.2}] 61.0 [expr {$inp_high + 0.2}]
    pin INN metal2 60.0 [expr {$inn_high - 0.2}] 61.0 [expr {$inn_high + 0.2}]
    pin EQ metal2 126.0 [expr {$eq_high - 0.2}] 127.0 [expr {$eq_high + 0.2}]
    pin OUTP metal2 60.0 [expr {$outp_low - 0.2}] 61.0 [expr {$outp_low + 0.2}]
    pin OUTN metal2 60.0 [expr {$outn_low - 0.2}] 61.0 [expr {$outn_low + 0.2}]
}

# Every channel is a list of slots from the bottom up. A slot holds one net, or a mirrored pair
# (left|right) that shares the height, or a supply shield (~). In the bottom channel VSS is the tap.
proc draw_dt_latch {} {
    cellname create dt_latch
    load dt_latch

    # The regeneration nets cross only once, in the channel at the top, away from every device.
    # Elsewhere each half reaches its own side's copy of ON and OP, so both see the same wiring.
    set channels {
        bottom {~VSS DN|DP ON|OP ~VSS ONB|OPB N2|N1 QB|Q STB}
        nmos_gates {STROBE ~VSS ON|OP ~VSS OP|ON ~VSS ONB|OPB STB ~VSS QB ~VSS Q}
        pmos_strips {QB|Q ~VDD ONB|OPB ON|OP DN|DP X VDD STB}
        pmos_gates {STROBE ~VDD INP|INN ~VDD ON|OP ~VDD OP|ON ~VDD ONB|OPB STB ~VDD QB ~VDD Q}
        crossing {~VDD ~VDD ON ~VDD OP ~VDD ~VDD}
    }
    set gap {bottom 2.2 nmos_gates 2.2 pmos_strips 1.0 pmos_gates 5.4 crossing 0.0}
    set level 0.0
    foreach {channel slots} $channels {
        set level [expr {$level + [dict get $gap $channel]}]
        foreach slot $slots {
            if {[string match ~* $slot]} {
                lappend shields([string range $slot 1 end]) $level
            } elseif {[string match *|* $slot]} {
                lassign [split $slot |] left right
                set y($channel,$left,-1) $level
                set y($channel,$right,1) $level
            } else {
                set y($channel,$slot,0) $level
            }
            set level [expr {$level + 0.8}]
        }
        set end($channel) [expr {$level - 0.8}]
    }
    set nmos_bottom [expr {$end(bottom) + 0.6}]
    set pmos_bottom [expr {$end(pmos_strips) + 0.6}]
    set top [expr {$end(crossing) + 1.0}]

    # left half and centre; the right half is the mirror image
    set pmos {
        M1 pfet_01v8_lvt 4 0.5 -3 DN X INP
        M3 pfet_01v8 2 0.35 -6 ON DN OP
        MB3 pfet_01v8 2 0.35 -9 ONB VDD ON
        MN5 pfet_01v8 1 0.35 -12 QB VDD ONB
        MN6 pfet_01v8 1 0.35 -15 QB VDD Q
    }
    set nmos {
        M5 nfet_01v8 1 0.3 -3 ON VSS OP
        MR1 nfet_01v8 0.5 0.3 -6 ON VSS STB
        MR3 nfet_01v8 0.5 0.3 -9 DN VSS STB
        MB4 nfet_01v8 0.42 0.3 -12 ONB VSS ON
        MN7 nfet_01v8 1 0.3 -15 QB N2 ONB
        MN8 nfet_01v8 1 0.3 -18 N2 VSS Q
    }
    set mirror {M1 M2 M3 M4 MB3 MB1 MN5 MN1 MN6 MN2 M5 M6 MR1 MR2 MR3 MR4 MB4 MB2 MN7 MN3 MN8 MN4
        DN DP ON OP ONB OPB QB Q N2 N1 INP INN}
    foreach {key value} $mirror {
        set image($key) $value
        set image($value) $key
    }
    foreach row {pmos nmos} {
        set devices [set $row]
        foreach {name type w l x source drain gate} $devices {
            set other {}
            foreach item [list $name $drain $source $gate] {
                lappend other [expr {[info exists image($item)] ? $image($item) : $item}]
            }
            lassign $other name2 source2 drain2 gate2
            lappend devices $name2 $type $w $l [expr {-$x}] $source2 $drain2 $gate2
        }
        set $row $devices
    }

    # the strobe inverter's PMOS gets a dummy in its mirror place
    lappend pmos M0 pfet_01v8 4 0.35 0 VDD X STB MI1 pfet_01v8 2 0.35 -18 STB VDD STROBE \
        MID pfet_01v8 2 0.35 18 VDD VDD VDD
    lappend nmos MI2 nfet_01v8 1 0.3 0 VSS STB STROBE

    # devices, gates up and strips down
    # The devices on the axis are split into two fingers, source on both sides, so that their
    # wiring is symmetric too.
    set fingers {M0 2 MI2 2}
    foreach {row bottom gates strips} [list pmos $pmos_bottom pmos_gates pmos_strips nmos $nmos_bottom nmos_gates bottom] {
        foreach {name type w l x source drain gate} [set $row] {
            set nf [expr {[dict exists $fingers $name] ? [dict get $fingers $name] : 1}]
            set w [expr {double($w) / $nf}]
            set side [expr {$x < 0 ? -1 : 1}]
            set device [mos $name $type $w $l $nf $x [expr {$bottom + $w / 2.0}]]
            if {$name eq "MID"} {
                gate_to $device [expr {$y(pmos_gates,STROBE,0) + 0.8}]
            } else {
                set key [slot y $gates $gate $side]
                gate_to $device $y($key) centre
                lappend reach($key) $x
            }
            set k 0
            foreach strip [dict get $device strips] {
                set net [expr {$k % 2 ? $drain : $source}]
                if {$net eq "VSS"} {
                    stub $strip [expr {$bottom + 0.1}] 1.0
                } else {
                    set key [slot y $strips $net $side]
                    strip_to $device $k $y($key)
                    lappend reach($key) $strip
                }
                incr k
            }
        }
    }

    # risers between channels, each on its own side
    set risers {STROBE 0 STB -1.2 STB 1.2 DN -22 ON -23.5 OP -26.5 ONB -25 QB -30
        DP 22 OP 23.5 ON 26.5 OPB 25 Q 30}
    foreach {net x} $risers {
        set side [expr {$x < 0 ? -1 : 1}]
        foreach channel [dict keys $channels] {
            set key [slot y $channel $net $side]
            if {$key ne ""} {
                lappend levels($net) $y($key)
                lappend reach($key) $x
                via2 $x $y($key)
            }
        }
    }

    # a riser spans the levels of its own net and of its mirror image, so that both are as long
    foreach {net x} $risers {
        set span $levels($net)
        if {[info exists image($net)]} {
            lappend span {*}$levels($image($net))
        }
        set span [lsort -real $span]
        rect metal3 [expr {$x - 0.3}] [lindex $span 0] [expr {$x + 0.3}] [lindex $span end]
    }
    lappend reach(pmos_gates,INP,-1) -20.5
    lappend reach(pmos_gates,INN,1) 20.5

    # Tracks of unpaired nets are drawn symmetric about the axis, so that both halves cross the
    # same wires.
    foreach key [array names reach] {
        set xs [lsort -real $reach($key)]
        set x0 [expr {[lindex $xs 0] - 0.3}]
        set x1 [expr {[lindex $xs end] + 0.3}]
        if {[lindex [split $key ,] 2] == 0} {
            set x1 [expr {max(-$x0, $x1)}]
            set x0 [expr {-$x1}]
        }
        track $y($key) $x0 $x1
    }

    # supply taps, rails and shields
    tap p -28.4 0.5 28.4 1.3
    rect nwell -28.0 [expr {$pmos_bottom - 0.5}] 28.0 [expr {$top + 1.2}]
    tap n -27.4 $top 27.4 [expr {$top + 0.8}]
    set well_tap [expr {$pmos_bottom + 4.7}]
    rect nsubdiff -27.4 $well_tap 27.4 [expr {$well_tap + 0.6}]
    rect nsubdiffcont -27.28 [expr {$well_tap + 0.12}] 27.28 [expr {$well_tap + 0.48}]
    rect locali -27.4 $well_tap 27.4 [expr {$well_tap + 0.6}]
    set top_shield [lindex [lsort -real $shields(VSS)] end]
    set vdd $y(pmos_strips,VDD,0)
    foreach side {-1 1} {
        stub [expr {28.0 * $side}] 1.0 $top_shield
        stub [expr {27.0 * $side}] [lindex [lsort -real $shields(VDD)] 0] [expr {$top + 0.4}]
        via1 [expr {27.0 * $side}] $vdd
        rect metal1 [expr {27.0 * $side - 0.2}] $well_tap [expr {27.0 * $side + 0.2}] [expr {$well_tap + 0.6}]
        rect viali [expr {27.0 * $side - 0.085}] [expr {$well_tap + 0.215}] [expr {27.0 * $side + 0.085}] [expr {$well_tap + 0.385}]
        foreach level $shields(VSS) { via1 [expr {28.0 * $side}] $level }
        foreach level $shields(VDD) { via1 [expr {27.0 * $side}] $level }
    }
    foreach level $shields(VSS) { track $level -28.2 28.2 }
    foreach level $shields(VDD) { track $level -27.2 27.2 }
    track $vdd -27.2 27.2

    # ports
    foreach {net x} {INP -20.0 INN 20.0 STROBE -10.0 Q 20.0 QB -20.0} {
        set level $y([slot y pmos_gates $net [expr {$x < 0 ? -1 : 1}]])
        pin $net metal2 [expr {$x - 0.5}] [expr {$level - 0.2}] [expr {$x + 0.5}] [expr {$level + 0.2}]
    }
    pin VDD metal2 -26.0 [expr {$vdd - 0.2}] -25.0 [expr {$vdd + 0.2}]
    pin VSS metal1 -26.0 0.5 -25.0 1.3
}

draw_dt_preamp
draw_dt_latch

foreach cell {dt_preamp dt_latch} {
    load $cell
    select top cell
    gds write gds/$cell.gds
}
quit -noprompt
