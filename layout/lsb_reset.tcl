# =============================================================================
# lsb_reset.tcl    Reset switch of one lsb node, with its route from the pin
# =============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/lsb_reset.tcl
#
# The cell's origin is its lsb pin, which lands on the end of the array's
# TopMetal2 lsb lead. The switch sits right beside the via stack, so the node
# gains only the stack and a short Metal1 run, and the route from the array's
# pin to the drain is drawn and extracted, not estimated.

set cell   lsb_reset
set root   [pwd]
set output "$root/build/gds/$cell.gds"

file mkdir $root/build/magic
cd $root/build/magic
foreach name [list $cell ${cell}_nmos] {
    file delete -force $name.mag
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# -----------------------------------------------------------------------------
# Switch from the kit's generator
# -----------------------------------------------------------------------------

# W = 0.3 um, L = 0.13 um as in spice/lsb_reset.spice: it only has to empty
# the lsb node in the sampling window, and its drain counts in Cp. No guard ring, so that
# drain, gate and source leave on Metal1 without crossing one.
load ${cell}_nmos -silent
box values 0 0 0 0
set parameters [sg13g2::sg13_lv_nmos_defaults]
dict set parameters w 0.3
dict set parameters l 0.13
dict set parameters guard 0
dict set parameters doports 0
dict set parameters viasrc 0
dict set parameters viadrn 0
dict set parameters viagate 0
dict set parameters topc 0
dict set parameters botc 0
sg13g2::sg13_lv_nmos_draw $parameters
save ${cell}_nmos

load $cell -silent
units microns
snap internal

# Drain pad to the right of the device centre, source pad to its left. The
# generator's gate contacts sit 0.16 um from the pads, under M1.b, so the gate
# is drawn out here instead.
# Every route below takes the device's centre line as y = 0.
set dev_x -2.0
box values 0 0 0 0
getcell ${cell}_nmos child 0 0 parent ${dev_x}um 0um

# -----------------------------------------------------------------------------
# lsb: TopMetal2 landing down to Metal1, then to the drain
# -----------------------------------------------------------------------------

# The landing is as wide as the array's 2 um lead. Each cut has its own
# landing of 0.5 um, the TopVia1 landing 1.9 um for TopMetal1's width.
rect metal7 -1.0 -1.0 1.0 1.0
square via6 0 0 0.95
square metal6 0 0 0.95
square via5 0 0 0.31
square metal5 0 0 0.5
foreach via {via4 via3 via2 via1} metal {metal4 metal3 metal2 metal1} {
    square $via 0 0 0.145
    square $metal 0 0 0.25
}
rect metal1 [expr {$dev_x + 0.105}] -0.105 0 0.105

# -----------------------------------------------------------------------------
# Source to a substrate tie, gate to its pin
# -----------------------------------------------------------------------------

# The tie sits 1.4 um left of the device's centre, 1.15 um from the source
# pad, well inside LU.b's 20 um.
set tie_x [expr {$dev_x - 1.4}]
rect metal1 $tie_x -0.105 [expr {$dev_x - 0.105}] 0.105
rect psubdiff [expr {$tie_x - 0.3}] -0.3 [expr {$tie_x + 0.3}] 0.3
square psubdiffcont $tie_x 0 0.08
square metal1 $tie_x 0 0.25

# The gate leaves downward on poly to its own contact 0.6 um below the
# channel, clear of the drain and source pads, then on Metal1 to reset_n.
rect poly [expr {$dev_x - 0.065}] -0.75 [expr {$dev_x + 0.065}] -0.3
rect poly [expr {$dev_x - 0.15}] -0.9 [expr {$dev_x + 0.15}] -0.6
square polycont $dev_x -0.75 0.08
rect metal1 [expr {$dev_x - 0.2}] -1.5 [expr {$dev_x + 0.2}] -0.6

# -----------------------------------------------------------------------------
# Ports, each on a metal beside its cuts
# -----------------------------------------------------------------------------

proc port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name center $layer
}

port lsb     metal7 0.975 0
port reset_n metal1 $dev_x -1.3
port vss     metal1 $tie_x 0.2

select top cell
save $cell
file mkdir [file dirname $output]
gds write $output
puts "lsb_reset.tcl: wrote $output"
quit -noprompt
