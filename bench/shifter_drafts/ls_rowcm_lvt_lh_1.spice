* ls_rowcm_lvt_lh_1: reflected-output Wilson-current-mirror level shifter (VDDL -> VPWR), pre-layout draft.
* lvt option: the VDDL-driven devices (XMN[12], and MPI) as nfet_01v8_lvt L 0.5 / pfet_01v8_lvt L 0.35.
* Rebuilt from the thesis (refs/000_026a33742a28be52.txt) section 2.3 (after Kabirpour & Jalali 2020
* and Luetkemeier & Rueckert 2010), device names as the text:
*   MN2 input pull-down on Q3 (gate A);  MP3 PMOS diode Q2->Q3 (the current-limiting diode)
*   MP1 PMOS diode VPWR->Q1; MP2 Q1->Q2 (gate Q4): the Wilson feedback
*   MP4 mirror VPWR->Q4 (gate Q1);  MN1 pass transistor Q4<->A (gate VDDL)
*   MP5 (gate Q2) / MN3 (gate Q3): split-input output inverter, X = A
* Kept as the thesis describes it (with the Wilson feedback on PMOS MP2): it is the prior-art
* reference; docs/sizing.md shows where it stops.
.subckt ls_rowcm_lvt_lh_1 A X VDDL VGND VNB VPB VPWR
XMP1 Q1 Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 Q2 Q4 Q1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 Q3 Q3 Q2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 Q3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5
XMP4 Q4 Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN1 Q4 VDDL A VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5
XMP5 X Q2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN3 X Q3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
