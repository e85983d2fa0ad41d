The table below holds the figures and row verdicts that signoff sim printed for make crossings at commit 14c9a2d, one column for each crossing. Blocks simulated from their schematic: bias, preamp, latch, sampler, cdac_driver.

This file was written by scripts/crossings_table.py from the run's logs.

| Figure or row | Limit | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| comp_offset.decision | | 5.6743e-06..1.14 (sigma 0.574) | 1.4047e-09..1.14 (sigma 0.576) | 5.5434e-06..1.26 (sigma 0.636) |
| comp_offset.supply | | 1.14 | 1.14 | 1.26 |
| comp_offset.decision_s | | 1.5966e-09..1.6003e-09 (sigma 2.58e-12) | 2.3223e-09..2.3285e-09 (sigma 4.34e-12) | 1.3691e-09..1.3775e-09 (sigma 5.92e-12) |
| comp_offset.offset_mv | | -0.71289..0.029297 (sigma 0.525) | -0.22461..0.2832 (sigma 0.359) | -0.63477..0.16602 (sigma 0.566) |
| comp_offset.decision_ns | | 1.5966..1.6003 (sigma 0.00257) | 2.3223..2.3285 (sigma 0.00435) | 1.3691..1.3775 (sigma 0.00593) |
| row comparator_offset | at least -5, at most 5 | -1.9162 mV (3sigma of 2 samples), met on the schematic | 1.1065 mV (3sigma of 2 samples), met on the schematic | -1.9331 mV (3sigma of 2 samples), met on the schematic |
| row comparator_offset_stretch | at least -3.5, at most 3.5 | -1.9162 mV (3sigma of 2 samples), met on the schematic (stretch) | 1.1065 mV (3sigma of 2 samples), met on the schematic (stretch) | -1.9331 mV (3sigma of 2 samples), met on the schematic (stretch) |
| cdac_linearity.top_p_dc_v | | 0.30014..0.30348 (sigma 0.000806) | 0.29805..0.30145 (sigma 0.000816) | 0.30051..0.30384 (sigma 0.000806) |
| cdac_linearity.top_n_dc_v | | 0.30012..0.30348 (sigma 0.000809) | 0.29805..0.30145 (sigma 0.000817) | 0.30049..0.30384 (sigma 0.00081) |
| cdac_linearity.weights_written | | 26 | 26 | 26 |
| cdac_linearity.inl_lsb | | 0.0729..0.2245 (sigma 0.0345) | 0.052..0.2126 (sigma 0.034) | 0.0791..0.217 (sigma 0.0364) |
| cdac_linearity.sawtooth_lsb | | 0.0068..0.0476 (sigma 0.0114) | 0.0084..0.0492 (sigma 0.0114) | 0.0033..0.0444 (sigma 0.0115) |
| cdac_linearity.boundary_dnl_lsb | | 0.0783..0.3003 (sigma 0.0654) | 0.0554..0.2652 (sigma 0.0574) | 0.0738..0.2967 (sigma 0.0646) |
| cdac_linearity.segment_dnl_lsb | | 0.0033..0.0785 (sigma 0.0205) | 0.0034..0.0786 (sigma 0.0205) | 0.0005..0.0655 (sigma 0.0177) |
| cdac_linearity.carry_dnl_lsb | | 0.0783..0.3003 (sigma 0.0654) | 0.0554..0.2652 (sigma 0.0574) | 0.0738..0.2967 (sigma 0.0646) |
| cdac_linearity.dnl_lsb | | 0.0783..0.3003 (sigma 0.0654) | 0.0554..0.2652 (sigma 0.0574) | 0.0738..0.2967 (sigma 0.0646) |
| cdac_linearity.top_p_dc_v (nominal) | | 0.30223 | 0.30017 | 0.30259 |
| cdac_linearity.top_n_dc_v (nominal) | | 0.30223 | 0.30017 | 0.30259 |
| cdac_linearity.weights_written (nominal) | | 26 | 26 | 26 |
| cdac_linearity.inl_lsb (nominal) | | 0.0412 | 0.0291 | 0.0387 |
| cdac_linearity.sawtooth_lsb (nominal) | | 0.0269 | 0.0284 | 0.0242 |
| cdac_linearity.boundary_dnl_lsb (nominal) | | 0.0553 | 0.0294 | 0.0506 |
| cdac_linearity.segment_dnl_lsb (nominal) | | 0.0293 | 0.0294 | 0.0226 |
| cdac_linearity.carry_dnl_lsb (nominal) | | 0.0553 | 0.0085 | 0.0506 |
| cdac_linearity.dnl_lsb (nominal) | | 0.0553 | 0.0294 | 0.0506 |
| row inl | at most 1 | 0.2245 LSB (sample 21), met on the schematic | 0.2126 LSB (sample 21), met on the schematic | 0.217 LSB (sample 23), met on the schematic |
| row sawtooth | at most 0.2 | 0.0476 LSB (sample 9), met on the schematic | 0.0492 LSB (sample 9), met on the schematic | 0.0444 LSB (sample 17), met on the schematic |
| row boundary_dnl_systematic | at most 0.1 | 0.0553 LSB, met on the schematic | 0.0294 LSB, met on the schematic | 0.0506 LSB, met on the schematic |
| row boundary_dnl_stretch | at most 0.2 | 0.3003 LSB (sample 23), missed on the schematic (stretch) | 0.2652 LSB (sample 12), missed on the schematic (stretch) | 0.2967 LSB (sample 23), missed on the schematic (stretch) |
| sampler_tracking.tau_ns | | 0.10164 | 0.21096 | 0.09886 |
| sampler_tracking.tau_spread_ns | | 0.067883 | 0.18833 | 0.063159 |
| sampler_tracking.tau_source_ns | | 3.0281 | 2.8469 | 3.4055 |
| row tg_tau | at most 0.4 | 0.10164 ns, met on the schematic | 0.21096 ns, met on the schematic | 0.09886 ns, met on the schematic |
| row tg_tau_spread | at most 0.28 | 0.067883 ns, met on the schematic | 0.18833 ns, met on the schematic | 0.063159 ns, met on the schematic |
| comp_noise.supply | | 1.14 | 1.14 | 1.26 |
| comp_noise.clock_edge | | 1.0501e-09 | 1.0501e-09 | 1.0501e-09 |
| comp_noise.tail_reset | | 0.35719 | 0.27818 | 0.4343 |
| comp_noise.finish | | 1.5968e-09 | 1.9741e-09 | 1.5271e-09 |
| comp_noise.tail_end | | 0.81612 | 0.88 | 0.91704 |
| comp_noise.drains | | 0.88868 | 1.0098 | 0.93311 |
| comp_noise.start | | 1.2169e-09 | 1.3231e-09 | 1.1957e-09 |
| comp_noise.preamp_gain | | 4.3445 | 5.6117 | 5.2532 |
| comp_noise.latch_gm_us | | 395.18 | 369.94 | 451.04 |
| comp_noise.t_int_ns | | 0.37995 | 0.65094 | 0.33139 |
| comp_noise.noise_bandwidth_mhz | | 1316 | 768.12 | 1508.8 |
| comp_noise.preamp_noise_uv | | 164.89 | 110.88 | 144.52 |
| comp_noise.latch_own_noise_uv | | 422.82 | 264.9 | 421.43 |
| comp_noise.latch_noise_uv | | 97.324 | 47.205 | 80.224 |
| comp_noise.noise_uv | | 191.47 | 120.51 | 165.3 |
| comp_decision.supply | | 1.14 | 1.14 | 1.26 |
| comp_decision.edge | | 1.6675e-08..6.355e-08 | 1.6675e-08..6.355e-08 | 1.6675e-08..6.355e-08 |
| comp_decision.before | | 6.3448e-06..1.14 | 1.3817e-09..1.14 | 6.2136e-06..1.26 |
| comp_decision.settled | | 1.8546e-08..6.5227e-08 | 1.9359e-08..6.595e-08 | 1.8277e-08..6.4986e-08 |
| comp_decision.stay | | 0.047927..1.0971 | 0.051425..1.1017 | 0.065522..1.1702 |
| comp_decision.decision_0p1lsb_rise_ns | | 1.8713 | 2.684 | 1.6022 |
| comp_decision.decision_0p1lsb_fall_ns | | 1.9557 | 2.816 | 1.6727 |
| comp_decision.decision_1lsb_rise_ns | | 1.5889 | 2.2624 | 1.3584 |
| comp_decision.decision_1lsb_fall_ns | | 1.677 | 2.4001 | 1.4361 |
| comp_decision.decision_0p1lsb_ns | | 1.9557 | 2.816 | 1.6727 |
| comp_decision.decision_1lsb_ns | | 1.677 | 2.4001 | 1.4361 |
| row comparator_decision | at most 6.8 | 1.9557 ns, met on the schematic | 2.816 ns, met on the schematic | 1.6727 ns, met on the schematic |
| adc_dc.strobe | | 3.4891e-07..2.0989e-06 | 3.4891e-07..2.0989e-06 | 3.4891e-07..2.0989e-06 |
| adc_dc.level0 | | 1.14 | 1.14 | 1.26 |
| adc_dc.level1 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.level2 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.level3 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.level4 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.level5 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.level6 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.level7 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.level8 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.level9 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.level10 | | 0..1.14 | 0..1.14 | 0..1.26 |
| adc_dc.lsb_min_v | | -0.011226 | -0.011215 | -0.013303 |
| adc_dc.lsb_max_v | | 0.81558 | 0.81562 | 0.82068 |
| adc_dc.code_0 | | 28 | 28 | 28 |
| adc_dc.code_1 | | 166 | 166 | 166 |
| adc_dc.code_2 | | 304 | 304 | 304 |
| adc_dc.code_3 | | 442 | 442 | 442 |
| adc_dc.code_4 | | 581 | 581 | 581 |
| adc_dc.code_5 | | 719 | 719 | 719 |
| adc_dc.code_6 | | 857 | 857 | 857 |
| adc_dc.code_7 | | 995 | 995 | 995 |
| adc_dc.code_error_lsb | | 0 | 0 | 0 |
| row adc_codes_typical | at most 2 | 0 LSB, met on the schematic | 0 LSB, met on the schematic | 0 LSB, met on the schematic |
| row adc_codes | at most 2 | 0 LSB, met on the schematic | 0 LSB, met on the schematic | 0 LSB, met on the schematic |
| row lsb_node_low | at least -0.1 | -0.011226 V, met on the schematic | -0.011215 V, met on the schematic | -0.013303 V, met on the schematic |
