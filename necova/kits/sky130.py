from . import DeviceKind, Kit, Routing, Rule, Simulation

DEVICES = {
    "pfet": DeviceKind("sky130_fd_pr__pfet_01v8_lvt", min_width_um=0.42, min_length_um=0.35,
                       max_width_um=100.0, max_length_um=20.0, polarity="p",
                       vt_mismatch_mv_um=10.89),
    "nfet": DeviceKind("sky130_fd_pr__nfet_01v8_lvt", min_width_um=0.42, min_length_um=0.15,
                       max_width_um=100.0, max_length_um=20.0, vt_mismatch_mv_um=5.456),
}

# gds layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# names as in the periphery rules of the sky130 design rule manual
RULES = {
    "nwell.1": Rule(0.84, "nwell width"),
    "nwell.2a": Rule(1.27, "nwell spacing, wells merge below"),
    "difftap.1": Rule(0.15, "diff and tap width"),
    "difftap.2": Rule(0.42, "transistor width"),
    "difftap.3": Rule(0.27, "diff and tap spacing"),
    "difftap.8": Rule(0.18, "nwell enclosure of p+ diff"),
    "difftap.9": Rule(0.34, "n+ diff spacing to nwell"),
    "difftap.10": Rule(0.18, "nwell enclosure of n+ tap"),
    "difftap.11": Rule(0.13, "p+ tap spacing to nwell"),
    "lu.2": Rule(15.0, "n+ diff distance to a p+ tap contact, as Magic checks it (6 um near pads)"),
    "lu.3": Rule(15.0, "p+ diff distance to an n+ tap, as Magic checks it"),
    "poly.1a": Rule(0.15, "poly width"),
    "poly.1b": Rule(0.35, "pfet_01v8_lvt gate length"),
    "poly.2": Rule(0.21, "poly spacing"),
    "poly.4": Rule(0.075, "poly spacing to diff"),
    "poly.5": Rule(0.055, "poly spacing to tap"),
    "poly.7": Rule(0.25, "diff extension past the gate"),
    "poly.8": Rule(0.13, "poly extension past diff"),
    "licon.1": Rule(0.17, "licon size"),
    "licon.2": Rule(0.17, "licon spacing"),
    "licon.5c": Rule(0.06, "diff enclosure of licon in one direction"),
    "licon.7": Rule(0.12, "tap enclosure of licon in one direction"),
    "licon.8a": Rule(0.08, "poly enclosure of licon in one direction"),
    "licon.9": Rule(0.11, "poly licon spacing to psdm"),
    "licon.11": Rule(0.055, "diff licon spacing to gate"),
    "licon.14": Rule(0.19, "poly licon spacing to diff"),
    "licon.15": Rule(0.10, "npc enclosure of poly licon"),
    "npc.1": Rule(0.27, "npc width"),
    "npc.2": Rule(0.27, "npc spacing"),
    "npc.4": Rule(0.09, "npc spacing to gate"),
    "psd.5a": Rule(0.125, "psdm enclosure of p+ diff"),
    "psd.5b": Rule(0.125, "psdm enclosure of p+ tap"),
    "nsd.5a": Rule(0.125, "nsdm enclosure of n+ diff"),
    "nsd.5b": Rule(0.125, "nsdm enclosure of n+ tap"),
    "psd.1": Rule(0.38, "psdm and nsdm spacing"),
    "lvtn.2": Rule(0.38, "lvtn spacing"),
    "lvtn.4b": Rule(0.18, "lvtn enclosure of the gate"),
    "li.1": Rule(0.17, "li width"),
    "li.3": Rule(0.17, "li spacing"),
    "li.5": Rule(0.08, "li enclosure of licon on two sides"),
    "ct.1": Rule(0.17, "mcon size"),
    "ct.2": Rule(0.19, "mcon spacing"),
    "m1.1": Rule(0.14, "met1 width"),
    "m1.2": Rule(0.14, "met1 spacing"),
    "m1.5": Rule(0.06, "met1 enclosure of mcon on two sides"),
    "via.1a": Rule(0.15, "via size"),
    "via.2": Rule(0.17, "via spacing"),
    "via.5a": Rule(0.085, "met1 enclosure of via on two sides"),
    "m2.1": Rule(0.14, "met2 width"),
    "m2.2": Rule(0.14, "met2 spacing"),
    "m2.5": Rule(0.085, "met2 enclosure of via on two sides"),
    "via2.1a": Rule(0.2, "via2 size"),
    "via2.5": Rule(0.085, "met2 enclosure of via2 on two sides"),
    "m3.1": Rule(0.3, "met3 width"),
    "m3.2": Rule(0.3, "met3 spacing"),
    "m3.3d": Rule(0.4, "met3 spacing to met3 wider than 3 um"),
    "m3.4": Rule(0.065, "met3 enclosure of via2"),
    "m3.6": Rule(0.24, "met3 area, in um2"),
    "via3.1": Rule(0.2, "via3 size"),
    "via3.2": Rule(0.2, "via3 spacing"),
    "via3.5": Rule(0.09, "met3 enclosure of via3 on two sides"),
    "m4.1": Rule(0.3, "met4 width"),
    "m4.3": Rule(0.065, "met4 enclosure of via3"),
    "capm.2b": Rule(1.2, "spacing of MIM bottom plates, each capm grown by capm.3"),
    "capm.3": Rule(0.14, "met3 enclosure of capm"),
    "capm.4": Rule(0.14, "capm enclosure of via3"),
    "capm.8": Rule(0.14, "via2 spacing to capm"),
    "capm.11": Rule(0.5, "capm spacing to met3 that is not under it"),
}

# the models leave as, ad, ps and pd at zero, which drops the junctions, so every instance gives
# them with 0.29 um of diffusion beside the gate as the kit's symbols do. phi0 = 0.85 V is near
# 2 phi_F for the 1.7e17 cm-3 channel doping of the lvt models; the tables' forward-bias range cannot
# separate it from gamma, so the body-effect fit holds it fixed
SIMULATION = Simulation(
    library="sky130A/libs.tech/combined/sky130.lib.spice",
    sections={process: process for process in ("tt", "ff", "ss", "fs", "sf")},
    mismatch_sections={process: f"{process}_mm" for process in ("tt", "ff", "ss", "fs", "sf")},
    probe="@m.{instance}.m{model}[{name}]",
    operating_point={"gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg"},
    table_lengths_um={"pfet": (0.35, 0.5, 1, 2, 4, 8, 16), "nfet": (0.15, 0.5, 1, 2, 4, 8, 16)},
    table_widths_um={"pfet": (0.42, 1, 2, 5, 7, 10), "nfet": (0.42, 1, 2, 5, 10)},
    diffusion_um=0.29,
    surface_potential_v=0.85,
    pnp="{collector} {base} {emitter} sky130_fd_pr__pnp_05v5_W0p68L0p68",
)

# where the sizing tool starts its search, in unit counts and (W, L, units) in um; the values came from
# signoff's benches on the schematic at every corner and the tool's predictions of each trial, recorded in
# doc/design_review.rst and the README
VDBA_START = {
    "bias_nfet": (2, 16, 1), "bias_diode_units": 10, "bias_output_units": 4,
    "bias_pfet": (2, 8, 1), "pfet_diode_units": 4,
    "tail_units": 10, "pair": (5, 2, 4), "load": (10, 4, 3), "load_output": (10, 4, 3),
    "mirror": (7, 8, 1), "mirror_output": (7, 8, 1),
    "reference_copy_units": 2, "replica": (10, 8, 4), "reference_sink_units": 1, "clamp": (0.42, 8, 1),
    "buffer_tail_units": 6, "buffer_pair": (2, 8, 3), "buffer_replica": (2, 8, 1), "buffer_mirror": (10, 8, 2),
    "buffer_output": (10, 4, 2), "buffer_load_units": 8, "replica_copy_units": 2, "replica_sink_units": 1,
    "miller_pf": 0.32,
}

# the capacitance of the drawn VDBA on its inner nets in fF, from signoff's extraction ("c") of the layout of
# commit 97f5400: to the substrate and to the nets that the buffer and the OTA hold still (supply, bias,
# vcm, tail), which count as ground, and between two inner nets. It holds the n-wells of the bulk-driven
# devices on z and w and of the DTMOS mirror on pm, and the gates' poly over them
LAYOUT_FF = (
    ("z", "0", 38), ("z", "vg", 8), ("z", "bt", 1),
    ("w", "0", 50), ("w", "b1", 20), ("w", "vg", 8),
    ("b1", "0", 26), ("b1", "bt", 7), ("b1", "bm", 3),
    ("bm", "0", 23), ("bm", "bt", 2),
    ("vg", "0", 49), ("vg", "bt", 1), ("vg", "rs", 1),
    ("bt", "0", 21), ("rs", "0", 13),
    ("da", "0", 36), ("db", "0", 31), ("da", "db", 10), ("pm", "0", 41),
)

ROUTING = Routing(
    strip="met1", strip_via="via", bus="met2", trunk_via="via2", trunk="met3",
    strip_via_size="via.1a", strip_via_enclosures=("via.5a", "m2.5"), strip_space="m1.2", bus_space="m2.2",
    trunk_via_size="via2.1a", trunk_via_enclosures=("via2.5", "m3.4"), trunk_space="m3.2", trunk_wide_space="m3.3d",
    implant_space="psd.1",
)

KIT = Kit(
    name="sky130",
    pdk="sky130A",
    length_scale=1e-6,
    grid_nm=5,
    devices=DEVICES,
    layers=LAYERS,
    rules=RULES,
    metals=("li1", "met1", "met2"),
    simulation=SIMULATION,
    vdba_start=VDBA_START,
    mim_perimeter_ff_um=0.15,
    mim_model="sky130_fd_pr__cap_mim_m3_1",
    instance_words="nf=1",
    # z's wiring and wells are in layout_ff, so no separate allowance
    z_wiring_ff=0.0,
    layout_ff=LAYOUT_FF,
    routing=ROUTING,
    lef_names={"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"},
    well_spacing_um=RULES["nwell.2a"].value_um,
    well_enclosure_um=RULES["difftap.8"].value_um,
    # the models are binned in W and L, so between the table sizes I_D is far from the blend of its
    # neighbours (+31 % at W/L = 7/1.5 um); lookups stay on the grid
    grid_sizes_only=True,
    layer_properties="sky130A/libs.tech/klayout/tech/sky130A.lyp",
)
