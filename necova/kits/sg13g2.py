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
)

KIT = Kit(
    name="sg13g2",
    pdk="ihp-sg13g2",
    length_scale=1.0,
    grid_nm=5,
    devices=DEVICES,
    layers={},
    rules={},
    simulation=SIMULATION,
)
