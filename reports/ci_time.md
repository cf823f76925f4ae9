# CI time

`bash .ci/run` on a fresh clone of ed6a642, 8 cores, 2026-12-17: measured by
`checks/ci_time.sh` (the run's own log: build/ci_time_ci2/ci.log).

| part | seconds | minutes |
|---|---|---|
| build (make, from an empty tree, to the last view) | 2857 | 48 |
| tests (tests/run.sh) | 578 | 10 |
| `.ci/run` end to end | 3436 | 57 |

Exit status 2; the count: `1107 passed, 3 failed`.

Failed jobs:

- `liberty.c05_leakage_gmin.ds272.ff_n40C_1v95`
- `liberty.c05_leakage_gmin.ds272.tt_025C_1v80`
- `liberty.committed_equals_regenerated`

CPU seconds per kind of test job (checks/stage_times.sh on the run's results):

```
stage           jobs   cpu (s)  wall (s)  max (s)  slowest job
block              8    1235.6    1117.4    391.2  block.kit.ds333
fault            322     960.9     976.6     42.2  ds333.pulsegen_1.fault.cut_stage_clock.limits
liberty           63     887.4     995.4    131.7  liberty.ds333.ss_100C_1v60.resim
limits            10     404.6     476.1     66.2  ds333.plat_2.limits
pin_access_drt     2     139.4      85.3     49.9  ds272.pin_access_drt
rows_kit           5     127.1     146.2     39.9  ds272.rows_kit.drc_magic
vs_kit             8      83.2      73.3     17.7  vs_kit.ds333.ls_conv_lh_1.sanity
tree               5      81.8      48.1     48.0  tree.new_cell
selftest           4      73.7      95.8     33.4  selftest.drc_runner
lef               10      49.5      64.7     39.2  ds333.lef.determinism
hold              22      36.4      37.4      2.4  ds333.ls_vbuf_lvt_lh_2.hold
contexts           4      34.8      35.4      9.4  ds272.contexts.drc_klayout
pin_access        86      29.6      34.1      0.5  ds272.buf_4.pin_access
rows_c01           4      24.8      25.8      7.8  ds333.rows_c01.drc_klayout
rows_fx            4      24.4      25.5      7.9  ds272.rows_fx.drc_klayout
models             3      22.7      36.5     36.3  models.yosys
sim_ss_cold       62      20.7      23.4      1.0  ds272.dfrtp_1.sim_ss_cold
sim_ss            62      20.3      22.7      1.0  ds333.dfrtp_1.sim_ss
sim_tt            62      20.0      22.9      1.0  ds272.dfrtp_1.sim_tt
drc_klayout        2      18.6      19.2     10.2  ds333.kit_abut.drc_klayout
rows_aligned       4      18.0      19.0      7.0  ds272.rows_aligned.drc_klayout
all_abut           4      16.6      17.4      6.4  ds272.all_abut.drc_klayout
rows_mixed         4      16.4      17.6      6.5  ds272.rows_mixed.drc_klayout
flavour_inv        2      14.1      15.1      7.8  ds333.flavour_inv
schema            24      13.0      13.8      0.7  schema.adjacent_contacts
drc_magic          2      11.8      12.4      6.6  ds333.kit_abut.drc_magic
inside            34      10.8      11.5      1.4  ds333.inside.inv_1_Y_high_x0.91.sim_tt
stacking          12      10.3      10.9      1.7  ds272.stacking.c04_b
lvs               88       8.2       8.8      0.1  ds272.a21o_1.lvs
xor                2       5.5       5.6      3.2  ds272.xor
sim_ss_vddl_min    22       5.3       6.0      0.3  ds272.ls_conv_lh_1.sim_ss_vddl_min
sim_ss_cold_vddl_nominal    22       5.2       5.8      0.3  ds272.ls_conv_lh_1.sim_ss_cold_vddl_nominal
sim_ss_vddl_nominal    22       5.2       6.1      0.4  ds333.ls_dcl_lvt_lh_1.sim_ss_vddl_nominal
sim_ss_cold_vddl_min    22       5.0       5.9      0.3  ds272.ls_conv_lh_1.sim_ss_cold_vddl_min
synth_gcd_async     2       4.7       5.5      3.0  ds333.synth_gcd_async
sim_tt_vddl_min    22       4.6       6.0      0.3  ds272.ls_conv_lh_1.sim_tt_vddl_min
sim_tt_vddl_nominal    22       4.6       5.4      0.3  ds272.ls_vbuf_lvt_lh_2.sim_tt_vddl_nominal
synth_gcd          2       4.5       4.7      2.6  ds333.synth_gcd
lef_size           2       1.6       1.8      0.9  ds272.lef_size
dc_rails_ss        8       0.8       0.8      0.1  ds272.fill_1.dc_rails_ss
dc_rails_tt        8       0.8       0.8      0.1  ds272.fill_1.dc_rails_tt
dc_tie_ss          2       0.2       0.2      0.1  ds272.conb_1.dc_tie_ss
dc_tie_tt          2       0.2       0.2      0.1  ds272.conb_1.dc_tie_tt
manifest          20       0.2       2.0      0.1  manifest.dont_use_bad
port_order         2       0.2       0.4      0.2  ds272.port_order
no_devices         6       0.0       0.0      0.0  ds272.fill_1.no_devices
all             1110    4463.3    4545.5  (summed over jobs; they run in parallel)
```
