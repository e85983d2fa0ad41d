* ==============================================================================
* preamp.spice    PMOS preamplifier with resistor loads
* ==============================================================================

.subckt preamp vdd vss vbp inp inn outp outn

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

* 26 units against the 3 of the bias diode give about 130 uA.
xtail    tail vbp  vdd  vdd  sg13_lv_pmos  w=2u  l=1u  m=26
+        as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* Eight separate instances a side so that each draws its own mismatch. Wide
* and long for gm / Id near 18 at 65 uA, which sets the gain with 0.3 V on
* the loads. inp drives outn, so outp - outn follows inp - inn.
xpp1     outn inp  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpp2     outn inp  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpp3     outn inp  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpp4     outn inp  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpp5     outn inp  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpp6     outn inp  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpp7     outn inp  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpp8     outn inp  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u

xpn1     outp inn  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpn2     outp inn  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpn3     outp inn  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpn4     outp inn  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpn5     outp inn  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpn6     outp inn  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpn7     outp inn  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u
xpn8     outp inn  tail tail  sg13_lv_pmos  w=20u  l=0.5u
+        as=5.8p ad=5.8p ps=40.58u pd=40.58u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

xrlp     outp vss  vss  rppd  w=2u  l=35u    b=0
xrln     outn vss  vss  rppd  w=2u  l=35u    b=0

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

xwtail   tail vss  cparasitic  c=10f
xwoutp   outp vss  cparasitic  c=5f
xwoutn   outn vss  cparasitic  c=5f

.ends preamp
