# SUMRIX

SUMRIX is the receiver slice of a chip-to-chip optical link in IHP SG13G2. A 500 fF photodiode drives a
shunt-feedback CMOS inverter TIA with rsil feedback. A matched dummy TIA, whose input carries a 550 fF
cmim for the photodiode and its pad, gives the reference side. A pseudo-differential pair of rsil-loaded NMOS common-source stages
takes the difference of the two TIA outputs, and NMOS source followers drive the limiting amplifier
(100 fF per side). Both inverters run from `vddi`, a supply filtered by a series rppd and MOS
decoupling, so that a supply move near 1 GHz reaches them attenuated. Three slow loops hold the
operating point. The offset loop drives an NMOS sink at the TIA input and removes the average
photocurrent, and the drop loop holds the pair's load drop at 0.17 VDD through the tail device Mt;
both use one Miller two-stage OTA whose NMOS output stage is referred to vss. The drop loop senses
the mean of the two pair outputs through two equal resistors, so both outputs carry the same load.
The output loop moves current between the followers' trim sinks and takes out their offset. Its
single-stage OTA is sized for offset (a weakly inverted PMOS pair over a long NMOS mirror) and gives
outn's trim sink its mirror's diode level, at which ctlf balances; a timer holds ctlf at that level
while the supply ramps and the other loops settle.

Rf in both TIAs is an rsil network trimmed per part against rsil's process spread: a tap splits
it, and three legs switched by the static pins `trim0` to `trim2` lie across its lower part. The
code is the one that a test at 27 C picks from the rsil sheet resistance, held over temperature
(`benches/trim.inc`); all legs off serves the lowest sheet resistance.

Two more static pins set the mode. `en` low powers the slice down: every current stops, the
inverters' supply header opens, outp is pulled to vss and outn to vdd, and each follower's drain is
cut from vdd. The header's gate ramps over about 1.5 us at power-up, so the decoupling charges
without a large inrush. `lg` high is the low-gain mode for short links with strong light: an NMOS
switch across Rf in both TIAs lowers the transimpedance by 11 to 18 dB, a short sink lets the
offset loop take up to 500 uA of average light (1 mA pp), and the drop loop holds a lower drop.

The supply is 1.2 V (1.08 to 1.32 V) and the junction temperature 0 to 85 C. Every device is an sg13_lv
MOS, rsil, rppd, rhigh or cap_cmim from the kit.

```
 photodiode    pad                 trim0..2, lg leg (both TIAs alike)
 I || 500f ---[  ]--- in ---[ main TIA ]---- tm ---> Mcs ---> pm ---> [follower] ---> outp
                       |          |                   |                   | trim (ctlf)
           sink (ctlm), lg sink   vddi <- [filter] <- header (en) <- vdd  |
                                  |                   cs --- Mt (ctlt)    |
 cmim 550f ---------- ind ---[ dummy TIA ]--- td ---> Mcs ---> pd ---> [follower] ---> outn
                       |                                                  trim (ctlr)
                  sink (nbs)

 offset OTA: + pm, - pd  --> ctlm       drop OTA: + (pm + pd) / 2, - vref (0.83 VDD) --> ctlt
 output OTA (single stage): + outp, - outn --> ctlf, its diode level --> ctlr
 loop network: the two averaging resistors, 2.4 pF from ctlm to vss (as nbs carries)
 bias: nb (unit mirror), nbs (I0 = 30 uA replica of the sink), vref (0.855 VDD with lg high)
 en low: bias, OTAs, tail and sinks off, header open, follower drains cut, outp low, outn high
```

The top level is instantiated as

```
XRX in outp outn trim0 trim1 trim2 en lg vdd vss sumrix
```

| Pin | Direction | Level |
|---|---|---|
| `in` | input | photocurrent into the TIA's trip point, 0.50 to 0.59 V |
| `outp`, `outn` | output | differential to the limiting amplifier, 100 fF each |
| `trim0`, `trim1`, `trim2` | static CMOS input | 0 or `vdd`; the code of `benches/trim.inc`, `trim0` the lowest bit |
| `en` | static CMOS input | 0 or `vdd`; high runs the slice, low powers it down |
| `lg` | static CMOS input | 0 or `vdd`; high selects the low-gain mode |
| `vdd`, `vss` | supply | 1.08 to 1.32 V, ground |

## Results

Every figure below is from `signoff run signoff/sumrix.toml` on 2026-12-22, at the six corners of
`signoff/sumrix.toml` (the five locked corners and ss_bcs_cold, slow MOS with the lowest rsil at
0 C and 1.08 V), made by the clean-clone run of `.ci/run` at commit b8a09d0, which took 12 min 21 s
on 8 cores and 70 CPU minutes. The clean-clone runs at commit 8be8493, which changed only docs,
and at f6d8c29, which shared the eye's waveform check between its readers, printed the same figures
in 12 min 33 s (70 CPU minutes) and 12 min 34 s (72 CPU minutes), and `make typical` ran to its end
on the clone of f6d8c29 in 5 min 11 s. The CI time is over its aim of 30 minutes on 2 cores (about 60 CPU
minutes): the rows of the modes added about 20 CPU minutes (overload 7, the power-down bench and
its fault 5, the low-gain rows 5, the mode change 1.3), and the largest parts remain the model
bench over 80 mismatch samples (13 minutes) and the ac and dc benches over 40 (13). "extraction"
marks a transistor-level bench on the extracted core (`build/layout/sumrix_core.gds`, capacitance
only) with the supply filter, the followers, the three OTAs, the loop network and the bias on the
schematic, and with estimated loads for the wires between cells; signoff labels such a mixed
netlist "on the schematic" in its table. "model" marks a figure of the channel model, which the
bench `model` fits from the same netlist at the same corner and sample. The 40 mismatch samples
run at ss_cold, and for eye_mismatch at ff_cold too. Rows with a light level or ramp (`at`) give their worst value at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_bcs_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| zt, differential transimpedance at 10 MHz (dBOhm) | >= 60 | 65.97 | 65.64 | 66.54 | 65.97 | 67.02 | 63.90 | extraction | met |
| bw, -3 dB bandwidth (GHz) | >= 0.9 | 1.287 | 0.936 | 0.915 | 1.549 | 1.203 | 1.045 | extraction | met |
| bw_stretch (GHz) | >= 1.4 | 1.287 | 0.936 | 0.915 | 1.549 | 1.203 | 1.045 | extraction | missed at tt, ss_cold, ss_hot, ff_hot, ss_bcs_cold (stretch) |
| peaking, whole sweep from 1 kHz (dB) | <= 1.5 | 0.88 | 0.85 | 0.88 | 0.24 | 0.37 | 0.45 | extraction | met |
| noise, input-referred, 1 MHz to 1 GHz, .noise estimate (nA) | <= 400 | 287.1 | 349.1 | 356.3 | 261.8 | 280.2 | 347.9 | extraction | met |
| mc_flat, samples meeting bw and peaking | >= 38 of 40 |  | 40 of 40 |  |  |  |  | extraction | met |
| mc_offset, offset at the pair outputs after the loop (mV) | <= 6 |  | 1.96 (worst of 40) |  |  |  |  | extraction | met |
| power, dark (mW) | <= 10 | 4.96 |  |  |  |  |  | extraction | met |
| pair_drop (V) | <= 0.25 | 0.204 | 0.184 | 0.184 | 0.224 | 0.224 | 0.184 | extraction | met |
| main and main_tt, PRBS7 eye about 0 V (mV) | >= 12 | 37.5 | 36.2 | 40.5 | 37.2 | 42.6 | 29.0 | extraction | met |
| loop_pm, offset loop (deg) | >= 60 | 88.8 | 89.0 | 88.8 | 88.7 | 88.3 | 88.5 | extraction | met |
| drop_pm, drop loop (deg) | >= 60 | 86.1 | 89.2 | 86.5 | 85.2 | 84.1 | 89.9 | extraction | met |
| tia_pm, main TIA shunt loop (deg) | >= 50 | 60.3 | 59.0 | 59.7 | 68.8 | 72.3 | 61.4 | extraction | met |
| startup, from a 1 us supply ramp (us) | <= 20 | 9.23 | 13.72 | 16.03 | 6.09 | 6.97 | 10.08 | extraction | met |
| eye, 7 sigma of the whole output noise, 1 MHz to 10 GHz (%) | >= 60 | 66.1 | 67.9 | 69.3 | 62.7 | 67.2 | 64.7 | model | met |
| model_bw, model against the channel (%) | <= 10 | 7.97 | 3.43 | 1.42 | 5.45 | 1.15 | 2.28 | model and extraction | met |
| model_noise, output noise to 10 GHz against the channel (%) | <= 10 | 2.48 | 2.08 | 2.86 | 0.90 | 2.16 | 1.41 | model and extraction | met |
| eye_mismatch, model eye of each of the 40 samples (%) | >= 60 |  | 65.83 (worst of 40) |  | 60.80 (worst of 40) |  |  | model | met |
| psr, worst (outp - outn) / vdd, 1 MHz to 1 GHz (dB) | <= -20 | -34.7 | -24.4 | -23.8 | -23.0 | -22.5 | -24.1 | extraction | met |
| balance, pm against pd load, 1 MHz to 1 GHz (%) | <= 1 | 0.039 | 0.039 | 0.040 | 0.036 | 0.034 | 0.039 | extraction | met |
| startup_slow, from a 100 us supply ramp (us) | <= 120 | 83.6 | 107.0 | 97.1 | 71.8 | 74.8 | 106.2 | extraction | met |
| startup_dark, 1 us ramp, no light (us) | <= 20 | 9.26 | 13.76 | 16.43 | 6.09 | 7.05 | 10.12 | extraction | met |
| out_cm, follower output level (V) | >= 0.2 | 0.568 | 0.437 | 0.480 | 0.674 | 0.712 | 0.429 | extraction | met |
| loop_flat, offset loop sensitivity peak (dB) | <= 0.5 | 0.27 | 0.22 | 0.18 | 0.40 | 0.30 | 0.22 | extraction | met |
| out_loop_pm, output loop (deg) | >= 60 | 77.2 | 78.2 | 79.7 | 75.7 | 79.2 | 78.9 | extraction | met |
| out_offset, outp - outn without mismatch (mV) | <= 2 | 0.01 | 0.01 | 0.01 | 0.03 | 0.02 | 0.01 | model | met |
| offset_light, pair offset at 50 uA (mV) | <= 6 | 0.02 | 0.14 | 0.03 | 0.03 | 0.69 | 0.15 | extraction | met |
| ctlm_headroom, vdd - ctlm at 50 uA (V) | >= 0.15 | 0.620 | 0.467 | 0.469 | 0.769 | 0.769 | 0.478 | extraction | met |
| trim_code, search's code equals the include's | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | extraction | met |
| trim_residual, chosen code against the target (%) | -3 to 3 | 0.67 | 0.35 | 0.35 | 1.22 | 1.22 | -1.92 | extraction | met |
| trim_match, dummy against main TIA over the codes (%) | <= 1 | 0.022 | 0.095 | 0.095 | 0.039 | 0.039 | 0.113 | extraction | met |
| trim_band_top_bw, worst part at 85 C and 1.08 V (GHz) | >= 0.9 | 1.031 | 0.903 | 0.903 | 1.127 | 1.127 | 0.911 | extraction | met |
| standby, supply current with en low (uA) | <= 5 | 0.057 | 0.003 | 0.124 | 0.156 | 2.536 | 0.003 | extraction | met |
| standby_output, outn - outp with en low (V) | >= 0.5 | 1.200 | 1.080 | 1.080 | 1.320 | 1.318 | 1.080 | extraction | met |
| wake, en rising to loops settled (us) | <= 20 | 8.71 | 13.20 | 15.91 | 5.57 | 6.55 | 9.52 | extraction | met |
| wake_again, second power-up (us) | <= 20 | 8.62 | 13.08 | 14.30 | 5.56 | 5.87 | 9.35 | extraction | met |
| inrush, supply current above settled, 1 Ohm and 1 nH (mA) | <= 1 | 0.013 | 0.018 | 0.011 | 0.016 | 0.011 | 0.000 | extraction | met |
| inrush_dip, vdd dip during wake (mV) | <= 10 | 0.01 | 0.82 | 0.07 | 0.02 | 0.01 | 0.51 | extraction | met |
| zt_lg, low-gain transimpedance (dBOhm) | 46 to 58 | 50.83 | 54.48 | 54.31 | 48.03 | 49.34 | 53.37 | extraction | met |
| bw_lg, low-gain bandwidth (GHz) | >= 0.9 | 1.949 | 1.203 | 1.240 | 2.738 | 2.235 | 1.335 | extraction | met |
| peaking_lg, low-gain peaking (dB) | <= 1.5 | 0.72 | 0.71 | 0.56 | 0.82 | 0.55 | 0.55 | extraction | met |
| tia_pm_lg, TIA shunt loop in low gain (deg) | >= 50 | 68.4 | 67.9 | 67.5 | 67.3 | 67.9 | 67.7 | extraction | met |
| loop_pm_lg, offset loop in low gain (deg) | >= 60 | 89.6 | 89.6 | 89.5 | 89.7 | 89.7 | 89.3 | extraction | met |
| offset_lg, pair offset at 500 uA in low gain (mV) | <= 6 | 0.00 | 0.13 | 0.00 | 0.03 | 0.73 | 0.13 | extraction | met |
| sink_headroom_lg, at 500 uA in low gain (V) | >= 0.1 | 0.340 | 0.277 | 0.276 | 0.397 | 0.400 | 0.294 | extraction | met |
| ctlm_headroom_lg, at 500 uA in low gain (V) | >= 0.15 | 0.473 | 0.285 | 0.280 | 0.653 | 0.654 | 0.290 | extraction | met |
| overload_hg, eye at 100 uA pp, high gain (mV) | >= 12 | 179.7 | 155.8 | 182.7 | 179.9 | 203.3 | 130.6 | extraction | met |
| overload_hg_pwd, distortion at 100 uA pp (UI) | -0.1 to 0.1 | -0.004 | -0.001 | 0.002 | 0.002 | 0.001 | -0.001 | extraction | met |
| overload_lg, eye at 1 mA pp, low gain (mV) | >= 12 | 259.8 | 267.8 | 283.8 | 211.6 | 238.9 | 239.5 | extraction | met |
| overload_lg_pwd, distortion at 1 mA pp (UI) | -0.1 to 0.1 | -0.024 | -0.077 | -0.085 | -0.008 | -0.015 | -0.054 | extraction | met |
| mode_change, loops settled after lg steps, 20 uA pp (us) | <= 20 |  |  | 11.71 |  |  |  | extraction | met |

The rows from psr down are the project's own. The trim rows are figures of the bench `trim`, which
searches the code at 27 C and 1.2 V on each corner's process and passives, and runs each code's
band top at 85 C and 1.08 V on the corner's transistors. With the trimmed Rf the eye, whose sigma is
the whole output noise from 1 MHz to 10 GHz, is met at every corner. eye_mismatch, the same eye in
each of the 40 mismatch samples at ss_cold and at ff_cold (the corner of the lowest nominal eye), is
met since the output loop has its own OTA sized for offset; `doc/budget.rst` (section Output offset)
gives that offset term by term against the samples, and `doc/failures.rst` the steps to it and a
run with a seed the design never used. The stretch bandwidth of 1.4 GHz is out of reach for this architecture within the noise
limit (`doc/design_space.rst`). The other project rows (polarity, sink headroom at 0 and 50 uA,
bandwidth spread over the samples, operating-point convergence of the ac, noise,
psr, balance and prbs benches) are met at every corner and are listed in `signoff/sumrix.toml`.
The rows from standby to inrush_dip are the bench `powerdown`, one transient with `en` low, then
high, low and high again, and vdd fed through 1 Ohm and 1 nH. The rows ending in `_lg` run the
same benches as their high-gain rows with `lg` high, offset_lg and the headroom rows at 500 uA of
light. The overload rows are the bench `overload`, PRBS7 at 100 uA pp in high gain and 1 mA pp in
low gain from the operating point at the pattern's mean, and mode_change steps `lg` with a PRBS7
burst running, at ss_hot, the slowest corner of `make mode-change`. The seven circuit faults and
the layout fault in `tests/faults/` are each caught.

The same CI run signs off the drawn core alone: `signoff run signoff/core.toml` ends SIGNOFF PASS with
no DRC error, an LVS match, the main TIA's bandwidth from `in` to `tm` on the extraction (at least
1.0 GHz at tt, ss_hot and ff_cold) and the planted layout fault caught by LVS. The crossings of the
corner ranges, run once outside CI with `make crossings` on the extracted core, are in
`doc/crossings.rst`. They miss one row: at fast MOS with the highest rsil the trim search picks
code 5 where the include gives 6, since the switches conduct better there; that part runs with Rf
4.6 percent under its target and keeps every other row (`doc/failures.rst`).

The datasheet, with the ports and levels, the supply rejection against the photodiode capacitance,
the model's parameters at every corner and the main curves, is `doc/datasheet.rst`.

## Commands

The channel at the typical corner, every bench, with its printed figures:

```
make typical
```

The dynamic range of each mode at every corner, and the loops' settling after a change of `lg`,
outside CI (about 100 and 20 CPU minutes), written to `doc/dynamic_range.rst` with its plot and to
`doc/mode_change.rst`:

```
make dynamic-range
make mode-change
```

The core layout (`build/layout/sumrix_core.gds`, with KLayout and the kit's PCells), its picture
in `doc/` and the capacitance of its main nets after extraction:

```
make layout
make layout-png
make layout-caps
```

Each block's shortest bench at the four crossings of the corner ranges (slow MOS with the lowest
rsil at 0 C and 1.08 V, fast with the highest at 85 C and 1.32 V, fast at 85 C and 1.08 V, slow at
0 C and 1.32 V), once and outside CI, written to `doc/crossings.rst`:

```
make crossings
```

The channel model at one corner: the bench `model` fits the blocks from the signoff netlist and
prints the eye, its closures, the bandwidth and noise errors and the fitted parameters:

```
signoff sim signoff/sumrix.toml model --corner ss_hot --samples 0
```

The bench `trim` checks the feedback trim at one corner in one ngspice deck. It runs every code at
27 C and 1.2 V on the corner's process and rsil and picks the code whose main-TIA transimpedance at
10 MHz lies nearest the target of 959 ohm (code 0 on tt MOS at the lowest rsil). That code must be
the one `benches/trim.inc` gives. Each code whose rsil band lies within the kit's range is then run
at the top of its band at 85 C and 1.08 V, where its Rf is highest, for the channel's bandwidth.

| Figure | Meaning |
|---|---|
| `code`, `include_code`, `code_match` | code of the search, code of `benches/trim.inc`, 1 when they agree |
| `residual_pct` | chosen code's transimpedance against the target (signed) |
| `boundary_margin_pct` | distance of the corner's rsil sheet resistance from the nearest threshold |
| `zt_ohm_N` | main-TIA transimpedance at 10 MHz of code N |
| `band_top_bw_ghz_N`, `worst_band_top_bw_ghz` | channel bandwidth of code N at its band top, and the lowest of them |
| `match_pct` | largest difference of the dummy TIA's response from the main one's over the eight codes |

```
signoff sim signoff/sumrix.toml trim --corner ss_hot --samples 0
```

The error budget against the circuit as built, with the cost of the feedback trim (`doc/budget.rst`), the design space at ss_hot
(`doc/design_space.rst` and its plot), and the datasheet's curves and tables from the spec folder
of a signoff run (`doc/datasheet_*.png`, `doc/datasheet_results.rst`, `doc/datasheet_model.rst`).
`make datasheet` reads `build/signoff/sumrix/spec` and runs `signoff run signoff/sumrix.toml`
first when that folder is missing; `DATASHEET_SPEC=FOLDER` names another run's spec folder:

```
make budget
make design-space
make datasheet
```

The tests, as CI runs them (pytest, then the core layout and `signoff run` on each configuration in
`signoff/`, then the pending list):

```
make test
```

`.ci/run` installs the Python packages in `requirements.txt` and calls `make test`. The commands need
ngspice, KLayout and the SG13G2 kit under `$PDK_ROOT`, which the machine image carries.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's
sign-off. It judges the benches in `benches/` and the model bench against the locked limits in
`signoff/sumrix.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`. Both configurations end SIGNOFF PASS
now, and `signoff/pending` is empty. The drawn core has a configuration of its own, `signoff/core.toml` (kind analog), which runs DRC, LVS
and extraction on `build/layout/sumrix_core.gds` and one bench on the extracted core.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per file: `sumrix`, `sumrix_core`, `sumrix_tia`, `sumrix_pair`, `sumrix_follower`, `sumrix_ota`, `sumrix_bias`, `sumrix_loopnet`, `sumrix_supply` |
| `benches/` | ngspice testbenches, the photodiode and load fixture, the PRBS7 generator and the scripts that read waveforms |
| `model/` | the channel model (`channel.py`), its command bench and fits (`bench.py`, `fit.py`), the long PRBS7 eye (`eye.py`), the Butterworth error budget and design space, device characterisation, measurement code, the datasheet script |
| `crossings/` | the configuration with the crossing corners and the script that writes `doc/crossings.rst` |
| `layout/` | the KLayout script that draws `sumrix_core`, its picture script, the capacitance summary of its extraction |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the channel's configuration and locked limits, the core's configuration, the pending list |
| `doc/` | datasheet and its curves, design review, failure notes, budget and design space, core layout note and picture, crossing results |
