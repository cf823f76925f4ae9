* ls_dcl_lvt_lh_1: double-current-limiter level shifter (VDDL -> VPWR), pre-layout draft.
* lvt option: the VDDL-driven devices (XMN[I36], and MPI) as nfet_01v8_lvt L 0.5 / pfet_01v8_lvt L 0.35.
* Rebuilt from the thesis (refs/000_026a33742a28be52.txt) section 2.4 (after its ref. [22]); the text
* has no figure, so the structure is our reading of it, with its device names:
*   MPI/MNI  input inverter on VDDL (MPI in the VDDL island): INB = !A
*   MP1, MP2 cross-coupled PMOS (gates Q2, Q1)
*   MN1-MN4, MN2-MN5 the two current limiters: MN1 (MN2) an NMOS diode between the PMOS drain and
*            Q1 (Q2), which also sets the reduced swing the thesis criticises (Q high = VPWR - Vtn);
*            MN4 (MN5) in parallel, gated by INB (A), gives the starting current of the rising side
*   MN3, MN6 pull-downs (gates A, INB);  MP3/MN7 output inverter on Q1: X = !Q1 = A
.subckt ls_dcl_lvt_lh_1 A X VDDL VGND VNB VPB VPWR
XMPI INB A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMNI INB A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XMP1 A1 Q2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1 A1 A1 Q1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 A1 INB Q1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Q1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5
XMP2 A2 Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 A2 A2 Q2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 A2 A Q2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 Q2 INB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5
XMP3 X Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN7 X Q1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
