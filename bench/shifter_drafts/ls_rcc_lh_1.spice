* ls_rcc_lh_1: regulated cross-coupled pull-up level shifter (VDDL -> VPWR), pre-layout draft.
* Rebuilt from the thesis (refs/000_026a33742a28be52.txt) section 2.5 (after its ref. [23]), device names
* as the text:
*   MPI/MNI  input inverter on VDDL (MPI in the VDDL island): INB = !A
*   MP1-MP2 (left) and MP4-MP5 (right): the regulated cross-coupled pull-ups. MP2 / MP5 are the
*            cross-coupled devices (gates Q3 / Q2); MP1 / MP4 are gated by A / INB, so the side being
*            pulled down has its pull-up weakened by the input itself (our reading of "regulated")
*   MP3, MP6 PMOS diodes Q2->Q1 and Q3->Q4: the current limiters
*   MN1, MN2 pull-downs (gates A, INB)
*   MP7 (gate Q2) / MN3 (gate Q1): the split-input output inverter, X = A
.subckt ls_rcc_lh_1 A X VDDL VGND VNB VPB VPWR
XMPI INB A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNI INB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 Q2 Q3 P1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 Q1 Q1 Q2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1 Q1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 P2 INB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 Q3 Q2 P2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP6 Q4 Q4 Q3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 Q4 INB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 X Q2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN3 X Q1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
