from . import DeviceKind, Kit, Simulation

# the models are stated valid up to L = 10 um; longer nfets for nanoampere mirrors rely on PSP
# outside its fitted range. phi0 takes the SKY130 value, because the body-effect fit cannot
# separate it from gamma either
DEVICES = {
    "pfet": DeviceKind("sg13_lv_pmos", min_width_um=0.15, min_length_um=0.13,
                       max_width_um=10.0, max_length_um=80.0, polarity="p",
                       vt_mismatch_mv_um=2.2, beta_mismatch_pct_um=0.33),
    "nfet": DeviceKind("sg13_lv_nmos", min_width_um=0.15, min_length_um=0.13,
                       max_width_um=10.0, max_length_um=80.0,
                       vt_mismatch_mv_um=3.9, beta_mismatch_pct_um=0.5),
}

SIMULATION = Simulation(
    library="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
    sections={process: f"mos_{process}" for process in ("tt", "ff", "ss", "fs", "sf")},
    mismatch_sections={process: f"mos_{process}_mismatch" for process in ("tt", "ff", "ss", "fs", "sf")},
    probe="@n.{instance}.n{model}[{name}]",
    operating_point={"gm": "gm", "gds": "gds", "gmb": "gmb", "cgg": "cgg"},
    table_lengths_um={"pfet": (0.13, 0.5, 1, 2, 5, 10, 20, 40, 80), "nfet": (0.13, 0.5, 1, 2, 5, 10, 20, 40, 80)},
    table_widths_um={"pfet": (0.15, 0.5, 1, 2, 5, 10), "nfet": (0.15, 0.5, 1, 2, 5, 10)},
    spiceinit="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    surface_potential_v=0.85,
    pnp="{collector} {base} {emitter} pnpMPA",
    pnp_libraries=(("ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib", "hbt_typ"),),
)

# where the sizing tool starts its search, in unit counts and (W, L, units) in um; long, narrow nfets keep
# the leakage of sg13_lv_nmos below their nanoampere branch currents
VDBA_START = {
    "bias_nfet": (0.15, 80, 1), "bias_diode_units": 5, "bias_output_units": 2,
    "bias_pfet": (1, 10, 1), "pfet_diode_units": 4,
    "tail_units": 8, "pair": (5, 2, 2), "load": (1, 20, 1), "load_output": (1, 20, 1),
    "mirror": (5, 40, 1), "mirror_output": (5, 40, 1),
    "reference_copy_units": 6, "replica": (5, 10, 1), "reference_sink_units": 1, "clamp": (0.15, 80, 1),
    "buffer_tail_units": 6, "buffer_pair": (10, 2, 2), "buffer_replica": (10, 2, 2), "buffer_mirror": (1, 80, 1),
    "buffer_output": (0.5, 20, 1),
    "buffer_load_units": 8, "replica_copy_units": 3, "replica_sink_units": 1, "miller_pf": 0.3,
}

KIT = Kit(
    name="sg13g2",
    pdk="ihp-sg13g2",
    length_scale=1.0,
    grid_nm=5,
    devices=DEVICES,
    layers={},
    rules={},
    simulation=SIMULATION,
    vdba_start=VDBA_START,
    mim_density_ff_um2=1.5,
    mim_perimeter_ff_um=0.04,
    mim_model="cap_cmim",
    mim_min_side_um=1.14,
    z_wiring_ff=40.0,
    # NW.b1 and NW.c of the kit's rule deck
    well_spacing_um=1.8,
    well_enclosure_um=0.31,
)
