* =============================================================================
* vdd_bank.spice    Damped decoupling of the analog supply
* =============================================================================

.subckt vdd_bank vdd vss

* -----------------------------------------------------------------------------
* Damped sections
* -----------------------------------------------------------------------------

* Four sections, each 5 x 200 um2 of PMOS gate (about 12 pF) behind 31 ohm:
* 49 pF behind 7.7 ohm in all, which is sqrt(L/C) for the 3 nH of the vdd
* and vss pins. A latch or driver edge draws about 0.3 pC and moves vdd by
* about 10 mV, settled 2.5 ns later and well before the next decision. A
* step of the preamp's 130 uA moves it by about 1 mV. The sampler's buffers
* draw about 3 pC at each edge of sample (about 85 mV), away from any
* decision. Gates are 1 um long so that the channel's own RC stays near
* 15 ps, which the quasi-static model does not show.

xca1     vdd    mid1   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca2     vdd    mid1   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca3     vdd    mid1   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca4     vdd    mid1   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca5     vdd    mid1   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xra      mid1   vss    vss    rppd  w=6.5u  l=0.5u  b=0

xcb1     vdd    mid2   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb2     vdd    mid2   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb3     vdd    mid2   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb4     vdd    mid2   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb5     vdd    mid2   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xrb      mid2   vss    vss    rppd  w=6.5u  l=0.5u  b=0

xcc1     vdd    mid3   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc2     vdd    mid3   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc3     vdd    mid3   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc4     vdd    mid3   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc5     vdd    mid3   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xrc      mid3   vss    vss    rppd  w=6.5u  l=0.5u  b=0

xcd1     vdd    mid4   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd2     vdd    mid4   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd3     vdd    mid4   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd4     vdd    mid4   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd5     vdd    mid4   vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xrd      mid4   vss    vss    rppd  w=6.5u  l=0.5u  b=0
* -----------------------------------------------------------------------------
* Local capacitance
* -----------------------------------------------------------------------------

* About 10 pF straight across the rails, beside the preamp and the latch,
* to carry an edge's first 100 ps
xcl1     vdd    vss    vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcl2     vdd    vss    vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcl3     vdd    vss    vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcl4     vdd    vss    vdd    vdd    sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------

* vdd and vss straps to the bank, about 200 um of Metal3 pair
xwrail   vdd    vss    cparasitic  c=20f
xwmid1   mid1   vss    cparasitic  c=3f
xwmid2   mid2   vss    cparasitic  c=3f
xwmid3   mid3   vss    cparasitic  c=3f
xwmid4   mid4   vss    cparasitic  c=3f

.ends vdd_bank
