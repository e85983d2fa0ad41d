* =============================================================================
* cdac_weights.inc    Sources and AC steps of the weight benches; the deck
*                     that includes it holds the array and what loads it
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and sources
* -----------------------------------------------------------------------------

vvdd     vdd       0          {vdd}
vvref    vref_src  0          {vref}
rref     vref_src  vref_wire  10
lref     vref_wire vref       1n

* Bottom plates at the first trial (b9 set), each through 10 ohm
vbp9     bp9_src   0          dc {vref} ac 0
rbp9     bp9_src   bp9        10
vbp8     bp8_src   0          dc 0      ac 0
rbp8     bp8_src   bp8        10
vbp7     bp7_src   0          dc 0      ac 0
rbp7     bp7_src   bp7        10
vbp6     bp6_src   0          dc 0      ac 0
rbp6     bp6_src   bp6        10
vbp5     bp5_src   0          dc 0      ac 0
rbp5     bp5_src   bp5        10
vbpr     bpr_src   0          dc 0      ac 0
rbpr     bpr_src   bpr        10
vbp4     bp4_src   0          dc 0      ac 0
rbp4     bp4_src   bp4        10
vbp3     bp3_src   0          dc 0      ac 0
rbp3     bp3_src   bp3        10
vbp2     bp2_src   0          dc 0      ac 0
rbp2     bp2_src   bp2        10
vbp1     bp1_src   0          dc 0      ac 0
rbp1     bp1_src   bp1        10
vbp0     bp0_src   0          dc 0      ac 0
rbp0     bp0_src   bp0        10
vbpe     bpe_src   0          dc 0      ac 0
rbpe     bpe_src   bpe        10
vbpt     bpt_src   0          dc 0      ac 0
rbpt     bpt_src   bpt        10
vbn9     bn9_src   0          dc 0      ac 0
rbn9     bn9_src   bn9        10
vbn8     bn8_src   0          dc {vref} ac 0
rbn8     bn8_src   bn8        10
vbn7     bn7_src   0          dc {vref} ac 0
rbn7     bn7_src   bn7        10
vbn6     bn6_src   0          dc {vref} ac 0
rbn6     bn6_src   bn6        10
vbn5     bn5_src   0          dc {vref} ac 0
rbn5     bn5_src   bn5        10
vbnr     bnr_src   0          dc {vref} ac 0
rbnr     bnr_src   bnr        10
vbn4     bn4_src   0          dc {vref} ac 0
rbn4     bn4_src   bn4        10
vbn3     bn3_src   0          dc {vref} ac 0
rbn3     bn3_src   bn3        10
vbn2     bn2_src   0          dc {vref} ac 0
rbn2     bn2_src   bn2        10
vbn1     bn1_src   0          dc {vref} ac 0
rbn1     bn1_src   bn1        10
vbn0     bn0_src   0          dc {vref} ac 0
rbn0     bn0_src   bn0        10
vbne     bne_src   0          dc 0      ac 0
rbne     bne_src   bne        10
vbnt     bnt_src   0          dc {vref} ac 0
rbnt     bnt_src   bnt        10

* -----------------------------------------------------------------------------
* Operating point of the floating top plates
* -----------------------------------------------------------------------------

* The top plates float in conversion, and with the preamp on them its gate
* leakage alone would lift them near 0.77 V. A 10 Mohm path to vcm holds the operating point
* at the sampled level. It loads each top plate by 1/230 of its admittance at
* 1 MHz, the same for every plate of a side, so the weight ratios are kept.
rhold_p  top_p     vcm        10meg
rhold_n  top_n     vcm        10meg

.save v(top_p) v(top_n) v(lsb_p) v(lsb_n)

* -----------------------------------------------------------------------------
* One AC point per bottom plate, both top plates read
* -----------------------------------------------------------------------------

.control
shell rm -f weights.txt
let written = 0
let sane = 0
op
let top_p_dc = v(top_p)
let top_n_dc = v(top_n)
let lsb_p_dc = v(lsb_p)
let lsb_n_dc = v(lsb_n)
echo "top_p_dc_v = $&top_p_dc"
echo "top_n_dc_v = $&top_n_dc"
if top_p_dc > 0.1 and top_p_dc < 0.5 and top_n_dc > 0.1 and top_n_dc < 0.5
  if lsb_p_dc > -0.05 and lsb_p_dc < 0.9 and lsb_n_dc > -0.05 and lsb_n_dc < 0.9
    let const.sane = 1
  end
end

setplot const
if sane = 1
  foreach plate bp9 bp8 bp7 bp6 bp5 bpr bp4 bp3 bp2 bp1 bp0 bpe bpt bn9 bn8 bn7 bn6 bn5 bnr bn4 bn3 bn2 bn1 bn0 bne bnt
    alter v$plate ac = 1
    ac lin 1 1meg 1meg
    alter v$plate ac = 0
    let rise_p = real(v(top_p))
    let rise_n = real(v(top_n))
    set rise_p_value = $&rise_p
    set rise_n_value = $&rise_n
    setplot const
    echo "$plate $rise_p_value $rise_n_value" >> weights.txt
    let written = written + 1
  end
else
  echo "cdac_linearity: top or lsb operating point out of range"
end

if written = 26
  echo "weights_written = 26"
else
  echo "cdac_linearity: only $&written of 26 weights measured"
end
.endc

