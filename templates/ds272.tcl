# Source row template: 2.72 um, abuts sky130_fd_sc_hd.
# Row facts (site 0.46 x 2.72, rails, li1/met1 tracks, nwell edge) read from the kit's
# sky130_fd_sc_hd__nom.tlef and sky130_fd_sc_hd.lef; see docs/templates.md for the rules.
# The cells use the kit's own site, unithd (the LEF declares no SITE of its own), and the kit's
# device choice: hvt PMOS under an hvtp band over the p row up to the VPWR edge, as hd draws it.
# All lengths in um. Pure data: the retargeter has no template-specific code.
dict create \
    name        ds272 \
    prefix      ds272__ \
    height      2.72 \
    site        {name unithd width 0.46 own 0} \
    slot_pitch  0.23 \
    rail        {met1_w 0.48 li_w 0.17 mcon_pitch 0.46 mcon_offset 0.23} \
    tracks      {li1 {x {0.46 0.23} y {0.34 0.17}} met1 {x {0.34 0.17} y {0.34 0.17}}} \
    nwell       {ylo 1.305 overhang 0.19} \
    ndev        {ylo 0.235 yhi 0.885} \
    pdev        {ylo 1.485 yhi 2.485} \
    implant     {nsdm_top 1.015 psdm_bot 1.355 npc_lo 0.975 npc_hi 1.345} \
    pc_y        1.16 \
    rail_reach  0.40 \
    keepout     {diff 0.135 poly 0.105 npc 0.135 li 0.085 met1 0.07} \
    tap         {cell tap_1 max_distance 15.0} \
    vt          {nfet {default standard} pfet {default hvt band {flavour hvt ylo 1.25 yhi 2.72}}}
