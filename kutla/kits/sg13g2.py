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
}

PIN_LAYERS = {
    "m1": {"pin": (8, 2), "label": (8, 25)},
    "m2": {"pin": (10, 2), "label": (10, 25)},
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
    },
)
