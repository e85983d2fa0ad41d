# =============================================================================
# cdac.tcl    Common-centroid split capacitor array, both sides
# =============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/cdac.tcl   with CDAC_CELL = cdac or cdac_unit_bridge in the environment

set cell      [expr {[info exists env(CDAC_CELL)] ? $env(CDAC_CELL) : "cdac"}]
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

# The 10.6 um pitch leaves 5 um between the 5.6 um TopMetal1 patches, room for
# one 1.64 um strap with 1.64 um on each side, so no strap ever has to cross
# another net's MIM, where extraction would not see it.
set pitch      10.6
set unit       6.0
set plate      3.6          ;# half of the Metal5 plate, 0.6 um around the MIM
set patch      2.8          ;# half of the generator's TopMetal1 patch
set bar        1.5          ;# half width of a strap between two patches
set lsb_bar    0.82         ;# half of TopMetal1's 1.64 um minimum width
set ring       7            ;# ring sites at |i| or |j| = 7, core 13 x 13

# Bottom-plate tracks under each column, one per net of a side
set nets   {9 8 7 6 5 4 e 3 2 1 0 t}
set track0 -2.85
set track  0.5

# Bus strip beyond the ring, one Metal3 bus per net
set bus0   [expr {$ring * $pitch + 6.0}]
set busgap 1.0

# Exits of the P side, mirrored for the N side
set top_exit_column 2       ;# top plate strap in the gap right of this column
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

# Quiet sites around the bridge at (1,0): terminator left, top-plate via site
# above, spare dummy right, centre dummy below. The LSB segment fills the
# 4 x 4 block left of the terminator, so the lsb node stays short.
proc role_of {i j} {
    if {$i == 0 && $j == 0} { return dummy }
    if {$i == 1 && $j == 0} { return bridge }
    if {$i == 2 && $j == 0} { return via }
    if {$i == 1 && $j == 1} { return dummy }
    if {$i == 0 && $j == -1} { return dummy }
    if {$i >= 1 && $i <= 4 && $j >= -4 && $j <= -1} { return lsb }
    return msb
}

proc on_p_side {i j} { expr {$i > 0 || ($i == 0 && $j < 0)} }

# LSB block: bit 3 on the odd checkerboard, the rest centred on the block
set lsb_bits [dict create \
    {1 -1} t  {1 -2} 3  {1 -3} 2  {1 -4} 3 \
    {2 -1} 3  {2 -2} 2  {2 -3} 3  {2 -4} 1 \
    {3 -1} 1  {3 -2} 3  {3 -3} 2  {3 -4} 3 \
    {4 -1} 3  {4 -2} 2  {4 -3} 3  {4 -4} 0]

# MSB sites in order of distance from the centre take bits by the ruler
# sequence, so every bit is spread over all radii in proportion to its size.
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
foreach site $msb_sites {
    set zeros 0
    while {($rank >> $zeros) % 2 == 0} { incr zeros }
    dict set bit_of [lrange $site 2 3] [lindex $ruler $zeros]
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

# Via4 to Via2 down from a Metal5 plate, each cut on its own landing
proc stack {x y bottom} {
    square via4 $x $y 0.145
    square metal4 $x $y 0.195
    if {$bottom eq "metal4"} { return }
    square via3 $x $y 0.145
    square metal3 $x $y 0.195
    if {$bottom eq "metal3"} { return }
    square via2 $x $y 0.145
    square metal2 $x $y 0.195
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
    box values 0 0 0 0
    getcell $name child 0 0 parent [expr {-$x}]um [expr {-$y}]um
}

# -----------------------------------------------------------------------------
# Unit and bridge cells from the kit's generator
# -----------------------------------------------------------------------------

proc generate {name w l} {
    load $name -silent
    box values 0 0 0 0
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters doports 0
    sg13g2::cap_cmim_draw $parameters
    save $name
}

generate ${cell}_unit $unit $unit
generate ${cell}_bridge $bridge_w $bridge_l
load $cell -silent
units microns
snap internal

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

set dummies {}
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
        switch [role_of $i $j] {
            bridge  { place ${cell}_bridge $x $y }
            via     { }
            default { place ${cell}_unit $x $y }
        }
    }
}

# -----------------------------------------------------------------------------
# Top plates and lsb nodes on TopMetal1
# -----------------------------------------------------------------------------

# Neighbours of one net are joined by straps across the gap. Every strap lies
# over its own units or in a gap, never over another net's MIM.
proc top_net {i j} {
    global bit_of
    switch [role_of $i $j] {
        bridge  { return lsb }
        via     { return top }
        dummy   { return dummy }
        lsb     { return lsb }
        default { return top }
    }
}

proc strap {x1 y1 x2 y2 half} {
    global patch
    if {$x1 == $x2} {
        both metal6 [expr {$x1 - $half}] [expr {$y1 + $patch}] [expr {$x1 + $half}] [expr {$y2 - $patch}]
    } else {
        both metal6 [expr {$x1 + $patch}] [expr {$y1 - $half}] [expr {$x2 - $patch}] [expr {$y1 + $half}]
    }
}

# The lsb node is a comb of minimum-width straps, one per row and a spine up
# the exit column, because each strap's edge over the gap adds about 0.4 fF
# to Cp and a mesh would need 25 of them.
proc joined {net i j di dj} {
    global lsb_exit_column
    if {$net ne "lsb" || $di == 0} { return 1 }
    expr {$j == $lsb_exit_column}
}

for {set i 0} {$i < $ring} {incr i} {
    for {set j [expr {1 - $ring}]} {$j < $ring} {incr j} {
        if {![on_p_side $i $j]} { continue }
        set net [top_net $i $j]
        if {$net eq "dummy"} { continue }
        set x [expr {$j * $pitch}]
        set y [expr {$i * $pitch}]
        set half [expr {$net eq "lsb" ? $lsb_bar : $bar}]
        if {$j + 1 < $ring && [on_p_side $i [expr {$j + 1}]] && [top_net $i [expr {$j + 1}]] eq $net} {
            strap $x $y [expr {$x + $pitch}] $y $half
        }
        if {$i + 1 < $ring && [top_net [expr {$i + 1}] $j] eq $net && [joined $net $i $j 1 0]} {
            strap $x $y $x [expr {$y + $pitch}] $half
        }
    }
}

# Top-plate via site: Metal5 joined to the bridge's Metal5 plate, which is the
# top-plate terminal of the bridge, and TopVia1 up to its TopMetal1 patch.
set via_y [expr {2 * $pitch}]
both metal5 [expr {-$plate}] [expr {$via_y - $plate}] $plate [expr {$via_y + $plate}]
both metal5 -$bar [expr {$pitch + $plate}] $bar [expr {$via_y - $plate}]
both metal6 [expr {-$patch}] [expr {$via_y - $patch}] $patch [expr {$via_y + $patch}]
foreach dx {-1.2 1.2} {
    foreach dy {-1.2 1.2} {
        square via5 $dx [expr {$via_y + $dy}] 0.31
    }
}

# Top plate leaves through the ring gap beside its column
set exit_x [expr {($top_exit_column + 0.5) * $pitch}]
set exit_top [expr {$bus0 + [llength $nets] * $busgap + 1.0}]
both metal6 [expr {$exit_x - 0.82}] [expr {($ring - 1) * $pitch}] [expr {$exit_x + 0.82}] $exit_top

# lsb node climbs to TopMetal2 at the row 4 strap of the comb and leaves up
# the gap right of its exit column. TopMetal1 there would cut the top plate's
# mesh in two, and a route below the plates sees the substrate over 40 um.
set lsb_x [expr {($lsb_exit_column + 0.5) * $pitch}]
set lsb_y [expr {4 * $pitch}]
# landing as wide as TopVia2 needs, patch to patch so that it leaves no notch
both metal6 [expr {$lsb_x - $pitch / 2 + $patch}] [expr {$lsb_y - 0.95}] [expr {$lsb_x + $pitch / 2 - $patch}] [expr {$lsb_y + 0.95}]
square via6 $lsb_x $lsb_y 0.95
both metal7 [expr {$lsb_x - 1.0}] [expr {$lsb_y - 0.95}] [expr {$lsb_x + 1.0}] $exit_top

# vss shield in the gaps around the LSB block, tied to the dummy below it.
# Coupling from the lsb patches to the neighbouring top-plate patches acts
# with the bridge but does not follow the cap corner, and at 3 fF it moved
# the sawtooth by 0.075 LSB at either cap corner. The shield turns most of it
# into Cp, which moves the segment the other way.
set shield_low   [expr {0.5 * $pitch}]
set shield_high  [expr {4.5 * $pitch}]
set shield_left  [expr {-4.5 * $pitch}]
set shield_right [expr {-0.5 * $pitch}]
set shield_start [expr {$pitch + $lsb_bar + 2 * 1.64 + 0.9}]   ;# clear of the bridge strap
both metal6 [expr {$shield_left - $lsb_bar}] [expr {$shield_high - $lsb_bar}] \
            [expr {$shield_right + $lsb_bar}] [expr {$shield_high + $lsb_bar}]
both metal6 [expr {$shield_left - $lsb_bar}] [expr {$shield_low - $lsb_bar}] \
            [expr {$shield_right + $lsb_bar}] [expr {$shield_low + $lsb_bar}]
both metal6 [expr {$shield_left - $lsb_bar}] [expr {$shield_low - $lsb_bar}] \
            [expr {$shield_left + $lsb_bar}] [expr {$shield_high + $lsb_bar}]
both metal6 [expr {$shield_right - $lsb_bar}] $shield_start \
            [expr {$shield_right + $lsb_bar}] [expr {$shield_high + $lsb_bar}]
both metal6 [expr {-$pitch - $lsb_bar}] $patch [expr {-$pitch + $lsb_bar}] $shield_low

# -----------------------------------------------------------------------------
# Bottom plates on Metal4 tracks, up to the bus strip
# -----------------------------------------------------------------------------

set bus_low  [dict create]
set bus_high [dict create]
for {set i 0} {$i < $ring} {incr i} {
    for {set j [expr {1 - $ring}]} {$j < $ring} {incr j} {
        if {![on_p_side $i $j] || ![dict exists $bit_of [list $i $j]]} { continue }
        set bit [dict get $bit_of [list $i $j]]
        set k [lsearch $nets $bit]
        set x [expr {$j * $pitch + $track0 + $k * $track}]
        set y [expr {$i * $pitch}]
        set y_bus [expr {$bus0 + $k * $busgap}]
        square via4 $x $y 0.145
        square via3 $x $y_bus 0.145
        both metal4 [expr {$x - 0.1}] [expr {$y - 0.195}] [expr {$x + 0.1}] [expr {$y_bus + 0.195}]

        # landings only as wide as the cut across the track, so that the
        # neighbouring track keeps its 0.21 um
        both metal4 [expr {$x - 0.145}] [expr {$y - 0.195}] [expr {$x + 0.145}] [expr {$y + 0.195}]
        both metal4 [expr {$x - 0.145}] [expr {$y_bus - 0.195}] [expr {$x + 0.145}] [expr {$y_bus + 0.195}]
        if {![dict exists $bus_low $bit] || $x < [dict get $bus_low $bit]} { dict set bus_low $bit $x }
        if {![dict exists $bus_high $bit] || $x > [dict get $bus_high $bit]} { dict set bus_high $bit $x }
    }
}
foreach bit $nets {
    set k [lsearch $nets $bit]
    set y_bus [expr {$bus0 + $k * $busgap}]
    both metal3 [expr {[dict get $bus_low $bit] - 0.4}] [expr {$y_bus - 0.25}] \
                [expr {[dict get $bus_high $bit] + 0.4}] [expr {$y_bus + 0.25}]
}

# -----------------------------------------------------------------------------
# Dummies on vss
# -----------------------------------------------------------------------------

# Neighbouring dummies share a Metal5 strap and a TopMetal1 strap, with TopVia1
# between them in the gap, which ties both plates of each to vss.
proc dummy_pair {x1 y1 x2 y2 with_top} {
    global plate patch bar
    if {$x1 == $x2} {
        rect metal5 [expr {$x1 - $bar}] [expr {$y1 + $plate}] [expr {$x1 + $bar}] [expr {$y2 - $plate}]
        if {!$with_top} { return }
        rect metal6 [expr {$x1 - $bar}] [expr {$y1 + $patch}] [expr {$x1 + $bar}] [expr {$y2 - $patch}]
    } else {
        rect metal5 [expr {$x1 + $plate}] [expr {$y1 - $bar}] [expr {$x2 - $plate}] [expr {$y1 + $bar}]
        if {!$with_top} { return }
        rect metal6 [expr {$x1 + $patch}] [expr {$y1 - $bar}] [expr {$x2 - $patch}] [expr {$y1 + $bar}]
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect via5 [expr {$xm - 0.31}] [expr {$ym - 0.31}] [expr {$xm + 0.31}] [expr {$ym + 0.31}]
}

set edge [expr {$ring * $pitch}]
for {set k [expr {-$ring}]} {$k < $ring} {incr k} {
    set a [expr {$k * $pitch}]
    set b [expr {($k + 1) * $pitch}]
    dummy_pair $a $edge $b $edge [expr {$k != $top_exit_column}]
    dummy_pair $a -$edge $b -$edge [expr {$k != -1 - $top_exit_column}]
    dummy_pair -$edge $a -$edge $b 1
    dummy_pair $edge $a $edge $b 1
}

# Inner dummies: centre and the spare sites beside the bridges
dummy_pair -$pitch 0 0 0 1
dummy_pair 0 0 $pitch 0 1
dummy_pair $pitch 0 $pitch $pitch 1
dummy_pair -$pitch -$pitch -$pitch 0 1

# The inner dummies reach the ring on a Metal3 line under row 0
foreach x [list -$edge 0 $edge] {
    box values 0 0 0 0
    rect via4 [expr {$x - 0.145}] -0.145 [expr {$x + 0.145}] 0.145
    rect metal4 [expr {$x - 0.195}] -0.195 [expr {$x + 0.195}] 0.195
    rect via3 [expr {$x - 0.145}] -0.145 [expr {$x + 0.145}] 0.145
}
rect metal3 -$edge -0.25 $edge 0.25

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name center $layer
}

set pin_y [expr {$exit_top - 0.3}]
port top_p metal6 $exit_x $pin_y
port top_n metal6 [expr {-$exit_x}] [expr {-$pin_y}]
port lsb_p metal7 $lsb_x $pin_y
port lsb_n metal7 [expr {-$lsb_x}] [expr {-$pin_y}]
foreach bit $nets {
    set k [lsearch $nets $bit]
    set y_bus [expr {$bus0 + $k * $busgap}]
    port bp$bit metal3 [expr {[dict get $bus_low $bit] - 0.2}] $y_bus
    port bn$bit metal3 [expr {-[dict get $bus_low $bit] + 0.2}] [expr {-$y_bus}]
}
port vss metal5 -$edge [expr {0.5 * $pitch}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
save $cell
file mkdir [file dirname $output]
gds write $output
puts "cdac.tcl: wrote $output (bridge w $bridge_w um, l $bridge_l um)"
quit -noprompt
