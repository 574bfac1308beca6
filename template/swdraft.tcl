# slice template, in um
namespace eval template {

    # row and site
    variable site_name      CoreSite
    variable site_width     0.48
    variable row_height     3.78

    # Metal1 rails on the edges
    variable rail_width     0.44

    # sg13g2_inv_1 wells and implant
    variable nwell_bottom   1.75
    variable nwell_top      4.17
    variable nwell_overhang 0.24
    variable psd_bottom     1.76
    variable psd_top        3.60
    variable psd_overhang   0.07
    variable ptap_bottom   -0.15
    variable ptap_top       0.15
    variable ptap_psd_overhang 0.03
    variable ntap_bottom    3.63
    variable ntap_top       3.93

    # Every slice taps the well and the substrate under its rails, one contact
    # a site as in the kit, so rows need no tap cells and sw_tapcap only closes
    # the wells at the row ends.
    variable tap_contact_offset 0.16
    variable tap_contact_pitch  0.48
    variable tapcap_sites       2

    # Keep every gate inside these bands, so that the pSD band above stays
    # exactly the kit's. n gates also keep the pSD space from the tap's pSD,
    # which reaches past the tap itself.
    variable ndiff_bottom   0.48
    variable ndiff_top      1.44
    variable pgate_bottom   2.06
    variable pgate_top      3.30
    variable gate_contact_y 1.68

    # Every ring stage is as wide as sw_rstage, the widest: its devices span
    # 12.725 um, which leaves 0.11 um, just over half the Activ space, at each
    # side of 27 sites. The plan allows it no more than 28.
    variable ring_stage_sites 27
    variable ring_stage_sites_most 28
    variable ring_stage_width [expr {$ring_stage_sites * $site_width}]

    # Metal2 tracks, centre y. Keep forward and reverse three pitches apart:
    # they carry the outputs of neighbouring stages the whole row long, and at
    # one pitch they coupled 2 fF a stage and a sharp R edge kicked a held Y by
    # 13 % of VDD at ss.
    variable handshake_separation 1.26
    variable track_forward  1.26
    variable track_reverse  2.52
    variable track_kz       2.94
    variable via1_landing   0.21
    variable metal1_space   0.18

    # Metal3 tracks, centre y. Each load line takes a Via2 down to LD's
    # Metal2, so it keeps that landing clear of the rail vias' Metal2 pads;
    # the top track, 3.36, does not, and carries no load line.
    variable track_vb       0.84
    variable track_rst      1.68
    variable track_ldlow    2.10
    variable track_ldhigh   2.52
    variable track_ks       2.94

    # The routed block's power grid drops Via1 and Via2 onto the rails wherever
    # a strap crosses them, over any cell, with pads of these heights on Metal2
    # and Metal3. KS runs on Metal3 because the top Metal2 track came within the
    # Metal2 space of these pads, and no lower Metal2 track is free across a
    # NOR stage.
    variable rail_via_metal2 0.29
    variable rail_via_metal3 0.20

    # Track wires are 0.21 um, wide enough to enclose a via cut on both sides.
    variable track_width    0.21

    # kit rules in use
    variable metal2_width   0.20
    variable metal2_space   0.21
    variable metal3_width   0.20
    variable metal3_space   0.21
    variable track_pitch    0.42
    variable nwell_to_ndiff 0.31
    variable nwell_over_pdiff 0.31
    variable gate_to_tap    0.30
    variable psd_to_ngate   0.30
    variable psd_bloat      0.30
}
