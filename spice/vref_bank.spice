* =============================================================================
* vref_bank.spice    Damped decoupling of the DAC reference
* =============================================================================

.subckt vref_bank vref vss

* -----------------------------------------------------------------------------
* Damped sections
* -----------------------------------------------------------------------------

* Four sections, each 8 x 200 um2 of NMOS gate (about 20 pF) behind 40 ohm,
* so 80 pF behind 10 ohm in all, beside the drivers' 21.7 pF of MIM. The
* reference current returns through the vss pin, so the loop is 2.25 to
* 3 nH and sqrt(L/C) against the MIM bank is 10 to 12 ohm. A lumped model
* of that loop settles a first trial's 2 pC to about 10 uV within 5.5 ns
* for 8 to 12 ohm. In the converter at slow_cold the bank takes the first
* trial's dip from 16 mV to 9 mV and its overshoot from 9.5 mV to 3.7 mV.
* Each gate sits at vref through its resistor, 0.9 V above its channel, so
* it stays in inversion at every corner. Gates are 1 um long so that the
* channel's own RC stays near 15 ps, which the quasi-static model hides.

xra      vref   mid1   vss    rppd  w=5u  l=0.5u  b=0
xca1     vss    mid1   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca2     vss    mid1   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca3     vss    mid1   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca4     vss    mid1   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca5     vss    mid1   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca6     vss    mid1   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca7     vss    mid1   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xca8     vss    mid1   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u

xrb      vref   mid2   vss    rppd  w=5u  l=0.5u  b=0
xcb1     vss    mid2   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb2     vss    mid2   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb3     vss    mid2   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb4     vss    mid2   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb5     vss    mid2   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb6     vss    mid2   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb7     vss    mid2   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcb8     vss    mid2   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u

xrc      vref   mid3   vss    rppd  w=5u  l=0.5u  b=0
xcc1     vss    mid3   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc2     vss    mid3   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc3     vss    mid3   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc4     vss    mid3   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc5     vss    mid3   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc6     vss    mid3   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc7     vss    mid3   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcc8     vss    mid3   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u

xrd      vref   mid4   vss    rppd  w=5u  l=0.5u  b=0
xcd1     vss    mid4   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd2     vss    mid4   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd3     vss    mid4   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd4     vss    mid4   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd5     vss    mid4   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd6     vss    mid4   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd7     vss    mid4   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcd8     vss    mid4   vss    vss    sg13_lv_nmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------

* vref and vss straps from the MIM bank over the sections, about 200 um of
* Metal3 pair, and each section's gate strap
xwrail   vref   vss    cparasitic  c=20f
xwmid1   mid1   vss    cparasitic  c=3f
xwmid2   mid2   vss    cparasitic  c=3f
xwmid3   mid3   vss    cparasitic  c=3f
xwmid4   mid4   vss    cparasitic  c=3f

.ends vref_bank
