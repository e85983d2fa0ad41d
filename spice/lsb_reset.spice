* =============================================================================
* lsb_reset.spice    Reset switch of one lsb node
* =============================================================================

.subckt lsb_reset lsb reset_n vss

* Empties the lsb node to vss in the sampling window. The first cut's 0.3 um
* is kept narrow because its drain junction counts in Cp; adc_dc converts
* its eight inputs without error with it at every corner.
xm        lsb       reset_n   vss       vss  sg13_lv_nmos w=0.3u l=0.13u

.ends lsb_reset
