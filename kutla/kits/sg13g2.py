from kutla.kits.base import Kit, Rule

# LAYERS (GDS layer, datatype)
# From the kit's layer table (libs.tech/klayout/tech/sg13g2.map). There is no
# local interconnect: contacts land on Metal1. N+ diffusion is Activ without pSD,
# so the kit has no n implant layer to draw.
LAYERS = {
    "nwell": (31, 0),
    "diff": (1, 0),           # Activ
    "tap": (1, 0),            # Activ, a tie by its implant and well
    "poly": (5, 0),           # GatPoly
    "contact": (6, 0),        # Cont
    "pplus": (14, 0),         # pSD
    "m1": (8, 0),
    "via1": (19, 0),
    "m2": (10, 0),
    # MIM capacitor
    # MIM and Vmim are not in the LEF/DEF layer map; their numbers are the kit's layer
    # properties and Magic's GDS input.
    "plate": (67, 0),         # Metal5, bottom plate and its tracks
    "capm": (36, 0),          # MIM
    "cap_via": (129, 0),      # Vmim
    "top_via": (125, 0),      # TopVia1
    "top": (126, 0),          # TopMetal1
}

PIN_LAYERS = {
    "m1": {"pin": (8, 2), "label": (8, 25)},
    "m2": {"pin": (10, 2), "label": (10, 25)},
    # MIM capacitor
    "plate": {"pin": (67, 2), "label": (67, 25)},
    "top": {"pin": (126, 2), "label": (126, 25)},
}

# RULES
# Values in um from the SG13G2 layout rules as coded in the kit's KLayout deck
# (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json); rules that
# the deck does not run carry their names from the kit's Magic deck
# (libs.tech/magic/ihp-sg13g2-drc.tech).
RULES = [
    Rule("grid", 0.005, "grid"),
    Rule("diff_width", 0.15, "Act.a"),
    Rule("diff_space", 0.21, "Act.b"),
    Rule("tap_width", 0.15, "Act.a"),
    Rule("nwell_width", 0.62, "NW.a"),
    Rule("nwell_space", 1.8, "NW.b1"),
    Rule("nwell_enclose_pdiff", 0.31, "NW.c"),
    Rule("nwell_enclose_ntap", 0.24, "NW.e"),
    Rule("ndiff_space_nwell", 0.31, "NW.d"),
    # pSD enclosure of P+ Activ in an n-well; 0.03 um (pSD.c1) in the substrate.
    Rule("implant_enclose_diff", 0.18, "pSD.c"),
    Rule("implant_width", 0.31, "pSD.a"),
    Rule("implant_space", 0.31, "pSD.b"),
    # pSD to N+ Activ in an n-well; 0.03 um (pSD.d1) in the substrate.
    Rule("implant_space_opposite_diff", 0.18, "pSD.d"),
    Rule("implant_enclose_gate", 0.3, "pSD.i"),
    Rule("poly_width", 0.13, "Gat.a"),
    Rule("poly_space", 0.18, "Gat.b"),
    Rule("poly_space_diff", 0.07, "Gat.d"),
    Rule("diff_extend_gate", 0.23, "Act.c"),
    Rule("poly_extend_gate", 0.18, "Gat.c"),
    Rule("contact_size", 0.16, "Cnt.a"),
    Rule("contact_space", 0.18, "Cnt.b"),
    Rule("diff_enclose_contact_one", 0.07, "Cnt.c"),
    Rule("tap_enclose_contact_one", 0.07, "Cnt.c"),
    Rule("poly_enclose_contact", 0.07, "Cnt.d"),
    Rule("poly_enclose_contact_one", 0.07, "Cnt.d"),
    Rule("contact_space_gate", 0.11, "Cnt.f"),
    Rule("poly_contact_space_diff", 0.14, "Cnt.e"),
    Rule("poly_contact_space_pdiff", 0.14, "Cnt.e"),
    Rule("m1_width", 0.16, "M1.a"),
    Rule("m1_space", 0.18, "M1.b"),
    Rule("m1_min_area", 0.09, "M1.d"),
    Rule("m1_enclose_contact", 0.0, "M1.c"),
    Rule("m1_enclose_contact_one", 0.05, "M1.c1"),
    Rule("via1_size", 0.19, "V1.a"),
    Rule("via1_space", 0.22, "V1.b"),
    Rule("m1_enclose_via1", 0.01, "V1.c"),
    Rule("m1_enclose_via1_one", 0.05, "V1.c1"),
    Rule("m2_width", 0.2, "M2.a"),
    Rule("m2_space", 0.21, "M2.b"),
    Rule("m2_enclose_via1", 0.005, "M2.c"),
    Rule("m2_enclose_via1_one", 0.05, "M2.c1"),
    Rule("m2_min_area", 0.144, "M2.d"),
    Rule("latchup_tap_distance", 20.0, "LU.a, LU.b"),
    # MIM capacitor
    # The default deck runs MIM.c and MIM.d only; the other MIM rules come from its full rule set.
    Rule("capm_width", 1.14, "MIM.a"),
    Rule("capm_space", 0.6, "MIM.b"),
    Rule("plate_enclose_capm", 0.6, "MIM.c"),
    Rule("capm_enclose_cap_via", 0.36, "MIM.d"),
    # Magic keeps its MIM contact (Vmim grown by MIM.d) 1.117 um from its TopVia1 contact
    # (TopVia1 grown by TV1.c). With the Vmim at MIM.d from the edge, that is 1.217 um from
    # the MIM to a TopVia1. The KLayout deck has no such rule.
    Rule("capm_space_top_via", 1.22, "MIM.c + MIM.d + M5.b (Magic deck)"),
    # MIM to unrelated Metal5: the plate's enclosure and then the wide-metal spacing.
    Rule("capm_space_plate", 1.2, "MIM.c + M5.f"),
    # Vmim is drawn as TopVia1 is: the deck's MIM.h and the LVS deck take either as the MIM contact.
    Rule("cap_via_size", 0.42, "TV1.a"),
    Rule("cap_via_space", 0.42, "TV1.b"),
    Rule("top_via_size", 0.42, "TV1.a"),
    Rule("top_via_space", 0.42, "TV1.b"),
    Rule("plate_enclose_top_via", 0.1, "TV1.c"),
    Rule("plate_enclose_top_via_one", 0.1, "TV1.c"),
    Rule("plate_width", 0.2, "M5.a"),
    Rule("plate_space", 0.21, "M5.b"),
    # M5.f holds next to plates wider than 10 um, which the larger units have.
    Rule("plate_wide_space", 0.6, "M5.f"),
    Rule("plate_min_area", 0.144, "M5.d"),
    Rule("top_enclose_cap_via", 0.42, "TV1.d"),
    Rule("top_enclose_top_via", 0.42, "TV1.d"),
    Rule("top_width", 1.64, "TM1.a"),
    Rule("top_space", 1.64, "TM1.b"),
    Rule("top_wide_space", 1.64, "TM1.b"),     # TopMetal1 has no wider spacing rule
]

KIT = Kit(
    name="sg13g2",
    signoff_name="ihp-sg13g2",
    layers=LAYERS,
    pin_layers=PIN_LAYERS,
    rules={rule.name: rule for rule in RULES},
    devices={
        "nfet": "sg13_lv_nmos",
        "pfet": "sg13_lv_pmos",
        # MIM capacitor
        "mim": "cap_cmim",
    },
    # The models take any W from 0.15 um (wmin in libs.tech/ngspice/models/sg13g2_moslv_mod.lib).
    # Our rows contact every stripe through straight Activ, which needs Cnt.a + 2 Cnt.c = 0.30 um.
    w_range=(0.3, 100.0),
    l_range=(0.13, 20.0),
    vdd=1.2,
    vdd_range=(1.08, 1.32),
    # The kit's models take W and L in metres.
    length_unit="u",
    extra={
        # Default W and L of a mirror's unit device, um. The output conductance of sg13_lv_nmos
        # at L = 1 um gives a 5:6 mirror 9.5 % ratio error with its output at half the supply
        # (ff_hot_high, extracted); at L = 3 um it is 2.2 %.
        "mirror_unit": (2.0, 3.0),
        # MIM capacitor
        # cap_carea at the typical cap corner (libs.tech/ngspice/models/cornerCAP.lib) and CJSW of
        # cmim_core (capacitors_mod.lib), in fF/um2 and fF/um. cap_cmim hands W and L to the core
        # in um, so C = ca W L + cp 2 (W + L). The bcs and wcs corners scale cap_carea by 0.9 and
        # 1.1 and leave CJSW alone.
        "mim": {"ca": 1.5, "dw": 0.0, "cp": 0.04},
    },
)
