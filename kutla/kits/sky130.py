from kutla.kits.base import Kit, Rule

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "contact": (66, 44),      # licon1
    "npc": (95, 20),
    "nplus": (93, 44),        # nsdm
    "pplus": (94, 20),        # psdm
    "local": (67, 20),        # li1
    "local_via": (67, 44),    # mcon
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),           # met3, the same layer as the MIM's plate
    "via3": (70, 44),
    "m4": (71, 20),           # met4, the same layer as the MIM's top
    # MIM capacitor
    "plate": (70, 20),        # met3, bottom plate and its tracks
    "capm": (89, 44),
    "cap_via": (70, 44),      # via3 from the capm to met4
    "top_via": (70, 44),      # via3 from met3 to met4
    "top": (71, 20),          # met4
}

PIN_LAYERS = {
    "local": {"pin": (67, 16), "label": (67, 5)},
    "m1": {"pin": (68, 16), "label": (68, 5)},
    "m2": {"pin": (69, 16), "label": (69, 5)},
    "m3": {"pin": (70, 16), "label": (70, 5)},
    # MIM capacitor
    "plate": {"pin": (70, 16), "label": (70, 5)},
    "top": {"pin": (71, 16), "label": (71, 5)},
}

# RULES
# Values in um from the SkyWater periphery rules as coded in the kit's KLayout deck
# (libs.tech/klayout/drc/sky130A_mr.drc) and Magic deck (libs.tech/magic/sky130A.tech).
RULES = [
    Rule("grid", 0.005, "x.1b"),
    Rule("diff_width", 0.15, "difftap.1"),
    Rule("diff_space", 0.27, "difftap.3"),
    Rule("tap_width", 0.15, "difftap.1"),
    Rule("nwell_width", 0.84, "nwell.1"),
    Rule("nwell_space", 1.27, "nwell.2a"),
    Rule("nwell_enclose_pdiff", 0.18, "difftap.8"),
    Rule("nwell_enclose_ntap", 0.18, "difftap.10"),
    Rule("ndiff_space_nwell", 0.34, "difftap.9"),
    Rule("implant_enclose_diff", 0.125, "nsd.5a"),
    Rule("implant_width", 0.38, "nsd.2"),
    Rule("implant_space", 0.38, "nsd.1"),
    # nsdm and psdm may abut, so the opposite implant may reach its enclosure's edge.
    Rule("implant_space_opposite_diff", 0.125, "nsd.5a, psd.5a"),
    Rule("implant_enclose_gate", 0.125, "nsd.5a, psd.5a"),
    Rule("poly_width", 0.15, "poly.1a"),
    Rule("poly_space", 0.21, "poly.2"),
    Rule("poly_space_diff", 0.075, "poly.4"),
    Rule("diff_extend_gate", 0.25, "poly.7"),
    Rule("poly_extend_gate", 0.13, "poly.8"),
    Rule("contact_size", 0.17, "licon.1"),
    Rule("contact_space", 0.17, "licon.2"),
    Rule("diff_enclose_contact", 0.04, "licon.5a"),
    Rule("diff_enclose_contact_one", 0.06, "licon.5c"),
    Rule("tap_enclose_contact_one", 0.12, "licon.7"),
    Rule("poly_enclose_contact", 0.05, "licon.8"),
    Rule("poly_enclose_contact_one", 0.08, "licon.8a"),
    Rule("contact_space_gate", 0.055, "licon.11"),
    Rule("poly_contact_space_diff", 0.19, "licon.14"),
    Rule("poly_contact_space_pdiff", 0.235, "licon.9 + psd.5a"),
    Rule("npc_enclose_poly_contact", 0.1, "licon.15"),
    Rule("npc_space_diff_contact", 0.09, "licon.4"),
    Rule("npc_width", 0.27, "npc.1"),
    Rule("local_width", 0.17, "li.1"),
    Rule("local_space", 0.17, "li.3"),
    Rule("local_enclose_contact_one", 0.08, "li.5"),
    Rule("local_min_area", 0.0561, "li.6"),
    Rule("local_via_size", 0.17, "ct.1"),
    Rule("local_via_space", 0.19, "ct.2"),
    Rule("m1_enclose_local_via", 0.03, "m1.4"),
    Rule("m1_enclose_local_via_one", 0.06, "m1.5"),
    Rule("m1_width", 0.14, "m1.1"),
    Rule("m1_space", 0.14, "m1.2"),
    Rule("m1_min_area", 0.083, "m1.6"),
    Rule("via1_size", 0.15, "via.1a"),
    Rule("via1_space", 0.17, "via.2"),
    Rule("m1_enclose_via1", 0.055, "via.4a"),
    Rule("m1_enclose_via1_one", 0.085, "via.5a"),
    Rule("m2_width", 0.14, "m2.1"),
    Rule("m2_space", 0.14, "m2.2"),
    Rule("m2_enclose_via1", 0.055, "m2.4"),
    Rule("m2_enclose_via1_one", 0.085, "m2.5"),
    Rule("m2_min_area", 0.0676, "m2.6"),
    # LU.2 asks 15 um from N-diffusion to a P-tap. The Magic deck grows the tap contacts by
    # 17 steps of 0.84 um and one of 0.635 um, so its reach is 14.915 um from a tap contact.
    Rule("latchup_tap_distance", 14.915, "LU.2 (Magic deck)"),
    # MIM capacitor
    # The bottom plate is met3, the top metal met4, and via3 serves as both cap_via and top_via.
    Rule("capm_width", 1.0, "capm.1"),
    Rule("capm_space", 0.84, "capm.2a"),
    Rule("plate_enclose_capm", 0.14, "capm.3"),
    Rule("capm_enclose_cap_via", 0.14, "capm.4"),
    Rule("capm_space_top_via", 0.14, "capm.5"),
    # Magic's capm.11 (1.34 um to unrelated metal3) is the binding form of the KLayout
    # deck's capm.2b_a, which asks 1.2 um from the plate grown by 0.14 um.
    Rule("capm_space_plate", 1.34, "capm.11 (Magic deck), capm.2b_a"),
    Rule("cap_via_size", 0.2, "via3.1"),
    Rule("cap_via_space", 0.2, "via3.2"),
    Rule("top_via_size", 0.2, "via3.1"),
    Rule("top_via_space", 0.2, "via3.2"),
    Rule("plate_enclose_top_via", 0.06, "via3.4"),
    Rule("plate_enclose_top_via_one", 0.09, "via3.5"),
    Rule("plate_width", 0.3, "m3.1"),
    Rule("plate_space", 0.3, "m3.2"),
    Rule("plate_wide_space", 0.4, "m3.3cd"),
    Rule("plate_min_area", 0.24, "m3.6"),
    Rule("top_enclose_cap_via", 0.065, "m4.3"),
    Rule("top_enclose_top_via", 0.065, "m4.3"),
    Rule("top_width", 0.3, "m4.1"),
    Rule("top_space", 0.3, "m4.2"),
    Rule("top_wide_space", 0.4, "m4.5ab"),
    Rule("top_min_area", 0.24, "m4.4a"),
    # Vias and metals above met2, for routing
    Rule("via2_size", 0.2, "via2.1a"),
    Rule("via2_space", 0.2, "via2.2"),
    Rule("m2_enclose_via2", 0.04, "via2.4"),
    Rule("m2_enclose_via2_one", 0.085, "via2.4a, via2.5"),
    Rule("m3_width", 0.3, "m3.1"),
    Rule("m3_space", 0.3, "m3.2"),
    Rule("m3_wide_space", 0.4, "m3.3cd"),
    Rule("m3_enclose_via2", 0.065, "m3.4"),
    Rule("m3_min_area", 0.24, "m3.6"),
    Rule("via3_size", 0.2, "via3.1"),
    Rule("via3_space", 0.2, "via3.2"),
    Rule("m3_enclose_via3", 0.06, "via3.4"),
    Rule("m3_enclose_via3_one", 0.09, "via3.5"),
    Rule("m4_width", 0.3, "m4.1"),
    Rule("m4_space", 0.3, "m4.2"),
    Rule("m4_enclose_via3", 0.065, "m4.3"),
    Rule("m4_min_area", 0.24, "m4.4a"),
]

KIT = Kit(
    name="sky130",
    signoff_name="sky130",
    layers=LAYERS,
    pin_layers=PIN_LAYERS,
    rules={rule.name: rule for rule in RULES},
    devices={
        "nfet": "sky130_fd_pr__nfet_01v8",
        "pfet": "sky130_fd_pr__pfet_01v8",
        # MIM capacitor
        "mim": "sky130_fd_pr__cap_mim_m3_1",
    },
    # Smallest W of the 1.8 V devices whose model bins cover every L in ngspice
    # (libs.tech/combined/continuous/models_fet.spice).
    w_range=(0.42, 100.0),
    l_range=(0.15, 20.0),
    vdd=1.8,
    vdd_range=(1.62, 1.98),
    extra={
        "mirror_unit": (2.0, 1.0),      # default W and L of a mirror's unit device, um
        "model_library": "sky130A/libs.tech/combined/sky130.lib.spice",
        "mismatch_section": "tt_mm",   # typical with MC_MM_SWITCH=1, as signoff loads it for samples
        # MIM capacitor
        # sw_cap_mim_ca and sw_cap_mim_dw at the nominal cap corner, in fF/um2 and um
        # (libs.tech/combined/continuous/parameters_cap_nom.spice). The model that signoff
        # simulates (libs.tech/combined/continuous/models_capacitors.spice) takes
        # C = ca (W + dw) (L + dw), so its perimeter term is ca dw (W + L) and cp stays 0.
        "mim": {"ca": 2.0, "dw": 0.15, "cp": 0.0},
        # the same at the high and low cap corners (parameters_cap_high.spice, parameters_cap_low.spice)
        "mim_corners": {"high": {"ca": 2.23, "dw": 0.245}, "low": {"ca": 1.78, "dw": 0.055}},
    },
)
