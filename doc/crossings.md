# Crossings of the specification's ranges

Each block's shortest bench, on the schematic, at the crossings of the ranges: ss at 3.63 V and
-20 C, ff at 2.97 V and 85 C (both with VDDL at 1.08 V), and the passives against the transistors
(res and cap wcs with ff, bcs with ss). Written by scripts/crossings_table.py from `make crossings` at commit d7f0e32.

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
| pulse_ns | 5.8496 | 8.3595 | 6.6448 | 7.4525 |
| pulses | 4 | 4 | 4 | 4 |
| pulses_per_trip | 1 | 1 | 1 | 1 |
| width_s | 5.8496e-09 | 8.3595e-09 | 6.6448e-09 | 7.4525e-09 |
| window_ns | 67.296 | 31.772 | 51.652 | 40.004 |
| window_s | 6.7297e-08 | 3.1772e-08 | 5.1652e-08 | 4.0004e-08 |

## block_reset_counter

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| end_s | 3.4694e-06 | 3.4438e-06 | 3.4583e-06 | 3.4543e-06 |
| mem_after_v | 1.7108 | 1.684 | 1.7186 | 1.6751 |
| mem_before_v | 1.6486 | 1.6362 | 1.6524 | 1.6318 |
| mem_step_mv | 62.216 | 47.738 | 66.243 | 43.214 |
| pd_end_v | 3.6288 | 2.969 | 3.6289 | 2.9689 |
| pd_held_v | 3.6295 | 2.9696 | 3.6296 | 2.9695 |
| shortfall_mv | 0.724 | 0.614 | 0.775 | 0.55 |
| start_s | 3.4636e-06 | 3.4354e-06 | 3.4516e-06 | 3.4469e-06 |
| window_end_s | 3.5309e-06 | 3.4672e-06 | 3.5032e-06 | 3.4868e-06 |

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
| col_mem_sample_v | 1.459 | 1.355 | 1.62 | 1.192 |
| col_mem_steps_mv | 51.2 | 39 | 54.7 | 35.2 |
| col_mem_top_v | 1.467 | 1.362 | 1.63 | 1.198 |
| mem_steps_mv | 61.7 | 47.4 | 65.8 | 42.9 |
| mem_top_v | 2.535 | 2.321 | 2.589 | 2.255 |
| min_step_mv | 49.03 | 37.77 | 52.19 | 33.83 |
| pulse_ns | 5.849 | 8.359 | 6.645 | 7.454 |
| resets | 16 | 16 | 16 | 16 |
| step_spread_pct | 3.96 | 2.881 | 4.617 | 3.558 |
| t15_us | 18.52 | 18.34 | 18.46 | 18.39 |
| t_d_ns | 63.97 | 53.77 | 55.3 | 62.05 |
| top_difference_mv | 8.179 | 6.423 | 9.83 | 5.444 |

## startup

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| i_bias_na | 457.14 | 772.15 | 620.45 | 568.27 |
| i_pixel_na | 378.02 | 662.38 | 545.97 | 470.2 |
| ia_final | 4.5714e-07 | 7.7215e-07 | 6.2045e-07 | 5.6827e-07 |
| ib_final | 4.5714e-07 | 7.7216e-07 | 6.2051e-07 | 5.6827e-07 |
| ipa_final | 3.7802e-07 | 6.6238e-07 | 5.4597e-07 | 4.702e-07 |
| kick_margin_v | 7e-06 | 6e-06 | 1e-05 | 4.4409e-16 |
| pixel_release_us | 1.6632 | 1.1608 | 1.3888 | 1.082 |
| ramp_us | 2.1341 | 1.8517 | 2.0825 | 1.9687 |
| release_us | 1.5522 | 1.2673 | 1.4916 | 1.2145 |
| settle_us | 2.1341 | 1.8517 | 2.0825 | 1.9687 |
| ta | 2.5522e-06 | 2.2673e-06 | 2.4916e-06 | 2.2145e-06 |
| tb | 2.1341e-06 | 1.8517e-06 | 2.0825e-06 | 1.9687e-06 |
| tp | 2.6632e-06 | 2.1608e-06 | 2.3888e-06 | 2.082e-06 |
| vbn_comp_v | 0.72397 | 0.58433 | 0.56646 | 0.73701 |
| vbn_sink_v | 0.72397 | 0.58433 | 0.56646 | 0.73701 |
| vcomp | 0.72397 | 0.58433 | 0.56646 | 0.73701 |
| vkick | 3.63 | 2.97 | 3.63 | 2.97 |
| vsink | 0.72397 | 0.58433 | 0.56646 | 0.73701 |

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
| col_mem_settle_mv | 0.678 | 0.785 | 0.002 | 0.0353 |
| col_mem_step_v | 0.33008 | 0.32893 | 0.33052 | 0.32861 |
| col_pd_settle_mv | 0.715 | 0.756 | 0.037 | 0.035 |
| col_pd_step_v | -0.66723 | -0.66307 | -0.67236 | -0.65463 |
| i03 | -5.6027e-06 | -8.0627e-06 | -6.358e-06 | -7.1869e-06 |
| i1 | -6.5675e-06 | -9.0217e-06 | -7.1349e-06 | -8.3787e-06 |
| i2 | -7.7233e-06 | -1.0056e-05 | -8.0049e-06 | -9.754e-06 |
| i25 | -8.3094e-06 | -1.0563e-05 | -8.4374e-06 | -1.044e-05 |
| i_off_na | 0.0044352 | 0.030921 | 0.02928 | 0.0069819 |
| i_sink_03_ua | 5.6027 | 8.0627 | 6.358 | 7.187 |
| i_sink_25_ua | 8.3094 | 10.563 | 8.4374 | 10.44 |
| i_sink_2_ua | 7.7233 | 10.056 | 8.0049 | 9.754 |
| i_sink_ua | 6.5675 | 9.0217 | 7.1349 | 8.3787 |
| ioff | -4.4352e-12 | -3.0921e-11 | -2.928e-11 | -6.9819e-12 |
| low_ratio | 0.8531 | 0.8937 | 0.89111 | 0.85777 |
| mem_first | 0.67111 | 0.75026 | 0.78311 | 0.6448 |
| mem_late | 1.0012 | 1.0792 | 1.1136 | 0.97341 |
| mem_sample | 1.0005 | 1.08 | 1.1136 | 0.97345 |
| pd_first | 2.408 | 1.9221 | 2.5338 | 1.8029 |
| pd_late | 1.7408 | 1.259 | 1.8614 | 1.1482 |
| pd_sample | 1.74 | 1.2598 | 1.8614 | 1.1483 |
| sink_before | 0.72398 | 0.58432 | 0.56646 | 0.73701 |
| sink_high | 0.73308 | 0.59226 | 0.57337 | 0.74705 |
| sink_kick_mv | 9.1046 | 15.123 | 11.612 | 10.046 |
| sink_low | 0.71759 | 0.5692 | 0.55485 | 0.72826 |

## support_sleep

| Figure | ss_high_cold | ff_low_hot | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|
| awake_vddh_na | 87.9213 |  | 250.594 | 53.8452 |
| awake_vddl_na | 80.9449 |  | 721.083 | 134.178 |
| en_loop_us | 20.0009 |  | 20.0009 | 20.0011 |
| gated_max_v | 1.83657E-05 |  | 9.81895E-06 | 1.23496E-05 |
| good_fall_ratio | 0.740264 |  | 0.787206 | 0.74746 |
| good_rise_ratio | 0.909146 |  | 0.901385 | 0.909529 |
| ready_on_v | 1.08 |  | 1.32 | 1.08 |
| reset_n_awake_min_ratio | 0.982644 |  | 0.970412 | 0.980219 |
| reset_n_fall_ns | 5.47044 |  | 2.57042 | 5.4704 |
| reset_n_rise_ns | 1321.59 |  | 534.552 | 1285.73 |
| sample_width_ns | 500.179 |  | 500.014 | 500.176 |
| sleep_vddh_na | 0.109668 |  | 1.36662 | 0.0965564 |
| sleep_vddl_na | 0.0761443 |  | 0.550189 | -0.00272708 |
| vddl_sw_min_ratio | 0.978421 |  | 0.961496 | 0.974406 |
| vddl_sw_min_us | 31.1021 |  | 30.1016 | 31.1021 |
| wake_h_fall_ns | 554.495 |  | 551.798 | 1221.84 |
| wake_h_no_vddl_v | 5.47321E-09 |  | 1.16781E-07 | 6.16168E-09 |
| wake_h_rise_ns | 4.34326 |  | 2.26952 | 3.7783 |
- ff_low_hot: run gave no figures: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1.25e-20: trouble with node "xdut.good_b", run simulation(s) aborted and 1 more; see build/crossings/spec/support_sleep/ff_low_hot/run.log
