source [file join [file dirname [file normalize [info script]]] limits.tcl]

namespace eval template {
    variable limits [file join [file dirname [file dirname [file normalize [info script]]]] signoff sicle.limits.toml]

    variable kit ihp-sg13g2
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos

    # cell frame
    variable height 5040
    variable site 480
    variable track 420
    variable middle 2520
    variable rail 440

    # tap strips, centred on the cell edges like the rails
    variable strip 300

    # lengths in nm; the least n-to-p gap is the locked specification's row np_gap
    variable gap_min [expr {round([::limits::spec $limits np_gap min] * 1000)}]
    variable gap_max 2000

    # device rows start this far from the cell edges
    variable row_edge 480

    # device sizes
    variable length 130
    variable width_min 150
    variable inverter_n 800
    variable inverter_p 1200
    # stack device widths by stack height
    variable stack_n {1 800 2 1000 3 1200 4 1400 5 1500}
    variable stack_p {1 1200 2 1500 3 1560 4 1560 5 1560}
    variable keeper_width 150
    # series keeper devices: n fights the p stack, p fights the n stack
    variable keeper_n {2 3 3 4 4 6}
    variable keeper_p {2 2 3 3 4 3}
    # arbiter: latch NAND3 devices, filter devices and the fingers of each grant's sense inverter
    # (doc/arbiter.rst, Sizing)
    variable mutex_latch_n 1000
    variable mutex_latch_p 1000
    variable mutex_request_n 1150
    variable mutex_request_p 600
    variable mutex_hold_n 1150
    variable mutex_hold_p 150
    variable mutex_filter_n 300
    variable mutex_filter_p 600
    variable mutex_sense_n 600
    variable mutex_sense_p 300
    variable tie_diode_n 300
    variable tie_diode_p 450
    variable tie_out_n 700
    variable tie_out_p 1000

    # SG13G2 layout rules used by the drawing (SG13G2 layout rules, sections 5.5 to 5.19)
    variable activ_space 210
    variable activ_extension 230
    variable gate_endcap 180
    variable poly_space 180
    variable poly_to_activ 70
    variable cont 160
    variable cont_space 180
    variable cont_in_activ 70
    variable cont_in_poly 70
    variable cont_to_poly 110
    variable polycont_to_activ 140
    variable metal_width 160
    variable metal_space 180
    variable metal_endcap 50
    variable pin_width 210
    variable pin_height 440
    # half a Via1 (0.19 um) and its Metal1 endcap, above and below a track crossing
    variable via_pad 145
    variable nwell_tie_enclosure 240
    variable nwell_ptie_margin 310
    variable implant_space 310
    variable implant_over_tie 30
    variable psd_over_pdiff 180
    variable psd_over_pgate 300
    variable psd_to_ntie 30

    # Poly lines that carry a net under the other nets' Metal1, one below the n row and one above the
    # p row, each aligned to the edge of its contact pads that faces its rail, where the Metal1 over a
    # pad's contact keeps a Metal1 space from the rail. A row then ends a gate endcap and a poly
    # space from its line.
    variable poly_line 130
    variable poly_pad [expr {$cont + 2 * $cont_in_poly}]
    variable line_below [expr {$rail / 2 + $metal_space + $metal_endcap - $cont_in_poly}]
    variable line_above [expr {$height - $rail / 2 - $metal_space - $metal_endcap + $cont_in_poly - $poly_pad}]
    variable poly_row_edge [dict create \
        n [expr {$line_below + $poly_line + $poly_space + $gate_endcap}] \
        p [expr {$height - ($line_above - $poly_space - $gate_endcap)}]]
}

proc template::site_centre {k} {
    variable site
    return [expr {$site / 2 + $k * $site}]
}

proc template::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "unknown kit '$name': SICLE cells are drawn for $kit only"
    }
    if {[info exists ::env(PDK_ROOT)] && ![file isdirectory [file join $::env(PDK_ROOT) $name]]} {
        error "kit $name not found under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $name
}
