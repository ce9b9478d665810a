import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import devices
from model.channel import Channel
from model.eye import eye_closures, modes, noise_rms, nrz_current, prbs7, simulate
from model.fit import (admittance_from_impedance, fit_one_pole, fit_shunt_feedback, tian_loop_gain,
                       unity_crossing)
from model.measure import bandwidth_3db, peaking_db, read_ngspice_table

ROOT = Path(__file__).resolve().parents[1]

# PATTERN
BIT_TIME = 800e-12
EDGE = 50e-12
STEP = 12.5e-12
SWING = 20e-6
REPEATS = 100
SETTLE_REPEATS = 20            # the offset loop's corner lies below 0.5 MHz, so 2 us settles it
LEAD = 8 * BIT_TIME
K_SIGMA = 7.0
AVERAGE_LIGHT = 10e-6

# BANDS
REFERENCE = 10e6
NOISE_BAND = (1e6, 10e9)            # the whole output noise, converged by 5 GHz
ROW_NOISE_BAND = (1e6, 1e9)         # the band of the noise row
TWO_PORT_BAND = (10e6, 1e9)
POLE_BAND = (10e6, 3e9)


# DECK
def channel_lines():
    """The body of the top-level cell sumrix, with the two OTA outputs brought out for the loop
    openings; the cells themselves come from the signoff netlist."""
    text = (ROOT / "spice/sumrix.sp").read_text()
    match = re.search(r"^\.subckt\s+sumrix\s+in\s+outp\s+outn\s+trim0\s+trim1\s+trim2\s+en\s+lg\s+vdd\s+vss\s*$(.*?)^\.ends",
                      text, re.M | re.S | re.I)
    if not match:
        raise ValueError("spice/sumrix.sp holds no .subckt sumrix in outp outn trim0 trim1 trim2 en lg vdd vss")
    lines = []
    renamed = {"XOFS": ("ctlm", "ctlm_drv"), "XDROP": ("ctlt", "ctlt_drv"), "XOUT": ("ctlf", "ctlf_drv")}
    for line in match.group(1).splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        fields = ["0" if field == "vss" else field for field in fields]
        if fields[0].upper() in renamed:
            old, new = renamed.pop(fields[0].upper())
            if fields[3] != old:
                raise ValueError(f"{fields[0]} drives {fields[3]}, expected {old}")
            fields[3] = new
        lines.append(" ".join(fields))
    if renamed:
        raise ValueError(f"spice/sumrix.sp lacks {', '.join(renamed)}")
    return lines


SEED = "seed_op.txt"


def deck(header, netlist, nodesets=(), seed=False):
    fixture = (ROOT / "benches/fixture.sp").read_text()
    trim = (ROOT / "benches/trim.inc").read_text()
    mode_pins = (ROOT / "benches/modes.inc").read_text()
    text = "\n".join([
        "SUMRIX channel model from block runs",
        f".include {header}",
        f".include {netlist}",
        fixture,
        trim,
        mode_pins,
        "VDD vdd 0 {vdd}",
        f"IPH 0 in dc {AVERAGE_LIGHT:g} ac 1",
        "ITM 0 tm dc 0 ac 0",
        "XPD in photodiode_pad",
        *channel_lines(),
        "XLP outp la_load",
        "XLN outn la_load",
        "",
        "* LOOP OPENINGS",
        "* The sources inject for the loop gains. CSM and CST, raised to 1 F, hold the sink and tail",
        "* gates at their operating point for the block runs, so both loops are open above a few hertz.",
        "VINJM ctlm ctlm_drv dc 0 ac 0",
        "IINJM 0 ctlm dc 0 ac 0",
        "VINJT ctlt ctlt_drv dc 0 ac 0",
        "IINJT 0 ctlt dc 0 ac 0",
        "VINJF ctlf ctlf_drv dc 0 ac 0",
        "IINJF 0 ctlf dc 0 ac 0",
        "CSM ctlm 0 1e-21",
        "CST ctlt 0 1e-21",
        "CSF ctlf 0 1e-21",
        "",
        "* NOISE SHORTS",
        "* Raised to 1 F, so that a block's input is held at its operating point for .noise",
        "CSTM tm 0 1e-21",
        "CSPM pm 0 1e-21",
        "CSPD pd 0 1e-21",
        "",
        "* PHOTODIODE ALONE",
        "XPDX pdx photodiode_pad",
        "VPDX pdx 0 dc 0 ac 1",
        "",
        *nodesets,
        ".control",
        "op",
        "let offset_pair = v(pm) - v(pd)",
        "let offset_out = v(outp) - v(outn)",
        "let in_level = v(in)",
        "let out_level = (v(outp) + v(outn)) / 2",
        "let supply = -i(vdd)",
        "echo \"offset_pair_v = $&offset_pair\"",
        "echo \"offset_out_v = $&offset_out\"",
        "echo \"in_v = $&in_level\"",
        "echo \"out_cm_v = $&out_level\"",
        "echo \"supply_a = $&supply\"",
        "",
        "* CLOSED CHANNEL",
        "ac dec 40 1e6 1e10",
        "wrdata channel_ac.txt v(outp) v(outn)",
        "noise v(outp,outn) iph dec 40 1e6 1e10",
        "setplot previous",
        "wrdata channel_noise.txt onoise_spectrum inoise_spectrum",
        "",
        "* BLOCK NOISE",
        "noise v(tm) iph dec 40 1e6 1e10",
        "setplot previous",
        "wrdata tia_noise.txt onoise_spectrum",
        "alter cstm = 1",
        "noise v(pm,pd) iph dec 40 1e6 1e10",
        "setplot previous",
        "wrdata pair_noise.txt onoise_spectrum",
        "alter cstm = 1e-21",
        "alter cspm = 1",
        "alter cspd = 1",
        "noise v(outp,outn) iph dec 40 1e6 1e10",
        "setplot previous",
        "wrdata follower_noise.txt onoise_spectrum",
        "alter cspm = 1e-21",
        "alter cspd = 1e-21",
        "",
        "* LOOP GAINS",
        "alter vinjm acmag = 1",
        "alter iph acmag = 0",
        "alter vpdx acmag = 0",
        "ac dec 20 10 100e6",
        "wrdata offset_loop_v.txt v(ctlm) i(vinjm)",
        "alter vinjm acmag = 0",
        "alter iinjm acmag = 1",
        "ac dec 20 10 100e6",
        "wrdata offset_loop_i.txt v(ctlm) i(vinjm)",
        "alter iinjm acmag = 0",
        "alter vinjt acmag = 1",
        "ac dec 20 10 100e6",
        "wrdata drop_loop_v.txt v(ctlt) i(vinjt)",
        "alter vinjt acmag = 0",
        "alter iinjt acmag = 1",
        "ac dec 20 10 100e6",
        "wrdata drop_loop_i.txt v(ctlt) i(vinjt)",
        "alter iinjt acmag = 0",
        "alter vinjf acmag = 1",
        "ac dec 20 10 100e6",
        "wrdata output_loop_v.txt v(ctlf) i(vinjf)",
        "alter vinjf acmag = 0",
        "alter iinjf acmag = 1",
        "ac dec 20 10 100e6",
        "wrdata output_loop_i.txt v(ctlf) i(vinjf)",
        "alter iinjf acmag = 0",
        "",
        "* TWO-PORT, PAIR AND FOLLOWERS WITH BOTH LOOPS OPEN",
        "alter csm = 1",
        "alter cst = 1",
        "alter csf = 1",
        "alter iph acmag = 1",
        "alter vpdx acmag = 1",
        "ac dec 40 1e6 1e10",
        "wrdata port_in.txt v(in) v(tm) i(vpdx)",
        "alter iph acmag = 0",
        "alter itm acmag = 1",
        "ac dec 40 1e6 1e10",
        "wrdata port_tm.txt v(in) v(tm) v(pm) v(pd) v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"
    if seed:
        head, _ = text.split(".control\n", 1)
        text = head + f".control\nop\nprint all > {SEED}\n.endc\n.end\n"
    return text


OUTPUTS = ["channel_ac.txt", "channel_noise.txt", "tia_noise.txt", "pair_noise.txt", "follower_noise.txt",
           "offset_loop_v.txt", "offset_loop_i.txt", "drop_loop_v.txt", "drop_loop_i.txt",
           "output_loop_v.txt", "output_loop_i.txt", "port_in.txt",
           "port_tm.txt"]


# READERS
def complex_columns(path, count):
    """Frequency and count complex vectors from wrdata of an ac plot (frequency, re, im per vector)."""
    table = read_ngspice_table(path, columns=3 * count)
    f = table[:, 0]
    for k in range(1, count):
        if not np.allclose(table[:, 3 * k], f, rtol=1e-9):
            raise ValueError(f"{path}: frequency columns disagree")
    return f, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]


def real_columns(path, count):
    table = read_ngspice_table(path, columns=2 * count)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


OPERATING_POINT = ("offset_pair_v", "offset_out_v", "in_v", "out_cm_v", "supply_a")


def operating_point(log, names=OPERATING_POINT):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise ValueError(f"the model deck printed {name} {len(found)} times")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} is not finite")
    return values


def same_grid(reference, *grids):
    for grid in grids:
        if grid.shape != reference.shape or not np.allclose(grid, reference, rtol=1e-9):
            raise ValueError("the runs do not share one frequency grid")


def from_reference(f, h):
    keep = f >= REFERENCE * (1 - 1e-9)
    return f[keep], h[keep]


# MODEL
def loop_corner(f, gain):
    """The loop's crossover, or 0 for a loop whose gain stays below 1 over the whole sweep: its OTA
    sits at a rail, so it high-passes nothing and the offset it should remove stays."""
    if np.all(np.abs(np.asarray(gain)) < 1):
        return 0.0
    return unity_crossing(f, gain)


def fit(folder):
    f, (v_in_a, v_tm_a, i_pd) = complex_columns(folder / "port_in.txt", 3)
    f_b, (v_in_b, v_tm_b, v_pm, v_pd, v_outp, v_outn) = complex_columns(folder / "port_tm.txt", 6)
    same_grid(f, f_b)
    y11, y12, y21, y22 = admittance_from_impedance(v_in_a, v_in_b, v_tm_a, v_tm_b)
    tia = fit_shunt_feedback(f, y11, y12, y21, y22, *TWO_PORT_BAND)

    # the photodiode and pad, driven alone by 1 V
    keep = (f >= TWO_PORT_BAND[0]) & (f <= TWO_PORT_BAND[1])
    c_photodiode = float(np.mean(-i_pd[keep].imag / (2 * math.pi * f[keep])))

    pair = fit_one_pole(f, (v_pm - v_pd) / v_tm_b, *POLE_BAND)
    follower = fit_one_pole(f, (v_outp - v_outn) / (v_pm - v_pd), *POLE_BAND)

    corners = {}
    for name in ("offset", "drop", "output"):
        f_loop, (v1, i1) = complex_columns(folder / f"{name}_loop_v.txt", 2)
        f_loop_i, (v2, i2) = complex_columns(folder / f"{name}_loop_i.txt", 2)
        same_grid(f_loop, f_loop_i)
        corners[name] = loop_corner(f_loop, tian_loop_gain(v1, i1, v2, i2))

    channel = Channel(av=tia["av"], ro=tia["ro"], rf=tia["rf"], cx=tia["cx"], cy=tia["cy"], cm=tia["cm"],
                      pair_gain=pair["gain"], pair_pole=pair["pole"], follower_gain=follower["gain"],
                      follower_pole=follower["pole"], offset_corner=corners["offset"],
                      drop_corner=corners["drop"], output_corner=corners["output"])
    return channel, {"c_photodiode": c_photodiode, "g_input": tia["g_input"]}


def eye(channel, sigma, ideal_swing):
    bits = np.tile(prbs7(127), REPEATS)
    time, current = nrz_current(bits, BIT_TIME, EDGE, STEP, 0.0, SWING, LEAD)
    # the offset loop holds the mean photocurrent, so the model sees only the swing about it
    residues, poles, direct = modes(*channel.factors())
    value = simulate(residues, poles, direct, time, current - SWING / 2)
    closures = eye_closures(time, value, bits, BIT_TIME, LEAD, 127 * SETTLE_REPEATS, ideal_swing,
                            channel.offset, sigma, K_SIGMA)
    return closures, time, value


def evaluate(folder):
    log = (folder / "model.log").read_text(errors="replace")
    offsets = operating_point(log)
    channel, extra = fit(folder)
    channel.offset = offsets["offset_out_v"]
    figures = {}

    # whole channel against the model
    f, (v_outp, v_outn) = complex_columns(folder / "channel_ac.txt", 2)
    measured = v_outp - v_outn
    modelled = channel.transimpedance(f)
    f_ref, measured_ref = from_reference(f, measured)
    _, modelled_ref = from_reference(f, modelled)
    channel_bw = bandwidth_3db(f_ref, measured_ref)
    model_bw = bandwidth_3db(f_ref, modelled_ref)
    figures["channel_bw_ghz"] = channel_bw / 1e9
    figures["model_bw_ghz"] = model_bw / 1e9
    figures["bw_error_pct"] = 100 * abs(model_bw - channel_bw) / channel_bw
    figures["channel_zt_dbohm"] = 20 * math.log10(abs(measured_ref[0]))
    figures["model_zt_dbohm"] = 20 * math.log10(abs(modelled_ref[0]))
    figures["model_peaking_db"] = peaking_db(f, modelled, REFERENCE)

    # noise
    f_noise, (channel_out, channel_in) = real_columns(folder / "channel_noise.txt", 2)
    f_tia, (tia_out,) = real_columns(folder / "tia_noise.txt", 1)
    f_pair, (pair_out,) = real_columns(folder / "pair_noise.txt", 1)
    f_follower, (follower_out,) = real_columns(folder / "follower_noise.txt", 1)
    same_grid(f_noise, f_tia, f_pair, f_follower)
    model_density = channel.output_noise(f_noise, tia_out ** 2, pair_out ** 2, follower_out ** 2)
    band = (f_noise >= NOISE_BAND[0] * (1 - 1e-9)) & (f_noise <= NOISE_BAND[1] * (1 + 1e-9))
    sigma_model = noise_rms(f_noise[band], model_density[band])
    sigma_channel = noise_rms(f_noise[band], channel_out[band] ** 2)
    figures["model_out_noise_mv"] = sigma_model * 1e3
    figures["channel_out_noise_mv"] = sigma_channel * 1e3
    figures["noise_error_pct"] = 100 * abs(sigma_model - sigma_channel) / sigma_channel
    in_band = (f_noise >= ROW_NOISE_BAND[0] * (1 - 1e-9)) & (f_noise <= ROW_NOISE_BAND[1] * (1 + 1e-9))
    sigma_row_band = noise_rms(f_noise[in_band], model_density[in_band])
    figures["model_out_noise_1ghz_mv"] = sigma_row_band * 1e3
    input_density = model_density / np.abs(channel.transimpedance(f_noise)) ** 2
    figures["model_in_noise_na"] = noise_rms(f_noise[in_band], input_density[in_band]) * 1e9

    # eye
    # The limiting amplifier sees the whole output noise, so sigma is taken to 10 GHz. The eye
    # with the noise of the row's band alone is printed beside it.
    ideal_swing = abs(channel.transimpedance(np.array([REFERENCE]))[0]) * SWING
    closures, time, value = eye(channel, sigma_model, ideal_swing)
    figures["eye_pct"] = closures["eye_pct"]
    figures["isi_pct"] = closures["isi_pct"]
    figures["offset_pct"] = closures["offset_pct"]
    figures["noise_pct"] = closures["noise_pct"]
    figures["eye_1ghz_pct"] = closures["eye_pct"] + closures["noise_pct"] - 200 * K_SIGMA * sigma_row_band / ideal_swing
    figures["ideal_swing_mv"] = ideal_swing * 1e3

    # blocks
    tia_bw = bandwidth_3db(f_ref, channel.tia(f_ref))
    figures.update({
        "tia_av": channel.av, "tia_ro_ohm": channel.ro, "tia_rf_ohm": channel.rf,
        "tia_cx_ff": channel.cx * 1e15, "tia_ci_ff": (channel.cx - extra["c_photodiode"]) * 1e15,
        "tia_co_ff": channel.cy * 1e15, "tia_cm_ff": channel.cm * 1e15,
        "tia_zg0_ohm": abs(channel.zg0), "tia_q": channel.q, "tia_f0_ghz": channel.f0 / 1e9,
        "tia_bw_ghz": tia_bw / 1e9,
        "pair_gain": abs(channel.pair_gain), "pair_pole_ghz": channel.pair_pole / 1e9,
        "follower_gain": channel.follower_gain, "follower_pole_ghz": channel.follower_pole / 1e9,
        "offset_corner_khz": channel.offset_corner / 1e3, "drop_corner_khz": channel.drop_corner / 1e3,
        "output_corner_khz": channel.output_corner / 1e3,
        "offset_pair_mv": offsets["offset_pair_v"] * 1e3, "offset_out_mv": offsets["offset_out_v"] * 1e3,
        "offset_out_abs_mv": abs(offsets["offset_out_v"]) * 1e3,
        "in_v": offsets["in_v"], "out_cm_v": offsets["out_cm_v"], "supply_ma": offsets["supply_a"] * 1e3,
        "sackinger_pct": 100 * abs(channel.zg0) / channel.transimpedance_limit(tia_bw),
    })

    # curves for the datasheet
    write_table(folder / "model_response.txt", "f_hz channel_re channel_im model_re model_im",
                [f, measured.real, measured.imag, modelled.real, modelled.imag])
    write_table(folder / "model_noise.txt", "f_hz channel_out_v2hz model_out_v2hz channel_in_a2hz",
                [f_noise, channel_out ** 2, model_density, channel_in ** 2])
    last = time >= LEAD + 127 * (REPEATS - 3) * BIT_TIME
    write_table(folder / "model_eye.txt", "t_s v_out", [time[last], value[last] + channel.offset])
    summary = {"figures": figures, "channel": channel.as_dict(), "extra": extra,
               "eye": {"bit_time": BIT_TIME, "lead": LEAD, "phase": closures["phase_s"],
                       "sigma": sigma_model, "k_sigma": K_SIGMA, "ideal_swing": ideal_swing}}
    (folder / "model.json").write_text(json.dumps(summary, indent=1) + "\n")
    return figures


def write_table(path, heading, columns):
    data = np.column_stack(columns)
    np.savetxt(path, data, fmt="%.9e", header=heading)


# RUN
def run(header, netlist, folder):
    # The first Newton step of an operating point can meet a singular matrix at the loop
    # network's high-impedance midpoint; gmin stepping then converges, and a failure of that
    # still stops the run (gmin or source stepping failed, transient op)
    devices.run_ngspice(deck(header, netlist, seed=True), "seed", folder, [SEED], allowed=("singular matrix",))
    nodesets = devices.nodesets_from(folder / SEED)
    devices.run_ngspice(deck(header, netlist, nodesets), "model", folder, OUTPUTS, allowed=("singular matrix",))
    return evaluate(folder)


def main():
    return devices.command_bench("model", run)


if __name__ == "__main__":
    sys.exit(main())
