* =============================================================================
* lsb_reset.spice    Reset switch of one lsb node
* =============================================================================

.subckt lsb_reset lsb reset_n vss

* Empties the lsb node to vss in the sampling window. 0.3 um is the smallest
* width with contacts, because its drain junction counts in Cp, and it still
* settles the node within the window at slow_cold.
xm        lsb       reset_n   vss       vss  sg13_lv_nmos w=0.3u l=0.13u

.ends lsb_reset
