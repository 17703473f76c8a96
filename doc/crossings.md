# Crossings of the specification's ranges

Each block's shortest bench, on the schematic, at the crossings of the ranges: ss at 3.63 V and
-20 C, ff at 2.97 V and 85 C (both with VDDL at 1.08 V), and the passives against the transistors
(res and cap wcs with ff, bcs with ss). Written by scripts/crossings_table.py from `make crossings` at commit 462c29d.

## block_follower

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| col_high | 2.0535 | 1.5694 | 2.1737 | 1.4578 |
| col_low | 1.9688 | 1.4852 | 2.0884 | 1.3745 |
| col_mid_v | 2.0112..2.0112 | 1.5273..1.5273 | 2.131..2.131 | 1.4161..1.4161 |
| gain | 0.84623 | 0.84192 | 0.85305 | 0.83289 |

## block_pulse_chain

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| crossings | 4 | 4 | 4 | 4 |
| pulse_ns | 5.8495 | 8.3595 | 6.6448 | 7.4524 |
| pulses | 4 | 4 | 4 | 4 |
| pulses_per_trip | 1 | 1 | 1 | 1 |
| width_s | 5.8495e-09 | 8.3595e-09 | 6.6448e-09 | 7.4524e-09 |
| window_ns | 67.267 | 31.767 | 51.629 | 39.996 |
| window_s | 6.7267e-08 | 3.1768e-08 | 5.1629e-08 | 3.9996e-08 |

## block_reset_counter

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| end_s | 3.4694e-06 | 3.4438e-06 | 3.4583e-06 | 3.4543e-06 |
| mem_after_v | 1.7107 | 1.6839 | 1.7186 | 1.675 |
| mem_before_v | 1.6485 | 1.6362 | 1.6524 | 1.6318 |
| mem_step_mv | 62.193 | 47.731 | 66.217 | 43.21 |
| pd_end_v | 3.6288 | 2.969 | 3.6289 | 2.9689 |
| pd_held_v | 3.6295 | 2.9696 | 3.6296 | 2.9695 |
| shortfall_mv | 0.718 | 0.616 | 0.773 | 0.549 |
| start_s | 3.4636e-06 | 3.4354e-06 | 3.4516e-06 | 3.4469e-06 |
| window_end_s | 3.5308e-06 | 3.4671e-06 | 3.5032e-06 | 3.4868e-06 |

## comparator_dc

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| margin_v | 1.2421 | 1.1994 | 1.3202 | 1.119 |
| threshold_offset_v | 0.00011747 | 0.00021856 | 0.00024179 | 9.5163e-05 |
| threshold_v | 2.893 | 2.4554 | 3.1328 | 2.2196 |
| tripped_level_v | 1.6509 | 1.256 | 1.8126 | 1.1007 |
| untripped_level_v | 3.6197 | 2.9467 | 3.6092 | 2.9582 |

## count

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| c_pd_ff | 1014 | 1015 | 1014 | 1015 |
| col_mem_sample_v | 1.454 | 1.358 | 1.617 | 1.192 |
| col_mem_steps_mv | 50.2 | 38.3 | 53.7 | 34.6 |
| col_mem_top_v | 1.458 | 1.364 | 1.624 | 1.196 |
| mem_steps_mv | 61.7 | 47.4 | 65.8 | 42.9 |
| mem_top_v | 2.535 | 2.321 | 2.589 | 2.255 |
| min_step_mv | 48.15 | 37.01 | 51.31 | 33.12 |
| pulse_ns | 5.849 | 8.359 | 6.645 | 7.454 |
| resets | 16 | 16 | 16 | 16 |
| step_spread_pct | 3.958 | 3.122 | 4.436 | 3.906 |
| t15_us | 18.52 | 18.34 | 18.46 | 18.39 |
| t_d_ns | 63.97 | 53.77 | 55.29 | 62.05 |
| top_difference_mv | 4.441 | 5.466 | 7.339 | 4.055 |

## startup

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| i_bias_na | 456.93 | 772.15 | 620.45 | 568.27 |
| i_pixel_na | 391.6 | 662.38 | 545.97 | 470.2 |
| ia_final | 4.5693e-07 | 7.7215e-07 | 6.2045e-07 | 5.6827e-07 |
| ib_final | 4.5693e-07 | 7.7216e-07 | 6.2051e-07 | 5.6827e-07 |
| ipa_final | 3.916e-07 | 6.6238e-07 | 5.4597e-07 | 4.7021e-07 |
| kick_margin_v | 4.4409e-16 | 6e-06 | 1e-05 | 4.4409e-16 |
| pixel_release_us | 1.3392 | 1.1783 | 1.4144 | 1.0941 |
| ramp_us | 2.1475 | 1.8626 | 2.0957 | 1.9801 |
| release_us | 1.4679 | 1.2787 | 1.5046 | 1.2253 |
| settle_us | 2.1475 | 1.8626 | 2.0957 | 1.9801 |
| ta | 2.4679e-06 | 2.2787e-06 | 2.5046e-06 | 2.2253e-06 |
| tb | 2.1475e-06 | 1.8626e-06 | 2.0957e-06 | 1.9801e-06 |
| tp | 2.3392e-06 | 2.1783e-06 | 2.4144e-06 | 2.0941e-06 |
| vbn_comp_v | 0.72398 | 0.58433 | 0.56646 | 0.73701 |
| vbn_sink_v | 0.72398 | 0.58433 | 0.56646 | 0.73701 |
| vcomp | 0.72398 | 0.58433 | 0.56646 | 0.73701 |
| vkick | 3.63 | 2.97 | 3.63 | 2.97 |
| vsink | 0.72398 | 0.58433 | 0.56646 | 0.73701 |

## support_shifter

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| clamp_current_na | 2.8854e-05 | 0.093994 | 0.12267 | 1.7466e-05 |
| clamp_out_b_v | 3.63 | 2.97 | 3.63 | 2.97 |
| clamp_out_v | 1.2377e-11 | 1.114e-07 | 1.3229e-07 | 9.1081e-12 |
| delay_ns | 1.8002 | 1.7723 | 1.3845 | 1.9243 |
| i_float | 2.8838e-14 | 8.0865e-11 | 1.0829e-10 | 1.7464e-14 |
| i_high | 2.8854e-14 | 9.3994e-11 | 1.2267e-10 | 1.7466e-14 |
| t_fall | 1.8002e-09 | 1.7212e-09 | 1.3024e-09 | 1.9243e-09 |
| t_fall_b | 1.0292e-09 | 6.3826e-10 | 4.6911e-10 | 9.7197e-10 |
| t_rise | 9.4882e-10 | 6.7581e-10 | 5.2346e-10 | 8.846e-10 |
| t_rise_b | 1.7262e-09 | 1.7723e-09 | 1.3845e-09 | 1.8465e-09 |
| v_outf | 1.2377e-11 | 1.114e-07 | 1.3229e-07 | 9.1075e-12 |
| v_outf_b | 3.63 | 2.97 | 3.63 | 2.97 |
| v_outh | 1.2377e-11 | 1.114e-07 | 1.3229e-07 | 9.1081e-12 |
| v_outh_b | 3.63 | 2.97 | 3.63 | 2.97 |

## support_sink

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| col_mem_settle_mv | 0.0002 | 0.003 | 0 | 0.0023 |
| col_mem_step_v | 0.35551 | 0.3706 | 0.36652 | 0.35537 |
| col_pd_settle_mv | 0.723 | 1.038 | 0.963 | 0.91 |
| col_pd_step_v | -0.667 | -0.66338 | -0.67246 | -0.65466 |
| i03 | -5.6027e-06 | -8.0627e-06 | -6.358e-06 | -7.1869e-06 |
| i1 | -6.5675e-06 | -9.0217e-06 | -7.1349e-06 | -8.3787e-06 |
| i2 | -7.7233e-06 | -1.0056e-05 | -8.0049e-06 | -9.754e-06 |
| i25 | -8.3094e-06 | -1.0563e-05 | -8.4374e-06 | -1.044e-05 |
| i_off_na | 0.0044653 | 0.030926 | 0.029295 | 0.007005 |
| i_sink_03_ua | 5.6027 | 8.0627 | 6.358 | 7.187 |
| i_sink_25_ua | 8.3094 | 10.563 | 8.4374 | 10.44 |
| i_sink_2_ua | 7.7233 | 10.056 | 8.0049 | 9.754 |
| i_sink_ua | 6.5675 | 9.0217 | 7.1349 | 8.3787 |
| ioff | -4.4653e-12 | -3.0926e-11 | -2.9295e-11 | -7.005e-12 |
| low_ratio | 0.8531 | 0.8937 | 0.89111 | 0.85777 |
| mem_first | 0.64353 | 0.71557 | 0.75081 | 0.61556 |
| mem_late | 0.99903 | 1.0862 | 1.1173 | 0.97093 |
| mem_sample | 0.99903 | 1.0862 | 1.1173 | 0.97093 |
| pd_first | 2.4083 | 1.9222 | 2.5341 | 1.803 |
| pd_late | 1.7413 | 1.2589 | 1.8616 | 1.1483 |
| pd_sample | 1.742 | 1.2599 | 1.8626 | 1.1493 |
| sink_before | 0.72398 | 0.58432 | 0.56646 | 0.73701 |
| sink_high | 0.73771 | 0.59127 | 0.57382 | 0.74541 |
| sink_kick_mv | 27.538 | 39.565 | 33.527 | 36.204 |
| sink_low | 0.69644 | 0.54476 | 0.53294 | 0.7008 |

## support_sleep

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| awake_vddh_na | 87.9213 | 119.647 | 250.594 | 53.8452 |
| awake_vddl_na | 80.9128 | 653.419 | 721.085 | 134.146 |
| en_loop_us | 20.0009 | 20.0012 | 20.0009 | 20.0011 |
| gated_max_v | 1.83243E-05 | 8.36611E-06 | 9.8446E-06 | 1.2334E-05 |
| good_fall_ratio | 0.740278 | 0.77735 | 0.787608 | 0.747471 |
| good_rise_ratio | 0.909287 | 0.904551 | 0.901907 | 0.909661 |
| ready_on_v | 1.08 | 1.08 | 1.32 | 1.08 |
| reset_n_awake_min_ratio | 0.990047 | 0.986814 | 0.985185 | 0.989556 |
| reset_n_fall_ns | 5.46865 | 3.49709 | 2.57012 | 5.46876 |
| reset_n_rise_ns | 1025.82 | 763.496 | 531.63 | 1036.42 |
| sample_width_ns | 500.186 | 500.026 | 500.02 | 500.185 |
| sleep_vddh_na | 0.109235 | 0.908949 | 1.12233 | 0.0961725 |
| sleep_vddl_na | 0.0754339 | 0.283339 | 0.310696 | -0.00349932 |
| vddl_sw_min_ratio | 0.990692 | 0.984406 | 0.982877 | 0.988864 |
| vddl_sw_min_us | 30.6026 | 30.6019 | 30.1017 | 30.6025 |
| wake_h_fall_ns | 554.497 | 843.462 | 551.797 | 1221.83 |
| wake_h_no_vddl_v | 5.49502E-09 | 1.48674E-07 | 1.59573E-07 | 3.53239E-09 |
| wake_h_rise_ns | 4.33378 | 2.94314 | 2.26932 | 3.76775 |
