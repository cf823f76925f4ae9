# Faults caught

Each fault is a damaged copy made at test time from the clean source; it counts as caught
only when the named check fails on it with its own failure line (tests/lib.sh: expect_caught).
Produced by `make reports/faults.md` (checks/faults_report.sh) from build/tests/results.txt,
the results of `make check` of 2026-12-17 14:38 UTC (1109 passed, 0 failed).

| template | cell | fault | check | caught | time (s) | last line of the job log |
|---|---|---|---|---|---|---|
| ds272 | (all) | cut | lvs | yes | 4.2 | caught: cut by LVS |
| ds272 | (all) | drt_early | route | yes | 26.1 | caught: router stopped after iteration 0, by the route gate |
| ds272 | (all) | no_taps | drc_magic | yes | 6.0 | caught: no_taps by Magic DRC |
| ds272 | (all) | shift | drc_klayout | yes | 11.1 | caught: shift by KLayout DRC |
| ds272 | (all) | shift | drc_magic | yes | 6.2 | caught: shift by Magic DRC |
| ds272 | (all) | shift | lvs | yes | 5.1 | caught: shift by LVS |
| ds272 | (all) | swap | lvs | yes | 3.7 | caught: swap by LVS |
| ds272 | (all) | vddl_off | lvs | yes | 4.2 | caught: vddl_off by LVS |
| ds333 | (all) | cut | lvs | yes | 3.6 | caught: cut by LVS |
| ds333 | (all) | drt_early | route | yes | 16.1 | caught: router stopped after iteration 0, by the route gate |
| ds333 | (all) | no_taps | drc_magic | yes | 4.7 | caught: no_taps by Magic DRC |
| ds333 | (all) | shift | drc_klayout | yes | 9.6 | caught: shift by KLayout DRC |
| ds333 | (all) | shift | drc_magic | yes | 4.6 | caught: shift by Magic DRC |
| ds333 | (all) | shift | lvs | yes | 3.3 | caught: shift by LVS |
| ds333 | (all) | swap | lvs | yes | 2.6 | caught: swap by LVS |
| ds333 | (all) | vddl_off | lvs | yes | 2.5 | caught: vddl_off by LVS |
| ds272 | (all) | drop_fill | block_cells | yes | 0.8 | caught: drop_fill by the block-cells check |
| ds272 | (all) | drop_master | block_cells | yes | 0.4 | caught: drop_master by the block-cells check |
| ds272 | (all) | free_fs | orient | yes | 0.4 | caught: free_fs by the orientation check |
| ds272 | (all) | fs_row | orient | yes | 0.4 | caught: fs_row by the orientation check |
| ds272 | (all) | garbled | block_cells | yes | 2.3 | caught: unplaced by the block-cells check |
| ds272 | (all) | garbled | kit_neighbours | yes | 1.4 | caught: unplaced by the kit-neighbours count |
| ds272 | (all) | garbled | orient | yes | 1.4 | caught: unplaced by the orientation check |
| ds272 | (all) | garbled | stacking | yes | 2.2 | caught: unplaced by the stacking check |
| ds272 | (all) | lo_on_vpwr | lvs | yes | 3.7 | caught: lo_on_vpwr by LVS |
| ds272 | (all) | turn_fs | orient | yes | 0.4 | caught: turn_fs by the orientation check |
| ds272 | (all) | turn_fs | stacking | yes | 0.6 | caught: turn_fs by the stacking check |
| ds272 | (all) | unshift | domain_cross | yes | 0.5 | caught: unshift by the domain-crossing check |
| ds333 | (all) | drop_fill | block_cells | yes | 0.7 | caught: drop_fill by the block-cells check |
| ds333 | (all) | drop_master | block_cells | yes | 0.6 | caught: drop_master by the block-cells check |
| ds333 | (all) | free_fs | orient | yes | 0.4 | caught: free_fs by the orientation check |
| ds333 | (all) | fs_row | orient | yes | 0.4 | caught: fs_row by the orientation check |
| ds333 | (all) | lo_on_vpwr | lvs | yes | 3.8 | caught: lo_on_vpwr by LVS |
| ds333 | (all) | turn_fs | orient | yes | 0.5 | caught: turn_fs by the orientation check |
| ds333 | (all) | turn_fs | stacking | yes | 0.6 | caught: turn_fs by the stacking check |
| ds333 | (all) | unshift | domain_cross | yes | 0.5 | caught: unshift by the domain-crossing check |
| ds272 | buf_1 | implant_cut | block.kit.ds272 | yes | 20.1 | caught: implant_cut of buf_1 in the kit-mixed gcd by its sign-off |
| ds272 | buf_1 | no_vt_band | block.kit.ds272 | yes | 19.9 | caught: no_vt_band of buf_1 in the kit-mixed gcd by its sign-off |
| ds272 | (all) | pin_purpose_only | block.kit.ds272 | yes | 6.0 | caught: I/O pins without drawn metal |
| ds333 | buf_1 | implant_cut | block.kit.ds333 | yes | 19.7 | caught: implant_cut of buf_1 in the kit-mixed gcd by its sign-off |
| ds333 | (all) | pin_purpose_only | block.kit.ds333 | yes | 5.4 | caught: I/O pins without drawn metal |
| ds272 | dfrtp_1 | cut_reset_stage | sim_tt | yes | 2.2 | caught: desc_cut_reset_stage by simulation |
| ds272 | dfrtp_1 | cut_stage_clock | sim_tt | yes | 1.9 | caught: desc_cut_stage_clock by simulation |
| ds272 | dfrtp_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds272 | dfxtp_1 | cut_stage_clock | sim_tt | yes | 1.6 | caught: desc_cut_stage_clock by simulation |
| ds272 | dfxtp_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds272 | dfxtp_tspc_1 | cut_stage_clock | sim_tt | yes | 1.4 | caught: desc_cut_stage_clock by simulation |
| ds272 | dfxtp_tspc_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds272 | dfxtp_tspc_2 | cut_stage_clock | sim_tt | yes | 1.5 | caught: desc_cut_stage_clock by simulation |
| ds272 | dfxtp_tspc_2 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds272 | a22oi_1 | a22oi_1_swap_a1_b1 | sim_tt | yes | 2.3 | caught: desc_swap_a1_b1 by simulation |
| ds272 | a22oi_1 | a22oi_1_swap_a1_b1_schematic | lvs | yes | 0.1 | caught: A1/B1 swapped in the schematic by LVS |
| ds272 | ls_conv_lh_1 | below_vddl_min | hold | yes | 1.2 | caught: ls_conv_lh_1 hold at 0.40 V |
| ds272 | ls_vbuf_lh_1 | below_vddl_min | sim_ss_cold | yes | 0.3 | caught: ls_vbuf_lh_1 at 0.70 V, ss -40 C |
| ds272 | conb_1 | conb_1_HI_x1.05 | dc_tie | yes | 0.4 | caught: conb_1 tie HI at 1.05 x the limit by the DC test |
| ds272 | conb_1 | conb_1_LO_x1.05 | dc_tie | yes | 0.4 | caught: conb_1 tie LO at 1.05 x the limit by the DC test |
| ds272 | conb_1 | conb_1_l_x1.013 | lvs | yes | 0.1 | caught: conb_1 schematic scale XR0 l 1.013 by LVS |
| ds272 | conb_1 | conb_1_ports_HI_LO_swapped | lvs | yes | 0.1 | caught: conb_1 schematic ports HI LO by LVS |
| ds272 | ls_vbuf_lh_1 | cut_pass | lvs | yes | 1.4 | caught: desc_cut_pass by LVS |
| ds272 | ls_vbuf_lh_1 | cut_pass | sim_tt | yes | 1.6 | caught: desc_cut_pass by simulation |
| ds272 | buf_1 | cut_strap | lvs | yes | 1.2 | caught: cut_strap by LVS |
| ds272 | buf_1 | cut_strap | sim_tt | yes | 1.4 | caught: cut_strap by simulation |
| ds272 | dfrtp_1 | dfrtp_1_ports_D_RESET_B_swapped | lvs | yes | 0.1 | caught: dfrtp_1 schematic ports D RESET_B by LVS |
| ds272 | fill_1 | fill_1_leak_x1.05 | dc_rails | yes | 0.3 | caught: fill_1 rails at 1.05 x the limit by the DC test |
| ds272 | (all) | flavour_standard | lvs | yes | 9.0 | caught: standard PMOS in the schematic of an lvt layout |
| ds272 | (all) | flop_without_clear | synth_gcd_async | yes | 0.8 | caught: flip-flops without their clear in the Liberty |
| ds272 | (all) | flop_without_next_state | synth_gcd | yes | 0.8 | caught: flip-flop without next_state in the Liberty |
| ds272 | (all) | implant_cut | kit_abut | yes | 7.0 | caught: implant_cut of inv_1 among the kit's cells by the kit's deck |
| ds272 | inv_1 | inv_1_Y_high_x0.89 | sim_tt | yes | 1.2 | caught: inv_1 Y's high level at 0.89 x VPWR by the model check |
| ds272 | inv_1 | inv_1_Y_low_x0.11 | sim_tt | yes | 1.1 | caught: inv_1 Y's low level at 0.11 x VPWR by the model check |
| ds272 | inv_4 | inv_4_w_x1.015 | lvs | yes | 0.1 | caught: inv_4 schematic scale XMN2 w 1.015 by LVS |
| ds272 | (all) | kit_cells_in_lib | synth_gcd | yes | 0.9 | caught: kit cells in the Liberty |
| ds272 | (all) | lef_antenna_gate_x2 | lef_fault.sh | yes | 0.2 | caught: ANTENNAGATEAREA of */* x2 |
| ds272 | (all) | lef_antennadiffarea_x0.98 | lef_fault.sh | yes | 0.2 | caught: ANTENNADIFFAREA of */* x0.98 |
| ds272 | (all) | lef_antennadiffarea_x1.02 | lef_fault.sh | yes | 0.2 | caught: ANTENNADIFFAREA of */* x1.02 |
| ds272 | (all) | lef_antennagatearea_x0.98 | lef_fault.sh | yes | 0.2 | caught: ANTENNAGATEAREA of */* x0.98 |
| ds272 | (all) | lef_antennagatearea_x1.02 | lef_fault.sh | yes | 0.2 | caught: ANTENNAGATEAREA of */* x1.02 |
| ds272 | (all) | lef_bad_layer | lef_fault.sh | yes | 0.3 | caught: undefined layer |
| ds272 | (all) | lef_cut_dropped | lef_fault.sh | yes | 0.9 | caught: inv_1 mcon OBS dropped |
| ds272 | (all) | lef_kit_site | lef_fault.sh | yes | 0.1 | caught: own site declared |
| ds272 | (all) | lef_obs_off | lef_fault.sh | yes | 0.9 | caught: OBS off the layout |
| ds272 | (all) | lef_one_byte | lef_fault.sh | yes | 0.1 | caught: one RECT changed |
| ds272 | (all) | lef_pin_cut | lef_fault.sh | yes | 0.9 | caught: inv_1 Y RECT dropped |
| ds272 | (all) | lef_pin_moved | lef_fault.sh | yes | 1.0 | caught: inv_1 pin A moved |
| ds272 | dfrtp_1 | lef_pins_swapped | port_order | yes | 0.1 | caught: dfrtp_1 LEF with CLK and D swapped |
| ds272 | (all) | lef_short_vddl | lef_fault.sh | yes | 0.1 | caught: VDDL shorted to VPWR |
| ds272 | (all) | lef_site_size | lef_fault.sh | yes | 0.3 | caught: site size |
| ds272 | (all) | lef_tap_merged | lef_fault.sh | yes | 0.4 | caught: Magic's tap LEF |
| ds272 | inv_1 | li_spacing | drc_klayout | yes | 8.1 | caught: li_spacing by klayout DRC |
| ds272 | inv_1 | li_spacing | drc_magic | yes | 2.9 | caught: li_spacing by magic DRC |
| ds272 | (all) | long_tie | dc_tie | yes | 0.1 | caught: LO tie 10x longer by the DC test |
| ds272 | ls_conv_lh_1 | ls_conv_lh_1_ports_VDDL_VPWR_swapped | lvs | yes | 0.1 | caught: ls_conv_lh_1 schematic ports VDDL VPWR by LVS |
| ds272 | inv_1 | met1_over_pin | pin_access_drt | yes | 1.6 | caught: met1_over_pin by drt pin access |
| ds272 | nand2_1 | model_ports_swapped | port_order | yes | 0.1 | caught: nand2_1 model with A and B swapped |
| ds272 | nand2_1 | nand2_1_l_x0.987 | lvs | yes | 0.1 | caught: nand2_1 schematic scale XMPA l 0.987 by LVS |
| ds272 | nand2_1 | nand2_1_l_x1.013 | lvs | yes | 0.1 | caught: nand2_1 schematic scale XMPA l 1.013 by LVS |
| ds272 | nand2_1 | nand2_1_ports_A_B_swapped | lvs | yes | 0.1 | caught: nand2_1 schematic ports A B by LVS |
| ds272 | nand2_1 | nand2_1_w_x0.985 | lvs | yes | 0.1 | caught: nand2_1 schematic scale XMNA w 0.985 by LVS |
| ds272 | nand2_1 | nand2_1_w_x1.015 | lvs | yes | 0.1 | caught: nand2_1 schematic scale XMNA w 1.015 by LVS |
| ds272 | inv_1 | no_gate_contact | lvs | yes | 1.3 | caught: no_gate_contact by LVS |
| ds272 | tap_1 | no_ntap | lvs | yes | 1.3 | caught: no_ntap by LVS |
| ds272 | conb_1 | no_tie_contact | dc_tie | yes | 1.3 | caught: no_tie_contact by dc_test.tcl |
| ds272 | conb_1 | no_tie_contact | lvs | yes | 1.4 | caught: no_tie_contact by LVS |
| ds272 | (all) | no_vt_band | kit_abut | yes | 6.2 | caught: no_vt_band of inv_1 among the kit's cells by the kit's deck |
| ds272 | inv_1 | pin_hits_1 | pin_access | yes | 0.9 | caught: inv_1 Y with 1 hit points |
| ds272 | inv_1 | pin_off_track | pin_access | yes | 1.0 | caught: pin_off_track by pin access |
| ds272 | fill_1 | rail_short | dc_rails | yes | 1.3 | caught: rail_short by dc_test.tcl |
| ds272 | fill_1 | rail_short | no_devices | yes | 1.2 | caught: rail_short by no_devices.tcl |
| ds272 | mux2_1 | swap_a0_a1 | sim_tt | yes | 1.8 | caught: desc_swap_a0_a1 by simulation |
| ds272 | mux2_1 | swap_a0_a1_schematic | lvs | yes | 0.1 | caught: A0/A1 swapped in the schematic by LVS |
| ds272 | a21oi_1 | swap_a1_b1 | sim_tt | yes | 1.5 | caught: desc_swap_a1_b1 by simulation |
| ds272 | a21oi_1 | swap_a1_b1_schematic | lvs | yes | 0.1 | caught: A1/B1 swapped in the schematic by LVS |
| ds272 | ls_conv_lh_1 | swap_in_inb | lvs | yes | 1.3 | caught: desc_swap_in_inb by LVS |
| ds272 | ls_conv_lh_1 | swap_in_inb | sim_tt | yes | 1.6 | caught: desc_swap_in_inb by simulation |
| ds272 | ls_conv_lh_1 | swap_in_inb_schematic | lvs | yes | 0.1 | caught: A/INB swapped in the schematic by LVS |
| ds272 | inv_1 | swapped_schematic | lvs | yes | 0.1 | caught: A/Y swapped in the schematic by LVS |
| ds272 | tap_1 | tap_1_leak_x1.05 | dc_rails | yes | 0.3 | caught: tap_1 rails at 1.05 x the limit by the DC test |
| ds272 | plat_1 | cut_stage_clock | sim_tt | yes | 1.8 | caught: desc_cut_stage_clock by simulation |
| ds272 | plat_1 | no_keeper | limits | yes | 0.6 | caught: plat_1 without its keeper's hold by the low-frequency bench |
| ds272 | plat_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds272 | plat_2 | cut_stage_clock | sim_tt | yes | 1.8 | caught: desc_cut_stage_clock by simulation |
| ds272 | plat_2 | no_keeper | limits | yes | 0.8 | caught: plat_2 without its keeper's hold by the low-frequency bench |
| ds272 | plat_2 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds272 | pulsegen_1 | cut_stage_clock | limits | yes | 32.2 | caught: desc_cut_stage_clock by the stated limits |
| ds272 | pulsegen_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: CLK/P swapped in the schematic by LVS |
| ds272 | aligned | ndev_low | drc_klayout | yes | 8.3 | caught: inv_1 ndev_low in rows_aligned by klayout DRC |
| ds272 | aligned | ndev_low | drc_magic | yes | 3.9 | caught: inv_1 ndev_low in rows_aligned by magic DRC |
| ds272 | (all) | listed_clean | drc_magic | yes | 2.1 | caught: c-01 list damaged (listed_clean) by the magic judge |
| ds272 | inv_1 | ndev_low | drc_klayout | yes | 6.5 | caught: inv_1 ndev_low in case c-01 by klayout DRC |
| ds272 | inv_1 | ndev_low | drc_magic | yes | 2.4 | caught: inv_1 ndev_low in case c-01 by magic DRC |
| ds272 | (all) | no_command | drc_magic | yes | 0.1 | caught: c-01 list damaged (no_command) by the magic judge |
| ds272 | (all) | row_gone | drc_magic | yes | 0.1 | caught: c-01 list damaged (row_gone) by the magic judge |
| ds272 | (all) | stale | drc_magic | yes | 0.1 | caught: c-01 list damaged (stale) by the magic judge |
| ds272 | (all) | unlisted | drc_magic | yes | 0.1 | caught: c-01 list damaged (unlisted) by the magic judge |
| ds272 | fx | ndev_low | drc_klayout | yes | 10.3 | caught: inv_1 ndev_low in rows_fx by klayout DRC |
| ds272 | fx | ndev_low | drc_magic | yes | 6.5 | caught: inv_1 ndev_low in rows_fx by magic DRC |
| ds272 | kit | hvtp_short | drc_klayout | yes | 37.9 | caught: inv_1 hvtp_short in rows_kit by klayout DRC |
| ds272 | kit | island_low | drc_magic | yes | 43.5 | caught: ls_conv_lh_1 desc_island_low in rows_kit by magic DRC |
| ds272 | mixed | island_edge | drc_magic | yes | 3.8 | caught: ls_conv_lh_1 desc_island_edge in rows_mixed by magic DRC |
| ds272 | mixed | psdm_across | drc_klayout | yes | 8.9 | caught: ls_conv_lh_1 desc_psdm_across in rows_mixed by klayout DRC |
| ds272 | (all) | attributes | ds272.stacking | yes | 0.3 | caught: ds272 attributes |
| ds272 | (all) | misaligned_flip | ds272.stacking | yes | 0.2 | caught: ds272 misaligned_flip |
| ds272 | (all) | misaligned_shift | ds272.stacking | yes | 0.3 | caught: ds272 misaligned_shift |
| ds272 | (all) | placer_xy | ds272.stacking | yes | 0.9 | caught: ds272 bound cells claiming X symmetry, placed by OpenROAD |
| ds272 | (all) | stacked_n | ds272.stacking | yes | 0.3 | caught: ds272 stacked_n |
| ds272 | (all) | twin | ds272.stacking | yes | 0.3 | caught: ds272 twin |
| ds272 | (all) | vgnd | ds272.stacking | yes | 0.3 | caught: ds272 vgnd |
| ds333 | dfrtp_1 | cut_reset_stage | sim_tt | yes | 2.0 | caught: desc_cut_reset_stage by simulation |
| ds333 | dfrtp_1 | cut_stage_clock | sim_tt | yes | 2.1 | caught: desc_cut_stage_clock by simulation |
| ds333 | dfrtp_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds333 | dfxtp_1 | cut_stage_clock | sim_tt | yes | 1.6 | caught: desc_cut_stage_clock by simulation |
| ds333 | dfxtp_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds333 | dfxtp_tspc_1 | cut_stage_clock | sim_tt | yes | 1.3 | caught: desc_cut_stage_clock by simulation |
| ds333 | dfxtp_tspc_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds333 | dfxtp_tspc_2 | cut_stage_clock | sim_tt | yes | 1.6 | caught: desc_cut_stage_clock by simulation |
| ds333 | dfxtp_tspc_2 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds333 | a22oi_1 | a22oi_1_swap_a1_b1 | sim_tt | yes | 2.2 | caught: desc_swap_a1_b1 by simulation |
| ds333 | a22oi_1 | a22oi_1_swap_a1_b1_schematic | lvs | yes | 0.1 | caught: A1/B1 swapped in the schematic by LVS |
| ds333 | ls_conv_lh_1 | below_vddl_min | hold | yes | 0.9 | caught: ls_conv_lh_1 hold at 0.40 V |
| ds333 | ls_vbuf_lh_1 | below_vddl_min | sim_ss_cold | yes | 0.4 | caught: ls_vbuf_lh_1 at 0.70 V, ss -40 C |
| ds333 | conb_1 | conb_1_HI_x1.05 | dc_tie | yes | 0.4 | caught: conb_1 tie HI at 1.05 x the limit by the DC test |
| ds333 | conb_1 | conb_1_LO_x1.05 | dc_tie | yes | 0.4 | caught: conb_1 tie LO at 1.05 x the limit by the DC test |
| ds333 | conb_1 | conb_1_l_x1.013 | lvs | yes | 0.1 | caught: conb_1 schematic scale XR0 l 1.013 by LVS |
| ds333 | conb_1 | conb_1_ports_HI_LO_swapped | lvs | yes | 0.1 | caught: conb_1 schematic ports HI LO by LVS |
| ds333 | ls_vbuf_lh_1 | cut_pass | lvs | yes | 1.5 | caught: desc_cut_pass by LVS |
| ds333 | ls_vbuf_lh_1 | cut_pass | sim_tt | yes | 1.7 | caught: desc_cut_pass by simulation |
| ds333 | buf_1 | cut_strap | lvs | yes | 1.5 | caught: cut_strap by LVS |
| ds333 | buf_1 | cut_strap | sim_tt | yes | 1.4 | caught: cut_strap by simulation |
| ds333 | dfrtp_1 | dfrtp_1_ports_D_RESET_B_swapped | lvs | yes | 0.1 | caught: dfrtp_1 schematic ports D RESET_B by LVS |
| ds333 | fill_1 | fill_1_leak_x1.05 | dc_rails | yes | 0.4 | caught: fill_1 rails at 1.05 x the limit by the DC test |
| ds333 | (all) | flavour_standard | lvs | yes | 8.7 | caught: standard PMOS in the schematic of an lvt layout |
| ds333 | (all) | implant_cut | kit_abut | yes | 6.9 | caught: implant_cut of inv_1 among the kit's cells by the kit's deck |
| ds333 | inv_1 | inv_1_Y_high_x0.89 | sim_tt | yes | 1.3 | caught: inv_1 Y's high level at 0.89 x VPWR by the model check |
| ds333 | inv_1 | inv_1_Y_low_x0.11 | sim_tt | yes | 1.6 | caught: inv_1 Y's low level at 0.11 x VPWR by the model check |
| ds333 | inv_4 | inv_4_w_x1.015 | lvs | yes | 0.1 | caught: inv_4 schematic scale XMN2 w 1.015 by LVS |
| ds333 | (all) | lef_antenna_gate_x2 | lef_fault.sh | yes | 0.2 | caught: ANTENNAGATEAREA of */* x2 |
| ds333 | (all) | lef_antennadiffarea_x0.98 | lef_fault.sh | yes | 0.3 | caught: ANTENNADIFFAREA of */* x0.98 |
| ds333 | (all) | lef_antennadiffarea_x1.02 | lef_fault.sh | yes | 0.2 | caught: ANTENNADIFFAREA of */* x1.02 |
| ds333 | (all) | lef_antennagatearea_x0.98 | lef_fault.sh | yes | 0.2 | caught: ANTENNAGATEAREA of */* x0.98 |
| ds333 | (all) | lef_antennagatearea_x1.02 | lef_fault.sh | yes | 0.2 | caught: ANTENNAGATEAREA of */* x1.02 |
| ds333 | (all) | lef_bad_layer | lef_fault.sh | yes | 0.3 | caught: undefined layer |
| ds333 | (all) | lef_cut_dropped | lef_fault.sh | yes | 1.0 | caught: inv_1 mcon OBS dropped |
| ds333 | (all) | lef_kit_site | lef_fault.sh | yes | 0.3 | caught: kit site name |
| ds333 | (all) | lef_obs_off | lef_fault.sh | yes | 0.9 | caught: OBS off the layout |
| ds333 | (all) | lef_one_byte | lef_fault.sh | yes | 0.1 | caught: one RECT changed |
| ds333 | (all) | lef_pin_cut | lef_fault.sh | yes | 1.0 | caught: inv_1 Y RECT dropped |
| ds333 | (all) | lef_pin_moved | lef_fault.sh | yes | 0.8 | caught: inv_1 pin A moved |
| ds333 | (all) | lef_short_vddl | lef_fault.sh | yes | 0.1 | caught: VDDL shorted to VPWR |
| ds333 | (all) | lef_site_size | lef_fault.sh | yes | 0.3 | caught: site size |
| ds333 | (all) | lef_tap_merged | lef_fault.sh | yes | 0.5 | caught: Magic's tap LEF |
| ds333 | inv_1 | li_spacing | drc_klayout | yes | 6.7 | caught: li_spacing by klayout DRC |
| ds333 | inv_1 | li_spacing | drc_magic | yes | 2.8 | caught: li_spacing by magic DRC |
| ds333 | (all) | long_tie | dc_tie | yes | 0.1 | caught: LO tie 10x longer by the DC test |
| ds333 | ls_conv_lh_1 | ls_conv_lh_1_ports_VDDL_VPWR_swapped | lvs | yes | 0.1 | caught: ls_conv_lh_1 schematic ports VDDL VPWR by LVS |
| ds333 | inv_1 | met1_over_pin | pin_access_drt | yes | 2.1 | caught: met1_over_pin by drt pin access |
| ds333 | nand2_1 | nand2_1_l_x0.987 | lvs | yes | 0.2 | caught: nand2_1 schematic scale XMPA l 0.987 by LVS |
| ds333 | nand2_1 | nand2_1_l_x1.013 | lvs | yes | 0.1 | caught: nand2_1 schematic scale XMPA l 1.013 by LVS |
| ds333 | nand2_1 | nand2_1_ports_A_B_swapped | lvs | yes | 0.1 | caught: nand2_1 schematic ports A B by LVS |
| ds333 | nand2_1 | nand2_1_w_x0.985 | lvs | yes | 0.1 | caught: nand2_1 schematic scale XMNA w 0.985 by LVS |
| ds333 | nand2_1 | nand2_1_w_x1.015 | lvs | yes | 0.1 | caught: nand2_1 schematic scale XMNA w 1.015 by LVS |
| ds333 | inv_1 | no_gate_contact | lvs | yes | 1.2 | caught: no_gate_contact by LVS |
| ds333 | tap_1 | no_ntap | lvs | yes | 1.1 | caught: no_ntap by LVS |
| ds333 | conb_1 | no_tie_contact | dc_tie | yes | 1.5 | caught: no_tie_contact by dc_test.tcl |
| ds333 | conb_1 | no_tie_contact | lvs | yes | 1.3 | caught: no_tie_contact by LVS |
| ds333 | inv_1 | pin_hits_1 | pin_access | yes | 0.7 | caught: inv_1 Y with 1 hit points |
| ds333 | inv_1 | pin_off_track | pin_access | yes | 0.9 | caught: pin_off_track by pin access |
| ds333 | fill_1 | rail_short | dc_rails | yes | 1.3 | caught: rail_short by dc_test.tcl |
| ds333 | fill_1 | rail_short | no_devices | yes | 1.2 | caught: rail_short by no_devices.tcl |
| ds333 | mux2_1 | swap_a0_a1 | sim_tt | yes | 1.3 | caught: desc_swap_a0_a1 by simulation |
| ds333 | mux2_1 | swap_a0_a1_schematic | lvs | yes | 0.1 | caught: A0/A1 swapped in the schematic by LVS |
| ds333 | a21oi_1 | swap_a1_b1 | sim_tt | yes | 1.5 | caught: desc_swap_a1_b1 by simulation |
| ds333 | a21oi_1 | swap_a1_b1_schematic | lvs | yes | 0.1 | caught: A1/B1 swapped in the schematic by LVS |
| ds333 | ls_conv_lh_1 | swap_in_inb | lvs | yes | 1.3 | caught: desc_swap_in_inb by LVS |
| ds333 | ls_conv_lh_1 | swap_in_inb | sim_tt | yes | 1.4 | caught: desc_swap_in_inb by simulation |
| ds333 | ls_conv_lh_1 | swap_in_inb_schematic | lvs | yes | 0.1 | caught: A/INB swapped in the schematic by LVS |
| ds333 | inv_1 | swapped_schematic | lvs | yes | 0.1 | caught: A/Y swapped in the schematic by LVS |
| ds333 | tap_1 | tap_1_leak_x1.05 | dc_rails | yes | 0.3 | caught: tap_1 rails at 1.05 x the limit by the DC test |
| ds333 | plat_1 | cut_stage_clock | sim_tt | yes | 1.7 | caught: desc_cut_stage_clock by simulation |
| ds333 | plat_1 | no_keeper | limits | yes | 0.6 | caught: plat_1 without its keeper's hold by the low-frequency bench |
| ds333 | plat_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds333 | plat_2 | cut_stage_clock | sim_tt | yes | 1.8 | caught: desc_cut_stage_clock by simulation |
| ds333 | plat_2 | no_keeper | limits | yes | 1.0 | caught: plat_2 without its keeper's hold by the low-frequency bench |
| ds333 | plat_2 | swap_data_out_schematic | lvs | yes | 0.1 | caught: D/Q swapped in the schematic by LVS |
| ds333 | pulsegen_1 | cut_stage_clock | limits | yes | 39.8 | caught: desc_cut_stage_clock by the stated limits |
| ds333 | pulsegen_1 | swap_data_out_schematic | lvs | yes | 0.1 | caught: CLK/P swapped in the schematic by LVS |
| ds333 | aligned | ndev_low | drc_klayout | yes | 7.7 | caught: inv_1 ndev_low in rows_aligned by klayout DRC |
| ds333 | aligned | ndev_low | drc_magic | yes | 4.5 | caught: inv_1 ndev_low in rows_aligned by magic DRC |
| ds333 | inv_1 | ndev_low | drc_klayout | yes | 6.3 | caught: inv_1 ndev_low in case c-01 by klayout DRC |
| ds333 | inv_1 | ndev_low | drc_magic | yes | 1.9 | caught: inv_1 ndev_low in case c-01 by magic DRC |
| ds333 | fx | ndev_low | drc_klayout | yes | 8.7 | caught: inv_1 ndev_low in rows_fx by klayout DRC |
| ds333 | fx | ndev_low | drc_magic | yes | 6.3 | caught: inv_1 ndev_low in rows_fx by magic DRC |
| ds333 | kit | island_low | drc_klayout | yes | 30.5 | caught: ls_conv_lvt_lh_1 desc_island_low in rows_kit by klayout DRC |
| ds333 | kit | island_low | drc_magic | yes | 38.2 | caught: ls_conv_lh_1 desc_island_low in rows_kit by magic DRC |
| ds333 | mixed | island_edge | drc_magic | yes | 4.0 | caught: ls_conv_lh_1 desc_island_edge in rows_mixed by magic DRC |
| ds333 | mixed | psdm_across | drc_klayout | yes | 8.0 | caught: ls_dcl_lh_1 desc_psdm_across in rows_mixed by klayout DRC |
| ds333 | (all) | attributes | ds333.stacking | yes | 0.2 | caught: ds333 attributes |
| ds333 | (all) | misaligned_flip | ds333.stacking | yes | 0.3 | caught: ds333 misaligned_flip |
| ds333 | (all) | misaligned_shift | ds333.stacking | yes | 0.2 | caught: ds333 misaligned_shift |
| ds333 | (all) | placer_xy | ds333.stacking | yes | 0.9 | caught: ds333 bound cells claiming X symmetry, placed by OpenROAD |
| ds333 | (all) | stacked_n | ds333.stacking | yes | 0.2 | caught: ds333 stacked_n |
| ds333 | (all) | twin | ds333.stacking | yes | 0.3 | caught: ds333 twin |
| ds333 | (all) | vgnd | ds333.stacking | yes | 0.3 | caught: ds333 vgnd |
| - | (all) | bad_template | sta | yes | 0.4 | caught: unknown table template by sta |
| - | nand3_1 | c02a_arc_from_B_halved | resim | yes | 0.9 | caught: c02a_arc_from_B_halved: nand3_1 Y cell_rise,cell_fall 0.5 related_pin=B |
| - | dfxtp_1 | c02b_setup_hold_swapped | resim | yes | 11.7 | caught: c02b_setup_hold_swapped: dfxtp_1 D setup_rising hold_rising |
| - | nand2_1 | c02c_pin_cap_doubled | resim | yes | 0.6 | caught: c02c_pin_cap_doubled: nand2_1 A,B capacitance,rise_capacitance,fall_capacitance 2 |
| - | nand2_1 | c02d_leakage_x10 | resim | yes | 0.6 | caught: c02d_leakage_x10: nand2_1 - leakage_power,cell_leakage_power 10 |
| - | inv_1 | c02e_timing_x0.88 | resim | yes | 0.5 | caught: c02e_timing_x0.88: inv_1 Y cell_rise,cell_fall,rise_transition,fall_transition 0.88 |
| - | inv_1 | c02e_timing_x1.12 | resim | yes | 0.7 | caught: c02e_timing_x1.12: inv_1 Y cell_rise,cell_fall,rise_transition,fall_transition 1.12 |
| - | inv_1 | c03a_min_for_max | resim | yes | 0.6 | caught: c03a_min_for_max: inv_1 Y |
| - | inv_1 | c03a_min_for_max | sanity | yes | 0.4 | caught: c03a: inv_1 Y max_transition min for max by sanity |
| - | inv_1 | c03a_min_for_max | sta | yes | 0.4 | caught: c03a: inv_1 Y max_transition min for max by sta |
| - | inv_1 | c03b_max_capacitance_x2 | resim | yes | 0.5 | caught: c03b_max_capacitance_x2: inv_1 Y max_capacitance 2 |
| - | inv_1 | c03b_max_capacitance_x2 | sanity | yes | 0.3 | caught: c03b: inv_1 Y max_capacitance x2 by sanity |
| ds272 | dfxtp_1 | c05_default_gmin.dfxtp_1.tt | resim | yes | 3.2 | caught: dfxtp_1 tt leakage at gmin 1e-12 by resim |
| ds272 | inv_1 | c05_default_gmin.inv_1.ff | resim | yes | 0.7 | caught: inv_1 ff leakage at gmin 1e-12 by resim |
| ds272 | inv_1 | c05_default_gmin.inv_1.tt | resim | yes | 0.6 | caught: inv_1 tt leakage at gmin 1e-12 by resim |
| - | (all) | c05_unconverged | resim | yes | 0.5 | caught: the re-simulation at gmin 1e-12, not converged |
| - | inv_1 | cap_x0.87 | resim | yes | 0.6 | caught: cap_x0.87: inv_1 A capacitance,rise_capacitance,fall_capacitance 0.87 |
| - | inv_1 | cap_x1.14 | resim | yes | 0.7 | caught: cap_x1.14: inv_1 A capacitance,rise_capacitance,fall_capacitance 1.14 |
| - | nand2_1 | edge_swapped | resim | yes | 0.8 | caught: edge_swapped: nand2_1 Y cell_rise cell_fall related_pin=A |
| - | (all) | greatest_last | unit | yes | 0.1 | caught: lc::greatest returning the last value |
| - | (all) | greatest_min_for_max | unit | yes | 0.0 | caught: lc::greatest returning the least |
| - | dfrtp_1 | halved_clear | resim | yes | 17.8 | caught: the clear arc of dfrtp_1 halved by resim |
| - | buf_1 | halved_delay | resim | yes | 0.8 | caught: cell_rise of buf_1 halved by resim |
| - | dfxtp_1 | hold_shift-0.023 | resim | yes | 9.7 | caught: hold_shift-0.023: dfxtp_1 D rise_constraint -0.023 timing_type=hold_rising |
| - | dfxtp_1 | hold_shift0.023 | resim | yes | 10.8 | caught: hold_shift0.023: dfxtp_1 D rise_constraint 0.023 timing_type=hold_rising |
| - | nand2_1 | leakage_x0.87 | resim | yes | 0.6 | caught: leakage_x0.87: nand2_1 - leakage_power,cell_leakage_power 0.87 |
| - | nand2_1 | leakage_x1.14 | resim | yes | 0.6 | caught: leakage_x1.14: nand2_1 - leakage_power,cell_leakage_power 1.14 |
| - | (all) | limit_not_via_greatest | unit | yes | 0.1 | caught: a limit written without lc::greatest |
| - | dfrtp_1 | limits_dfrtp_1_ds272_tt_025C_1v80.max_capacitance_x2 | sanity | yes | 0.4 | caught: dfrtp_1 Q max_capacitance x2 (ds272 tt_025C_1v80) by sanity |
| - | dfrtp_1 | limits_dfrtp_1_ds272_tt_025C_1v80.min_for_max | resim | yes | 13.9 | caught: dfrtp_1 Q max_transition min for max (ds272 tt_025C_1v80) |
| - | dfrtp_1 | limits_dfrtp_1_ds272_tt_025C_1v80.min_for_max | sanity | yes | 0.4 | caught: dfrtp_1 Q max_transition min for max (ds272 tt_025C_1v80) by sanity |
| - | dfxtp_1 | limits_dfxtp_1_ds333_ss_100C_1v60.max_capacitance_x2 | resim | yes | 13.1 | caught: dfxtp_1 Q max_capacitance x2 (ds333 ss_100C_1v60) |
| - | dfxtp_1 | limits_dfxtp_1_ds333_ss_100C_1v60.max_capacitance_x2 | sanity | yes | 0.3 | caught: dfxtp_1 Q max_capacitance x2 (ds333 ss_100C_1v60) by sanity |
| - | dfxtp_1 | limits_dfxtp_1_ds333_ss_100C_1v60.min_for_max | sanity | yes | 0.4 | caught: dfxtp_1 Q max_transition min for max (ds333 ss_100C_1v60) by sanity |
| - | ls_conv_lh_1 | limits_ls_conv_lh_1_ds272_ss_100C_1v60.max_capacitance_x2 | resim | yes | 1.3 | caught: ls_conv_lh_1 X max_capacitance x2 (ds272 ss_100C_1v60) |
| - | ls_conv_lh_1 | limits_ls_conv_lh_1_ds272_ss_100C_1v60.max_capacitance_x2 | sanity | yes | 0.3 | caught: ls_conv_lh_1 X max_capacitance x2 (ds272 ss_100C_1v60) by sanity |
| - | ls_conv_lh_1 | limits_ls_conv_lh_1_ds272_ss_100C_1v60.min_for_max | resim | yes | 1.2 | caught: ls_conv_lh_1 X max_transition min for max (ds272 ss_100C_1v60) |
| - | ls_conv_lh_1 | limits_ls_conv_lh_1_ds272_ss_100C_1v60.min_for_max | sanity | yes | 0.5 | caught: ls_conv_lh_1 X max_transition min for max (ds272 ss_100C_1v60) by sanity |
| - | ls_vbuf_ntv_lh_1 | limits_ls_vbuf_ntv_lh_1_ds333_ss_100C_1v60_vddl0v60.max_capacitance_x2 | resim | yes | 4.1 | caught: ls_vbuf_ntv_lh_1 X max_capacitance x2 (ds333 ss_100C_1v60_vddl0v60) |
| - | ls_vbuf_ntv_lh_1 | limits_ls_vbuf_ntv_lh_1_ds333_ss_100C_1v60_vddl0v60.max_capacitance_x2 | sanity | yes | 0.1 | caught: ls_vbuf_ntv_lh_1 X max_capacitance x2 (ds333 ss_100C_1v60_vddl0v60) by sanity |
| - | ls_vbuf_ntv_lh_1 | limits_ls_vbuf_ntv_lh_1_ds333_ss_100C_1v60_vddl0v60.min_for_max | resim | yes | 5.3 | caught: ls_vbuf_ntv_lh_1 X max_transition min for max (ds333 ss_100C_1v60_vddl0v60) |
| - | ls_vbuf_ntv_lh_1 | limits_ls_vbuf_ntv_lh_1_ds333_ss_100C_1v60_vddl0v60.min_for_max | sanity | yes | 0.1 | caught: ls_vbuf_ntv_lh_1 X max_transition min for max (ds333 ss_100C_1v60_vddl0v60) by sanity |
| - | plat_1 | limits_plat_1_ds333_tt_025C_1v80.max_capacitance_x2 | resim | yes | 3.8 | caught: plat_1 Q max_capacitance x2 (ds333 tt_025C_1v80) |
| - | plat_1 | limits_plat_1_ds333_tt_025C_1v80.max_capacitance_x2 | sanity | yes | 0.4 | caught: plat_1 Q max_capacitance x2 (ds333 tt_025C_1v80) by sanity |
| - | plat_1 | limits_plat_1_ds333_tt_025C_1v80.min_for_max | resim | yes | 4.0 | caught: plat_1 Q max_transition min for max (ds333 tt_025C_1v80) |
| - | plat_1 | limits_plat_1_ds333_tt_025C_1v80.min_for_max | sanity | yes | 0.4 | caught: plat_1 Q max_transition min for max (ds333 tt_025C_1v80) by sanity |
| - | pulsegen_1 | limits_pulsegen_1_ds272_ff_n40C_1v95.max_capacitance_x2 | resim | yes | 2.6 | caught: pulsegen_1 P max_capacitance x2 (ds272 ff_n40C_1v95) |
| - | pulsegen_1 | limits_pulsegen_1_ds272_ff_n40C_1v95.max_capacitance_x2 | sanity | yes | 0.4 | caught: pulsegen_1 P max_capacitance x2 (ds272 ff_n40C_1v95) by sanity |
| - | pulsegen_1 | limits_pulsegen_1_ds272_ff_n40C_1v95.min_for_max | resim | yes | 1.7 | caught: pulsegen_1 P max_transition min for max (ds272 ff_n40C_1v95) |
| - | pulsegen_1 | limits_pulsegen_1_ds272_ff_n40C_1v95.min_for_max | sanity | yes | 0.3 | caught: pulsegen_1 P max_transition min for max (ds272 ff_n40C_1v95) by sanity |
| - | inv_1 | max_capacitance_x0.87 | resim | yes | 0.8 | caught: max_capacitance_x0.87: inv_1 Y max_capacitance 0.87 |
| - | inv_1 | max_capacitance_x1.14 | resim | yes | 0.6 | caught: max_capacitance_x1.14: inv_1 Y max_capacitance 1.14 |
| - | inv_1 | max_transition_x0.88 | resim | yes | 0.9 | caught: max_transition_x0.88: inv_1 Y max_transition 0.88 |
| - | inv_1 | max_transition_x1.12 | resim | yes | 0.7 | caught: max_transition_x1.12: inv_1 Y max_transition 1.12 |
| - | (all) | negative_leakage | sanity | yes | 0.3 | caught: negative leakage by sanity |
| - | (all) | no_timing | resim | yes | 0.5 | caught: inv_2 without timing arcs by resim |
| - | (all) | no_timing | sta | yes | 0.4 | caught: inv_2 without timing arcs by sta |
| - | (all) | one_value_1pct | compare | yes | 1.4 | caught: one delay 1 % off by compare |
| - | inv_1 | power_x0.87 | resim | yes | 0.7 | caught: power_x0.87: inv_1 Y rise_power,fall_power 0.87 |
| - | inv_1 | power_x1.14 | resim | yes | 0.7 | caught: power_x1.14: inv_1 Y rise_power,fall_power 1.14 |
| - | nand2_1 | sense_flipped | resim | yes | 0.9 | caught: sense_flipped: nand2_1 Y related_pin=B |
| - | dfxtp_1 | setup_x0.87 | resim | yes | 10.8 | caught: setup_x0.87: dfxtp_1 D fall_constraint 0.87 timing_type=setup_rising |
| - | dfxtp_1 | setup_x1.14 | resim | yes | 9.4 | caught: setup_x1.14: dfxtp_1 D fall_constraint 1.14 timing_type=setup_rising |
| - | buf_1 | own_delay | models | yes | 0.1 | caught: a delay in buf_1 model.v |
| - | buf_1 | port_renamed | models | yes | 0.3 | caught: port renamed in buf_1 model.v |
| - | plat_1 | pulsegen_1 | unseen_pulse | yes | 0.1 | caught: a pulse no latch sees |
| - | (all) | new_cell_swapped | lvs | yes | 34.5 | caught: A/Y swapped in the new cell |
| - | (all) | unmet_no_command | unmet_list | yes | 0.0 | caught: a row without its command |
| - | inv_1 | area_x1.01 | kit_parity | yes | 8.1 | caught: inv_1 area x1.01 of hd's by kit parity |
| - | inv_1 | delay_x1.01 | kit_parity | yes | 8.7 | caught: inv_1 delay x1.01 of hd's by kit parity |
| ds272 | a21oi_1 | gate_arc_open | vs_kit | yes | 10.1 | caught: gate_arc_open |
| ds272 | inv_1 | input_cap | vs_kit | yes | 7.0 | caught: input_cap |
| ds272 | buf_1 | leak_2x | kit_parity | yes | 7.7 | caught: buf_1 leakage 2.5x its own |
| - | inv_1 | leakage_x1.55 | kit_parity | yes | 6.3 | caught: inv_1 leakage x1.55 of hd's by kit parity |
| ds333 | ls_conv_lh_1 | ls_vddl_open | vs_kit | yes | 17.0 | caught: ls_vddl_open |
| ds333 | ls_conv_lh_1 | ls_vddl_vpwr_short | vs_kit | yes | 5.8 | caught: ls_vddl_vpwr_short |
| ds272 | inv_1 | output_open | vs_kit | yes | 5.6 | caught: output_open |
| ds272 | nand2_1 | readme_claims_nand2_1 | kit_parity | yes | 7.6 | caught: README claiming nand2_1 matches hd |
| ds272 | inv_1 | stuck_low | vs_kit | yes | 4.8 | caught: stuck_low |
| ds272 | inv_2 | wide_macro | kit_parity | yes | 5.7 | caught: inv_2 a site wider |

322 of 322 faults caught.

## The release's required faults and the jobs that catch them

| # | fault | jobs | caught by all |
|---|---|---|---|
| 1 | spacing cut below its rule (li1), both DRC decks | ds272.fault.li_spacing.drc_klayout, ds272.fault.li_spacing.drc_magic, ds333.fault.li_spacing.drc_klayout, ds333.fault.li_spacing.drc_magic | yes |
| 2 | the only contact of a node removed (gate contact; tap's ntap; tie contacts) | ds272.fault.no_gate_contact.lvs, ds272.fault.no_ntap.lvs, ds272.fault.no_tie_contact.dc_tie, ds272.fault.no_tie_contact.lvs, ds333.fault.no_gate_contact.lvs, ds333.fault.no_ntap.lvs, ds333.fault.no_tie_contact.dc_tie, ds333.fault.no_tie_contact.lvs | yes |
| 3 | inner node cut (buf_1 strap) or inputs swapped (schematic), LVS and simulation | ds272.fault.cut_strap.lvs, ds272.fault.cut_strap.sim_tt, ds272.fault.swapped_schematic.lvs, ds333.fault.cut_strap.lvs, ds333.fault.cut_strap.sim_tt, ds333.fault.swapped_schematic.lvs | yes |
| 4 | LEF pin moved off its shape | ds272.fault.lef_pin_moved, ds333.fault.lef_pin_moved | yes |
| 5 | Liberty delay halved, re-simulation check | liberty.fault.halved_delay.resim | yes |
| 6 | IN and INB swapped on ls_conv_lh_1, LVS and simulation | ds272.fault.swap_in_inb.lvs, ds272.fault.swap_in_inb.sim_tt, ds272.fault.swap_in_inb_schematic.lvs, ds333.fault.swap_in_inb.lvs, ds333.fault.swap_in_inb.sim_tt, ds333.fault.swap_in_inb_schematic.lvs | yes |
| 7 | li1 pin shifted off-track in a 3.33 um cell, pin access | ds333.fault.pin_off_track.pin_access | yes |
| 8 | pass-transistor node of ls_vbuf_lh_1 cut (issue 12 item 7), LVS and simulation | ds272.fault.cut_pass.lvs, ds272.fault.cut_pass.sim_tt, ds333.fault.cut_pass.lvs, ds333.fault.cut_pass.sim_tt | yes |
| 9 | one device's W or L just past netgen's 1 % in the schematic, LVS | ds272.fault.conb_1_l_x1.013.lvs, ds272.fault.inv_4_w_x1.015.lvs, ds272.fault.nand2_1_l_x0.987.lvs, ds272.fault.nand2_1_l_x1.013.lvs, ds272.fault.nand2_1_w_x0.985.lvs, ds272.fault.nand2_1_w_x1.015.lvs, ds333.fault.conb_1_l_x1.013.lvs, ds333.fault.inv_4_w_x1.015.lvs, ds333.fault.nand2_1_l_x0.987.lvs, ds333.fault.nand2_1_l_x1.013.lvs, ds333.fault.nand2_1_w_x0.985.lvs, ds333.fault.nand2_1_w_x1.015.lvs | yes |
| 10 | two ports swapped in the schematic's .subckt line alone, LVS | ds272.fault.conb_1_ports_HI_LO_swapped.lvs, ds272.fault.dfrtp_1_ports_D_RESET_B_swapped.lvs, ds272.fault.ls_conv_lh_1_ports_VDDL_VPWR_swapped.lvs, ds272.fault.nand2_1_ports_A_B_swapped.lvs, ds333.fault.conb_1_ports_HI_LO_swapped.lvs, ds333.fault.dfrtp_1_ports_D_RESET_B_swapped.lvs, ds333.fault.ls_conv_lh_1_ports_VDDL_VPWR_swapped.lvs, ds333.fault.nand2_1_ports_A_B_swapped.lvs | yes |

## Damages just inside a limit (each must pass; its twin just past is a fault above)

| job | passes | time (s) | last line of the job log |
|---|---|---|---|
| ds272.inside.conb_1_HI_x0.95.dc_tie | yes | 0.4 | passes, as it must: conb_1 tie HI at 0.95 x the limit by the DC test |
| ds272.inside.conb_1_LO_x0.95.dc_tie | yes | 0.3 | passes, as it must: conb_1 tie LO at 0.95 x the limit by the DC test |
| ds272.inside.conb_1_l_x1.005.lvs | yes | 0.1 | passes, as it must: conb_1 schematic scale XR0 l 1.005 by LVS |
| ds272.inside.fill_1_leak_x0.95.dc_rails | yes | 0.3 | passes, as it must: fill_1 rails at 0.95 x the limit by the DC test |
| ds272.inside.inv_1_Y_high_x0.91.sim_tt | yes | 1.1 | passes, as it must: inv_1 Y's high level at 0.91 x VPWR by the model check |
| ds272.inside.inv_1_Y_low_x0.09.sim_tt | yes | 1.6 | passes, as it must: inv_1 Y's low level at 0.09 x VPWR by the model check |
| ds272.inside.inv_4_w_x1.005.lvs | yes | 0.1 | passes, as it must: inv_4 schematic scale XMN2 w 1.005 by LVS |
| ds272.inside.lef_antennadiffarea_x0.995 | yes | 0.2 | passes, as it must: ANTENNADIFFAREA of */* x0.995 |
| ds272.inside.lef_antennadiffarea_x1.005 | yes | 0.2 | passes, as it must: ANTENNADIFFAREA of */* x1.005 |
| ds272.inside.lef_antennagatearea_x0.995 | yes | 0.2 | passes, as it must: ANTENNAGATEAREA of */* x0.995 |
| ds272.inside.lef_antennagatearea_x1.005 | yes | 0.2 | passes, as it must: ANTENNAGATEAREA of */* x1.005 |
| ds272.inside.nand2_1_l_x0.995.lvs | yes | 0.1 | passes, as it must: nand2_1 schematic scale XMPA l 0.995 by LVS |
| ds272.inside.nand2_1_l_x1.005.lvs | yes | 0.1 | passes, as it must: nand2_1 schematic scale XMPA l 1.005 by LVS |
| ds272.inside.nand2_1_w_x0.995.lvs | yes | 0.1 | passes, as it must: nand2_1 schematic scale XMNA w 0.995 by LVS |
| ds272.inside.nand2_1_w_x1.005.lvs | yes | 0.1 | passes, as it must: nand2_1 schematic scale XMNA w 1.005 by LVS |
| ds272.inside.pin_hits_2.pin_access | yes | 0.9 | passes, as it must: inv_1 Y with 2 hit points |
| ds272.inside.tap_1_leak_x0.95.dc_rails | yes | 0.3 | passes, as it must: tap_1 rails at 0.95 x the limit by the DC test |
| ds333.inside.conb_1_HI_x0.95.dc_tie | yes | 0.4 | passes, as it must: conb_1 tie HI at 0.95 x the limit by the DC test |
| ds333.inside.conb_1_LO_x0.95.dc_tie | yes | 0.4 | passes, as it must: conb_1 tie LO at 0.95 x the limit by the DC test |
| ds333.inside.conb_1_l_x1.005.lvs | yes | 0.1 | passes, as it must: conb_1 schematic scale XR0 l 1.005 by LVS |
| ds333.inside.fill_1_leak_x0.95.dc_rails | yes | 0.4 | passes, as it must: fill_1 rails at 0.95 x the limit by the DC test |
| ds333.inside.inv_1_Y_high_x0.91.sim_tt | yes | 1.3 | passes, as it must: inv_1 Y's high level at 0.91 x VPWR by the model check |
| ds333.inside.inv_1_Y_low_x0.09.sim_tt | yes | 1.4 | passes, as it must: inv_1 Y's low level at 0.09 x VPWR by the model check |
| ds333.inside.inv_4_w_x1.005.lvs | yes | 0.1 | passes, as it must: inv_4 schematic scale XMN2 w 1.005 by LVS |
| ds333.inside.lef_antennadiffarea_x0.995 | yes | 0.2 | passes, as it must: ANTENNADIFFAREA of */* x0.995 |
| ds333.inside.lef_antennadiffarea_x1.005 | yes | 0.2 | passes, as it must: ANTENNADIFFAREA of */* x1.005 |
| ds333.inside.lef_antennagatearea_x0.995 | yes | 0.2 | passes, as it must: ANTENNAGATEAREA of */* x0.995 |
| ds333.inside.lef_antennagatearea_x1.005 | yes | 0.2 | passes, as it must: ANTENNAGATEAREA of */* x1.005 |
| ds333.inside.nand2_1_l_x0.995.lvs | yes | 0.1 | passes, as it must: nand2_1 schematic scale XMPA l 0.995 by LVS |
| ds333.inside.nand2_1_l_x1.005.lvs | yes | 0.1 | passes, as it must: nand2_1 schematic scale XMPA l 1.005 by LVS |
| ds333.inside.nand2_1_w_x0.995.lvs | yes | 0.1 | passes, as it must: nand2_1 schematic scale XMNA w 0.995 by LVS |
| ds333.inside.nand2_1_w_x1.005.lvs | yes | 0.1 | passes, as it must: nand2_1 schematic scale XMNA w 1.005 by LVS |
| ds333.inside.pin_hits_2.pin_access | yes | 0.8 | passes, as it must: inv_1 Y with 2 hit points |
| ds333.inside.tap_1_leak_x0.95.dc_rails | yes | 0.4 | passes, as it must: tap_1 rails at 0.95 x the limit by the DC test |
| liberty.inside.c02e_timing_x0.92.resim | yes | 0.6 | passes, as it must: c02e_timing_x0.92: inv_1 Y cell_rise,cell_fall,rise_transition,fall_transition 0.92 |
| liberty.inside.c02e_timing_x1.08.resim | yes | 0.7 | passes, as it must: c02e_timing_x1.08: inv_1 Y cell_rise,cell_fall,rise_transition,fall_transition 1.08 |
| liberty.inside.cap_x0.94.resim | yes | 0.7 | passes, as it must: cap_x0.94: inv_1 A capacitance,rise_capacitance,fall_capacitance 0.94 |
| liberty.inside.cap_x1.06.resim | yes | 0.7 | passes, as it must: cap_x1.06: inv_1 A capacitance,rise_capacitance,fall_capacitance 1.06 |
| liberty.inside.hold_shift-0.007.resim | yes | 8.7 | passes, as it must: hold_shift-0.007: dfxtp_1 D rise_constraint -0.007 timing_type=hold_rising |
| liberty.inside.hold_shift0.007.resim | yes | 8.5 | passes, as it must: hold_shift0.007: dfxtp_1 D rise_constraint 0.007 timing_type=hold_rising |
| liberty.inside.leakage_x0.94.resim | yes | 0.9 | passes, as it must: leakage_x0.94: nand2_1 - leakage_power,cell_leakage_power 0.94 |
| liberty.inside.leakage_x1.06.resim | yes | 0.7 | passes, as it must: leakage_x1.06: nand2_1 - leakage_power,cell_leakage_power 1.06 |
| liberty.inside.max_capacitance_x0.94.resim | yes | 0.8 | passes, as it must: max_capacitance_x0.94: inv_1 Y max_capacitance 0.94 |
| liberty.inside.max_capacitance_x1.06.resim | yes | 0.7 | passes, as it must: max_capacitance_x1.06: inv_1 Y max_capacitance 1.06 |
| liberty.inside.max_transition_x0.92.resim | yes | 0.5 | passes, as it must: max_transition_x0.92: inv_1 Y max_transition 0.92 |
| liberty.inside.max_transition_x1.08.resim | yes | 0.6 | passes, as it must: max_transition_x1.08: inv_1 Y max_transition 1.08 |
| liberty.inside.power_x0.94.resim | yes | 0.8 | passes, as it must: power_x0.94: inv_1 Y rise_power,fall_power 0.94 |
| liberty.inside.power_x1.06.resim | yes | 0.6 | passes, as it must: power_x1.06: inv_1 Y rise_power,fall_power 1.06 |
| liberty.inside.setup_x0.94.resim | yes | 7.5 | passes, as it must: setup_x0.94: dfxtp_1 D fall_constraint 0.94 timing_type=setup_rising |
| liberty.inside.setup_x1.06.resim | yes | 9.2 | passes, as it must: setup_x1.06: dfxtp_1 D fall_constraint 1.06 timing_type=setup_rising |
| vs_kit.inside.area_x0.99.kit_parity | yes | 5.9 | passes, as it must: inv_1 area x0.99 of hd's by kit parity |
| vs_kit.inside.delay_x0.99.kit_parity | yes | 4.1 | passes, as it must: inv_1 delay x0.99 of hd's by kit parity |
| vs_kit.inside.leakage_x1.45.kit_parity | yes | 5.4 | passes, as it must: inv_1 leakage x1.45 of hd's by kit parity |

## Self-tests of the checks (on kit cells and planted copies)

| self-test | result | time (s) | last line of the job log |
|---|---|---|---|
| drc_runner | PASS | 36.2 | drc_runner_selftest: PASS |
| lvs_runner | PASS | 19.3 | lvs_runner_selftest: PASS |
| sim | PASS | 26.2 | sim_selftest: 0 failure(s) |
| xor_planted | PASS | 24.7 | xor_planted_selftest: PASS |
