# =============================================================================
# cdac.tcl    Common-centroid split capacitor array, both sides
# =============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/cdac.tcl   with CDAC_CELL = cdac, cdac_unit_bridge or cdac_units
#
# cdac_units is the same drawing with each MSB and E unit's plate, and its
# track, cut from its bit and labelled, so that extraction gives every unit's
# coupling onto its top plate on a net of its own.

set cell      [expr {[info exists env(CDAC_CELL)] ? $env(CDAC_CELL) : "cdac"}]
set split     [expr {$cell eq "cdac_units"}]
set root      [pwd]
set schematic "$root/spice/$cell.spice"
set output    "$root/build/gds/$cell.gds"

# Magic saves its cells in the working folder, which must not be the project.
# Old copies are deleted first, because load would paint over a saved cell.
file mkdir $root/build/magic
cd $root/build/magic
foreach name [list $cell ${cell}_unit ${cell}_bridge] {
    file delete -force $name.mag
}

# -----------------------------------------------------------------------------
# Site grid
# -----------------------------------------------------------------------------

# Every unit carries the same TopMetal1 across each of its four Metal5 rims:
# a strap where the neighbour is of its own top plate, elsewhere a stub that
# extracts the same coupling onto its own plate. A stub ends 1.64 um short of
# the LSB shield, which keeps 0.6 um from the LSB MIMs (MIM.e), so it just
# clears the rim. It stays no wider than the patch, because a wider stub
# leaves notches beside a strap (TM1.b). The units' patches are narrowed to
# 2.6 um (cap_surround 1.7 um) to leave the shield its room.
set pitch      10.6
set unit       6.0
set plate      3.6          ;# half of the Metal5 plate, 0.6 um around the MIM
set surround   1.7          ;# MIM edge to the TopMetal1 patch
set patch      [expr {$unit / 2 - $surround}]
set arm        0.82         ;# half of a strap, TopMetal1's minimum width
set stub_half  1.145        ;# matched to half a strap in the extraction
set stub_end   3.72         ;# from the unit's centre, 1.64 um before the shield
set shield     4.42         ;# LSB shield's centre line, from the LSB site
set ring       7            ;# ring sites at |i| or |j| = 7, core 13 x 13
set dummy_bar  1.5          ;# half width of the ring's vss straps

# Bottom-plate tracks on Metal3 under each column, one slot per net of a
# side
set nets   {9 8 7 6 5 4 e 3 2 1 0 t r}
set slots  13
set track  0.5
set track0 [expr {-($slots - 1) * $track / 2}]

# Metal4 shields over the tracks in every gap between rows. They reach
# 0.2 um under the plates on both sides, so no track sees TopMetal1. A band
# along each row and a strip under each site join them, and the via stack
# of a unit's own track sits in the opening below.
set bar_edge   [expr {$plate - 0.2}]
set band       1.8          ;# half of the band along a row
set strip      1.6          ;# half of the strip under a site
set drop       -2.4         ;# via stack below a unit's centre

# Bus strip beyond the ring, one Metal2 bus per net
set bus0   [expr {$ring * $pitch + 6.0}]
set busgap 1.0

# Exits of the P side, mirrored for the N side
set top_exit_column 2       ;# ring site that carries the top plate out
set lsb_exit_column -2      ;# lsb strap in the gap right of this column

# -----------------------------------------------------------------------------
# Bridge size from the schematic, so that layout and LVS agree
# -----------------------------------------------------------------------------

set handle [open $schematic]
set text [read $handle]
close $handle
if {![regexp {\nxbridge_p\s+lsb_p\s+top_p\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} \
          $text -> bridge_w bridge_l]} {
    puts stderr "cdac.tcl: $schematic has no xbridge_p line"
    exit 1
}

# -----------------------------------------------------------------------------
# Site roles of the P side; the N side is their point image
# -----------------------------------------------------------------------------

# Quiet sites around the bridge at (1,0): terminator left, a top-tied unit
# above, spare dummy right, centre dummy below. A top-tied unit has both
# plates on the top plate, so that its neighbours see a unit of their own
# net and the vss grid between them hides its Metal5. The LSB segment fills
# the 4 x 4 block left of the terminator, so the lsb node stays short.
proc role_of {i j} {
    global ring top_exit_column
    if {abs($i) == $ring || abs($j) == $ring} {
        if {$i == $ring && $j == $top_exit_column} { return tied }
        if {$i == -$ring && $j == -$top_exit_column} { return tied }
        return dummy
    }
    if {$i == 0 && $j == 0} { return dummy }
    if {![on_p_side $i $j]} { return [role_of [expr {-$i}] [expr {-$j}]] }
    if {$i == 1 && $j == 0} { return bridge }
    if {$i == 2 && $j == 0} { return tied }
    if {$i == 1 && $j == 1} { return dummy }
    if {$i == 0 && $j == -1} { return dummy }
    if {$i >= 1 && $i <= 4 && $j >= -4 && $j <= -1} { return lsb }
    return msb
}

proc on_p_side {i j} { expr {$i > 0 || ($i == 0 && $j < 0)} }

# TopMetal1 net of a site
proc net_of {i j} {
    set side [expr {[on_p_side $i $j] ? "p" : "n"}]
    switch [role_of $i $j] {
        dummy   { return vss }
        bridge  { return lsb_$side }
        lsb     { return lsb_$side }
        default { return top_$side }
    }
}

# LSB block: bit 3 on the odd checkerboard, the rest centred on the block
set lsb_bits [dict create \
    {1 -1} t  {1 -2} 3  {1 -3} 2  {1 -4} 3 \
    {2 -1} 3  {2 -2} 2  {2 -3} 3  {2 -4} 1 \
    {3 -1} 1  {3 -2} 3  {3 -3} 2  {3 -4} 3 \
    {4 -1} 3  {4 -2} 2  {4 -3} 3  {4 -4} 0]

# MSB sites in order of distance from the centre take bits by the ruler
# sequence, so every bit is spread over all radii in proportion to its size.
# The redundant trial r takes rank 33, a unit of bit 9 next to bit 4's rank
# 32, so the two trials of 16 LSB sit at the same radius.
set msb_sites {}
for {set i 0} {$i < $ring} {incr i} {
    for {set j [expr {1 - $ring}]} {$j < $ring} {incr j} {
        if {[on_p_side $i $j] && [role_of $i $j] eq "msb"} {
            lappend msb_sites [list [expr {$i*$i + $j*$j}] [expr {atan2($i, $j)}] $i $j]
        }
    }
}
set msb_sites [lsort -real -index 1 $msb_sites]
set msb_sites [lsort -integer -index 0 $msb_sites]
set ruler {9 8 7 6 5 4 e}
set bit_of [dict create]
set rank 1
set r_rank 33
foreach site $msb_sites {
    set zeros 0
    while {($rank >> $zeros) % 2 == 0} { incr zeros }
    set bit [expr {$rank == $r_rank ? "r" : [lindex $ruler $zeros]}]
    dict set bit_of [lrange $site 2 3] $bit
    incr rank
}
dict for {site bit} $lsb_bits { dict set bit_of $site $bit }

# -----------------------------------------------------------------------------
# Drawing helpers, in microns; every P shape is drawn again at its image
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

proc square {layer x y half} {
    both $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
    box values 0 0 0 0
    getcell $name child 0 0 parent [expr {-$x}]um [expr {-$y}]um
}

proc port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name center $layer
}

# -----------------------------------------------------------------------------
# Unit and bridge cells from the kit's generator
# -----------------------------------------------------------------------------

proc generate {name w l surround} {
    load $name -silent
    box values 0 0 0 0
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters cap_surround $surround
    dict set parameters doports 0
    sg13g2::cap_cmim_draw $parameters
    save $name
}

generate ${cell}_unit $unit $unit $surround
generate ${cell}_bridge $bridge_w $bridge_l 0.2
load $cell -silent
units microns
snap internal

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

for {set i [expr {-$ring}]} {$i <= $ring} {incr i} {
    for {set j [expr {-$ring}]} {$j <= $ring} {incr j} {
        set x [expr {$j * $pitch}]
        set y [expr {$i * $pitch}]
        if {abs($i) == $ring || abs($j) == $ring || ($i == 0 && $j == 0)} {
            box values 0 0 0 0
            getcell ${cell}_unit child 0 0 parent ${x}um ${y}um
            continue
        }
        if {![on_p_side $i $j]} { continue }
        if {[role_of $i $j] eq "bridge"} {
            place ${cell}_bridge $x $y
        } else {
            place ${cell}_unit $x $y
        }
    }
}

# -----------------------------------------------------------------------------
# Top plates on TopMetal1: straps to units of the same net, stubs elsewhere
# -----------------------------------------------------------------------------

set directions {{0 1} {1 0} {0 -1} {-1 0}}

proc arm_box {x y di dj half end} {
    global patch
    if {$di == 0} {
        set a [expr {$x + $dj * $patch}]
        set b [expr {$x + $dj * $end}]
        return [list [expr {min($a, $b)}] [expr {$y - $half}] [expr {max($a, $b)}] [expr {$y + $half}]]
    }
    set a [expr {$y + $di * $patch}]
    set b [expr {$y + $di * $end}]
    return [list [expr {$x - $half}] [expr {min($a, $b)}] [expr {$x + $half}] [expr {max($a, $b)}]]
}

for {set i 0} {$i < $ring} {incr i} {
    for {set j [expr {1 - $ring}]} {$j < $ring} {incr j} {
        if {![on_p_side $i $j] || [role_of $i $j] ne "msb"} { continue }
        set x [expr {$j * $pitch}]
        set y [expr {$i * $pitch}]

        foreach direction $directions {
            lassign $direction di dj
            if {[net_of [expr {$i + $di}] [expr {$j + $dj}]] eq "top_p"} {
                set shape [arm_box $x $y $di $dj $arm [expr {$pitch - $patch}]]
            } else {
                set shape [arm_box $x $y $di $dj $stub_half $stub_end]
            }
            both metal6 {*}$shape
        }
    }
}

# Bridge: its Metal5 plate is the top plate. A Metal5 tab joins it to the
# top-tied unit's plate above and climbs to TopMetal1 in the gap, 1.64 um
# clear of the bridge's own lsb patch.
set tab_low  [expr {$pitch + $plate - 0.1}]
set tab_high [expr {2 * $pitch - $plate + 0.1}]
set land_low [expr {$pitch + 2.8 + 1.64}]
both metal5 -1.0 $tab_low 1.0 $tab_high
square via5 0 [expr {$pitch + 5.3}] 0.31
both metal6 -$arm $land_low $arm [expr {2 * $pitch - $patch}]

# Top plate leaves from the top-tied ring site, over a vss shield across
# the bus strip
set exit_x   [expr {$top_exit_column * $pitch}]
set exit_top [expr {$bus0 + $slots * $busgap + 1.0}]
set edge     [expr {$ring * $pitch}]
both metal6 [expr {$exit_x - $arm}] $edge [expr {$exit_x + $arm}] $exit_top
both metal5 [expr {$exit_x - 1.0}] [expr {$edge + $plate - 0.1}] [expr {$exit_x + 1.0}] [expr {$edge + 5.5}]
square via5 $exit_x [expr {$edge + 4.8}] 0.31
both metal4 [expr {$exit_x - 8.5}] [expr {$edge + $band}] [expr {$exit_x + 8.5}] $exit_top

# -----------------------------------------------------------------------------
# lsb node on TopMetal1, with its vss shield
# -----------------------------------------------------------------------------

# The lsb node is a comb of minimum-width straps, one per row and a spine up
# the exit column, because each strap's edge over the gap adds to Cp.
for {set i 1} {$i <= 4} {incr i} {
    for {set j -4} {$j <= -1} {incr j} {
        set x [expr {$j * $pitch}]
        set y [expr {$i * $pitch}]
        if {$j < -1} {
            both metal6 [expr {$x + $patch}] [expr {$y - $arm}] [expr {$x + $pitch - $patch}] [expr {$y + $arm}]
        }
        if {$i < 4 && $j == $lsb_exit_column} {
            both metal6 [expr {$x - $arm}] [expr {$y + $patch}] [expr {$x + $arm}] [expr {$y + $pitch - $patch}]
        }
    }
}

# terminator to bridge
both metal6 [expr {-$pitch + $patch}] [expr {$pitch - $arm}] 0 [expr {$pitch + $arm}]

# lsb node climbs to TopMetal2 at the row 4 strap of the comb and leaves up
# the gap right of its exit column. TopMetal1 there would cut the top plate's
# mesh in two, and a route below the plates sees the substrate over 40 um.
set lsb_x [expr {($lsb_exit_column + 0.5) * $pitch}]
set lsb_y [expr {4 * $pitch}]
both metal6 [expr {$lsb_x - $pitch / 2 + $patch}] [expr {$lsb_y - 0.95}] [expr {$lsb_x + $pitch / 2 - $patch}] [expr {$lsb_y + 0.95}]
square via6 $lsb_x $lsb_y 0.95
both metal7 [expr {$lsb_x - 1.0}] [expr {$lsb_y - 0.95}] [expr {$lsb_x + 1.0}] $exit_top
both metal4 [expr {$lsb_x - 1.6}] [expr {$edge - 1.0}] [expr {$lsb_x + 1.6}] $exit_top
square via4 $lsb_x $edge 0.145

# vss shield around the LSB block, 0.6 um outside its MIMs and 1.64 um
# beyond the stubs of the units outside. Coupling from the lsb patches to the
# top-plate patches around the block acts with the bridge but does not follow
# the cap corner, and at 3 fF it moved the sawtooth by 0.075 LSB at either cap
# corner. The shield turns most of it into Cp, which moves the segment the
# other way. It opens where the terminator's strap reaches the bridge.
set low   [expr {$pitch - $shield}]
set high  [expr {4 * $pitch + $shield}]
set left  [expr {-4 * $pitch - $shield}]
set right [expr {-$pitch + $shield}]
set right_start [expr {$pitch + $arm + 1.64}]
both metal6 [expr {$left - $arm}] [expr {$high - $arm}] [expr {$right + $arm}] [expr {$high + $arm}]
both metal6 [expr {$left - $arm}] [expr {$low - $arm}] [expr {$right + $arm}] [expr {$low + $arm}]
both metal6 [expr {$left - $arm}] [expr {$low - $arm}] [expr {$left + $arm}] [expr {$high + $arm}]
both metal6 [expr {$right - $arm}] $right_start [expr {$right + $arm}] [expr {$high + $arm}]
both metal6 [expr {-$pitch - $arm}] 0 [expr {-$pitch + $patch}] $low

# -----------------------------------------------------------------------------
# Bottom plates on Metal3 tracks, up to the bus strip
# -----------------------------------------------------------------------------

set sites    [concat $msb_sites [lmap key [dict keys $lsb_bits] {list 0 0 {*}$key}]]
set bus_low  [dict create]
set bus_high [dict create]
set count    [dict create]
set rows     [dict create]
foreach site $sites {
    lassign $site - - i j
    dict lappend rows [list [dict get $bit_of [list $i $j]] $j] $i
}
foreach site $sites {
    lassign $site - - i j
    set bit [dict get $bit_of [list $i $j]]
    set k [lsearch $nets $bit]
    set x [expr {$j * $pitch + $track0 + $k * $track}]
    set y [expr {$i * $pitch + $drop}]
    set y_bus [expr {$bus0 + $k * $busgap}]
    set cut [expr {$split && [lsearch {9 8 7 6 5 r 4 e} $bit] >= 0}]

    # A cut track stops 0.5 um short of the next unit of its bit in the column,
    # whose own track goes on, so each unit keeps a track of its own.
    set y_end [expr {$y_bus + 0.195}]
    if {$cut} {
        foreach above [dict get $rows [list $bit $j]] {
            if {$above > $i} { set y_end [expr {min($y_end, $above * $pitch + $drop - 0.5)}] }
        }
    }
    both metal3 [expr {$x - 0.1}] [expr {$y - 0.195}] [expr {$x + 0.1}] $y_end

    # landings only as wide as the cut across the track, so that the
    # neighbouring track keeps its 0.21 um
    both metal3 [expr {$x - 0.145}] [expr {$y - 0.195}] [expr {$x + 0.145}] [expr {$y + 0.195}]
    if {$y_end > $y_bus} {
        both metal3 [expr {$x - 0.145}] [expr {$y_bus - 0.195}] [expr {$x + 0.145}] [expr {$y_bus + 0.195}]
    }
    if {$cut} {
        # each plate and its track on a net of its own
        set n [expr {[dict exists $count $bit] ? [dict get $count $bit] : 0}]
        dict set count $bit [expr {$n + 1}]
        set name [format "%s_%02d" $bit $n]
        square metal5 $x $y 0.3
        port up$name metal5 $x $y
        port un$name metal5 [expr {-$x}] [expr {-$y}]
        port tp$name metal3 $x [expr {$y + 0.5}]
        port tn$name metal3 [expr {-$x}] [expr {-$y - 0.5}]
    } else {
        square via4 $x $y 0.145
        square via3 $x $y 0.145
        square metal4 $x $y 0.195
        square via2 $x $y_bus 0.145
    }
    if {![dict exists $bus_low $bit] || $x < [dict get $bus_low $bit]} { dict set bus_low $bit $x }
    if {![dict exists $bus_high $bit] || $x > [dict get $bus_high $bit]} { dict set bus_high $bit $x }
}
foreach bit $nets {
    set k [lsearch $nets $bit]
    set y_bus [expr {$bus0 + $k * $busgap}]
    both metal2 [expr {[dict get $bus_low $bit] - 0.4}] [expr {$y_bus - 0.25}] \
                [expr {[dict get $bus_high $bit] + 0.4}] [expr {$y_bus + 0.25}]
}

# Metal5 grid on vss in every gap, 0.24 um from the sized bridge's wider
# plate, in the same place in every variant of the array. It stops each
# plate's fringe onto TopMetal1 over the gap, so a strap couples onto its
# unit's plate about as much as a stub does. It opens around the bridge's tab.
set grid_low  4.14
set grid_high [expr {$pitch - $grid_low}]
if {($bridge_w + 1.2) / 2 + 0.24 > $grid_low + 1e-6} {
    puts stderr "cdac.tcl: a bridge $bridge_w um wide leaves the grid under 0.24 um from its plate"
    exit 1
}
for {set k [expr {-$ring}]} {$k < $ring} {incr k} {
    set low  [expr {$k * $pitch + $grid_low}]
    set high [expr {$k * $pitch + $grid_high}]
    rect metal5 $low -$edge $high $edge
    if {$k == 1} {
        both metal5 -$edge $low -1.6 $high
        both metal5 1.6 $low $edge $high
    } elseif {$k != -2} {
        rect metal5 -$edge $low $edge $high
    }
}

# Metal4 strips under the sites, joined to the shield above them, or below
# them in the ring's outer row
for {set i 0} {$i <= $ring} {incr i} {
    for {set j [expr {-$ring}]} {$j <= $ring} {incr j} {
        if {!([on_p_side $i $j] || ($i == 0 && $j == 0)) || [role_of $i $j] eq "bridge"} { continue }
        set x [expr {$j * $pitch}]
        set y [expr {$i * $pitch}]
        if {[role_of $i $j] eq "tied"} {
            # tracks pass under a top-tied unit, whose Metal5 is the top plate
            both metal4 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $plate}] [expr {$y + $plate}]
        } elseif {$i == $ring} {
            both metal4 [expr {$x - $strip}] [expr {$y - $plate}] [expr {$x + $strip}] [expr {$y + $band}]
        } else {
            both metal4 [expr {$x - $strip}] [expr {$y - $band}] [expr {$x + $strip}] [expr {$y + $plate}]
        }
    }
}

# Metal4 shields in every gap between rows and a band along every row, under
# the arms that cross the gaps between columns, tied to the ring's Metal5 at
# both ends. Extraction couples the outermost track of a column sideways to
# TopMetal1 over the next gap wherever no metal lies between them.
for {set i [expr {-$ring}]} {$i <= $ring} {incr i} {
    set y [expr {$i * $pitch}]
    rect metal4 [expr {-$edge - $plate}] [expr {$y - $band}] \
                [expr {$edge + $plate}] [expr {$y + $band}]
    if {$i == $ring} { continue }
    rect metal4 [expr {-$edge - $plate}] [expr {$y + $bar_edge}] \
                [expr {$edge + $plate}] [expr {$y + $pitch - $bar_edge}]
    foreach x [list -$edge $edge] {
        rect via4 [expr {$x - 0.145}] [expr {$y + $pitch / 2 - 0.145}] \
                  [expr {$x + 0.145}] [expr {$y + $pitch / 2 + 0.145}]
    }
}

# -----------------------------------------------------------------------------
# Dummies on vss
# -----------------------------------------------------------------------------

# Neighbouring dummies share a Metal5 strap and a TopMetal1 strap, with TopVia1
# between them in the gap, which ties both plates of each to vss.
proc dummy_pair {x1 y1 x2 y2 with_top} {
    global plate patch dummy_bar
    if {$x1 == $x2} {
        rect metal5 [expr {$x1 - $dummy_bar}] [expr {$y1 + $plate}] [expr {$x1 + $dummy_bar}] [expr {$y2 - $plate}]
        if {!$with_top} { return }
        rect metal6 [expr {$x1 - $dummy_bar}] [expr {$y1 + $patch}] [expr {$x1 + $dummy_bar}] [expr {$y2 - $patch}]
    } else {
        rect metal5 [expr {$x1 + $plate}] [expr {$y1 - $dummy_bar}] [expr {$x2 - $plate}] [expr {$y1 + $dummy_bar}]
        if {!$with_top} { return }
        rect metal6 [expr {$x1 + $patch}] [expr {$y1 - $dummy_bar}] [expr {$x2 - $patch}] [expr {$y1 + $dummy_bar}]
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect via5 [expr {$xm - 0.31}] [expr {$ym - 0.31}] [expr {$xm + 0.31}] [expr {$ym + 0.31}]
}

# The ring opens around each top-tied ring site
for {set k [expr {-$ring}]} {$k < $ring} {incr k} {
    set a [expr {$k * $pitch}]
    set b [expr {($k + 1) * $pitch}]
    if {$k != $top_exit_column && $k + 1 != $top_exit_column} {
        dummy_pair $a $edge $b $edge 1
    }
    if {$k != -$top_exit_column && $k + 1 != -$top_exit_column} {
        dummy_pair $a -$edge $b -$edge 1
    }
    dummy_pair -$edge $a -$edge $b 1
    dummy_pair $edge $a $edge $b 1
}

# Inner dummies: centre and the spare sites beside the bridges
dummy_pair -$pitch 0 0 0 1
dummy_pair 0 0 $pitch 0 1
dummy_pair $pitch 0 $pitch $pitch 1
dummy_pair -$pitch -$pitch -$pitch 0 1

# The inner dummies reach vss through the Metal4 strip under the centre
square via4 0 1.0 0.145

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set pin_y [expr {$exit_top - 0.3}]
port top_p metal6 $exit_x $pin_y
port top_n metal6 [expr {-$exit_x}] [expr {-$pin_y}]
port lsb_p metal7 $lsb_x $pin_y
port lsb_n metal7 [expr {-$lsb_x}] [expr {-$pin_y}]
foreach bit $nets {
    set k [lsearch $nets $bit]
    set y_bus [expr {$bus0 + $k * $busgap}]
    port bp$bit metal2 [expr {[dict get $bus_low $bit] - 0.2}] $y_bus
    port bn$bit metal2 [expr {-[dict get $bus_low $bit] + 0.2}] [expr {-$y_bus}]
}
port vss metal5 -$edge [expr {0.5 * $pitch + 1.0}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
save $cell
file mkdir [file dirname $output]
gds write $output
puts "cdac.tcl: wrote $output (bridge w $bridge_w um, l $bridge_l um)"
quit -noprompt
