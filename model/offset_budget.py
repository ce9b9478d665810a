"""Budget of the output offset, outp - outn, term by term.

The output loop holds outp - outn at the input offset of its own OTA, plus what it leaves of the
offset that reaches the followers, divided by one plus its loop gain A k:

    sigma_out^2 = sigma_pair^2 + (gm_m / gm_p)^2 sigma_mirror^2 + (sigma_pre / (1 + A k))^2

with each Vt difference from Pelgrom's law, sigma = A_VT sqrt(2 / (W L)), the constants read from the
kit's mismatch library, and the sizes read from the netlists. The systematic term, gm ratio and loop
gain come from operating points of the schematic at each corner; the measured column reads the 40
mismatch samples of the model bench in a signoff run.
"""
import math
import re
import statistics
from pathlib import Path

from model import devices

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["ss_cold", "ff_cold", "tt", "ss_hot", "ff_hot", "ss_bcs_cold"]
SAMPLE_CORNERS = ["ss_cold", "ff_cold"]   # where eye_mismatch runs its 40 samples
EXTRA_CURRENT = 1e-6                      # drawn from outp to read the closed-loop sensitivity
WORST_OF_40 = 2.4                         # expected largest abs of 40 normal draws, in sigma


# SIZES AND CONSTANTS
def kit_mismatch():
    """A_VT of lv NMOS and PMOS in V um, from the kit's mismatch library."""
    path = devices.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise ValueError(f"{path} gives no delvto for lv {kind}")
        found[kind] = float(match.group(1))
    return found


def um(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        raise ValueError(f"size {value} is not in um")
    return float(match.group(1))


def gate_area(cell, pattern):
    """Summed W L in um2 of the devices of a cell whose instance name matches a pattern."""
    area, count = 0.0, 0
    for line in (ROOT / "spice" / f"{cell}.sp").read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or not re.fullmatch(pattern, fields[0]):
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        area += um(sizes["w"]) * um(sizes["l"])
        count += 1
    if not count:
        raise ValueError(f"spice/{cell}.sp has no device {pattern}")
    return area


def sigma_dvt(a_vt, area_um2):
    """Sigma of the Vt difference of two devices of this area each, in V."""
    return a_vt * math.sqrt(2 / area_um2)


# RUNS
def header(corner):
    models = devices.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([devices.corner_header(corner), f".include {models}/sg13g2_bondpad.lib",
                      ".option method=gear reltol=1e-4 rshunt=1e12"])


def slice_deck(corner):
    """The slice at 10 uA of light: its systematic output offset, the follower and trim gm, and the
    offset left when 1 uA more is drawn from outp, which gives 1 + A k."""
    probe = "@n.xdut.xfol.{}.nsg13_lv_nmos[{}]"
    return "\n".join([
        "SUMRIX output offset budget, slice",
        header(corner),
        f".include {ROOT / 'spice/sumrix.sp'}",
        f".include {ROOT / 'benches/fixture.sp'}",
        f".include {ROOT / 'benches/trim.inc'}",
        f".include {ROOT / 'benches/modes.inc'}",
        "VDD vdd 0 {vdd}",
        "IPH 0 in dc 10u",
        "IEXTRA outp 0 dc 0",
        "XPD in photodiode_pad",
        "XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 sumrix",
        "XLP outp la_load",
        "XLN outn la_load",
        ".control",
        "op",
        "let offset0 = v(outp) - v(outn)",
        f"let gm_f = {probe.format('xfollowp', 'gm')}",
        f"let gm_t = {probe.format('xtrimp', 'gm')}",
        f"let gm_s = {probe.format('xsinkp', 'gm')}",
        f"alter iextra dc = {EXTRA_CURRENT:g}",
        "op",
        "let offset1 = v(outp) - v(outn)",
        "echo \"offset0_v = $&op1.offset0\"",
        "echo \"offset1_v = $&offset1\"",
        "echo \"gm_f = $&op1.gm_f\"",
        "echo \"gm_t = $&op1.gm_t\"",
        "echo \"gm_s = $&op1.gm_s\"",
        ".endc",
        ".end",
    ]) + "\n"


def ota_deck(corner):
    """The output OTA alone at the corner's output level: the pair's gm and the gain from the input
    to the diode node ref, which is gm_p / (2 gm_m) below the mirror pole."""
    return "\n".join([
        "SUMRIX output offset budget, output OTA",
        header(corner),
        f".include {ROOT / 'spice/sumrix_ota_out.sp'}",
        f".include {ROOT / 'spice/sumrix_bias.sp'}",
        "VDD vdd 0 {vdd}",
        "XB nb nbs vref vdd 0 vdd 0 sumrix_bias",
        ".param vcm={vdd > 1.25 ? 0.69 : (vdd > 1.1 ? 0.57 : 0.44)}",
        "VCM cm 0 {vcm}",
        "VIN inp cm dc 0 ac 1",
        "XO inp cm out ref nb vdd vdd 0 sumrix_ota_out",
        "* out is held at ref's own level, so that ref reads the mirror alone",
        "EF out 0 refdc 0 1",
        "RF ref refdc 1G",
        "CF refdc 0 1",
        ".control",
        "op",
        "let gm_p = @n.xo.xm1.nsg13_lv_pmos[gm]",
        "let id_p = @n.xo.xm1.nsg13_lv_pmos[ids]",
        "echo \"gm_p = $&gm_p\"",
        "echo \"id_p = $&id_p\"",
        "ac lin 1 100 100",
        "let ref_gain = abs(v(ref))",
        "echo \"ref_gain = $&ref_gain\"",
        ".endc",
        ".end",
    ]) + "\n"


def echoed(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if not match:
        raise ValueError(f"the run printed no {name}")
    return float(match.group(1))


def simulate(corner, folder):
    folder = Path(folder) / f"offset_budget_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    values = {}
    for name, deck, names in (("slice", slice_deck(corner), ("offset0_v", "offset1_v", "gm_f", "gm_t", "gm_s")),
                              ("ota", ota_deck(corner), ("gm_p", "id_p", "ref_gain"))):
        devices.run_ngspice(deck, f"offset_{name}", folder)
        log = (folder / f"offset_{name}.log").read_text()
        values.update({key: echoed(log, key) for key in names})
    return values


# MEASURED
def measured(spec, corner):
    """Output and pair offsets in mV of each mismatch sample of the model bench in a signoff run."""
    folders = sorted(Path(spec, "model").glob(f"{corner}_sample_*"))
    if not folders:
        raise ValueError(f"{spec}/model holds no mismatch samples at {corner}")
    out, pair = [], []
    for folder in folders:
        log = (folder / "command.log").read_text()
        out.append(echoed(log, "offset_out_mv"))
        pair.append(echoed(log, "offset_pair_mv"))
    return out, pair


# BUDGET
def terms(corner, sim, pair_sigma_mv):
    """Each term in mV of sigma, and the systematic offset in mV."""
    a_vt = kit_mismatch()
    loop_gain = EXTRA_CURRENT / sim["gm_f"] / abs(sim["offset1_v"] - sim["offset0_v"])   # 1 + A k
    gm_ratio = 1 / (2 * sim["ref_gain"])                                                    # gm_m / gm_p
    pair = sigma_dvt(a_vt["pmos"], gate_area("sumrix_ota_out", "xm1")) * 1e3
    mirror = sigma_dvt(a_vt["nmos"], gate_area("sumrix_ota_out", r"xmd_\d+")) * 1e3 * gm_ratio
    follower = sigma_dvt(a_vt["nmos"], gate_area("sumrix_follower", "xfollowp")) * 1e3
    sink = sigma_dvt(a_vt["nmos"], gate_area("sumrix_follower", "xsinkp")) * 1e3 * sim["gm_s"] / sim["gm_f"]
    trim = sigma_dvt(a_vt["nmos"], gate_area("sumrix_follower", "xtrimp")) * 1e3 * sim["gm_t"] / sim["gm_f"]
    before = math.sqrt(follower ** 2 + sink ** 2 + trim ** 2 + (pair_sigma_mv or 0.0) ** 2)
    total = math.sqrt(pair ** 2 + mirror ** 2 + (before / loop_gain) ** 2)
    return {"pair": pair, "mirror": mirror, "gm_ratio": gm_ratio, "follower": follower, "sink": sink,
            "trim": trim, "pm_pd": pair_sigma_mv, "before": before, "loop_gain": loop_gain,
            "left": before / loop_gain, "total": total, "systematic": sim["offset0_v"] * 1e3,
            "gm_over_id": sim["gm_p"] / sim["id_p"]}


def section(folder, spec):
    """RST section with the output offset's budget at each corner against the signoff run's samples."""
    rows, samples = {}, {}
    for corner in CORNERS:
        pair_sigma = None
        if corner in SAMPLE_CORNERS:
            out, pair = measured(spec, corner)
            samples[corner] = out
            pair_sigma = statistics.pstdev(pair)
        rows[corner] = terms(corner, simulate(corner, folder), pair_sigma)
    a_vt = kit_mismatch()
    areas = {"pair": gate_area("sumrix_ota_out", "xm1"), "mirror": gate_area("sumrix_ota_out", r"xmd_\d+"),
             "follower": gate_area("sumrix_follower", "xfollowp")}
    out = ["", "Output offset", "-------------", "",
           "The output loop holds outp - outn at its own OTA's input offset, plus what it leaves of the offset "
           "that reaches the followers, divided by 1 + A k. Each Vt difference is A_VT sqrt(2 / (W L)) with "
           f"the kit's A_VT ({a_vt['nmos'] * 1e3:.1f} mV um NMOS, {a_vt['pmos'] * 1e3:.1f} mV um PMOS) and the "
           f"netlists' sizes: the output OTA's pair ({areas['pair']:.0f} um2 a device), its mirror stacks "
           f"({areas['mirror']:.0f} um2 a side, referred to the input by gm_m / gm_p), the followers "
           f"({areas['follower']:.0f} um2), their sinks and trim sinks (referred by gm / gm_follower). gm_m / gm_p, "
           "1 + A k and the systematic offset (10 uA of light, no mismatch) come from operating points of "
           "the schematic (``make budget``, ``model/offset_budget.py``). Where eye_mismatch runs, the pair "
           "outputs' own spread pm - pd is taken from the signoff run's 40 samples and joins the offset "
           "before the loop; elsewhere that term is left out and the row says so.", ""]
    rule = "=========== ====== ====== ======== ====== ======== ======= ====== ====== ====== ========== ======"
    out += [rule,
            "Corner      Pair   Mirror gm ratio Before 1 + A k  Left    Sigma  x 2.4  Syst.  Samples    Worst",
            rule]
    for corner, row in rows.items():
        if corner in samples:
            values = samples[corner]
            measured_text = f"{statistics.pstdev(values):<10.3f} {max(map(abs, values)):<6.3f}"
        else:
            measured_text = f"{'not run':<10} {'':<6}"
        before = f"{row['before']:.2f}" + ("" if row["pm_pd"] is not None else "*")
        out.append(f"{corner:<11} {row['pair']:<6.3f} {row['mirror']:<6.3f} {row['gm_ratio']:<8.2f} "
                   f"{before:<6} {row['loop_gain']:<8.1f} {row['left']:<7.3f} {row['total']:<6.3f} "
                   f"{WORST_OF_40 * row['total'] + abs(row['systematic']):<6.3f} {row['systematic']:<6.3f} "
                   f"{measured_text}")
    out += [rule, "",
            "All in mV except the two ratios. Pair and Mirror: the OTA's terms at its input; Before: the "
            "offset that reaches the followers, from their Vt, their sinks and trim sinks and pm - pd (* without "
            "pm - pd, where no samples ran); Left: Before over 1 + A k; Sigma: the three combined; x 2.4: the "
            "expected worst of 40 samples, 2.4 sigma, plus the systematic term; Samples and Worst: the sigma and "
            "the largest magnitude of the model bench's 40 samples in the signoff run.", "",
            "The OTA's pair and mirror set the spread in about equal parts: the mirror's Vt difference is "
            "larger, and gm_m / gm_p near 0.25 divides it. The loop leaves a thirtieth to a sixtieth of the "
            "offset before it. The systematic term is largest at the fast corners, where the mirror stacks' "
            "gate leakage, which the gate capacitor on ctlf balances, is largest."]
    return "\n".join(out) + "\n"
