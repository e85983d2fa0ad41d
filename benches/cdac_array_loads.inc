* =============================================================================
* cdac_array_loads.inc    What the weight benches of the drawn arrays hang on
*                         the array: drawn cells and the bench's own sources
* =============================================================================

* The drawn lsb resets, off as in conversion. With the routes from the
* array's pins to their drains they are the quiet part of Cp outside the
* array, so the lsb nodes here see all that they see in the converter.
xrlp     lsb_p     reset_n    0         lsb_reset
xrln     lsb_n     reset_n    0         lsb_reset
vreset   reset_n   0          0

* The top-plate loads (preamp gates, top resets, wire) are left out: a load
* on a top plate scales every weight of its side alike, because a bridge's
* ratio Cb / (Cb + C_lsb) does not depend on the top node. The top plates
* sit at vcm = vref / 3 through rhold, as the bias divider sets it.
vvcm     vcm       0          {vref / 3}
