# SKY130 design-rule values (um) that the retargeter draws by.
# Rule names are those of the SkyWater periphery rules; values as the kit's Magic deck checks them.
namespace eval ds {
    variable R [dict create \
        licon       0.17  \
        diff_licon  0.04  \
        diff_licon1 0.06  \
        li_licon1   0.08  \
        poly_licon  0.05  \
        poly_licon1 0.08  \
        poly_w      0.15  \
        poly_endcap 0.13  \
        diff_poly   0.25  \
        nfet_wmin   0.36  \
        pfet_wmin   0.42  \
        li_w        0.17  \
        li_s        0.17  \
        mcon        0.17  \
        nwell_pdiff 0.18  \
        tap_licon1  0.12  \
        sdm_area    0.0702 \
        npc_licon   0.10  \
        sdm_diff    0.125 \
        sdm_space   0.38  \
        rmp_licon   0.08  \
        diff_s      0.27  \
        nwell_s     1.27  \
        nwell_w     0.84  \
        nwell_ndiff 0.34  \
        met1_mcon   0.03  \
        met1_mcon1  0.06  \
        poly_s      0.21  \
        licon_gate  0.055 \
        vt_encl     0.18  \
        vt_space    0.36  \
        vt_lvt_hvt  0.74  \
        vt_sd_space 0.415 \
        vt_w        0.38  \
        pfet_lvt_l  0.35  \
        psdm_licon  0.11  \
        via1        0.26  \
        via1_pad    0.32  \
        met2_w      0.14  \
        npc_s       0.27  \
    ]
    # licon.5a/5c, li.5, licon.8/8a, poly.1a, poly.8, poly.7 (diffusion past a gate), minimum
    # device widths of the kit's fet models, li.1, li.3, ct.1, diff/tap.8 (nwell over pdiff), licon.7, nsd.10b/psd.10b (a tap's minimum area, 0.07011),
    # nsd.5a/psd.5a (implant enclosure of diffusion), nsdm.2/psdm.2 (implant spacing), npc.4 (npc enclosure of a poly licon, as Magic's GDS output draws it),
    # difftap.3 (diffusion space), nwell.2a (nwell space), nwell.1 (nwell width), diff/tap.9 (nwell to ndiff), ct.4/met1 (met1 enclosure of mcon, 0.03 and 0.06 in one direction),
    # rmp_licon: the poly resistor body's clearance from its end contacts (our choice, checked by both decks)
    # poly.2 (poly space), licon.11 (diffusion licon to gate), hvtp.3/lvtn.4b (hvtp and lvtn
    # enclosure of a gate, as Magic grows them), hvtp.4/lvtn.3a (a gate of another threshold
    # flavour from that implant: Magic checks gate to gate, 0.18 + 0.18), lvtn.9 (lvtn to hvtp,
    # gate to gate: 0.38 + 0.18 + 0.18), hvtp.1/hvtp.2/lvtn.1a/lvtn.2 (implant width and space),
    # poly.1b (the lvt pfet's minimum gate length), lvtn.3b (an lvt gate and another one side by side
    # along a diffusion, S/D direction: Magic checks gate edge to gate edge)
    # licon.9 (a poly licon from psdm),
    # via1 as Magic draws it (the 0.15 cut and its 0.055 enclosure), via1_pad: the met1 and met2
    # pads round it (0.085 enclosure of the cut on every side, via.5a/m2.5), m2.1, npc.2
    proc rule {name} { variable R; dict get $R $name }

    # The kit's devices by type and threshold flavour: the Magic device type painted over the
    # gate (Magic grows the flavour's implant, hvtp or lvtn, around it) and the sky130_fd_pr
    # device it extracts as. There is no hvt nfet in sky130A.
    variable devices [dict create \
        nfet [dict create standard {magic nfet    model sky130_fd_pr__nfet_01v8} \
                          lvt      {magic nfetlvt model sky130_fd_pr__nfet_01v8_lvt}] \
        pfet [dict create standard {magic pfet    model sky130_fd_pr__pfet_01v8} \
                          hvt      {magic pfethvt model sky130_fd_pr__pfet_01v8_hvt} \
                          lvt      {magic pfetlvt model sky130_fd_pr__pfet_01v8_lvt}] \
    ]
    # The implant layer of a flavour (a Magic mask-hint and GDS layer name).
    variable vt_layer {hvt HVTP lvt LVTN}
    proc device {type flavour key} { variable devices; dict get $devices $type $flavour $key }
}
