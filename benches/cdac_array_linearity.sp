CDAC bit weights by AC, the drawn array alone
* =============================================================================
* cdac_array_linearity.sp    Bit weights of the drawn array with its drawn
*                            lsb resets and nothing undrawn beside it
* =============================================================================

xcdac 0 top_p top_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bnr bn4 bne bn3 bn2 bn1 bn0 bnt
+ cdac

.include benches/cdac_array_loads.inc
.include benches/cdac_weights.inc

.end
