* ==============================================================================
* bias.spice    Preamp tail reference and top-plate common mode
* ==============================================================================

.subckt bias vdd vss vref vbp vcm

* ------------------------------------------------------------------------------
* Reference branch
* ------------------------------------------------------------------------------

* About 15 uA into a long NMOS diode. Long channel keeps Vgs low, so most of
* the supply drops on the resistor and the current tracks vdd / R.
xrref    vdd  nref  vss  rppd     w=0.5u  l=72u   b=0
xnref    nref nref  vss  vss  sg13_lv_nmos  w=2u  l=4u
+        as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ------------------------------------------------------------------------------
* PMOS diode for the preamp tail
* ------------------------------------------------------------------------------

xnmir    vbp  nref  vss  vss  sg13_lv_nmos  w=2u  l=4u
+        as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpdio1   vbp  vbp   vdd  vdd  sg13_lv_pmos  w=2u  l=1u
+        as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpdio2   vbp  vbp   vdd  vdd  sg13_lv_pmos  w=2u  l=1u
+        as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpdio3   vbp  vbp   vdd  vdd  sg13_lv_pmos  w=2u  l=1u
+        as=0.58p ad=0.58p ps=4.58u pd=4.58u
xwvbp    vbp  vdd   cparasitic  c=20f

* vbp decoupling to vdd, about 4.6 pF of PMOS gate at Vsg near 0.6 V.
* A top-plate step moves the preamp's tail node, which kicks vbp through
* the tail's gate-drain capacitance by about 5 mV on the 0.6 pF of the
* mirror gates alone, and the kick took 10 ns and more to recover. With the
* decoupling it is 0.7 mV at slow_cold. Start-up slows by about 0.2 us
* (13 uA into 4.6 pF over 0.6 V), well inside bias_start.
xcvbp1   vdd  vbp   vdd  vdd  sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u
xcvbp2   vdd  vbp   vdd  vdd  sg13_lv_pmos  w=200u  l=1u  ng=20
+        as=41p ad=38p ps=228.2u pd=207.6u

* ------------------------------------------------------------------------------
* Common-mode divider
* ------------------------------------------------------------------------------

* Three equal units give vref / 3 at about 10 uA.
xrcm1    vref ncm1  vss  rppd     w=0.5u  l=57.5u  b=0
xrcm2    ncm1 vcm   vss  rppd     w=0.5u  l=57.5u  b=0
xrcm3    vcm  vss   vss  rppd     w=0.5u  l=57.5u  b=0

xccm1    vcm  vss   cap_cmim  w=25u  l=25u
xccm2    vcm  vss   cap_cmim  w=25u  l=25u
xccm3    vcm  vss   cap_cmim  w=25u  l=25u
xccm4    vcm  vss   cap_cmim  w=25u  l=25u
xccm5    vcm  vss   cap_cmim  w=25u  l=25u
xccm6    vcm  vss   cap_cmim  w=25u  l=25u
xccm7    vcm  vss   cap_cmim  w=25u  l=25u
xccm8    vcm  vss   cap_cmim  w=25u  l=25u

.ends bias
