* =============================================================================
* cdac_driver.spice    Bottom-plate drivers and reference decoupling
* =============================================================================

*------------------------------------------------------------------------------
* Gates
*------------------------------------------------------------------------------

.subckt cdac_driver_inv vdd vss in out
xn       out     in        vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xp       out     in        vdd   vdd   sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends cdac_driver_inv

.subckt cdac_driver_nor2 vdd vss in1 in2 out
xn1      out     in1       vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xn2      out     in2       vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xp1      mid     in1       vdd   vdd   sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xp2      out     in2       mid   vdd   sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends cdac_driver_nor2

.subckt cdac_driver_nand2 vdd vss in1 in2 out
xn1      out     in1       mid   vss   sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xn2      mid     in2       vss   vss   sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp1      out     in1       vdd   vdd   sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp2      out     in2       vdd   vdd   sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends cdac_driver_nand2

*------------------------------------------------------------------------------
* Break-before-make gating
*------------------------------------------------------------------------------

* The PMOS gate falls only after the NMOS gate itself is low, and the NMOS
* gate rises only after the PMOS gate is high. With up and down both low,
* both gates are off and the plate is left high-Z.
.subckt cdac_driver_gating vdd vss up down pgate ngate
xpg   vdd vss up nmos_off pgate    cdac_driver_nand2
xng   vdd vss down pgate ngate_b   cdac_driver_nand2
xngi  vdd vss ngate_b ngate        cdac_driver_inv
xoff  vdd vss ngate nmos_off       cdac_driver_inv
.ends cdac_driver_gating

*------------------------------------------------------------------------------
* Driver array
*------------------------------------------------------------------------------

.subckt cdac_driver vdd vss vref b9 b8 b7 b6 b5 br b4 b3 b2 b1 b0 conv
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bnr bn4 bne bn3 bn2 bn1 bn0 bnt

* Conversion enable
xconv    vdd vss conv conv_b cdac_driver_inv

* The E and MSB drivers leave high-Z about 0.8 ns after conv, once the LSB
* and T drivers have switched. Otherwise the falling top plate pulls the
* LSB network, floating in its break-before-make gap, below ground.
xcd1n    conv_d1 conv      vss   vss   sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xcd1p    conv_d1 conv      vdd   vdd   sg13_lv_pmos w=0.6u l=1u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xcd2n    conv_d  conv_d1   vss   vss   sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xcd2p    conv_d  conv_d1   vdd   vdd   sg13_lv_pmos w=0.6u l=1u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xconvd   vdd vss conv_d conv_d_b cdac_driver_inv

* Output PMOS sources and wells sit on vref, gates swing to vdd, so an off
* PMOS is held at Vgs = +0.3 V. Devices wider than 8 um are split in fingers
* because the kit's PMOS loses drive on a single finger above about 20 um.

* MSB bits, high-Z while conv is low

xbi9     vdd vss b9 b9_b cdac_driver_inv
xup9     vdd vss conv_d_b b9_b up9 cdac_driver_nor2
xdown9   vdd vss conv_d_b b9 down9 cdac_driver_nor2
xgbp9    vdd vss up9 down9 pg_bp9 ng_bp9 cdac_driver_gating
xpobp9   bp9     pg_bp9    vref  vref  sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnobp9   bp9     ng_bp9    vss   vss   sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xgbn9    vdd vss down9 up9 pg_bn9 ng_bn9 cdac_driver_gating
xpobn9   bn9     pg_bn9    vref  vref  sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnobn9   bn9     ng_bn9    vss   vss   sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

xbi8     vdd vss b8 b8_b cdac_driver_inv
xup8     vdd vss conv_d_b b8_b up8 cdac_driver_nor2
xdown8   vdd vss conv_d_b b8 down8 cdac_driver_nor2
xgbp8    vdd vss up8 down8 pg_bp8 ng_bp8 cdac_driver_gating
xpobp8   bp8     pg_bp8    vref  vref  sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xnobp8   bp8     ng_bp8    vss   vss   sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xgbn8    vdd vss down8 up8 pg_bn8 ng_bn8 cdac_driver_gating
xpobn8   bn8     pg_bn8    vref  vref  sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xnobn8   bn8     ng_bn8    vss   vss   sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

xbi7     vdd vss b7 b7_b cdac_driver_inv
xup7     vdd vss conv_d_b b7_b up7 cdac_driver_nor2
xdown7   vdd vss conv_d_b b7 down7 cdac_driver_nor2
xgbp7    vdd vss up7 down7 pg_bp7 ng_bp7 cdac_driver_gating
xpobp7   bp7     pg_bp7    vref  vref  sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xnobp7   bp7     ng_bp7    vss   vss   sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgbn7    vdd vss down7 up7 pg_bn7 ng_bn7 cdac_driver_gating
xpobn7   bn7     pg_bn7    vref  vref  sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xnobn7   bn7     ng_bn7    vss   vss   sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

xbi6     vdd vss b6 b6_b cdac_driver_inv
xup6     vdd vss conv_d_b b6_b up6 cdac_driver_nor2
xdown6   vdd vss conv_d_b b6 down6 cdac_driver_nor2
xgbp6    vdd vss up6 down6 pg_bp6 ng_bp6 cdac_driver_gating
xpobp6   bp6     pg_bp6    vref  vref  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnobp6   bp6     ng_bp6    vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xgbn6    vdd vss down6 up6 pg_bn6 ng_bn6 cdac_driver_gating
xpobn6   bn6     pg_bn6    vref  vref  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnobn6   bn6     ng_bn6    vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

xbi5     vdd vss b5 b5_b cdac_driver_inv
xup5     vdd vss conv_d_b b5_b up5 cdac_driver_nor2
xdown5   vdd vss conv_d_b b5 down5 cdac_driver_nor2
xgbp5    vdd vss up5 down5 pg_bp5 ng_bp5 cdac_driver_gating
xpobp5   bp5     pg_bp5    vref  vref  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnobp5   bp5     ng_bp5    vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xgbn5    vdd vss down5 up5 pg_bn5 ng_bn5 cdac_driver_gating
xpobn5   bn5     pg_bn5    vref  vref  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnobn5   bn5     ng_bn5    vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Redundant trial r, one unit, sized as bit 4
xbir     vdd vss br br_b cdac_driver_inv
xupr     vdd vss conv_d_b br_b upr cdac_driver_nor2
xdownr   vdd vss conv_d_b br downr cdac_driver_nor2
xgbpr    vdd vss upr downr pg_bpr ng_bpr cdac_driver_gating
xpobpr   bpr     pg_bpr    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobpr   bpr     ng_bpr    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xgbnr    vdd vss downr upr pg_bnr ng_bnr cdac_driver_gating
xpobnr   bnr     pg_bnr    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobnr   bnr     ng_bnr    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

xbi4     vdd vss b4 b4_b cdac_driver_inv
xup4     vdd vss conv_d_b b4_b up4 cdac_driver_nor2
xdown4   vdd vss conv_d_b b4 down4 cdac_driver_nor2
xgbp4    vdd vss up4 down4 pg_bp4 ng_bp4 cdac_driver_gating
xpobp4   bp4     pg_bp4    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobp4   bp4     ng_bp4    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xgbn4    vdd vss down4 up4 pg_bn4 ng_bn4 cdac_driver_gating
xpobn4   bn4     pg_bn4    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobn4   bn4     ng_bn4    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Sampled unit E, to vss in conversion
xgbpe    vdd vss vss conv_d pg_bpe ng_bpe cdac_driver_gating
xpobpe   bpe     pg_bpe    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobpe   bpe     ng_bpe    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xgbne    vdd vss vss conv_d pg_bne ng_bne cdac_driver_gating
xpobne   bne     pg_bne    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobne   bne     ng_bne    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* LSB bits, always driven

xbi3     vdd vss b3 b3_b cdac_driver_inv
xupn3    vdd vss conv_b b3 upn3 cdac_driver_nor2
xdownn3  vdd vss upn3 downn3 cdac_driver_inv
xgbp3    vdd vss b3 b3_b pg_bp3 ng_bp3 cdac_driver_gating
xpobp3   bp3     pg_bp3    vref  vref  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnobp3   bp3     ng_bp3    vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xgbn3    vdd vss upn3 downn3 pg_bn3 ng_bn3 cdac_driver_gating
xpobn3   bn3     pg_bn3    vref  vref  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnobn3   bn3     ng_bn3    vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

xbi2     vdd vss b2 b2_b cdac_driver_inv
xupn2    vdd vss conv_b b2 upn2 cdac_driver_nor2
xdownn2  vdd vss upn2 downn2 cdac_driver_inv
xgbp2    vdd vss b2 b2_b pg_bp2 ng_bp2 cdac_driver_gating
xpobp2   bp2     pg_bp2    vref  vref  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnobp2   bp2     ng_bp2    vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xgbn2    vdd vss upn2 downn2 pg_bn2 ng_bn2 cdac_driver_gating
xpobn2   bn2     pg_bn2    vref  vref  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnobn2   bn2     ng_bn2    vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xbi1     vdd vss b1 b1_b cdac_driver_inv
xupn1    vdd vss conv_b b1 upn1 cdac_driver_nor2
xdownn1  vdd vss upn1 downn1 cdac_driver_inv
xgbp1    vdd vss b1 b1_b pg_bp1 ng_bp1 cdac_driver_gating
xpobp1   bp1     pg_bp1    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobp1   bp1     ng_bp1    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xgbn1    vdd vss upn1 downn1 pg_bn1 ng_bn1 cdac_driver_gating
xpobn1   bn1     pg_bn1    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobn1   bn1     ng_bn1    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

xbi0     vdd vss b0 b0_b cdac_driver_inv
xupn0    vdd vss conv_b b0 upn0 cdac_driver_nor2
xdownn0  vdd vss upn0 downn0 cdac_driver_inv
xgbp0    vdd vss b0 b0_b pg_bp0 ng_bp0 cdac_driver_gating
xpobp0   bp0     pg_bp0    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobp0   bp0     ng_bp0    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xgbn0    vdd vss upn0 downn0 pg_bn0 ng_bn0 cdac_driver_gating
xpobn0   bn0     pg_bn0    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobn0   bn0     ng_bn0    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Terminators, N side to vref in conversion
xgbpt    vdd vss vss vdd pg_bpt ng_bpt cdac_driver_gating
xpobpt   bpt     pg_bpt    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobpt   bpt     ng_bpt    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xgbnt    vdd vss conv conv_b pg_bnt ng_bnt cdac_driver_gating
xpobnt   bnt     pg_bnt    vref  vref  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnobnt   bnt     ng_bnt    vss   vss   sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* Reference decoupling, 16 x 1.355 pF (21.7 pF). An MSB step draws the
* reference down by about 15 mV at slow_cold, recovered well inside 5 ns.
xdec00   vref vss cap_cmim w=30u l=30u
xdec01   vref vss cap_cmim w=30u l=30u
xdec02   vref vss cap_cmim w=30u l=30u
xdec03   vref vss cap_cmim w=30u l=30u
xdec04   vref vss cap_cmim w=30u l=30u
xdec05   vref vss cap_cmim w=30u l=30u
xdec06   vref vss cap_cmim w=30u l=30u
xdec07   vref vss cap_cmim w=30u l=30u
xdec08   vref vss cap_cmim w=30u l=30u
xdec09   vref vss cap_cmim w=30u l=30u
xdec10   vref vss cap_cmim w=30u l=30u
xdec11   vref vss cap_cmim w=30u l=30u
xdec12   vref vss cap_cmim w=30u l=30u
xdec13   vref vss cap_cmim w=30u l=30u
xdec14   vref vss cap_cmim w=30u l=30u
xdec15   vref vss cap_cmim w=30u l=30u

* Bottom-plate trunks to the array's buses, about 40 um of Metal3 each,
* which extraction of the array does not hold.
xwbp9    bp9    vss   cparasitic  c=3f
xwbp8    bp8    vss   cparasitic  c=3f
xwbp7    bp7    vss   cparasitic  c=3f
xwbp6    bp6    vss   cparasitic  c=3f
xwbp5    bp5    vss   cparasitic  c=3f
xwbpr    bpr    vss   cparasitic  c=3f
xwbp4    bp4    vss   cparasitic  c=3f
xwbpe    bpe    vss   cparasitic  c=3f
xwbp3    bp3    vss   cparasitic  c=3f
xwbp2    bp2    vss   cparasitic  c=3f
xwbp1    bp1    vss   cparasitic  c=3f
xwbp0    bp0    vss   cparasitic  c=3f
xwbpt    bpt    vss   cparasitic  c=3f
xwbn9    bn9    vss   cparasitic  c=3f
xwbn8    bn8    vss   cparasitic  c=3f
xwbn7    bn7    vss   cparasitic  c=3f
xwbn6    bn6    vss   cparasitic  c=3f
xwbn5    bn5    vss   cparasitic  c=3f
xwbnr    bnr    vss   cparasitic  c=3f
xwbn4    bn4    vss   cparasitic  c=3f
xwbne    bne    vss   cparasitic  c=3f
xwbn3    bn3    vss   cparasitic  c=3f
xwbn2    bn2    vss   cparasitic  c=3f
xwbn1    bn1    vss   cparasitic  c=3f
xwbn0    bn0    vss   cparasitic  c=3f
xwbnt    bnt    vss   cparasitic  c=3f

.ends cdac_driver
