CDAC bit weights by AC in the conversion state, with the converter's loads
* =============================================================================
* cdac_linearity.sp    Bit weights of the capacitor array as the converter
*                      loads it: sampler, preamp and bias beside it
* =============================================================================

xcdac 0 top_p top_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bnr bn4 bne bn3 bn2 bn1 bn0 bnt
+ cdac

xsampler vdd 0 vinp vinn vcm sample sample_top top_p top_n reset_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bn9 bn8 bn7 bn6 bn5 bnr bn4 bne
+ sampler
xrlp     lsb_p     reset_n    0         lsb_reset
xrln     lsb_n     reset_n    0         lsb_reset
xbias   vdd 0 vref vbp vcm bias
xpreamp vdd 0 vbp top_n top_p outp outn preamp

* Inputs at mid-scale through a 500 ohm source
vinp_src inp_src   0          0.45
rinp     inp_src   vinp       500
vinn_src inn_src   0          0.45
rinn     inn_src   vinn       500

* Conversion state: sample and sample_top low
vlow     low_src   0          0
rsample  low_src   sample     50
rtop     low_src   sample_top 50

.include benches/cdac_weights.inc

.end
