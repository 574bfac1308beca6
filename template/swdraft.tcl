# swdraft slice template
#
# Every layout script, the tiler and the LEF writer source this file. Lengths
# are in micrometres. The kit figures are those of sg13g2_inv_1 in the kit's
# GDS.

namespace eval template {

    # row
    variable site_name      CoreSite
    variable site_width     0.48
    variable row_height     3.78

    # rails, Metal1, centred on the bottom and top edges
    variable rail_width     0.44

    # wells and implant, as in sg13g2_inv_1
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

    # Tap policy: every slice ties the well to VDD and the substrate to VSS
    # under its rails, one contact a site as in the kit, so rows need no tap
    # cells; sw_tapcap only closes the wells at row ends.
    variable tap_contact_offset 0.16
    variable tap_contact_pitch  0.48
    variable tapcap_sites       2

    # device bands: no gate may leave them, so that the implant band above
    # stays exactly the kit's. n gates keep the kit's pSD space from the pSD
    # over the substrate tap, which reaches past the tap itself.
    variable ndiff_bottom   0.48
    variable ndiff_top      1.44
    variable pgate_bottom   2.06
    variable pgate_top      3.30
    variable gate_contact_y 1.68

    # Ring-stage width, shared by every ring stage and set by sw_rstage: the
    # plan's NOR-Left core with RST and LD comes to about 32 transistors, the
    # kit's latches and flip-flops take 0.35 to 0.45 um a transistor, and the
    # two K pin vias need one more site at the right edge.
    variable rstage_transistors 32
    variable kit_um_per_transistor 0.40
    variable kpin_room 0.48
    variable ring_stage_sites 28
    variable ring_stage_width [expr {$ring_stage_sites * $site_width}]

    # Metal2 handshake tracks, centre y. Forward and reverse run the whole row
    # and carry the outputs of neighbouring stages, so they sit three pitches
    # apart: at one pitch they coupled 2 fF a stage, and a sharp R edge kicked a
    # held Y by 13 % of VDD at ss.
    variable handshake_separation 1.26
    variable track_forward  1.26
    variable track_reverse  2.52
    variable track_kz       2.94
    variable via1_landing   0.21
    variable metal1_space   0.18

    # Metal3 tracks, centre y: the macro's lines, and KS of the NOR stages.
    # KS left Metal2 when the routed block showed its top track within the
    # Metal2 space of the grid's rail vias; no lower Metal2 track is free
    # across a NOR stage.
    variable track_vb       0.84
    variable track_rst      1.68
    variable track_ldhigh   2.52
    variable track_ks       2.94
    variable track_ldlow    3.36

    # The platform's power grid drops a via stack onto the rails wherever a
    # strap crosses them, over any cell. pdngen's Via1 and Via2 on a 0.44 um
    # rail have pads of these heights on Metal2 and Metal3, centred on the rail.
    variable rail_via_metal2 0.29
    variable rail_via_metal3 0.20

    # track wires, wide enough to enclose a via cut on both sides
    variable track_width    0.21

    # kit rules the template leans on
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
