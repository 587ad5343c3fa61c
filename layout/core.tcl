# Core of the shared-OTA MDAC stage: capacitor arrays, their switches and the OTA in one cell.
# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl

# Sizes, each with the schematic device it draws (um)
set unit_cap 9.2            ;# mdac_array CS1*, CS2*, CF*: cap_cmim w = l
# MOS devices: type, total width, length and fingers; each finger is drawn w/nf wide. mdac_array first.
set mos(MRP) {pmos 4.5 0.3 1}     ;# MRP*: segment bottom plate to vrefp
set mos(MRN) {nmos 3.0 0.3 1}     ;# MRN*: segment bottom plate to vrefn
set mos(MT) {nmos 3.0 0.13 1}     ;# MT*: top plate to vcmi, opens at the sampling instant
set mos(MR) {nmos 1.5 0.13 1}     ;# MR*: feedback plate to vcmi
set mos(MC) {nmos 16.0 0.13 1}    ;# MC*: top plate to the summing node, drawn as four in parallel
set mos(MNF) {nmos 24.0 0.3 8}    ;# MNF*: feedback plate to the output, NMOS half
set mos(MPF) {pmos 24.0 0.3 6}    ;# MPF*: feedback plate to the output, PMOS half
set mos(MEQ) {nmos 3.0 0.13 1}    ;# MEQ: summing-node equaliser
# At 0.13 um the generator's gate contacts of neighbouring fingers are closer than the Metal1
# spacing, so a wide short-channel switch is drawn as single fingers in parallel.
set parallel(MC) 4

# OTA first stage (ota, second cut). Each device is split in two halves placed in common centroid.
set mos(Minp) {pmos 150.0 0.3 15}        ;# Minp, Minn: input pair
set mos(Mloadcasc) {nmos 75.0 0.5 5}     ;# Mloadcascp, Mloadcascn: load cascodes
set mos(Mloadfix) {nmos 30.0 1.0 3}      ;# Mloadfixp, Mloadfixn: load mirrors
set mos(Mloadcm) {nmos 20.0 0.3 4}       ;# Mloadcmp, Mloadcmn: common-mode loads
# Second stage and tail (ota, second cut), halves again, the p side left and the n side right
set mos(Mtail) {pmos 150.0 1.0 10}          ;# Mtail
set mos(Msource) {pmos 200.0 3.0 8}         ;# Msourcep, Msourcen: output current sources
set mos(Mcontrol) {pmos 48.0 0.5 16}        ;# Mcontrolp, Mcontroln: CMFB control of the sources
set mos(Mdrivecasc) {nmos 160.0 0.5 16}     ;# Mdrivecascp, Mdrivecascn: output cascodes
set mos(Mdrive) {nmos 64.0 0.3 8}           ;# Mdrivep, Mdriven: second-stage drivers
foreach kind {Minp Mloadcasc Mloadfix Mtail Msource Mdrivecasc Mdrive} {set parallel($kind) 2}
# Bias network and CMFB reference replica (ota, second cut), whole devices
set mos(Mbias) {pmos 10.0 1.0 2}            ;# Mbias: diode of the bias input
set mos(Mfeed) {pmos 5.0 1.0 1}             ;# Mcascodefeed, Mloadfeed
set mos(Mreplicafixed) {pmos 12.57 3.0 3}    ;# Mreplicafixed
set mos(Mreplicacontrol) {pmos 3.0 0.5 1}   ;# Mreplicacontrol
set mos(Mcascodediode) {nmos 5.0 0.5 1}     ;# Mcascodediode, Mloadreplicacasc
set mos(Mloadreplica) {nmos 5.0 1.0 1}      ;# Mloadreplica
set mos(Mreplicacasc) {nmos 10.0 0.5 2}     ;# Mreplicacasc
set mos(Mreplicadrive) {nmos 4.0 0.3 1}     ;# Mreplicadrive
set zero_resistor {1.5 2.5}                 ;# Rzerop, Rzeron: rppd w, l
# Long resistors as straight segments in series: type, w, total l, segments
set resistor(Rcascode) {rppd 0.5 57.0 6}    ;# Rcascode: cascode bias drop
set resistor(Rfirst) {rhigh 0.5 150.0 10}   ;# Rfirstp, Rfirstn: first stage's common-mode sense
set first_cap 10.0                          ;# Cfirstp, Cfirstn: cap_cmim w = l
# Switched-capacitor CMFB
set mos(Scmfbn) {nmos 2.0 0.3 1}            ;# Sctrl*n, Svcm*n, Sref*n
set mos(Scmfbp) {pmos 2.0 0.3 1}            ;# Sctrl*p, Svcm*p, Sref*p
set mos(Ssensen) {nmos 1.0 0.3 1}           ;# Ssense*n
set mos(Ssensep) {pmos 1.0 0.3 1}           ;# Ssense*p
set cmfb_cap {7.5 3}                        ;# Ccm1p, Ccm1n, Ccm2p, Ccm2n: cap_cmim w = l, units
set miller_cap 23.6                         ;# Cmillerp, Cmillern: cap_cmim w = l
# At 3 um length the generator's gate contacts run 0.185 um from its guard ring over more than 1 um
# (M1.e), so the output sources get no ring and a tap of their own above the channel.
set no_ring(Msource) 1
set no_ring(Mreplicafixed) 1
# Reset switches (xresetfirst, xresetout: bootstrap_switch inside ota), each drawn whole
set mos(Mbuffer_p) {pmos 3.0 0.13 1}
set mos(Mbuffer_n) {nmos 4.0 0.13 1}
set mos(Mreset) {nmos 1.0 0.13 1}
set mos(Mcharge) {pmos 2.0 0.13 1}
set mos(Mrelease) {pmos 0.5 0.13 1}
set mos(Mconnect) {pmos 2.0 0.13 1}
set mos(Mstart) {nmos 2.0 0.13 1}
set mos(Mhold) {nmos 0.3 0.5 1}
set mos(Mclamp) {nmos 8.0 0.3 2}
set mos(Mtrack) {nmos 8.0 0.13 1}
set mos(Mswitch) {nmos 13.2 0.13 1}     ;# Mswitch1 to Mswitch6, one finger each
set parallel(Mtrack) 2
set parallel(Mswitch) 6
set boost_cap 20.0                       ;# Cboost: cap_cmim w = l
set kick_cap 4.0                         ;# Ckick: cap_cmim w = l
# Under 0.6 um width the generator's gate contacts sit 0.16 um from the drain and source metal
# (M1.b, M2.b). These devices get their gate contacts 0.23 um further out.
set gate_reach(Mhold) 0.23
set gate_reach(Mrelease) 0.23

# Array pitch and wiring (um)
set column_gap 4.6          ;# between the bottom plates, holds the Metal4 bottom-plate lines
set bus_width 1.8           ;# TopMetal1 top-plate buses
set bus_space 1.7           ;# TopMetal1 spacing, rule 1.64
set shield_width 1.7        ;# TopMetal1 vss line above each bus
set stub_width 2.0          ;# top plate to its bus
set line_width 0.3          ;# Metal4 and Metal3 bottom-plate lines
set line_pitch 0.6
set line_start 1.7          ;# first bottom-plate line from its unit's plate edge
set tab_reach 0.55          ;# bottom-plate tab beyond the plate edge
set trunk_width 2.0
set slot_pitch 4.6          ;# one segment's PMOS and NMOS switch
set device_gap 1.0          ;# between guard rings

# Floorplan of the active units, top row first. apN is a unit of channel a, positive side, whose bottom
# plate is bot_ap[N]; apf is one of its feedback units. Each row holds one side of one channel, so that a
# top-plate bus only ever passes its own units. Every side's segments and feedback units are placed
# symmetrically about the middle column, so a gradient along a row leaves each side's ratios alone, and
# one along the columns scales a side's sampling and feedback units alike.
set floorplan {
    {ap0 ap2 ap4 ap1 ap3 ap5 apf apf apf ap5 ap3 ap1 ap4 ap2 ap0}
    {bp0 bp2 bp4 bp1 bp3 bp5 bpf bpf bpf bp5 bp3 bp1 bp4 bp2 bp0}
    {bn0 bn2 bn4 bn1 bn3 bn5 bnf bnf bnf bn5 bn3 bn1 bn4 bn2 bn0}
    {an0 an2 an4 an1 an3 an5 anf anf anf an5 an3 an1 an4 an2 an0}
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
}

proc net_of {tag} {
    set group [string range $tag 0 1]
    set index [string range $tag 2 end]
    if {$index eq "f"} {return fb_$group}
    return "bot_${group}\[$index\]"
}

proc copies {kind} {
    global parallel
    return [expr {[info exists parallel($kind)] ? $parallel($kind) : 1}]
}

drc off
load core
box values 0 0 0 0

# Unit cell
magic::gencell sg13g2::cap_cmim unit_probe w $unit_cap l $unit_cap
set unit_def [instance list celldef unit_probe]
select cell unit_probe
delete
set plate_half [expr {$unit_cap / 2.0 + 0.6}]   ;# Metal5 bottom plate
set top_half [expr {$unit_cap / 2.0 - 0.2}]     ;# TopMetal1 over the top plate

set rows [llength $floorplan]
set columns [llength [lindex $floorplan 0]]
set channel [expr {4 * $bus_space + 2 * $bus_width + $shield_width}]
set pitch_x [expr {2 * $plate_half + $column_gap}]
set pitch_y [expr {2 * $top_half + $channel}]

# cell centre of row r, column c; the dummy ring is row -1 and $rows, column -1 and $columns
proc centre_x {c} {global pitch_x; return [expr {($c + 1) * $pitch_x}]}
proc centre_y {r} {global pitch_y rows; return [expr {($rows - $r) * $pitch_y}]}

# Units and dummies
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set x [centre_x $c]
        set y [centre_y $r]
        set active [expr {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns}]
        if {$active} {
            set name C_[lindex $floorplan $r $c]_r${r}c${c}
        } else {
            set name D_r${r}c${c}
        }
        place $unit_def $name [expr {$x - $plate_half}] [expr {$y - $plate_half}]
    }
}

# Dummy ring: bottom plates joined in Metal5 and tied to vss, each top plate shorted to its bottom
# plate by a tab on the outer side, so that the extracted dummies drop out of the comparison
set ring_left [expr {[centre_x -1] - $plate_half}]
set ring_right [expr {[centre_x $columns] + $plate_half}]
set ring_top [expr {[centre_y -1] + $plate_half}]
set ring_bottom [expr {[centre_y $rows] - $plate_half}]
foreach c [list -1 $columns] {
    set x [centre_x $c]
    rect metal5 [expr {$x - $plate_half}] $ring_bottom [expr {$x + $plate_half}] $ring_top
}
foreach r [list -1 $rows] {
    set y [centre_y $r]
    rect metal5 $ring_left [expr {$y - $plate_half}] $ring_right [expr {$y + $plate_half}]
}
set tab 2.4
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set x [centre_x $c]
        set y [centre_y $r]
        if {$r == -1 || $r == $rows} {
            set sign [expr {$r == -1 ? 1 : -1}]
            set y1 [expr {$y + $sign * $top_half}]
            set y2 [expr {$y + $sign * ($plate_half + $tab)}]
            set ylo [expr {min($y1, $y2)}]
            set yhi [expr {max($y1, $y2)}]
            rect metal6 [expr {$x - 1.0}] $ylo [expr {$x + 1.0}] $yhi
            rect metal5 [expr {$x - 1.0}] [expr {min($y2, $y + $sign * $plate_half)}] \
                [expr {$x + 1.0}] [expr {max($y2, $y + $sign * $plate_half)}]
            set yv [expr {$y + $sign * ($plate_half + $tab - 1.0)}]
            via via5 $x $yv 1.4
        } elseif {$c == -1 || $c == $columns} {
            set sign [expr {$c == -1 ? -1 : 1}]
            set x1 [expr {$x + $sign * $top_half}]
            set x2 [expr {$x + $sign * ($plate_half + $tab)}]
            rect metal6 [expr {min($x1, $x2)}] [expr {$y - 1.0}] [expr {max($x1, $x2)}] [expr {$y + 1.0}]
            set x3 [expr {$x + $sign * $plate_half}]
            rect metal5 [expr {min($x3, $x2)}] [expr {$y - 1.0}] [expr {max($x3, $x2)}] [expr {$y + 1.0}]
            set xv [expr {$x + $sign * ($plate_half + $tab - 1.0)}]
            via via5 $xv $y 1.4
        }
    }
}
pin vss metal5 $ring_left [expr {[centre_y 0] - 1.0}] [expr {$ring_left + 2 * $plate_half}] [expr {[centre_y 0] + 1.0}]

# Top plates: every unit reaches the TopMetal1 bus above its row, with the channel's vss line above
# the bus. Channel a's buses run to the trunks on the left and channel b's to those on the right. The p
# side lands on its Metal5 trunk through TopVia1, the n side runs on to the TopMetal1 trunk beyond it.
set trunk_a_metal5 [expr {$ring_left - $tab - 1.8 - $trunk_width}]
set trunk_a_top [expr {$trunk_a_metal5 - 2.0 - $trunk_width}]
set trunk_b_metal5 [expr {$ring_right + $tab + 1.8 + $trunk_width}]
set trunk_b_top [expr {$trunk_b_metal5 + 2.0 + $trunk_width}]
set trunk_low [expr {[centre_y $rows] - $plate_half}]
set trunk_high [expr {[centre_y -1] + $plate_half}]

for {set r 0} {$r < $rows} {incr r} {
    set y [centre_y $r]
    set bus_low [expr {$y + $top_half + $bus_space}]
    set bus_high [expr {$bus_low + $bus_width}]
    set group [string range [lindex $floorplan $r 0] 0 1]
    for {set c 0} {$c < $columns} {incr c} {
        set x [centre_x $c]
        rect metal6 [expr {$x - $stub_width / 2.0}] [expr {$y + $top_half - 0.2}] [expr {$x + $stub_width / 2.0}] $bus_high
    }
    set left [expr {[centre_x 0] - $stub_width / 2.0}]
    set right [expr {[centre_x [expr {$columns - 1}]] + $stub_width / 2.0}]
    set via_y [expr {($bus_low + $bus_high) / 2.0}]
    switch $group {
        ap {
            set left $trunk_a_metal5
            set via_x [expr {$trunk_a_metal5 + $trunk_width / 2.0}]
            via via5 $via_x $via_y 1.4
        }
        an {set left [expr {$trunk_a_top - $trunk_width}]}
        bp {
            set right $trunk_b_metal5
            set via_x [expr {$trunk_b_metal5 - $trunk_width / 2.0}]
            via via5 $via_x $via_y 1.4
        }
        bn {set right [expr {$trunk_b_top + $trunk_width}]}
    }
    rect metal6 $left $bus_low $right $bus_high
}

# A vss line above every bus keeps it from the row above. It lands on the dummy ring's Metal5 at both ends.
for {set r 0} {$r <= $rows} {incr r} {
    set low [expr {[centre_y $r] + $top_half + 2 * $bus_space + $bus_width}]
    set high [expr {$low + $shield_width}]
    set middle_y [expr {($low + $high) / 2.0}]
    rect metal6 [expr {[centre_x -1] - 1.0}] $low [expr {[centre_x $columns] + 1.0}] $high
    foreach c [list -1 $columns] {
        set x [centre_x $c]
        via via5 $x $middle_y 1.4
    }
}

rect metal5 $trunk_a_metal5 $trunk_low [expr {$trunk_a_metal5 + $trunk_width}] $trunk_high
rect metal6 [expr {$trunk_a_top - $trunk_width}] $trunk_low $trunk_a_top $trunk_high
rect metal5 [expr {$trunk_b_metal5 - $trunk_width}] $trunk_low $trunk_b_metal5 $trunk_high
rect metal6 $trunk_b_top $trunk_low [expr {$trunk_b_top + $trunk_width}] $trunk_high

# Metal5 at vss over the Metal4 bottom-plate lines in every column gap, from one dummy row to the
# other. A line runs down past the units and buses of every row below its own, and with the lines open
# each top plate coupled up to 1 fF into the bottom plates of the other rows. The cover also ties to
# every channel's vss line through TopVia1.
for {set c 0} {$c < $columns} {incr c} {
    set left [expr {[centre_x $c] + $plate_half + $tab_reach + 0.35}]
    set right [expr {[centre_x [expr {$c + 1}]] - $plate_half - 0.65}]
    rect metal5 $left [centre_y $rows] $right [centre_y -1]
    set x [expr {($left + $right) / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set shield_y [expr {[centre_y $r] + $top_half + 2 * $bus_space + $bus_width + $shield_width / 2.0}]
        via via5 $x $shield_y 1.4
    }
}

# Each channel between rows is covered in Metal5 from one dummy column to the other, because where a
# bus crossed the lines over a cover only as wide as the gap, the extraction still found up to 0.05 fF
# at each crossing
for {set r 0} {$r < $rows} {incr r} {
    set low [expr {[centre_y $r] + $plate_half + 0.65}]
    set high [expr {[centre_y [expr {$r - 1}]] - $plate_half - 0.65}]
    rect metal5 $ring_left $low $ring_right $high
}

# Horizontal lines below the array: every wire that reaches one is recorded first, and the line is
# drawn afterwards over the span of its wires
proc line {name layer y width {label ""}} {
    global lines
    dict set lines $name [dict create layer $layer y $y width $width lo 1e9 hi -1e9 label $label]
}
proc touch {name x} {
    global lines
    dict set lines $name lo [expr {min([dict get $lines $name lo], $x - 0.3)}]
    dict set lines $name hi [expr {max([dict get $lines $name hi], $x + 0.3)}]
}
proc line_y {name} {global lines; return [dict get $lines $name y]}

# Bottom plates: a short Metal5 tab from each unit into the gap on its right, a Metal3 jog under the
# other rows' lines to a Metal4 line of its own, and down the gap to a Metal3 line for each net below
# the array
set lines [dict create]
set groups {ap an bp bn}
set nets {}
foreach group $groups {
    foreach index {0 1 2 3 4 5 f} {lappend nets ${group}${index}}
}
set crossbar_top [expr {$ring_bottom - $tab - 2.0}]
for {set n 0} {$n < [llength $nets]} {incr n} {
    set tag [lindex $nets $n]
    line $tag metal3 [expr {$crossbar_top - $n * $line_pitch}] $line_width [net_of $tag]
}
for {set r 0} {$r < $rows} {incr r} {
    set y [centre_y $r]
    for {set c 0} {$c < $columns} {incr c} {
        set tag [lindex $floorplan $r $c]
        set x [centre_x $c]
        set edge [expr {$x + $plate_half}]
        set line_x [expr {$edge + $line_start + $r * $line_pitch}]
        set via_x [expr {$edge + 0.25}]
        rect metal5 [expr {$edge - 0.1}] [expr {$y - 0.25}] [expr {$edge + $tab_reach}] [expr {$y + 0.25}]
        via via4 $via_x $y
        rect metal4 [expr {$via_x - 0.25}] [expr {$y - 0.25}] [expr {$via_x + 0.25}] [expr {$y + 0.25}]
        via via3 $via_x $y
        rect metal3 [expr {$via_x - 0.25}] [expr {$y - 0.25}] [expr {$line_x + 0.25}] [expr {$y + 0.25}]
        via via3 $line_x $y
        set bottom [expr {[line_y $tag] - $line_width / 2.0}]
        rect metal4 [expr {$line_x - $line_width / 2.0}] $bottom [expr {$line_x + $line_width / 2.0}] [expr {$y + 0.15}]
        via via3 $line_x [line_y $tag] 0.3
        touch $tag $line_x
    }
}
set crossbar_bottom [expr {[line_y [lindex $nets end]] - $line_width / 2.0}]

# Switch rows under the crossbar, from the top: the top-plate lines of the end regions, the vrefp
# rail, the PMOS row hanging from the vdd rail, the NMOS row hanging from the vss rail, the gate
# lines in Metal1 and the source rails in Metal4
# a vss line keeps the top-plate lines from the lowest bottom-plate and feedback lines of the crossbar
line crossbar_shield metal3 [expr {$crossbar_bottom - 0.8}] 0.3
line top_ap metal3 [expr {$crossbar_bottom - 1.6}] 0.5 top_ap
line top_an metal3 [expr {$crossbar_bottom - 2.4}] 0.5 top_an
line top_bp metal3 [expr {$crossbar_bottom - 1.6}] 0.5 top_bp
line top_bn metal3 [expr {$crossbar_bottom - 2.4}] 0.5 top_bn
line vrefp metal3 [expr {$crossbar_bottom - 3.4}] 1.0 vrefp
set pmos_rail [expr {$crossbar_bottom - 5.6}]
line vdd metal1 [expr {$pmos_rail + 0.25}] 0.5 vdd
set tallest_pmos 0
foreach kind {MRP MPF} {
    set tallest_pmos [expr {max($tallest_pmos, [lindex $mos($kind) 1] / [lindex $mos($kind) 3])}]
}
set nmos_rail [expr {$pmos_rail - $tallest_pmos - 3.6}]
line vss_rail metal1 [expr {$nmos_rail + 0.25}] 0.5
set tallest_nmos 0
foreach kind {MRN MT MR MC MNF MEQ} {
        set tallest_nmos [expr {max($tallest_nmos, [lindex $mos($kind) 1] / [lindex $mos($kind) 3] / [copies $kind])}]
}
set gate_top [expr {$nmos_rail - $tallest_nmos - 1.6}]
foreach name {a_connect a_reset a_feedback_p b_connect b_reset b_feedback_p} \
        number {0 1 2 0 1 2} label {f2 f1e f2b f1 f2e f1b} {
    line $name metal1 [expr {$gate_top - $number * 0.7}] 0.3 $label
}
set rail_top [expr {$gate_top - 2.8}]
# the residue rails are kept two rails away from the summing nodes, which they coupled 12 fF into
# when side by side. vrefn lies next to sum_p, because vcmi there coupled 12 fF into sum_p against
# 1.4 fF into sum_n, and vcmi is kicked by every top-plate reset.
foreach name {res_p res_n vcmi vrefn sum_p sum_n} number {0 1 2 3 4 5} {
    line $name metal4 [expr {$rail_top - $number * 1.2}] [expr {$name eq "vrefn" ? 0.8 : 0.6}] $name
}

# MOS devices from the kit's generator with a guard ring and gate contacts at both ends.
# The generated cell is centred on its origin, and its drains and sources are Metal2 strips, even
# strips first.
set device_defs [dict create]
proc reach_of {kind} {
    global gate_reach
    return [expr {[info exists gate_reach($kind)] ? $gate_reach($kind) : 0.0}]
}

proc device {name kind x y} {
    global mos device_defs no_ring
    lassign $mos($kind) type width length fingers
    set finger [expr {$width / $fingers / [copies $kind]}]
    set ring [expr {![info exists no_ring($kind)]}]
    set extra [reach_of $kind]
    set key "$type $finger $length $fingers $ring $extra"
    if {![dict exists $device_defs $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type probe_$kind w $finger l $length nf $fingers guard $ring \
            gate_to_polycont [expr {0.22 + $extra}]
        # the generator names its cells by a short hash, which two sizes can share (1 x 0.3 um and
        # 2 x 5 x 0.3 um do), and a second cell of that name replaces the first, so each is renamed
        set def mos[dict size $device_defs]_$type
        cellname rename [instance list celldef probe_$kind] $def
        dict set device_defs $key $def
        select cell probe_$kind
        delete
    }
    set pitch [expr {$length + 0.38}]
    if {$ring} {
        set half_width [expr {$fingers * $pitch / 2.0 + 0.59 + ($type eq "pmos" ? 0.38 : 0.1)}]
        set half_height [expr {$finger / 2.0 + ($type eq "pmos" ? 1.05 : 0.77) + $extra}]
        # getcell puts the lower-left corner of the cell's boundary layer at the box, and that
        # boundary lies inside the guard ring's implant (and the n-well of a PMOS)
        set inset [expr {$type eq "pmos" ? 0.46 : 0.18}]
    } else {
        set half_width [expr {$fingers * $pitch / 2.0 + 0.46}]
        set half_height [expr {$finger / 2.0 + 0.37}]
        set inset 0
    }
    place [dict get $device_defs $key] $name [expr {$x - $half_width + $inset}] [expr {$y - $half_height + $inset}]

    # a PMOS without a ring gets an n-well tap along its top, under the rail it hangs from. The kit's
    # ntap type is the isolated tap over a buried layer, so this is the plain n-well contact (nsc).
    if {!$ring} {
        set tap [expr {$y + $finger / 2.0 + 0.625}]
        set left [expr {$x - $half_width}]
        set right [expr {$x + $half_width}]
        rect nwell $left [expr {$y + $finger / 2.0}] $right [expr {$tap + 0.9}]
        rect nsd [expr {$left + 0.35}] [expr {$tap - 0.05}] [expr {$right - 0.35}] [expr {$tap + 0.55}]
        rect nsc [expr {$left + 0.45}] [expr {$tap + 0.05}] [expr {$right - 0.45}] [expr {$tap + 0.45}]
        rect metal1 [expr {$left + 0.35}] $tap [expr {$right - 0.35}] [expr {$tap + 0.5}]
    }

    # each upper gate contact is a Metal2 island below the minimum area, so it grows upwards
    set gate_low [expr {$y + $finger / 2.0 + $extra}]
    for {set k 0} {$k < $fingers} {incr k} {
        set gate_x [expr {$x + ($k + 0.5 - $fingers / 2.0) * $pitch}]
        rect metal2 [expr {$gate_x - 0.1}] [expr {$gate_low + 0.075}] [expr {$gate_x + 0.1}] [expr {$gate_low + 0.9}]
    }

    # narrow drains and sources are Metal1 and Metal2 islands below the minimum areas (M1.d, M2.d),
    # so they grow outwards, away from the gate contacts
    if {$finger < 0.75} {
        set grow [expr {max($finger / 2.0 - 0.03, 0.2)}]
        foreach k [list 0 $fingers] side {-1 1} {
            set strip_x [expr {$x + ($k - $fingers / 2.0) * $pitch}]
            rect metal2 [expr {min($strip_x - $side * 0.1, $strip_x + $side * 0.36)}] [expr {$y - $grow}] \
                [expr {max($strip_x - $side * 0.1, $strip_x + $side * 0.36)}] [expr {$y + $grow}]
            if {$finger < 0.45} {
                rect metal1 [expr {$strip_x - 0.15}] [expr {$y - 0.2}] [expr {$strip_x + 0.15}] [expr {$y + 0.2}]
            }
        }
    }
    return [dict create x $x y $y finger $finger pitch $pitch fingers $fingers half_width $half_width extra $extra]
}
proc width_of {kind} {
    global mos no_ring
    lassign $mos($kind) type width length fingers
    if {[info exists no_ring($kind)]} {return [expr {$fingers * ($length + 0.38) + 0.92}]}
    return [expr {2 * ($fingers * ($length + 0.38) / 2.0 + 0.59 + ($type eq "pmos" ? 0.38 : 0.1))}]
}

# a device hung from a rail: its guard ring's top side lies under the rail
proc hang {name kind x rail} {
    global mos no_ring
    lassign $mos($kind) type width length fingers
    set drop [expr {([info exists no_ring($kind)] ? 0.625 : 0.51) + [reach_of $kind]}]
    return [device $name $kind $x [expr {$rail - $width / $fingers / [copies $kind] / 2.0 - $drop}]]
}

# strips: even or odd; up to a line, hopping the top gate contacts in Metal3 and going on in
# Metal2, or down to a line in Metal3 over the bottom gate contacts
proc strips {d parity direction target {raise 0.0}} {
    set x0 [dict get $d x]
    set y0 [dict get $d y]
    set finger [dict get $d finger]
    set top [expr {$y0 + $finger / 2.0 - 0.135}]
    set bottom [expr {$y0 - $finger / 2.0 + 0.135}]
    set hop [expr {$y0 + $finger / 2.0 + 1.3 + [dict get $d extra] + $raise}]
    set y [line_y $target]
    for {set k $parity} {$k <= [dict get $d fingers]} {incr k 2} {
        set x [expr {$x0 + ($k - [dict get $d fingers] / 2.0) * [dict get $d pitch]}]
        if {$direction eq "up"} {
            via via2 $x [expr {$top - 0.15}]
            rect metal3 [expr {$x - 0.1}] [expr {$top - 0.3}] [expr {$x + 0.1}] [expr {$hop + 0.15}]
            via via2 $x $hop
            if {[dict get $::lines $target layer] eq "metal4"} {
                # risers land on the lower half of a Metal4 rail and descents on the upper half,
                # so that their cuts never crowd each other
                set land [expr {$y - 0.3}]
                rect metal2 [expr {$x - 0.1}] $hop [expr {$x + 0.1}] [expr {$land + 0.15}]
                via via2 $x $land
                via via3 $x $land
                rect metal3 [expr {$x - 0.15}] [expr {$land - 0.35}] [expr {$x + 0.15}] [expr {$land + 0.15}]
            } else {
                rect metal2 [expr {$x - 0.1}] $hop [expr {$x + 0.1}] [expr {$y + 0.15}]
                via via2 $x $y
            }
        } else {
            set land [expr {[dict get $::lines $target width] >= 1.2 ? $y + 0.3 : $y}]
            via via2 $x [expr {$bottom + 0.15}]
            rect metal3 [expr {$x - 0.1}] [expr {$land - 0.15}] [expr {$x + 0.1}] [expr {$bottom + 0.3}]
            via via3 $x $land
        }
        touch $target $x
    }
}

# gate contacts joined under the channel, then a Metal2 stub down to a gate line or to a pin
proc gate {d target} {
    set x0 [dict get $d x]
    set fingers [dict get $d fingers]
    set pitch [dict get $d pitch]
    set pad_low [expr {[dict get $d y] - [dict get $d finger] / 2.0 - 0.365 - [dict get $d extra]}]
    set pad_high [expr {$pad_low + 0.29}]
    # the strap runs along the contacts' lower edge, because longer channels bring the drain and
    # source strips down beside the contacts
    if {$fingers > 1} {
        set first [expr {$x0 + (0.5 - $fingers / 2.0) * $pitch}]
        rect metal2 [expr {$first - 0.1}] [expr {$pad_low - 0.25}] [expr {2 * $x0 - $first + 0.1}] [expr {$pad_low + 0.05}]
    }
    # with several fingers the centre is a drain or source strip, so the stub starts at the strap
    set stub_top [expr {$fingers > 1 ? $pad_low + 0.05 : $pad_high}]
    if {[string match "pin:*" $target]} {
        set end [expr {$pad_low - 1.0}]
        rect metal2 [expr {$x0 - 0.1}] $end [expr {$x0 + 0.1}] $stub_top
        pin [string range $target 4 end] metal2 [expr {$x0 - 0.1}] $end [expr {$x0 + 0.1}] [expr {$end + 0.4}]
    } else {
        set y [line_y $target]
        rect metal2 [expr {$x0 - 0.1}] [expr {$y - 0.15}] [expr {$x0 + 0.1}] $stub_top
        via via1 $x0 $y
        touch $target $x0
    }
}

# Segment switches: channel a on the left half, channel b mirrored on the right, the equaliser
# between them. The NMOS sits left of its PMOS so that its drain riser clears the PMOS.
set middle [expr {([centre_x 0] + [centre_x [expr {$columns - 1}]]) / 2.0}]
set middle_gap 8.0
set slots {}
foreach group {ap an} {foreach index {0 1 2 3 4 5} {lappend slots $group$index}}
foreach group {bn bp} {foreach index {5 4 3 2 1 0} {lappend slots $group$index}}
set slot_count [llength $slots]
for {set s 0} {$s < $slot_count} {incr s} {
    set tag [lindex $slots $s]
    set group [string range $tag 0 1]
    set index [string index $tag 2]
    set offset [expr {($s - ($slot_count - 1) / 2.0) * $slot_pitch}]
    set x [expr {$middle + $offset + ($s < $slot_count / 2 ? -1 : 1) * $middle_gap / 2.0}]
    lappend corridors [expr {$x + 1.84}]
    set upper [string toupper $group]
    set p [hang MRP${upper}_$index MRP $x $pmos_rail]
    strips $p 0 up $tag
    strips $p 1 up vrefp
    gate $p "pin:gp_${group}\[$index\]"
    touch vdd $x
    set n [hang MRN${upper}_$index MRN [expr {$x - 1.2}] $nmos_rail]
    strips $n 0 up $tag
    strips $n 1 down vrefn
    gate $n "pin:gn_${group}\[$index\]"
    touch vss_rail [expr {$x - 1.2}]
    if {$s == 0} {set block_left [expr {$x - 1.2 - [width_of MRN] / 2.0}]}
    if {$s == $slot_count - 1} {set block_right [expr {$x + [width_of MRP] / 2.0}]}
}
set equaliser [hang MEQ MEQ $middle $nmos_rail]
strips $equaliser 0 down sum_p
strips $equaliser 1 down sum_n
gate $equaliser pin:eq
touch vss_rail $middle

# Top-plate and feedback switches at the ends, channel a left and channel b right, in the same order
# outwards from the segment switches
foreach channel {a b} sign {-1 1} connect {f2 f1} {
    set cursor [expr {$channel eq "a" ? $block_left : $block_right}]
    foreach kind {MC MT MR MNF MPF} {
        foreach side {p n} {
          for {set copy 0} {$copy < [copies $kind]} {incr copy} {
            set group $channel$side
            set name ${kind}[string toupper $group]
            if {[copies $kind] > 1} {append name _$copy}
            set width [width_of $kind]
            lappend end_gaps($channel) [expr {$cursor + $sign * $device_gap / 2.0}]
            set x [expr {$cursor + $sign * ($device_gap + $width / 2.0)}]
            set cursor [expr {$cursor + $sign * ($device_gap + $width)}]
            if {$kind eq "MPF"} {
                set feedback_x($name) $x
                set d [hang $name $kind $x $pmos_rail]
                touch vdd $x
            } else {
                set d [hang $name $kind $x $nmos_rail]
                touch vss_rail $x
            }
            switch $kind {
                MC {strips $d 0 up top_$group; strips $d 1 down sum_$side; gate $d ${channel}_connect}
                MT {strips $d 0 up top_$group; strips $d 1 down vcmi; gate $d ${channel}_reset}
                MR {strips $d 0 up ${group}f; strips $d 1 down vcmi; gate $d ${channel}_reset}
                MNF {strips $d 0 up ${group}f; strips $d 1 down res_$side; gate $d ${channel}_connect}
                MPF {strips $d 0 up ${group}f; strips $d 1 down res_$side; gate $d ${channel}_feedback_p}
            }
          }
        }
    }
}

# Top-plate trunks down to their lines
foreach channel {a b} sign {-1 1} {
    set metal5_x [expr {[set trunk_${channel}_metal5] - $sign * $trunk_width / 2.0}]
    set top_x [expr {[set trunk_${channel}_top] + $sign * $trunk_width / 2.0}]
    set y [line_y top_${channel}p]
    rect metal5 [expr {$metal5_x - 1.0}] [expr {$y - 0.5}] [expr {$metal5_x + 1.0}] $trunk_low
    via via4 $metal5_x $y 0.5
    via via3 $metal5_x $y 0.5
    touch top_${channel}p $metal5_x
    set y [line_y top_${channel}n]
    rect metal6 [expr {$top_x - 1.0}] [expr {$y - 1.0}] [expr {$top_x + 1.0}] $trunk_low
    via via5 $top_x $y 1.4
    rect metal5 [expr {$top_x - 0.9}] [expr {$y - 0.9}] [expr {$top_x + 0.9}] [expr {$y + 0.9}]
    via via4 $top_x $y 0.5
    via via3 $top_x $y 0.5
    touch top_${channel}n $top_x
}

# vss: the Metal1 rail of the NMOS row climbs to the dummy ring under the middle of the array, beside
# the equaliser
set riser_x [expr {$middle + 2.2}]
set riser_y [expr {$crossbar_top + 1.2}]
set landing [expr {[centre_x [expr {$columns / 2}]] - 2.5}]
rect metal2 [expr {$riser_x - 0.15}] [expr {[line_y vss_rail] - 0.15}] [expr {$riser_x + 0.15}] [expr {$riser_y + 0.15}]
via via1 $riser_x [line_y vss_rail] 0.3
via via2 $riser_x [line_y crossbar_shield] 0.3
touch crossbar_shield [expr {$trunk_a_top - $trunk_width}]
touch crossbar_shield [expr {$trunk_b_top + $trunk_width}]
via via2 $riser_x $riser_y 0.3
rect metal3 [expr {min($riser_x, $landing) - 0.15}] [expr {$riser_y - 0.15}] [expr {max($riser_x, $landing) + 0.15}] [expr {$riser_y + 0.15}]
via via3 $landing $riser_y 0.6
via via4 $landing $riser_y 0.6
rect metal5 [expr {$landing - 0.3}] [expr {$riser_y - 0.3}] [expr {$landing + 0.3}] $ring_bottom

# OTA first stage under the switch rows, in three rows hung from their rails: the input pair from
# the tail, the load cascodes and the load mirrors from vss. Each row is p n n p (common-mode loads
# at its ends), so that both sides share one centroid.
proc row {rail names kinds gap} {
    global middle
    set widths {}
    foreach kind $kinds {lappend widths [width_of $kind]}
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $kinds] - 1)}]
    set cursor [expr {$middle - $total / 2.0}]
    set ::row_left($rail) $cursor
    set placed {}
    foreach name $names kind $kinds width $widths {
        lappend placed [hang $name $kind [expr {$cursor + $width / 2.0}] $rail]
        set cursor [expr {$cursor + $width + $gap}]
    }
    return $placed
}

set ota_pitch 1.8
# Switched-capacitor CMFB under the switch rows: transmission gates as in the segment slots, the
# caps' plates on Metal4 rails below them and the caps under those. The gate lines reach the end
# regions' lines of the same phases through the gaps between the end switches.
set cmfb_top [expr {[line_y sum_n] - 2.0}]
foreach name {sensep sensen vcm cmfb_control cmfb_reference} number {0 1 2 3 4} {
    line $name metal3 [expr {$cmfb_top - $number * 0.6}] 0.3 [expr {$number < 3 ? $name : ""}]
}
set cmfb_pmos_rail [expr {[line_y cmfb_reference] - 2.0}]
line cmfb_vdd metal1 [expr {$cmfb_pmos_rail + 0.25}] 0.5
set cmfb_nmos_rail [expr {$cmfb_pmos_rail - 2.0 - 4.2}]
foreach name {cmfb_f1b cmfb_f2b} number {0 1} {
    line $name metal1 [expr {$cmfb_nmos_rail + 1.4 + $number * 0.6}] 0.3
}
line cmfb_vss metal1 [expr {$cmfb_nmos_rail + 0.25}] 0.5
set cmfb_gates [expr {$cmfb_nmos_rail - 2.0 - 2.4}]
foreach name {cmfb_f1 cmfb_f2} number {0 1} {
    line $name metal1 [expr {$cmfb_gates - $number * 0.6}] 0.3
}
set cmfb_plates {}
foreach set {1 2} {foreach side {p n} {lappend cmfb_plates cm${set}_top_$side cm${set}_bottom_$side}}
set number 0
foreach name $cmfb_plates {
    line $name metal4 [expr {$cmfb_gates - 2.4 - $number * $ota_pitch}] 1.2
    incr number
}

set slot 0
foreach set {1 2} sense_phase {2 1} hold_phase {1 2} {
    foreach side {p n} {
        foreach kind {sense vcm ctrl ref} {
            switch $kind {
                sense {set up sense$side; set down cm${set}_top_$side; set phase $sense_phase}
                vcm {set up vcm; set down cm${set}_top_$side; set phase $hold_phase}
                ctrl {set up cmfb_control; set down cm${set}_bottom_$side; set phase $sense_phase}
                ref {set up cmfb_reference; set down cm${set}_bottom_$side; set phase $hold_phase}
            }
            set x [expr {$middle + ($slot - 7.5) * $slot_pitch}]
            set type [expr {$kind eq "sense" ? "Ssense" : "Scmfb"}]
            set p [hang S${kind}${set}${side}p ${type}p $x $cmfb_pmos_rail]
            strips $p 0 up $up
            strips $p 1 down $down
            gate $p cmfb_f${phase}b
            touch cmfb_vdd $x
            set n [hang S${kind}${set}${side}n ${type}n [expr {$x - 1.2}] $cmfb_nmos_rail]
            strips $n 0 up $up
            strips $n 1 down $down
            gate $n cmfb_f$phase
            touch cmfb_vss [expr {$x - 1.2}]
            incr slot
        }
    }
}
set cmfb_left [expr {$middle - 8 * $slot_pitch - 1.2}]

# The CMFB capacitors, each three units, sit over the plates' rails: each unit's bottom plate lands
# on its rail through Via4, and its top plate reaches the next rail up through a TopMetal1 tab
lassign $cmfb_cap cap_size cap_units
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim cmfb_probe w $cap_size l $cap_size
set cmfb_cap_def [instance list celldef cmfb_probe]
select cell cmfb_probe
delete
set cap_half [expr {$cap_size / 2.0 + 0.6}]
set cap_pitch [expr {2 * $cap_half + 4.0}]
set unit 0
set cap_bottom 1e9
foreach set {1 2} {
    foreach side {p n} {
        set bottom_rail [line_y cm${set}_bottom_$side]
        set top_rail [line_y cm${set}_top_$side]
        for {set k 0} {$k < $cap_units} {incr k} {
            set x [expr {$middle + ($unit - 5.5) * $cap_pitch}]
            place $cmfb_cap_def Ccm$set${side}_$k [expr {$x - $cap_half}] [expr {$bottom_rail - $cap_half}]
            set cap_bottom [expr {min($cap_bottom, $bottom_rail - $cap_half)}]
            for {set xv [expr {$x - $cap_half + 0.6}]} {$xv < $x + $cap_half - 0.5} {set xv [expr {$xv + 0.8}]} {
                via via4 $xv $bottom_rail
            }
            touch cm${set}_bottom_$side [expr {$x - $cap_half + 0.6}]
            touch cm${set}_bottom_$side [expr {$x + $cap_half - 0.6}]
            set x_top [expr {$x + $cap_half + 1.6}]
            rect metal6 [expr {$x + $cap_size / 2.0 - 0.4}] [expr {$top_rail - 0.9}] [expr {$x_top + 0.9}] [expr {$top_rail + 0.9}]
            via via5 $x_top $top_rail 1.4
            rect metal5 [expr {$x_top - 0.5}] [expr {$top_rail - 0.5}] [expr {$x_top + 0.5}] [expr {$top_rail + 0.5}]
            via via4 $x_top $top_rail 0.5
            touch cm${set}_top_$side $x_top
            incr unit
        }
    }
}

set pair_rail [expr {min($cap_bottom, [line_y [lindex $cmfb_plates end]] - 1.0) - 4.0}]
line tail metal3 [expr {$pair_rail + 1.4}] 0.5
line tail_rail metal1 [expr {$pair_rail + 0.25}] 0.5
set pair_height [expr {[lindex $mos(Minp) 1] / [lindex $mos(Minp) 3] / 2}]
set pair_gates [expr {$pair_rail - $pair_height - 2.6}]
line pair_inp metal1 $pair_gates 0.3 ota_inp
line pair_inn metal1 [expr {$pair_gates - 0.7}] 0.3 ota_inn
line first_outn metal4 [expr {$pair_gates - 2.4}] 1.2
line first_outp metal4 [expr {$pair_gates - 2.4 - $ota_pitch}] 1.2

set cascode_rail [expr {[line_y first_outp] - 2.0}]
line cascode_vss metal1 [expr {$cascode_rail + 0.25}] 0.5
set cascode_gates [expr {$cascode_rail - 7.5 - 2.6}]
line cascode_bias metal1 $cascode_gates 0.3
line load_mid_p metal4 [expr {$cascode_gates - 1.7}] 1.2
line load_mid_n metal4 [expr {$cascode_gates - 1.7 - $ota_pitch}] 1.2

set mirror_rail [expr {[line_y load_mid_n] - 2.0}]
line mirror_vss metal1 [expr {$mirror_rail + 0.25}] 0.5
set mirror_gates [expr {$mirror_rail - 5.0 - 2.6}]
line load_bias metal1 $mirror_gates 0.3
line first_cm metal1 [expr {$mirror_gates - 0.7}] 0.3
line mirror_source metal4 [expr {$mirror_gates - 2.2}] 1.2

set pair [row $pair_rail {Minp_0 Minn_0 Minn_1 Minp_1} {Minp Minp Minp Minp} $device_gap]
foreach d $pair side {p n n p} {
    strips $d 0 down first_out$side
    strips $d 1 up tail
    gate $d pair_in$side
    touch tail_rail [dict get $d x]
}
set cascodes [row $cascode_rail {Mloadcascp_0 Mloadcascn_0 Mloadcascn_1 Mloadcascp_1} \
    {Mloadcasc Mloadcasc Mloadcasc Mloadcasc} $device_gap]
foreach d $cascodes side {p n n p} {
    strips $d 0 up first_out$side
    strips $d 1 down load_mid_$side
    gate $d cascode_bias
    touch cascode_vss [dict get $d x]
}
set mirrors [row $mirror_rail {Mloadcmp Mloadfixp_0 Mloadfixn_0 Mloadfixn_1 Mloadfixp_1 Mloadcmn} \
    {Mloadcm Mloadfix Mloadfix Mloadfix Mloadfix Mloadcm} $device_gap]
foreach d $mirrors side {p p n n p n} kind {cm fix fix fix fix cm} {
    strips $d 0 up load_mid_$side
    strips $d 1 down mirror_source
    gate $d [expr {$kind eq "cm" ? "first_cm" : "load_bias"}]
    touch mirror_vss [dict get $d x]
}

# The pair's guard rings are its bulk, tied to the sources. The vss rails of the rows join the
# switch rows' vss rail through one Metal2 drop left of the OTA.
set tail_x [expr {$row_left($pair_rail) - 1.0}]
touch tail_rail $tail_x
touch tail $tail_x
via via1 $tail_x [line_y tail_rail]
rect metal2 [expr {$tail_x - 0.15}] [line_y tail_rail] [expr {$tail_x + 0.15}] [line_y tail]
via via2 $tail_x [line_y tail]
# the drop passes the segment switches in the corridor between two slots, left of the OTA's rows
set drop_limit [expr {min($row_left($mirror_rail), $row_left($pair_rail), $cmfb_left) - 1.0}]
set drop_x [lindex [lsort -real [lmap x $corridors {expr {$x < $drop_limit ? $x : -1e9}}]] end]
foreach name {vss_rail cmfb_vss cascode_vss mirror_vss} {
    touch $name $drop_x
    via via1 $drop_x [line_y $name]
}
touch mirror_source $drop_x
via via2 $drop_x [line_y mirror_source]
via via3 $drop_x [line_y mirror_source]
rect metal3 [expr {$drop_x - 0.15}] [expr {[line_y mirror_source] - 0.35}] [expr {$drop_x + 0.15}] [expr {[line_y mirror_source] + 0.15}]
rect metal2 [expr {$drop_x - 0.15}] [line_y mirror_source] [expr {$drop_x + 0.15}] [line_y vss_rail]

# Second stage and tail under the first stage: output sources, control devices and tail hung from
# vdd, output cascodes and drivers from vss
set source_rail [expr {[line_y mirror_source] - 3.0}]
line source_vdd metal3 [expr {$source_rail + 1.4}] 0.5
line source_vdd_rail metal1 [expr {$source_rail + 0.25}] 0.5
set source_gates [expr {$source_rail - [lindex $mos(Msource) 1] / [lindex $mos(Msource) 3] / 2 - 2.6}]
line iota metal1 $source_gates 0.3 iota
line cm_control metal1 [expr {$source_gates - 0.7}] 0.3
line tail_bus metal4 [expr {$source_gates - 2.4}] 1.2
line outn metal4 [expr {$source_gates - 2.4 - $ota_pitch}] 1.2 ota_outn
line outp metal4 [expr {$source_gates - 2.4 - 2 * $ota_pitch}] 1.2 ota_outp

set drive_cascode_rail [expr {[line_y outp] - 2.0}]
line drive_cascode_vss metal1 [expr {$drive_cascode_rail + 0.25}] 0.5
set drive_cascode_gates [expr {$drive_cascode_rail - [lindex $mos(Mdrivecasc) 1] / [lindex $mos(Mdrivecasc) 3] / 2 - 2.6}]
line drive_cascode_bias metal1 $drive_cascode_gates 0.3
line drive_mid_p metal4 [expr {$drive_cascode_gates - 1.7}] 1.2
line drive_mid_n metal4 [expr {$drive_cascode_gates - 1.7 - $ota_pitch}] 1.2

set drive_rail [expr {[line_y drive_mid_n] - 2.0}]
line drive_vss metal1 [expr {$drive_rail + 0.25}] 0.5
set drive_gates [expr {$drive_rail - [lindex $mos(Mdrive) 1] / [lindex $mos(Mdrive) 3] / 2 - 2.6}]
line drive_gate_p metal1 $drive_gates 0.3
line drive_gate_n metal1 [expr {$drive_gates - 0.7}] 0.3
line drive_source metal4 [expr {$drive_gates - 2.2}] 1.2

set sources [row $source_rail \
    {Msourcep_0 Msourcep_1 Mcontrolp Mtail_0 Mtail_1 Mcontroln Msourcen_1 Msourcen_0} \
    {Msource Msource Mcontrol Mtail Mtail Mcontrol Msource Msource} $device_gap]
foreach d $sources kind {Msource Msource Mcontrol Mtail Mtail Mcontrol Msource Msource} side {p p p - - n n n} {
    if {$kind eq "Mtail"} {strips $d 0 down tail_bus} else {strips $d 0 down out$side}
    strips $d 1 up source_vdd
    gate $d [expr {$kind eq "Mcontrol" ? "cm_control" : "iota"}]
    touch source_vdd_rail [dict get $d x]
}
set drive_cascodes [row $drive_cascode_rail {Mdrivecascp_0 Mdrivecascp_1 Mdrivecascn_1 Mdrivecascn_0} \
    {Mdrivecasc Mdrivecasc Mdrivecasc Mdrivecasc} $device_gap]
foreach d $drive_cascodes side {p p n n} {
    strips $d 0 up out$side
    strips $d 1 down drive_mid_$side
    gate $d drive_cascode_bias
    touch drive_cascode_vss [dict get $d x]
}
set drives [row $drive_rail {Mdrivep_0 Mdrivep_1 Mdriven_1 Mdriven_0} {Mdrive Mdrive Mdrive Mdrive} $device_gap]
foreach d $drives side {p p n n} {
    strips $d 0 up drive_mid_$side
    strips $d 1 down drive_source
    gate $d drive_gate_$side
    touch drive_vss [dict get $d x]
}

# Nets shared between the OTA's blocks meet on Metal2 lanes left of every row
proc join {x names} {
    set ys {}
    foreach name $names {
        set y [line_y $name]
        lappend ys $y
        touch $name $x
        switch [dict get $::lines $name layer] {
            metal1 {via via1 $x $y}
            metal3 {via via2 $x $y}
            metal4 {
                via via2 $x $y
                via via3 $x $y
                rect metal3 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            }
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal2 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
}
# Miller compensation beside the second stage: the zero resistor hangs from the output cascodes'
# vss rail, and its far end climbs to the capacitor's top plate, whose bottom plate sits on the
# output rail
proc miller {side x_resistor x_cap} {
    global zero_resistor miller_cap
    lassign $zero_resistor width length
    box values 0 0 0 0
    magic::gencell sg13g2::rppd Rzero$side w $width l $length bar 0
    set resistor_def [instance list celldef Rzero$side]
    select cell Rzero$side
    delete
    set rail [line_y drive_cascode_vss]
    set y [expr {$rail - $length / 2.0 - 0.91}]
    set half_width [expr {$width / 2.0 + 0.74}]
    set half_height [expr {$length / 2.0 + 1.17}]
    place $resistor_def Rzero$side [expr {$x_resistor - $half_width + 0.18}] [expr {$y - $half_height + 0.18}]
    touch drive_cascode_vss $x_resistor

    # near end to the first stage's output, on a Metal3 line to its lane
    set near [expr {$y + $length / 2.0 + 0.24}]
    line zero_in_$side metal3 $near 0.3
    via via2 $x_resistor $near
    touch zero_in_$side $x_resistor

    # far end up to TopMetal1 and across to the capacitor's top plate
    set far [expr {$y - $length / 2.0 - 0.24}]
    via via2 $x_resistor $far
    via via3 $x_resistor $far 0.5
    via via4 $x_resistor $far 0.5
    rect metal5 [expr {$x_resistor - 0.5}] [expr {$far - 0.5}] [expr {$x_resistor + 0.5}] [expr {$far + 0.5}]
    via via5 $x_resistor $far 1.4
    rect metal6 [expr {min($x_resistor - 0.9, $x_cap)}] [expr {$far - 0.9}] [expr {max($x_resistor + 0.9, $x_cap)}] [expr {$far + 0.9}]

    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim Cmiller$side w $miller_cap l $miller_cap
    set cap_def [instance list celldef Cmiller$side]
    select cell Cmiller$side
    delete
    set half [expr {$miller_cap / 2.0 + 0.6}]
    set y_cap [expr {[line_y out$side] + 4.0 - $half}]
    place $cap_def Cmiller$side [expr {$x_cap - $half}] [expr {$y_cap - $half}]
    for {set x [expr {$x_cap - $half + 0.8}]} {$x < $x_cap + $half - 0.8} {set x [expr {$x + 0.8}]} {
        via via4 $x [line_y out$side]
        touch out$side $x
    }
}

# Bias network and replica under the second stage
set bias_rail [expr {[line_y drive_source] - 3.0}]
line bias_vdd metal3 [expr {$bias_rail + 1.4}] 0.5
line bias_vdd_rail metal1 [expr {$bias_rail + 0.25}] 0.5
proc tallest {kinds} {
    set height 0
    foreach kind $kinds {
        lassign $::mos($kind) type width length fingers
        set height [expr {max($height, $width / $fingers / [copies $kind])}]
    }
    return $height
}
set bias_gates [expr {$bias_rail - [tallest {Mbias Mfeed Mreplicafixed Mreplicacontrol}] - 2.6}]
line bias_iota metal1 $bias_gates 0.3
line reference_gate metal1 [expr {$bias_gates - 0.7}] 0.3
line iota_bus metal4 [expr {$bias_gates - 2.4}] 1.2
line cascode_bias_bus metal4 [expr {$bias_gates - 2.4 - $ota_pitch}] 1.2
line load_bias_bus metal4 [expr {$bias_gates - 2.4 - 2 * $ota_pitch}] 1.2
line cm_reference metal4 [expr {$bias_gates - 2.4 - 3 * $ota_pitch}] 1.2
line cascode_ref metal4 [expr {$bias_gates - 2.4 - 4 * $ota_pitch}] 1.2

set replica_rail [expr {[line_y cascode_ref] - 2.0}]
line replica_vss metal1 [expr {$replica_rail + 0.25}] 0.5
set replica_gates [expr {$replica_rail - [tallest {Mcascodediode Mloadreplica Mreplicacasc Mreplicadrive}] - 2.6}]
line replica_cascode_ref metal1 $replica_gates 0.3
line replica_cascode_bias metal1 [expr {$replica_gates - 0.7}] 0.3
line replica_load_bias metal1 [expr {$replica_gates - 1.4}] 0.3
line replica_first_cm metal1 [expr {$replica_gates - 2.1}] 0.3
line replica_mid metal4 [expr {$replica_gates - 3.8}] 1.2
line reference_mid metal4 [expr {$replica_gates - 3.8 - $ota_pitch}] 1.2
line replica_source metal4 [expr {$replica_gates - 3.8 - 2 * $ota_pitch}] 1.2

set feeds [row $bias_rail {Mbias Mcascodefeed Mloadfeed Mreplicafixed Mreplicacontrol} \
    {Mbias Mfeed Mfeed Mreplicafixed Mreplicacontrol} $device_gap]
foreach d $feeds drain {iota_bus cascode_bias_bus load_bias_bus cm_reference cm_reference} \
        gate {bias_iota bias_iota bias_iota bias_iota reference_gate} {
    strips $d 0 down $drain
    strips $d 1 up bias_vdd
    gate $d $gate
    touch bias_vdd_rail [dict get $d x]
}
set replicas [row $replica_rail {Mcascodediode Mloadreplicacasc Mloadreplica Mreplicacasc Mreplicadrive} \
    {Mcascodediode Mcascodediode Mloadreplica Mreplicacasc Mreplicadrive} $device_gap]
foreach d $replicas even {{up cascode_ref} {up load_bias_bus} {down replica_mid} {up cm_reference} {down reference_mid}} \
        odd {replica_source replica_mid replica_source reference_mid replica_source} \
        gate {replica_cascode_ref replica_cascode_bias replica_load_bias replica_cascode_bias replica_first_cm} {
    strips $d 0 {*}$even
    strips $d 1 down $odd
    gate $d $gate
    touch replica_vss [dict get $d x]
}

# Long resistors and the common-mode sense capacitors under the replica, each resistor a chain of
# segments hung from a vss rail, joined alternately at their top and bottom ends
set chain_rail [expr {[line_y replica_source] - 5.6}]
line chain_vss metal1 [expr {$chain_rail + 0.25}] 0.5
foreach name {cascode_top cascode_end sense_p sense_n sense_cm} number {0 1 2 3 4} {
    line $name metal3 [expr {$chain_rail + 1.2 + $number * 0.6}] 0.3
}

proc chain {name kind x rail start end} {
    global resistor
    lassign $resistor($kind) type width length segments
    set segment [expr {$length / $segments}]
    box values 0 0 0 0
    magic::gencell sg13g2::$type ${name}_probe w $width l $segment bar 0
    set def [instance list celldef ${name}_probe]
    select cell ${name}_probe
    delete
    set half_width [expr {$width / 2.0 + 0.74}]
    set half_height [expr {$segment / 2.0 + 1.17}]
    set y [expr {$rail - $segment / 2.0 - 0.91}]
    set top [expr {$y + $segment / 2.0 + 0.24}]
    set bottom [expr {$y - $segment / 2.0 - 0.24}]
    for {set k 0} {$k < $segments} {incr k} {
        set xk [expr {$x + $k * (2 * $half_width + 1.0)}]
        place $def ${name}_$k [expr {$xk - $half_width + 0.18}] [expr {$y - $half_height + 0.18}]
        touch chain_vss $xk
        if {$k > 0} {
            set link [expr {$k % 2 ? $bottom : $top}]
            rect metal2 [expr {$previous - 0.15}] [expr {$link - 0.15}] [expr {$xk + 0.15}] [expr {$link + 0.15}]
        }
        set previous $xk
    }
    # both ends are upper terminals, with an even number of segments
    foreach xk [list $x $previous] target [list $start $end] {
        set y_line [line_y $target]
        rect metal2 [expr {$xk - 0.15}] [expr {$top - 0.15}] [expr {$xk + 0.15}] [expr {$y_line + 0.15}]
        via via2 $xk $y_line
        touch $target $xk
    }
    return [expr {$previous + $half_width}]
}

# a Metal2 wire from x, y to a line, with the cuts that the line's layer needs
proc land {x y target} {
    set y_line [line_y $target]
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $y_line) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $y_line) + 0.15}]
    switch [dict get $::lines $target layer] {
        metal1 {via via1 $x $y_line}
        metal3 {via via2 $x $y_line}
        metal4 {
            via via2 $x $y_line
            via via3 $x $y_line
            rect metal3 [expr {$x - 0.15}] [expr {$y_line - 0.35}] [expr {$x + 0.15}] [expr {$y_line + 0.15}]
        }
    }
    touch $target $x
}

# a capacitor with its top plate and bottom plate each reaching a line in Metal2
proc plate_cap {name size x y top_line bottom_line} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set def [instance list celldef $name]
    select cell $name
    delete
    set half [expr {$size / 2.0 + 0.6}]
    place $def $name [expr {$x - $half}] [expr {$y - $half}]
    set plate [expr {$size / 2.0 - 0.2}]

    set x_top [expr {$x + $half + 1.6}]
    rect metal6 [expr {$x + $plate - 0.2}] [expr {$y - 0.9}] [expr {$x_top + 0.9}] [expr {$y + 0.9}]
    via via5 $x_top $y 1.4
    rect metal5 [expr {$x_top - 0.5}] [expr {$y - 0.5}] [expr {$x_top + 0.5}] [expr {$y + 0.5}]
    set x_bottom [expr {$x - $half - 1.0}]
    rect metal5 [expr {$x_bottom - 0.5}] [expr {$y - 0.5}] [expr {$x - $half + 0.1}] [expr {$y + 0.5}]
    foreach xs [list $x_top $x_bottom] target [list $top_line $bottom_line] {
        via via4 $xs $y 0.5
        via via3 $xs $y 0.5
        via via2 $xs $y 0.3
        land $xs $y $target
    }
    return [expr {$x_top + 0.9}]
}

set cursor [expr {$middle - 45.0}]
set cursor [expr {[chain Rcascode Rcascode $cursor $chain_rail cascode_top cascode_end] + 3.0}]
set cursor [expr {[chain Rfirstp Rfirst $cursor $chain_rail sense_p sense_cm] + 3.0}]
set cursor [expr {[chain Rfirstn Rfirst $cursor $chain_rail sense_n sense_cm] + 3.0}]
set cap_y [expr {$chain_rail - 4.5}]
set cap_x [expr {$cursor + $first_cap / 2.0 + 2.0}]
set cap_x [plate_cap Cfirstp $first_cap $cap_x $cap_y sense_p sense_cm]
plate_cap Cfirstn $first_cap [expr {$cap_x + $first_cap / 2.0 + 4.0}] $cap_y sense_n sense_cm

set resistor_p [expr {$row_left($source_rail) - 16.0}]
miller p $resistor_p [expr {$resistor_p - 4.0 - $miller_cap / 2.0 - 0.6}]
set source_right [expr {2 * $middle - $row_left($source_rail)}]
set resistor_n [expr {$source_right + 6.0}]
miller n $resistor_n [expr {$resistor_n + 4.0 + $miller_cap / 2.0 + 0.6}]

# Reset switches under the resistor chains, xresetfirst above xresetout. In each, the PMOS row hangs
# over the track and pass devices, whose drains and sources all go down, so that its descents never
# meet the NMOS row's risers. The buffer PMOS sits on a vdd rail and the three boosted PMOS on a rail
# of their own at boost_top, which is their well. Boost and kick capacitors are on the right.
proc reset_switch {s left rail} {
    global device_gap
    line ${s}_vdd metal3 [expr {$rail + 1.9}] 0.3
    line ${s}_top metal3 [expr {$rail + 2.5}] 0.3
    line ${s}_vdd_rail metal1 [expr {$rail + 0.25}] 0.5
    line ${s}_top_rail metal1 [expr {$rail + 0.25}] 0.5
    set p_gates [expr {$rail - [tallest {Mbuffer_p Mcharge Mrelease Mconnect}] - 2.6}]
    line ${s}_enb_p metal1 $p_gates 0.3
    line ${s}_gate_p metal1 [expr {$p_gates - 0.7}] 0.3
    line ${s}_pass_p metal1 [expr {$p_gates - 1.4}] 0.3
    foreach name {buffered pass gate} number {0 1 2} {
        line ${s}_$name metal4 [expr {$p_gates - 3.1 - $number * 1.8}] 1.2
    }
    set n_rail [expr {[line_y ${s}_gate] - 2.0}]
    line ${s}_vss metal1 [expr {$n_rail + 0.25}] 0.5
    set n_gates [expr {$n_rail - [tallest {Mbuffer_n Mclamp Mtrack}] - 2.6}]
    foreach name {enb_n en gate_n vdd_gate} number {0 1 2 3} {
        line ${s}_$name metal1 [expr {$n_gates - $number * 0.7}] 0.3
    }
    foreach name {bottom vss_source vin out} number {0 1 2 3} {
        line ${s}_$name metal4 [expr {$n_gates - 3.8 - $number * 1.8}] 1.2
    }

    # NMOS row
    set names {Mbuffer_n Mreset Mstart Mhold Mclamp Mtrack_0 Mtrack_1}
    foreach k {1 2 3 4 5 6} {lappend names Mswitch$k}
    set cursor $left
    foreach name $names {
        set kind [lindex [split $name _] 0]
        if {[string match Mswitch* $kind]} {set kind Mswitch}
        if {$name eq "Mbuffer_n"} {set kind Mbuffer_n}
        set width [width_of $kind]
        set x [expr {round(($cursor + $width / 2.0) * 100) / 100.0}]
        set n($name) [hang ${s}_$name $kind $x $n_rail]
        touch ${s}_vss $x
        if {$name eq "Mtrack_0"} {set p_left $cursor}
        set cursor [expr {$cursor + $width + $device_gap}]
    }
    set right $cursor
    strips $n(Mbuffer_n) 0 up ${s}_buffered
    strips $n(Mbuffer_n) 1 down ${s}_vss_source
    gate $n(Mbuffer_n) ${s}_enb_n
    strips $n(Mreset) 0 down ${s}_bottom
    strips $n(Mreset) 1 down ${s}_vss_source
    gate $n(Mreset) ${s}_enb_n
    strips $n(Mstart) 0 up ${s}_pass
    strips $n(Mstart) 1 down ${s}_bottom
    gate $n(Mstart) ${s}_en
    strips $n(Mhold) 0 up ${s}_pass
    strips $n(Mhold) 1 down ${s}_bottom
    gate $n(Mhold) ${s}_gate_n
    strips $n(Mclamp) 0 up ${s}_gate
    strips $n(Mclamp) 1 up ${s}_buffered
    gate $n(Mclamp) ${s}_vdd_gate
    foreach name {Mtrack_0 Mtrack_1} {
        strips $n($name) 0 down ${s}_bottom
        strips $n($name) 1 down ${s}_vin
        gate $n($name) ${s}_gate_n
    }
    foreach k {1 2 3 4 5 6} {
        strips $n(Mswitch$k) 0 down ${s}_vin
        strips $n(Mswitch$k) 1 down ${s}_out
        gate $n(Mswitch$k) ${s}_gate_n
    }

    # PMOS row, its two wells 2 um apart
    set cursor $p_left
    foreach name {Mbuffer_p Mcharge Mrelease Mconnect} gap {2.0 1.0 1.0 1.0} {
        set width [width_of $name]
        set x [expr {round(($cursor + $width / 2.0) * 100) / 100.0}]
        set p($name) [hang ${s}_$name $name $x $rail]
        touch [expr {$name eq "Mbuffer_p" ? "${s}_vdd_rail" : "${s}_top_rail"}] $x
        set cursor [expr {$cursor + $width + $gap}]
    }
    strips $p(Mbuffer_p) 0 down ${s}_buffered
    strips $p(Mbuffer_p) 1 up ${s}_vdd
    gate $p(Mbuffer_p) ${s}_enb_p
    # both of Mcharge's strips rise, so the first hops higher to keep its cut clear of the second's
    strips $p(Mcharge) 0 up ${s}_top 0.5
    strips $p(Mcharge) 1 up ${s}_vdd
    gate $p(Mcharge) ${s}_gate_p
    strips $p(Mrelease) 0 up ${s}_top
    strips $p(Mrelease) 1 down ${s}_pass
    gate $p(Mrelease) ${s}_gate_p
    strips $p(Mconnect) 0 up ${s}_top
    strips $p(Mconnect) 1 down ${s}_gate
    gate $p(Mconnect) ${s}_pass_p

    # internal nets on lanes right of the rows, then the capacitors
    set lane [expr {max($right, $cursor) + 1.0}]
    foreach names [list [list ${s}_gate_p ${s}_gate ${s}_gate_n] [list ${s}_pass_p ${s}_pass] \
            [list ${s}_top ${s}_top_rail]] {
        join $lane $names
        set lane [expr {$lane + 1.0}]
    }
    set cap_y [expr {$n_rail - 2.5}]
    global boost_cap kick_cap
    set x [expr {$lane + 2.0 + $boost_cap / 2.0 + 0.6 + 1.0}]
    set x [plate_cap ${s}_Cboost $boost_cap $x $cap_y ${s}_top ${s}_bottom]
    plate_cap ${s}_Ckick $kick_cap [expr {$x + 3.0 + $kick_cap / 2.0 + 0.6}] $cap_y ${s}_gate ${s}_buffered
    return [line_y ${s}_out]
}

set switch_left [expr {$middle - 45.0}]
set bottom [reset_switch first $switch_left [expr {$chain_rail - 24.0}]]
reset_switch out $switch_left [expr {$bottom - 7.0}]
set switch_lane [expr {$switch_left - 2.0}]
join $switch_lane {first_en out_en}
join [expr {$switch_lane - 1.0}] {first_enb_p first_enb_n out_enb_p out_enb_n}
dict set lines first_en label reset
dict set lines first_enb_p label resetb

set lane [expr {$row_left($source_rail) - 3.0}]
foreach names {
    {mirror_vss drive_cascode_vss drive_vss drive_source replica_vss replica_source chain_vss
        first_vss first_vss_source out_vss out_vss_source}
    {cascode_bias drive_cascode_bias cascode_bias_bus replica_cascode_bias cascode_top}
    {first_outp drive_gate_p zero_in_p sense_p first_vin}
    {tail tail_bus}
    {load_bias load_bias_bus replica_load_bias}
    {first_cm replica_first_cm sense_cm}
    {iota bias_iota iota_bus}
    {cm_reference reference_gate cmfb_reference}
    {cm_control cmfb_control}
    {cascode_ref replica_cascode_ref cascode_end}
    {outp out_vin}
} {
    join $lane $names
    set lane [expr {$lane - 1.0}]
}
join [expr {$source_right + 3.0}] {first_outn drive_gate_n zero_in_n sense_n first_out}
join [expr {$source_right + 2.0}] {outn out_out}

# vdd of the second stage climbs to the switch rows between the two feedback PMOS of channel a,
# where no NMOS sits under them
join [expr {($feedback_x(MPFAP) + $feedback_x(MPFAN)) / 2.0}] \
    {vdd source_vdd source_vdd_rail bias_vdd bias_vdd_rail cmfb_vdd
        first_vdd first_vdd_rail first_vdd_gate out_vdd out_vdd_rail out_vdd_gate}

# the CMFB's clock lines meet the end switches' lines of the same phase in the gaps next to the
# segment switches
join [lindex $end_gaps(a) 0] {a_connect cmfb_f2}
join [lindex $end_gaps(a) 1] {a_feedback_p cmfb_f2b}
join [lindex $end_gaps(b) 0] {b_connect cmfb_f1}
join [lindex $end_gaps(b) 1] {b_feedback_p cmfb_f1b}

# Lines, with a pin at the left end of each
dict for {name info} $lines {
    dict with info {
        if {$lo > $hi} {continue}
        set y1 [expr {$y - $width / 2.0}]
        set y2 [expr {$y + $width / 2.0}]
        rect $layer $lo $y1 $hi $y2
        if {$label ne ""} {pin $label $layer $lo $y1 [expr {$lo + 0.6}] $y2}
    }
}

# Top-plate pins
foreach {name layer x1 x2} [list \
        top_ap metal5 $trunk_a_metal5 [expr {$trunk_a_metal5 + $trunk_width}] \
        top_an metal6 [expr {$trunk_a_top - $trunk_width}] $trunk_a_top \
        top_bp metal5 [expr {$trunk_b_metal5 - $trunk_width}] $trunk_b_metal5 \
        top_bn metal6 $trunk_b_top [expr {$trunk_b_top + $trunk_width}]] {
    pin $name $layer $x1 [expr {$trunk_high - 2.0}] $x2 $trunk_high
}

select top cell
puts "core bounding box (um): [box values]"
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
