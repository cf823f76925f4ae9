* ls_lecc_lvt_lh_1: logic-error-correction level shifter (VDDL -> VPWR), pre-layout draft.
* lvt option: the VDDL-driven devices (XMN[I135], and MPI) as nfet_01v8_lvt L 0.5 / pfet_01v8_lvt L 0.35.
* Rebuilt from A. Vignesh, J. Selvakumar, "Performance Analysis of Various Level Shifters using
* LECC" (refs/001_f15a9c4515b2c2b1.txt, after Osaki & Hirose, JSSC 47(7)); names as the text where
* it gives them:
*   MPI/MNI  input inverter on VDDL (MPI in the VDDL island): INB = !A
*   MP2      PMOS diode: the operating current, drawn only by the LECC
*   LLECC    MN1 (gate INB) + MN2 (gate X) in series from MP2: current while A = 0 and X = 1
*   HLECC    MP1 (gate X) / MN3 (gate A) first stage H; MN4 (gate H) + MN5 (gate A) in series from
*            MP2: current while A = 1 and X = 0
*   comparator (two stages): MP5 tail mirror of MP2, PMOS pair MP7 (A) / MP8 (INB) with NMOS
*            mirror load MN6/MN7; second stage MP6 (mirror of MP2) and MN8 (gate D2) on O
*   MP9/MN9 O -> OB; MP10/MN10 OB -> X; MPK/MNK a weak keeper inverter OB -> O (O is driven only
*            while the LECC sees an error), ours: the text relies on leakage to keep OUT
.subckt ls_lecc_lvt_lh_1 A X VDDL VGND VNB VPB VPWR
XMPI INB A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMNI INB A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* current reference fed by the LECC only
XMP2 P P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* LLECC
XMN1 P INB L1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5
XMN2 L1 X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* HLECC
XMP1 H X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 H A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XMN4 P H H1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 H1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5
* comparator, first stage: PMOS pair (inputs near ground), NMOS mirror load
XMP5 T P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP7 D1 A T VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP8 D2 INB T VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN6 D1 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 D2 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* second stage: MP6 from the same reference, MN8 from the first stage
XMP6 O P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN8 O D2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output buffer and a weak keeper on O (O is driven only while the LECC sees an error)
XMP9 OB O VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN9 OB O VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPK O OB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
XMNK O OB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMP10 X OB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN10 X OB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
