* =============================================================================
* cuyo_split.spice    Cuyo-Split converter top level
* =============================================================================
* The register is not included here: a testbench includes either its
* cosimulation view (spice/sar_register_cosim.spice) or its standard-cell
* netlist (build/sar_register_cells.spice), both with subckt sar_register.

.include sampler.spice
.include lsb_reset.spice
.include cdac.spice
.include cdac_driver.spice
.include preamp.spice
.include latch.spice
.include bias.spice

* vdd_d and vss_d supply the register and its clock tree alone, so that
* their charge at each clock edge does not return through the analog ground.
.subckt cuyo_split vdd vss vdd_d vss_d vref vinp vinn clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid

* ---------------------------------------------------------------------------
* Sampling and array
* ---------------------------------------------------------------------------
Xsampler vdd vss vinp vinn vcm sample sample_top top_p top_n reset_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bn9 bn8 bn7 bn6 bn5 bnr bn4 bne sampler

* lsb resets at the array's lsb pins, on the sampler's reset_n
Xrlp lsb_p reset_n vss lsb_reset
Xrln lsb_n reset_n vss lsb_reset

Xcdac vss top_p top_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bnr bn4 bne bn3 bn2 bn1 bn0 bnt cdac

Xdriver vdd vss vref b9 b8 b7 b6 b5 br b4 b3 b2 b1 b0 conv
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bnr bn4 bne bn3 bn2 bn1 bn0 bnt cdac_driver

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------
* top_n drives the positive input, so comp = 1 when the input is above the
* DAC level and the trial bit is kept
Xbias vdd vss vref vbp vcm bias
Xpreamp vdd vss vbp top_n top_p outp outn preamp
Xlatch vdd vss clk outp outn comp latch

* ---------------------------------------------------------------------------
* Register
* ---------------------------------------------------------------------------
Xregister clk rst_n comp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 br conv sample sample_top
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd_d vss_d sar_register

* ---------------------------------------------------------------------------
* Supply decoupling
* ---------------------------------------------------------------------------
Xregister_bank vdd_d vss_d register_bank
Xvdd_bank      vdd   vss   vdd_bank

* ---------------------------------------------------------------------------
* Reference decoupling
* ---------------------------------------------------------------------------
Xvref_bank     vref  vss   vref_bank

* ---------------------------------------------------------------------------
* Wire loads between blocks, estimated
* ---------------------------------------------------------------------------
* about 0.1 fF/um on Metal2 to Metal4
Xwire_outp       outp       vss  cparasitic c=5f
Xwire_outn       outn       vss  cparasitic c=5f
Xwire_comp       comp       vss  cparasitic c=10f
Xwire_sample     sample     vss  cparasitic c=15f
Xwire_top        sample_top vss  cparasitic c=15f
Xwire_conv       conv       vss  cparasitic c=20f
Xwire_vcm        vcm        vss  cparasitic c=20f
Xwire_vbp        vbp        vss  cparasitic c=10f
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
.ends cuyo_split
