* =============================================================================
* sampler.spice    Bottom-plate input switches and resets
* =============================================================================

.subckt sampler vdd vss vinp vinn vcm sample sample_top top_p top_n reset_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bn9 bn8 bn7 bn6 bn5 bnr bn4 bne

*------------------------------------------------------------------------------
* Control buffers
*------------------------------------------------------------------------------

* sample to the TG gates
xs1n      sample_b  sample    vss       vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xs1p      sample_b  sample    vdd       vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xs2n      sample_n  sample_b  vss       vss  sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xs2p      sample_n  sample_b  vdd       vdd  sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs3n      sample_p  sample_n  vss       vss  sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xs3p      sample_p  sample_n  vdd       vdd  sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* sample_top to the resets. reset_n also leaves the block for the lsb resets
* (lsb_reset), a drawn cell of their own at the array's lsb pins.
xt1n      top_b     sample_top vss       vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt1p      top_b     sample_top vdd       vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xt2n      reset_n   top_b     vss       vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt2p      reset_n   top_b     vdd       vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xt3n      reset_p   reset_n   vss       vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xt3p      reset_p   reset_n   vdd       vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

*------------------------------------------------------------------------------
* P side
*------------------------------------------------------------------------------

* Input TGs, width in proportion to the plate, so every plate tracks with
* the same time constant (bit 9 has 31 units, r and bit 4 one each). L =
* 0.3 um because the threshold falls with length in this kit, which lowers
* the worst on resistance near 0.65 V at slow_cold by about half against
* 0.13 um.
xtgnp9    vinp      sample_n  bp9       vss  sg13_lv_nmos w=87.21u l=0.3u ng=9 as=18.02p ad=18.02p ps=100.6u pd=100.6u
xtgpp9    vinp      sample_p  bp9       vdd  sg13_lv_pmos w=174.42u l=0.3u ng=18 as=36.05p ad=33.14p ps=201.2u pd=181.3u
xtgnp8    vinp      sample_n  bp8       vss  sg13_lv_nmos w=45u l=0.3u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u
xtgpp8    vinp      sample_p  bp8       vdd  sg13_lv_pmos w=90u l=0.3u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u
xtgnp7    vinp      sample_n  bp7       vss  sg13_lv_nmos w=22.5u l=0.3u ng=3 as=5.4p ad=5.4p ps=31.44u pd=31.44u
xtgpp7    vinp      sample_p  bp7       vdd  sg13_lv_pmos w=45u l=0.3u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u
xtgnp6    vinp      sample_n  bp6       vss  sg13_lv_nmos w=11.25u l=0.3u ng=2 as=3.825p ad=2.138p ps=23.86u pd=12.01u
xtgpp6    vinp      sample_p  bp6       vdd  sg13_lv_pmos w=22.5u l=0.3u ng=3 as=5.4p ad=5.4p ps=31.44u pd=31.44u
xtgnp5    vinp      sample_n  bp5       vss  sg13_lv_nmos w=5.625u l=0.3u as=1.631p ad=1.631p ps=11.83u pd=11.83u
xtgpp5    vinp      sample_p  bp5       vdd  sg13_lv_pmos w=11.25u l=0.3u ng=2 as=3.825p ad=2.138p ps=23.86u pd=12.01u
xtgnpr    vinp      sample_n  bpr       vss  sg13_lv_nmos w=2.81u l=0.3u as=0.8149p ad=0.8149p ps=6.2u pd=6.2u
xtgppr    vinp      sample_p  bpr       vdd  sg13_lv_pmos w=5.625u l=0.3u as=1.631p ad=1.631p ps=11.83u pd=11.83u
xtgnp4    vinp      sample_n  bp4       vss  sg13_lv_nmos w=2.81u l=0.3u as=0.8149p ad=0.8149p ps=6.2u pd=6.2u
xtgpp4    vinp      sample_p  bp4       vdd  sg13_lv_pmos w=5.625u l=0.3u as=1.631p ad=1.631p ps=11.83u pd=11.83u
xtgnpe    vinp      sample_n  bpe       vss  sg13_lv_nmos w=2.81u l=0.3u as=0.8149p ad=0.8149p ps=6.2u pd=6.2u
xtgppe    vinp      sample_p  bpe       vdd  sg13_lv_pmos w=5.625u l=0.3u as=1.631p ad=1.631p ps=11.83u pd=11.83u

* Top-plate reset. With 0.2 V of overdrive at slow_cold a 2 um NMOS settles
* the top plate only to about e^-7.8 in the 55 ns of sampling, so it is
* 4 um. Its leakage with the top plate at -0.15 V at fast_hot doubles with
* it, but only the first trial of an input near full scale goes that low.
* The PMOS carries the reset while vcm sits high after power-up.
xrtnp     top_p     reset_n   vcm       vss  sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrtpp     top_p     reset_p   vcm       vdd  sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* Wire from the array's top-plate pin, which no drawn cell holds yet: about
* 100 um of TopMetal1 to the preamp gates.
xwtopp    top_p     vss       cparasitic  c=10f

*------------------------------------------------------------------------------
* N side
*------------------------------------------------------------------------------

* Input TGs, as on the P side
xtgnn9    vinn      sample_n  bn9       vss  sg13_lv_nmos w=87.21u l=0.3u ng=9 as=18.02p ad=18.02p ps=100.6u pd=100.6u
xtgpn9    vinn      sample_p  bn9       vdd  sg13_lv_pmos w=174.42u l=0.3u ng=18 as=36.05p ad=33.14p ps=201.2u pd=181.3u
xtgnn8    vinn      sample_n  bn8       vss  sg13_lv_nmos w=45u l=0.3u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u
xtgpn8    vinn      sample_p  bn8       vdd  sg13_lv_pmos w=90u l=0.3u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u
xtgnn7    vinn      sample_n  bn7       vss  sg13_lv_nmos w=22.5u l=0.3u ng=3 as=5.4p ad=5.4p ps=31.44u pd=31.44u
xtgpn7    vinn      sample_p  bn7       vdd  sg13_lv_pmos w=45u l=0.3u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u
xtgnn6    vinn      sample_n  bn6       vss  sg13_lv_nmos w=11.25u l=0.3u ng=2 as=3.825p ad=2.138p ps=23.86u pd=12.01u
xtgpn6    vinn      sample_p  bn6       vdd  sg13_lv_pmos w=22.5u l=0.3u ng=3 as=5.4p ad=5.4p ps=31.44u pd=31.44u
xtgnn5    vinn      sample_n  bn5       vss  sg13_lv_nmos w=5.625u l=0.3u as=1.631p ad=1.631p ps=11.83u pd=11.83u
xtgpn5    vinn      sample_p  bn5       vdd  sg13_lv_pmos w=11.25u l=0.3u ng=2 as=3.825p ad=2.138p ps=23.86u pd=12.01u
xtgnnr    vinn      sample_n  bnr       vss  sg13_lv_nmos w=2.81u l=0.3u as=0.8149p ad=0.8149p ps=6.2u pd=6.2u
xtgpnr    vinn      sample_p  bnr       vdd  sg13_lv_pmos w=5.625u l=0.3u as=1.631p ad=1.631p ps=11.83u pd=11.83u
xtgnn4    vinn      sample_n  bn4       vss  sg13_lv_nmos w=2.81u l=0.3u as=0.8149p ad=0.8149p ps=6.2u pd=6.2u
xtgpn4    vinn      sample_p  bn4       vdd  sg13_lv_pmos w=5.625u l=0.3u as=1.631p ad=1.631p ps=11.83u pd=11.83u
xtgnne    vinn      sample_n  bne       vss  sg13_lv_nmos w=2.81u l=0.3u as=0.8149p ad=0.8149p ps=6.2u pd=6.2u
xtgpne    vinn      sample_p  bne       vdd  sg13_lv_pmos w=5.625u l=0.3u as=1.631p ad=1.631p ps=11.83u pd=11.83u

* Top-plate reset, as on the P side
xrtnn     top_n     reset_n   vcm       vss  sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrtpn     top_n     reset_p   vcm       vdd  sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* Wire from the array's top-plate pin
xwtopn    top_n     vss       cparasitic  c=10f

.ends sampler
