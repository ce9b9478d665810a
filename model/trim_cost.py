import math
import shutil
from pathlib import Path

import numpy as np

from model import devices
from model.measure import bandwidth_3db, read_ngspice_table

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["sumrix", "sumrix_core", "sumrix_tia", "sumrix_pair", "sumrix_follower", "sumrix_ota", "sumrix_ota_out", "sumrix_bias",
         "sumrix_loopnet", "sumrix_supply"]

# What the legs cost is read against a plain rsil of the same Rf at 27 C, at the code that each
# corner runs: all legs off at ss_bcs_cold, two legs on at ss_hot.
CASES = {"ss_bcs_cold": 6.02, "ss_hot": 7.98}
RSIL_WIDTH = 0.5e-6
RSIL_DRAWN = 0.01e-6               # rsil is drawn this much wider than w
NOISE_BAND = (1e6, 1e9)

# From the drawn core, with the single 70 um Rf of each TIA before the trim and with the networks
# (make layout-caps; area from signoff run signoff/core.toml)
DRAWN = {"in_ff": (22.8, 26.1), "fb_ff": (None, 10.3), "area_um2": (3546, 6516)}
REFERENCE = 10e6


# NETLISTS
def plain_tia(text, length):
    """sumrix_tia with its feedback network replaced by one rsil between in and fb.

    The low-gain leg stays, so that both channels carry its off capacitance."""
    head, rest = text.split("* FEEDBACK NETWORK", 1)
    if ".ends sumrix_tia" not in rest:
        raise ValueError("spice/sumrix_tia.sp has no .ends sumrix_tia after its network")
    network = rest.split(".ends sumrix_tia", 1)[0]
    leg = "* LOW-GAIN LEG" + network.split("* LOW-GAIN LEG", 1)[1] if "* LOW-GAIN LEG" in network else ""
    return head + f"XRF in fb vss rsil w=0.5u l={length * 1e6:.4f}u\n" + leg + ".ends sumrix_tia\n"


def copy_cells(folder, plain_length=None):
    """The cells in a folder of their own, with the TIA's network made plain when a length is given."""
    cells = Path(folder) / ("plain" if plain_length else "network")
    cells.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        source = ROOT / "spice" / f"{name}.sp"
        if name == "sumrix_tia" and plain_length:
            (cells / source.name).write_text(plain_tia(source.read_text(), plain_length))
        else:
            shutil.copyfile(source, cells / source.name)
    return cells / "sumrix.sp"


def header(corner):
    models = devices.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([devices.corner_header(corner), f".include {models}/sg13g2_bondpad.lib",
                      ".option method=gear reltol=1e-4 rshunt=1e12"])


# RUNS
def rf_deck(corner, top, rsh):
    """Rf at 27 C and 1.2 V between in and fb of the main TIA alone, at the code of rsh."""
    return "\n".join([
        "Rf of the main TIA's feedback",
        header(corner),
        f".include {top}",
        f".include {ROOT / 'benches/trim.inc'}",
        f".include {ROOT / 'benches/modes.inc'}",
        f".param rsh_rsil={rsh:g}",
        ".temp 27",
        ".param vdd=1.2",
        "VDD vdd 0 {vdd}",
        "IIN 0 in dc 0",
        "XT in tm tm t0 t0n t1 t1n t2 t2n 0 vdd 0 sumrix_tia",
        "XI0 t0n trim0 0 vdd t0 inverter_pair",
        "XI1 t1n trim1 0 vdd t1 inverter_pair",
        "XI2 t2n trim2 0 vdd t2 inverter_pair",
        ".subckt inverter_pair outn in vss vdd out",
        "XN1 outn in vss vss sg13_lv_nmos w=0.5u l=0.13u",
        "XP1 outn in vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "XN2 out outn vss vss sg13_lv_nmos w=0.5u l=0.13u",
        "XP2 out outn vdd vdd sg13_lv_pmos w=1u l=0.13u",
        ".ends",
        ".control",
        "dc iin 0 1e-6 1e-6",
        "wrdata rf.txt v(tm) v(in)",
        ".endc",
        ".end",
    ]) + "\n"


def channel_deck(corner, top):
    """Whole channel: ac for the bandwidth and .noise for the input-referred noise."""
    return "\n".join([
        "SUMRIX channel for the cost of the feedback trim",
        header(corner),
        f".include {top}",
        f".include {ROOT / 'benches/fixture.sp'}",
        f".include {ROOT / 'benches/trim.inc'}",
        f".include {ROOT / 'benches/modes.inc'}",
        "VDD vdd 0 {vdd}",
        "IPH 0 in dc 0 ac 1",
        "XPD in photodiode_pad",
        "XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 sumrix",
        "XLP outp la_load",
        "XLN outn la_load",
        ".control",
        "ac dec 40 1e6 1e10",
        "wrdata channel_ac.txt v(outp) v(outn)",
        "noise v(outp,outn) iph dec 40 1e6 1e9",
        "setplot previous",
        "wrdata channel_noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def read_rf(folder):
    table = read_ngspice_table(folder / "rf.txt", columns=4)
    if table.shape[0] != 2:
        raise ValueError("rf.txt holds no two points of the dc sweep")
    drop = table[:, 1] - table[:, 3]
    return abs(drop[1] - drop[0]) / 1e-6


def channel_figures(folder):
    table = read_ngspice_table(folder / "channel_ac.txt", columns=6)
    f = table[:, 0]
    h = (table[:, 1] + 1j * table[:, 2]) - (table[:, 4] + 1j * table[:, 5])
    keep = f >= REFERENCE * (1 - 1e-9)
    noise = read_ngspice_table(folder / "channel_noise.txt", columns=2)
    band = (noise[:, 0] >= NOISE_BAND[0] * (1 - 1e-9)) & (noise[:, 0] <= NOISE_BAND[1] * (1 + 1e-9))
    density = noise[band, 1] ** 2
    rms = math.sqrt(float(np.trapezoid(density, noise[band, 0])))
    return {"bw_ghz": bandwidth_3db(f[keep], h[keep]) / 1e9, "noise_na": rms * 1e9}


def plain_length_for(rf, rsh):
    """Drawn length of one rsil of w 0.5 um with this resistance at this sheet resistance."""
    return rf / rsh * (RSIL_WIDTH + RSIL_DRAWN)


def cost(corner, rsh, folder):
    folder = Path(folder).resolve() / f"trim_cost_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    network = copy_cells(folder)
    devices.run_ngspice(rf_deck(corner, network, rsh), "rf_network", folder, ["rf.txt"])
    rf = read_rf(folder)
    plain = copy_cells(folder, plain_length_for(rf, rsh))
    devices.run_ngspice(rf_deck(corner, plain, rsh), "rf_plain", folder, ["rf.txt"])
    rf_plain = read_rf(folder)
    figures = {"rf": rf, "rf_plain": rf_plain}
    for name, top in (("network", network), ("plain", plain)):
        devices.run_ngspice(channel_deck(corner, top), f"channel_{name}", folder,
                            ["channel_ac.txt", "channel_noise.txt"])
        figures[name] = channel_figures(folder)
    return figures


def section(folder):
    """RST section with the cost of the legs and their switches at the two corners that they bind."""
    rows = {corner: cost(corner, rsh, folder) for corner, rsh in CASES.items()}
    out = ["", "Cost of the feedback trim", "-------------------------", "",
           "Each TIA's Rf is the trimmed network of ``sumrix_tia``. We set the channel against a copy whose "
           "network is one plain rsil of the same Rf at 27 C, on the schematic, at the code that each "
           "corner runs (all legs off at ss_bcs_cold, legs 1 and 2 on at ss_hot).", ""]
    rule = "=========== ========== ========== ========= =========== ============ ==============="
    out += [rule,
            "Corner      Rf network Rf plain   bw plain  bw network  noise plain  noise network",
            rule]
    for corner, row in rows.items():
        out.append(f"{corner:<11} {row['rf']:<10.0f} {row['rf_plain']:<10.0f} {row['plain']['bw_ghz']:<9.3f} "
                   f"{row['network']['bw_ghz']:<11.3f} {row['plain']['noise_na']:<12.1f} "
                   f"{row['network']['noise_na']:<15.1f}")
    out += [rule, "",
            "Rf is in Ohm at 27 C, bandwidth in GHz and noise in nA, input-referred from 1 MHz to 1 GHz. "
            "The tap's capacitance puts a zero in the feedback, so the network is faster than the plain "
            "resistor at ss_hot.", "",
            f"On the drawn core (``doc/layout.rst``) ``in`` carries {DRAWN['in_ff'][1]:.1f} fF against "
            f"{DRAWN['in_ff'][0]:.1f} fF with one plain Rf, since its spine now crosses the network band, and "
            f"fb {DRAWN['fb_ff'][1]:.1f} fF. The networks and their switches take the core from "
            f"{DRAWN['area_um2'][0]:,} to {DRAWN['area_um2'][1]:,} um2."]
    return "\n".join(out) + "\n"
