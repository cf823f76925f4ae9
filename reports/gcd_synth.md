# ORFS gcd mapped onto our cells alone

Made by `make reports/gcd_synth.md` (checks/synth_gcd.sh per template; `make check` runs the
same mapping as the jobs <T>.synth_gcd). Yosys `synth -flatten`, `dfflibmap -liberty` (the
flip-flops onto the library's: ours dfxtp_1) then `abc -liberty` on the tt Liberty, in both
mappings; no generic cell is left. Areas are the Liberty areas of all cells, flip-flops included. The kit side: hd
($PDK_ROOT) for ds272, hs ($FLOW_HOME/platforms/sky130hs) for ds333, their probe and lpflow
cells kept out; ours: the cells of manifest dont_use 1 kept out.

| template | ours: cells | types | area um2 | kit | kit: cells | types | area um2 | area ours/kit | generic flops |
|---|---|---|---|---|---|---|---|---|---|
| ds272 | 239 | 17 | 2777.9 | sky130_fd_sc_hd | 192 | 31 | 2124.5 | 1.30 | 0 |
| ds333 | 242 | 17 | 3557.0 | sky130_fd_sc_hs | 186 | 31 | 2954.4 | 1.20 | 0 |

## gcd with its reset made asynchronous

gcd's one reset register (RegRst, the 2-bit state of its control unit) resets synchronously in
its source (`always @ (posedge clk) if (reset) out <= reset_value`): dfflibmap maps it onto
plain flops with the reset in the logic, in both mappings above, and no flop with an
asynchronous clear (ours dfrtp_1, the kit's dfrtp) has a use there. In a copy with that block
made `@ (posedge clk or posedge reset)` (`checks/synth_gcd.sh T LIB DIR async`; `make check`
jobs <T>.synth_gcd_async), Yosys recodes that state into three flops, and each maps onto a flop
with an asynchronous reset: ours all onto dfrtp_1 (the one that resets to 1 with its D and Q
inverted), the kit's onto dfrtp and dfstp; RESET_B is driven through an inverter:

| template | ours: cells | area um2 | ours: reset flops | kit: cells | area um2 | kit: reset flops |
|---|---|---|---|---|---|---|
| ds272 | 256 | 2675.1 | 3 (ds272__dfrtp_1 3) | 193 | 2143.3 | 3 (sky130_fd_sc_hd__dfrtp_1 2, sky130_fd_sc_hd__dfstp_1 1) |
| ds333 | 259 | 3431.0 | 3 (ds333__dfrtp_1 3) | 187 | 2973.6 | 3 (sky130_fd_sc_hs__dfrtp_1 2, sky130_fd_sc_hs__dfstp_1 1) |

## ds272: cell types used (count, area um2)

ours: ds272__a21o_1 1 (10.01), ds272__a21oi_1 2 (15.014), ds272__a22oi_1 39 (292.781), ds272__and2_1 1 (7.507), ds272__dfxtp_1 35 (1.05E+03), ds272__inv_1 22 (82.579), ds272__mux2_1 32 (440.422), ds272__nand2_1 11 (68.816), ds272__nand3_1 2 (15.014), ds272__nor2_1 22 (137.632), ds272__nor3_1 6 (45.043), ds272__o21a_1 2 (20.019), ds272__o21ai_1 23 (172.666), ds272__o22ai_1 1 (7.507), ds272__or2_1 10 (75.072), ds272__xnor2_1 22 (247.738), ds272__xor2_1 8 (90.086)

kit: sky130_fd_sc_hd__a211oi_1 1 (7.507), sky130_fd_sc_hd__a21o_1 1 (7.507), sky130_fd_sc_hd__a21oi_1 2 (10.01), sky130_fd_sc_hd__a221o_1 16 (160.154), sky130_fd_sc_hd__a311oi_1 3 (26.275), sky130_fd_sc_hd__a31o_1 1 (8.758), sky130_fd_sc_hd__a31oi_1 2 (12.512), sky130_fd_sc_hd__a32o_1 1 (10.01), sky130_fd_sc_hd__and2_0 20 (125.12), sky130_fd_sc_hd__and3_1 1 (6.256), sky130_fd_sc_hd__clkinv_1 11 (41.29), sky130_fd_sc_hd__dfxtp_1 3 (60.058), sky130_fd_sc_hd__edfxtp_1 32 (960.922), sky130_fd_sc_hd__maj3_1 1 (10.01), sky130_fd_sc_hd__mux2_1 14 (157.651), sky130_fd_sc_hd__nand2_1 11 (41.29), sky130_fd_sc_hd__nand2b_1 8 (50.048), sky130_fd_sc_hd__nand3_1 1 (5.005), sky130_fd_sc_hd__nor2_1 10 (37.536), sky130_fd_sc_hd__nor2b_1 12 (75.072), sky130_fd_sc_hd__nor3_1 2 (10.01), sky130_fd_sc_hd__nor4_1 3 (18.768), sky130_fd_sc_hd__o21ai_0 6 (30.029), sky130_fd_sc_hd__o21ba_1 1 (10.01), sky130_fd_sc_hd__o22ai_1 1 (6.256), sky130_fd_sc_hd__o311ai_0 3 (26.275), sky130_fd_sc_hd__or2_0 1 (6.256), sky130_fd_sc_hd__or3_1 2 (12.512), sky130_fd_sc_hd__or4_1 1 (7.507), sky130_fd_sc_hd__xnor2_1 13 (113.859), sky130_fd_sc_hd__xor2_1 8 (70.067)


## ds333: cell types used (count, area um2)

ours: ds333__a21o_1 1 (12.787), ds333__a21oi_1 4 (38.362), ds333__a22oi_1 38 (364.435), ds333__and2_1 1 (9.59), ds333__dfxtp_1 35 (1.34E+03), ds333__inv_1 23 (110.29), ds333__mux2_1 32 (562.637), ds333__nand2_1 11 (87.912), ds333__nand3_1 2 (19.181), ds333__nor2_1 27 (215.784), ds333__nor3_1 6 (57.542), ds333__o21a_1 3 (38.362), ds333__o21ai_1 22 (210.989), ds333__o22ai_1 2 (19.181), ds333__or2_1 7 (67.133), ds333__xnor2_1 21 (302.098), ds333__xor2_1 7 (100.699)

kit: sky130_fd_sc_hs__a21oi_1 4 (25.574), sky130_fd_sc_hs__a221o_1 16 (230.17), sky130_fd_sc_hs__a311oi_1 1 (11.189), sky130_fd_sc_hs__a32o_1 1 (12.787), sky130_fd_sc_hs__and2_1 18 (143.856), sky130_fd_sc_hs__and3b_1 1 (12.787), sky130_fd_sc_hs__clkinv_1 7 (33.566), sky130_fd_sc_hs__dfxtp_1 3 (81.518), sky130_fd_sc_hs__edfxtp_1 32 (1.38E+03), sky130_fd_sc_hs__maj3_1 1 (12.787), sky130_fd_sc_hs__mux2_1 13 (187.013), sky130_fd_sc_hs__nand2_1 8 (38.362), sky130_fd_sc_hs__nand2b_1 16 (127.872), sky130_fd_sc_hs__nand3_1 1 (7.992), sky130_fd_sc_hs__nand3b_1 1 (9.59), sky130_fd_sc_hs__nor2_1 5 (23.976), sky130_fd_sc_hs__nor2b_1 7 (55.944), sky130_fd_sc_hs__nor3_1 2 (12.787), sky130_fd_sc_hs__nor3b_1 1 (9.59), sky130_fd_sc_hs__nor4_1 2 (19.181), sky130_fd_sc_hs__o21a_1 1 (9.59), sky130_fd_sc_hs__o21ai_1 4 (31.968), sky130_fd_sc_hs__o221a_1 1 (14.386), sky130_fd_sc_hs__o311a_1 3 (43.157), sky130_fd_sc_hs__o311ai_1 2 (22.378), sky130_fd_sc_hs__o31a_1 2 (22.378), sky130_fd_sc_hs__o31ai_1 3 (28.771), sky130_fd_sc_hs__or2_1 2 (15.984), sky130_fd_sc_hs__or4_1 2 (22.378), sky130_fd_sc_hs__xnor2_1 16 (179.021), sky130_fd_sc_hs__xor2_1 10 (127.872)

