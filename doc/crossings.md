The table below holds the figures and row verdicts that signoff sim printed for make crossings at commit 42ef895, one column for each crossing. Blocks simulated from their schematic: bias, preamp, latch, sampler, cdac_driver.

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
| cdac_linearity.top_p_dc_v | | 0.3008..0.30408 (sigma 0.000886) | 0.29874..0.30198 (sigma 0.000889) | 0.30116..0.30445 (sigma 0.000888) |
| cdac_linearity.top_n_dc_v | | 0.3008..0.30409 (sigma 0.000886) | 0.29874..0.30198 (sigma 0.000889) | 0.30117..0.30446 (sigma 0.000888) |
| cdac_linearity.weights_written | | 24 | 24 | 24 |
| cdac_linearity.inl_lsb | | 0.066..0.2255 (sigma 0.0419) | 0.0482..0.2285 (sigma 0.0418) | 0.0648..0.2243 (sigma 0.0418) |
| cdac_linearity.sawtooth_lsb | | 0.0069..0.0476 (sigma 0.0114) | 0.0085..0.0492 (sigma 0.0114) | 0.0034..0.0444 (sigma 0.0115) |
| cdac_linearity.boundary_dnl_lsb | | 0.055..0.3221 (sigma 0.0697) | 0.0562..0.2999 (sigma 0.0645) | 0.0846..0.3746 (sigma 0.0817) |
| cdac_linearity.dnl_lsb | | 0.055..0.3221 (sigma 0.0697) | 0.0562..0.2999 (sigma 0.0645) | 0.0846..0.3746 (sigma 0.0817) |
| cdac_linearity.top_p_dc_v (nominal) | | 0.30223 | 0.30017 | 0.30259 |
| cdac_linearity.top_n_dc_v (nominal) | | 0.30223 | 0.30017 | 0.30259 |
| cdac_linearity.weights_written (nominal) | | 24 | 24 | 24 |
| cdac_linearity.inl_lsb (nominal) | | 0.044 | 0.0291 | 0.041 |
| cdac_linearity.sawtooth_lsb (nominal) | | 0.0268 | 0.0284 | 0.0243 |
| cdac_linearity.boundary_dnl_lsb (nominal) | | 0.0293 | 0.0294 | 0.0798 |
| cdac_linearity.dnl_lsb (nominal) | | 0.0293 | 0.0294 | 0.0798 |
| row inl | at most 1 | 0.2255 LSB (sample 21), met on the schematic | 0.2285 LSB (sample 4), met on the schematic | 0.2243 LSB (sample 21), met on the schematic |
| row sawtooth | at most 0.2 | 0.0476 LSB (sample 9), met on the schematic | 0.0492 LSB (sample 9), met on the schematic | 0.0444 LSB (sample 17), met on the schematic |
| row boundary_dnl_systematic | at most 0.1 | 0.0293 LSB, met on the schematic | 0.0294 LSB, met on the schematic | 0.0798 LSB, met on the schematic |
| row boundary_dnl_stretch | at most 0.2 | 0.3221 LSB (sample 23), missed on the schematic (stretch) | 0.2999 LSB (sample 4), missed on the schematic (stretch) | 0.3746 LSB (sample 23), missed on the schematic (stretch) |
| sampler_tracking.tau_ns | | 0.10156 | 0.21065 | 0.098643 |
| sampler_tracking.tau_spread_ns | | 0.067864 | 0.18809 | 0.062995 |
| sampler_tracking.tau_source_ns | | 3.0233 | 2.842 | 3.4002 |
| row tg_tau | at most 0.4 | 0.10156 ns, met on the schematic | 0.21065 ns, met on the schematic | 0.098643 ns, met on the schematic |
| row tg_tau_spread | at most 0.28 | 0.067864 ns, met on the schematic | 0.18809 ns, met on the schematic | 0.062995 ns, met on the schematic |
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
| adc_dc.strobe | | 3.489e-07..2.0989e-06 | 3.4891e-07..2.0989e-06 | 3.4891e-07..2.0989e-06 |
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
| adc_dc.lsb_min_v | | -0.034935 | -0.030948 | -0.04264 |
| adc_dc.lsb_max_v | | 0.83479 | 0.83425 | 0.84115 |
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
| row lsb_node_low | at least -0.1 | -0.034935 V, met on the schematic | -0.030948 V, met on the schematic | -0.04264 V, met on the schematic |
