* =============================================================================
* register_bank.spice    Damped decoupling of the register supply
* =============================================================================

.subckt register_bank vdd_d vss_d

* -----------------------------------------------------------------------------
* Damped sections
* -----------------------------------------------------------------------------

* Five sections beside the cell rows, each 4 x 100 um2 of PMOS gate (about
* 5 pF) behind 50 ohm: 25 pF behind 10 ohm in all. The loop through the
* vdd_d and vss_d pins is 3 nH, so sqrt(L/C) is about 11 ohm.
* Gates are 1 um long because the quasi-static model hides the channel
* resistance. At 1 um its RC is about 15 ps, at 10 um it would be 1.5 ns.

xca1     vdd_d  mid1   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xca2     vdd_d  mid1   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xca3     vdd_d  mid1   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xca4     vdd_d  mid1   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xra      mid1   vss_d  vss_d  rppd  w=4u  l=0.5u  b=0

xcb1     vdd_d  mid2   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcb2     vdd_d  mid2   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcb3     vdd_d  mid2   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcb4     vdd_d  mid2   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xrb      mid2   vss_d  vss_d  rppd  w=4u  l=0.5u  b=0

xcc1     vdd_d  mid3   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcc2     vdd_d  mid3   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcc3     vdd_d  mid3   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcc4     vdd_d  mid3   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xrc      mid3   vss_d  vss_d  rppd  w=4u  l=0.5u  b=0

xcd1     vdd_d  mid4   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcd2     vdd_d  mid4   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcd3     vdd_d  mid4   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcd4     vdd_d  mid4   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xrd      mid4   vss_d  vss_d  rppd  w=4u  l=0.5u  b=0

xce1     vdd_d  mid5   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xce2     vdd_d  mid5   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xce3     vdd_d  mid5   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xce4     vdd_d  mid5   vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xre      mid5   vss_d  vss_d  rppd  w=4u  l=0.5u  b=0

* -----------------------------------------------------------------------------
* Local capacitance
* -----------------------------------------------------------------------------

* About 5 pF straight across the rails, split between the row ends. It
* holds the 0.5 pC of a rising edge to about 0.1 V for the 50 ps that the
* damped sections take to follow through their 10 ohm.
xcl1     vdd_d  vss_d  vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcl2     vdd_d  vss_d  vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcl3     vdd_d  vss_d  vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u
xcl4     vdd_d  vss_d  vdd_d  vdd_d  sg13_lv_pmos  w=100u  l=1u  ng=10
+        as=22p ad=19p ps=124.4u pd=103.8u

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------

* vdd_d and vss_d straps along the rows, about 150 um of Metal3 pair
xwrail   vdd_d  vss_d  cparasitic  c=15f
xwmid1   mid1   vss_d  cparasitic  c=3f
xwmid2   mid2   vss_d  cparasitic  c=3f
xwmid3   mid3   vss_d  cparasitic  c=3f
xwmid4   mid4   vss_d  cparasitic  c=3f
xwmid5   mid5   vss_d  cparasitic  c=3f

.ends register_bank
