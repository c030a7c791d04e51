drc off
units internal
snap internal

# each leaf is drawn in a namespace of its own, with the small helpers it was drawn with
namespace eval comparator {
variable track_width 0.4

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
    variable track_width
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

    # Extraction gave OP 0.10 fF more than ON, most of it to VDD, which is 3 mV of offset at the
    # latch. ON's crossing track runs 0.58 um past its mirror image to even them within 0.001 fF.
    track $y(crossing,ON,0) 26.8 27.38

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

proc draw_dt_chopper {} {
    cellname create dt_chopper
    load dt_chopper

    # channels from the bottom up, a|b being a mirrored pair at one height and ~VSS a shield
    set channels {
        bottom {CHOPB ~VSS INN INP ~VSS OUTP|OUTN}
        middle {CHOP CHOPB VDD}
        top {CHOP}
    }
    set gap {bottom 2.2 middle 2.2 top 2.6}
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
    set pmos_bottom [expr {$end(middle) + 0.6}]
    set top [expr {$end(top) + 1.0}]

    # left half, then its mirror image
    # The CHOPB inverter is drawn as two halves in parallel, one on each side, so that CHOPB reaches
    # both outputs alike. A minimum NMOS cannot be split, so MIN is twice the switch width.
    set nmos {
        MSNP nfet_01v8 0.42 -6 INN OUTP CHOP
        MSPP nfet_01v8 0.42 -3 INP OUTP CHOPB
        MIN1 nfet_01v8 0.42 -0.6 VSS CHOPB CHOP
    }
    set pmos {
        MIP1 pfet_01v8 0.42 -0.6 VDD CHOPB CHOP
    }
    foreach {key value} {MSNP MSPN MSPP MSNN MIN1 MIN2 MIP1 MIP2 INP INN OUTP OUTN} {
        set image($key) $value
        set image($value) $key
    }
    foreach row {nmos pmos} {
        set devices [set $row]
        foreach {name type w x source drain gate} $devices {
            set other {}
            foreach item [list $name $drain $source $gate] {
                lappend other [expr {[info exists image($item)] ? $image($item) : $item}]
            }
            lassign $other name2 source2 drain2 gate2
            lappend devices $name2 $type $w [expr {-$x}] $source2 $drain2 $gate2
        }
        set $row $devices
    }

    # The input tracks cannot share a height, so every input strip runs down to the lower one and
    # only its via differs. Both inputs then carry the same metal.
    set input_end [expr {min($y(bottom,INP,0), $y(bottom,INN,0)) - 0.16}]

    # devices, gates up and strips down
    foreach {row bottom gates strips} [list nmos $nmos_bottom middle bottom pmos $pmos_bottom top middle] {
        foreach {name type w x source drain gate} [set $row] {
            set side [expr {$x < 0 ? -1 : 1}]
            set device [mos $name $type $w 0.15 1 $x [expr {$bottom + $w / 2.0}]]
            set key [slot y $gates $gate $side]
            gate_to $device $y($key)
            lappend reach($key) $x
            set k 0
            foreach strip [dict get $device strips] {
                set net [expr {$k % 2 ? $drain : $source}]
                if {$net eq "VSS"} {
                    stub $strip [expr {$bottom + 0.1}] 1.0
                } else {
                    set key [slot y $strips $net $side]
                    strip_to $device $k $y($key)
                    lappend reach($key) $strip
                    if {$net in {INP INN}} {
                        stub $strip $y($key) $input_end
                    }
                }
                incr k
            }
        }
    }

    # risers in pairs, one each side of the axis
    foreach {net x lower upper} {CHOPB 1.4 bottom middle CHOP 2.4 middle top} {
        foreach side {-1 1} {
            set xr [expr {$x * $side}]
            foreach channel [list $lower $upper] {
                lappend reach($channel,$net,0) $xr
            }
            riser $xr $y($lower,$net,0) $y($upper,$net,0)
        }
    }

    # well, its tap and the VDD stubs down to the track
    rect nwell -4.3 [expr {$pmos_bottom - 0.5}] 4.3 [expr {$top + 1.2}]
    tap n -3.9 $top 3.9 [expr {$top + 0.8}]
    set vdd $y(middle,VDD,0)
    foreach x {-3.6 3.6} {
        stub $x $vdd [expr {$top + 0.4}]
        via1 $x $vdd
        lappend reach(middle,VDD,0) $x
    }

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

    # substrate rail and shields
    tap p -7.1 0.5 7.1 1.3
    foreach level $shields(VSS) {
        foreach x {-6.8 6.8} {
            stub $x 1.0 $level
            via1 $x $level
        }
        track $level -7.0 7.0
    }

    # ports
    foreach {net channel x} {INP bottom -5.0 INN bottom 5.0 OUTP bottom -4.3 OUTN bottom 4.3
            CHOP middle -5.0 VDD middle -3.0} {
        set level $y([slot y $channel $net [expr {$x < 0 ? -1 : 1}]])
        pin $net metal2 [expr {$x - 0.5}] [expr {$level - 0.2}] [expr {$x + 0.5}] [expr {$level + 0.2}]
    }
    pin VSS metal1 -5.5 0.5 -4.5 1.3
}
}

namespace eval loopfilter {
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
}

comparator::draw_dt_preamp
comparator::draw_dt_latch
loopfilter::draw_dt_loopfilter
comparator::draw_dt_chopper

foreach cell {dt_preamp dt_latch dt_chopper dt_loopfilter} {
    load $cell
    select top cell
    gds write gds/$cell.gds
}
quit -noprompt
