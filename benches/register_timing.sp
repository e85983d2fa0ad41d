register_timing: register outputs on the packaged supply, standard cells
* =============================================================================
* register_timing.sp    Register output timing on its packaged supply
* =============================================================================

.include build/sar_register_cells.spice
.include spice/register_bank.spice
.include spice/vdd_bank.spice
.include spice/cdac_driver.spice
.include spice/sampler.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* Reset covers the first rising edge, then one conversion runs. Its cycle 0
* loads data and drops conv, and its cycle 1 clears every trial bit at once.
.param tper     = 15.625n
.param tfirst   = 5n
.param tedge    = 100p
.param trelease = {tfirst + 0.25*tper}
.param tstop    = {tfirst + 19.6*tper}
.csparam tstop = {tstop}

* The default relative tolerance moves no settling time by more than a few
* picoseconds and takes a third of the time of 1e-4.
.option reltol=1e-3

* ---------------------------------------------------------------------------
* Supplies, clock and reset
* ---------------------------------------------------------------------------
.include benches/package.inc

Xregister_bank vdd_d vss_d register_bank
Xvdd_bank      vdd   vss   vdd_bank
.ic v(vdd)={vdd} v(vdd_d)={vdd} v(vref)={vref}

Vclk     clk_src 0 PULSE(0 {vdd} {tfirst - tedge/2} {tedge} {tedge} {tper/2 - tedge} {tper})
Rclk     clk_src clk 50
Vrst     rst_src 0 PWL(0 0 {trelease} 0 {trelease + tedge} {vdd})
Rrst     rst_src rst_n 50

* Every decision is 1, so every trial bit is kept and all eleven clear
* together at cycle 1, while data goes from 0 to 1023 at cycle 0.
Vcomp    comp_src 0 {vdd}
Rcomp    comp_src comp 1k
Xwire_comp comp vss cparasitic c=10f

* ---------------------------------------------------------------------------
* Register and the stages it drives
* ---------------------------------------------------------------------------
Xregister clk rst_n comp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 br conv sample sample_top
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd_d vss_d sar_register

* The sampler is the real block, with one capacitor for each plate that it
* tracks (its units at 54 fF) and the top plates at 3.5 pF sampled plus
* 1.1 pF of parasitic. Of the drivers, only the gates that the register's
* outputs reach are here, as cdac_driver wires them, because the other 400
* transistors would double the run and sit on vdd, not vdd_d.
Xsampler vdd vss vinp vinn vcm sample sample_top top_p top_n reset_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bn9 bn8 bn7 bn6 bn5 bnr bn4 bne sampler

Vinp     vinp 0 0.45
Vinn     vinn 0 0.45
Vcm      vcm  0 {vref/3}
Ctop_p   top_p 0 4.6p
Ctop_n   top_n 0 4.6p

Cbp9 bp9 0 1674f
Cbp8 bp8 0 864f
Cbp7 bp7 0 432f
Cbp6 bp6 0 216f
Cbp5 bp5 0 108f
Cbpr bpr 0 54f
Cbp4 bp4 0 54f
Cbpe bpe 0 54f
Cbn9 bn9 0 1674f
Cbn8 bn8 0 864f
Cbn7 bn7 0 432f
Cbn6 bn6 0 216f
Cbn5 bn5 0 108f
Cbnr bnr 0 54f
Cbn4 bn4 0 54f
Cbne bne 0 54f

* trial bits b9 to b4 and r: inverter and the down gate
xbi9   vdd vss b9 b9_b cdac_driver_inv
xdown9 vdd vss vss b9 down9 cdac_driver_nor2
xbi8   vdd vss b8 b8_b cdac_driver_inv
xdown8 vdd vss vss b8 down8 cdac_driver_nor2
xbi7   vdd vss b7 b7_b cdac_driver_inv
xdown7 vdd vss vss b7 down7 cdac_driver_nor2
xbi6   vdd vss b6 b6_b cdac_driver_inv
xdown6 vdd vss vss b6 down6 cdac_driver_nor2
xbi5   vdd vss b5 b5_b cdac_driver_inv
xdown5 vdd vss vss b5 down5 cdac_driver_nor2
xbir   vdd vss br br_b cdac_driver_inv
xdownr vdd vss vss br downr cdac_driver_nor2
xbi4   vdd vss b4 b4_b cdac_driver_inv
xdown4 vdd vss vss b4 down4 cdac_driver_nor2

* LSB bits: inverter, the N side's up gate and the P side's gating
xbi3   vdd vss b3 b3_b cdac_driver_inv
xupn3  vdd vss vss b3 upn3 cdac_driver_nor2
xpg3   vdd vss b3 vdd pgate3 cdac_driver_nand2
xbi2   vdd vss b2 b2_b cdac_driver_inv
xupn2  vdd vss vss b2 upn2 cdac_driver_nor2
xpg2   vdd vss b2 vdd pgate2 cdac_driver_nand2
xbi1   vdd vss b1 b1_b cdac_driver_inv
xupn1  vdd vss vss b1 upn1 cdac_driver_nor2
xpg1   vdd vss b1 vdd pgate1 cdac_driver_nand2
xbi0   vdd vss b0 b0_b cdac_driver_inv
xupn0  vdd vss vss b0 upn0 cdac_driver_nor2
xpg0   vdd vss b0 vdd pgate0 cdac_driver_nand2

* conv: inverter, the first stage of the delay, the N terminator's gating
xconv  vdd vss conv conv_b cdac_driver_inv
xcd1n  conv_d1 conv vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xcd1p  conv_d1 conv vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xpgt   vdd vss conv vdd pgatet cdac_driver_nand2

* wires from the register, as estimated at the top level
Xwire_sample     sample     vss  cparasitic c=15f
Xwire_top        sample_top vss  cparasitic c=15f
Xwire_conv       conv       vss  cparasitic c=20f
Xwire_b9         b9         vss  cparasitic c=10f
Xwire_b8         b8         vss  cparasitic c=10f
Xwire_b7         b7         vss  cparasitic c=10f
Xwire_b6         b6         vss  cparasitic c=10f
Xwire_b5         b5         vss  cparasitic c=10f
Xwire_br         br         vss  cparasitic c=10f
Xwire_b4         b4         vss  cparasitic c=10f
Xwire_b3         b3         vss  cparasitic c=10f
Xwire_b2         b2         vss  cparasitic c=10f
Xwire_b1         b1         vss  cparasitic c=10f
Xwire_b0         b0         vss  cparasitic c=10f

* output pads, as in the whole-converter benches
Cd9 d9 0 10f
Cd8 d8 0 10f
Cd7 d7 0 10f
Cd6 d6 0 10f
Cd5 d5 0 10f
Cd4 d4 0 10f
Cd3 d3 0 10f
Cd2 d2 0 10f
Cd1 d1 0 10f
Cd0 d0 0 10f
Cvalid valid 0 10f

.control
save v(clk) v(rst_n) v(vddd_src) v(vdd_d) v(vss_d)
+ v(b9) v(b8) v(b7) v(b6) v(b5) v(br) v(b4) v(b3) v(b2) v(b1) v(b0)
+ v(conv) v(sample) v(sample_top)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
* The operating point of the cells at slow_cold was still in gmin stepping
* after four minutes, so the run starts from the supplies' levels (.ic) and
* reset sets every flop at the first rising edge, which is not timed.
* Steps stay under 50 ps so that gear integration does not damp a ring of
* the package near 2.4 GHz.
tran 10p $&tstop 0 50p uic

* ---------------------------------------------------------------------------
* Waveforms for the settling times
* ---------------------------------------------------------------------------
* The post script reads every rising and falling clock edge from this table.
shell rm -f register_timing.txt
set wr_singlescale
set wr_vecnames
wrdata register_timing.txt v(clk) v(rst_n) v(vddd_src) v(vdd_d) v(vss_d)
+ v(b9) v(b8) v(b7) v(b6) v(b5) v(br) v(b4) v(b3) v(b2) v(b1) v(b0)
+ v(conv) v(sample) v(sample_top)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
