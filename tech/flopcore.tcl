# Flop core drawing procedures

# Paint a 0.17 um cut centred on (x, y)
proc fc_cut {layer x y} {
    grims_rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Paint li1 from (x1, y1) to (x2, y2), 0.17 um wide
proc fc_li {x1 y1 x2 y2} {
    grims_rect locali [expr {min($x1, $x2) - 0.085}] [expr {min($y1, $y2) - 0.085}] \
        [expr {max($x1, $x2) + 0.085}] [expr {max($y1, $y2) + 0.085}]
}

# Paint met1 from (x1, y1) to (x2, y2), 0.14 um wide
proc fc_m1 {x1 y1 x2 y2} {
    grims_rect metal1 [expr {min($x1, $x2) - 0.07}] [expr {min($y1, $y2) - 0.07}] \
        [expr {max($x1, $x2) + 0.07}] [expr {max($y1, $y2) + 0.07}]
}

# Place an mcon with its met1 pad, long along x or y
proc fc_mcon {x y {long y}} {
    fc_cut mcon $x $y
    if {$long eq "x"} {
        grims_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        grims_rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

# Paint a diffusion contact with li1 reaching 0.08 um past it along x or y
proc fc_dc {layer x y {long y}} {
    fc_cut $layer $x $y
    if {$long eq "x"} {
        grims_rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        grims_rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# Paint a poly column from y1 to y2 with a device of each TYPE over each tier
proc fc_gate {x y1 y2 args} {
    grims_rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
    foreach {type tier} $args {
        grims_rect $type [expr {$x - 0.075}] [lindex $tier 0] [expr {$x + 0.075}] [lindex $tier 1]
    }
}

# Paint a poly contact at (x, y) in a 0.27 x 0.33 poly pad, with li1 reaching 0.08 um past it along x or y
proc fc_pc {x y {long y}} {
    fc_cut pc $x $y
    grims_rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    if {$long eq "x"} {
        grims_rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        grims_rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# Tiers, contact rows and lanes of the flop core, y in um (tech/template.md)
set FC_N1 {0.29 0.71}
set FC_CK {0.29 0.65}
set FC_N2 {1.23 1.59}
set FC_P1 {2.14 2.56}
set FC_P2 {3.42 3.84}
set FC_CKP {3.04 3.76}
set FC_CKG {3.325 3.475}
set FC_IQN {0.29 0.94}
set FC_IQP {2.84 3.84}
set FC_Y [dict create n1 0.50 l1 0.955 n2 1.41 mid 1.865 pcl 1.82 p1 2.35 u1 2.77 upad 2.88 u2 3.11 p2 3.585]

# Draw the flop core around the CLK strap at XS in a cell W wide. The master's input xb is
# met1 at y = n2 from XB_X to the core. Returns the x where the HVTP of the mux and the
# master ends, and the HVTP rectangles of the slave and output stage.
proc grims_flop_core {xs xb_x w} {
    global FC_N1 FC_CK FC_N2 FC_P1 FC_P2 FC_CKP FC_CKG FC_IQN FC_IQP FC_Y GRIMS_CELL_H
    dict with FC_Y {}
    set e 0.125

    # Contact columns and gates, offsets from the strap
    foreach {name dx} {cm0 -2.27 im -2.055 cm1 -1.72 fm1 -1.505 c0n -1.29 cfp -1.24 c0 -1.20
                       a -0.985 c1 -0.77 b -0.555 c2 -0.34 c3 0.34 c 0.555 c4 0.77 d 0.985
                       c5 1.20 c5p 1.26 fs1 1.475 c6 1.69 c6b 2.03 is 2.245 c7 2.46 iq 2.795
                       c8 3.01} {
        set $name [expr {$xs + $dx}]
    }

    # ---- Diffusion ----
    # Master: IM and FM1 in N1 and P1 (hvt), A and B in N2 and P1, the clock inverter's nfet under B
    grims_rect ndiff [expr {$cm0 - $e}] [lindex $FC_N1 0] [expr {$c0n + $e}] [lindex $FC_N1 1]
    grims_rect ndiff [expr {$c1 - $e}] [lindex $FC_CK 0] [expr {$c2 + $e}] [lindex $FC_CK 1]
    grims_rect ndiff [expr {$c0 - $e}] [lindex $FC_N2 0] [expr {$c2 + $e}] [lindex $FC_N2 1]
    grims_rect pdiff [expr {$cm0 - $e}] [lindex $FC_P1 0] [expr {$c2 + $e}] [lindex $FC_P1 1]
    # Clock inverter's pfet over the strap, its gate across it
    grims_rect pdiff [expr {$xs - 0.21}] [lindex $FC_CKP 0] [expr {$xs + 0.21}] [lindex $FC_CKP 1]
    # Slave: C, D and FSN1 in N2, C and D in P1, FSP1 in P2, IS in N1 and P1 (hvt)
    grims_rect ndiff [expr {$c3 - $e}] [lindex $FC_N2 0] [expr {$c6 + 0.145}] [lindex $FC_N2 1]
    grims_rect pdiff [expr {$c3 - $e}] [lindex $FC_P1 0] [expr {$c5 + $e}] [lindex $FC_P1 1]
    grims_rect pdiff [expr {$c5p - $e}] [lindex $FC_P2 0] [expr {$c6 + $e}] [lindex $FC_P2 1]
    grims_rect ndiff [expr {$c6b - $e}] [lindex $FC_N1 0] [expr {$c7 + $e}] [lindex $FC_N1 1]
    grims_rect pdiff [expr {$c6b - $e}] [lindex $FC_P1 0] [expr {$c7 + $e}] [lindex $FC_P1 1]
    # Output stage, sharing its ground with IS
    grims_rect ndiff [expr {$c7 + 0.01}] [lindex $FC_IQN 0] [expr {$c8 + $e}] [lindex $FC_IQN 1]
    grims_rect pdiff [expr {$c7 - $e}] [lindex $FC_IQP 0] [expr {$c8 + $e}] [lindex $FC_IQP 1]

    # ---- Gates ----
    fc_gate $im 0.16 2.69 scnfet $FC_N1 scpfethvt $FC_P1
    fc_gate $fm1 0.16 2.715 scnfet $FC_N1 scpfethvt $FC_P1
    fc_gate $a 1.10 3.265 scnfet $FC_N2 scpfet $FC_P1
    fc_gate $b 0.16 [lindex $FC_CKG 1] scnfet $FC_CK scnfet $FC_N2 scpfet $FC_P1
    grims_rect poly [expr {$b - 0.075}] [lindex $FC_CKG 0] [expr {$xs + 0.34}] [lindex $FC_CKG 1]
    grims_rect scpfet [expr {$xs - 0.21}] [lindex $FC_CKG 0] [expr {$xs + 0.21}] [lindex $FC_CKG 1]
    fc_gate $c 1.10 2.69 scnfet $FC_N2 scpfet $FC_P1
    fc_gate $d 0.335 3.265 scnfet $FC_N2 scpfet $FC_P1
    fc_gate $fs1 1.10 3.97 scnfet $FC_N2 scpfethvt $FC_P2
    fc_gate $is 0.16 2.765 scnfet $FC_N1 scpfethvt $FC_P1
    # IS's gate reaches its contact over ISP, clear of IQP
    grims_rect poly [expr {$is - 0.365}] 2.635 $is 2.785
    fc_gate $iq 0.16 3.97 scnfet $FC_IQN scpfethvt $FC_IQP
    # CLK bar: B and C joined under the strap
    grims_rect poly [expr {$b - 0.075}] 1.79 [expr {$c + 0.075}] 1.94
    # Poly contacts: m on IM, mb on FM1, ckb on A and D, CLK on the bar, sb on FS1 and IQ, s on IS
    fc_pc [expr {$im + 0.13}] $pcl
    fc_pc [expr {$fm1 - 0.06}] $upad
    fc_pc [expr {$a - 0.08}] $u2 x
    fc_pc [expr {$d - 0.165}] $u2 x
    fc_pc $d $n1 x
    fc_pc $xs 1.815
    fc_pc [expr {$fs1 + 0.08}] $mid
    fc_pc [expr {$is - 0.23}] $upad
    fc_pc [expr {$iq - 0.13}] $pcl

    # ---- Diffusion contacts ----
    fc_dc ndc $cm0 $n1 x
    fc_dc ndc $cm1 $n1
    fc_dc ndc $c0n $n1 x
    fc_dc ndc $c1 $n1
    fc_dc ndc $c2 $n1 x
    foreach x [list $c0 $c1 $c2 $c3 $c4] { fc_dc ndc $x $n2 }
    fc_dc ndc $c6 1.36
    foreach x [list $cm0 $cm1] { fc_dc pdc $x $p1 x }
    foreach x [list $c1 $c2 $c3 $c4 $c5] { fc_dc pdc $x $p1 }
    fc_dc pdc $cfp $p1
    fc_dc pdc $xs 3.185 x
    fc_dc pdc $xs 3.615
    fc_dc pdc $c5p $p2 x
    fc_dc pdc $c6 $p2
    fc_dc ndc $c6b $n1 x
    fc_dc pdc $c6b $p1
    fc_dc ndc $c7 $n1
    fc_dc pdc $c7 $p1 x
    fc_dc ndc $c8 0.60
    foreach y {3.06 3.50} { fc_dc pdc $c7 $y; fc_dc pdc $c8 $y }

    # ---- li1 ----
    # Rails: ground and supply contacts
    foreach x [list $cm1 $c1 $c7] { fc_li $x 0 $x $n1 }
    fc_li $c6 $p2 $c6 $GRIMS_CELL_H
    fc_li $xs 3.615 $xs $GRIMS_CELL_H
    fc_li $c7 $p1 $c7 $GRIMS_CELL_H
    # mb: IM drains, up to FM1's gate on U1
    fc_li $cm0 $n1 $cm0 $u1
    fc_li $cm0 $u1 [expr {$fm1 - 0.06}] $u1
    # m: master node joined, out on MID to IM's gate
    fc_li $c1 $n2 $c1 $p1
    fc_li $c1 $mid [expr {$im + 0.13}] $mid
    fc_li [expr {$im + 0.13}] $pcl [expr {$im + 0.13}] $mid
    # fmn: N1 of FM1 to N2 of B, on L1
    fc_li $c0n $n1 $c0n $l1
    fc_li $c0n $l1 $c2 $l1
    fc_li $c2 $l1 $c2 $n2
    # xb at B's P1 side, out on U1 to the master's met1
    fc_li $c2 $p1 $c2 $u1
    set xbu [expr {$c0 + 0.25}]
    fc_li $c2 $u1 $xbu $u1
    # ckb: clock inverter drains; N1 side on L0 to D's lower pad, the pfet's on U2 to A and D
    fc_li $c2 $n1 $d $n1
    fc_li [expr {$a - 0.08}] $u2 [expr {$d - 0.165}] $u2
    # CLK strap, three via-stack points on tracks j2, j4 and j6
    grims_rect locali [expr {$xs - 0.085}] 0.765 [expr {$xs + 0.085}] 2.295
    # mb in the slave: C's N2 side on L1 to D's P1 side
    fc_li $c3 $n2 $c3 $l1
    fc_li $c3 $l1 $c5 $l1
    fc_li $c5 $l1 $c5 $p1
    # fsp: C's P1 side on U1 to FSP1
    fc_li $c3 $p1 $c3 $u1
    fc_li $c3 $u1 $c5p $u1
    fc_li $c5p $u1 $c5p $p2
    # s: slave node joined
    fc_li $c4 $n2 $c4 $p1
    # sb: IS drains, on MID to FS1's and IQ's gates
    fc_li $c6b $n1 $c6b $p1
    fc_li [expr {$fs1 + 0.08}] $mid [expr {$iq - 0.13}] $mid
    # Q: output drains joined, 0.20 um wide over the track
    grims_rect locali [expr {$c8 - 0.085}] 0.435 [expr {$c8 + 0.115}] 3.585

    # ---- met1 ----
    # xb: from the mux at y = n2, to A's N2 side and up to B's P1 side on U1
    fc_m1 $xb_x $n2 $c0 $n2
    fc_mcon $c0 $n2
    fc_m1 $c0 $n2 $c0 $u1
    grims_rect metal1 [expr {$c0 - 0.07}] [expr {$u1 - 0.115}] [expr {$xbu + 0.145}] [expr {$u1 + 0.115}]
    fc_mcon $xbu $u1 x
    # mb: IM drains to the slave's mb on L1, under the strap
    fc_mcon $cm0 $n1 x
    set mbx [expr {$c3 + 0.23}]
    fc_m1 $cm0 0.465 $mbx 0.465
    fc_m1 $mbx 0.465 $mbx $l1
    fc_mcon $mbx $l1 x
    # Supply of IMP and FMP1
    fc_mcon $cm1 $p1
    fc_m1 $cm1 $p1 $cm1 $GRIMS_CELL_H
    # s: slave node to IS's gate
    fc_mcon $c4 $mid x
    set isg [expr {$is - 0.23}]
    fc_m1 $c4 $mid $isg $mid
    fc_m1 $isg $mid $isg $upad
    fc_mcon $isg $upad
    # FSN1 source to ground
    fc_mcon $c6 1.36
    fc_m1 $c6 0 $c6 1.36

    # HVTP: everything left of the master's fmp contact, a band over the clocked pfets of P1, and
    # ISP and IQP on the right. The band makes the HVTP full-width at the top rail, so that it meets
    # any row above band to band. It holds a hole 0.18 um around the clock inverter's gate, closed
    # by 0.405 um below and 0.425 um above, because a hole open to the rail would meet the HVTP edges
    # of a shifted row above as a sliver or a corner (hvtp.1, hvtp.2).
    set left [expr {$cfp - 0.005}]
    set right [expr {$xs + 1.87}]
    set hx1 [expr {$xs - 0.39}]
    set hx2 [expr {$xs + 0.39}]
    set hy1 [expr {[lindex $FC_CKG 0] - 0.18}]
    set hy2 [expr {[lindex $FC_CKG 1] + 0.18}]
    set band [list $left 2.74 $right $hy1  $left $hy2 $right $GRIMS_CELL_H \
                   $left $hy1 $hx1 $hy2  $hx2 $hy1 $right $hy2]
    return [list $left [concat $band [list $right 1.96 $w $GRIMS_CELL_H]]]
}
