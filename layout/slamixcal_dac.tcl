# ============================================================================
# slamixcal_dac.tcl: layout of the offset trim DAC
# ============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slamixcal_dac.tcl

set out_folder build/layout
set top slamixcal_dac
file mkdir $out_folder

# ----------------------------------------------------------------------------
# Drawing helpers, all in microns on the 5 nm grid
# ----------------------------------------------------------------------------

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Lines by centre and width
proc hline {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vline {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# Metal2 and Metal3 pads are 0.3 by 0.5 um, long along the wire ("h" or "v"),
# so that a lone pad keeps its minimum area
proc pad {layer x y along} {
    set dx [expr {$along eq "h" ? 0.25 : 0.15}]
    set dy [expr {$along eq "h" ? 0.15 : 0.25}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}
proc via1 {x y {along v}} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pad m2 $x $y $along
    rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via2 {x y {along v}} {
    pad m2 $x $y $along
    pad m3 $x $y v
    rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via12 {x y} { via1 $x $y; via2 $x $y }

# Substrate and well ties, as strips along a centre line
# Strips that end on the ring leave their contacts 0.5 um short of it, so
# that no two contact rows meet.
proc ptap_h {x1 x2 y} {
    hline psd $x1 $x2 $y 0.36
    hline psc [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $y 0.16
    hline m1 $x1 $x2 $y 0.26
}
proc ptap_v {x y1 y2} {
    vline psd $x $y1 $y2 0.36
    vline psc $x [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] 0.16
    vline m1 $x $y1 $y2 0.26
}
proc ntap_h {x1 x2 y} {
    hline nsd $x1 $x2 $y 0.36
    hline nsc [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $y 0.16
    hline m1 $x1 $x2 $y 0.26
}

# Device cell placed with its origin at (x, y); "v" flips it about its own x axis
proc place {cell x y {flip ""}} {
    box 0 0 0 0
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $flip child 0 0 parent [grid $x]um [grid $y]um
    }
}

proc pin {name layer x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Device cells from the kit's generators
# ----------------------------------------------------------------------------
# Every device keeps its gate contact on one side only (topc), so that source
# and drain leave from the other side without crossing the gate line. The
# generators' own vias are used on the switch and inverter drains only.

set common {m 1 guard 0 doports 0 topc 1 botc 0 viasrc 0 viagate 0}
set unit_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 10 nf 1 {*}$common viadrn 0]
foreach fingers {1 2 4 8 16 32} {
    set switch_cell($fingers) [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 nf $fingers \
        {*}$common viadrn 100 conn_gates 1]
}
set inverter_n(0.3) [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 nf 1 {*}$common viadrn 100]
set inverter_n(0.6) [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.6 l 0.13 nf 1 {*}$common viadrn 100]
set inverter_p(0.6) [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.6 l 0.13 nf 1 {*}$common viadrn 100]
set inverter_p(1.2) [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.2 l 0.13 nf 1 {*}$common viadrn 100]

cellname create $top
load $top
units microns
box 0 0 0 0

# Offsets inside a generated cell (gate contact on top, l = 0.13 um unless said)
set contact_x     0.255             ;# source and drain contact centres, nf = 1
set finger_pitch  0.51
set diff_centre  -0.095             ;# centre of the diffusion and its contacts
proc gate_y {w} { return [expr {$w / 2.0 + 0.125}] }

# ----------------------------------------------------------------------------
# Unit array: 8 by 8 units inside a ring of dummies
# ----------------------------------------------------------------------------
# Each quadrant holds 8 units of s5, 4 of s4, 2 of s3 and 1 of s2, mirrored
# about both centre lines. The four centre units are s0, sh and the two of s1,
# s0 and sh on one diagonal and s1 on the other.

set quadrant {
    {s4 s5 s4 s5}
    {s5 s2 s5 s3}
    {s4 s5 s4 s5}
    {s5 s3 s5 c}
}
set centre {{s0 s1} {s1 sh}}

set pitch_x      11.2
set pitch_y      4.6
set unit_half_x  5.34
set unit_sd_x    5.19               ;# source (left) and drain (right) contact centres
set unit_sd_bottom -0.525           ;# bottom of the source and drain contacts
set unit_gate_y  0.625              ;# gate contact strip, 0.16 um high
set unit_gate_half 4.98             ;# half length of its Metal1
set channel_tie  3.5                ;# tie strip below each row's centre
set track_first  1.05               ;# first drain track below each row's centre
set track_pitch  0.55

proc unit_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc unit_y {row}    { global pitch_y; return [expr {-$row * $pitch_y}] }

# Group of each place in the 10 by 10 array, "dummy" on the ring
for {set row 0} {$row < 10} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        if {$row == 0 || $row == 9 || $column == 0 || $column == 9} {
            set group($row,$column) dummy
            continue
        }
        set r [expr {$row - 1}]
        set c [expr {$column - 1}]
        set qr [expr {$r < 4 ? $r : 7 - $r}]
        set qc [expr {$c < 4 ? $c : 7 - $c}]
        set name [lindex $quadrant $qr $qc]
        if {$name eq "c"} { set name [lindex $centre [expr {$r - 3}] [expr {$c - 3}]] }
        set group($row,$column) $name
    }
}

# Trunks on Metal3 to the right of the array, one per drain net and vb_dac
set trunk_nets {vb_dac s5 s4 s3 s2 s1 s0 sh}
set array_right [expr {[unit_x 9] + $unit_half_x}]
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$array_right + 1.4 + 0.8 * $index}]
    incr index
}
set ring_left  [expr {[unit_x 0] - $unit_half_x - 1.5}]
set ring_right [expr {$trunk_x(sh) + 1.6}]
set ring_top   [expr {[unit_y 0] + $pitch_y - $channel_tie}]

# Units and their terminals
for {set row 0} {$row < 10} {incr row} {
    set y [unit_y $row]
    set nets {}
    for {set column 1} {$column < 9} {incr column} {
        if {$group($row,$column) ne "dummy" && [lsearch $nets $group($row,$column)] < 0} {
            lappend nets $group($row,$column)
        }
    }
    set nets [lsort $nets]
    set tie_y [expr {$y - $channel_tie}]

    for {set column 0} {$column < 10} {incr column} {
        set x [unit_x $column]
        place $unit_cell $x $y
        set source_x [expr {$x - $unit_sd_x}]
        set drain_x  [expr {$x + $unit_sd_x}]

        # source down to the tie strip below
        vline m1 $source_x [expr {$y + $unit_sd_bottom}] $tie_y 0.26

        if {$group($row,$column) eq "dummy"} {
            # drain to the tie strip, gate up to the strip above
            vline m1 $drain_x [expr {$y + $unit_sd_bottom}] $tie_y 0.26
            vline m1 $x [expr {$y + $unit_gate_y}] [expr {$y + $pitch_y - $channel_tie}] 0.26
            continue
        }

        # drain down to its own track
        set track [lsearch $nets $group($row,$column)]
        set track_y [expr {$y - $track_first - $track_pitch * $track}]
        vline m1 $drain_x [expr {$y + $unit_sd_bottom}] [expr {$track_y - 0.1}] 0.26
        via1 $drain_x $track_y h
        if {![info exists track_start($row,$track)]} { set track_start($row,$track) $drain_x }
    }

    # drain tracks out to the trunks
    foreach net $nets {
        set track [lsearch $nets $net]
        set track_y [expr {$y - $track_first - $track_pitch * $track}]
        hline m2 [expr {$track_start($row,$track) - 0.15}] [expr {$trunk_x($net) + 0.15}] $track_y 0.24
        via2 $trunk_x($net) $track_y h
        lappend trunk_ys($net) $track_y
    }

    # gate line of the active units, out to the vb_dac trunk
    if {$row > 0 && $row < 9} {
        set gate_y [expr {$y + $unit_gate_y}]
        hline m1 [expr {[unit_x 1] - $unit_gate_half}] [expr {[unit_x 8] + $unit_gate_half}] $gate_y 0.16
        set via_x [expr {[unit_x 8] + 4.5}]
        via1 $via_x $gate_y
        hline m2 $via_x [expr {$trunk_x(vb_dac) + 0.15}] $gate_y 0.3
        via2 $trunk_x(vb_dac) $gate_y h
        lappend trunk_ys(vb_dac) $gate_y
    }

    # tie strip below the row
    ptap_h $ring_left $ring_right $tie_y
}

# ----------------------------------------------------------------------------
# Steering pairs
# ----------------------------------------------------------------------------
# The out_p switches sit in one row with their gates on top, the out_n
# switches in a mirrored row below, so each pair's common source lies between
# them. Sources leave on Metal1 to one Metal2 track per bit, drains on Metal2
# to the out_p and out_n buses, and gates on Metal3.

set bits {5 4 3 2 1 0 h}
set bit_gap  2.4
set escape   0.7                    ;# gate via stack beyond the outer contact
set switch_p_y [expr {[unit_y 9] - $channel_tie - 2.2}]
set switch_n_y [expr {$switch_p_y - 4.7}]
set switch_track_first 0.7

set total 0.0
foreach bit $bits {
    set fingers [expr {$bit eq "h" ? 1 : 1 << $bit}]
    set total [expr {$total + $fingers * $finger_pitch}]
}
set total [expr {$total + $bit_gap * ([llength $bits] - 1)}]
set x [expr {$trunk_x(vb_dac) - 2.0 - $total}]

set index 0
foreach bit $bits {
    set fingers [expr {$bit eq "h" ? 1 : 1 << $bit}]
    set span [expr {$fingers * $finger_pitch}]
    set middle [expr {$x + $span / 2.0}]
    set first_x($bit) $x
    set last_x($bit) [expr {$x + $span}]
    set middle_x($bit) $middle
    set net [expr {$bit eq "h" ? "sh" : "s$bit"}]
    set track_y [expr {$switch_p_y - $switch_track_first - $track_pitch * $index}]

    place $switch_cell($fingers) $middle $switch_p_y
    if {$bit ne "h"} { place $switch_cell($fingers) $middle $switch_n_y v }

    for {set i 0} {$i <= $fingers} {incr i} {
        set contact [expr {$x + $i * $finger_pitch}]
        if {$i % 2 == 0} {
            # drains up to out_p and down to out_n, their Metal1 grown to the minimum area
            vline m2 $contact [expr {$switch_p_y}] [expr {$switch_p_y + 0.95}] 0.2
            vline m1 $contact [expr {$switch_p_y - 0.45}] [expr {$switch_p_y + 0.01}] 0.3
            if {$bit ne "h"} {
                vline m2 $contact [expr {$switch_n_y - 0.95}] $switch_n_y 0.2
                vline m1 $contact [expr {$switch_n_y - 0.01}] [expr {$switch_n_y + 0.45}] 0.3
            }
        } else {
            # common source down to the bit's track
            set bottom [expr {$bit eq "h" ? $track_y - 0.1 : $switch_n_y - $diff_centre}]
            vline m1 $contact $bottom [expr {$switch_p_y + $diff_centre}] 0.26
            via1 $contact $track_y h
        }
    }
    hline m2 [expr {$x + $finger_pitch - 0.15}] [expr {$trunk_x($net) + 0.15}] $track_y 0.24
    via2 $trunk_x($net) $track_y h
    lappend trunk_ys($net) $track_y

    # gate of the out_p switch to the left, of the out_n switch to the right
    set gate_half [expr {$fingers == 1 ? 0.13 : $span / 2.0}]
    set gate_p_x($bit) [expr {$x - $escape}]
    hline m1 [expr {$gate_p_x($bit) - 0.15}] [expr {$middle - $gate_half + 0.05}] [expr {$switch_p_y + [gate_y 0.3]}] 0.16
    via12 $gate_p_x($bit) [expr {$switch_p_y + [gate_y 0.3]}]
    if {$bit ne "h"} {
        set gate_n_x($bit) [expr {$x + $span + $escape}]
        hline m1 [expr {$middle + $gate_half - 0.05}] [expr {$gate_n_x($bit) + 0.15}] [expr {$switch_n_y - [gate_y 0.3]}] 0.16
        via12 $gate_n_x($bit) [expr {$switch_n_y - [gate_y 0.3]}]
    }

    set x [expr {$x + $span + $bit_gap}]
    incr index
}
set switch_left  [expr {$first_x(5) - 1.2}]
set switch_right [expr {$last_x(h) + 0.4}]
hline m2 [expr {$first_x(5) - 0.1}] [expr {$last_x(h) + 0.1}] [expr {$switch_p_y + 0.95}] 0.3
hline m2 [expr {$first_x(5) - 0.1}] [expr {$last_x(0) + 0.1}] [expr {$switch_n_y - 0.95}] 0.3

# Trunks
foreach net $trunk_nets {
    set ys [lsort -real $trunk_ys($net)]
    vline m3 $trunk_x($net) [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.3
}
vline m3 $trunk_x(vb_dac) [lindex [lsort -real $trunk_ys(vb_dac)] end] [expr {$ring_top + 0.6}] 0.3

# ----------------------------------------------------------------------------
# Complement inverters
# ----------------------------------------------------------------------------
# One inverter under each bit, between its d line (left) and its complement
# line (right). The NMOS is flipped so that both gate contacts face each other.

set inverter_tie_y [expr {$switch_n_y - 1.8}]
set inverter_n_y   [expr {$inverter_tie_y - 1.1}]
set inverter_in_y  [expr {$inverter_n_y - 0.75}]
set inverter_p_y   [expr {$inverter_n_y - 1.8}]
set vdd_y          [expr {$inverter_p_y - 1.6}]
set ring_bottom    [expr {$vdd_y - 1.6}]

foreach bit {5 4 3 2 1 0} {
    set wn [expr {$bit == 5 ? 0.6 : 0.3}]
    set wp [expr {$bit == 5 ? 1.2 : 0.6}]
    set centre_x [expr {$gate_p_x($bit) + 1.2}]
    set drain_x  [expr {$centre_x - $contact_x}]
    set source_x [expr {$centre_x + $contact_x}]
    place $inverter_n($wn) $centre_x $inverter_n_y v
    place $inverter_p($wp) $centre_x $inverter_p_y

    # gates joined, input from the d line
    vline m1 $centre_x [expr {$inverter_p_y + [gate_y $wp]}] [expr {$inverter_n_y - [gate_y $wn]}] 0.26
    hline m1 [expr {$gate_p_x($bit) - 0.15}] $centre_x $inverter_in_y 0.26
    via12 $gate_p_x($bit) $inverter_in_y

    # output to the complement line
    vline m2 $drain_x [expr {$inverter_p_y + $diff_centre}] [expr {$inverter_n_y - $diff_centre}] 0.2
    vline m1 $drain_x [expr {$inverter_n_y - 0.01}] [expr {$inverter_n_y + 0.45}] 0.3
    hline m2 [expr {$drain_x - 0.1}] $gate_n_x($bit) $inverter_in_y 0.3
    via2 $gate_n_x($bit) $inverter_in_y

    # sources to the rails
    vline m1 $source_x [expr {$inverter_n_y - $diff_centre}] $inverter_tie_y 0.26
    vline m1 $source_x $vdd_y [expr {$inverter_p_y + $diff_centre}] 0.26

    # d line from the pin up to the out_p switch, complement line down from the out_n switch
    vline m3 $gate_p_x($bit) [expr {$ring_bottom}] [expr {$switch_p_y + [gate_y 0.3] + 0.25}] 0.3
    vline m3 $gate_n_x($bit) [expr {$inverter_in_y - 0.25}] [expr {$switch_n_y - [gate_y 0.3] + 0.25}] 0.3
}

# The half-step switch is held on from VDD
vline m3 $gate_p_x(h) [expr {$vdd_y - 0.25}] [expr {$switch_p_y + [gate_y 0.3] + 0.25}] 0.3
via12 $gate_p_x(h) $vdd_y

# Rails: the NMOS tie strip reaches the ring, the n-well carries the PMOS and its tie
ptap_h $ring_left $ring_right $inverter_tie_y
set well_left  [expr {$gate_p_x(5) + 0.2}]
set well_right [expr {$gate_p_x(0) + 2.4}]
rect nwell $well_left [expr {$vdd_y - 0.6}] $well_right [expr {$inverter_p_y + 0.82}]
ntap_h [expr {$well_left + 0.5}] [expr {$well_right - 0.5}] $vdd_y
hline m1 [expr {$well_right - 0.6}] [expr {$gate_p_x(h) + 0.15}] $vdd_y 0.26

# ----------------------------------------------------------------------------
# Substrate tie ring
# ----------------------------------------------------------------------------

ptap_h $ring_left $ring_right $ring_top
ptap_h $ring_left $ring_right $ring_bottom
ptap_v $ring_left $ring_bottom $ring_top
ptap_v $ring_right $ring_bottom $ring_top

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin VSS    m1 $ring_left [expr {($ring_top + $ring_bottom) / 2.0}]
pin VDD    m1 [expr {$well_left + 1.0}] $vdd_y
pin out_p  m2 [expr {$first_x(5) + 0.2}] [expr {$switch_p_y + 0.95}]
pin out_n  m2 [expr {$first_x(5) + 0.2}] [expr {$switch_n_y - 0.95}]
pin vb_dac m3 $trunk_x(vb_dac) [expr {$ring_top + 0.4}]
foreach bit {0 1 2 3 4 5} {
    pin d$bit m3 $gate_p_x($bit) [expr {$ring_bottom + 0.2}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "slamixcal_dac: [box values] um"
drc catchup
puts "magic drc: [drc list count total]"
gds write $out_folder/$top.gds
quit -noprompt
