* ls_vbuf_lh_2: low-power voltage-buffer level shifter (VDDL -> VPWR), written by hand
* (the LVS reference; widths as cells/ls_vbuf_lh_2/layout.tcl states them). ls_vbuf_lh_1 with a
* two-finger output inverter (M10A/B, M11A/B).
* Rebuilt from: M. Rikhari, "Energy Efficient Voltage Level Shifter Design in NTV Regime", M.Tech
* dissertation, DTU 2023 (refs/000_026a33742a28be52.txt), section 3.1 and Table 3.1: a Wilson-mirror
* front end (M1-M3, M5), a fall-path pass transistor M4 and a C-element low-power buffer (M6-M9)
* with an output inverter (M10, M11). Device names are the thesis' (M1..M11); fingers get A/B.
*   M1  PMOS diode VPWR->Q1 (gate Q1)            M5  PMOS mirror VPWR->Q2 (gate Q1)
*   M2  reference-branch switch Q1->N             M3  NMOS input, N->VGND (gate A)
*   M4  NMOS pass Q2<->A, gate VDDL: discharges Q2 when A is low, off (Vgs = 0) when A is high
*   M6/M7 PMOS VPWR->n1->Q4 (gates Q2, A)        M8/M9 NMOS Q4->n2->VGND (gates A, Q2): C-element
*   M10/M11 output inverter Q4 -> X (X = A)
* Changes against the thesis, both measured (docs/sizing.md): M2 is an NMOS gated by Q4 below the
* diode, not a PMOS gated by Q2: with the thesis' PMOS the reference stops when Q2 reaches about
* VPWR - 2|Vtp| (0.8 V at tt, 0.5 V at ss 1.60 V -40 C) and the C-element is left to fight; gated
* by Q4 the reference runs until the buffer has switched, then stops, so Q2 goes rail to rail and
* nothing flows statically. The thesis' "Q3" (M7's gate) is read as the input A (the C-element's
* second input; M8 "sees the input directly", Table 3.1 note).
.subckt ls_vbuf_lh_2 A X VDDL VGND VNB VPB VPWR
XM1 Q1 Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM2 Q1 Q4 N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM3A N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM3B N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM5A Q2 Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XM5B Q2 Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XM4 Q2 VDDL A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM6 n1 Q2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM7 Q4 A n1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM8A Q4 A n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM8B Q4 A n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM9 n2 Q2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM10A X Q4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XM11A X Q4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM10B X Q4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XM11B X Q4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
