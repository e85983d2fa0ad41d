* ==============================================================================
* latch.spice    PMOS-input StrongARM, SR latch and buffers
* ==============================================================================

.subckt latch vdd vss clk inp inn comp

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

xckn1    clkb   clk    vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xckp1    clkb   clk    vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u
xckn2    clkd   clkb   vss    vss   sg13_lv_nmos  w=2u    l=0.13u
+        as=0.58p ad=0.58p ps=4.58u pd=4.58u
xckp2    clkd   clkb   vdd    vdd   sg13_lv_pmos  w=4u    l=0.13u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* Tail conducts while clk is low. It is kept narrow so that the input pair
* integrates longer before the cross-coupled pair takes over, which divides
* the offset of the cross-coupled devices by a larger gain.
xtail    tail   clkd   vdd    vdd   sg13_lv_pmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Input pair, four instances a side. The side with the lower gate voltage
* charges its drain first, so inp > inn raises sap, the drain fed by inn.
xinp1    dip    inp    tail   vdd   sg13_lv_pmos  w=4u    l=0.4u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u
xinp2    dip    inp    tail   vdd   sg13_lv_pmos  w=4u    l=0.4u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u
xinp3    dip    inp    tail   vdd   sg13_lv_pmos  w=4u    l=0.4u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u
xinp4    dip    inp    tail   vdd   sg13_lv_pmos  w=4u    l=0.4u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u
xinn1    din    inn    tail   vdd   sg13_lv_pmos  w=4u    l=0.4u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u
xinn2    din    inn    tail   vdd   sg13_lv_pmos  w=4u    l=0.4u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u
xinn3    din    inn    tail   vdd   sg13_lv_pmos  w=4u    l=0.4u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u
xinn4    din    inn    tail   vdd   sg13_lv_pmos  w=4u    l=0.4u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u

* Cross-coupled pair, longer than minimum for matching
xcpp     sap    san    din    vdd   sg13_lv_pmos  w=4u    l=0.3u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcpn     san    sap    dip    vdd   sg13_lv_pmos  w=4u    l=0.3u
+        as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcnp     sap    san    vss    vss   sg13_lv_nmos  w=2u    l=0.4u
+        as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcnn     san    sap    vss    vss   sg13_lv_nmos  w=2u    l=0.4u
+        as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Reset low while clk is high
xrsp     sap    clkd   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrsn     san    clkd   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrdp     dip    clkd   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrdn     din    clkd   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ------------------------------------------------------------------------------
* Set and reset buffers
* ------------------------------------------------------------------------------

* Two inverters a side isolate sap and san from the SR latch, whose input
* capacitance depends on its held state and would leave a memory of the
* previous decision.
xs1n     sapb   sap    vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xs1p     sapb   sap    vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u
xs2n     set    sapb   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xs2p     set    sapb   vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr1n     sanb   san    vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xr1p     sanb   san    vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr2n     reset  sanb   vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xr2p     reset  sanb   vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ------------------------------------------------------------------------------
* NOR SR latch
* ------------------------------------------------------------------------------

* q = nor(reset, qb)
xqp1     qm     reset  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqp2     q      qb     qm     vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqn1     q      reset  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqn2     q      qb     vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u

* qb = nor(set, q)
xbp1     qbm    set    vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbp2     qb     q      qbm    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbn1     qb     set    vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xbn2     qb     q      vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

xon      comp   qb     vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xop      comp   qb     vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Dummy inverter on q keeps both latch nodes equally loaded
xdn      qdum   q      vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u
+        as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdp      qdum   q      vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u
+        as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

xwtail   tail   vss    cparasitic  c=3f
xwdip    dip    vss    cparasitic  c=2f
xwdin    din    vss    cparasitic  c=2f
xwsap    sap    vss    cparasitic  c=2f
xwsan    san    vss    cparasitic  c=2f
xwclkd   clkd   vss    cparasitic  c=3f

.ends latch
