# Faults caught

Each fault is a damaged copy made at test time from the clean source; it counts as caught
only when the named check fails on it with its own failure line (tests/lib.sh: expect_caught).
Produced by `make reports/faults.md` (checks/faults_report.sh) from build/tests/results.txt,
the results of `make check` of 2026-12-16 09:28 UTC (397 passed, 0 failed).

| template | cell | fault | check | caught | time (s) | last line of the job log |
|---|---|---|---|---|---|---|
| ds272 | (all) | cut | lvs | yes | 145.5 | caught: cut by LVS |
| ds272 | (all) | drt_early | route | yes | 12.1 | caught: router stopped after iteration 0, by the route gate |
| ds272 | (all) | no_taps | drc_magic | yes | 42.4 | caught: no_taps by Magic DRC |
| ds272 | (all) | shift | drc_klayout | yes | 54.3 | caught: shift by KLayout DRC |
| ds272 | (all) | shift | drc_magic | yes | 42.6 | caught: shift by Magic DRC |
| ds272 | (all) | shift | lvs | yes | 143.2 | caught: shift by LVS |
| ds272 | (all) | swap | lvs | yes | 139.7 | caught: swap by LVS |
| ds272 | (all) | vddl_off | lvs | yes | 137.4 | caught: vddl_off by LVS |
| ds333 | (all) | cut | lvs | yes | 146.3 | caught: cut by LVS |
| ds333 | (all) | drt_early | route | yes | 16.8 | caught: router stopped after iteration 0, by the route gate |
| ds333 | (all) | no_taps | drc_magic | yes | 53.5 | caught: no_taps by Magic DRC |
| ds333 | (all) | shift | drc_klayout | yes | 63.0 | caught: shift by KLayout DRC |
| ds333 | (all) | shift | drc_magic | yes | 13.5 | caught: shift by Magic DRC |
| ds333 | (all) | shift | lvs | yes | 90.4 | caught: shift by LVS |
| ds333 | (all) | swap | lvs | yes | 88.9 | caught: swap by LVS |
| ds333 | (all) | vddl_off | lvs | yes | 81.9 | caught: vddl_off by LVS |
| ds272 | ls_vbuf_lh_1 | cut_pass | lvs | yes | 2.3 | caught: desc_cut_pass by LVS |
| ds272 | ls_vbuf_lh_1 | cut_pass | sim_tt | yes | 3.0 | caught: desc_cut_pass by simulation |
| ds272 | buf_1 | cut_strap | lvs | yes | 2.3 | caught: cut_strap by LVS |
| ds272 | buf_1 | cut_strap | sim_tt | yes | 3.1 | caught: cut_strap by simulation |
| ds272 | (all) | lef_bad_layer | lef_fault.sh | yes | 0.4 | caught: undefined layer |
| ds272 | (all) | lef_kit_site | lef_fault.sh | yes | 0.5 | caught: kit site name |
| ds272 | (all) | lef_obs_off | lef_fault.sh | yes | 0.8 | caught: OBS off the layout |
| ds272 | (all) | lef_one_byte | lef_fault.sh | yes | 0.1 | caught: one RECT changed |
| ds272 | (all) | lef_pin_cut | lef_fault.sh | yes | 0.7 | caught: inv_1 Y RECT dropped |
| ds272 | (all) | lef_pin_moved | lef_fault.sh | yes | 1.1 | caught: inv_1 pin A moved |
| ds272 | (all) | lef_short_vddl | lef_fault.sh | yes | 0.1 | caught: VDDL shorted to VPWR |
| ds272 | (all) | lef_site_size | lef_fault.sh | yes | 0.4 | caught: site size |
| ds272 | (all) | lef_tap_merged | lef_fault.sh | yes | 0.8 | caught: Magic's tap LEF |
| ds272 | inv_1 | li_spacing | drc_klayout | yes | 17.1 | caught: li_spacing by klayout DRC |
| ds272 | inv_1 | li_spacing | drc_magic | yes | 5.5 | caught: li_spacing by magic DRC |
| ds272 | (all) | long_tie | dc_tie | yes | 0.2 | caught: LO tie 10x longer by the DC test |
| ds272 | inv_1 | no_gate_contact | lvs | yes | 2.9 | caught: no_gate_contact by LVS |
| ds272 | tap_1 | no_ntap | lvs | yes | 2.7 | caught: no_ntap by LVS |
| ds272 | conb_1 | no_tie_contact | dc_tie | yes | 2.7 | caught: no_tie_contact by dc_test.tcl |
| ds272 | conb_1 | no_tie_contact | lvs | yes | 2.8 | caught: no_tie_contact by LVS |
| ds272 | inv_1 | pin_off_track | pin_access | yes | 2.3 | caught: pin_off_track by pin access |
| ds272 | fill_1 | rail_short | dc_rails | yes | 1.6 | caught: rail_short by dc_test.tcl |
| ds272 | fill_1 | rail_short | no_devices | yes | 2.2 | caught: rail_short by no_devices.tcl |
| ds272 | ls_conv_lh_1 | swap_in_inb | lvs | yes | 2.3 | caught: desc_swap_in_inb by LVS |
| ds272 | ls_conv_lh_1 | swap_in_inb | sim_tt | yes | 2.8 | caught: desc_swap_in_inb by simulation |
| ds272 | ls_conv_lh_1 | swap_in_inb_schematic | lvs | yes | 0.1 | caught: A/INB swapped in the schematic by LVS |
| ds272 | inv_1 | swapped_schematic | lvs | yes | 0.1 | caught: A/Y swapped in the schematic by LVS |
| ds333 | ls_vbuf_lh_1 | cut_pass | lvs | yes | 2.8 | caught: desc_cut_pass by LVS |
| ds333 | ls_vbuf_lh_1 | cut_pass | sim_tt | yes | 3.4 | caught: desc_cut_pass by simulation |
| ds333 | buf_1 | cut_strap | lvs | yes | 2.6 | caught: cut_strap by LVS |
| ds333 | buf_1 | cut_strap | sim_tt | yes | 3.1 | caught: cut_strap by simulation |
| ds333 | (all) | lef_bad_layer | lef_fault.sh | yes | 0.7 | caught: undefined layer |
| ds333 | (all) | lef_kit_site | lef_fault.sh | yes | 0.7 | caught: kit site name |
| ds333 | (all) | lef_obs_off | lef_fault.sh | yes | 0.9 | caught: OBS off the layout |
| ds333 | (all) | lef_one_byte | lef_fault.sh | yes | 0.1 | caught: one RECT changed |
| ds333 | (all) | lef_pin_cut | lef_fault.sh | yes | 1.2 | caught: inv_1 Y RECT dropped |
| ds333 | (all) | lef_pin_moved | lef_fault.sh | yes | 1.0 | caught: inv_1 pin A moved |
| ds333 | (all) | lef_short_vddl | lef_fault.sh | yes | 0.1 | caught: VDDL shorted to VPWR |
| ds333 | (all) | lef_site_size | lef_fault.sh | yes | 0.4 | caught: site size |
| ds333 | (all) | lef_tap_merged | lef_fault.sh | yes | 0.9 | caught: Magic's tap LEF |
| ds333 | inv_1 | li_spacing | drc_klayout | yes | 14.2 | caught: li_spacing by klayout DRC |
| ds333 | inv_1 | li_spacing | drc_magic | yes | 4.0 | caught: li_spacing by magic DRC |
| ds333 | (all) | long_tie | dc_tie | yes | 0.3 | caught: LO tie 10x longer by the DC test |
| ds333 | inv_1 | no_gate_contact | lvs | yes | 3.3 | caught: no_gate_contact by LVS |
| ds333 | tap_1 | no_ntap | lvs | yes | 3.3 | caught: no_ntap by LVS |
| ds333 | conb_1 | no_tie_contact | dc_tie | yes | 3.0 | caught: no_tie_contact by dc_test.tcl |
| ds333 | conb_1 | no_tie_contact | lvs | yes | 2.1 | caught: no_tie_contact by LVS |
| ds333 | inv_1 | pin_off_track | pin_access | yes | 3.0 | caught: pin_off_track by pin access |
| ds333 | fill_1 | rail_short | dc_rails | yes | 2.2 | caught: rail_short by dc_test.tcl |
| ds333 | fill_1 | rail_short | no_devices | yes | 2.6 | caught: rail_short by no_devices.tcl |
| ds333 | ls_conv_lh_1 | swap_in_inb | lvs | yes | 2.5 | caught: desc_swap_in_inb by LVS |
| ds333 | ls_conv_lh_1 | swap_in_inb | sim_tt | yes | 3.5 | caught: desc_swap_in_inb by simulation |
| ds333 | ls_conv_lh_1 | swap_in_inb_schematic | lvs | yes | 0.2 | caught: A/INB swapped in the schematic by LVS |
| ds333 | inv_1 | swapped_schematic | lvs | yes | 0.2 | caught: A/Y swapped in the schematic by LVS |
| - | (all) | bad_template | sta | yes | 0.1 | caught: unknown table template by sta |
| - | buf_1 | halved_delay | resim | yes | 22.5 | caught: cell_rise of buf_1 halved by resim |
| - | (all) | negative_leakage | sanity | yes | 0.0 | caught: negative leakage by sanity |
| - | (all) | no_timing | sta | yes | 0.1 | caught: inv_2 without timing arcs by sta |
| - | (all) | one_value_1pct | compare | yes | 6.5 | caught: one delay 1 % off by compare |
| - | buf_1 | port_renamed | models | yes | 0.3 | caught: port renamed in buf_1 model.v |
| - | (all) | misaligned_flip | stacking | yes | 0.0 | caught: misaligned_flip |
| - | (all) | misaligned_shift | stacking | yes | 0.0 | caught: misaligned_shift |
| - | (all) | new_cell_swapped | lvs | yes | 35.9 | caught: A/Y swapped in the new cell |
| - | (all) | unmet_no_command | unmet_list | yes | 0.1 | caught: a row without its command |
| ds272 | inv_1 | input_cap | vs_kit | yes | 9.9 | caught: input_cap |
| ds333 | ls_conv_lh_1 | ls_vddl_open | vs_kit | yes | 22.7 | caught: ls_vddl_open |
| ds333 | ls_conv_lh_1 | ls_vddl_vpwr_short | vs_kit | yes | 7.9 | caught: ls_vddl_vpwr_short |
| ds272 | inv_1 | output_open | vs_kit | yes | 11.3 | caught: output_open |
| ds272 | inv_1 | stuck_low | vs_kit | yes | 9.0 | caught: stuck_low |

85 of 85 faults caught.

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

## Self-tests of the checks (on kit cells and planted copies)

| self-test | result | time (s) | last line of the job log |
|---|---|---|---|
| drc_runner | PASS | 50.5 | drc_runner_selftest: PASS |
| lvs_runner | PASS | 21.1 | lvs_runner_selftest: PASS |
| sim | PASS | 38.4 | sim_selftest: 0 failure(s) |
| xor_planted | PASS | 42.1 | xor_planted_selftest: PASS |
