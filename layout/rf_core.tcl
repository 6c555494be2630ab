# RF core of Cobafer, drawn from the kit's generators

# Geometry of the kit's MOS generator with guard 1
proc pitch {l} { expr {$l + 0.38} }
proc half_width {l nf} { expr {$nf * ($l + 0.38) / 2.0 + 0.51} }
proc half_height {w} { expr {$w / 2.0 + 0.59} }

proc at {value} { format %.3fum $value }

proc rect {layer x0 y0 x1 y1} {
    box [at [expr {min($x0, $x1)}]] [at [expr {min($y0, $y1)}]] \
        [at [expr {max($x0, $x1)}]] [at [expr {max($y0, $y1)}]]
    paint $layer
}

proc pin {name layer x y} {
    box [at [expr {$x - 0.1}]] [at [expr {$y - 0.1}]] [at [expr {$x + 0.1}]] [at [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Metal2 to metal4 at one point
proc stack24 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Metal4 to TopMetal1 at (x, y), the TopMetal1 pad reaching to y1
proc stack46 {x y y1} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 1.7}]
    rect via5 [expr {$x - 0.31}] [expr {$y + 0.98}] [expr {$x + 0.31}] [expr {$y + 1.6}]
    rect metal6 [expr {$x - 0.82}] [expr {$y + 0.3}] [expr {$x + 0.82}] $y1
}

# Metal4 from a via3 at y0 to a via3 on a metal3 track at y1
proc riser {x y0 y1} {
    rect metal4 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
}

# Transistor centred at (x, y)
proc mos {name type w l nf x y} {
    set dx [half_width $l $nf]
    set dy [half_height $w]
    box [at [expr {$x - $dx}]] [at [expr {$y - $dy}]] [at [expr {$x - $dx}]] [at [expr {$y - $dy}]]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1
}

# Columns of a device, drains at even k and sources at odd k
proc columns {l nf x first} {
    set p [pitch $l]
    set result {}
    for {set k $first} {$k <= $nf} {incr k 2} {
        lappend result [expr {$x - $nf * $p / 2.0 + $k * $p}]
    }
    return $result
}

# Metal3 comb from every other column to a bus at ybus
proc comb {l nf x y first ybus {x0 ""} {x1 ""}} {
    set xs [columns $l $nf $x $first]
    foreach xc $xs {
        rect via2 [expr {$xc - 0.1}] [expr {$y - 0.15}] [expr {$xc + 0.1}] [expr {$y + 0.15}]
        if {$ybus > $y} {
            rect metal3 [expr {$xc - 0.14}] [expr {$y - 0.15}] [expr {$xc + 0.14}] $ybus
        } else {
            rect metal3 [expr {$xc - 0.14}] [expr {$y + 0.15}] [expr {$xc + 0.14}] $ybus
        }
    }
    if {$x0 eq ""} { set x0 [expr {[lindex $xs 0] - 0.14}] }
    if {$x1 eq ""} { set x1 [expr {[lindex $xs end] + 0.14}] }
    rect metal3 $x0 [expr {$ybus - 0.2}] $x1 [expr {$ybus + 0.2}]
}

# Metal2 gate strap of a device, above its centre for side 1
proc strap {w y side} {
    set near [expr {$y + $side * ($w / 2.0 + 0.075)}]
    set far [expr {$y + $side * ($w / 2.0 + 0.365)}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# Metal1 tabs from a rail to the guard ring of the device beside it. They sit at the ring's
# sides, since a wide rail along the ring would stand too close to the gate strap inside.
proc tabs {x half y0 y1} {
    foreach side {-1 1} {
        set xs [expr {$x + $side * $half}]
        rect metal1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $y1
    }
}

# Metal1 between the guard rings of two stacked devices
proc bridge {x half y0 y1} {
    foreach side {-1 1} {
        set xs [expr {$x + $side * $half}]
        rect metal1 [expr {$xs - 0.15}] $y0 [expr {$xs + 0.15}] $y1
    }
}

# Transconductor array

# Heights in a half unit from the vss rail outwards
set stack(en) 2.79
set stack(mn) 6.17
set stack(mp) 10.45
set stack(ep) 15.33
set stack(source_n) 4.73
set stack(out) 8.06
set stack(source_p) 12.39
set stack(vss_bus) 0.4
set stack(vdd_edge) 18.22
set stack(vdd_inner) 18.6
set stack(vdd_bus) 18.95
set stack(vdd_far) 19.3

# The four devices of a half unit or a dummy column with their guard rings tied, fingers
# given for en, mn, mp and ep
proc device_stack {name x y0 dir fingers} {
    global stack
    foreach {key value} [array get stack] { set Y($key) [expr {$y0 + $dir * $value}] }
    lassign $fingers en mn mp ep
    mos ${name}_en sg13_lv_nmos 2 0.13 $en $x $Y(en)
    mos ${name}_mn sg13_lv_nmos 1 0.3 $mn $x $Y(mn)
    mos ${name}_mp sg13_lv_pmos 2 0.3 $mp $x $Y(mp)
    mos ${name}_ep sg13_lv_pmos 4 0.13 $ep $x $Y(ep)
    tabs $x [half_width 0.13 $en] [expr {$y0 + $dir * 0.8}] [expr {$Y(en) - $dir * 1.51}]
    tabs $x [half_width 0.13 $ep] [expr {$Y(ep) + $dir * 2.51}] [expr {$y0 + $dir * 18.3}]
    bridge $x [half_width 0.13 $en] [expr {$Y(en) + $dir * 1.51}] [expr {$Y(mn) - $dir * 1.01}]
    bridge $x [half_width 0.13 $ep] [expr {$Y(ep) - $dir * 2.51}] [expr {$Y(mp) + $dir * 1.51}]
}

# Half of a transconductor unit, from the vss rail at y0 outwards in the direction dir.
# lanes holds the x offsets of the gate, out, en and ep risers, ends their tracks.
proc half_unit {name x y0 dir lanes ends} {
    global stack
    foreach {key value} [array get stack] { set Y($key) [expr {$y0 + $dir * $value}] }
    lassign $lanes gate_lane out_lane en_lane ep_lane
    set xg [expr {$x + $gate_lane}]
    set xo [expr {$x + $out_lane}]
    set xe [expr {$x + $en_lane}]
    set xp [expr {$x + $ep_lane}]
    set fingers 31
    device_stack $name $x $y0 $dir [list 22 $fingers 31 22]

    # sources and drains
    set out_end [expr {max($xo, $x + 9.86) + 0.15}]
    comb 0.13 22 $x $Y(en) 0 $Y(source_n)
    comb 0.13 22 $x $Y(en) 1 $Y(vss_bus)
    comb 0.3 $fingers $x $Y(mn) 1 $Y(source_n)
    comb 0.3 $fingers $x $Y(mn) 0 $Y(out) "" $out_end
    comb 0.3 31 $x $Y(mp) 0 $Y(out) "" $out_end
    comb 0.3 31 $x $Y(mp) 1 $Y(source_p)
    comb 0.13 22 $x $Y(ep) 0 $Y(source_p)
    comb 0.13 22 $x $Y(ep) 1 $Y(vdd_bus)

    # gate, joined left of the stack
    lassign [strap 1 $Y(mn) $dir] a0 a1
    lassign [strap 2 $Y(mp) [expr {-$dir}]] b0 b1
    rect metal2 [expr {$xg - 0.15}] $a0 [expr {$x - 10.2}] $a1
    rect metal2 [expr {$xg - 0.15}] $b0 [expr {$x - 10.2}] $b1
    rect metal2 [expr {$xg - 0.15}] [expr {min($a0, $b0)}] [expr {$xg + 0.15}] [expr {max($a1, $b1)}]
    stack24 $xg $Y(out)

    # enable gates
    # The generator's strap of an l = 0.13 device ends short of its last column, so the
    # extensions start 0.4 um inside it.
    lassign [strap 2 $Y(en) [expr {-$dir}]] c0 c1
    rect metal2 [expr {$x + 5.2}] $c0 [expr {$xe + 0.15}] $c1
    stack24 $xe [expr {($c0 + $c1) / 2.0}]
    lassign [strap 4 $Y(ep) $dir] d0 d1
    rect metal2 [expr {$x + 5.2}] $d0 [expr {$xp + 0.15}] $d1
    stack24 $xp [expr {($d0 + $d1) / 2.0}]

    # risers
    rect via3 [expr {$xo - 0.1}] [expr {$Y(out) - 0.15}] [expr {$xo + 0.1}] [expr {$Y(out) + 0.15}]
    lassign $ends gate_end out_end en_end ep_end
    riser $xg $Y(out) $gate_end
    riser $xo $Y(out) $out_end
    riser $xe [expr {($c0 + $c1) / 2.0}] $en_end
    riser $xp [expr {($d0 + $d1) / 2.0}] $ep_end
}

# Dummy column, four fingers of each device with every terminal on its rail
proc dummy_column {name x y0 dir} {
    global stack
    foreach {key value} [array get stack] { set Y($key) [expr {$y0 + $dir * $value}] }
    device_stack $name $x $y0 $dir {4 4 4 4}
    lassign [strap 1 $Y(mn) $dir] a0 a1
    lassign [strap 2 $Y(mp) [expr {-$dir}]] b0 b1
    rect metal2 [expr {$x - 1.6}] $y0 [expr {$x + 1.6}] [expr {$dir > 0 ? $a1 : $a0}]
    rect metal2 [expr {$x - 1.6}] [expr {$dir > 0 ? $b0 : $b1}] [expr {$x + 1.6}] $Y(vdd_bus)
}

# Rails, metal1 to metal3
proc vss_rail {x0 x1 y0} {
    rect metal1 $x0 [expr {$y0 - 0.9}] $x1 [expr {$y0 + 0.9}]
    rect metal2 $x0 [expr {$y0 - 0.6}] $x1 [expr {$y0 + 0.6}]
    rect metal3 $x0 [expr {$y0 - 0.6}] $x1 [expr {$y0 + 0.6}]
    rect via1 $x0 [expr {$y0 - 0.6}] $x1 [expr {$y0 - 0.1}]
    rect via2 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y0 + 0.6}]
}

proc vdd_rail {x0 x1 y0 dir} {
    global stack
    foreach key {vdd_edge vdd_inner vdd_bus vdd_far} { set Y($key) [expr {$y0 + $dir * $stack($key)}] }
    rect metal1 $x0 $Y(vdd_edge) $x1 $Y(vdd_far)
    rect metal2 $x0 $Y(vdd_inner) $x1 $Y(vdd_far)
    rect metal3 $x0 $Y(vdd_inner) $x1 $Y(vdd_far)
    rect via1 $x0 $Y(vdd_inner) $x1 $Y(vdd_bus)
    rect via2 $x0 $Y(vdd_bus) $x1 $Y(vdd_far)
}

# Units, in the top row from the left. The bottom row holds them in the opposite order, so
# both halves of every unit lie point-symmetric about the array's centre.
set units {fb_ip fb_qp lna_p lna_n fb_qn fb_in}
set top_lanes {-11.8 10.5 6.9 7.8}
set bottom_lanes {-12.7 11.4 8.7 9.6}
set port_x -10
set vss_line 41.5
set resistor_bottom 43.0
set vbias_line 75.3

# Input capacitors in three rows of two, p units on the left and n units on the right, so
# that both units of a pair are wired alike. The upper rows reach the channel down lanes
# beside the capacitors. rbottom, rtop and lane are x positions, mirrored about x = 85
# except where a riser of the array stands in the way.
set capacitor_x {lna_p 55 lna_n 115 fb_ip 55 fb_in 115 fb_qp 55 fb_qn 115}
array set capacitor_bottom {lna_p 77.0 lna_n 77.0 fb_ip 136.9 fb_in 136.9 fb_qp 196.8 fb_qn 196.8}
array set divider {
    fb_ip {rbottom 14 rtop 24 lane 22}
    fb_in {rbottom 156 rtop 146 lane 148}
    fb_qp {rbottom 10 rtop 20 lane 18}
    fb_qn {rbottom 162.2 rtop 150 lane 152}
}
proc capacitor_centre_y {unit} { global capacitor_bottom; expr {$capacitor_bottom($unit) + 27.95} }

proc track_y {index} { expr {20.6 + 1.5 * $index} }
proc gate_track {unit} { global units; track_y [expr {2 + [lsearch $units $unit]}] }
proc out_track {unit} { global units; track_y [expr {8 + [lsearch $units $unit]}] }
set en_track [track_y 0]
set enb_track [track_y 1]

# x extent of each track
proc reach {key x} {
    global extent
    if {![info exists extent($key)]} { set extent($key) [list $x $x]; return }
    lassign $extent($key) x0 x1
    set extent($key) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
}

proc transconductor_array {} {
    global units top_lanes bottom_lanes en_track enb_track
    vss_rail -6 176 0
    vdd_rail -6 176 0 1
    vdd_rail -6 176 0 -1
    foreach dir {1 -1} tag {top bottom} {
        dummy_column dummy_left_$tag 3.18 0 $dir
        dummy_column dummy_right_$tag 166.82 0 $dir
    }
    set column 0
    foreach unit $units {
        set x [expr {20 + 26 * $column}]
        set partner [lindex $units [expr {5 - $column}]]
        foreach dir {1 -1} name [list $unit $partner] lanes [list $top_lanes $bottom_lanes] half {a b} {
            # The LNA's enable devices are held on from the rails.
            if {[string match lna* $name]} {
                set ends [list [gate_track $name] [out_track $name] 18.95 0]
            } else {
                set ends [list [gate_track $name] [out_track $name] $en_track $enb_track]
            }
            half_unit ${name}_$half $x 0 $dir $lanes $ends
            foreach offset $lanes key [list gate_$name out_$name en enb] {
                if {[string match lna* $name] && $key in {en enb}} continue
                reach $key [expr {$x + $offset}]
            }
        }
        incr column
    }
}

# Input capacitors and bias resistors

# rppd with its boundary's bottom at y0 and its substrate ring tied to the vss line
proc resistor {name x length y0} {
    global vss_line
    box [at [expr {$x - 0.81}]] [at $y0] [at [expr {$x - 0.81}]] [at $y0]
    magic::gencell sg13g2::rppd $name w 0.5 l $length bar 0
    set tie [expr {$x - 0.5}]
    rect metal1 [expr {$tie - 0.25}] [expr {$y0 + 0.08}] [expr {$tie + 0.25}] [expr {$vss_line + 0.4}]
    rect via1 [expr {$tie - 0.1}] [expr {$vss_line + 0.5}] [expr {$tie + 0.1}] [expr {$vss_line + 0.8}]
    rect metal2 [expr {$tie - 0.25}] [expr {$vss_line - 0.2}] [expr {$tie + 0.25}] [expr {$vss_line + 0.9}]
    rect via2 [expr {$tie - 0.1}] [expr {$vss_line - 0.15}] [expr {$tie + 0.1}] [expr {$vss_line + 0.15}]
    return [list [expr {$y0 + 0.75}] [expr {$y0 + $length + 1.23}]]
}

proc inputs {} {
    global capacitor_x capacitor_bottom divider resistor_bottom vbias_line
    foreach {unit c} $capacitor_x {
        set bottom $capacitor_bottom($unit)
        box [at [expr {$c - 27.95}]] [at $bottom] [at [expr {$c - 27.95}]] [at $bottom]
        magic::gencell sg13g2::cap_cmim cc_$unit w 54.7 l 54.7 wmax 75 lmax 75
        set inward [expr {$c < 85 ? 1 : -1}]

        if {[string match lna* $unit]} {
            # bottom plate to the gate
            set xb [expr {$c - 5}]
            rect metal5 [expr {$xb - 0.4}] [expr {$bottom - 2.6}] [expr {$xb + 0.4}] [expr {$bottom + 0.3}]
            rect via4 [expr {$xb - 0.1}] [expr {$bottom - 2.45}] [expr {$xb + 0.1}] [expr {$bottom - 2.15}]
            riser $xb [expr {$bottom - 2.3}] [gate_track $unit]
            reach gate_$unit $xb

            # self-bias from drain to gate
            set xr [expr {$c - 15 * $inward}]
            lassign [resistor rbias_$unit $xr 23.1 $resistor_bottom] low high
            stack24 $xr $low
            riser $xr $low [gate_track $unit]
            reach gate_$unit $xr
            stack24 $xr $high
            set xj [expr {$xr + 1.5 * $inward}]
            rect metal4 [expr {min($xr, $xj) - 0.15}] [expr {$high - 0.15}] [expr {max($xr, $xj) + 0.15}] [expr {$high + 0.15}]
            riser $xj $high [out_track $unit]
            reach out_$unit $xj
            continue
        }

        array set at_x $divider($unit)
        set edge [expr {$c - 27.95 * $inward}]

        # bottom plate to the gate, from its outer side down a lane
        set yb [expr {$bottom + 12}]
        rect metal5 [expr {min($at_x(lane) - 0.4, $edge + 0.3 * $inward)}] [expr {$yb - 0.4}] \
            [expr {max($at_x(lane) + 0.4, $edge + 0.3 * $inward)}] [expr {$yb + 0.4}]
        rect via4 [expr {$at_x(lane) - 0.1}] [expr {$yb - 0.15}] [expr {$at_x(lane) + 0.1}] [expr {$yb + 0.15}]
        riser $at_x(lane) $yb [gate_track $unit]
        reach gate_$unit $at_x(lane)

        # divider: rbottom from the gate to vbias_gm, rtop from the gate to the input
        lassign [resistor rbottom_$unit $at_x(rbottom) 28.9 $resistor_bottom] low high
        stack24 $at_x(rbottom) $low
        riser $at_x(rbottom) $low [gate_track $unit]
        reach gate_$unit $at_x(rbottom)
        stack24 $at_x(rbottom) $high
        riser $at_x(rbottom) $high $vbias_line
        reach vbias $at_x(rbottom)

        set xt $at_x(rtop)
        lassign [resistor rtop_$unit $xt 3.9 $resistor_bottom] low high
        stack24 $xt $low
        riser $xt $low [gate_track $unit]
        reach gate_$unit $xt
        stack24 $xt $high
        set yt [expr {$bottom + 36}]
        rect metal4 [expr {$xt - 0.15}] [expr {$high - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]
        stack46 $xt $yt [expr {$yt + 1.95}]
        rect metal6 [expr {min($xt - 0.82, $edge + 1.3 * $inward)}] [expr {$yt + 0.3}] \
            [expr {max($xt + 0.82, $edge + 1.3 * $inward)}] [expr {$yt + 1.95}]
    }
}

# Metal3 tracks over their reach, the ports' tracks carried to the left edge
proc tracks {} {
    global extent units port_x en_track enb_track vbias_line vss_line
    foreach unit $units {
        lassign $extent(gate_$unit) x0 x1
        rect metal3 [expr {$x0 - 0.3}] [expr {[gate_track $unit] - 0.2}] [expr {$x1 + 0.3}] [expr {[gate_track $unit] + 0.2}]
        lassign $extent(out_$unit) x0 x1
        if {![string match lna* $unit]} { set x0 $port_x }
        rect metal3 [expr {$x0 - 0.3}] [expr {[out_track $unit] - 0.2}] [expr {$x1 + 0.3}] [expr {[out_track $unit] + 0.2}]
    }
    foreach key {en enb vbias} y [list $en_track $enb_track $vbias_line] {
        lassign $extent($key) x0 x1
        rect metal3 $port_x [expr {$y - 0.2}] [expr {$x1 + 0.3}] [expr {$y + 0.2}]
    }
    rect metal3 $port_x [expr {$vss_line - 0.2}] 176 [expr {$vss_line + 0.2}]

    # supplies joined at both ends of the array
    foreach x {-5.2 175.2} { riser $x -18.95 18.95; rect via3 [expr {$x - 0.1}] -19.1 [expr {$x + 0.1}] -18.8 }
    foreach x {-4.0 174.0} { riser $x 0 $vss_line; rect via3 [expr {$x - 0.1}] -0.15 [expr {$x + 0.1}] 0.15 }
}

# Quads, last LO stage and output capacitors
# The two Co plates are the RF nodes, with the switches in two columns between them. Each
# row pair holds the up and down switch of one phase on a shared source bus, and each row's
# gate node is tapped on the centre line so that both of its switches see equal wiring.

# Transistor centred at (x, y) with its gate contacts on one side only, the top for side 1.
# A second row of contacts would double the gate's wiring capacitance to the body and the
# supplies. Left to itself, the generator draws the ring too close to the gate ends on the
# side without contacts for pSD.i and pSD.j, so set_y_to_guard puts them 0.65 um apart.
# The ring then lies 1.65 um from the centre on that side and 1.84 um on the other.
proc one_sided_mos {name type nf x y side {coverage 100}} {
    set dx [half_width 0.13 $nf]
    set dy [expr {$side > 0 ? 1.5 : 1.69}]
    box [at [expr {$x - $dx}]] [at [expr {$y - $dy}]] [at [expr {$x - $dx}]] [at [expr {$y - $dy}]]
    magic::gencell sg13g2::$type $name w 2 l 0.13 nf $nf guard 1 conn_gates 1 set_y_to_guard 0.32 \
        topc [expr {$side > 0}] botc [expr {$side < 0}] viasrc $coverage viadrn $coverage
}

# Vias and pads
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc flat_cut {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}

proc landing {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc horizontal {layer x0 x1 y {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vertical {layer x y0 y1 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Metal3 track at y joined to a Metal4 line at x
proc metal3_to_metal4 {x y} {
    landing metal3 $x $y
    cut via3 $x $y
    landing metal4 $x $y
}

# Metal2 to Metal4 at one point
proc metal2_to_metal4 {x y} {
    landing metal2 $x $y
    cut via2 $x $y
    landing metal3 $x $y
    cut via3 $x $y
    landing metal4 $x $y
}

# Metal2 over the full height of a gate strap from the gate contact left of x - 0.15 to
# the one right of x + 0.15. The strap is a 0.2 um bar with a bump at every gate, so a link
# that lands between two bumps would leave 5 nm notches.
proc strap_fill {nf cx x y side} {
    set contacts {}
    for {set m 0} {$m < $nf} {incr m} {
        lappend contacts [expr {$cx + ($m + 0.5 - $nf / 2.0) * 0.51}]
    }
    set left [lindex $contacts 0]
    set right [lindex $contacts end]
    foreach contact $contacts {
        if {$contact <= $x - 0.15} { set left $contact }
    }
    foreach contact [lreverse $contacts] {
        if {$contact >= $x + 0.15} { set right $contact }
    }
    lassign [strap 2 $y $side] y0 y1
    rect metal2 $left $y0 $right $y1
}

proc place_cap {name x y side} {
    box [at $x] [at $y] [at $x] [at $y]
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75
}

# rppd centred at (x, y); its boundary is 2.12 x 26.48 um
proc place_resistor {name x y} {
    box [at [expr {$x - 1.06}]] [at [expr {$y - 13.24}]] [at [expr {$x - 1.06}]] [at [expr {$y - 13.24}]]
    magic::gencell sg13g2::rppd $name w 1 l 24.5 bar 0
}

# Supply rail on Metal1, Metal2 and Metal3 from x0 to x1, centred at y
proc supply {x0 x1 y} {
    horizontal metal1 $x0 $x1 $y 0.6
    horizontal metal2 $x0 $x1 $y 0.6
    horizontal metal3 $x0 $x1 $y 0.6
    horizontal via1 [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y - 0.15}] 0.2
    horizontal via2 [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.15}] 0.2
}

# One switch of a quad at (x, y). face is 1 when the source bus lies above the device.
# The drain bus runs on the other side to xif, where the IF line goes down on Metal4, and
# the gate contacts lie on that side too. Source and drain take Via1 over 40% of the finger
# only, which keeps the Metal2 of neighbouring columns short, since their coupling loads
# the RF node through every switch.
proc quad_switch {name x y face xif} {
    one_sided_mos $name sg13_lv_nmos 20 $x $y [expr {-$face}] 40
    set ydrain [expr {$y - $face * 2.0}]
    if {$xif > $x} {
        comb 0.13 20 $x $y 0 $ydrain "" [expr {$xif + 0.15}]
    } else {
        comb 0.13 20 $x $y 0 $ydrain [expr {$xif - 0.15}] ""
    }
    metal3_to_metal4 $xif $ydrain
}

# Source bus shared by the up switch above it and the down switch below it, out to the
# Co plate edge at xplate
proc source_bus {x y xplate} {
    if {$xplate < $x} {
        comb 0.13 20 $x [expr {$y + 2.0}] 1 $y [expr {$xplate - 0.15}] ""
        comb 0.13 20 $x [expr {$y - 2.0}] 1 $y [expr {$xplate - 0.15}] ""
    } else {
        comb 0.13 20 $x [expr {$y + 2.0}] 1 $y "" [expr {$xplate + 0.15}]
        comb 0.13 20 $x [expr {$y - 2.0}] 1 $y "" [expr {$xplate + 0.15}]
    }
    # down to Metal3, up to the plate's Metal5
    landing metal4 $xplate $y
    cut via3 $xplate $y
    cut via4 $xplate $y
}

# Gate node of one row: Metal2 from the p switch's strap to the n switch's strap, a tap at
# the centre line and a Metal3 jog to the trunk at xtrunk, which runs down to a Metal5
# branch at ybranch. The trunk is on Metal4 for side 1 and on Metal5 for side -1, so that
# the two trunks of a phase, side by side, share no layer.
proc gate_node {xp xn xc y side xtrunk ybranch} {
    set near [expr {$y + $side * 1.075}]
    set far [expr {$y + $side * 1.365}]
    set yg [expr {$y + $side * 1.22}]
    rect metal2 [expr {$xp + 4.7}] $near [expr {$xn - 4.7}] $far
    horizontal metal2 [expr {$xp + 6.6}] [expr {$xn - 6.6}] $yg 0.4
    landing metal3 $xc $yg
    cut via2 $xc $yg
    horizontal metal3 [expr {min($xc, $xtrunk) - 0.15}] [expr {max($xc, $xtrunk) + 0.15}] $yg
    metal3_to_metal4 $xtrunk $yg
    if {$side > 0} {
        vertical metal4 $xtrunk $ybranch $yg
        landing metal4 $xtrunk $ybranch
        cut via4 $xtrunk $ybranch
        landing metal5 $xtrunk $ybranch
    } else {
        cut via4 $xtrunk $yg
        landing metal5 $xtrunk $yg
        vertical metal5 $xtrunk [expr {$ybranch - 0.15}] $yg
    }
}

# Last LO stage of one quad's phase: coupling cap, inverter below it and the bias
# resistor below that. toward is 1 when the cap's tap and the input lie on the right.
# Returns the x of the tap and of the end of the input strap.
proc driver_cell {name kind cx toward ycap yvgate} {
    if {$kind eq "up"} {
        set nf_n 15
        set nf_p 30
    } else {
        set nf_n 6
        set nf_p 12
    }
    set yp [expr {$ycap - 4.4}]
    set yn [expr {$yp - 4.4}]
    set ytop [expr {$ycap + 17.8}]
    set xtap [expr {$cx + $toward * 7.0}]
    set xout [expr {$cx - $toward * 7.0}]

    place_cap coupling_${name} [expr {$cx - 8.9}] $ycap 16.6

    # tap: TopMetal1 out of the top plate, TopVia1 and Via4 on a Metal5 island
    rect metal6 [expr {$xtap - 0.9}] [expr {$ytop - 1.8}] [expr {$xtap + 0.9}] [expr {$ytop + 2.6}]
    rect metal5 [expr {$xtap - 0.5}] [expr {$ytop + 0.8}] [expr {$xtap + 0.5}] [expr {$ytop + 2.4}]
    rect via5 [expr {$xtap - 0.31}] [expr {$ytop + 1.59}] [expr {$xtap + 0.31}] [expr {$ytop + 2.21}]
    cut via4 $xtap [expr {$ytop + 1.1}]
    landing metal4 $xtap [expr {$ytop + 1.1}]

    # bottom plate: a Metal5 tongue well clear of the MIM, then Metal4 to the output bus
    rect metal5 [expr {$xout - 0.5}] [expr {$ycap - 1.3}] [expr {$xout + 0.5}] [expr {$ycap + 0.3}]
    cut via4 $xout [expr {$ycap - 0.9}]
    vertical metal4 $xout [expr {$yp - 2.35}] [expr {$ycap - 0.75}]
    cut via3 $xout [expr {$yp - 2.2}]

    # inverter
    one_sided_mos driver_${name}_pmos sg13_lv_pmos $nf_p $cx $yp -1
    one_sided_mos driver_${name}_nmos sg13_lv_nmos $nf_n $cx $yn 1
    set drains [concat [columns 0.13 $nf_p $cx 0] [columns 0.13 $nf_n $cx 0]]
    set x0 [expr {min($xout - 0.15, [tcl::mathfunc::min {*}$drains] - 0.14)}]
    set x1 [expr {max($xout + 0.15, [tcl::mathfunc::max {*}$drains] + 0.14)}]
    comb 0.13 $nf_p $cx $yp 0 [expr {$yp - 2.2}] $x0 $x1
    comb 0.13 $nf_n $cx $yn 0 [expr {$yn + 2.2}] $x0 $x1
    comb 0.13 $nf_p $cx $yp 1 [expr {$yp + 2.8}]
    comb 0.13 $nf_n $cx $yn 1 [expr {$yn - 2.8}]
    tabs $cx [half_width 0.13 $nf_p] [expr {$yp + 1.3}] [expr {$yp + 2.8}]
    tabs $cx [half_width 0.13 $nf_n] [expr {$yn - 2.8}] [expr {$yn - 1.3}]
    strap_fill $nf_p $cx $cx $yp -1
    strap_fill $nf_n $cx $cx $yn 1
    vertical metal2 $cx [expr {$yn + 1.22}] [expr {$yp - 1.22}]

    # input: the end of the nmos's gate strap on the tap side
    set strap_end [expr {$cx + $toward * ($nf_n * 0.51 / 2.0 - 0.4)}]

    # bias resistor under the inverter, on the tap's side
    set yr [expr {$yn - 3.1 - 0.9 - 13.42}]
    place_resistor bias_${name} $xtap $yr
    tabs $xtap 1.06 [expr {$yr + 13.0}] [expr {$yn - 2.8}]
    set yhead [expr {$yr + 12.49}]
    flat_cut via2 $xtap $yhead
    rect metal3 [expr {$xtap - 0.25}] [expr {$yhead - 0.15}] [expr {$xtap + 0.25}] [expr {$yhead + 0.15}]
    flat_cut via3 $xtap $yhead
    vertical metal4 $xtap [expr {$yhead - 0.15}] [expr {$ytop + 1.1}]
    set yfoot [expr {$yr - 12.49}]
    flat_cut via2 $xtap $yfoot
    vertical metal3 $xtap [expr {$yvgate - 0.2}] [expr {$yfoot + 0.15}]

    return [list $xtap $strap_end]
}

# Returns the pin boxes as a dict of {x0 y0 x1 y1} in um by port name, for the labels.
proc switching {x0 y0} {
    # floor plan: the centre line sits one half of the driver row from the left edge
    set xc [expr {$x0 + 17.8 + 3 * 18.6 + 9.3}]
    set ybottom $y0
    set yvgate [expr {$y0 + 4.4}]
    set ycap [expr {$y0 + 44.84}]
    set yp [expr {$ycap - 4.4}]
    set yn [expr {$yp - 4.4}]
    set yjoin [expr {$y0 + 65.4}]
    set ybranch [expr {$y0 + 74.45}]
    set yvss_line [expr {$y0 + 74.5}]
    set yco [expr {$y0 + 78.5}]
    set ypair [expr {$y0 + 106.5}]
    set ytop [expr {$yco + 52.8 + 3.5}]

    set xswitch 15.61
    set xplate 22.02
    set edge 22.52
    set phases {0 90 180 270}
    # Each phase's two driver cells stand side by side, their inputs facing each other on one
    # short link. The upper switch pairs take the inner cells, and the up cell of a pair is
    # the inner one, so the longer trunks meet the shorter branches.
    set side [dict create 0 -1 90 1 180 -1 270 1]
    set outer [dict create 0 0 90 0 180 1 270 1]

    # IF nets of each switch drain: quad, phase, side
    set if_net [dict create \
        down,0,p tia_ip down,0,n tia_in down,90,p tia_qp down,90,n tia_qn \
        down,180,p tia_in down,180,n tia_ip down,270,p tia_qn down,270,n tia_qp \
        up,0,p y_in up,0,n y_ip up,90,p y_qn up,90,n y_qp \
        up,180,p y_ip up,180,n y_in up,270,p y_qp up,270,n y_qn]
    set pins {tia_ip tia_in tia_qp tia_qn y_ip y_in y_qp y_qn}

    # output coupling caps and their plate edges towards the switches
    place_cap output_p [expr {$xc - $edge - 52.8}] $yco 51.6
    place_cap output_n [expr {$xc + $edge}] $yco 51.6
    set ylow [expr {$ypair - 27.0 - 0.6}]
    set yhigh [expr {$ypair + 0.6}]
    rect metal5 [expr {$xc - $edge - 0.6}] $ylow [expr {$xc - $edge + 1.0}] $yhigh
    rect metal5 [expr {$xc + $edge - 1.0}] $ylow [expr {$xc + $edge + 0.6}] $yhigh
    foreach xcap [list [expr {$xc - $edge - 26.4}] [expr {$xc + $edge + 26.4}]] {
        rect metal6 [expr {$xcap - 3.0}] [expr {$yco + 51.0}] [expr {$xcap + 3.0}] $ytop
    }

    # switch rows
    set row 0
    foreach phase $phases k {0 1 2 3} {
        set y [expr {$ypair - 9.0 * $k}]
        set xp [expr {$xc - $xswitch}]
        set xn [expr {$xc + $xswitch}]
        foreach quad {up down} face {-1 1} {
            set yrow [expr {$y - $face * 2.0}]
            set slot [expr {5.2 + 0.6 * $row}]
            set net_p [dict get $if_net $quad,$phase,p]
            set net_n [dict get $if_net $quad,$phase,n]
            quad_switch switch_${quad}${phase}_p $xp $yrow $face [expr {$xc - $slot}]
            quad_switch switch_${quad}${phase}_n $xn $yrow $face [expr {$xc + $slot}]
            dict set left $net_p [list [expr {$xc - $slot}] [expr {$yrow - $face * 2.0}]]
            dict set right $net_n [list [expr {$xc + $slot}] [expr {$yrow - $face * 2.0}]]
            # trunks on the side of the phase's driver cells, nested so that no branch
            # crosses another trunk or tap line
            set order [expr {2 * [dict get $outer $phase] + ($quad eq "down")}]
            set xtrunk [expr {$xc + [dict get $side $phase] * (0.6 + 1.1 * $order)}]
            set yb [expr {$ybranch - 1.05 * (3 - $order)}]
            gate_node $xp $xn $xc $yrow [expr {-$face}] $xtrunk $yb
            dict set trunk $quad,$phase [list $xtrunk $yb $order]
            incr row
        }
        source_bus $xp $y [expr {$xc - $xplate}]
        source_bus $xn $y [expr {$xc + $xplate}]
        # guard rings: across the source bus, then to the next pair
        bridge $xp [half_width 0.13 20] [expr {$y - 1.0}] [expr {$y + 1.0}]
        bridge $xn [half_width 0.13 20] [expr {$y - 1.0}] [expr {$y + 1.0}]
        if {$k < 3} {
            bridge $xp [half_width 0.13 20] [expr {$y - 5.5}] [expr {$y - 3.5}]
            bridge $xn [half_width 0.13 20] [expr {$y - 5.5}] [expr {$y - 3.5}]
        }
    }

    # switch rings to vss: a Metal1 line under the last row and down the centre line
    set ylast [expr {$ypair - 27.0 - 2.0}]
    tabs [expr {$xc - $xswitch}] [half_width 0.13 20] [expr {$yvss_line - 0.3}] [expr {$ylast - 1.5}]
    tabs [expr {$xc + $xswitch}] [half_width 0.13 20] [expr {$yvss_line - 0.3}] [expr {$ylast - 1.5}]
    horizontal metal1 [expr {$xc - $xswitch - 5.9}] [expr {$xc + $xswitch + 5.9}] $yvss_line 0.6
    vertical metal1 $xc [expr {$yn - 3.1}] [expr {$yvss_line + 0.3}] 0.8

    # IF lines: the p and n drains of each net meet on Metal3 below the switches,
    # and one Metal4 line takes the net down to its pin
    foreach net $pins index {0 1 2 3 4 5 6 7} {
        lassign [dict get $left $net] xl yl
        lassign [dict get $right $net] xr yr
        set yj [expr {$yjoin + 0.7 * $index}]
        set xpin [expr {$xc + 1.3 * ($index - 3.5)}]
        vertical metal4 $xl $yj $yl
        vertical metal4 $xr $yj $yr
        metal3_to_metal4 $xl $yj
        metal3_to_metal4 $xr $yj
        horizontal metal3 [expr {$xl - 0.15}] [expr {$xr + 0.15}] $yj
        metal3_to_metal4 $xpin $yj
        vertical metal4 $xpin $ybottom $yj
        rect metal4 [expr {$xpin - 0.5}] $ybottom [expr {$xpin + 0.5}] [expr {$ybottom + 1.0}]
        dict set pin_box $net [list [expr {$xpin - 0.5}] $ybottom [expr {$xpin + 0.5}] [expr {$ybottom + 1.0}]]
    }

    # driver cells in pairs, the up cell nearer the centre line, with the taps and inputs
    # towards the middle of the pair
    set yinput [expr {$yn + 1.22}]
    foreach phase $phases {
        set s [dict get $side $phase]
        set step [expr {17.8 + 37.2 * [dict get $outer $phase]}]
        foreach quad {up down} slot {0 1} toward [list $s [expr {-$s}]] {
            set cx [expr {$xc + $s * ($step + 18.6 * $slot)}]
            lassign [driver_cell ${quad}${phase} $quad $cx $toward $ycap $yvgate] xtap xend
            # Metal5 branch: the lower branches step down past the IF lines, about 3 um apart
            lassign [dict get $trunk $quad,$phase] xtrunk yb order
            set xstep [expr {$xc + $s * (10.5 + 0.9 * $order)}]
            set ylow [expr {$y0 + 65.0 + 3.0 * $order}]
            if {$order == 3} { set ylow $yb }
            horizontal metal5 [expr {min($xstep, $xtrunk) - 0.15}] [expr {max($xstep, $xtrunk) + 0.15}] $yb
            vertical metal5 $xstep [expr {$ylow - 0.15}] [expr {$yb + 0.15}]
            horizontal metal5 [expr {min($xtap, $xstep) - 0.15}] [expr {max($xtap, $xstep) + 0.15}] $ylow
            vertical metal5 $xtap [expr {$ycap + 17.8 + 2.4}] [expr {$ylow + 0.15}]
            dict set ends $quad $xend
            lappend taps $xtap
            dict set tap_point $quad$phase [list $xtap [expr {$ycap + 17.8}]]
        }
        # LO input: one Metal2 link between the two gate straps and a Metal4 line from its
        # middle straight down to the pin
        set xpin [expr {$xc + $s * ($step + 9.3)}]
        rect metal2 [dict get $ends up] [expr {$yinput - 0.145}] [dict get $ends down] [expr {$yinput + 0.145}]
        metal2_to_metal4 $xpin $yinput
        vertical metal4 $xpin $ybottom $yinput
        rect metal4 [expr {$xpin - 0.5}] $ybottom [expr {$xpin + 0.5}] [expr {$ybottom + 1.0}]
        dict set pin_box d$phase [list [expr {$xpin - 0.5}] $ybottom [expr {$xpin + 0.5}] [expr {$ybottom + 1.0}]]
    }
    global gate_taps
    set gate_taps $tap_point

    # supplies: one rail pair per side, joined across the centre line
    set xleft $x0
    set xright [expr {$xc + 86.0}]
    set yvdd [expr {$yp + 2.8}]
    set yvss [expr {$yn - 2.8}]
    supply $xleft [expr {$xc - 8.5}] $yvdd
    supply [expr {$xc + 8.5}] [expr {$xright - 1.6}] $yvdd
    horizontal metal2 [expr {$xc - 8.6}] [expr {$xc + 8.6}] $yvdd 0.6
    horizontal metal3 [expr {$xc - 8.6}] [expr {$xc + 8.6}] $yvdd 0.6
    supply $xleft $xright $yvss

    # vgate bus along the bottom and its pin pad
    set xfirst [expr {[tcl::mathfunc::min {*}$taps] - 0.3}]
    set xlast [expr {[tcl::mathfunc::max {*}$taps] + 0.3}]
    horizontal metal3 $xfirst $xlast $yvgate 0.4
    set x [expr {$xc + 14.0}]
    rect metal4 [expr {$x - 0.5}] $ybottom [expr {$x + 0.5}] [expr {$yvgate + 0.25}]
    cut via3 $x $yvgate
    dict set pin_box vgate [list [expr {$x - 0.5}] $ybottom [expr {$x + 0.5}] [expr {$ybottom + 1.0}]]
    foreach name {vdd vss} level [list $yvdd $yvss] x [list [expr {$xright - 2.8}] [expr {$xright - 1.1}]] {
        rect metal4 [expr {$x - 0.5}] $ybottom [expr {$x + 0.5}] [expr {$level + 0.3}]
        cut via3 $x $level
        dict set pin_box $name [list [expr {$x - 0.5}] $ybottom [expr {$x + 0.5}] [expr {$ybottom + 1.0}]]
    }
    foreach name {lna_out_p lna_out_n} xcap [list [expr {$xc - $edge - 26.4}] [expr {$xc + $edge + 26.4}]] {
        dict set pin_box $name [list [expr {$xcap - 3.0}] [expr {$ytop - 3.0}] [expr {$xcap + 3.0}] $ytop]
    }
    return $pin_box
}

# Core


# LNA outputs to the output capacitors, on TopMetal1 over the array
proc outputs {pins} {
    global extent
    foreach unit {lna_p lna_n} x {70 100} pad {lna_out_p lna_out_n} {
        set y [out_track $unit]
        reach out_$unit $x
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        lassign [dict get $pins $pad] px0 py0 px1 py1
        set yh [expr {$py1 - 1.64}]
        stack46 $x $y $yh
        rect metal6 [expr {$x - 0.82}] [expr {$y + 0.3}] [expr {$x + 0.82}] [expr {$y + 1.95}]
        rect metal6 [expr {min($x - 0.82, $px0)}] $yh [expr {max($x + 0.82, $px1)}] $py1
    }
}

# Supplies of the switching part to the array's rails, left of both
proc supplies {x0 y0} {
    set yvdd [expr {$y0 + 43.24}]
    set yvss [expr {$y0 + 33.24}]
    rect metal3 [expr {$x0 - 3.0}] [expr {$yvdd - 0.3}] [expr {$x0 + 0.5}] [expr {$yvdd + 0.3}]
    rect via3 [expr {$x0 - 2.6}] [expr {$yvdd - 0.15}] [expr {$x0 - 2.4}] [expr {$yvdd + 0.15}]
    riser [expr {$x0 - 2.5}] $yvdd -18.95
    rect metal3 [expr {$x0 - 2.0}] [expr {$yvss - 0.3}] [expr {$x0 + 0.5}] [expr {$yvss + 0.3}]
    rect via3 [expr {$x0 - 1.6}] [expr {$yvss - 0.15}] [expr {$x0 - 1.4}] [expr {$yvss + 0.15}]
    riser [expr {$x0 - 1.5}] $yvss 0
}

proc ports {pins} {
    global capacitor_x port_x en_track enb_track vbias_line
    set order {
        rf_p rf_n tia_ip tia_in tia_qp tia_qn fb_ip fb_in fb_qp fb_qn x_ip x_in x_qp x_qn
        y_ip y_in y_qp y_qn d0 d90 d180 d270 vgate vbias_gm en enb vdd vss
    }
    array set where {}
    foreach {unit c} $capacitor_x {
        set where([string map {lna_p rf_p lna_n rf_n} $unit]) [list metal6 $c [capacitor_centre_y $unit]]
    }
    foreach unit {fb_ip fb_in fb_qp fb_qn} {
        set where([string map {fb_ x_} $unit]) [list metal3 [expr {$port_x + 0.5}] [out_track $unit]]
    }
    set where(vbias_gm) [list metal3 [expr {$port_x + 0.5}] $vbias_line]
    set where(en) [list metal3 [expr {$port_x + 0.5}] $en_track]
    set where(enb) [list metal3 [expr {$port_x + 0.5}] $enb_track]
    foreach name {tia_ip tia_in tia_qp tia_qn y_ip y_in y_qp y_qn d0 d90 d180 d270 vgate vdd vss} {
        lassign [dict get $pins $name] px0 py0 px1 py1
        set where($name) [list metal4 [expr {($px0 + $px1) / 2.0}] [expr {($py0 + $py1) / 2.0}]]
    }
    foreach name $order {
        lassign $where($name) layer x y
        pin $name $layer $x $y
    }
}

# Names of the inner nets that the benches probe, as the schematic has them
proc inner_names {x0 y0} {
    global extent capacitor_x
    foreach {unit c} $capacitor_x {
        set y [gate_track $unit]
        box [at [expr {$c - 5.1}]] [at [expr {$y - 0.1}]] [at [expr {$c - 4.9}]] [at [expr {$y + 0.1}]]
        label x${unit}.gate c metal3
    }
    foreach name {rfnode_p rfnode_n} x [list [expr {$x0 + 60.6}] [expr {$x0 + 105.2}]] {
        box [at [expr {$x - 0.1}]] [at [expr {$y0 + 90}]] [at [expr {$x + 0.1}]] [at [expr {$y0 + 90.2}]]
        label $name c metal5
    }
    # switch gates, at the taps of their coupling capacitors
    global gate_taps
    dict for {name point} $gate_taps {
        lassign $point x ytap
        box [at [expr {$x - 0.1}]] [at $ytap] [at [expr {$x + 0.1}]] [at [expr {$ytap + 0.2}]]
        label $name c metal6
    }
}

proc build {} {
    set x0 0.5
    set y0 -157.5
    load rf_core -silent
    transconductor_array
    inputs
    set pins [switching $x0 $y0]
    outputs $pins
    tracks
    supplies $x0 $y0
    ports $pins
    gds write rf_core.gds

    # Flat capacitance netlist for simulation, which layout/merge.py reduces to one device per
    # transistor. The generators' own labels go first, because Magic would name nets after them.
    cellname rename rf_core rf_core_drawn
    flatten rf_core
    load rf_core
    select top cell
    box [at -20] [at -170] [at 190] [at 260]
    erase labels
    ports $pins
    inner_names $x0 $y0
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o rf_core_fingers.spice
}

if {[catch build message]} {
    puts stderr "rf_core.tcl: $message"
    exit 1
}
quit -noprompt
