# Row template of the gatedsampling library

namespace eval gs {

    # Grid and site
    variable grid 0.005
    variable site_name gs_site
    variable site_width 0.48
    variable row_height 3.33

    # Routing tracks
    variable li1_pitch 0.48
    variable li1_offset 0.24
    variable met1_pitch 0.37
    variable met1_offset 0.185
    variable met1_tracks 9

    # Power rails
    variable rail_met1_width 0.48
    variable rail_li1_width 0.17

    # Wells and implants
    variable nwell_bottom 1.665
    variable nwell_top 3.52
    variable nwell_side_extension 0.19
    variable implant_split 1.665
    variable implant_bottom -0.19
    variable implant_top 3.52
    variable tap_implant_strip 0.38

    # Side clearances
    variable side_li1 0.085
    variable side_met1 0.07
    variable side_poly 0.105
    variable side_diff 0.135

    # Kit rules the generators use
    variable li1_width 0.17
    variable li1_space 0.17
    variable met1_width 0.14
    variable met1_space 0.14
    variable mcon_size 0.17
    variable mcon_met1_enclosure 0.03
    variable mcon_met1_enclosure_end 0.06
    variable licon_size 0.17
    variable poly_space 0.21
    variable poly_diff_extension 0.13
    variable nwell_pdiff_enclosure 0.18
    variable nwell_ndiff_space 0.34

    # Device rows
    variable ndiff_bottom 0.29
    variable ndiff_top_max 0.84
    variable pdiff_top 3.05
    variable pdiff_bottom_min 2.09
    variable contact_offset 0.145
    variable break_pitch 0.56
    variable strip_offset 0.12
    variable strip_bottom 0.27
    variable strip_top 3.07

    # Gate contact levels between the rows
    variable low_li_bottom 1.03
    variable low_li_top 1.38
    variable low_licon 1.205
    variable low_track 1.295
    variable high_li_bottom 1.55
    variable high_li_top 1.90
    variable high_licon 1.725
    variable high_track 1.665
    variable poly_pad_half_width 0.135
    variable poly_pad_extension 0.08

    # Tap spacing for tapcell
    variable tap_distance 14
}
